v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE DIODE} -500 -620 0 0 0.4 0.4 {}
T {PMOS BIAS LINE} -100 -620 0 0 0.4 0.4 {}
T {COMMON-MODE REFERENCE} 400 -620 0 0 0.4 0.4 {}
T {WIRE LOADS} 900 -620 0 0 0.4 0.4 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=iref}
C {opin.sym} -800 -470 0 0 {name=p4 lab=nb}
C {opin.sym} -800 -440 0 0 {name=p5 lab=pb}
C {opin.sym} -800 -410 0 0 {name=p6 lab=vcm}
C {ipin.sym} -800 -360 0 0 {name=p7 lab=wide}
C {iopin.sym} -800 -310 0 0 {name=p8 lab=sinkp}
C {iopin.sym} -800 -280 0 0 {name=p9 lab=sinkn}
C {sg13g2_pr/rppd.sym} -500 -500 0 0 {name=R1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -530 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -500 -470 0 0 {name=l2 sig_type=std_logic lab=nb}
T {lifts iref about 0.3 V above nb to bias the cascode MN2} -470 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -350 0 0 {name=MN0 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -380 0 1 {name=l3 sig_type=std_logic lab=nb}
C {lab_pin.sym} -520 -350 0 0 {name=l4 sig_type=std_logic lab=nb}
C {lab_pin.sym} -480 -320 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -350 0 1 {name=l6 sig_type=std_logic lab=vss}
T {unit diode, 50 uA, same L and finger as every tail} -460 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -250 0 0 {name=MN1 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -280 0 1 {name=l7 sig_type=std_logic lab=cas}
C {lab_pin.sym} -120 -250 0 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} -80 -220 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -250 0 1 {name=l10 sig_type=std_logic lab=vss}
T {two units into the pb diode} -60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -370 0 0 {name=MN2 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -400 0 1 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} -120 -370 0 0 {name=l12 sig_type=std_logic lab=iref}
C {lab_pin.sym} -80 -340 0 1 {name=l13 sig_type=std_logic lab=cas}
C {lab_pin.sym} -80 -370 0 1 {name=l14 sig_type=std_logic lab=vss}
T {holds MN1 at the tails' VDS, so the fixed loads track the OTA tail} -60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -500 0 0 {name=MP0 l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -530 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -500 0 0 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} -80 -470 0 1 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} -80 -500 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {pb diode, 100 uA, charges the long fixed loads' gates within the restart time} -60 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -500 0 0 {name=RT w=1e-6 l=30.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -530 0 0 {name=l19 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 400 -470 0 0 {name=l21 sig_type=std_logic lab=vcm}
T {8 kOhm from vdd in place of a current source. About half of a supply step reaches vcm, so the loads
keep most of their VSD and r loses half of its supply term. Across process vcm is squeezed toward
its centre, 0.65 to 0.72 V at 1.08 V, which the tap ratio's process slope makes up in r.} 440 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -370 0 0 {name=MR l=0.85u w=45.3u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -400 0 1 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 380 -370 0 0 {name=l24 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 -340 0 1 {name=l25 sig_type=std_logic lab=rs}
C {lab_pin.sym} 420 -370 0 1 {name=l26 sig_type=std_logic lab=vss}
T {replica of M1A, same L, 1/60 of its width, 1/60 of its current at 1.08 V} 440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -230 0 0 {name=R2 w=1e-6 l=34.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -260 0 0 {name=l27 sig_type=std_logic lab=rs}
C {lab_pin.sym} 400 -200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {about 0.35 V at 1.08 V, puts the outputs at 0.68 V at typical} 430 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -500 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 900 -530 0 0 {name=l29 sig_type=std_logic lab=nb}
C {lab_pin.sym} 900 -470 0 0 {name=l30 sig_type=std_logic lab=vss}
T {bias lines across the core} 940 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -380 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 900 -410 0 0 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 900 -350 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 -260 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 -290 0 0 {name=l33 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 900 -230 0 0 {name=l34 sig_type=std_logic lab=vss}
T {SUMMING-NODE SINKS, WIDE RANGE ONLY} -500 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 100 0 0 {name=MSA l=2u w=18.72u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 70 0 1 {name=l101 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} -520 100 0 0 {name=l102 sig_type=std_logic lab=nbs}
C {lab_pin.sym} -480 130 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 100 0 1 {name=l104 sig_type=std_logic lab=vss}
T {1.17 units, 61 uA, lowers the wide-range input CM about 65 mV through Rf} -460 140 0 0 0.2 0.2 {}
T {no larger: the OTA tail keeps about 50 mV over VDSAT at slow_hot} -460 160 0 0 0.2 0.2 {}
T {unit L holds the ratio over corners, gds 11 uS against 0.88 mS of Rf} -460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=MSB l=2u w=18.72u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l105 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} -120 100 0 0 {name=l106 sig_type=std_logic lab=nbs}
C {lab_pin.sym} -80 130 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 100 0 1 {name=l108 sig_type=std_logic lab=vss}
T {matched to MSA} -60 140 0 0 0.2 0.2 {}
T {SINK GATE SWITCH} 400 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l110 sig_type=std_logic lab=wide}
C {lab_pin.sym} 420 130 0 1 {name=l111 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 420 100 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l113 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 380 200 0 0 {name=l114 sig_type=std_logic lab=wide}
C {lab_pin.sym} 420 230 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l116 sig_type=std_logic lab=vss}
T {local complement of wide} 460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l117 sig_type=std_logic lab=nb}
C {lab_pin.sym} 680 100 0 0 {name=l118 sig_type=std_logic lab=wide}
C {lab_pin.sym} 720 130 0 1 {name=l119 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 720 100 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l121 sig_type=std_logic lab=nb}
C {lab_pin.sym} 680 200 0 0 {name=l122 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 720 230 0 1 {name=l123 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 720 200 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {passes nb, carries only gate charge} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=MT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l125 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 680 320 0 0 {name=l126 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 720 350 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 320 0 1 {name=l128 sig_type=std_logic lab=vss}
T {holds the sinks off in the narrow range} 760 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 100 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l129 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1100 130 0 0 {name=l130 sig_type=std_logic lab=vss}
T {sink lines to the summing nodes} 1140 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 220 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l131 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1100 250 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=MPS l=0.13u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -590 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -560 0 0 {name=l91 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 -530 0 1 {name=l92 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 620 -560 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {switch, deep triode while pb is biased, opens RT when iref is missing} 640 -540 0 0 0.2 0.2 {}
