* Bench conditions shared by every deck

* MIXER MODEL
* 250 Ohm a side to a common node that floats (differential 500 Ohm, common mode open).
.subckt mixer inp inn noisy=1 ohm=250
rmixp inp common {ohm} noisy={noisy}
rmixn inn common {ohm} noisy={noisy}
cmixp inp 0 20p
cmixn inn 0 20p
.ends mixer

* OUTPUT LOADS
.subckt loads outp outn noisy=1
rloadp outp 0 20k noisy={noisy}
rloadn outn 0 20k noisy={noisy}
cloadp outp 0 1p
cloadn outn 0 1p
.ends loads

* REFERENCE CURRENT
* Fed from its own supply node, so the TIA's power excludes it.
.subckt reference supply iref noisy=1
iref supply iref dc 50u
rref supply iref 1meg noisy={noisy}
.ends reference
