* Range-switched output current with a known answer: each output gives 50 uA more in the narrow
* range than in the wide one and 20 uA more than in the mid one, on top of a fixed 1 mS load
.subckt ota_core vdd vss gp gn outp outn nb pb vcm cmc cmo xgp xgn tapp tapn wide mid vcas tail np
gloadp outp vss outp vss 1m
gloadn outn vss outn vss 1m
btailp outp vss i='(50u * v(wide) + 20u * v(mid) * (1 - v(wide) / 1.2)) / 1.2'
btailn outn vss i='(50u * v(wide) + 20u * v(mid) * (1 - v(wide) / 1.2)) / 1.2'
rtap tapp tapn 1meg
rxgp xgp vss 1meg
rxgn xgn vss 1meg
rcmc cmc vss 1meg
rcmo cmo vss 1meg
.ends ota_core

.subckt bias vdd vss iref nb pb vcm wide mid sinkp sinkn vcas tail np
riref iref vss 14k
rnb nb vss 10k
rpb pb vss 10k
rvcm vcm vss 10k
rvcas vcas vss 10k
rnp np vss 10k
rtail tail vss 10k
.ends bias
