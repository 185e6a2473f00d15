* Adavir startup: supply ramp with a differential kick, no input
.include include/adavir_tia.sp
.include include/fixture.sp
.include include/sheets.sp

* The supply, the reference and the range pins ramp together in 1 us.
.param mid=0
vdd vdd 0 pwl(0 0 1u {vdd})
vsupply supply 0 pwl(0 0 1u {vdd})
vwide drive 0 pwl(0 0 1u {wide*vdd})
rwide drive wide 1k
vmid mdrive 0 pwl(0 0 1u {mid*vdd})
rmid mdrive mid 1k

xdut vdd 0 iref wide mid inp inn outp outn adavir_tia
.include include/fixture_instances.sp

* 10 uA differential kick during the ramp, so a bistable circuit leaves the symmetric point
ikick inn inp dc 0 pwl(0 0 0.3u 0 0.301u 10u 0.9u 10u 0.901u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 4.2u 0 20n
let outp = v(outp)
let outn = v(outn)
let vcm = v(xdut.xtia.vcm)
wrdata startup.txt outp outn vcm
.endc
.end
