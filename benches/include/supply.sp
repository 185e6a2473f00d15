* Supply, reference supply and range pin, all static
vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vwide drive 0 {wide*vdd}
rwide drive wide 1k
