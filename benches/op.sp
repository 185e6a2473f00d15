* Adavir op: headroom of the tails and the loads, stack levels and the replica's targets
.include include/adavir_tia.sp
.include include/fixture.sp

.include include/supply.sp
.include include/sheets.sp

xdut vdd 0 iref wide mid inp inn outp outn adavir_tia
.include include/fixture_instances.sp

.control
set num_threads=1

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

* tails: drain voltage less the saturation voltage
let ota_tail_mv = 1000*(v(xdut.xtia.tail) - @n.xdut.xtia.xcore.x1.xm0.nsg13_lv_nmos[vdss])
let xc_tail_mv = 1000*(v(xdut.xtia.xcore.x2.xtail) - @n.xdut.xtia.xcore.x2.xm4a.nsg13_lv_nmos[vdss])
let cmfb_tail_mv = 1000*(v(xdut.xtia.xcore.x3.ctail) - @n.xdut.xtia.xcore.x3.xm6.nsg13_lv_nmos[vdss])
let tail_margin_mv = min(ota_tail_mv, min(xc_tail_mv, cmfb_tail_mv))

* loads: the output's positive peak at 0.5 Vppd takes 125 mV of their VSD
let fixed_load_mv = 1000*(v(vdd) - max(v(outp), v(outn)) - 0.125 - @n.xdut.xtia.xcore.x1.xmfa.nsg13_lv_pmos[vdss])
let cmfb_load_mv = 1000*(v(vdd) - max(v(outp), v(outn)) - 0.125 - @n.xdut.xtia.xcore.x1.xmca.nsg13_lv_pmos[vdss])
let load_margin_mv = min(fixed_load_mv, cmfb_load_mv)
print ota_tail_mv xc_tail_mv cmfb_tail_mv tail_margin_mv
print fixed_load_mv cmfb_load_mv load_margin_mv

* input device and cascode at rest; the swing rows read them over the hd3 tone
let input_mv = 1000*(v(xdut.xtia.xcore.x1.cp) - v(xdut.xtia.tail) - @n.xdut.xtia.xcore.x1.xm1a.nsg13_lv_nmos[vdss])
let cascode_mv = 1000*(v(outp) - v(xdut.xtia.xcore.x1.cp) - @n.xdut.xtia.xcore.x1.xm2a.nsg13_lv_nmos[vdss])
print input_mv cascode_mv

* levels and the replica's targets
let output_cm_mv = 500*(v(outp) + v(outn))
let input_cm_mv = 500*(v(inp) + v(inn))
let vcm_mv = 1000*v(xdut.xtia.vcm)
let vcas_mv = 1000*v(xdut.xtia.vcas)
let tail_mv = 1000*v(xdut.xtia.tail)
let tail_target_mv = 1000*v(xdut.xtia.xbias.tr)
let drain_target_mv = 1000*v(xdut.xtia.xbias.xr)
let drain_mv = 1000*v(xdut.xtia.xcore.x1.cp)
let sink_ua = 1e6*(@n.xdut.xtia.xbias.xmsa.nsg13_lv_nmos[ids] + @n.xdut.xtia.xbias.xmsc.nsg13_lv_nmos[ids])
let ptat_ua = 1e6*abs(@n.xdut.xtia.xbias.xmpt.nsg13_lv_pmos[ids])
print output_cm_mv input_cm_mv vcm_mv vcas_mv tail_mv tail_target_mv drain_mv drain_target_mv sink_ua ptat_ua
.endc
.end
