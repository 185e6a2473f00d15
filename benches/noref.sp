* Adavir noref: reference current open, then restored by its source
.include include/adavir_tia.sp
.include include/fixture.sp

.include include/supply.sp

xdut vdd 0 iref wide mid inp inn outp outn adavir_tia
xmixer inp inn mixer
xloads outp outn loads

* REFERENCE
* While open the pin is held only by 1 GOhm to vss. The fixture's reference (50 uA with its
* 1 MOhm) is then scaled from nothing to full by a 0.5 us ramp of the bench source.
venable enable 0 pwl(0 0 2u 0 2.5u 1)
bref supply feed i = v(enable) * (50u + (v(supply) - v(feed)) / 1meg)
vsense feed iref 0
rhold iref 0 1g

* 10 uA differential kick during the ramp, so a bistable circuit leaves the symmetric point
ikick inn inp dc 0 pwl(0 0 2u 0 2.001u 10u 2.5u 10u 2.501u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4n 5.5u 0 4n
let outp = v(outp)
let outn = v(outn)
let supply = -i(vdd)
let reference = i(vsense)
wrdata noref.txt outp outn supply reference
.endc
.end
