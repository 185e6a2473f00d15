* Adavir tran: 1 MHz tone through the whole circuit
.include include/adavir_tia.sp
.include include/fixture.sp

* 0.2 Vppd at the nominal transimpedance of each range
.param mid=0
.param zt_nominal={wide > 0.5 ? 2000 : (mid > 0.5 ? 4000 : 8000)}
.param amplitude={0.1/zt_nominal}

.include include/supply.sp

xdut vdd 0 iref wide mid inp inn outp outn adavir_tia
.include include/fixture_instances.sp

vsense inn source 0
isig source inp dc 0 sin(0 {amplitude} 1meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 6u 0 10n
let vod = v(outp) - v(outn)
let iin = i(vsense)
wrdata tran.txt vod iin
.endc
.end
