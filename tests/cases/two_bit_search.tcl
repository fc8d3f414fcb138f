# Two bits of pi pads on 16 or 8 series fingers, for the search tests
set kit ihp-sg13g2
set z0 50
set bits {1 2}
set band_hz {0.5e9 2.5e9}

set finger_um 5.0
set length_um 0.13
set end_diffusion_um 0.34
set shared_diffusion_um 0.38
set max_fingers 64

set gate_isolation 10
set gate_time_constants 3
set settling_ns 1000.0
set threshold_v 0.4

set rppd_w_um 2.0
set rppd_l_um 2.0
set bias_w_um 0.5
set bias_l_um 15.0
set max_units 64

set layout_factor {ron 1.0 c_on 1.0 c_off_dg 1.0 c_off_ds 1.0}
set stage_wiring {port_ohm 0.0 port_ff 0.0}
set pad_wiring {series_chain_ohm 0.0 shunt_arm_ohm 0.0}

# candidates
set pads {pi}
set ksw_grid {0.25}
set series_fingers_grid {8 16}
set search_candidates 2
set order_corners {typical}
set budget_corners {typical slow_hot}

# budgets
set insertion_loss_db 5.0
set return_loss_db 10.0
set state_error_db 1.5
set mismatch_allowance_db 0.3
set extraction_pf 0.01
set vss_return_ohm 0.0
set capacitance_pf 0.8
set stage_error_db {1 0.5 2 0.5}
set stage_return_loss_db 10.0
set stage_capacitance_pf {1 1.0 2 1.0}

set override {}
