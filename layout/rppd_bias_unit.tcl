clear_cell

rppd_segment 0.5 15.0
