v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sum dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=wide dir=in}
B 5 77.5 17.5 82.5 22.5 {name=mid dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {sum} -55 -27 0 0 0.2 0.2 {}
T {out} 55 -27 0 1 0.2 0.2 {}
T {wide} -55 13 0 0 0.2 0.2 {}
T {mid} 55 13 0 1 0.2 0.2 {}
T {vdd} 5 -37 0 0 0.2 0.2 {}
T {vss} 5 25 0 0 0.2 0.2 {}
T {@symname} 20 5 0 0 0.25 0.25 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
