* Adavir source: transimpedance against the mixer's resistance, and loop gain at 250 Ohm
.include include/tia_core.sp
.include include/fixture.sp
.include include/tian.sp

.param mixer_ohm=250 signal=1

.include include/supply.sp

* The probe at the OTA gates stays in every run, transparent while its injections are zero.
xdut vdd 0 iref wide mid inp inn gp gn outp outn tapn tapp tapp tapn cmo cmo tia_core
xdiff inp inn gp gn tian_diff vinj={diff_v} iinj={diff_i}
xmixer inp inn mixer ohm={mixer_ohm}
xloads outp outn loads
xref supply iref reference

* 1 A differential into the summing nodes, so vod reads in Ohm
isig inn inp dc 0 ac {signal}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRANSIMPEDANCE
ac dec 20 100k 10meg
let zt = v(outp) - v(outn)
wrdata zt_250.txt zt

alterparam mixer_ohm=200
reset
ac dec 20 100k 10meg
let zt = v(outp) - v(outn)
wrdata zt_200.txt zt

alterparam mixer_ohm=300
reset
ac dec 20 100k 10meg
let zt = v(outp) - v(outn)
wrdata zt_300.txt zt

* LOOP GAIN AT 250 OHM
alterparam mixer_ohm=250
alterparam signal=0
alterparam diff_v=1
reset
ac dec 20 100k 10meg
wrdata tian_diff_v.txt v(xdiff.ap) v(xdiff.bp) i(v.xdiff.vdrive_p) i(v.xdiff.vdriven_p) v(xdiff.an) v(xdiff.bn) i(v.xdiff.vdrive_n) i(v.xdiff.vdriven_n)

alterparam diff_v=0
alterparam diff_i=1
reset
ac dec 20 100k 10meg
wrdata tian_diff_i.txt v(xdiff.ap) v(xdiff.bp) i(v.xdiff.vdrive_p) i(v.xdiff.vdriven_p) v(xdiff.an) v(xdiff.bn) i(v.xdiff.vdrive_n) i(v.xdiff.vdriven_n)
.endc
.end
