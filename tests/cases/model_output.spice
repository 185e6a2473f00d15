* Output side with a known answer: 1 mS a side and a differential cubic of 1e-4 A/V^3
.subckt ota_core vdd vss gp gn outp outn nb pb vcm cmc cmo xgp xgn tapp tapn wide mid vcas tail np
gloadp outp vss outp vss 1m
gloadn outn vss outn vss 1m
bcubic outp outn i='1e-4 * (v(outp) - v(outn)) * (v(outp) - v(outn)) * (v(outp) - v(outn))'
rtopp outp tapp 3k
rbotp tapp vss 1k
rtopn outn tapn 3k
rbotn tapn vss 1k
rxgp xgp vss 1meg
rxgn xgn vss 1meg
rcm cmo vss 10k
.ends ota_core

* Bias cell stand-in: every output holds a DC path
.subckt bias vdd vss iref nb pb vcm wide mid sinkp sinkn vcas tail np
riref iref vss 14k
rnb nb vss 10k
rpb pb vss 10k
rvcm vcm vss 10k
rvcas vcas vss 10k
rnp np vss 10k
rtail tail vss 10k
.ends bias
