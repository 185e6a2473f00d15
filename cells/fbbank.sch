v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -60 {lab=out}
N 0 30 0 60 {lab=sum}
N 360 -30 360 -60 {lab=out}
N 360 30 360 60 {lab=rb_switch}
N 360 190 360 160 {lab=sum}
N 360 250 360 280 {lab=rb_switch}
N 360 220 440 220 {lab=vss}
N 360 350 360 320 {lab=sum}
N 360 410 360 440 {lab=rb_switch}
N 360 380 440 380 {lab=sum}
N 760 -30 760 -60 {lab=out}
N 760 30 760 60 {lab=sum}
N 1120 -30 1120 -60 {lab=out}
N 1120 30 1120 60 {lab=cb_switch}
N 1120 190 1120 160 {lab=sum}
N 1120 250 1120 280 {lab=cb_switch}
N 1120 220 1200 220 {lab=vss}
N 1120 350 1120 320 {lab=sum}
N 1120 410 1120 440 {lab=cb_switch}
N 1120 380 1200 380 {lab=sum}
N 1120 510 1120 480 {lab=out}
N 1120 570 1120 600 {lab=cb_switch}
N 1120 540 1200 540 {lab=vss}
N 1720 -30 1720 -60 {lab=vdd}
N 1720 30 1720 80 {lab=narrow}
N 1720 80 1720 130 {lab=narrow}
N 1720 0 1800 0 {lab=vdd}
N 1720 190 1720 220 {lab=vss}
N 1720 160 1800 160 {lab=vss}
N 1680 0 1660 0 {lab=wide}
N 1660 0 1660 80 {lab=wide}
N 1660 80 1660 160 {lab=wide}
N 1660 160 1680 160 {lab=wide}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=sum}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=wide}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vss}
T {NARROW RANGE RESISTOR} -40 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Ra w=2e-6 l=36.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -60 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 60 0 0 {name=l2 sig_type=std_logic lab=sum}
T {4.75k, 8k differential at the narrow loop gain of the cascoded OTA} -40 90 0 0 0.2 0.2 {}
T {2u wide for accuracy, l set by simulation at 0.66 V} -40 110 0 0 0.2 0.2 {}
T {WIDE RANGE LEG} 320 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=Rb w=2e-6 l=10.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -60 0 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 60 0 0 {name=l4 sig_type=std_logic lab=rb_switch}
T {Ra || (Rb + switch) = 1.07k, 2k differential} 320 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 220 0 0 {name=M1 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 160 0 1 {name=l5 sig_type=std_logic lab=sum}
C {lab_pin.sym} 320 220 0 0 {name=l6 sig_type=std_logic lab=wide}
C {lab_pin.sym} 360 280 0 1 {name=l7 sig_type=std_logic lab=rb_switch}
C {lab_pin.sym} 440 220 0 1 {name=l8 sig_type=std_logic lab=vss}
T {wide switch, twice the old width for the summing node near 0.55 V at slow_cold} 510 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 380 0 0 {name=M2 l=0.13u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 320 0 1 {name=l9 sig_type=std_logic lab=sum}
C {lab_pin.sym} 320 380 0 0 {name=l10 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 360 440 0 1 {name=l11 sig_type=std_logic lab=rb_switch}
C {lab_pin.sym} 440 380 0 1 {name=l12 sig_type=std_logic lab=sum}
T {2x M1, well on sum removes body effect} 510 370 0 0 0.2 0.2 {}
T {WIDE RANGE CAPACITOR} 720 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=Ca model=cap_cmim w=48.0e-6 l=48.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -60 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 760 60 0 0 {name=l14 sig_type=std_logic lab=sum}
T {3.46 pF, centres bw_wide in its window on the extracted core} 720 90 0 0 0.2 0.2 {}
T {bottom plate on sum} 720 110 0 0 0.2 0.2 {}
T {NARROW RANGE LEG} 1080 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=Cb model=cap_cmim w=42.9e-6 l=42.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -60 0 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 60 0 0 {name=l16 sig_type=std_logic lab=cb_switch}
T {Ca + Cb = 6.2 pF, centres bw_narrow in its window} 1080 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 160 0 1 {name=l17 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1080 220 0 0 {name=l18 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 1120 280 0 1 {name=l19 sig_type=std_logic lab=cb_switch}
C {lab_pin.sym} 1200 220 0 1 {name=l20 sig_type=std_logic lab=vss}
T {narrow switch, zero above 100 MHz at slow corners} 1270 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 380 0 0 {name=M4 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 320 0 1 {name=l21 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1080 380 0 0 {name=l22 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1120 440 0 1 {name=l23 sig_type=std_logic lab=cb_switch}
C {lab_pin.sym} 1200 380 0 1 {name=l24 sig_type=std_logic lab=sum}
T {4x M3, well on sum} 1270 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 540 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 480 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1080 540 0 0 {name=l26 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1120 600 0 1 {name=l27 sig_type=std_logic lab=cb_switch}
C {lab_pin.sym} 1200 540 0 1 {name=l28 sig_type=std_logic lab=vss}
T {holds Cb empty in the wide range} 1270 530 0 0 0.2 0.2 {}
T {RANGE SELECT} 1680 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 160 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -60 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 80 0 0 {name=l31 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1720 80 0 1 {name=l32 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 1720 220 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 160 0 1 {name=l34 sig_type=std_logic lab=vss}
T {static gate drive, small} 1680 260 0 0 0.2 0.2 {}
T {ESTIMATED LOADS} -40 700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l35 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 830 0 0 {name=l36 sig_type=std_logic lab=vss}
T {sum wire} -20 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 800 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 830 0 0 {name=l38 sig_type=std_logic lab=vss}
T {out wire} 220 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 800 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l39 sig_type=std_logic lab=rb_switch}
C {lab_pin.sym} 480 830 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Rb to switch wire} 460 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 800 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l41 sig_type=std_logic lab=cb_switch}
C {lab_pin.sym} 720 830 0 0 {name=l42 sig_type=std_logic lab=vss}
T {Cb to switch wire} 700 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 800 0 0 {name=C5 model=cparasitic C=46f spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l43 sig_type=std_logic lab=sum}
C {lab_pin.sym} 960 830 0 0 {name=l44 sig_type=std_logic lab=vss}
T {Ca bottom plate, Metal5 7 aF/um2} 940 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=C6 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l45 sig_type=std_logic lab=cb_switch}
C {lab_pin.sym} 1200 830 0 0 {name=l46 sig_type=std_logic lab=vss}
T {Cb bottom plate} 1180 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 800 0 0 {name=C7 model=cparasitic C=35f spiceprefix=X}
C {lab_pin.sym} 1440 770 0 0 {name=l47 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1440 830 0 0 {name=l48 sig_type=std_logic lab=vss}
T {switch n-well, about 220 um2} 1420 850 0 0 0.2 0.2 {}
