* Adavir swing: pair headroom over the settled periods of the hd3 tone
.include include/adavir_tia.sp
.include include/fixture.sp

.param amplitude=1u
.param output_peak=0.25
.csparam output_peak={output_peak}

* the tone of bench hd3 in each range
.param mid=0
.param tone={wide > 0.5 ? 5meg : (mid > 0.5 ? 2.5meg : 1.25meg)}
.csparam tone={tone}

.include include/supply.sp
.include include/sheets.sp

xdut vdd 0 iref wide mid inp inn outp outn adavir_tia
.include include/fixture_instances.sp

isig inn inp dc 0 ac 1 sin(0 {amplitude} {tone})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drive for exactly output_peak, V peak differential, as bench hd3
let spot = tone
ac lin 1 $&spot $&spot
let gain = mag(v(outp) - v(outn))
let drive = output_peak / gain
alterparam amplitude = $&drive
reset

* The PSP instances report vdss at every accepted time point once it is saved.
save outp outn xdut.xtia.tail xdut.xtia.xcore.x1.cp xdut.xtia.xcore.x1.cn xdut.xtia.xcore.x2.xtail
save @n.xdut.xtia.xcore.x1.xm1a.nsg13_lv_nmos[vdss] @n.xdut.xtia.xcore.x1.xm1b.nsg13_lv_nmos[vdss]
save @n.xdut.xtia.xcore.x1.xm2a.nsg13_lv_nmos[vdss] @n.xdut.xtia.xcore.x1.xm2b.nsg13_lv_nmos[vdss]
save @n.xdut.xtia.xcore.x2.xm3a.nsg13_lv_nmos[vdss] @n.xdut.xtia.xcore.x2.xm3b.nsg13_lv_nmos[vdss]
let stop = 10 / tone
tran 0.5n $&stop 0 0.5n

* drain-source voltage less vdss, V
let input_a = v(xdut.xtia.xcore.x1.cp) - v(xdut.xtia.tail) - @n.xdut.xtia.xcore.x1.xm1a.nsg13_lv_nmos[vdss]
let input_b = v(xdut.xtia.xcore.x1.cn) - v(xdut.xtia.tail) - @n.xdut.xtia.xcore.x1.xm1b.nsg13_lv_nmos[vdss]
let cascode_a = v(outp) - v(xdut.xtia.xcore.x1.cp) - @n.xdut.xtia.xcore.x1.xm2a.nsg13_lv_nmos[vdss]
let cascode_b = v(outn) - v(xdut.xtia.xcore.x1.cn) - @n.xdut.xtia.xcore.x1.xm2b.nsg13_lv_nmos[vdss]
let cross_a = v(outp) - v(xdut.xtia.xcore.x2.xtail) - @n.xdut.xtia.xcore.x2.xm3a.nsg13_lv_nmos[vdss]
let cross_b = v(outn) - v(xdut.xtia.xcore.x2.xtail) - @n.xdut.xtia.xcore.x2.xm3b.nsg13_lv_nmos[vdss]
let vod = v(outp) - v(outn)
wrdata swing.txt input_a input_b cascode_a cascode_b cross_a cross_b vod
.endc
.end
