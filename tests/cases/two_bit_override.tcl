# Two bits with every switch widened to 320 um, for the override test
set kit ihp-sg13g2
set z0 50
set bits {1 2}
set band_hz {0.5e9 2.5e9}

# switch finger as drawn in layout/switch_finger.tcl
set finger_um 5.0
set length_um 0.13
set end_diffusion_um 0.34
set shared_diffusion_um 0.38
set max_fingers 64

# gate resistors: at least gate_isolation times the on gate's reactance at
# the band's lower edge, unless gate_time_constants of the chain pass a third
# of settling_ns
set gate_isolation 10
set gate_time_constants 3
set settling_ns 50.0
set threshold_v 0.4

# rppd units as drawn
set rppd_w_um 2.0
set rppd_l_um 2.0
set bias_w_um 0.5
set bias_l_um 15.0
set max_units 64

# drawn switch_array over its schematic, from the switch finger report
set layout_factor {ron 1.129 c_on 1.118 c_off_dg 1.083 c_off_ds 1.962}

# trunk wiring of a drawn stage at each port, from the extracted stages
set stage_wiring {port_ohm 0.0 port_ff 0.0}
set pad_wiring {series_chain_ohm 0.0 shunt_arm_ohm 0.0}

# candidates
set pads {pi tee bridged_t}
set ksw_grid {0.25}
set series_fingers_grid {8 16}
set search_candidates 2
set order_corners {typical slow_hot fast_cold}
set budget_corners {typical slow_hot fast_cold slow_cold fast_hot_low slow_hot_low slow_fet_bcs_hot fast_fet_wcs_cold}

# budgets, held at the worst corner
set insertion_loss_db 5.0
set return_loss_db 10.0
set state_error_db 1.5
set mismatch_allowance_db 0.3
set extraction_pf 0.1
set vss_return_ohm 0.0
set capacitance_pf 0.8
set stage_error_db {1 0.2 2 0.2}
set stage_return_loss_db 16.0
set stage_capacitance_pf {1 0.1 2 0.1}

# sizing overrides by bit, honoured even when a budget breaks
set override {1 {series_fingers 64 shunt_fingers 64} 2 {series_fingers 64 shunt_fingers 64}}
