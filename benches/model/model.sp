* Adavir model: transimpedance of the Verilog-A model
.include @HEADER@
.include @PARAMETERS@
.include @ROOT@/benches/include/fixture.sp

.param wide=@WIDE@ mid=@MID@ amplitude=1u

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vwide drive 0 {wide*vdd}
rwide drive wide 1k
vmid mdrive 0 {mid*vdd}
rmid mdrive mid 1k

ndut vdd 0 iref wide mid inp inn outp outn adavir_tia_model
xmixer inp inn mixer
xloads outp outn loads
xref supply iref reference

* 1 A differential into the summing nodes, so zt reads in Ohm
isig inn inp dc 0 ac 1 sin(0 {amplitude} @TONE@)

.control
pre_osdi @OSDI@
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
print outp_v outn_v inp_v supply_i > model_op.txt
ac dec 50 10k 1g
let zt = v(outp) - v(outn)
wrdata model.txt zt

* THIRD HARMONIC
* same drive as bench hd3, 0.25 V peak differential at the range's tone, ten periods
ac lin 1 @TONE@ @TONE@
let gain = mag(v(outp) - v(outn))
let drive = 0.25 / gain
alterparam amplitude = $&drive
reset
tran 0.5n @STOP@ 0 0.5n
let vod = v(outp) - v(outn)
wrdata hd3.txt vod
.endc
.end
