* step_attenuator settling under a 1.5 GHz tone, code and enable steps
Xdut rf_in rf_out code_0 code_1 code_2 code_3 code_4 enable vdd 0 step_attenuator

Vsource source 0 dc 0 sin(0 0.5 1.5e9)
Rsource source rf_in 50
Rload rf_out 0 50
Vvdd vdd 0 dc {vdd}

* Measured steps (ns): enable rising at code 0 (1), 0 to 31 (61), enable
* rising at code 31 (140), 31 to 0 (200), 15 to 16 (279) and 16 to 15 (339),
* each 60 ns before the next edge. Two set-up edges reach the states that no
* measured step leaves: enable falling at 121 and 0 to 15 at 260. They get
* 19 ns, and the figures script fails when one has not settled by then.
* Edges are 100 ps ramps centred on the times above.
Venable enable 0 pwl(0 0 0.95n 0 1.05n {vdd} 120.95n {vdd} 121.05n 0 139.95n 0 140.05n {vdd})
Vcode_0 code_0 0 pwl(0 0 60.95n 0 61.05n {vdd} 199.95n {vdd} 200.05n 0 259.95n 0 260.05n {vdd} 278.95n {vdd} 279.05n 0 338.95n 0 339.05n {vdd})
Vcode_1 code_1 0 pwl(0 0 60.95n 0 61.05n {vdd} 199.95n {vdd} 200.05n 0 259.95n 0 260.05n {vdd} 278.95n {vdd} 279.05n 0 338.95n 0 339.05n {vdd})
Vcode_2 code_2 0 pwl(0 0 60.95n 0 61.05n {vdd} 199.95n {vdd} 200.05n 0 259.95n 0 260.05n {vdd} 278.95n {vdd} 279.05n 0 338.95n 0 339.05n {vdd})
Vcode_3 code_3 0 pwl(0 0 60.95n 0 61.05n {vdd} 199.95n {vdd} 200.05n 0 259.95n 0 260.05n {vdd} 278.95n {vdd} 279.05n 0 338.95n 0 339.05n {vdd})
Vcode_4 code_4 0 pwl(0 0 60.95n 0 61.05n {vdd} 199.95n {vdd} 200.05n 0 278.95n 0 279.05n {vdd} 338.95n {vdd} 339.05n 0)

.control
set num_threads=1
option noinit
set wr_vecnames
set wr_singlescale

* 32 points a period on the written grid, at most 20 a period in the solver
set tone = 1.5e9
alter @vsource[sin] = [ 0 0.5 $tone ]
let period = 1 / $tone
let grid = period / 32
let largest = period / 20
tran $&grid 399n 0 $&largest
linearize v(rf_out) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(enable)
wrdata settle_wave.txt v(rf_out) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(enable)
echo tone_hz $tone > settle_tone.txt
.endc
.end
