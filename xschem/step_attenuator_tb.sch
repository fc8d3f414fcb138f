v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {step_attenuator S-parameters at one code, typical corner} -490 -240 0 0 0.4 0.4 {}
T {code (0 to 31) is set in the NGSPICE block} -490 -200 0 0 0.3 0.3 {}
C {step_attenuator.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -200 0 0 0 {name=p1 lab=rf_in}
C {devices/lab_pin.sym} 200 0 0 1 {name=p2 lab=rf_out}
C {devices/lab_pin.sym} -150 -100 1 0 {name=p3 lab=code_0}
C {devices/lab_pin.sym} -90 -100 1 0 {name=p4 lab=code_1}
C {devices/lab_pin.sym} -30 -100 1 0 {name=p5 lab=code_2}
C {devices/lab_pin.sym} 30 -100 1 0 {name=p6 lab=code_3}
C {devices/lab_pin.sym} 90 -100 1 0 {name=p7 lab=code_4}
C {devices/lab_pin.sym} 150 -100 1 0 {name=p8 lab=enable}
C {devices/lab_pin.sym} -60 100 3 0 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 60 100 3 0 {name=p10 lab=vss}
N -440 0 -200 0 {lab=rf_in}
C {devices/vsource.sym} -440 30 0 0 {name=Vrf_in value="dc 0 ac 1 portnum 1 z0 50"}
C {devices/gnd.sym} -440 60 0 0 {name=l1 lab=GND}
N 440 0 200 0 {lab=rf_out}
C {devices/vsource.sym} 440 30 0 0 {name=Vrf_out value="dc 0 ac 1 portnum 2 z0 50"}
C {devices/gnd.sym} 440 60 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -490 260 0 0 {name=Vvdd value="dc \{vdd\}"}
C {devices/lab_pin.sym} -490 230 1 0 {name=p11 lab=vdd}
C {devices/gnd.sym} -490 290 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -350 260 0 0 {name=Vvss value="dc 0"}
C {devices/lab_pin.sym} -350 230 1 0 {name=p12 lab=vss}
C {devices/gnd.sym} -350 290 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -210 260 0 0 {name=Venable value="dc \{vdd\}"}
C {devices/lab_pin.sym} -210 230 1 0 {name=p13 lab=enable}
C {devices/gnd.sym} -210 290 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} -70 260 0 0 {name=Vcode_0 value="dc \{vdd*bit(code,0)\}"}
C {devices/lab_pin.sym} -70 230 1 0 {name=p14 lab=code_0}
C {devices/gnd.sym} -70 290 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 70 260 0 0 {name=Vcode_1 value="dc \{vdd*bit(code,1)\}"}
C {devices/lab_pin.sym} 70 230 1 0 {name=p15 lab=code_1}
C {devices/gnd.sym} 70 290 0 0 {name=l7 lab=GND}
C {devices/vsource.sym} 210 260 0 0 {name=Vcode_2 value="dc \{vdd*bit(code,2)\}"}
C {devices/lab_pin.sym} 210 230 1 0 {name=p16 lab=code_2}
C {devices/gnd.sym} 210 290 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 350 260 0 0 {name=Vcode_3 value="dc \{vdd*bit(code,3)\}"}
C {devices/lab_pin.sym} 350 230 1 0 {name=p17 lab=code_3}
C {devices/gnd.sym} 350 290 0 0 {name=l9 lab=GND}
C {devices/vsource.sym} 490 260 0 0 {name=Vcode_4 value="dc \{vdd*bit(code,4)\}"}
C {devices/lab_pin.sym} 490 230 1 0 {name=p18 lab=code_4}
C {devices/gnd.sym} 490 290 0 0 {name=l10 lab=GND}
C {devices/code_shown.sym} -490 380 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.include $::PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include [file normalize [xschem get current_dirname]/../models/inductor2.lib]
.include [file normalize [xschem get current_dirname]/../netlist/step_attenuator.spice]
"}
C {devices/code_shown.sym} -490 660 0 0 {name=NGSPICE only_toplevel=true
format="tcleval( @value )"
value="
.option seed=1 klu
.temp 27
.param vdd=1.2 code=0
.func bit(word, place) \{floor(word/pow(2, place)) - 2*floor(word/pow(2, place + 1))\}
.control
pre_osdi $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
sp lin 41 0.5e9 2.5e9
let s21_db = db(S_2_1)
meas sp s21_db_1g5 find s21_db at=1.5e9
.endc
"}
