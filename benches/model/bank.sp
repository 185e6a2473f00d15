* Adavir model: feedback bank alone between a held summing node and the output
.include @HEADER@
.include @NETLIST@

.param wide=@WIDE@ mid=@MID@ asum=0 aout=0

vdd vdd 0 {vdd}
vwide drive 0 {wide*vdd}
rwide drive wide 1k
vmid mdrive 0 {mid*vdd}
rmid mdrive mid 1k

xbank sum out wide mid vdd 0 fbbank
vsum sum 0 dc @SUM@ ac {asum}
vout out 0 dc @OUT@ ac {aout}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SUMMING NODE DRIVEN
alterparam asum=1
reset
ac dec 20 100k 1g
wrdata bank_sum.txt i(vsum) i(vout)

* OUTPUT DRIVEN
alterparam asum=0
alterparam aout=1
reset
ac dec 20 100k 1g
wrdata bank_out.txt i(vsum) i(vout)
.endc
.end
