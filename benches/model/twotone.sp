* Adavir model: two tones around 5 MHz, each at half of 0.25 V peak differential output
.include @HEADER@
@INCLUDES@
.include @ROOT@/benches/include/fixture.sp

.param wide=@WIDE@ mid=@MID@ low=1u high=1u

vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vwide drive 0 {wide*vdd}
rwide drive wide 1k
vmid mdrive 0 {mid*vdd}
rmid mdrive mid 1k

@DUT@ vdd 0 iref wide mid inp inn outp outn @SUBCIRCUIT@
xmixer inp inn mixer
xloads outp outn loads
xref supply iref reference

ilow inn inp dc 0 ac 1 sin(0 {low} @LOW@)
ihigh inn inp dc 0 sin(0 {high} @HIGH@)

.control
@LOAD@
set num_threads=1
set wr_singlescale
set wr_vecnames

* each tone set from the small-signal gain at its own frequency, taken before the reset
ac lin 1 @LOW@ @LOW@
let drive_low = @PEAK@ / mag(v(outp) - v(outn))
alterparam low = $&drive_low
ac lin 1 @HIGH@ @HIGH@
let drive_high = @PEAK@ / mag(v(outp) - v(outn))
alterparam high = $&drive_high
reset

tran 0.5n @STOP@ 0 0.5n
let vod = v(outp) - v(outn)
wrdata twotone.txt vod
.endc
.end
