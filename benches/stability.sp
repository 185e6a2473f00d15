* Adavir stability: differential and common-mode loops by Tian's method
.include include/tia_core.sp
.include include/fixture.sp
.include include/tian.sp

.include include/supply.sp

* differential break at the OTA gates, common-mode break between cmo and the load gates
xdut vdd 0 iref wide mid inp inn gp gn outp outn tapn tapp tapp tapn cmo cmc tia_core
xdiff inp inn gp gn tian_diff vinj={diff_v} iinj={diff_i}
xsingle cmo cmc tian_single vinj={single_v} iinj={single_i}
.include include/fixture_instances.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Each probe source is switched with alter, so the circuit is parsed once and every ac run
* starts from the same netlist and mismatch sample.

alter v.xdiff.vinject_p acmag=1
alter v.xdiff.vinject_n acmag=-1
ac dec 20 10k 10g
wrdata tian_diff_v.txt v(xdiff.ap) v(xdiff.bp) i(v.xdiff.vdrive_p) i(v.xdiff.vdriven_p) v(xdiff.an) v(xdiff.bn) i(v.xdiff.vdrive_n) i(v.xdiff.vdriven_n)

alter v.xdiff.vinject_p acmag=0
alter v.xdiff.vinject_n acmag=0
alter i.xdiff.iinject_p acmag=1
alter i.xdiff.iinject_n acmag=-1
ac dec 20 10k 10g
wrdata tian_diff_i.txt v(xdiff.ap) v(xdiff.bp) i(v.xdiff.vdrive_p) i(v.xdiff.vdriven_p) v(xdiff.an) v(xdiff.bn) i(v.xdiff.vdrive_n) i(v.xdiff.vdriven_n)

alter i.xdiff.iinject_p acmag=0
alter i.xdiff.iinject_n acmag=0
alter v.xsingle.vinject acmag=1
ac dec 20 10k 10g
wrdata tian_single_v.txt v(xsingle.a) v(xsingle.b) i(v.xsingle.vdrive) i(v.xsingle.vdriven)

alter v.xsingle.vinject acmag=0
alter i.xsingle.iinject acmag=1
ac dec 20 10k 10g
wrdata tian_single_i.txt v(xsingle.a) v(xsingle.b) i(v.xsingle.vdrive) i(v.xsingle.vdriven)
.endc
.end
