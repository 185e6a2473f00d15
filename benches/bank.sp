* Adavir bank: leg resistance and RC pole of one feedback bank, summing node held
.include ../build/xschem/fbbank.spice

.param wide=1 mid=0
.param sum_dc=0.5 out_dc=0.65
vdd vdd 0 {vdd}
vwide drive 0 {wide*vdd}
rwide drive wide 1k
vmid mdrive 0 {mid*vdd}
rmid mdrive mid 1k

xdut sum out wide mid vdd 0 fbbank
vsum sum 0 dc {sum_dc}
vout out 0 dc {out_dc} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 1g
let admittance = i(vsum)
wrdata bank_ac.txt admittance
.endc
.end
