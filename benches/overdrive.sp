* Adavir overdrive: 1 us differential pulse at four times full scale
.include include/adavir_tia.sp
.include include/fixture.sp

* Full scale gives 0.5 Vppd at the nominal transimpedance of the range.
.param mid=0
.param zt_nominal={wide > 0.5 ? 2000 : (mid > 0.5 ? 4000 : 8000)}
.param overdrive={4*0.25/zt_nominal}

.include include/supply.sp

xdut vdd 0 iref wide mid inp inn outp outn adavir_tia
.include include/fixture_instances.sp

* 5 ns edges, 1 us between the half-height points
vsense inn source 0
ipulse source inp dc 0 pwl(0 0 1u 0 1.005u {overdrive} 2u {overdrive} 2.005u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4n 4.6u 0 4n
let outp = v(outp)
let outn = v(outn)
let iin = i(vsense)
wrdata overdrive.txt outp outn iin
.endc
.end
