* Adavir outcap: differential admittance of the output nodes with the main loop open
.include ../build/xschem/ota_core.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/fbbank.spice
.include ../spice/tia_core.spice
.include include/fixture.sp

.include include/supply.sp
.include include/sheets.sp

* cross-coupled and common-mode loops closed, as in the product
xdut vdd 0 iref wide mid inp inn gp gn outp outn tapn tapp tapp tapn cmo cmo tia_core
.include include/fixture_instances.sp

* main loop open: gates keep their DC point through 1 GH and are AC-grounded by 1 F
lholdp inp gp 1g
lholdn inn gn 1g
choldp gp 0 1
choldn gn 0 1

* 1 A differential into the outputs; the summing nodes keep the bank, the mixer and its 20 pF
iout outn outp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 200meg
let zod = v(outp) - v(outn)
wrdata outcap.txt zod
.endc
.end
