* Adavir baseband TIA, product top level

* The cross-coupled gates take the tap on the opposite side of the sense string.
.subckt adavir_tia vdd vss iref wide mid inp inn outp outn
xtia vdd vss iref wide mid inp inn inp inn outp outn tapn tapp tapp tapn cmo cmo tia_core
.ends adavir_tia
