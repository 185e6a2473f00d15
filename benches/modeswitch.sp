* Adavir modeswitch: range pin toggled once under a 2 MHz tone
.include ../build/xschem/ota_core.spice
.include ../spice/tia_core.spice
.include ../spice/adavir_tia.spice
.include include/fixture.sp

* 0.25 Vppd at 8 kOhm, so the wide range sees a quarter of that
.param amplitude={0.125/8000}

* The pin leaves the starting range (wide) at a positive peak of the tone.
.param edge=2.125u

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vwide drive 0 pwl(0 {wide*vdd} {edge} {wide*vdd} {edge+1n} {(1-wide)*vdd})
rwide drive wide 1k

xdut vdd 0 iref wide inp inn outp outn adavir_tia
xmixer inp inn mixer
xloads outp outn loads
xref supply iref reference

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
wrdata modeswitch.txt vod vcm iin wide_pin
.endc
.end
