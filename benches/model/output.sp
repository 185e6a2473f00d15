* Adavir model: large-signal current of the whole output side of ota_core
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
xcore vdd 0 gp gn outp outn nb pb vcm cmo cmo tapn tapp tapp tapn wide mid vcas tail np ota_core

* Gates sit at their operating point and the outputs are swept in antiphase about
* theirs, so the loads, the input drains and the pair on its own taps all take part.
vgp gp 0 @GP@
vgn gn 0 @GN@
vstep step 0 dc 0
eop hop 0 vol='@OUTP@ + v(step)/2'
eon hon 0 vol='@OUTN@ - v(step)/2'
vop outp hop dc 0
von outn hon dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vstep -0.3 0.3 0.01
let idiff = (i(vop) - i(von))/2
wrdata output_side.txt idiff
.endc
.end
