* switch_array: eight 5 um fingers sharing source and drain diffusions

.subckt switch_array D G S B
XM1 D G S B sg13_lv_nmos w=40u l=0.13u ng=8
.ends switch_array
