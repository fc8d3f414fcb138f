* body on the substrate, tied by the ring of the array that holds it
.subckt rppd_bias_unit PLUS MINUS
XR1 PLUS MINUS sub rppd w=0.5e-6 l=15e-6
.ends
