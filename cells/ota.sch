v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -870 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -840 0 0 {name=p3 lab=gp}
C {ipin.sym} -900 -810 0 0 {name=p4 lab=gn}
C {iopin.sym} -900 -780 0 0 {name=p5 lab=outp}
C {iopin.sym} -900 -750 0 0 {name=p6 lab=outn}
C {ipin.sym} -900 -720 0 0 {name=p7 lab=nb}
C {ipin.sym} -900 -690 0 0 {name=p8 lab=pb}
C {ipin.sym} -900 -660 0 0 {name=p9 lab=cmc}
C {ipin.sym} -900 -630 0 0 {name=p10 lab=vcas}
C {opin.sym} -900 -600 0 0 {name=p11 lab=tail}
T {INPUT PAIR, CASCODES AND TAIL} -620 -470 0 0 0.4 0.4 {}
T {gm/ID about 18 at 2.8 mA, L=0.85u keeps the summing-node capacitance in budget} -280 -290 0 1 0.2 0.2 {}
T {matched to M1A} 280 -290 0 0 0.2 0.2 {}
T {cascode, at the input width so its VDSAT sits near the weak-inversion floor, node pole near 1 GHz} -290 -420 0 1 0.2 0.2 {}
T {matched to M2A} 290 -420 0 0 0.2 0.2 {}
T {120 units of the nb diode, 6 mA, four times the old W/L so VDSAT sits near its weak-inversion floor} -90 -150 0 1 0.2 0.2 {}
T {LOADS} -620 -720 0 0 0.4 0.4 {}
T {fixed share, 1.45 mA at typical, L=1.5u trades gds against VDSAT at slow_hot and 1.08 V} -560 -660 0 0 0.2 0.2 {}
T {matched to MFA} 150 -660 0 0 0.2 0.2 {}
T {CMFB share, 8.25 times the cmo diode, L=0.75u for the pole at cmc} -500 -570 0 1 0.2 0.2 {}
T {matched to MCA} 500 -570 0 0 0.2 0.2 {}
N -400 -590 -400 -620 {lab=vdd}
N -180 -590 -180 -620 {lab=vdd}
N 400 -590 400 -620 {lab=vdd}
N 180 -590 180 -620 {lab=vdd}
N -400 -530 -400 -500 {lab=outp}
N -400 -500 -180 -500 {lab=outp}
N -180 -500 -180 -530 {lab=outp}
N -180 -500 -180 -470 {lab=outp}
N -180 -470 -180 -440 {lab=outp}
N 400 -530 400 -500 {lab=outn}
N 400 -500 180 -500 {lab=outn}
N 180 -500 180 -530 {lab=outn}
N 180 -500 180 -470 {lab=outn}
N 180 -470 180 -440 {lab=outn}
N -180 -470 -100 -470 {lab=outp}
N 180 -470 100 -470 {lab=outn}
N -180 -380 -180 -340 {lab=cp}
N -180 -340 -180 -310 {lab=cp}
N 180 -380 180 -340 {lab=cn}
N 180 -340 180 -310 {lab=cn}
N -180 -250 -180 -210 {lab=tail}
N -180 -210 0 -210 {lab=tail}
N 0 -210 180 -210 {lab=tail}
N 180 -210 180 -250 {lab=tail}
N 0 -210 0 -170 {lab=tail}
N 0 -110 0 -80 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -280 0 0 {name=M1A l=0.85u w=2720u ng=272 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -280 0 1 {name=M1B l=0.85u w=2720u ng=272 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -410 0 0 {name=M2A l=0.35u w=2720u ng=272 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -410 0 1 {name=M2B l=0.35u w=2720u ng=272 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -140 0 0 {name=M0 l=1u w=3840u ng=480 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -560 0 0 {name=MFA l=1.5u w=3480u ng=435 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 1 {name=MFB l=1.5u w=3480u ng=435 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -560 0 0 {name=MCA l=0.75u w=1188u ng=297 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -560 0 1 {name=MCB l=0.75u w=1188u ng=297 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -620 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 -560 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -620 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -560 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -620 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -560 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -620 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -560 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 -560 0 0 {name=l9 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 440 -560 0 1 {name=l10 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -220 -560 0 0 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 -560 0 1 {name=l12 sig_type=std_logic lab=pb}
C {lab_pin.sym} -100 -470 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 -470 0 0 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} -220 -410 0 0 {name=l15 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 220 -410 0 1 {name=l16 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -180 -410 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -410 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -340 0 1 {name=l19 sig_type=std_logic lab=cp}
C {lab_pin.sym} 180 -340 0 0 {name=l20 sig_type=std_logic lab=cn}
C {lab_pin.sym} -220 -280 0 0 {name=l21 sig_type=std_logic lab=gp}
C {lab_pin.sym} 220 -280 0 1 {name=l22 sig_type=std_logic lab=gn}
C {lab_pin.sym} -180 -280 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -280 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -210 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} -40 -140 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 -140 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -80 0 1 {name=l28 sig_type=std_logic lab=vss}
