v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path adavir_tia.sym]]/../spice/adavir_tia.spice])"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=iref dir=in}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=wide dir=in}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=mid dir=in}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=inp dir=inout}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=inn dir=inout}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=outp dir=inout}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=outn dir=inout}
T {vdd} 5 -117 0 0 0.2 0.2 {}
T {vss} 5 103 0 0 0.2 0.2 {}
T {iref} -95 -87 0 0 0.2 0.2 {}
T {wide} -95 -47 0 0 0.2 0.2 {}
T {mid} -95 -7 0 0 0.2 0.2 {}
T {inp} -95 33 0 0 0.2 0.2 {}
T {inn} -95 73 0 0 0.2 0.2 {}
T {outp} 95 33 0 1 0.2 0.2 {}
T {outn} 95 73 0 1 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
