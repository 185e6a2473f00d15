* Adavir noise: input-referred differential current noise
.include include/adavir_tia.sp
.include include/fixture.sp

.param mid=0
vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vwide drive 0 {wide*vdd}
rwide drive wide 1k noisy=0
vmid mdrive 0 {mid*vdd}
rmid mdrive mid 1k noisy=0

xdut vdd 0 iref wide mid inp inn outp outn adavir_tia
* source and load resistors are noiseless, the figure is the TIA's own
xmixer inp inn mixer noisy=0
xloads outp outn loads noisy=0
xref supply iref reference noisy=0

isig inn inp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) isig dec 20 100k 100meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
