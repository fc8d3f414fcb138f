* port_case with a width that is no number
.subckt port_case vss LA LB
X1 LA LB vss inductor2 w=abc s=2.1u d=90u nr_r=2
.ends port_case
