* Supply, reference supply and range pins, all static
* mid is tied low unless a row sets it, as a user who keeps the two ranges of the specification does.
.param mid=0
vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vwide drive 0 {wide*vdd}
rwide drive wide 1k
vmid mdrive 0 {mid*vdd}
rmid mdrive mid 1k
