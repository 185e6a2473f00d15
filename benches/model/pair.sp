* Adavir model: large-signal current of the cross-coupled pair
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/include/fixture.sp

.param wide=@WIDE@ mid=@MID@

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vwide drive 0 {wide*vdd}
rwide drive wide 1k
vmid mdrive 0 {mid*vdd}
rmid mdrive mid 1k
xref supply iref reference noisy=0

xbias vdd 0 iref nb pb vcm wide mid gp gn vcas tail np bias
xcore vdd 0 gp gn outp outn nb pb vcm cmo cmo xgp xgn tapp tapn wide mid vcas tail np ota_core

* Outputs and gates sit at their operating point from the AC deck, and the pair's
* gate voltage is stepped against the taps in antiphase.
vop outp 0 @OUTP@
von outn 0 @OUTN@
vgp gp 0 @GP@
vgn gn 0 @GN@
vstep xgp tapn dc 0
estep xgn tapp xgp tapn -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vstep -0.3 0.3 0.01
let idiff = (i(vop) - i(von))/2
wrdata pair.txt idiff
.endc
.end
