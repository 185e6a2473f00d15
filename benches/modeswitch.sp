* Adavir modeswitch: range pin toggled once under a 2 MHz tone
.include include/adavir_tia.sp
.include include/fixture.sp

* 0.25 Vppd at 8 kOhm, so the wide range sees a quarter of that
.param amplitude={0.125/8000}

* The pins leave the starting range (wide, mid) for (wide_to, mid_to) at a positive peak of the
* tone. By default the wide pin toggles and mid stays where it is.
.param edge=2.125u
.param mid=0
.param wide_to={1-wide}
.param mid_to={mid}

* The records script sets behavioural=1 to run the Verilog-A model in place of the
* transistors, with its card and osdi loaded from the model bench's run.
.param behavioural=0

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vwide drive 0 pwl(0 {wide*vdd} {edge} {wide*vdd} {edge+1n} {wide_to*vdd})
rwide drive wide 1k
vmid mdrive 0 pwl(0 {mid*vdd} {edge} {mid*vdd} {edge+1n} {mid_to*vdd})
rmid mdrive mid 1k

.if (behavioural == 1)
ndut vdd 0 iref wide mid inp inn outp outn adavir_tia_model
.else
xdut vdd 0 iref wide mid inp inn outp outn adavir_tia
.endif
.include include/fixture_instances.sp

vsense inn source 0
isig source inp dc 0 sin(0 {amplitude} 2meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4n 4.7u 0 4n
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let iin = i(vsense)
let wide_pin = v(wide)
let mid_pin = v(mid)
wrdata modeswitch.txt vod vcm iin wide_pin mid_pin
.endc
.end
