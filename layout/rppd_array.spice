* 16 units of rppd_unit in parallel, bodies on the substrate ring B
.subckt rppd_array PLUS MINUS B
XR0 PLUS MINUS B rppd w=2e-6 l=2e-6
XR1 PLUS MINUS B rppd w=2e-6 l=2e-6
XR2 PLUS MINUS B rppd w=2e-6 l=2e-6
XR3 PLUS MINUS B rppd w=2e-6 l=2e-6
XR4 PLUS MINUS B rppd w=2e-6 l=2e-6
XR5 PLUS MINUS B rppd w=2e-6 l=2e-6
XR6 PLUS MINUS B rppd w=2e-6 l=2e-6
XR7 PLUS MINUS B rppd w=2e-6 l=2e-6
XR8 PLUS MINUS B rppd w=2e-6 l=2e-6
XR9 PLUS MINUS B rppd w=2e-6 l=2e-6
XR10 PLUS MINUS B rppd w=2e-6 l=2e-6
XR11 PLUS MINUS B rppd w=2e-6 l=2e-6
XR12 PLUS MINUS B rppd w=2e-6 l=2e-6
XR13 PLUS MINUS B rppd w=2e-6 l=2e-6
XR14 PLUS MINUS B rppd w=2e-6 l=2e-6
XR15 PLUS MINUS B rppd w=2e-6 l=2e-6
.ends
