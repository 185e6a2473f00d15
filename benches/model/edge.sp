* Adavir model: output current of ota_core when the range changes before the loops respond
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
xcore vdd 0 gp gn outp outn nb pb vcm cmc cmo tapn tapp tapp tapn wide mid vcas tail np ota_core

* Outputs, gates and the common-mode control sit at the operating point of this range.
vop outp 0 @OUTP@
von outn 0 @OUTN@
vgp gp 0 @GP@
vgn gn 0 @GN@
vcmc cmc 0 @CMC@

.control
set num_threads=1
set numdgt=10

* OWN RANGE
optran 1 1 1 0 0 0
op
if length(i(vop)) = 0
  echo "Error: the operating point did not converge"
  quit 1
end
let own_i = i(vop) + i(von)
print own_i > edge.txt

* NARROW RANGE PINS
alterparam wide=0
alterparam mid=0
reset
op
if length(i(vop)) = 0
  echo "Error: the operating point did not converge"
  quit 1
end
let narrow_i = i(vop) + i(von)
print narrow_i >> edge.txt
.endc
.end
