clear_cell

rppd_segment 2.0 2.0
