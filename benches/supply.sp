* Adavir supply: common modes at the operating point and the outputs' response to the supply
.include include/adavir_tia.sp
.include include/fixture.sp

* SUPPLY
* The TIA's own supply carries the ac term, and the reference keeps its quiet node.
vdd vdd 0 dc {vdd} ac 1
vsupply supply 0 {vdd}
vwide drive 0 {wide*vdd}
rwide drive wide 1k
.param mid=0
vmid mdrive 0 {mid*vdd}
rmid mdrive mid 1k

xdut vdd 0 iref wide mid inp inn outp outn adavir_tia
.include include/fixture_instances.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* Disable the transient fallback, which ngspice takes silently when the
* operating point fails, and stop the run on a failure instead.
optran 1 1 1 0 0 0
op
let converged = 0
if length(v(outp)) > 0
  let converged = 1
end
if converged = 0
  echo "Error: the operating point did not converge"
  quit 1
end

* An op plot takes its first vector as the scale, so name one.
let point = 0
setscale point
let output_cm = (v(outp) + v(outn))/2
let input_cm = (v(inp) + v(inn))/2
wrdata supply_op.txt output_cm input_cm

* RESPONSE TO 1 V ON THE SUPPLY
ac dec 20 100 100meg
let cm_gain = (v(outp) + v(outn))/2
let dm_gain = v(outp) - v(outn)
wrdata supply_ac.txt cm_gain dm_gain
.endc
.end
