v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=sum}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=wide}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=mid}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=vss}
T {NARROW RANGE RESISTOR} -40 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Ra w=2e-6 l=36.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=sum}
T {4.75k, 8k differential at the narrow loop gain of the cascoded OTA;
2u wide for accuracy, l set by simulation at 0.66 V} 30 -10 0 0 0.2 0.2 {}
T {WIDE RANGE LEG} 320 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=Rb w=2e-6 l=10.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 30 0 0 {name=l4 sig_type=std_logic lab=rb_switch}
T {Ra || (Rb + switch) = 1.07k, 2k differential} 390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 220 0 0 {name=M1 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 190 0 1 {name=l5 sig_type=std_logic lab=sum}
C {lab_pin.sym} 320 220 0 0 {name=l6 sig_type=std_logic lab=wide}
C {lab_pin.sym} 360 250 0 1 {name=l7 sig_type=std_logic lab=rb_switch}
C {lab_pin.sym} 360 220 0 1 {name=l8 sig_type=std_logic lab=vss}
T {wide switch, twice the old width for the summing node near 0.55 V at slow_cold} 380 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 380 0 0 {name=M2 l=0.13u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 350 0 1 {name=l9 sig_type=std_logic lab=sum}
C {lab_pin.sym} 320 380 0 0 {name=l10 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 360 410 0 1 {name=l11 sig_type=std_logic lab=rb_switch}
C {lab_pin.sym} 360 380 0 1 {name=l12 sig_type=std_logic lab=sum}
T {2x M1, well on sum removes body effect} 380 325 0 0 0.2 0.2 {}
T {MID RANGE LEG} 320 560 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 360 640 0 0 {name=Rc w=2e-6 l=28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 610 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 670 0 0 {name=l14 sig_type=std_logic lab=rc_switch}
T {Ra || (Rc + switch) near 2.1k, centres bw_mid in its window} 390 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 860 0 0 {name=M8 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 830 0 1 {name=l15 sig_type=std_logic lab=sum}
C {lab_pin.sym} 320 860 0 0 {name=l16 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 360 890 0 1 {name=l17 sig_type=std_logic lab=rc_switch}
C {lab_pin.sym} 360 860 0 1 {name=l18 sig_type=std_logic lab=vss}
T {mid switch, a quarter of the wide switch, Rc is 2.7 times Rb} 380 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1020 0 0 {name=M9 l=0.13u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 990 0 1 {name=l19 sig_type=std_logic lab=sum}
C {lab_pin.sym} 320 1020 0 0 {name=l20 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 360 1050 0 1 {name=l21 sig_type=std_logic lab=rc_switch}
C {lab_pin.sym} 360 1020 0 1 {name=l22 sig_type=std_logic lab=sum}
T {2x M8, well on sum} 380 965 0 0 0.2 0.2 {}
T {WIDE RANGE CAPACITOR} 720 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=Ca model=cap_cmim w=48.6e-6 l=48.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -30 0 0 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 760 30 0 0 {name=l24 sig_type=std_logic lab=sum}
T {3.55 pF, centres bw_wide in its window with the negative Miller stage;
bottom plate on sum; alone in the wide and mid ranges} 790 -10 0 0 0.2 0.2 {}
T {NARROW RANGE LEG} 1080 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=Cb model=cap_cmim w=42.9e-6 l=42.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 30 0 0 {name=l26 sig_type=std_logic lab=cb_switch}
T {Ca + Cb = 6.2 pF, centres bw_narrow in its window} 1150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l27 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1080 220 0 0 {name=l28 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 1120 250 0 1 {name=l29 sig_type=std_logic lab=cb_switch}
C {lab_pin.sym} 1120 220 0 1 {name=l30 sig_type=std_logic lab=vss}
T {narrow switch, zero above 100 MHz at slow corners} 1140 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 380 0 0 {name=M4 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 350 0 1 {name=l31 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1080 380 0 0 {name=l32 sig_type=std_logic lab=narrowb}
C {lab_pin.sym} 1120 410 0 1 {name=l33 sig_type=std_logic lab=cb_switch}
C {lab_pin.sym} 1120 380 0 1 {name=l34 sig_type=std_logic lab=sum}
T {4x M3, well on sum} 1140 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 540 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 510 0 1 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 1080 540 0 0 {name=l36 sig_type=std_logic lab=narrowb}
C {lab_pin.sym} 1120 570 0 1 {name=l37 sig_type=std_logic lab=cb_switch}
C {lab_pin.sym} 1120 540 0 1 {name=l38 sig_type=std_logic lab=vss}
T {holds Cb empty in the wide and mid ranges} 1140 485 0 0 0.2 0.2 {}
T {RANGE SELECT} 1680 -160 0 0 0.4 0.4 {}
T {static gate drive, small: wideb, narrow = wide nor mid, and midsel = mid and not wide} 1680 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l40 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1720 30 0 1 {name=l41 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 1720 0 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l43 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 1680 100 0 0 {name=l44 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1720 130 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l46 sig_type=std_logic lab=vss}
T {complement of wide} 1740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l48 sig_type=std_logic lab=wide}
C {lab_pin.sym} 2020 30 0 1 {name=l49 sig_type=std_logic lab=nor2}
C {lab_pin.sym} 2020 0 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l51 sig_type=std_logic lab=nor2}
C {lab_pin.sym} 1980 100 0 0 {name=l52 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2020 130 0 1 {name=l53 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 2020 100 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {NOR of wide and mid, series PMOS twice as wide} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 220 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 1 {name=l55 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 1980 220 0 0 {name=l56 sig_type=std_logic lab=wide}
C {lab_pin.sym} 2020 250 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 220 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 220 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 190 0 1 {name=l59 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 2280 220 0 0 {name=l60 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2320 250 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 220 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l64 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 2320 30 0 1 {name=l65 sig_type=std_logic lab=narrowb}
C {lab_pin.sym} 2320 0 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l67 sig_type=std_logic lab=narrowb}
C {lab_pin.sym} 2280 100 0 0 {name=l68 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 2320 130 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l70 sig_type=std_logic lab=vss}
T {complement of narrow} 2340 45 0 0 0.2 0.2 {}
T {MID SELECT} 1700 380 0 0 0.4 0.4 {}
T {midsel = mid and not wide, so wide keeps priority} 1700 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 500 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 500 0 0 {name=l72 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1720 530 0 1 {name=l73 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1720 500 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l75 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1680 600 0 0 {name=l76 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1720 630 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 600 0 1 {name=l78 sig_type=std_logic lab=vss}
T {complement of mid} 1740 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 500 0 0 {name=l80 sig_type=std_logic lab=wide}
C {lab_pin.sym} 2020 530 0 1 {name=l81 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 2020 500 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l83 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 1980 600 0 0 {name=l84 sig_type=std_logic lab=midb}
C {lab_pin.sym} 2020 630 0 1 {name=l85 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 2020 600 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {NOR of wide and midb, series PMOS twice as wide} 2040 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 720 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 690 0 1 {name=l87 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 1980 720 0 0 {name=l88 sig_type=std_logic lab=wide}
C {lab_pin.sym} 2020 750 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 720 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 720 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 690 0 1 {name=l91 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 2280 720 0 0 {name=l92 sig_type=std_logic lab=midb}
C {lab_pin.sym} 2320 750 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 720 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 500 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 500 0 0 {name=l96 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 2320 530 0 1 {name=l97 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 2320 500 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MD8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l99 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 2280 600 0 0 {name=l100 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 2320 630 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 600 0 1 {name=l102 sig_type=std_logic lab=vss}
T {complement of midsel} 2340 545 0 0 0.2 0.2 {}
