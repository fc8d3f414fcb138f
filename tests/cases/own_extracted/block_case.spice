* block_case: two inductor2 in series through the top cell's wiring, substrate on vss
.subckt block_case rf_in rf_out vss
Xinductor_in rf_in line vss inductor2 w=10u s=2.1u d=90u nr_r=2
Xinductor_out line rf_out vss inductor2 w=10u s=2.1u d=90u nr_r=2
.ends block_case
