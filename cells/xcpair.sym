v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=xgp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=xgn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=nb dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=wide dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=mid dir=in}
T {vdd} 5 -77 0 0 0.2 0.2 {}
T {vss} 5 65 0 0 0.2 0.2 {}
T {outp} 75 -47 0 1 0.2 0.2 {}
T {outn} 75 -27 0 1 0.2 0.2 {}
T {xgp} -75 -47 0 0 0.2 0.2 {}
T {xgn} -75 -27 0 0 0.2 0.2 {}
T {nb} -75 13 0 0 0.2 0.2 {}
T {wide} -75 33 0 0 0.2 0.2 {}
T {mid} -75 53 0 0 0.2 0.2 {}
T {@symname} -20 -5 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
