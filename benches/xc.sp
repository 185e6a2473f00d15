* Adavir xc: cancellation ratio of the cross-coupled pair by Tian's method
.include ../build/xschem/ota_core.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/fbbank.spice
.include ../spice/tia_core.spice
.include include/fixture.sp
.include include/tian.sp

.include include/supply.sp
.include include/sheets.sp

xdut vdd 0 iref wide mid inp inn gp gn outp outn xgp xgn tapp tapn cmo cmo tia_core
xdiff tapn tapp xgp xgn tian_diff vinj={diff_v} iinj={diff_i}
.include include/fixture_instances.sp

* main loop open: gates keep their DC point through 1 GH and are AC-grounded by 1 F
lholdp inp gp 1g
lholdn inn gn 1g
choldp gp 0 1
choldn gn 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam diff_v=1
reset
ac dec 20 100k 100meg
wrdata tian_diff_v.txt v(xdiff.ap) v(xdiff.bp) i(v.xdiff.vdrive_p) i(v.xdiff.vdriven_p) v(xdiff.an) v(xdiff.bn) i(v.xdiff.vdrive_n) i(v.xdiff.vdriven_n)

alterparam diff_v=0
alterparam diff_i=1
reset
ac dec 20 100k 100meg
wrdata tian_diff_i.txt v(xdiff.ap) v(xdiff.bp) i(v.xdiff.vdrive_p) i(v.xdiff.vdriven_p) v(xdiff.an) v(xdiff.bn) i(v.xdiff.vdrive_n) i(v.xdiff.vdriven_n)
.endc
.end
