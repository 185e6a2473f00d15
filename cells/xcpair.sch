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
T {CROSS-COUPLED PAIR} -400 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -350 0 0 {name=M3A l=0.75u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -380 0 1 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -420 -350 0 0 {name=l2 sig_type=std_logic lab=xgp}
C {lab_pin.sym} -380 -320 0 1 {name=l3 sig_type=std_logic lab=xtail}
C {lab_pin.sym} -380 -350 0 1 {name=l4 sig_type=std_logic lab=vss}
T {a quarter of the old width, near the old density, gate from the outn-side tap} -360 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -350 0 0 {name=M3B l=0.75u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -380 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} -120 -350 0 0 {name=l6 sig_type=std_logic lab=xgn}
C {lab_pin.sym} -80 -320 0 1 {name=l7 sig_type=std_logic lab=xtail}
C {lab_pin.sym} -80 -350 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matched to M3A} -60 -405 0 0 0.2 0.2 {}
T {TAIL, SECOND BRANCH FOR THE WIDE RANGE} -400 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=M4A l=1u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l9 sig_type=std_logic lab=xtail}
C {lab_pin.sym} -420 -100 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} -380 -70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {3 units, sets r in the narrow range} -360 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=M4B l=1u w=152u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l13 sig_type=std_logic lab=xtail}
C {lab_pin.sym} -120 -100 0 0 {name=l14 sig_type=std_logic lab=nbw}
C {lab_pin.sym} -80 -70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {4.75 more units for the lower wide-range load} -60 -155 0 0 0.2 0.2 {}
T {GATE SWITCH} 300 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l18 sig_type=std_logic lab=wide}
C {lab_pin.sym} 320 -370 0 1 {name=l19 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 320 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l21 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 280 -300 0 0 {name=l22 sig_type=std_logic lab=wide}
C {lab_pin.sym} 320 -270 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {local complement of wide} 340 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l25 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 -400 0 0 {name=l26 sig_type=std_logic lab=wide}
C {lab_pin.sym} 620 -370 0 1 {name=l27 sig_type=std_logic lab=nbw}
C {lab_pin.sym} 620 -400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l29 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 -300 0 0 {name=l30 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 620 -270 0 1 {name=l31 sig_type=std_logic lab=nbw}
C {lab_pin.sym} 620 -300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {passes the bias line, carries only gate charge} 640 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=MT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l33 sig_type=std_logic lab=nbw}
C {lab_pin.sym} 580 -180 0 0 {name=l34 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 620 -150 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -180 0 1 {name=l36 sig_type=std_logic lab=vss}
T {holds M4B off in the narrow and mid ranges} 640 -235 0 0 0.2 0.2 {}
T {THIRD BRANCH FOR THE MID RANGE} -400 50 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 150 0 0 {name=M4C l=1u w=56u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 120 0 1 {name=l37 sig_type=std_logic lab=xtail}
C {lab_pin.sym} -420 150 0 0 {name=l38 sig_type=std_logic lab=nbm}
C {lab_pin.sym} -380 180 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 150 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1.75 more units, r in the mid range 0.02 to 0.03 below the wide range at typical} -360 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l41 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 150 0 0 {name=l42 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 620 180 0 1 {name=l43 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 620 150 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MT5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l45 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 250 0 0 {name=l46 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 620 280 0 1 {name=l47 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 620 250 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {passes the bias line in the mid range} 640 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 370 0 0 {name=MT6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 340 0 1 {name=l49 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 580 370 0 0 {name=l50 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 620 400 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 370 0 1 {name=l52 sig_type=std_logic lab=vss}
T {holds M4C off in the wide and narrow ranges} 640 315 0 0 0.2 0.2 {}
T {MID SELECT} 1000 -520 0 0 0.4 0.4 {}
T {midsel = mid and not wide, so wide keeps priority} 1000 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l54 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1020 -370 0 1 {name=l55 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1020 -400 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l57 sig_type=std_logic lab=midb}
C {lab_pin.sym} 980 -300 0 0 {name=l58 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1020 -270 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -300 0 1 {name=l60 sig_type=std_logic lab=vss}
T {complement of mid} 1040 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -400 0 0 {name=l62 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1320 -370 0 1 {name=l63 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 1320 -400 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l65 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 1280 -300 0 0 {name=l66 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1320 -270 0 1 {name=l67 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 1320 -300 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {NOR of wide and midb, series PMOS twice as wide} 1340 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -180 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 1 {name=l69 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 1280 -180 0 0 {name=l70 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1320 -150 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -180 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -180 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -210 0 1 {name=l73 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 1580 -180 0 0 {name=l74 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1620 -150 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -180 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l78 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 1620 -370 0 1 {name=l79 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 1620 -400 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MD8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l81 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 1580 -300 0 0 {name=l82 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 1620 -270 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -300 0 1 {name=l84 sig_type=std_logic lab=vss}
T {complement of midsel} 1640 -355 0 0 0.2 0.2 {}
