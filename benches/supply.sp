* step_attenuator static supply current, every code and enable low
Xdut rf_in rf_out code_0 code_1 code_2 code_3 code_4 enable vdd 0 step_attenuator

Rrf_in rf_in 0 50
Rrf_out rf_out 0 50
Vvdd vdd 0 dc {vdd}
Venable enable 0 dc {vdd}
Vcode_0 code_0 0 dc 0
Vcode_1 code_1 0 dc 0
Vcode_2 code_2 0 dc 0
Vcode_3 code_3 0 dc 0
Vcode_4 code_4 0 dc 0

.control
set num_threads=1

* Each op replaces the plot, so the supply level and the greatest current
* are carried as shell variables.
let high = @vvdd[dc]
set high = "$&high"
set greatest = 0

* every code with enable high, then 32 and 63 for codes 0 and 31 with enable low
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 63
  let number = $code % 32
  let enabled = $high * ($code lt 32)
  alter venable dc = $&enabled
  let level = $high * (number % 2)
  alter vcode_0 dc = $&level
  let level = $high * (floor(number / 2) % 2)
  alter vcode_1 dc = $&level
  let level = $high * (floor(number / 4) % 2)
  alter vcode_2 dc = $&level
  let level = $high * (floor(number / 8) % 2)
  alter vcode_3 dc = $&level
  let level = $high * (floor(number / 16) % 2)
  alter vcode_4 dc = $&level
  op
  let current = -i(vvdd) * 1e6
  let held = $greatest
  if current > held
    set greatest = "$&current"
  end
  destroy all
end
echo decoder_current_ua = $greatest
.endc
.end
