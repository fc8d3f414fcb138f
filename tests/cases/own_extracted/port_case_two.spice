* port_case with a second inductor2 that the layout lacks
.subckt port_case vss LA LB
X1 LA LB vss inductor2 w=10u s=2.1u d=90u nr_r=2
X2 LB vss vss inductor2 w=10u s=2.1u d=60u nr_r=2
.ends port_case
