* Feedback bank with a known answer: Rf 2 kOhm, Cf 3 pF behind 40 Ohm, 0.5 pF at the summing node, 0.2 pF at the output
.subckt fbbank sum out wide mid vdd vss
rf sum out 2k
rs sum branch 40
cf branch out 3p
csum sum vss 0.5p
cout out vss 0.2p
.ends fbbank
