* linear stand-in for adavir_tia, included by bench supply in place of the product top

* signoff sets these on a real run
.param vdd=1.2 wide=1

* Both outputs follow a 100 kHz pole of the supply with unequal slopes, so that the
* common-mode and differential responses differ in size.
.subckt adavir_tia vdd vss iref wide mid inp inn outp outn
rpole vdd pole 1k
cpole pole vss 1.6n
boutp outp vss v = 0.6*v(pole, vss) - 0.05
boutn outn vss v = 0.5*v(pole, vss) + 0.05
binp inp vss v = 0.25*v(vdd, vss) + 0.2
binn inn vss v = 0.2*v(vdd, vss) + 0.2
rref iref vss 10k
rwide wide vss 1meg
rmid mid vss 1meg
.ends adavir_tia
