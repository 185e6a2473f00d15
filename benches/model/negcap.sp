* Adavir model: negative Miller capacitance stage alone, outputs driven
.include @HEADER@
.include @NETLIST@
@NEGCAP@

.param aop=0 aon=0

vdd vdd 0 {vdd}

* Outputs and bias sit at the operating point of the OTA deck.
xneg @PORTS@ negcap
vnb nb 0 @NB@
vpb pb 0 @PB@
vop outp 0 dc @OUTP@ ac {aop}
von outn 0 dc @OUTN@ ac {aon}

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames

* OPERATING POINT
optran 1 1 1 0 0 0
op
if length(i(vop)) = 0
  echo "Error: the operating point did not converge"
  quit 1
end

* OUTPUTS APART
alterparam aop=0.5
alterparam aon=-0.5
reset
ac dec 20 100k 1g
wrdata negcap_differential.txt i(vop) i(von)

* OUTPUTS TOGETHER
alterparam aon=0.5
reset
ac dec 20 100k 1g
wrdata negcap_common.txt i(vop) i(von)
.endc
.end
