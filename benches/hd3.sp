* Adavir hd3: third harmonic of a 5 MHz tone at 0.5 Vppd output
.include include/adavir_tia.sp
.include include/fixture.sp

.param amplitude=1u
.param output_peak=0.25
.csparam output_peak={output_peak}

.include include/supply.sp

xdut vdd 0 iref wide inp inn outp outn adavir_tia
.include include/fixture_instances.sp

isig inn inp dc 0 ac 1 sin(0 {amplitude} 5meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drive for exactly output_peak, V peak differential, at this corner
ac lin 1 5meg 5meg
let gain = mag(v(outp) - v(outn))
let drive = output_peak / gain
alterparam amplitude = $&drive
reset

tran 0.5n 2u 0 0.5n
let vod = v(outp) - v(outn)
wrdata hd3.txt vod
.endc
.end
