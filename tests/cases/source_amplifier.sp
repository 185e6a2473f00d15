* finite-gain inverting amplifier a side behind the bench's mixer model, run as bench source runs
.include ../../benches/include/fixture.sp
.include ../../benches/include/tian.sp

.param mixer_ohm=250 signal=1

xmixer inp inn mixer ohm={mixer_ohm}
xdiff inp inn gp gn tian_diff vinj={diff_v} iinj={diff_i}
eampp outp 0 gp 0 -60
eampn outn 0 gn 0 -60
rfp inp outp 4k
rfn inn outn 4k
isig inn inp dc 0 ac {signal}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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
