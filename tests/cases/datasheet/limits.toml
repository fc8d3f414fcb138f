# made-up limits for the datasheet's tests, shaped as the locked file, with 3 mismatch samples
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
res = "wcs"
cap = "wcs"
vdd = 1.2
temp = 125

[[spec]]
name = "insertion_loss"
figure = "sparam.insertion_loss_db"
max = 5.0
unit = "dB"

[[spec]]
name = "input_return_loss"
figure = "sparam.input_return_loss_db"
min = 10.0
unit = "dB"

[[spec]]
name = "output_return_loss"
figure = "sparam.output_return_loss_db"
min = 10.0
unit = "dB"

[[spec]]
name = "state_error"
figure = "sparam.state_error_db"
max = 1.5
unit = "dB"

[[spec]]
name = "state_error_mismatch"
figure = "sparam.state_error_db"
max = 1.5
unit = "dB"
samples = 3

[[spec]]
name = "input_p1db"
figure = "p1db.input_p1db_dbm"
min = 0.0
unit = "dBm"

[[spec]]
name = "settling"
figure = "settle.settling_ns"
max = 50.0
unit = "ns"

[[spec]]
name = "area"
figure = "step_attenuator.area_um2"
max = 200000.0
unit = "um2"

[[spec]]
name = "state_error_rms"
figure = "sparam.state_error_rms_db"
max = 0.5
unit = "dB"
stretch = true

[[spec]]
name = "phase_spread"
figure = "sparam.phase_spread_deg"
max = 10.0
unit = "deg"
stretch = true

[[spec]]
name = "decoder_current"
figure = "supply.decoder_current_ua"
max = 10.0
unit = "uA"
stretch = true
