v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -870 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -840 0 0 {name=p3 lab=outp}
C {ipin.sym} -900 -810 0 0 {name=p4 lab=outn}
C {ipin.sym} -900 -780 0 0 {name=p5 lab=vcm}
C {opin.sym} -900 -750 0 0 {name=p6 lab=cmo}
C {opin.sym} -900 -720 0 0 {name=p7 lab=tapp}
C {opin.sym} -900 -690 0 0 {name=p8 lab=tapn}
C {ipin.sym} -900 -660 0 0 {name=p9 lab=nb}
C {ipin.sym} -900 -630 0 0 {name=p10 lab=np}
T {SENSE STRING WITH TAPS} -500 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -500 -500 0 0 {name=R1A w=1e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -530 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -500 -470 0 0 {name=l2 sig_type=std_logic lab=tapp}
T {15.1 kOhm rppd, outer leg} -470 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -500 -400 0 0 {name=R2A w=0.5e-6 l=282.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -430 0 0 {name=l3 sig_type=std_logic lab=tapp}
C {lab_pin.sym} -500 -370 0 0 {name=l4 sig_type=std_logic lab=t2a}
T {4.0 kOhm rsil, its +3100 ppm/K lifts k with temperature} -470 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -300 0 0 {name=R5A w=1e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -330 0 0 {name=l5 sig_type=std_logic lab=t2a}
C {lab_pin.sym} -500 -270 0 0 {name=l6 sig_type=std_logic lab=mid}
T {1.2 kOhm rppd} -470 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -200 0 0 {name=R5B w=1e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -230 0 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} -500 -170 0 0 {name=l8 sig_type=std_logic lab=t2b}
C {sg13g2_pr/rsil.sym} -500 -100 0 0 {name=R2B w=0.5e-6 l=282.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -130 0 0 {name=l9 sig_type=std_logic lab=t2b}
C {lab_pin.sym} -500 -70 0 0 {name=l10 sig_type=std_logic lab=tapn}
C {sg13g2_pr/rppd.sym} -500 0 0 0 {name=R1B w=1e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -30 0 0 {name=l11 sig_type=std_logic lab=tapn}
C {lab_pin.sym} -500 30 0 0 {name=l12 sig_type=std_logic lab=outn}
T {No rhigh in the ratio. Its sheet resistance moves alone by 25 % at 3 sigma.} -800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -500 0 0 {name=C1A model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -530 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} -200 -470 0 0 {name=l14 sig_type=std_logic lab=tapp}
T {0.35 pF, R1 C1 near R2 (C2 + gate of M3 + tap wiring), k 0.218 at 1 MHz and 0.210 at 30 MHz at typical} -170 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -400 0 0 {name=C2A model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -430 0 0 {name=l15 sig_type=std_logic lab=tapp}
C {lab_pin.sym} -200 -370 0 0 {name=l16 sig_type=std_logic lab=mid}
T {0.49 pF} -170 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=C2B model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -330 0 0 {name=l17 sig_type=std_logic lab=tapn}
C {lab_pin.sym} -200 -270 0 0 {name=l18 sig_type=std_logic lab=mid}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=C1B model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -230 0 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} -200 -170 0 0 {name=l20 sig_type=std_logic lab=tapn}
T {ERROR AMPLIFIER} 200 -620 0 0 0.4 0.4 {}
T {A rising output common mode steers the tail toward M5A, so the cmo diode current and the
mirrored load current fall. cmo must stay on the reference side.} 200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -350 0 0 {name=M5A l=0.75u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -380 0 1 {name=l21 sig_type=std_logic lab=sd}
C {lab_pin.sym} 180 -350 0 0 {name=l22 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 -320 0 1 {name=l23 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 220 -350 0 1 {name=l24 sig_type=std_logic lab=vss}
T {sense side, twice the old width for gain and tail room at slow_cold} 240 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -350 0 0 {name=M5B l=0.75u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -380 0 1 {name=l25 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 480 -350 0 0 {name=l26 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 -320 0 1 {name=l27 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 520 -350 0 1 {name=l28 sig_type=std_logic lab=vss}
T {reference side} 540 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M7A l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -500 0 0 {name=l30 sig_type=std_logic lab=sd}
C {lab_pin.sym} 220 -470 0 1 {name=l31 sig_type=std_logic lab=sd}
C {lab_pin.sym} 220 -500 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {diode for symmetry} 240 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=M7B l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -500 0 0 {name=l34 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 520 -470 0 1 {name=l35 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 520 -500 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {cmo diode, master of the load mirror} 540 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -220 0 0 {name=M6 l=1u w=256u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -250 0 1 {name=l37 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 330 -220 0 0 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 370 -190 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 -220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {8 units, 0.4 mA} 390 -275 0 0 0.2 0.2 {}
T {TAP LEVEL SHIFT} -500 100 0 0 0.4 0.4 {}
T {Each tap sits about 45 mV below its output at 27 C, so the cross-coupled pair keeps that much more VDS
at the negative output peak. The shift is PTAT, larger at hot where VGS of M3 is least and smaller at cold
where the pair's tail needs the room. M8C and R3 lower the reference by the same drop, so the outputs stay at vcm.} -500 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=M8A l=1u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l41 sig_type=std_logic lab=tapp}
C {lab_pin.sym} -420 200 0 0 {name=l42 sig_type=std_logic lab=np}
C {lab_pin.sym} -380 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {about 3 uA at 27 C, PTAT, through R1A} -360 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=M8B l=1u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l45 sig_type=std_logic lab=tapn}
C {lab_pin.sym} -120 200 0 0 {name=l46 sig_type=std_logic lab=np}
C {lab_pin.sym} -80 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {matched to M8A} -60 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R3 w=1e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l49 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 200 230 0 0 {name=l50 sig_type=std_logic lab=vref}
T {copy of R1A, so the two drops track} 230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M8C l=1u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l51 sig_type=std_logic lab=vref}
C {lab_pin.sym} 480 200 0 0 {name=l52 sig_type=std_logic lab=np}
C {lab_pin.sym} 520 230 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l54 sig_type=std_logic lab=vss}
T {matched to M8A} 540 145 0 0 0.2 0.2 {}
