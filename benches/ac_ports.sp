* step_attenuator between 50 ohm terminations, driven from each port in turn, every code
Xdut rf_in rf_out code_0 code_1 code_2 code_3 code_4 enable vdd 0 step_attenuator

* port terminations
Vdrive_in drive_in 0 dc 0 ac 1
Rport_in drive_in rf_in 50
Vdrive_out drive_out 0 dc 0 ac 0
Rport_out drive_out rf_out 50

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

let high = @vvdd[dc]
set high = "$&high"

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

  * driven at rf_in
  alter vdrive_in ac = 1
  alter vdrive_out ac = 0
  ac lin 41 0.5e9 2.5e9
  set driven_in = $curplot

  * driven at rf_out
  alter vdrive_in ac = 0
  alter vdrive_out ac = 1
  ac lin 41 0.5e9 2.5e9

  let in_driven_rf_in = {$driven_in}.v(rf_in)
  let in_driven_rf_out = {$driven_in}.v(rf_out)
  let out_driven_rf_in = v(rf_in)
  let out_driven_rf_out = v(rf_out)
  wrdata ac_ports_code_{$code}.txt in_driven_rf_in in_driven_rf_out out_driven_rf_in out_driven_rf_out
  destroy all
end
.endc
.end
