# 5-bit 31 dB step attenuator, 0.5 to 2.5 GHz, 50 ohm
set kit ihp-sg13g2
set z0 50
set bits {1 2 4 8 16}
set band_hz {0.5e9 2.5e9}

# switch finger as drawn in layout/switch_finger.tcl
set finger_um 5.0
set length_um 0.13
set end_diffusion_um 0.26
set shared_diffusion_um 0.38
set gate_ohm 8000
set sweep_fingers {2 4 8 16 32}

# rppd units as drawn
set rppd_w_um 2.0
set rppd_l_um 2.0
set bias_w_um 0.5
set bias_l_um 15.0
set max_units 64
