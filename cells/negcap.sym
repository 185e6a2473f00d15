v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 40 100 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=outp dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=outn dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=nb dir=in}
B 5 97.5 37.5 102.5 42.5 {name=pb dir=in}
T {vdd} 5 -57 0 0 0.2 0.2 {}
T {vss} 5 45 0 0 0.2 0.2 {}
T {outp} -75 -27 0 0 0.2 0.2 {}
T {outn} -75 -7 0 0 0.2 0.2 {}
T {nb} -75 33 0 0 0.2 0.2 {}
T {pb} 75 33 0 1 0.2 0.2 {}
T {@symname} -25 -5 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
