v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1100 -970 0 0 {name=p2 lab=vss}
C {ipin.sym} -1100 -940 0 0 {name=p3 lab=outp}
C {ipin.sym} -1100 -910 0 0 {name=p4 lab=outn}
C {ipin.sym} -1100 -880 0 0 {name=p5 lab=vcm}
C {opin.sym} -1100 -850 0 0 {name=p6 lab=cmo}
C {opin.sym} -1100 -820 0 0 {name=p7 lab=tapp}
C {opin.sym} -1100 -790 0 0 {name=p8 lab=tapn}
C {ipin.sym} -1100 -760 0 0 {name=p9 lab=nb}
C {ipin.sym} -1100 -730 0 0 {name=p10 lab=np}
T {SENSE STRING WITH TAPS} -400 -820 0 0 0.4 0.4 {}
T {15.1 kOhm rppd, outer leg} 140 -660 0 0 0.2 0.2 {}
T {4.0 kOhm rsil, its +3100 ppm/K lifts k with temperature} 140 -560 0 0 0.2 0.2 {}
T {1.2 kOhm rppd} 140 -460 0 0 0.2 0.2 {}
T {No rhigh in the ratio. Its sheet resistance moves alone by 25 % at 3 sigma.} -400 20 0 0 0.2 0.2 {}
T {0.35 pF, R1 C1 near R2 (C2 + gate of M3 + tap wiring), k 0.218 at 1 MHz and 0.210 at 30 MHz at typical} -230 -660 0 1 0.2 0.2 {}
T {0.49 pF} -380 -510 0 1 0.2 0.2 {}
T {ERROR AMPLIFIER} 1100 -720 0 0 0.4 0.4 {}
T {A rising output common mode steers the tail toward M5A, so the cmo diode current and the
mirrored load current fall. cmo must stay on the reference side.} 1100 -680 0 0 0.2 0.2 {}
T {sense side, twice the old width for gain and tail room at slow_cold} 1110 -430 0 1 0.2 0.2 {}
T {reference side} 1490 -430 0 0 0.2 0.2 {}
T {diode for symmetry} 1090 -560 0 1 0.2 0.2 {}
T {cmo diode, master of the load mirror} 1510 -560 0 0 0.2 0.2 {}
T {8 units, 0.4 mA} 1400 -270 0 0 0.2 0.2 {}
T {TAP LEVEL SHIFT} 400 -20 0 0 0.4 0.4 {}
T {Each tap sits about 45 mV below its output at 27 C, so the cross-coupled pair keeps that much more VDS
at the negative output peak. The shift is PTAT, larger at hot where VGS of M3 is least and smaller at cold
where the pair's tail needs the room. M8C and R3 lower the reference by the same drop, so the outputs stay at vcm.} 400 20 0 0 0.2 0.2 {}
T {about 3 uA at 27 C, PTAT, through R1A} 640 -550 0 0 0.2 0.2 {}
T {matched to M8A} 640 -150 0 0 0.2 0.2 {}
T {copy of R1A, so the two drops track} 1940 -470 0 0 0.2 0.2 {}
T {matched to M8A} 1900 -310 0 0 0.2 0.2 {}
N 0 -700 0 -680 {lab=outp}
N 0 -620 0 -600 {lab=tapp}
N 0 -600 0 -580 {lab=tapp}
N 0 -520 0 -500 {lab=t2a}
N 0 -500 0 -480 {lab=t2a}
N 0 -420 0 -400 {lab=mid}
N 0 -400 0 -380 {lab=mid}
N 0 -320 0 -300 {lab=t2b}
N 0 -300 0 -280 {lab=t2b}
N 0 -220 0 -200 {lab=tapn}
N 0 -200 0 -180 {lab=tapn}
N 0 -120 0 -100 {lab=outn}
N 0 -700 0 -730 {lab=outp}
N 0 -100 0 -70 {lab=outn}
N 0 -700 -150 -700 {lab=outp}
N -150 -700 -150 -680 {lab=outp}
N 0 -600 -150 -600 {lab=tapp}
N -150 -600 -300 -600 {lab=tapp}
N -300 -600 -300 -530 {lab=tapp}
N -150 -600 -150 -620 {lab=tapp}
N 0 -400 -300 -400 {lab=mid}
N -300 -400 -300 -470 {lab=mid}
N -300 -400 -300 -330 {lab=mid}
N 0 -200 -150 -200 {lab=tapn}
N -150 -200 -300 -200 {lab=tapn}
N -300 -200 -300 -270 {lab=tapn}
N -150 -200 -150 -180 {lab=tapn}
N 0 -100 -150 -100 {lab=outn}
N -150 -100 -150 -120 {lab=outn}
N 0 -600 300 -600 {lab=tapp}
N 300 -600 540 -600 {lab=tapp}
N 540 -600 540 -570 {lab=tapp}
N 0 -200 300 -200 {lab=tapn}
N 300 -200 540 -200 {lab=tapn}
N 540 -200 540 -170 {lab=tapn}
N 540 -510 540 -480 {lab=vss}
N 540 -110 540 -80 {lab=vss}
N 1170 -570 1170 -600 {lab=vdd}
N 1430 -570 1430 -600 {lab=vdd}
N 1170 -510 1170 -480 {lab=sd}
N 1170 -480 1170 -430 {lab=sd}
N 1130 -540 1110 -540 {lab=sd}
N 1110 -540 1110 -510 {lab=sd}
N 1110 -510 1110 -480 {lab=sd}
N 1110 -480 1170 -480 {lab=sd}
N 1430 -510 1430 -480 {lab=cmo}
N 1430 -480 1430 -430 {lab=cmo}
N 1470 -540 1490 -540 {lab=cmo}
N 1490 -540 1490 -510 {lab=cmo}
N 1490 -510 1490 -480 {lab=cmo}
N 1490 -480 1430 -480 {lab=cmo}
N 1170 -370 1170 -340 {lab=ctail}
N 1170 -340 1300 -340 {lab=ctail}
N 1300 -340 1430 -340 {lab=ctail}
N 1430 -340 1430 -370 {lab=ctail}
N 1300 -340 1300 -320 {lab=ctail}
N 1300 -320 1300 -290 {lab=ctail}
N 1300 -230 1300 -200 {lab=vss}
N 0 -400 300 -400 {lab=mid}
N 300 -400 1130 -400 {lab=mid}
N 1800 -490 1800 -520 {lab=vcm}
N 1800 -430 1800 -400 {lab=vref}
N 1800 -400 1800 -370 {lab=vref}
N 1800 -370 1800 -330 {lab=vref}
N 1470 -400 1800 -400 {lab=vref}
N 1800 -270 1800 -240 {lab=vss}
C {sg13g2_pr/rppd.sym} 0 -650 0 0 {name=R1A w=1e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 -550 0 0 {name=R2A w=0.5e-6 l=282.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -450 0 0 {name=R5A w=1e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -350 0 0 {name=R5B w=1e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 -250 0 0 {name=R2B w=0.5e-6 l=282.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=R1B w=1e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -150 -650 0 0 {name=C1A model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 -500 0 0 {name=C2A model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 -300 2 1 {name=C2B model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -150 -150 2 1 {name=C1B model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -400 0 0 {name=M5A l=0.75u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -400 0 1 {name=M5B l=0.75u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -540 0 0 {name=M7A l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -540 0 1 {name=M7B l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -260 0 0 {name=M6 l=1u w=256u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -540 0 0 {name=M8A l=1u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -140 0 0 {name=M8B l=1u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1800 -460 0 0 {name=R3 w=1e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -300 0 0 {name=M8C l=1u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -730 0 1 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 -70 0 1 {name=l2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -500 0 0 {name=l3 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 0 -300 0 0 {name=l4 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 300 -600 0 1 {name=l5 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 300 -200 0 1 {name=l6 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 500 -540 0 0 {name=l7 sig_type=std_logic lab=np}
C {lab_pin.sym} 540 -540 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -480 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -140 0 0 {name=l10 sig_type=std_logic lab=np}
C {lab_pin.sym} 540 -140 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -80 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 -600 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1170 -540 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1430 -600 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1430 -540 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1110 -510 0 0 {name=l17 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1490 -510 0 1 {name=l18 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 1170 -400 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1430 -400 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -320 0 1 {name=l21 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1260 -260 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1300 -260 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -400 0 1 {name=l25 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1800 -520 0 1 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1800 -370 0 1 {name=l27 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1760 -300 0 0 {name=l28 sig_type=std_logic lab=np}
C {lab_pin.sym} 1800 -300 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 -240 0 1 {name=l30 sig_type=std_logic lab=vss}
