* port_case: one inductor2 between LA and LB, substrate on vss
.subckt port_case vss LA LB
X1 LA LB vss inductor2 w=10u s=2.1u d=90u nr_r=2
.ends port_case
