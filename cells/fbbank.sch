v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=sum}
C {iopin.sym} -600 -410 0 0 {name=p2 lab=out}
C {ipin.sym} -600 -380 0 0 {name=p3 lab=wide}
C {ipin.sym} -600 -350 0 0 {name=p4 lab=mid}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -290 0 0 {name=p6 lab=vss}
T {NARROW RANGE RESISTOR} -40 -280 0 0 0.4 0.4 {}
T {4.75k, 8k differential at the narrow loop gain of the cascoded OTA;
2u wide for accuracy, l set by simulation at 0.66 V} 130 -80 0 0 0.2 0.2 {}
T {WIDE RANGE LEG} 560 -280 0 0 0.4 0.4 {}
T {Ra || (Rb + switch) = 1.07k, 2k differential} 860 -80 0 0 0.2 0.2 {}
T {wide switch, twice the old width for the summing node near 0.55 V at slow_cold} 640 170 0 0 0.2 0.2 {}
T {2x M1, well on sum removes body effect} 640 190 0 0 0.2 0.2 {}
T {MID RANGE LEG} 1260 -280 0 0 0.4 0.4 {}
T {Ra || (Rc + switch) near 2.1k, centres bw_mid in its window} 1560 -80 0 0 0.2 0.2 {}
T {mid switch, a quarter of the wide switch, Rc is 2.7 times Rb} 1340 170 0 0 0.2 0.2 {}
T {2x M8, well on sum} 1340 190 0 0 0.2 0.2 {}
T {WIDE RANGE CAPACITOR} 1920 -280 0 0 0.4 0.4 {}
T {3.41 pF, centres bw_wide and bw_mid in their windows on the drawn bank;
bottom plate on sum; alone in the wide and mid ranges} 2090 -80 0 0 0.2 0.2 {}
T {NARROW RANGE LEG} 2480 -280 0 0 0.4 0.4 {}
T {Ca + Cb = 6.2 pF, centres bw_narrow in its window} 2960 -80 0 0 0.2 0.2 {}
T {narrow switch, zero above 100 MHz at slow corners} 2740 170 0 0 0.2 0.2 {}
T {4x M3, well on sum} 2740 190 0 0 0.2 0.2 {}
T {holds Cb empty in the wide and mid ranges} 2560 -140 0 1 0.2 0.2 {}
T {RANGE SELECT} 0 440 0 0 0.4 0.4 {}
T {static gate drive, small: wideb, narrow = wide nor mid, and midsel = mid and not wide} 0 470 0 0 0.2 0.2 {}
T {complement of wide} 60 780 0 0 0.2 0.2 {}
T {NOR of wide and mid, series PMOS twice as wide} 640 560 0 0 0.2 0.2 {}
T {complement of narrow} 960 780 0 0 0.2 0.2 {}
T {MID SELECT} 1400 440 0 0 0.4 0.4 {}
T {midsel = mid and not wide, so wide keeps priority} 1400 470 0 0 0.2 0.2 {}
T {complement of mid} 1460 780 0 0 0.2 0.2 {}
T {NOR of wide and midb, series PMOS twice as wide} 1940 560 0 0 0.2 0.2 {}
T {complement of midsel} 2260 780 0 0 0.2 0.2 {}
N -60 -200 0 -200 {lab=out}
N 0 -200 730 -200 {lab=out}
N 730 -200 1430 -200 {lab=out}
N 1430 -200 1970 -200 {lab=out}
N 1970 -200 2600 -200 {lab=out}
N 2600 -200 2830 -200 {lab=out}
N -60 300 0 300 {lab=sum}
N 0 300 620 300 {lab=sum}
N 620 300 1320 300 {lab=sum}
N 1320 300 1970 300 {lab=sum}
N 1970 300 2720 300 {lab=sum}
N 0 -200 0 -90 {lab=out}
N 0 -30 0 300 {lab=sum}
N 1970 -200 1970 -90 {lab=out}
N 1970 -30 1970 300 {lab=sum}
N 730 -200 730 -90 {lab=out}
N 730 -30 730 0 {lab=rb_switch}
N 730 0 730 20 {lab=rb_switch}
N 620 50 620 20 {lab=rb_switch}
N 620 20 730 20 {lab=rb_switch}
N 730 20 840 20 {lab=rb_switch}
N 840 20 840 50 {lab=rb_switch}
N 620 110 620 140 {lab=sum}
N 620 140 840 140 {lab=sum}
N 840 140 840 110 {lab=sum}
N 620 140 620 300 {lab=sum}
N 1430 -200 1430 -90 {lab=out}
N 1430 -30 1430 0 {lab=rc_switch}
N 1430 0 1430 20 {lab=rc_switch}
N 1320 50 1320 20 {lab=rc_switch}
N 1320 20 1430 20 {lab=rc_switch}
N 1430 20 1540 20 {lab=rc_switch}
N 1540 20 1540 50 {lab=rc_switch}
N 1320 110 1320 140 {lab=sum}
N 1320 140 1540 140 {lab=sum}
N 1540 140 1540 110 {lab=sum}
N 1320 140 1320 300 {lab=sum}
N 2830 -200 2830 -90 {lab=out}
N 2830 -30 2830 0 {lab=cb_switch}
N 2830 0 2830 20 {lab=cb_switch}
N 2720 50 2720 20 {lab=cb_switch}
N 2720 20 2830 20 {lab=cb_switch}
N 2830 20 2940 20 {lab=cb_switch}
N 2940 20 2940 50 {lab=cb_switch}
N 2720 110 2720 140 {lab=sum}
N 2720 140 2940 140 {lab=sum}
N 2940 140 2940 110 {lab=sum}
N 2720 140 2720 300 {lab=sum}
N 2600 -200 2600 -70 {lab=out}
N 2600 -10 2600 20 {lab=cb_switch}
N 2600 20 2720 20 {lab=cb_switch}
N 120 570 120 540 {lab=vdd}
N 120 730 120 760 {lab=vss}
N 120 630 120 650 {lab=wideb}
N 120 650 120 670 {lab=wideb}
N 120 650 180 650 {lab=wideb}
N 80 600 60 600 {lab=wide}
N 60 600 60 650 {lab=wide}
N 60 650 60 700 {lab=wide}
N 60 700 80 700 {lab=wide}
N 520 570 520 540 {lab=vdd}
N 520 630 520 650 {lab=nor2}
N 520 650 520 670 {lab=nor2}
N 520 730 520 770 {lab=narrow}
N 520 770 520 810 {lab=narrow}
N 520 770 720 770 {lab=narrow}
N 720 770 720 810 {lab=narrow}
N 520 870 520 900 {lab=vss}
N 720 870 720 900 {lab=vss}
N 1020 570 1020 540 {lab=vdd}
N 1020 730 1020 760 {lab=vss}
N 1020 630 1020 650 {lab=narrowb}
N 1020 650 1020 670 {lab=narrowb}
N 1020 650 1080 650 {lab=narrowb}
N 980 600 960 600 {lab=narrow}
N 960 600 960 650 {lab=narrow}
N 960 650 960 700 {lab=narrow}
N 960 700 980 700 {lab=narrow}
N 720 770 820 770 {lab=narrow}
N 820 770 920 770 {lab=narrow}
N 920 770 920 650 {lab=narrow}
N 920 650 960 650 {lab=narrow}
N 1520 570 1520 540 {lab=vdd}
N 1520 730 1520 760 {lab=vss}
N 1520 630 1520 650 {lab=midb}
N 1520 650 1520 670 {lab=midb}
N 1520 650 1580 650 {lab=midb}
N 1480 600 1460 600 {lab=mid}
N 1460 600 1460 650 {lab=mid}
N 1460 650 1460 700 {lab=mid}
N 1460 700 1480 700 {lab=mid}
N 1820 570 1820 540 {lab=vdd}
N 1820 630 1820 650 {lab=nor1}
N 1820 650 1820 670 {lab=nor1}
N 1820 730 1820 770 {lab=midsel}
N 1820 770 1820 810 {lab=midsel}
N 1820 770 2020 770 {lab=midsel}
N 2020 770 2020 810 {lab=midsel}
N 1820 870 1820 900 {lab=vss}
N 2020 870 2020 900 {lab=vss}
N 2320 570 2320 540 {lab=vdd}
N 2320 730 2320 760 {lab=vss}
N 2320 630 2320 650 {lab=midselb}
N 2320 650 2320 670 {lab=midselb}
N 2320 650 2380 650 {lab=midselb}
N 2280 600 2260 600 {lab=midsel}
N 2260 600 2260 650 {lab=midsel}
N 2260 650 2260 700 {lab=midsel}
N 2260 700 2280 700 {lab=midsel}
N 2020 770 2120 770 {lab=midsel}
N 2120 770 2220 770 {lab=midsel}
N 2220 770 2220 650 {lab=midsel}
N 2220 650 2260 650 {lab=midsel}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=Ra w=2e-6 l=36.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 730 -60 0 0 {name=Rb w=2e-6 l=10.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 2 1 {name=M1 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 80 2 0 {name=M2 l=0.13u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1430 -60 0 0 {name=Rc w=2e-6 l=28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 80 2 1 {name=M8 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 80 2 0 {name=M9 l=0.13u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1970 -60 0 0 {name=Ca model=cap_cmim w=47.6e-6 l=47.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2830 -60 0 0 {name=Cb model=cap_cmim w=42.9e-6 l=42.9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 80 2 1 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 80 2 0 {name=M4 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -40 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 840 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 840 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 840 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 840 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 600 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 700 0 0 {name=MD8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -200 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -60 300 0 0 {name=l2 sig_type=std_logic lab=sum}
C {lab_pin.sym} 730 0 0 1 {name=l3 sig_type=std_logic lab=rb_switch}
C {lab_pin.sym} 580 80 0 0 {name=l4 sig_type=std_logic lab=wide}
C {lab_pin.sym} 880 80 0 1 {name=l5 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 620 80 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 80 0 0 {name=l7 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1430 0 0 1 {name=l8 sig_type=std_logic lab=rc_switch}
C {lab_pin.sym} 1280 80 0 0 {name=l9 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 1580 80 0 1 {name=l10 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 1320 80 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 80 0 0 {name=l12 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2830 0 0 1 {name=l13 sig_type=std_logic lab=cb_switch}
C {lab_pin.sym} 2680 80 0 0 {name=l14 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 2980 80 0 1 {name=l15 sig_type=std_logic lab=narrowb}
C {lab_pin.sym} 2720 80 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 80 0 0 {name=l17 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2560 -40 0 0 {name=l18 sig_type=std_logic lab=narrowb}
C {lab_pin.sym} 2600 -40 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 540 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 600 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 760 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 700 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 650 0 1 {name=l24 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 60 650 0 0 {name=l25 sig_type=std_logic lab=wide}
C {lab_pin.sym} 520 540 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 600 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 700 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 650 0 1 {name=l29 sig_type=std_logic lab=nor2}
C {lab_pin.sym} 480 600 0 0 {name=l30 sig_type=std_logic lab=wide}
C {lab_pin.sym} 480 700 0 0 {name=l31 sig_type=std_logic lab=mid}
C {lab_pin.sym} 480 840 0 0 {name=l32 sig_type=std_logic lab=wide}
C {lab_pin.sym} 680 840 0 0 {name=l33 sig_type=std_logic lab=mid}
C {lab_pin.sym} 520 840 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 840 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 900 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 540 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 600 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 760 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 700 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 650 0 1 {name=l42 sig_type=std_logic lab=narrowb}
C {lab_pin.sym} 820 770 0 1 {name=l43 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 1520 540 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 600 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 760 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 700 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 650 0 1 {name=l48 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1460 650 0 0 {name=l49 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1820 540 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 600 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 700 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 650 0 1 {name=l53 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 1780 600 0 0 {name=l54 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1780 700 0 0 {name=l55 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1780 840 0 0 {name=l56 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1980 840 0 0 {name=l57 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1820 840 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 840 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 540 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 600 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 760 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 700 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 650 0 1 {name=l66 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 2120 770 0 1 {name=l67 sig_type=std_logic lab=midsel}
