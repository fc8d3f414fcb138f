* block_case: the same two inductor2, listed rf_out side first
.subckt block_case rf_in rf_out vss
Xinductor_out line rf_out vss inductor2 w=10u s=2.1u d=90u nr_r=2
Xinductor_in rf_in line vss inductor2 w=10u s=2.1u d=90u nr_r=2
.ends block_case
