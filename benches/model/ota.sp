* Adavir model: small-signal parameters of ota_core with the bias cell
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/include/fixture.sp

.param wide=@WIDE@ mid=@MID@ rdc=@RDC@
.param agp=0 agn=0 aop=0 aon=0

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vwide drive 0 {wide*vdd}
rwide drive wide 1k
vmid mdrive 0 {mid*vdd}
rmid mdrive mid 1k
xref supply feed reference noisy=0
viref feed iref dc 0

xbias vdd 0 iref nb pb vcm wide mid gp gn vcas tail np bias
xcore vdd 0 gp gn outp outn nb pb vcm cmo cmo tapn tapp tapp tapn wide mid vcas tail np ota_core

* Gates follow the outputs at DC through rdc, which carries the summing-node sinks
* as the feedback resistor does. At AC the gates and outputs are held by 1 F.
lgp outp rgp 1g
rgp rgp gp {rdc}
lgn outn rgn 1g
rgn rgn gn {rdc}
vgp gp hgp dc 0 ac {agp}
cgp hgp 0 1
vgn gn hgn dc 0 ac {agn}
cgn hgn 0 1
vop outp hop dc 0 ac {aop}
cop hop 0 1
von outn hon dc 0 ac {aon}
con hon 0 1

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* A failed operating point must stop the run, not fall back to a transient.
optran 1 1 1 0 0 0
op
if length(v(outp)) = 0
  echo "Error: the operating point did not converge"
  quit 1
end
let outp_v = v(outp)
let outn_v = v(outn)
let gp_v = v(gp)
let gn_v = v(gn)
let tapp_v = v(tapp)
let tapn_v = v(tapn)
let vcm_v = v(vcm)
let cmc_v = v(cmo)
let iref_v = v(iref)
let nb_v = v(nb)
let pb_v = v(pb)
let supply_i = -i(vdd)
let iref_i = i(viref)
print outp_v outn_v gp_v gn_v tapp_v tapn_v vcm_v cmc_v iref_v nb_v pb_v supply_i iref_i > op.txt
if @DC_ONLY@
  quit 0
end

* GATE DRIVE, OUTPUTS HELD
alterparam agp=0.5
alterparam agn=-0.5
reset
ac dec 20 100k 1g
wrdata gate.txt i(vgp) i(vgn) i(vop) i(von)

* OUTPUT DRIVE, GATES HELD
alterparam agp=0
alterparam agn=0
alterparam aop=0.5
alterparam aon=-0.5
reset
ac dec 20 100k 1g
wrdata output.txt i(vgp) i(vgn) i(vop) i(von) v(tapp) v(tapn)

* OUTPUT DRIVE IN COMMON MODE, GATES HELD
* The common-mode loop stays closed, so this is what a common-mode current at the outputs meets.
alterparam aon=0.5
reset
ac dec 20 100k 1g
wrdata common.txt i(vop) i(von)
.endc
.end
