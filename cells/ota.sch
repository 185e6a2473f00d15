v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR AND TAIL} -400 -520 0 0 0.4 0.4 {}
T {LOADS} 200 -520 0 0 0.4 0.4 {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -420 0 0 {name=p3 lab=gp}
C {ipin.sym} -700 -390 0 0 {name=p4 lab=gn}
C {iopin.sym} -700 -340 0 0 {name=p5 lab=outp}
C {iopin.sym} -700 -310 0 0 {name=p6 lab=outn}
C {ipin.sym} -700 -260 0 0 {name=p7 lab=nb}
C {ipin.sym} -700 -230 0 0 {name=p8 lab=pb}
C {ipin.sym} -700 -200 0 0 {name=p9 lab=cmc}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=M1A l=0.85u w=2720u ng=272 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=gp}
C {lab_pin.sym} -380 -270 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} -380 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {gm/ID 18 at 3 mA, L=0.85u trades ro against Miller capacitance} -520 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=M1B l=0.85u w=2720u ng=272 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} -120 -300 0 0 {name=l6 sig_type=std_logic lab=gn}
C {lab_pin.sym} -80 -270 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} -80 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matched to M1A} -60 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -100 0 0 {name=M0 l=2u w=1920u ng=240 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -130 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -270 -100 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} -230 -70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -230 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {120 units of the nb diode, 6 mA, L=2u because its gds sets the CM output resistance} -200 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MFA l=2u w=3840u ng=480 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 -370 0 1 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {fixed share, 2.2 mA (57 %), L=2u halves its gds and its fall with the supply, W/L kept for VDSAT} 260 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MFB l=2u w=3840u ng=480 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 -370 0 1 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matched to MFA} 560 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MCA l=0.5u w=792u ng=198 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l22 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 220 -170 0 1 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {CMFB share, 8.25 times the cmo diode (1.65 mA)} 260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MCB l=0.5u w=792u ng=198 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l26 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 520 -170 0 1 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 -200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {matched to MCA} 560 -260 0 0 0.2 0.2 {}
