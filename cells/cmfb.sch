v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SENSE STRING WITH TAPS AT 1/4 OF THE SWING} -500 -620 0 0 0.4 0.4 {}
T {ERROR AMPLIFIER} 200 -620 0 0 0.4 0.4 {}
T {A rising output common mode steers the tail toward M5A, so the cmo diode current and the
mirrored load current fall. cmo must stay on the reference side.} 200 -120 0 0 0.25 0.25 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=outp}
C {ipin.sym} -800 -490 0 0 {name=p4 lab=outn}
C {ipin.sym} -800 -440 0 0 {name=p5 lab=vcm}
C {opin.sym} -800 -410 0 0 {name=p6 lab=cmo}
C {opin.sym} -800 -360 0 0 {name=p7 lab=tapp}
C {opin.sym} -800 -330 0 0 {name=p8 lab=tapn}
C {ipin.sym} -800 -280 0 0 {name=p9 lab=nb}
C {sg13g2_pr/rppd.sym} -500 -500 0 0 {name=R1A w=1e-6 l=33.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -530 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -500 -470 0 0 {name=l2 sig_type=std_logic lab=t1a}
T {8.7 kOhm rppd} -470 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -500 -400 0 0 {name=R2A w=0.5e-6 l=282.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -430 0 0 {name=l3 sig_type=std_logic lab=tapp}
C {lab_pin.sym} -500 -370 0 0 {name=l4 sig_type=std_logic lab=t2a}
T {4.0 kOhm rsil, one straight 0.5u strip} -470 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -500 -300 0 0 {name=R2B w=0.5e-6 l=282.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -330 0 0 {name=l5 sig_type=std_logic lab=t2b}
C {lab_pin.sym} -500 -270 0 0 {name=l6 sig_type=std_logic lab=tapn}
C {sg13g2_pr/rppd.sym} -500 -200 0 0 {name=R1B w=1e-6 l=33.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -230 0 0 {name=l7 sig_type=std_logic lab=t1b}
C {lab_pin.sym} -500 -170 0 0 {name=l8 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} -200 -500 0 0 {name=C1A model=cap_cmim w=28.9e-6 l=28.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -530 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} -200 -470 0 0 {name=l10 sig_type=std_logic lab=tapp}
T {1.25 pF, R1 C1 = R2 (C2 + 3.1 pF Miller-loaded gate of M3 + 0.26 pF drawn tap wiring) puts k at 1/4 above 10 MHz} -170 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -400 0 0 {name=C2A model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -430 0 0 {name=l11 sig_type=std_logic lab=tapp}
C {lab_pin.sym} -200 -370 0 0 {name=l12 sig_type=std_logic lab=mid}
T {0.49 pF} -170 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=C2B model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -330 0 0 {name=l13 sig_type=std_logic lab=tapn}
C {lab_pin.sym} -200 -270 0 0 {name=l14 sig_type=std_logic lab=mid}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=C1B model=cap_cmim w=28.9e-6 l=28.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -230 0 0 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} -200 -170 0 0 {name=l16 sig_type=std_logic lab=tapn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -350 0 0 {name=M5A l=0.75u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -380 0 1 {name=l17 sig_type=std_logic lab=sd}
C {lab_pin.sym} 180 -350 0 0 {name=l18 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 -320 0 1 {name=l19 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 220 -350 0 1 {name=l20 sig_type=std_logic lab=vss}
T {sense side, replica density} 240 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -350 0 0 {name=M5B l=0.75u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -380 0 1 {name=l21 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 480 -350 0 0 {name=l22 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 -320 0 1 {name=l23 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 520 -350 0 1 {name=l24 sig_type=std_logic lab=vss}
T {reference side} 540 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M7A l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -500 0 0 {name=l26 sig_type=std_logic lab=sd}
C {lab_pin.sym} 220 -470 0 1 {name=l27 sig_type=std_logic lab=sd}
C {lab_pin.sym} 220 -500 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {diode for symmetry, 4 pb units} 240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=M7B l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -500 0 0 {name=l30 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 520 -470 0 1 {name=l31 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 520 -500 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {cmo diode, master of the load mirror} 540 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -220 0 0 {name=M6 l=2u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -250 0 1 {name=l33 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 330 -220 0 0 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 370 -190 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 -220 0 1 {name=l36 sig_type=std_logic lab=vss}
T {8 units, 0.4 mA} 390 -230 0 0 0.2 0.2 {}
T {TAP LEVEL SHIFT} -500 100 0 0 0.4 0.4 {}
T {Each tap sits about 66 mV below its output, so the cross-coupled pair keeps that much more VDS
at the negative output peak. M8C and R3 lower the reference by the same drop, so the outputs stay at vcm.} -500 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=M8A l=2.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l60 sig_type=std_logic lab=tapp}
C {lab_pin.sym} -420 200 0 0 {name=l61 sig_type=std_logic lab=nb}
C {lab_pin.sym} -380 230 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 200 0 1 {name=l63 sig_type=std_logic lab=vss}
T {1/11.5 unit, 4.4 uA through R1A and R4A, long L for matching} -360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=M8B l=2.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l64 sig_type=std_logic lab=tapn}
C {lab_pin.sym} -120 200 0 0 {name=l65 sig_type=std_logic lab=nb}
C {lab_pin.sym} -80 230 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 200 0 1 {name=l67 sig_type=std_logic lab=vss}
T {matched to M8A} -60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R3 w=1e-6 l=33.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l68 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 200 230 0 0 {name=l69 sig_type=std_logic lab=t3}
T {copy of R1A and R4A, so the two drops track} 230 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M8C l=2.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l70 sig_type=std_logic lab=vref}
C {lab_pin.sym} 480 200 0 0 {name=l71 sig_type=std_logic lab=nb}
C {lab_pin.sym} 520 230 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l73 sig_type=std_logic lab=vss}
T {matched to M8A} 540 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -650 -500 0 0 {name=R4A w=2e-6 l=9.39e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -650 -530 0 0 {name=l74 sig_type=std_logic lab=t1a}
C {lab_pin.sym} -650 -470 0 0 {name=l75 sig_type=std_logic lab=tapp}
T {6.4 kOhm rhigh} -800 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -650 -400 0 0 {name=R5A w=1e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -650 -430 0 0 {name=l76 sig_type=std_logic lab=t2a}
C {lab_pin.sym} -650 -370 0 0 {name=l77 sig_type=std_logic lab=mid}
T {1.2 kOhm rppd} -800 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -650 -300 0 0 {name=R5B w=1e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -650 -330 0 0 {name=l78 sig_type=std_logic lab=mid}
C {lab_pin.sym} -650 -270 0 0 {name=l79 sig_type=std_logic lab=t2b}
C {sg13g2_pr/rhigh.sym} -650 -200 0 0 {name=R4B w=2e-6 l=9.39e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -650 -230 0 0 {name=l80 sig_type=std_logic lab=tapn}
C {lab_pin.sym} -650 -170 0 0 {name=l81 sig_type=std_logic lab=t1b}
C {sg13g2_pr/rhigh.sym} 350 200 0 0 {name=R6 w=2e-6 l=9.39e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 170 0 0 {name=l82 sig_type=std_logic lab=t3}
C {lab_pin.sym} 350 230 0 0 {name=l83 sig_type=std_logic lab=vref}
T {Each leg of the string mixes three resistor kinds so that k tracks temperature but not process.
Inner legs are 3/4 rsil (+3100 ppm/K, +-14 %) and 1/4 rppd, outer legs 4/7 rppd (+170 ppm/K, +-10 %)
and 3/7 rhigh (-2300 ppm/K, +-25 %). k then rises about 3300 ppm/K, a little more than gm of M3 falls,
so that r is highest at 85 C where the loop gain is lowest, and falls 5 % from fast to slow, which
cancels the loads' process term of r that a compressed vcm brings.} -1100 -150 0 0 0.2 0.2 {}
