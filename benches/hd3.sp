* Adavir hd3: third harmonic of a tone at 0.5 Vppd output, 5 MHz wide and 2.5 MHz mid
.include include/adavir_tia.sp
.include include/fixture.sp

.param amplitude=1u
.param output_peak=0.25
.csparam output_peak={output_peak}

* the same share of each range's pole
.param mid=0
.param tone={wide > 0.5 ? 5meg : (mid > 0.5 ? 2.5meg : 1.25meg)}
.csparam tone={tone}

.include include/supply.sp

xdut vdd 0 iref wide mid inp inn outp outn adavir_tia
.include include/fixture_instances.sp

isig inn inp dc 0 ac 1 sin(0 {amplitude} {tone})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drive for exactly output_peak, V peak differential, at this corner
let spot = tone
ac lin 1 $&spot $&spot
let gain = mag(v(outp) - v(outn))
let drive = output_peak / gain
alterparam amplitude = $&drive
reset

* ten periods at 400 steps a period, 0.5 ns in the wide range
let stop = 10 / tone
let step = 1 / (400 * tone)
tran $&step $&stop 0 $&step
let vod = v(outp) - v(outn)
wrdata hd3.txt vod
.endc
.end
