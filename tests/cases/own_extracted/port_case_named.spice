* port_case with its ports named apart from the spiral's pins
.subckt port_case P1 P2 vss
Xport P1 P2 vss inductor2 w=10u s=2.1u d=90u nr_r=2
.ends port_case
