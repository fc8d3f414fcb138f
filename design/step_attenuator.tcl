# 5-bit 31 dB step attenuator, 0.5 to 2.5 GHz, 50 ohm
set kit ihp-sg13g2
set z0 50
set bits {1 2 4 8 16}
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

# trunk wiring of a drawn stage at each port, fitted with pad_wiring below to
# the figures of the previous sizing's five extracted stages at typical
# (benches/stage_parasitics_study.tcl ports); this sizing's give 0.45 ohm and 17.5 fF
set stage_wiring {port_ohm 0.45 port_ff 17.0}

# wiring inside a drawn pad: each chain of a series resistor (r_series, r_arm,
# r_bridge) to its two nets, and each shunt arm's from the RF node through its
# resistor's buses to the switch and from the switch's source to vss, fitted
# to the DC resistance of the previous sizing's five extracted stages at
# typical (benches/stage_parasitics_study.tcl fit); this sizing's give 7.7
# and 4.5 ohm, which would put the 2 dB stage's output return loss in
# attenuate 1.09 dB off its extraction at 1.5 GHz
set pad_wiring {series_chain_ohm 9.25 shunt_arm_ohm 4.35}

# port inductors at rf_in and rf_out, drawn from this grid: turns, and
# TopMetal2 width, space and inner diameter across the flats in um. The tool
# takes the smallest inductance whose worst return loss reaches, within
# inductor_level_db, the level that the line's resistance sets at the band's
# lower edge, and holds the line's capacitance under the ladder's ceiling for
# a cut-off at cutoff_ratio times the band's top.
set inductor_grid {
    {w 6.0 s 2.1 d 75.0 nr_r 2} {w 6.0 s 2.1 d 90.0 nr_r 2} {w 6.0 s 2.1 d 100.0 nr_r 2}
    {w 8.0 s 2.1 d 75.0 nr_r 2} {w 8.0 s 2.1 d 90.0 nr_r 2} {w 10.0 s 2.1 d 90.0 nr_r 2}
    {w 6.0 s 2.1 d 65.0 nr_r 3} {w 6.0 s 2.1 d 75.0 nr_r 3} {w 8.0 s 2.1 d 75.0 nr_r 3}
    {w 8.0 s 2.1 d 90.0 nr_r 3} {w 10.0 s 2.1 d 90.0 nr_r 3}
}
set inductor_level_db 0.1
set cutoff_ratio 3.0
# top cell beside the rooms, from the drawn block (doc/layout.md): the stage
# row's width and height, a bound on the row that this file's sizing draws
# (369.28 um wide), the feeds, gaps and columns, 48 um in all for a lead of
# up to 8 um, half of it on either side, and the height that a spiral's
# lower lead must clear above the vss plane. Each room is its spiral's marker square,
# and spirals whose box leaves under area_margin of the area row are dropped.
set floor_plan {row_width_um 383.0 row_height_um 156.0 column_um 24.0 lead_floor_um 81.0}
set area_um2 200000.0
set area_margin 0.2
# substrate under the spiral, the RSBLK target of the kit's process specification
set substrate_ohm_cm 50.0
# silicon under the spiral in um, its backside floating: the die thickness is
# not in the kit, so this is an assumption (the field solution's as well)
set substrate_um 150.0

# decoder cells' Liberty by corner, under the kit in PDK_ROOT
set decoder_liberty {
    typical   libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    slow_hot  libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    fast_cold libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
}

# candidates
set pads {pi tee bridged_t}
set ksw_grid {0.08 0.12 0.15 0.25}
set series_fingers_grid {4 8 12 16 20 24 28 32 36 40}
set search_candidates 16
set order_corners {typical slow_hot fast_cold}
set budget_corners {typical slow_hot fast_cold slow_cold fast_hot_low slow_hot_low slow_fet_bcs_hot fast_fet_wcs_cold}

# budgets, held at the worst corner
set insertion_loss_db 5.0
set return_loss_db 10.0
set state_error_db 1.5
# spread of the first 40-sample Monte Carlo, schematic at typical: samples from
# 1.18 to 1.36 dB about a nominal 1.27 dB, in the signoff run --only spec of the
# sizing made with the first allowance of 0.3 dB
set mismatch_allowance_db 0.1
# The stages' own wiring is stage_wiring above, so these are only the top
# cell's: its capacitance on the RF path spread over the line's junctions, and
# the resistance of vss that any two shunt arms share on their way to the vss
# port. On the block without port spirals benches/top_cell_study.py gave
# 0.048 ohm and 56.6 fF. Our own extracted netlist of the block with its
# spirals keeps Magic's net names, so the pair is now taken from
# benches/top_cell_scan.py: on the block with its 6 um spirals 0.14 pF came
# within 0.94 of the prediction's limits, and the state error does not tell
# 0 from 0.06 ohm (0.93 to 0.94), so the plane keeps a return of that order.
set extraction_pf 0.14
set vss_return_ohm 0.04
set capacitance_pf 0.8
set stage_error_db {1 0.2 2 0.2 4 0.25 8 0.3 16 0.35}
set stage_return_loss_db 16.0
set stage_capacitance_pf {1 0.08 2 0.08 4 0.12 8 0.17 16 0.22}

# sizing overrides by bit, honoured even when a budget breaks
set override {}
