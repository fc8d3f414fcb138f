* body on the substrate, tied by the ring of the array that holds it
.subckt rppd_unit PLUS MINUS
XR1 PLUS MINUS sub rppd w=2e-6 l=2e-6
.ends
