* Adavir TIA core with every loop-break pair as a port pair

* Break pairs: gp/gn against inp/inn (main loop), xgp/xgn against tapn/tapp
* (cross-coupled pair), cmc against cmo (common-mode loop).
.subckt tia_core vdd vss iref wide mid inp inn gp gn outp outn xgp xgn tapp tapn cmo cmc
xcore vdd vss gp gn outp outn nb pb vcm cmc cmo xgp xgn tapp tapn wide mid vcas tail np ota_core
xbias vdd vss iref nb pb vcm wide mid inp inn vcas tail np bias
xbankp inp outp wide mid vdd vss fbbank
xbankn inn outn wide mid vdd vss fbbank
.ends tia_core
