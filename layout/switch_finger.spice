* switch_finger: one 5 um finger of the RF switch

.subckt switch_finger D G S B
XM1 D G S B sg13_lv_nmos w=5u l=0.13u ng=1
.ends switch_finger
