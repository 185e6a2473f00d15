* Adavir ac: differential transimpedance and its -3 dB bandwidth
.include include/adavir_tia.sp
.include include/fixture.sp

.include include/supply.sp

xdut vdd 0 iref wide mid inp inn outp outn adavir_tia
.include include/fixture_instances.sp

* 1 A differential into the summing nodes, so vod reads in Ohm
isig inn inp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 10k 1g
let zt = v(outp) - v(outn)
wrdata ac.txt zt
.endc
.end
