* Adavir model: transimpedance of the transistor-level TIA
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/tia_core.spice
.include @ROOT@/spice/adavir_tia.spice
.include @ROOT@/benches/include/fixture.sp

.param wide=@WIDE@ mid=@MID@

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vwide drive 0 {wide*vdd}
rwide drive wide 1k
vmid mdrive 0 {mid*vdd}
rmid mdrive mid 1k

xdut vdd 0 iref wide mid inp inn outp outn adavir_tia
xmixer inp inn mixer
xloads outp outn loads
xref supply iref reference

* 1 A differential into the summing nodes, so zt reads in Ohm
isig inn inp dc 0 ac 1

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 0 0
op
if length(v(outp)) = 0
  echo "Error: the operating point did not converge"
  quit 1
end
let outp_v = v(outp)
let outn_v = v(outn)
let inp_v = v(inp)
let supply_i = -i(vdd)
print outp_v outn_v inp_v supply_i > tia_op.txt
ac dec 50 10k 1g
let zt = v(outp) - v(outn)
wrdata tia.txt zt
.endc
.end
