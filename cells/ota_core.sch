v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA CORE} -400 -420 0 0 0.4 0.4 {}
T {Every loop-break pair is brought out (gp/gn, xgp/xgn against tapn/tapp, cmc against cmo),
so the level above can place Tian's probe. The top level joins each pair.
vcas comes from the stack replica in the bias cell, tail goes back to its servo, and np carries
the bias cell's PTAT current to the tap level shift.} -400 360 0 0 0.25 0.25 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=gp}
C {ipin.sym} -700 -290 0 0 {name=p4 lab=gn}
C {iopin.sym} -700 -240 0 0 {name=p5 lab=outp}
C {iopin.sym} -700 -210 0 0 {name=p6 lab=outn}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=nb}
C {ipin.sym} -700 -130 0 0 {name=p8 lab=pb}
C {ipin.sym} -700 -100 0 0 {name=p9 lab=vcm}
C {ipin.sym} -700 -50 0 0 {name=p10 lab=cmc}
C {opin.sym} -700 -20 0 0 {name=p11 lab=cmo}
C {ipin.sym} -700 30 0 0 {name=p12 lab=xgp}
C {ipin.sym} -700 60 0 0 {name=p13 lab=xgn}
C {opin.sym} -700 110 0 0 {name=p14 lab=tapp}
C {opin.sym} -700 140 0 0 {name=p15 lab=tapn}
C {ipin.sym} -700 190 0 0 {name=p16 lab=wide}
C {ipin.sym} -700 215 0 0 {name=p20 lab=mid}
C {ipin.sym} -700 240 0 0 {name=p17 lab=vcas}
C {opin.sym} -700 270 0 0 {name=p18 lab=tail}
C {ipin.sym} -700 300 0 0 {name=p19 lab=np}
C {ota.sym} -300 -200 0 0 {name=x1}
C {lab_pin.sym} -300 -300 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -240 0 0 {name=l3 sig_type=std_logic lab=gp}
C {lab_pin.sym} -400 -220 0 0 {name=l4 sig_type=std_logic lab=gn}
C {lab_pin.sym} -200 -240 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} -200 -220 0 1 {name=l6 sig_type=std_logic lab=outn}
C {lab_pin.sym} -400 -180 0 0 {name=l7 sig_type=std_logic lab=nb}
C {lab_pin.sym} -400 -160 0 0 {name=l8 sig_type=std_logic lab=pb}
C {lab_pin.sym} -400 -140 0 0 {name=l9 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -200 -180 0 1 {name=l27 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -200 -160 0 1 {name=l28 sig_type=std_logic lab=tail}
C {xcpair.sym} 100 -200 0 0 {name=x2}
C {lab_pin.sym} 100 -300 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -100 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -240 0 1 {name=l12 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 -220 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -240 0 0 {name=l14 sig_type=std_logic lab=xgp}
C {lab_pin.sym} 0 -220 0 0 {name=l15 sig_type=std_logic lab=xgn}
C {lab_pin.sym} 0 -180 0 0 {name=l16 sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 -160 0 0 {name=l17 sig_type=std_logic lab=wide}
C {lab_pin.sym} 0 -140 0 0 {name=l30 sig_type=std_logic lab=mid}
C {cmfb.sym} 100 150 0 0 {name=x3}
C {lab_pin.sym} 100 50 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 250 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 110 0 0 {name=l20 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 130 0 0 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 170 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 200 110 0 1 {name=l23 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 200 150 0 1 {name=l24 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 200 170 0 1 {name=l25 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 0 210 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 200 210 0 1 {name=l29 sig_type=std_logic lab=np}
C {negcap.sym} 500 -200 0 0 {name=x4}
C {lab_pin.sym} 500 -280 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -120 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -220 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 -200 0 0 {name=l34 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 -160 0 0 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 600 -160 0 1 {name=l36 sig_type=std_logic lab=pb}
