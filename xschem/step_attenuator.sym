v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -180 -80 180 -80 {}
L 4 180 -80 180 80 {}
L 4 180 80 -180 80 {}
L 4 -180 80 -180 -80 {}
L 4 -200 0 -180 0 {}
L 4 180 0 200 0 {}
L 4 -150 -100 -150 -80 {}
L 4 -90 -100 -90 -80 {}
L 4 -30 -100 -30 -80 {}
L 4 30 -100 30 -80 {}
L 4 90 -100 90 -80 {}
L 4 150 -100 150 -80 {}
L 4 -60 80 -60 100 {}
L 4 60 80 60 100 {}
B 5 -202.5 -2.5 -197.5 2.5 {name=rf_in dir=inout}
B 5 197.5 -2.5 202.5 2.5 {name=rf_out dir=inout}
B 5 -152.5 -102.5 -147.5 -97.5 {name=code_0 dir=in}
B 5 -92.5 -102.5 -87.5 -97.5 {name=code_1 dir=in}
B 5 -32.5 -102.5 -27.5 -97.5 {name=code_2 dir=in}
B 5 27.5 -102.5 32.5 -97.5 {name=code_3 dir=in}
B 5 87.5 -102.5 92.5 -97.5 {name=code_4 dir=in}
B 5 147.5 -102.5 152.5 -97.5 {name=enable dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=vdd dir=inout}
B 5 57.5 97.5 62.5 102.5 {name=vss dir=inout}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -180 85 0 0 0.2 0.2 {}
T {rf_in} -175 -6 0 0 0.2 0.2 {}
T {rf_out} 175 -6 0 1 0.2 0.2 {}
T {code_0} -150 -75 0 0 0.2 0.2 {hcenter=true}
T {code_1} -90 -75 0 0 0.2 0.2 {hcenter=true}
T {code_2} -30 -75 0 0 0.2 0.2 {hcenter=true}
T {code_3} 30 -75 0 0 0.2 0.2 {hcenter=true}
T {code_4} 90 -75 0 0 0.2 0.2 {hcenter=true}
T {enable} 150 -75 0 0 0.2 0.2 {hcenter=true}
T {vdd} -60 62 0 0 0.2 0.2 {hcenter=true}
T {vss} 60 62 0 0 0.2 0.2 {hcenter=true}
