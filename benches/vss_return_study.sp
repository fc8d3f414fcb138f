* Code 31 of ideal bridged-T pads against inductance in the shared VSS return
.subckt bridged_t a b return db=1
.param k = {pwr(10, db/20)}
Ra a mid 50
Rb mid b 50
Rbridge a b {50*(k - 1)}
Rshunt mid return {50/(k - 1)}
.ends

Vsource source 0 dc 0 ac 1
Rsource source in 50
X1 in n1 vss_die bridged_t db=1
X2 n1 n2 vss_die bridged_t db=2
X4 n2 n3 vss_die bridged_t db=4
X8 n3 n4 vss_die bridged_t db=8
X16 n4 out vss_die bridged_t db=16
Rload out 0 50
Lreturn vss_die 0 {lreturn}
.param lreturn = 0

.control
set num_threads=1
foreach inductance 0 25p 50p 100p 200p
  alterparam lreturn = $inductance
  reset
  ac lin 3 0.5e9 2.5e9
  let deviation = -31 - db(2*v(out))
  echo lreturn = $inductance
  let point = deviation[0]
  echo code31_error_db_0g5 = $&point
  let point = deviation[1]
  echo code31_error_db_1g5 = $&point
  let point = deviation[2]
  echo code31_error_db_2g5 = $&point
end
.endc
.end
