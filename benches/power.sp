* Adavir power: supply power from a transient
.include include/adavir_tia.sp
.include include/fixture.sp

.include include/supply.sp

xdut vdd 0 iref wide mid inp inn outp outn adavir_tia
.include include/fixture_instances.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 5u 0 10n
wrdata power.txt v(vdd) i(vdd)
.endc
.end
