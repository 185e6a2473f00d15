* Adavir loop: differential loop gain by Tian's method at the OTA gates
.include include/tia_core.sp
.include include/fixture.sp
.include include/tian.sp

.include include/supply.sp
.include include/sheets.sp

xdut vdd 0 iref wide mid inp inn gp gn outp outn tapn tapp tapp tapn cmo cmo tia_core
xdiff inp inn gp gn tian_diff vinj={diff_v} iinj={diff_i}
.include include/fixture_instances.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Each probe source is switched with alter, so the circuit is parsed once and every ac run
* starts from the same netlist and mismatch sample.

alter v.xdiff.vinject_p acmag=1
alter v.xdiff.vinject_n acmag=-1
ac dec 20 300k 30meg
wrdata tian_diff_v.txt v(xdiff.ap) v(xdiff.bp) i(v.xdiff.vdrive_p) i(v.xdiff.vdriven_p) v(xdiff.an) v(xdiff.bn) i(v.xdiff.vdrive_n) i(v.xdiff.vdriven_n)

alter v.xdiff.vinject_p acmag=0
alter v.xdiff.vinject_n acmag=0
alter i.xdiff.iinject_p acmag=1
alter i.xdiff.iinject_n acmag=-1
ac dec 20 300k 30meg
wrdata tian_diff_i.txt v(xdiff.ap) v(xdiff.bp) i(v.xdiff.vdrive_p) i(v.xdiff.vdriven_p) v(xdiff.an) v(xdiff.bn) i(v.xdiff.vdrive_n) i(v.xdiff.vdriven_n)
.endc
.end
