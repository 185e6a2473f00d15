* Negative Miller stage with a known answer: gain 3 behind 1 kOhm and 0.1 pF, Cn 0.5 pF, 0.2 pF at each gate
* The aux outputs follow the differential half swing alone, as a degenerated pair's do.
* Each output sees 0.2 - 2 x 0.5 = -0.8 pF differential and 0.2 + 0.5 = 0.7 pF common mode below the aux pole.
.subckt negcap vdd vss outp outn nb pb
cgp outp vss 0.2p
cgn outn vss 0.2p
byp yp vss i='3m * (v(outp) - v(outn)) / 2'
ryp yp vss 1k
cyp yp vss 0.1p
byn yn vss i='-3m * (v(outp) - v(outn)) / 2'
ryn yn vss 1k
cyn yn vss 0.1p
cnp outn yp 0.5p
cnn outp yn 0.5p
rnb nb vss 1meg
rpb pb vss 1meg
.ends negcap
