v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -900 -540 0 0 {name=p3 lab=outp}
C {iopin.sym} -900 -510 0 0 {name=p4 lab=outn}
C {ipin.sym} -900 -480 0 0 {name=p5 lab=nb}
C {ipin.sym} -900 -450 0 0 {name=p6 lab=pb}
T {AUXILIARY PAIR} -400 -620 0 0 0.4 0.4 {}
T {Each output drives its side of a degenerated pair of gain near 2, and Cn runs from the other output
to that drain, which moves in phase with it. Each output then sees about -(G - 1) Cn.
The pair is AC-coupled, because the outputs sit too low at slow_cold for a tail below a DC-coupled pair.} -400 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -450 0 0 {name=CCA model=cap_cmim w=23.1e-6 l=23.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -480 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -400 -420 0 0 {name=l2 sig_type=std_logic lab=ga}
T {0.8 pF coupling, corner near 0.6 MHz with RGA} -370 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -450 0 0 {name=CCB model=cap_cmim w=23.1e-6 l=23.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -480 0 0 {name=l3 sig_type=std_logic lab=outn}
C {lab_pin.sym} -100 -420 0 0 {name=l4 sig_type=std_logic lab=gb}
C {sg13g2_pr/rhigh.sym} -400 -300 0 0 {name=RGA w=0.5e-6 l=117e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -330 0 0 {name=l5 sig_type=std_logic lab=vgb}
C {lab_pin.sym} -400 -270 0 0 {name=l6 sig_type=std_logic lab=ga}
T {about 320 kOhm} -370 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -100 -300 0 0 {name=RGB w=0.5e-6 l=117e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -330 0 0 {name=l7 sig_type=std_logic lab=vgb}
C {lab_pin.sym} -100 -270 0 0 {name=l8 sig_type=std_logic lab=gb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MA l=0.2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l9 sig_type=std_logic lab=ya}
C {lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=ga}
C {lab_pin.sym} 320 -270 0 1 {name=l11 sig_type=std_logic lab=sa}
C {lab_pin.sym} 320 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {0.5 mA, moderate inversion} 340 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MB l=0.2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l13 sig_type=std_logic lab=yb}
C {lab_pin.sym} 580 -300 0 0 {name=l14 sig_type=std_logic lab=gb}
C {lab_pin.sym} 620 -270 0 1 {name=l15 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matched to MA} 640 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 -150 0 0 {name=RS w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -180 0 0 {name=l17 sig_type=std_logic lab=sa}
C {lab_pin.sym} 450 -120 0 0 {name=l18 sig_type=std_logic lab=sb}
T {degeneration, 310 Ohm between the sources, keeps the pair linear over 0.5 Vppd} 480 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 -150 0 0 {name=CS model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -180 0 0 {name=l19 sig_type=std_logic lab=sa}
C {lab_pin.sym} 750 -120 0 0 {name=l20 sig_type=std_logic lab=sb}
T {1 pF, its zero offsets the pole at the drains} 780 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MTA l=1u w=320u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l21 sig_type=std_logic lab=sa}
C {lab_pin.sym} 280 0 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {10 units of the nb diode} 340 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MTB l=1u w=320u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 sig_type=std_logic lab=sb}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matched to MTA} 640 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -500 0 0 {name=RLA w=2e-6 l=6.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -530 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -470 0 0 {name=l30 sig_type=std_logic lab=ya}
T {810 Ohm, 0.4 V drop, G = RL / (RS / 2 + 1 / gm) near 2} 330 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -500 0 0 {name=RLB w=2e-6 l=6.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -530 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -470 0 0 {name=l32 sig_type=std_logic lab=yb}
T {MILLER CAPACITORS} 1000 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -450 0 0 {name=CNA model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -480 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1000 -420 0 0 {name=l34 sig_type=std_logic lab=ya}
T {2 pF, bottom plate on the drain} 1030 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -450 0 0 {name=CNB model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -480 0 0 {name=l35 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 -420 0 0 {name=l36 sig_type=std_logic lab=yb}
T {GATE BIAS} -400 150 0 0 0.4 0.4 {}
T {vgb sits one VGS of the pair above 0.2 V, so the tails keep their VDS at every corner.} -400 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=MPB l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 300 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} -380 330 0 1 {name=l39 sig_type=std_logic lab=vgb}
C {lab_pin.sym} -380 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {a quarter of the pb diode, 25 uA} -360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 450 0 0 {name=MR l=0.2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 420 0 1 {name=l41 sig_type=std_logic lab=vgb}
C {lab_pin.sym} -420 450 0 0 {name=l42 sig_type=std_logic lab=vgb}
C {lab_pin.sym} -380 480 0 1 {name=l43 sig_type=std_logic lab=sr}
C {lab_pin.sym} -380 450 0 1 {name=l44 sig_type=std_logic lab=vss}
T {1/32 of the width of MA at 1/20 of its current, so 1.6 times its density} -360 395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 600 0 0 {name=RR w=1e-6 l=30.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 570 0 0 {name=l45 sig_type=std_logic lab=sr}
C {lab_pin.sym} -400 630 0 0 {name=l46 sig_type=std_logic lab=vss}
T {8 kOhm, 0.2 V} -370 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 450 0 0 {name=CG model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 420 0 0 {name=l47 sig_type=std_logic lab=vgb}
C {lab_pin.sym} -100 480 0 0 {name=l48 sig_type=std_logic lab=vss}
T {0.15 pF} -70 440 0 0 0.2 0.2 {}
