* port_case calling inductor2 through a subcircuit of its own
.subckt wrapped a b sub
X1 a b sub inductor2 w=10u s=2.1u d=90u nr_r=2
.ends wrapped
.subckt port_case vss LA LB
Xwrapped LA LB vss wrapped
.ends port_case
