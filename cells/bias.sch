v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 -870 0 0 {name=p2 lab=vss}
C {ipin.sym} -1400 -840 0 0 {name=p3 lab=iref}
C {opin.sym} -1400 -810 0 0 {name=p4 lab=nb}
C {opin.sym} -1400 -780 0 0 {name=p5 lab=pb}
C {opin.sym} -1400 -750 0 0 {name=p6 lab=vcm}
C {ipin.sym} -1400 -720 0 0 {name=p7 lab=wide}
C {ipin.sym} -1400 -690 0 0 {name=p8 lab=mid}
C {iopin.sym} -1400 -660 0 0 {name=p9 lab=sinkp}
C {iopin.sym} -1400 -630 0 0 {name=p10 lab=sinkn}
C {opin.sym} -1400 -600 0 0 {name=p11 lab=vcas}
C {ipin.sym} -1400 -570 0 0 {name=p12 lab=tail}
C {opin.sym} -1400 -540 0 0 {name=p13 lab=np}
T {REFERENCE DIODE AND PB LINE} -1000 -920 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -1000 -800 0 0 {name=R1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 -830 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -1000 -770 0 0 {name=l2 sig_type=std_logic lab=nb}
T {lifts iref about 0.3 V above nb to bias the cascodes MN2, MN4 and MBC} -970 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -650 0 0 {name=MN0 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -680 0 1 {name=l3 sig_type=std_logic lab=nb}
C {lab_pin.sym} -1020 -650 0 0 {name=l4 sig_type=std_logic lab=nb}
C {lab_pin.sym} -980 -620 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -980 -650 0 1 {name=l6 sig_type=std_logic lab=vss}
T {unit diode, 50 uA, the density of every NMOS tail} -960 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -650 0 0 {name=MN1 l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -680 0 1 {name=l7 sig_type=std_logic lab=cas}
C {lab_pin.sym} -720 -650 0 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} -680 -620 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 -650 0 1 {name=l10 sig_type=std_logic lab=vss}
T {two units into the pb diode} -660 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -800 0 0 {name=MN2 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -830 0 1 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} -720 -800 0 0 {name=l12 sig_type=std_logic lab=iref}
C {lab_pin.sym} -680 -770 0 1 {name=l13 sig_type=std_logic lab=cas}
C {lab_pin.sym} -680 -800 0 1 {name=l14 sig_type=std_logic lab=vss}
T {holds MN1 at the tails' VDS} -660 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -950 0 0 {name=MP0 l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -980 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -950 0 0 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} -680 -920 0 1 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} -680 -950 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {pb diode, 100 uA, the fixed loads carry about 14 times its current} -660 -1005 0 0 0.2 0.2 {}
T {CONSTANT CURRENT LINE} -300 -920 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -650 0 0 {name=MN3 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -680 0 1 {name=l19 sig_type=std_logic lab=kc}
C {lab_pin.sym} -320 -650 0 0 {name=l20 sig_type=std_logic lab=nb}
C {lab_pin.sym} -280 -620 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -650 0 1 {name=l22 sig_type=std_logic lab=vss}
T {one unit} -260 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -800 0 0 {name=MN4 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -830 0 1 {name=l23 sig_type=std_logic lab=pk}
C {lab_pin.sym} -320 -800 0 0 {name=l24 sig_type=std_logic lab=iref}
C {lab_pin.sym} -280 -770 0 1 {name=l25 sig_type=std_logic lab=kc}
C {lab_pin.sym} -280 -800 0 1 {name=l26 sig_type=std_logic lab=vss}
T {cascode against the supply} -260 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -950 0 0 {name=MPK l=4u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -980 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -950 0 0 {name=l28 sig_type=std_logic lab=pk}
C {lab_pin.sym} -280 -920 0 1 {name=l29 sig_type=std_logic lab=pk}
C {lab_pin.sym} -280 -950 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {pk diode, 50 uA, L=4u so the copies hold against the supply} -260 -1005 0 0 0.2 0.2 {}
T {PTAT CURRENT} 200 -920 0 0 0.4 0.4 {}
T {MB runs at 16 times the width of MA, so its source sits a PTAT voltage above vss.
The current is that voltage over RP and RPS, and every drop it makes across rppd below
is a ratio of like resistors, so the resistor corners cancel. RPS (rsil) flattens its slope.} 200 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -650 0 0 {name=MPA l=4u w=12.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -680 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -650 0 0 {name=l32 sig_type=std_logic lab=pk}
C {lab_pin.sym} 220 -620 0 1 {name=l33 sig_type=std_logic lab=pa}
C {lab_pin.sym} 220 -650 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {10 uA} 240 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=MA l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l35 sig_type=std_logic lab=pa}
C {lab_pin.sym} 180 -500 0 0 {name=l36 sig_type=std_logic lab=pa}
C {lab_pin.sym} 220 -470 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -500 0 1 {name=l38 sig_type=std_logic lab=vss}
T {weak inversion} 240 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -500 0 0 {name=MB l=1u w=1024u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l39 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 480 -500 0 0 {name=l40 sig_type=std_logic lab=pa}
C {lab_pin.sym} 520 -470 0 1 {name=l41 sig_type=std_logic lab=ps}
C {lab_pin.sym} 520 -500 0 1 {name=l42 sig_type=std_logic lab=vss}
T {16 times MA} 540 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -650 0 0 {name=MBC l=0.5u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -680 0 1 {name=l43 sig_type=std_logic lab=pt}
C {lab_pin.sym} 480 -650 0 0 {name=l44 sig_type=std_logic lab=iref}
C {lab_pin.sym} 520 -620 0 1 {name=l45 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 520 -650 0 1 {name=l46 sig_type=std_logic lab=vss}
T {cascode against the supply} 540 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -450 0 0 {name=RP w=1e-6 l=16.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -480 0 0 {name=l47 sig_type=std_logic lab=ps}
C {lab_pin.sym} 800 -420 0 0 {name=l48 sig_type=std_logic lab=psr}
T {4.2 kOhm} 830 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 -350 0 0 {name=RPS w=0.5e-6 l=200e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -380 0 0 {name=l49 sig_type=std_logic lab=psr}
C {lab_pin.sym} 800 -320 0 0 {name=l50 sig_type=std_logic lab=vss}
T {2.8 kOhm} 830 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -800 0 0 {name=MPT l=4u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -830 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -800 0 0 {name=l52 sig_type=std_logic lab=pt}
C {lab_pin.sym} 520 -770 0 1 {name=l53 sig_type=std_logic lab=pt}
C {lab_pin.sym} 520 -800 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {pt diode, about 11.5 uA at 27 C} 540 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=MPN l=4u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -800 0 0 {name=l56 sig_type=std_logic lab=pt}
C {lab_pin.sym} 820 -770 0 1 {name=l57 sig_type=std_logic lab=np}
C {lab_pin.sym} 820 -800 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {copy for the tap level shift} 840 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -650 0 0 {name=MNP l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -680 0 1 {name=l59 sig_type=std_logic lab=np}
C {lab_pin.sym} 780 -650 0 0 {name=l60 sig_type=std_logic lab=np}
C {lab_pin.sym} 820 -620 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -650 0 1 {name=l62 sig_type=std_logic lab=vss}
T {np diode, the tap shift devices are 2.1u of it} 840 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -800 0 0 {name=MPM l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -830 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -800 0 0 {name=l64 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1120 -770 0 1 {name=l65 sig_type=std_logic lab=npm}
C {lab_pin.sym} 1120 -800 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {half again in the mid range, where the cross-coupled pair runs at less current} 1140 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -650 0 0 {name=MSM l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -680 0 1 {name=l67 sig_type=std_logic lab=npm}
C {lab_pin.sym} 1080 -650 0 0 {name=l68 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 1120 -620 0 1 {name=l69 sig_type=std_logic lab=np}
C {lab_pin.sym} 1120 -650 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {on in the mid range} 1140 -705 0 0 0.2 0.2 {}
T {COMMON-MODE REFERENCE} -1000 -280 0 0 0.4 0.4 {}
T {vcm is referenced to vss, so it is flat over the supply. It rises about 1 mV/K, as the stack of tail,
input device and cascode needs, and sits at 0.66 V at typical.} -1000 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -100 0 0 {name=MP1 l=4u w=116u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -130 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1020 -100 0 0 {name=l72 sig_type=std_logic lab=pt}
C {lab_pin.sym} -980 -70 0 1 {name=l73 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -980 -100 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {PTAT share of vcm} -960 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -100 0 0 {name=MP2 l=4u w=16.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -130 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -100 0 0 {name=l76 sig_type=std_logic lab=pt}
C {lab_pin.sym} -680 -70 0 1 {name=l77 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -680 -100 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {returns the tap level shift current that M8C draws from vcm} -660 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=MP7 l=4u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -100 0 0 {name=l80 sig_type=std_logic lab=pk}
C {lab_pin.sym} -380 -70 0 1 {name=l81 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -380 -100 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {constant share, flattens vcm at cold} -360 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1000 100 0 0 {name=RC1 w=1e-6 l=107.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 70 0 0 {name=l83 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -1000 130 0 0 {name=l84 sig_type=std_logic lab=vss}
T {27.9 kOhm} -970 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 100 0 0 {name=CF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 70 0 0 {name=l85 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -700 130 0 0 {name=l86 sig_type=std_logic lab=vss}
T {0.6 pF filter} -670 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 100 0 0 {name=MPW l=4u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 100 0 0 {name=l88 sig_type=std_logic lab=pt}
C {lab_pin.sym} -380 130 0 1 {name=l89 sig_type=std_logic lab=wb}
C {lab_pin.sym} -380 100 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {lifts vcm 15 mV in the wide range, where the sinks load the CMFB} -360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 250 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 220 0 1 {name=l91 sig_type=std_logic lab=wb}
C {lab_pin.sym} -420 250 0 0 {name=l92 sig_type=std_logic lab=wideb}
C {lab_pin.sym} -380 280 0 1 {name=l93 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -380 250 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {on in the wide range} -360 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 100 0 0 {name=MPV l=4u w=8.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 100 0 0 {name=l96 sig_type=std_logic lab=pt}
C {lab_pin.sym} -80 130 0 1 {name=l97 sig_type=std_logic lab=vm}
C {lab_pin.sym} -80 100 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {returns the added tap shift current of M8C in the mid range} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 250 0 0 {name=MSV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 220 0 1 {name=l99 sig_type=std_logic lab=vm}
C {lab_pin.sym} -120 250 0 0 {name=l100 sig_type=std_logic lab=midselb}
C {lab_pin.sym} -80 280 0 1 {name=l101 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -80 250 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {on in the mid range} -60 195 0 0 0.2 0.2 {}
T {STACK TARGETS} 0 -280 0 0 0.4 0.4 {}
T {tr is the drain voltage the OTA tail must have (its VDSAT plus about 55 mV), xr the drain of the input
device (its VDSAT plus about 35 mV). Both follow the PTAT current, with rsil in RX2 for the steeper slope
of the input device.} 0 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP3 l=4u w=184u ng=46 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l104 sig_type=std_logic lab=pt}
C {lab_pin.sym} 20 -70 0 1 {name=l105 sig_type=std_logic lab=xr}
C {lab_pin.sym} 20 -100 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {about 33 uA} 40 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=RX1 w=1e-6 l=12.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 0 0 {name=l107 sig_type=std_logic lab=xr}
C {lab_pin.sym} 300 -70 0 0 {name=l108 sig_type=std_logic lab=x1}
T {3.4 kOhm} 330 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 0 0 0 {name=RX2 w=0.5e-6 l=71.9e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l109 sig_type=std_logic lab=x1}
C {lab_pin.sym} 300 30 0 0 {name=l110 sig_type=std_logic lab=tr}
T {1.0 kOhm} 330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RT1 w=1e-6 l=22.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 0 {name=l111 sig_type=std_logic lab=tr}
C {lab_pin.sym} 300 130 0 0 {name=l112 sig_type=std_logic lab=vss}
T {5.9 kOhm} 330 90 0 0 0.2 0.2 {}
T {CASCODE GATE} 700 -280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MP5 l=4u w=12.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -100 0 0 {name=l114 sig_type=std_logic lab=pk}
C {lab_pin.sym} 720 -70 0 1 {name=l115 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 720 -100 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {10 uA, constant like the OTA current, so MCR keeps its density} 740 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN5 l=1u w=6.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l117 sig_type=std_logic lab=xr}
C {lab_pin.sym} 980 200 0 0 {name=l118 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 230 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l120 sig_type=std_logic lab=vss}
T {returns the 10 uA of MCR, so the targets stay PTAT} 1040 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=MCR l=0.35u w=9.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 20 0 1 {name=l121 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 680 50 0 0 {name=l122 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 720 80 0 1 {name=l123 sig_type=std_logic lab=xr}
C {lab_pin.sym} 720 50 0 1 {name=l124 sig_type=std_logic lab=vss}
T {replica of M2A at its density, so the cascode source sits at xr} 740 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 50 0 0 {name=CV model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 20 0 0 {name=l125 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1000 80 0 0 {name=l126 sig_type=std_logic lab=vss}
T {0.15 pF} 1030 40 0 0 0.2 0.2 {}
T {TAIL SERVO} -1000 450 0 0 0.4 0.4 {}
T {The error pair compares the OTA tail with tr and drives the summing-node sinks, so the tail holds its
margin whatever VGS, Rf or the range. A high tail raises nsg, the sinks pull the summing nodes down
through Rf, and the tail follows them down. The sink gates and CS set its dominant pole.} -1000 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 650 0 0 {name=MP6 l=4u w=5.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 620 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1020 650 0 0 {name=l128 sig_type=std_logic lab=pk}
C {lab_pin.sym} -980 680 0 1 {name=l129 sig_type=std_logic lab=es}
C {lab_pin.sym} -980 650 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {4 uA} -960 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 800 0 0 {name=M9A l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 770 0 1 {name=l131 sig_type=std_logic lab=ea}
C {lab_pin.sym} -1020 800 0 0 {name=l132 sig_type=std_logic lab=tail}
C {lab_pin.sym} -980 830 0 1 {name=l133 sig_type=std_logic lab=na}
C {lab_pin.sym} -980 800 0 1 {name=l134 sig_type=std_logic lab=es}
T {PMOS pair, its gates sit near 0.2 V} -960 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 800 0 0 {name=M9B l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 770 0 1 {name=l135 sig_type=std_logic lab=eb}
C {lab_pin.sym} -720 800 0 0 {name=l136 sig_type=std_logic lab=tr}
C {lab_pin.sym} -680 830 0 1 {name=l137 sig_type=std_logic lab=nsg}
C {lab_pin.sym} -680 800 0 1 {name=l138 sig_type=std_logic lab=es}
T {matched to M9A} -660 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 700 0 0 {name=RDA w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 670 0 0 {name=l139 sig_type=std_logic lab=es}
C {lab_pin.sym} -400 730 0 0 {name=l140 sig_type=std_logic lab=ea}
T {20 kOhm, lowers the loop gain} -370 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 700 0 0 {name=RDB w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 670 0 0 {name=l141 sig_type=std_logic lab=es}
C {lab_pin.sym} -200 730 0 0 {name=l142 sig_type=std_logic lab=eb}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 950 0 0 {name=M10A l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 920 0 1 {name=l143 sig_type=std_logic lab=na}
C {lab_pin.sym} -1020 950 0 0 {name=l144 sig_type=std_logic lab=na}
C {lab_pin.sym} -980 980 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} -980 950 0 1 {name=l146 sig_type=std_logic lab=vss}
T {mirror load} -960 895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 950 0 0 {name=M10B l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 920 0 1 {name=l147 sig_type=std_logic lab=nsg}
C {lab_pin.sym} -720 950 0 0 {name=l148 sig_type=std_logic lab=na}
C {lab_pin.sym} -680 980 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 950 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 950 0 0 {name=CS model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 920 0 0 {name=l151 sig_type=std_logic lab=nsg}
C {lab_pin.sym} -400 980 0 0 {name=l152 sig_type=std_logic lab=vss}
T {0.6 pF} -370 940 0 0 0.2 0.2 {}
T {SUMMING-NODE SINKS} 0 450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MSA l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l153 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} -20 650 0 0 {name=l154 sig_type=std_logic lab=nsg}
C {lab_pin.sym} 20 680 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 650 0 1 {name=l156 sig_type=std_logic lab=vss}
T {narrow share, on in both ranges} 40 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=MSB l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l157 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 280 650 0 0 {name=l158 sig_type=std_logic lab=nsg}
C {lab_pin.sym} 320 680 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 650 0 1 {name=l160 sig_type=std_logic lab=vss}
T {matched to MSA} 340 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MSC l=2u w=168u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l161 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} -20 850 0 0 {name=l162 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 20 880 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=l164 sig_type=std_logic lab=vss}
T {wide share, 4.2 times MSA, so the sinks step with Rf at a range change and the servo trims the rest} 40 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 850 0 0 {name=MSD l=2u w=168u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 820 0 1 {name=l165 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 280 850 0 0 {name=l166 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 320 880 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 850 0 1 {name=l168 sig_type=std_logic lab=vss}
T {matched to MSC} 340 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 650 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 620 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 650 0 0 {name=l170 sig_type=std_logic lab=wide}
C {lab_pin.sym} 720 680 0 1 {name=l171 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 720 650 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 750 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 720 0 1 {name=l173 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 680 750 0 0 {name=l174 sig_type=std_logic lab=wide}
C {lab_pin.sym} 720 780 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 750 0 1 {name=l176 sig_type=std_logic lab=vss}
T {local complement of wide} 740 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 650 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 620 0 1 {name=l177 sig_type=std_logic lab=nsg}
C {lab_pin.sym} 980 650 0 0 {name=l178 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1020 680 0 1 {name=l179 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 1020 650 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=MT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l181 sig_type=std_logic lab=nsg}
C {lab_pin.sym} 980 750 0 0 {name=l182 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 1020 780 0 1 {name=l183 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 1020 750 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {passes nsg, carries only gate charge} 1040 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 870 0 0 {name=MT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 840 0 1 {name=l185 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 980 870 0 0 {name=l186 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 1020 900 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 870 0 1 {name=l188 sig_type=std_logic lab=vss}
T {holds MSC and MSD off in the narrow and mid ranges} 1040 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MSE l=2u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l189 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} -20 1050 0 0 {name=l190 sig_type=std_logic lab=nsm}
C {lab_pin.sym} 20 1080 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1050 0 1 {name=l192 sig_type=std_logic lab=vss}
T {mid share, 1.2 times MSA, for Rf near half the narrow value} 40 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=MSF l=2u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 1 {name=l193 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 280 1050 0 0 {name=l194 sig_type=std_logic lab=nsm}
C {lab_pin.sym} 320 1080 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1050 0 1 {name=l196 sig_type=std_logic lab=vss}
T {matched to MSE} 340 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1050 0 0 {name=MT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 1 {name=l197 sig_type=std_logic lab=nsg}
C {lab_pin.sym} 980 1050 0 0 {name=l198 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 1020 1080 0 1 {name=l199 sig_type=std_logic lab=nsm}
C {lab_pin.sym} 1020 1050 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1150 0 0 {name=MT5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 1 {name=l201 sig_type=std_logic lab=nsg}
C {lab_pin.sym} 980 1150 0 0 {name=l202 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 1020 1180 0 1 {name=l203 sig_type=std_logic lab=nsm}
C {lab_pin.sym} 1020 1150 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {passes nsg in the mid range} 1040 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1270 0 0 {name=MT6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1240 0 1 {name=l205 sig_type=std_logic lab=nsm}
C {lab_pin.sym} 980 1270 0 0 {name=l206 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 1020 1300 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1270 0 1 {name=l208 sig_type=std_logic lab=vss}
T {holds MSE and MSF off in the wide and narrow ranges} 1040 1215 0 0 0.2 0.2 {}
T {MID SELECT} 1400 580 0 0 0.4 0.4 {}
T {midsel = mid and not wide, so wide keeps priority} 1400 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 700 0 0 {name=l210 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1420 730 0 1 {name=l211 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1420 700 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l213 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1380 800 0 0 {name=l214 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1420 830 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l216 sig_type=std_logic lab=vss}
T {complement of mid} 1440 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 700 0 0 {name=MD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 700 0 0 {name=l218 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1720 730 0 1 {name=l219 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 1720 700 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 800 0 0 {name=MD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l221 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 1680 800 0 0 {name=l222 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1720 830 0 1 {name=l223 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 1720 800 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {NOR of wide and midb, series PMOS twice as wide} 1740 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 920 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 890 0 1 {name=l225 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 1680 920 0 0 {name=l226 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1720 950 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 920 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 920 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 890 0 1 {name=l229 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 1980 920 0 0 {name=l230 sig_type=std_logic lab=midb}
C {lab_pin.sym} 2020 950 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 920 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 700 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 700 0 0 {name=l234 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 2020 730 0 1 {name=l235 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 2020 700 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MD8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l237 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 1980 800 0 0 {name=l238 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 2020 830 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l240 sig_type=std_logic lab=vss}
T {complement of midsel} 2040 745 0 0 0.2 0.2 {}
