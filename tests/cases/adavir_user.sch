v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A user's testbench: the TIA placed from its symbol, wide range, typical corner} -360 -380 0 0 0.3 0.3 {}
C {adavir_tia.sym} 0 0 0 0 {name=xtia}
N 0 -140 0 -200 {lab=vdd}
N 0 140 0 200 {lab=0}
C {gnd.sym} 0 200 0 0 {name=l1 lab=0}
C {lab_pin.sym} 0 -200 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {vsource.sym} -300 -200 0 0 {name=vdd value=1.2 savecurrent=false}
C {lab_pin.sym} -300 -230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {gnd.sym} -300 -170 0 0 {name=l4 lab=0}
N -120 -80 -160 -80 {lab=iref}
C {lab_pin.sym} -160 -80 0 0 {name=l5 sig_type=std_logic lab=iref}
C {isource.sym} -300 -60 0 0 {name=iref value=50u}
C {lab_pin.sym} -300 -90 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -30 0 0 {name=l7 sig_type=std_logic lab=iref}
N -120 -40 -160 -40 {lab=vdd}
C {lab_pin.sym} -160 -40 0 0 {name=l8 sig_type=std_logic lab=vdd}
N -120 0 -160 0 {lab=0}
C {gnd.sym} -160 0 0 0 {name=l9 lab=0}
N -120 40 -160 40 {lab=inp}
C {lab_pin.sym} -160 40 0 0 {name=l10 sig_type=std_logic lab=inp}
N -120 80 -160 80 {lab=inn}
C {lab_pin.sym} -160 80 0 0 {name=l11 sig_type=std_logic lab=inn}
C {isource.sym} -300 80 0 0 {name=isig value="dc 0 ac 1"}
C {lab_pin.sym} -300 50 0 0 {name=l12 sig_type=std_logic lab=inn}
C {lab_pin.sym} -300 110 0 0 {name=l13 sig_type=std_logic lab=inp}
N 120 40 160 40 {lab=outp}
N 120 80 160 80 {lab=outn}
C {lab_pin.sym} 160 40 0 1 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 160 80 0 1 {name=l15 sig_type=std_logic lab=outn}
C {code_shown.sym} 260 -360 0 0 {name=setup only_toplevel=false value="tcleval(
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include [file normalize [xschem get current_dirname]/../../build/xschem/ota_core.spice]
.include [file normalize [xschem get current_dirname]/../../build/xschem/bias.spice]
.include [file normalize [xschem get current_dirname]/../../build/xschem/fbbank.spice]
.include [file normalize [xschem get current_dirname]/../../spice/tia_core.spice]
.control
set num_threads=1
ac lin 1 1meg 1meg
print vm(outp,outn)
.endc
)"}
