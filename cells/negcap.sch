v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1100 -770 0 0 {name=p2 lab=vss}
C {iopin.sym} -1100 -740 0 0 {name=p3 lab=outp}
C {iopin.sym} -1100 -710 0 0 {name=p4 lab=outn}
C {ipin.sym} -1100 -680 0 0 {name=p5 lab=nb}
C {ipin.sym} -1100 -650 0 0 {name=p6 lab=pb}
T {AUXILIARY PAIR} -700 -740 0 0 0.4 0.4 {}
T {Each output drives its side of a degenerated pair of gain near 2, and Cn runs from the other output
to that drain, which moves in phase with it. Each output then sees about -(G - 1) Cn.
The pair is AC-coupled, because the outputs sit too low at slow_cold for a tail below a DC-coupled pair.} -700 -700 0 0 0.2 0.2 {}
T {0.8 pF coupling, corner near 0.6 MHz with RGA} -640 -370 0 1 0.2 0.2 {}
T {about 320 kOhm} -390 -420 0 1 0.2 0.2 {}
T {0.5 mA, moderate inversion} -180 -290 0 0 0.2 0.2 {}
T {matched to MA} 180 -290 0 1 0.2 0.2 {}
T {degeneration, 310 Ohm between the sources, keeps the pair linear over 0.5 Vppd} -220 0 0 0 0.2 0.2 {}
T {1 pF, its zero offsets the pole at the drains} -220 20 0 0 0.2 0.2 {}
T {10 units of the nb diode} -370 -100 0 1 0.2 0.2 {}
T {matched to MTA} 370 -100 0 0 0.2 0.2 {}
T {810 Ohm, 0.4 V drop, G = RL / (RS / 2 + 1 / gm) near 2} -320 -510 0 1 0.2 0.2 {}
T {MILLER CAPACITORS} -900 -620 0 0 0.4 0.4 {}
T {2 pF, bottom plate on the drain} -840 -510 0 1 0.2 0.2 {}
T {GATE BIAS} -900 -20 0 0 0.4 0.4 {}
T {vgb sits one VGS of the pair above 0.2 V, so the tails keep their VDS at every corner.} -900 10 0 0 0.2 0.2 {}
T {a quarter of the pb diode, 25 uA} -680 90 0 0 0.2 0.2 {}
T {1/32 of the width of MA at 1/20 of its current, so 1.6 times its density} -680 260 0 0 0.2 0.2 {}
T {8 kOhm, 0.2 V} -650 320 0 0 0.2 0.2 {}
T {0.15 pF} -480 180 0 0 0.2 0.2 {}
N -280 -530 -280 -560 {lab=vdd}
N 280 -530 280 -560 {lab=vdd}
N -280 -470 -280 -440 {lab=ya}
N -280 -440 -280 -300 {lab=ya}
N 280 -470 280 -440 {lab=yb}
N 280 -440 280 -300 {lab=yb}
N -280 -240 -280 -220 {lab=sa}
N -280 -220 -280 -120 {lab=sa}
N 280 -240 280 -140 {lab=sb}
N 280 -140 280 -120 {lab=sb}
N -280 -60 -280 -30 {lab=vss}
N 280 -60 280 -30 {lab=vss}
N -280 -220 -200 -220 {lab=sa}
N -200 -220 -60 -220 {lab=sa}
N -60 -220 120 -220 {lab=sa}
N -60 -160 -60 -140 {lab=sb}
N -60 -140 120 -140 {lab=sb}
N 120 -140 200 -140 {lab=sb}
N 200 -140 280 -140 {lab=sb}
N 120 -160 120 -140 {lab=sb}
N -560 -330 -560 -270 {lab=ga}
N -560 -270 -470 -270 {lab=ga}
N -470 -270 -380 -270 {lab=ga}
N -380 -270 -320 -270 {lab=ga}
N -380 -330 -380 -270 {lab=ga}
N 580 -330 580 -270 {lab=gb}
N 580 -270 470 -270 {lab=gb}
N 470 -270 380 -270 {lab=gb}
N 380 -270 320 -270 {lab=gb}
N 380 -330 380 -270 {lab=gb}
N -380 -390 -380 -410 {lab=vgb}
N 380 -390 380 -410 {lab=vgb}
N -560 -390 -560 -410 {lab=outp}
N 580 -390 580 -410 {lab=outn}
N -760 -530 -760 -560 {lab=outn}
N 780 -530 780 -560 {lab=outp}
N -760 -470 -760 -440 {lab=ya}
N -760 -440 -460 -440 {lab=ya}
N -460 -440 -280 -440 {lab=ya}
N 780 -470 780 -440 {lab=yb}
N 780 -440 460 -440 {lab=yb}
N 460 -440 280 -440 {lab=yb}
N -780 70 -780 40 {lab=vdd}
N -780 130 -780 160 {lab=vgb}
N -780 160 -780 190 {lab=vgb}
N -820 220 -840 220 {lab=vgb}
N -840 220 -840 160 {lab=vgb}
N -840 160 -780 160 {lab=vgb}
N -780 160 -720 160 {lab=vgb}
N -720 160 -600 160 {lab=vgb}
N -780 250 -780 270 {lab=sr}
N -780 270 -780 290 {lab=sr}
N -780 350 -780 380 {lab=vss}
N -600 220 -600 250 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -560 -360 0 0 {name=CCA model=cap_cmim w=23.1e-6 l=23.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 -360 0 0 {name=CCB model=cap_cmim w=23.1e-6 l=23.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -380 -360 0 0 {name=RGA w=0.5e-6 l=117e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 380 -360 0 0 {name=RGB w=0.5e-6 l=117e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -270 0 0 {name=MA l=0.2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -270 0 1 {name=MB l=0.2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -60 -190 0 0 {name=RS w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 120 -190 0 0 {name=CS model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -90 0 0 {name=MTA l=1u w=320u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -90 0 1 {name=MTB l=1u w=320u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -280 -500 0 0 {name=RLA w=2e-6 l=6.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 280 -500 0 0 {name=RLB w=2e-6 l=6.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -760 -500 0 0 {name=CNA model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 780 -500 0 0 {name=CNB model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 100 0 0 {name=MPB l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 220 0 0 {name=MR l=0.2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -780 320 0 0 {name=RR w=1e-6 l=30.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -600 190 0 0 {name=CG model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -280 -560 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -560 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -270 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -90 0 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} -280 -90 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -90 0 1 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 -90 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 -220 0 1 {name=l11 sig_type=std_logic lab=sa}
C {lab_pin.sym} 200 -140 0 0 {name=l12 sig_type=std_logic lab=sb}
C {lab_pin.sym} -470 -270 0 1 {name=l13 sig_type=std_logic lab=ga}
C {lab_pin.sym} 470 -270 0 1 {name=l14 sig_type=std_logic lab=gb}
C {lab_pin.sym} -380 -410 0 1 {name=l15 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 380 -410 0 1 {name=l16 sig_type=std_logic lab=vgb}
C {lab_pin.sym} -560 -410 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 -410 0 1 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} -760 -560 0 1 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 -560 0 1 {name=l20 sig_type=std_logic lab=outp}
C {lab_pin.sym} -460 -440 0 1 {name=l21 sig_type=std_logic lab=ya}
C {lab_pin.sym} 460 -440 0 1 {name=l22 sig_type=std_logic lab=yb}
C {lab_pin.sym} -780 40 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 100 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} -720 160 0 1 {name=l26 sig_type=std_logic lab=vgb}
C {lab_pin.sym} -780 220 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 270 0 0 {name=l28 sig_type=std_logic lab=sr}
C {lab_pin.sym} -780 380 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 250 0 1 {name=l30 sig_type=std_logic lab=vss}
