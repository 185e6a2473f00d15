* Bias cell alone: vcm, the wide range sink current and the supply current at the operating point
.include ../build/xschem/bias.spice

* SUPPLY AND REFERENCE
* The reference comes from a node of its own, so the supply current is the cell's branches alone.
.param wide=1 mid=0
vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
iref supply iref dc 50u
vwide wide 0 {wide*vdd}
vmid mid 0 {mid*vdd}

* CORE
* The sinks set the summing nodes through the feedback resistors from outputs that the CMFB holds
* at vcm, and the OTA tail sits one input VGS below them. The tail follows the summing nodes,
* because a held tail leaves the error loop of the sinks open, where the sink current moves by
* about 20 uA for each mV on tail.
.param rf=1.08k vgs=0.304           $ wide range feedback resistance a side, input pair VGS at typical
ecopy out 0 vcm 0 1
rfp out sump {rf}
rfn out sumn {rf}
vsenp sump sinkp 0
vsenn sumn sinkn 0
btail tail 0 v = 0.5*(v(sinkp) + v(sinkn)) - {vgs}

* The CMFB reference copies the np branch out of vcm (M8C of ota_core), which pulls vcm down by
* about 85 mV at typical, so the bench keeps that device.
xsink vcm np 0 0 sg13_lv_nmos w=2.1u l=1u ng=1 m=1

xdut vdd 0 iref nb pb vcm wide mid sinkp sinkn vcas tail np bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Disable the transient fallback, which ngspice takes silently when the
* operating point fails, and stop the run on a failure instead.
optran 1 1 1 0 0 0
op
let converged = 0
if length(v(vcm)) > 0
  let converged = 1
end
if converged = 0
  echo "Error: the operating point did not converge"
  quit 1
end

* An op plot takes its first vector as the scale, so name one.
let point = 0
setscale point
let vcm_level = v(vcm)
let sinkp_current = i(vsenp)
let sinkn_current = i(vsenn)
let supply_current = -i(vdd)
wrdata biascell_op.txt vcm_level sinkp_current sinkn_current supply_current
.endc
.end
