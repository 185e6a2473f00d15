v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1700 -1100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1700 -1070 0 0 {name=p2 lab=vss}
C {ipin.sym} -1700 -1040 0 0 {name=p3 lab=iref}
C {opin.sym} -1700 -1010 0 0 {name=p4 lab=nb}
C {opin.sym} -1700 -980 0 0 {name=p5 lab=pb}
C {opin.sym} -1700 -950 0 0 {name=p6 lab=vcm}
C {ipin.sym} -1700 -920 0 0 {name=p7 lab=wide}
C {ipin.sym} -1700 -890 0 0 {name=p8 lab=mid}
C {iopin.sym} -1700 -860 0 0 {name=p9 lab=sinkp}
C {iopin.sym} -1700 -830 0 0 {name=p10 lab=sinkn}
C {opin.sym} -1700 -800 0 0 {name=p11 lab=vcas}
C {ipin.sym} -1700 -770 0 0 {name=p12 lab=tail}
C {opin.sym} -1700 -740 0 0 {name=p13 lab=np}
T {REFERENCE DIODE AND PB LINE} -1100 -1160 0 0 0.4 0.4 {}
T {lifts iref about 0.3 V above nb to bias the cascodes MN2, MN4 and MBC} -1040 -830 0 1 0.2 0.2 {}
T {unit diode, 50 uA, the density of every NMOS tail} -1080 -690 0 1 0.2 0.2 {}
T {two units into the pb diode} -600 -690 0 0 0.2 0.2 {}
T {holds MN1 at the tails' VDS} -600 -830 0 0 0.2 0.2 {}
T {pb diode, 100 uA, the fixed loads carry about 14 times its current} -600 -970 0 0 0.2 0.2 {}
T {CONSTANT CURRENT LINE} -100 -1160 0 0 0.4 0.4 {}
T {one unit} 100 -690 0 0 0.2 0.2 {}
T {cascode against the supply} 100 -830 0 0 0.2 0.2 {}
T {pk diode, 50 uA, L=4u so the copies hold against the supply} 100 -970 0 0 0.2 0.2 {}
T {PTAT CURRENT} 500 -1200 0 0 0.4 0.4 {}
T {MB runs at 16 times the width of MA, so its source sits a PTAT voltage above vss.
The current is that voltage over RP and RPS, and every drop it makes across rppd below
is a ratio of like resistors, so the resistor corners cancel. RPS (rsil) flattens its slope.} 500 -1160 0 0 0.2 0.2 {}
T {10 uA} 500 -770 0 1 0.2 0.2 {}
T {weak inversion} 500 -610 0 1 0.2 0.2 {}
T {16 times MA} 940 -610 0 0 0.2 0.2 {}
T {cascode against the supply} 940 -770 0 0 0.2 0.2 {}
T {4.2 kOhm} 970 -490 0 0 0.2 0.2 {}
T {2.8 kOhm} 970 -390 0 0 0.2 0.2 {}
T {pt diode, about 11.5 uA at 27 C} 730 -910 0 1 0.2 0.2 {}
T {copy for the tap level shift} 1140 -1010 0 0 0.2 0.2 {}
T {np diode, the tap shift devices are 2.1u of it} 1100 -680 0 0 0.2 0.2 {}
T {half again in the mid range, where the cross-coupled pair runs at less current} 1360 -1040 0 0 0.2 0.2 {}
T {on in the mid range} 1520 -790 0 0 0.2 0.2 {}
T {COMMON-MODE REFERENCE} -1100 -340 0 0 0.4 0.4 {}
T {vcm is referenced to vss, so it is flat over the supply. It rises about 1 mV/K, as the stack of tail,
input device and cascode needs, and sits at 0.66 V at typical.} -1100 -300 0 0 0.2 0.2 {}
T {PTAT share of vcm} -1000 -100 0 0 0.2 0.2 {}
T {returns the tap level shift current that M8C draws from vcm} -620 -100 0 0 0.2 0.2 {}
T {constant share, flattens vcm at cold} -240 -100 0 0 0.2 0.2 {}
T {27.9 kOhm} -870 150 0 0 0.2 0.2 {}
T {0.6 pF filter} -500 150 0 0 0.2 0.2 {}
T {lifts vcm 15 mV in the wide range, where the sinks load the CMFB} 140 -200 0 0 0.2 0.2 {}
T {on in the wide range} 240 -10 0 0 0.2 0.2 {}
T {returns the added tap shift current of M8C in the mid range} 530 -200 0 0 0.2 0.2 {}
T {on in the mid range} 680 -10 0 0 0.2 0.2 {}
T {STACK TARGETS} 1100 -440 0 0 0.4 0.4 {}
T {tr is the drain voltage the OTA tail must have (its VDSAT plus about 55 mV), xr the drain of the input
device (its VDSAT plus about 35 mV). Both follow the PTAT current, with rsil in RX2 for the steeper slope
of the input device.} 1100 -400 0 0 0.2 0.2 {}
T {about 33 uA} 1110 -30 0 1 0.2 0.2 {}
T {3.4 kOhm} 1170 110 0 1 0.2 0.2 {}
T {1.0 kOhm} 1170 210 0 1 0.2 0.2 {}
T {5.9 kOhm} 1170 310 0 1 0.2 0.2 {}
T {CASCODE GATE} 1800 -280 0 0 0.4 0.4 {}
T {10 uA, constant like the OTA current, so MCR keeps its density} 1600 -170 0 0 0.2 0.2 {}
T {returns the 10 uA of MCR, so the targets stay PTAT} 1500 150 0 0 0.2 0.2 {}
T {replica of M2A at its density, so the cascode source sits at xr} 1600 -30 0 0 0.2 0.2 {}
T {0.15 pF} 2160 -50 0 0 0.2 0.2 {}
T {TAIL SERVO} -1100 400 0 0 0.4 0.4 {}
T {The error pair compares the OTA tail with tr and drives the summing-node sinks, so the tail holds its
margin whatever VGS, Rf or the range. A high tail raises nsg, the sinks pull the summing nodes down
through Rf, and the tail follows them down. The sink gates and CS set its dominant pole.} -1100 440 0 0 0.2 0.2 {}
T {4 uA} -480 550 0 0 0.2 0.2 {}
T {PMOS pair, its gates sit near 0.2 V} -900 790 0 1 0.2 0.2 {}
T {matched to M9A} -320 790 0 0 0.2 0.2 {}
T {20 kOhm, lowers the loop gain} -670 670 0 0 0.2 0.2 {}
T {mirror load} -900 940 0 1 0.2 0.2 {}
T {0.6 pF} -80 910 0 0 0.2 0.2 {}
T {SUMMING-NODE SINKS} 200 420 0 0 0.4 0.4 {}
T {narrow share, on in both ranges} 440 590 0 0 0.2 0.2 {}
T {matched to MSA} 1160 590 0 1 0.2 0.2 {}
T {wide share, 4.2 times MSA, so the sinks step with Rf at a range change and the servo trims the rest} 440 730 0 0 0.2 0.2 {}
T {matched to MSC} 1160 730 0 1 0.2 0.2 {}
T {local complement of wide} 1640 780 0 0 0.2 0.2 {}
T {passes nsg, carries only gate charge} 2330 550 0 0 0.2 0.2 {}
T {holds MSC and MSD off in the narrow and mid ranges} 2210 690 0 0 0.2 0.2 {}
T {mid share, 1.2 times MSA, for Rf near half the narrow value} 440 870 0 0 0.2 0.2 {}
T {matched to MSE} 1160 870 0 1 0.2 0.2 {}
T {passes nsg in the mid range} 2330 910 0 0 0.2 0.2 {}
T {holds MSE and MSF off in the wide and narrow ranges} 2210 1050 0 0 0.2 0.2 {}
T {MID SELECT} 2700 420 0 0 0.4 0.4 {}
T {midsel = mid and not wide, so wide keeps priority} 2700 450 0 0 0.2 0.2 {}
T {complement of mid} 2740 780 0 0 0.2 0.2 {}
T {NOR of wide and midb, series PMOS twice as wide} 3240 520 0 0 0.2 0.2 {}
T {complement of midsel} 3540 780 0 0 0.2 0.2 {}
N -1000 -850 -1000 -880 {lab=iref}
N -1000 -790 -1000 -740 {lab=nb}
N -1000 -740 -1000 -710 {lab=nb}
N -1040 -680 -1060 -680 {lab=nb}
N -1060 -680 -1060 -710 {lab=nb}
N -1060 -710 -1060 -740 {lab=nb}
N -1060 -740 -1000 -740 {lab=nb}
N -1000 -650 -1000 -620 {lab=vss}
N -700 -990 -700 -1020 {lab=vdd}
N -740 -960 -760 -960 {lab=pb}
N -760 -960 -760 -930 {lab=pb}
N -760 -930 -760 -900 {lab=pb}
N -760 -900 -700 -900 {lab=pb}
N -700 -930 -700 -900 {lab=pb}
N -700 -900 -700 -850 {lab=pb}
N -700 -790 -700 -750 {lab=cas}
N -700 -750 -700 -710 {lab=cas}
N -700 -650 -700 -620 {lab=vss}
N 0 -990 0 -1020 {lab=vdd}
N -40 -960 -60 -960 {lab=pk}
N -60 -960 -60 -930 {lab=pk}
N -60 -930 -60 -900 {lab=pk}
N -60 -900 0 -900 {lab=pk}
N 0 -930 0 -900 {lab=pk}
N 0 -900 0 -850 {lab=pk}
N 0 -790 0 -750 {lab=kc}
N 0 -750 0 -710 {lab=kc}
N 0 -650 0 -620 {lab=vss}
N 600 -790 600 -820 {lab=vdd}
N 600 -730 600 -650 {lab=pa}
N 600 -650 600 -630 {lab=pa}
N 640 -600 700 -600 {lab=pa}
N 700 -600 750 -600 {lab=pa}
N 750 -600 800 -600 {lab=pa}
N 600 -650 700 -650 {lab=pa}
N 700 -650 700 -600 {lab=pa}
N 600 -570 600 -540 {lab=vss}
N 840 -730 840 -680 {lab=pbc}
N 840 -680 840 -630 {lab=pbc}
N 840 -930 840 -960 {lab=vdd}
N 840 -870 840 -850 {lab=pt}
N 840 -850 840 -790 {lab=pt}
N 840 -570 840 -540 {lab=ps}
N 840 -540 840 -510 {lab=ps}
N 840 -450 840 -430 {lab=psr}
N 840 -430 840 -410 {lab=psr}
N 840 -350 840 -320 {lab=vss}
N 1220 -930 1220 -960 {lab=vdd}
N 1420 -930 1420 -960 {lab=vdd}
N 880 -900 940 -900 {lab=pt}
N 940 -900 1180 -900 {lab=pt}
N 940 -900 940 -880 {lab=pt}
N 940 -880 940 -850 {lab=pt}
N 940 -850 840 -850 {lab=pt}
N 1220 -870 1220 -820 {lab=np}
N 1220 -820 1220 -790 {lab=np}
N 1180 -760 1160 -760 {lab=np}
N 1160 -760 1160 -790 {lab=np}
N 1160 -790 1160 -820 {lab=np}
N 1160 -820 1220 -820 {lab=np}
N 1220 -730 1220 -700 {lab=vss}
N 1420 -870 1420 -840 {lab=npm}
N 1420 -840 1420 -810 {lab=npm}
N 1420 -750 1420 -720 {lab=np}
N -1000 -30 -1000 -60 {lab=vdd}
N -1000 30 -1000 80 {lab=vcm}
N -620 -30 -620 -60 {lab=vdd}
N -620 30 -620 80 {lab=vcm}
N -240 -30 -240 -60 {lab=vdd}
N -240 30 -240 80 {lab=vcm}
N 140 -130 140 -160 {lab=vdd}
N 140 -70 140 -40 {lab=wb}
N 140 -40 140 -30 {lab=wb}
N 140 30 140 80 {lab=vcm}
N 580 -130 580 -160 {lab=vdd}
N 580 -70 580 -40 {lab=vm}
N 580 -40 580 -30 {lab=vm}
N 580 30 580 80 {lab=vcm}
N -1000 80 -620 80 {lab=vcm}
N -620 80 -240 80 {lab=vcm}
N -240 80 -100 80 {lab=vcm}
N -100 80 140 80 {lab=vcm}
N 140 80 580 80 {lab=vcm}
N -1000 80 -1000 130 {lab=vcm}
N -620 80 -620 130 {lab=vcm}
N -1000 190 -1000 220 {lab=vss}
N -620 190 -620 220 {lab=vss}
N 1200 -50 1200 -80 {lab=vdd}
N 1200 10 1200 60 {lab=xr}
N 1200 60 1200 90 {lab=xr}
N 1200 150 1200 170 {lab=x1}
N 1200 170 1200 190 {lab=x1}
N 1200 250 1200 270 {lab=tr}
N 1200 270 1200 290 {lab=tr}
N 1200 350 1200 380 {lab=vss}
N 1500 -190 1500 -220 {lab=vdd}
N 1500 -130 1500 -100 {lab=vcas}
N 1500 -100 1500 -80 {lab=vcas}
N 1500 -80 1500 -50 {lab=vcas}
N 1460 -20 1440 -20 {lab=vcas}
N 1440 -20 1440 -50 {lab=vcas}
N 1440 -50 1440 -80 {lab=vcas}
N 1440 -80 1500 -80 {lab=vcas}
N 1500 10 1500 60 {lab=xr}
N 1500 60 1400 60 {lab=xr}
N 1400 60 1300 60 {lab=xr}
N 1300 60 1200 60 {lab=xr}
N 1400 60 1400 130 {lab=xr}
N 1400 190 1400 220 {lab=vss}
N 1500 -100 1700 -100 {lab=vcas}
N 1700 -100 2040 -100 {lab=vcas}
N 2040 -100 2040 -70 {lab=vcas}
N 2040 -10 2040 20 {lab=vss}
N -600 530 -600 500 {lab=vdd}
N -600 590 -600 620 {lab=es}
N -800 620 -600 620 {lab=es}
N -600 620 -400 620 {lab=es}
N -800 620 -800 650 {lab=es}
N -400 620 -400 650 {lab=es}
N -800 710 -800 740 {lab=ea}
N -800 740 -800 770 {lab=ea}
N -400 710 -400 740 {lab=eb}
N -400 740 -400 770 {lab=eb}
N -800 830 -800 880 {lab=na}
N -800 880 -800 920 {lab=na}
N -760 950 -700 950 {lab=na}
N -700 950 -440 950 {lab=na}
N -800 880 -700 880 {lab=na}
N -700 880 -700 910 {lab=na}
N -700 910 -700 950 {lab=na}
N -400 830 -400 860 {lab=nsg}
N -400 860 -400 920 {lab=nsg}
N -800 980 -800 1010 {lab=vss}
N -400 980 -400 1010 {lab=vss}
N -400 860 -300 860 {lab=nsg}
N -300 860 -200 860 {lab=nsg}
N -200 860 -200 890 {lab=nsg}
N -200 950 -200 980 {lab=vss}
N 320 570 320 560 {lab=sinkp}
N 320 560 200 560 {lab=sinkp}
N 1280 570 1280 560 {lab=sinkn}
N 1280 560 1400 560 {lab=sinkn}
N 320 630 320 660 {lab=vss}
N 1280 630 1280 660 {lab=vss}
N 320 710 320 700 {lab=sinkp}
N 320 700 200 700 {lab=sinkp}
N 1280 710 1280 700 {lab=sinkn}
N 1280 700 1400 700 {lab=sinkn}
N 320 770 320 800 {lab=vss}
N 1280 770 1280 800 {lab=vss}
N 320 850 320 840 {lab=sinkp}
N 320 840 200 840 {lab=sinkp}
N 1280 850 1280 840 {lab=sinkn}
N 1280 840 1400 840 {lab=sinkn}
N 320 910 320 940 {lab=vss}
N 1280 910 1280 940 {lab=vss}
N 200 560 200 700 {lab=sinkp}
N 200 700 200 840 {lab=sinkp}
N 1400 560 1400 700 {lab=sinkn}
N 1400 700 1400 840 {lab=sinkn}
N 1720 530 1720 500 {lab=vdd}
N 1720 690 1720 720 {lab=vss}
N 1720 590 1720 610 {lab=wideb}
N 1720 610 1720 630 {lab=wideb}
N 1720 610 1780 610 {lab=wideb}
N 1680 560 1660 560 {lab=wide}
N 1660 560 1660 610 {lab=wide}
N 1660 610 1660 660 {lab=wide}
N 1660 660 1680 660 {lab=wide}
N 2020 530 2020 510 {lab=nsg}
N 2020 510 2110 510 {lab=nsg}
N 2110 510 2200 510 {lab=nsg}
N 2200 510 2200 530 {lab=nsg}
N 2110 510 2110 490 {lab=nsg}
N 2020 590 2020 610 {lab=nsw}
N 2020 610 2110 610 {lab=nsw}
N 2110 610 2200 610 {lab=nsw}
N 2200 610 2200 590 {lab=nsw}
N 2110 610 2110 670 {lab=nsw}
N 2200 610 2260 610 {lab=nsw}
N 2110 730 2110 760 {lab=vss}
N 2020 890 2020 870 {lab=nsg}
N 2020 870 2110 870 {lab=nsg}
N 2110 870 2200 870 {lab=nsg}
N 2200 870 2200 890 {lab=nsg}
N 2110 870 2110 850 {lab=nsg}
N 2020 950 2020 970 {lab=nsm}
N 2020 970 2110 970 {lab=nsm}
N 2110 970 2200 970 {lab=nsm}
N 2200 970 2200 950 {lab=nsm}
N 2110 970 2110 1030 {lab=nsm}
N 2200 970 2260 970 {lab=nsm}
N 2110 1090 2110 1120 {lab=vss}
N 2820 530 2820 500 {lab=vdd}
N 2820 690 2820 720 {lab=vss}
N 2820 590 2820 610 {lab=midb}
N 2820 610 2820 630 {lab=midb}
N 2820 610 2880 610 {lab=midb}
N 2780 560 2760 560 {lab=mid}
N 2760 560 2760 610 {lab=mid}
N 2760 610 2760 660 {lab=mid}
N 2760 660 2780 660 {lab=mid}
N 3120 530 3120 500 {lab=vdd}
N 3120 590 3120 610 {lab=nor1}
N 3120 610 3120 630 {lab=nor1}
N 3120 690 3120 730 {lab=midsel}
N 3120 730 3120 770 {lab=midsel}
N 3120 730 3320 730 {lab=midsel}
N 3320 730 3320 770 {lab=midsel}
N 3120 830 3120 860 {lab=vss}
N 3320 830 3320 860 {lab=vss}
N 3620 530 3620 500 {lab=vdd}
N 3620 690 3620 720 {lab=vss}
N 3620 590 3620 610 {lab=midselb}
N 3620 610 3620 630 {lab=midselb}
N 3620 610 3680 610 {lab=midselb}
N 3580 560 3560 560 {lab=midsel}
N 3560 560 3560 610 {lab=midsel}
N 3560 610 3560 660 {lab=midsel}
N 3560 660 3580 660 {lab=midsel}
N 3320 730 3420 730 {lab=midsel}
N 3420 730 3520 730 {lab=midsel}
N 3520 730 3520 610 {lab=midsel}
N 3520 610 3560 610 {lab=midsel}
C {sg13g2_pr/rppd.sym} -1000 -820 0 0 {name=R1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 -680 0 0 {name=MN0 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -680 0 0 {name=MN1 l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -820 0 0 {name=MN2 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -960 0 0 {name=MP0 l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -680 0 0 {name=MN3 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -820 0 0 {name=MN4 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -960 0 0 {name=MPK l=4u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -760 0 1 {name=MPA l=4u w=12.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -600 0 1 {name=MA l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -600 0 0 {name=MB l=1u w=1024u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -760 0 0 {name=MBC l=0.5u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 840 -480 0 0 {name=RP w=1e-6 l=16.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 840 -380 0 0 {name=RPS w=0.5e-6 l=200e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -900 0 1 {name=MPT l=4u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=MPN l=4u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -760 0 0 {name=MNP l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -900 0 0 {name=MPM l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -780 0 0 {name=MSM l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 0 0 0 {name=MP1 l=4u w=116u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 0 0 0 {name=MP2 l=4u w=16.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 0 0 0 {name=MP7 l=4u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1000 160 0 0 {name=RC1 w=1e-6 l=107.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -620 160 0 0 {name=CF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -100 0 0 {name=MPW l=4u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -100 0 0 {name=MPV l=4u w=8.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MSV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -20 0 0 {name=MP3 l=4u w=184u ng=46 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1200 120 0 0 {name=RX1 w=1e-6 l=12.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1200 220 0 0 {name=RX2 w=0.5e-6 l=71.9e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 320 0 0 {name=RT1 w=1e-6 l=22.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -160 0 0 {name=MP5 l=4u w=12.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 160 0 0 {name=MN5 l=1u w=6.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -20 0 0 {name=MCR l=0.35u w=9.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2040 -40 0 0 {name=CV model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 560 0 0 {name=MP6 l=4u w=5.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 800 0 0 {name=M9A l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 800 0 1 {name=M9B l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -800 680 0 0 {name=RDA w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -400 680 0 0 {name=RDB w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 950 0 1 {name=M10A l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 950 0 0 {name=M10B l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -200 920 0 0 {name=CS model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MSA l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 1 {name=MSB l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 740 0 0 {name=MSC l=2u w=168u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 740 0 1 {name=MSD l=2u w=168u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 560 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 660 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 560 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 560 0 1 {name=MT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2090 700 0 0 {name=MT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=MSE l=2u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 1 {name=MSF l=2u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 920 0 0 {name=MT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 920 0 1 {name=MT5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2090 1060 0 0 {name=MT6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 560 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 660 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 560 0 0 {name=MD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 660 0 0 {name=MD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 800 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 800 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 560 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 660 0 0 {name=MD8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1000 -880 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -1000 -680 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1060 -710 0 0 {name=l3 sig_type=std_logic lab=nb}
C {lab_pin.sym} -1000 -620 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -700 -960 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -1020 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -760 -930 0 0 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} -700 -820 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -740 -820 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} -700 -680 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -740 -680 0 0 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} -700 -750 0 1 {name=l12 sig_type=std_logic lab=cas}
C {lab_pin.sym} -700 -620 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -960 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -1020 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 -930 0 0 {name=l16 sig_type=std_logic lab=pk}
C {lab_pin.sym} 0 -820 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -820 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 -680 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -680 0 0 {name=l20 sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 -750 0 1 {name=l21 sig_type=std_logic lab=kc}
C {lab_pin.sym} 0 -620 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -760 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -760 0 1 {name=l24 sig_type=std_logic lab=pk}
C {lab_pin.sym} 600 -820 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -600 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -600 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 -600 0 1 {name=l28 sig_type=std_logic lab=pa}
C {lab_pin.sym} 600 -540 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -760 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -760 0 0 {name=l31 sig_type=std_logic lab=iref}
C {lab_pin.sym} 840 -680 0 1 {name=l32 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 840 -900 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -960 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -540 0 0 {name=l35 sig_type=std_logic lab=ps}
C {lab_pin.sym} 840 -430 0 0 {name=l36 sig_type=std_logic lab=psr}
C {lab_pin.sym} 840 -320 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -900 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -960 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -900 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -960 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -900 0 0 {name=l42 sig_type=std_logic lab=pt}
C {lab_pin.sym} 940 -880 0 1 {name=l43 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1220 -760 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -790 0 0 {name=l45 sig_type=std_logic lab=np}
C {lab_pin.sym} 1220 -700 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -780 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -780 0 0 {name=l48 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 1420 -840 0 1 {name=l49 sig_type=std_logic lab=npm}
C {lab_pin.sym} 1420 -720 0 1 {name=l50 sig_type=std_logic lab=np}
C {lab_pin.sym} -1000 0 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1040 0 0 0 {name=l52 sig_type=std_logic lab=pt}
C {lab_pin.sym} -1000 -60 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 0 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -660 0 0 0 {name=l55 sig_type=std_logic lab=pt}
C {lab_pin.sym} -620 -60 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 0 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 0 0 0 {name=l58 sig_type=std_logic lab=pk}
C {lab_pin.sym} -240 -60 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -100 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -100 0 0 {name=l61 sig_type=std_logic lab=pt}
C {lab_pin.sym} 140 -160 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 0 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 0 0 0 {name=l64 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 140 -40 0 1 {name=l65 sig_type=std_logic lab=wb}
C {lab_pin.sym} 580 -100 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -100 0 0 {name=l67 sig_type=std_logic lab=pt}
C {lab_pin.sym} 580 -160 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l70 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 580 -40 0 1 {name=l71 sig_type=std_logic lab=vm}
C {lab_pin.sym} -100 80 0 1 {name=l72 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -1000 220 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 220 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -20 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 -20 0 0 {name=l76 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1200 -80 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 170 0 0 {name=l78 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1200 270 0 0 {name=l79 sig_type=std_logic lab=tr}
C {lab_pin.sym} 1200 380 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -160 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 -160 0 0 {name=l82 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1500 -220 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -20 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -50 0 0 {name=l85 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1400 160 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 160 0 0 {name=l87 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1300 60 0 1 {name=l88 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1400 220 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -100 0 1 {name=l90 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2040 20 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 560 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -640 560 0 0 {name=l93 sig_type=std_logic lab=pk}
C {lab_pin.sym} -600 500 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 620 0 1 {name=l95 sig_type=std_logic lab=es}
C {lab_pin.sym} -800 800 0 1 {name=l96 sig_type=std_logic lab=es}
C {lab_pin.sym} -840 800 0 0 {name=l97 sig_type=std_logic lab=tail}
C {lab_pin.sym} -400 800 0 0 {name=l98 sig_type=std_logic lab=es}
C {lab_pin.sym} -360 800 0 1 {name=l99 sig_type=std_logic lab=tr}
C {lab_pin.sym} -800 740 0 0 {name=l100 sig_type=std_logic lab=ea}
C {lab_pin.sym} -400 740 0 1 {name=l101 sig_type=std_logic lab=eb}
C {lab_pin.sym} -800 950 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 950 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} -700 910 0 1 {name=l104 sig_type=std_logic lab=na}
C {lab_pin.sym} -800 1010 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 1010 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 860 0 1 {name=l107 sig_type=std_logic lab=nsg}
C {lab_pin.sym} -200 980 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l110 sig_type=std_logic lab=nsg}
C {lab_pin.sym} 1280 600 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l112 sig_type=std_logic lab=nsg}
C {lab_pin.sym} 320 660 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 660 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 740 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 740 0 0 {name=l116 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 1280 740 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 740 0 1 {name=l118 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 320 800 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 800 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 880 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 880 0 0 {name=l122 sig_type=std_logic lab=nsm}
C {lab_pin.sym} 1280 880 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 880 0 1 {name=l124 sig_type=std_logic lab=nsm}
C {lab_pin.sym} 320 940 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 940 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 700 0 0 {name=l127 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1400 700 0 1 {name=l128 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1720 500 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 560 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 720 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 660 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 610 0 1 {name=l133 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 1660 610 0 0 {name=l134 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1980 560 0 0 {name=l135 sig_type=std_logic lab=wide}
C {lab_pin.sym} 2240 560 0 1 {name=l136 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 2070 700 0 0 {name=l137 sig_type=std_logic lab=wideb}
C {lab_pin.sym} 2020 560 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 560 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2110 700 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2110 490 0 1 {name=l141 sig_type=std_logic lab=nsg}
C {lab_pin.sym} 2260 610 0 1 {name=l142 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 2110 760 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 920 0 0 {name=l144 sig_type=std_logic lab=midsel}
C {lab_pin.sym} 2240 920 0 1 {name=l145 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 2070 1060 0 0 {name=l146 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 2020 920 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 920 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2110 1060 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2110 850 0 1 {name=l150 sig_type=std_logic lab=nsg}
C {lab_pin.sym} 2260 970 0 1 {name=l151 sig_type=std_logic lab=nsm}
C {lab_pin.sym} 2110 1120 0 1 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 500 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 560 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 720 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 660 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 610 0 1 {name=l157 sig_type=std_logic lab=midb}
C {lab_pin.sym} 2760 610 0 0 {name=l158 sig_type=std_logic lab=mid}
C {lab_pin.sym} 3120 500 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 560 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 660 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 610 0 1 {name=l162 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 3080 560 0 0 {name=l163 sig_type=std_logic lab=wide}
C {lab_pin.sym} 3080 660 0 0 {name=l164 sig_type=std_logic lab=midb}
C {lab_pin.sym} 3080 800 0 0 {name=l165 sig_type=std_logic lab=wide}
C {lab_pin.sym} 3280 800 0 0 {name=l166 sig_type=std_logic lab=midb}
C {lab_pin.sym} 3120 800 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 860 0 1 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 800 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 860 0 1 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 500 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 560 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 720 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 660 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3680 610 0 1 {name=l175 sig_type=std_logic lab=midselb}
C {lab_pin.sym} 3420 730 0 1 {name=l176 sig_type=std_logic lab=midsel}
