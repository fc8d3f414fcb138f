* step_attenuator S-parameters with a common return inductance in series with vss, 0.5 to 2.5 GHz
Xdut rf_in rf_out code_0 code_1 code_2 code_3 code_4 enable vdd vss_die step_attenuator

* The ports and supplies return to ground, the block's vss through Lreturn,
* the inductance that every shunt arm shares. The default is the 50 pH bound
* of design review case S1, and make crossings sets its own.
.param lreturn = 50p
Lreturn vss_die 0 {lreturn}

Vrf_in rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vrf_out rf_out 0 dc 0 ac 1 portnum 2 z0 50

Vvdd vdd 0 dc {vdd}
Venable enable 0 dc {vdd}
Vcode_0 code_0 0 dc 0
Vcode_1 code_1 0 dc 0
Vcode_2 code_2 0 dc 0
Vcode_3 code_3 0 dc 0
Vcode_4 code_4 0 dc 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Vectors made by let land in the current plot, which each analysis replaces,
* so the supply level and the code are carried as shell variables.
let high = @vvdd[dc]
set high = "$&high"

* every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level = $high * ($code % 2)
  alter vcode_0 dc = $&level
  let level = $high * (floor($code / 2) % 2)
  alter vcode_1 dc = $&level
  let level = $high * (floor($code / 4) % 2)
  alter vcode_2 dc = $&level
  let level = $high * (floor($code / 8) % 2)
  alter vcode_3 dc = $&level
  let level = $high * (floor($code / 16) % 2)
  alter vcode_4 dc = $&level

  sp lin 41 0.5e9 2.5e9
  wrdata sparam_code_{$code}.txt S_1_1 S_2_1 S_1_2 S_2_2
  destroy all
end

* enable low, code 0
alter vcode_0 dc = 0
alter vcode_1 dc = 0
alter vcode_2 dc = 0
alter vcode_3 dc = 0
alter vcode_4 dc = 0
alter venable dc = 0
sp lin 41 0.5e9 2.5e9
wrdata sparam_enable_low.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
