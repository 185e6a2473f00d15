v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -380 0 0 {name=p3 lab=gp}
C {ipin.sym} -800 -350 0 0 {name=p4 lab=gn}
C {iopin.sym} -800 -320 0 0 {name=p5 lab=outp}
C {iopin.sym} -800 -290 0 0 {name=p6 lab=outn}
C {ipin.sym} -800 -260 0 0 {name=p7 lab=nb}
C {ipin.sym} -800 -230 0 0 {name=p8 lab=pb}
C {ipin.sym} -800 -200 0 0 {name=p9 lab=vcm}
C {ipin.sym} -800 -170 0 0 {name=p10 lab=cmc}
C {opin.sym} -800 -140 0 0 {name=p11 lab=cmo}
C {ipin.sym} -800 -110 0 0 {name=p12 lab=xgp}
C {ipin.sym} -800 -80 0 0 {name=p13 lab=xgn}
C {opin.sym} -800 -50 0 0 {name=p14 lab=tapp}
C {opin.sym} -800 -20 0 0 {name=p15 lab=tapn}
C {ipin.sym} -800 10 0 0 {name=p16 lab=wide}
C {ipin.sym} -800 40 0 0 {name=p20 lab=mid}
C {ipin.sym} -800 70 0 0 {name=p17 lab=vcas}
C {opin.sym} -800 100 0 0 {name=p18 lab=tail}
C {ipin.sym} -800 130 0 0 {name=p19 lab=np}
T {OTA CORE} -500 -460 0 0 0.4 0.4 {}
T {Every loop-break pair is brought out (gp/gn, xgp/xgn against tapn/tapp, cmc against cmo),
so the level above can place Tian's probe. The top level joins each pair.
vcas comes from the stack replica in the bias cell, tail goes back to its servo, and np carries
the bias cell's PTAT current to the tap level shift.} -800 420 0 0 0.25 0.25 {}
N -300 -240 -200 -240 {lab=outp}
N -200 -240 0 -240 {lab=outp}
N -300 -220 -160 -220 {lab=outn}
N -160 -220 0 -220 {lab=outn}
N -200 -240 -200 80 {lab=outp}
N -200 80 -200 220 {lab=outp}
N -200 220 -200 360 {lab=outp}
N -200 360 0 360 {lab=outp}
N -160 -220 -160 100 {lab=outn}
N -160 100 -160 220 {lab=outn}
N -160 220 -160 380 {lab=outn}
N -160 380 0 380 {lab=outn}
N -200 80 0 80 {lab=outp}
N -160 100 0 100 {lab=outn}
N -400 -300 -400 -320 {lab=vdd}
N -400 -100 -400 -80 {lab=vss}
N 100 -300 100 -320 {lab=vdd}
N 100 -100 100 -80 {lab=vss}
N 100 20 100 0 {lab=vdd}
N 100 180 100 200 {lab=vss}
N 100 300 100 280 {lab=vdd}
N 100 500 100 520 {lab=vss}
C {ota.sym} -400 -200 0 0 {name=x1}
C {xcpair.sym} 100 -200 0 1 {name=x2}
C {cmfb.sym} 100 400 0 0 {name=x3}
C {negcap.sym} 100 100 0 0 {name=x4}
C {lab_pin.sym} -200 220 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -160 220 0 1 {name=l2 sig_type=std_logic lab=outn}
C {lab_pin.sym} -500 -240 0 0 {name=l3 sig_type=std_logic lab=gp}
C {lab_pin.sym} -500 -220 0 0 {name=l4 sig_type=std_logic lab=gn}
C {lab_pin.sym} -500 -180 0 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} -500 -160 0 0 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} -500 -140 0 0 {name=l7 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -300 -180 0 1 {name=l8 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -300 -160 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -400 -320 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 -80 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -240 0 1 {name=l12 sig_type=std_logic lab=xgp}
C {lab_pin.sym} 200 -220 0 1 {name=l13 sig_type=std_logic lab=xgn}
C {lab_pin.sym} 200 -180 0 1 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 200 -160 0 1 {name=l15 sig_type=std_logic lab=wide}
C {lab_pin.sym} 200 -140 0 1 {name=l16 sig_type=std_logic lab=mid}
C {lab_pin.sym} 100 -320 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -80 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 140 0 0 {name=l19 sig_type=std_logic lab=nb}
C {lab_pin.sym} 200 140 0 1 {name=l20 sig_type=std_logic lab=pb}
C {lab_pin.sym} 100 0 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 200 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 420 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 460 0 0 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} 200 360 0 1 {name=l25 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 200 400 0 1 {name=l26 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 200 420 0 1 {name=l27 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 200 460 0 1 {name=l28 sig_type=std_logic lab=np}
C {lab_pin.sym} 100 280 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 520 0 1 {name=l30 sig_type=std_logic lab=vss}
