v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -870 0 0 {name=p2 lab=vss}
C {iopin.sym} -900 -840 0 0 {name=p3 lab=outp}
C {iopin.sym} -900 -810 0 0 {name=p4 lab=outn}
C {ipin.sym} -900 -780 0 0 {name=p5 lab=xgp}
C {ipin.sym} -900 -750 0 0 {name=p6 lab=xgn}
C {ipin.sym} -900 -720 0 0 {name=p7 lab=nb}
C {ipin.sym} -900 -690 0 0 {name=p8 lab=wide}
C {ipin.sym} -900 -660 0 0 {name=p9 lab=mid}
T {CROSS-COUPLED PAIR} -700 -560 0 0 0.4 0.4 {}
T {a quarter of the old width, near the old density, gate from the outn-side tap} -270 -430 0 1 0.2 0.2 {}
T {matched to M3A} 270 -430 0 0 0.2 0.2 {}
T {TAIL, SECOND BRANCH FOR THE WIDE RANGE} -700 -260 0 0 0.4 0.4 {}
T {3 units, sets r in the narrow range} -240 -120 0 0 0.2 0.2 {}
T {4.75 more units for the lower wide-range load} 60 -100 0 0 0.2 0.2 {}
T {GATE SWITCH} 700 -600 0 0 0.4 0.4 {}
T {local complement of wide} 700 -240 0 0 0.2 0.2 {}
T {passes the bias line, carries only gate charge} 1370 -450 0 0 0.2 0.2 {}
T {holds M4B off in the narrow and mid ranges} 1250 -310 0 0 0.2 0.2 {}
T {THIRD BRANCH FOR THE MID RANGE} 1000 -110 0 0 0.4 0.4 {}
T {1.75 more units, r in the mid range 0.02 to 0.03 below the wide range at typical} 360 -80 0 0 0.2 0.2 {}
T {passes the bias line in the mid range} 1370 -10 0 0 0.2 0.2 {}
T {holds M4C off in the wide and narrow ranges} 1250 130 0 0 0.2 0.2 {}
T {MID SELECT} 1600 -600 0 0 0.4 0.4 {}
T {midsel = mid and not wide, so wide keeps priority} 1600 -570 0 0 0.2 0.2 {}
T {complement of mid} 1600 -240 0 0 0.2 0.2 {}
T {NOR of wide and midb, series PMOS twice as wide} 2080 -370 0 0 0.2 0.2 {}
T {complement of midsel} 2420 -240 0 0 0.2 0.2 {}
N -180 -450 -180 -480 {lab=outp}
N 180 -450 180 -480 {lab=outn}
N -180 -390 -180 -340 {lab=xtail}
N -180 -340 0 -340 {lab=xtail}
N 0 -340 180 -340 {lab=xtail}
N 180 -340 180 -390 {lab=xtail}
N 0 -340 0 -310 {lab=xtail}
N 0 -310 0 -280 {lab=xtail}
N -200 -230 -200 -280 {lab=xtail}
N -200 -280 0 -280 {lab=xtail}
N 0 -280 100 -280 {lab=xtail}
N 100 -280 400 -280 {lab=xtail}
N 400 -280 400 -230 {lab=xtail}
N 100 -280 100 -230 {lab=xtail}
N -200 -170 -200 -140 {lab=vss}
N 100 -170 100 -140 {lab=vss}
N 400 -170 400 -140 {lab=vss}
N 780 -470 780 -500 {lab=vdd}
N 780 -310 780 -280 {lab=vss}
N 780 -410 780 -390 {lab=wideb}
N 780 -390 780 -370 {lab=wideb}
N 780 -390 840 -390 {lab=wideb}
N 740 -440 720 -440 {lab=wide}
N 720 -440 720 -390 {lab=wide}
N 720 -390 720 -340 {lab=wide}
N 720 -340 740 -340 {lab=wide}
N 1060 -470 1060 -490 {lab=nb}
N 1060 -490 1150 -490 {lab=nb}
N 1150 -490 1240 -490 {lab=nb}
N 1240 -490 1240 -470 {lab=nb}
N 1150 -490 1150 -510 {lab=nb}
N 1060 -410 1060 -390 {lab=nbw}
N 1060 -390 1150 -390 {lab=nbw}
N 1150 -390 1240 -390 {lab=nbw}
N 1240 -390 1240 -410 {lab=nbw}
N 1150 -390 1150 -330 {lab=nbw}
N 1240 -390 1300 -390 {lab=nbw}
N 1150 -270 1150 -240 {lab=vss}
N 1060 -30 1060 -50 {lab=nb}
N 1060 -50 1150 -50 {lab=nb}
N 1150 -50 1240 -50 {lab=nb}
N 1240 -50 1240 -30 {lab=nb}
N 1150 -50 1150 -70 {lab=nb}
N 1060 30 1060 50 {lab=nbm}
N 1060 50 1150 50 {lab=nbm}
N 1150 50 1240 50 {lab=nbm}
N 1240 50 1240 30 {lab=nbm}
N 1150 50 1150 110 {lab=nbm}
N 1240 50 1300 50 {lab=nbm}
N 1150 170 1150 200 {lab=vss}
N 1680 -470 1680 -500 {lab=vdd}
N 1680 -310 1680 -280 {lab=vss}
N 1680 -410 1680 -390 {lab=midb}
N 1680 -390 1680 -370 {lab=midb}
N 1680 -390 1740 -390 {lab=midb}
N 1640 -440 1620 -440 {lab=mid}
N 1620 -440 1620 -390 {lab=mid}
N 1620 -390 1620 -340 {lab=mid}
N 1620 -340 1640 -340 {lab=mid}
N 1980 -490 1980 -520 {lab=vdd}
N 1980 -430 1980 -410 {lab=nor1}
N 1980 -410 1980 -390 {lab=nor1}
N 1980 -330 1980 -290 {lab=midsel}
N 1980 -290 1980 -250 {lab=midsel}
N 1980 -290 2180 -290 {lab=midsel}
N 2180 -290 2180 -250 {lab=midsel}
N 1980 -190 1980 -160 {lab=vss}
N 2180 -190 2180 -160 {lab=vss}
N 2480 -470 2480 -500 {lab=vdd}
N 2480 -310 2480 -280 {lab=vss}
N 2480 -410 2480 -390 {lab=midselb}
N 2480 -390 2480 -370 {lab=midselb}
N 2480 -390 2540 -390 {lab=midselb}
N 2440 -440 2420 -440 {lab=midsel}
N 2420 -440 2420 -340 {lab=midsel}
N 2420 -340 2440 -340 {lab=midsel}
N 2180 -290 2300 -290 {lab=midsel}
N 2300 -290 2420 -290 {lab=midsel}
N 2420 -290 2420 -340 {lab=midsel}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -420 0 0 {name=M3A l=0.75u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -420 0 1 {name=M3B l=0.75u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -200 0 0 {name=M4A l=1u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -200 0 0 {name=M4B l=1u w=152u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -440 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -340 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -440 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -440 0 1 {name=MT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 -300 0 0 {name=MT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -200 0 0 {name=M4C l=1u w=56u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 1 {name=MT5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 140 0 0 {name=MT6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -440 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -340 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -460 0 0 {name=MD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -360 0 0 {name=MD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -220 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -220 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -440 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -340 0 0 {name=MD8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -480 0 1 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -480 0 0 {name=l2 sig_type=std_logic lab=outn}
C {lab_pin.sym} -220 -420 0 0 {name=l3 sig_type=std_logic lab=xgp}
C {lab_pin.sym} 220 -420 0 1 {name=l4 sig_type=std_logic lab=xgn}
C {lab_pin.sym} -180 -420 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -420 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -310 0 1 {name=l7 sig_type=std_logic lab=xtail}
C {lab_pin.sym} -240 -200 0 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} -200 -200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 -140 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -200 0 0 {name=l11 sig_type=std_logic lab=nbw}
C {lab_pin.sym} 100 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -140 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -200 0 0 {name=l14 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 400 -200 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -140 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -500 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -440 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -280 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -340 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -390 0 1 {name=l21 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 720 -390 0 0 {name=l22 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1020 -440 0 0 {name=l23 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1280 -440 0 1 {name=l24 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 1110 -300 0 0 {name=l25 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 1060 -440 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -440 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1150 -300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 -510 0 1 {name=l29 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1300 -390 0 1 {name=l30 sig_type=std_logic lab=nbw}
C {lab_pin.sym} 1150 -240 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l32 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 1280 0 0 1 {name=l33 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 1110 140 0 0 {name=l34 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 1060 0 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1150 140 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 -70 0 1 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1300 50 0 1 {name=l39 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 1150 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -500 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -440 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -280 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -340 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 -390 0 1 {name=l45 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1620 -390 0 0 {name=l46 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1980 -520 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -460 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -360 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -410 0 1 {name=l50 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 1940 -460 0 0 {name=l51 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1940 -360 0 0 {name=l52 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1940 -220 0 0 {name=l53 sig_type=std_logic lab=wide}
C {lab_pin.sym} 2140 -220 0 0 {name=l54 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1980 -220 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -160 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -220 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -160 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -500 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 -440 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 -280 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -340 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 -390 0 1 {name=l63 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 2300 -290 0 1 {name=l64 sig_type=std_logic lab=midsel}
