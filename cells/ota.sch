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
T {INPUT PAIR, CASCODES AND TAIL} -400 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=M1A l=0.85u w=2720u ng=272 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l1 sig_type=std_logic lab=cp}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=gp}
C {lab_pin.sym} -380 -270 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} -380 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {gm/ID about 18 at 2.8 mA, L=0.85u keeps the summing-node capacitance in budget} -360 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=M1B l=0.85u w=2720u ng=272 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l5 sig_type=std_logic lab=cn}
C {lab_pin.sym} -120 -300 0 0 {name=l6 sig_type=std_logic lab=gn}
C {lab_pin.sym} -80 -270 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} -80 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matched to M1A} -60 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -500 0 0 {name=M2A l=0.35u w=2720u ng=272 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} -420 -500 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -380 -470 0 1 {name=l11 sig_type=std_logic lab=cp}
C {lab_pin.sym} -380 -500 0 1 {name=l12 sig_type=std_logic lab=vss}
T {cascode, at the input width so its VDSAT sits near the weak-inversion floor, node pole near 1 GHz} -360 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -500 0 0 {name=M2B l=0.35u w=2720u ng=272 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -530 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} -120 -500 0 0 {name=l14 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -80 -470 0 1 {name=l15 sig_type=std_logic lab=cn}
C {lab_pin.sym} -80 -500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matched to M2A} -60 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -100 0 0 {name=M0 l=1u w=3840u ng=480 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -130 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} -270 -100 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} -230 -70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -230 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {120 units of the nb diode, 6 mA, four times the old W/L so VDSAT sits near its weak-inversion floor} -210 -155 0 0 0.2 0.2 {}
T {LOADS} 300 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MFA l=1.5u w=3480u ng=435 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -500 0 0 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -470 0 1 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 -500 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {fixed share, 1.45 mA at typical, L=1.5u trades gds against VDSAT at slow_hot and 1.08 V} 340 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MFB l=1.5u w=3480u ng=435 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -500 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 -470 0 1 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 -500 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {matched to MFA} 640 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MCA l=0.75u w=1188u ng=297 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -250 0 0 {name=l30 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 320 -220 0 1 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 -250 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {CMFB share, 8.25 times the cmo diode, L=0.75u for the pole at cmc} 340 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MCB l=0.75u w=1188u ng=297 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -250 0 0 {name=l34 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 620 -220 0 1 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 -250 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {matched to MCA} 640 -305 0 0 0.2 0.2 {}
