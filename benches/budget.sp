* Adavir budget: conductances at one output node and the cancellation ratio rebuilt from them
.include include/adavir_tia.sp
.include include/fixture.sp

.include include/supply.sp

xdut vdd 0 iref wide mid inp inn outp outn adavir_tia
.include include/fixture_instances.sp

isig inn inp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Disable the transient fallback, which ngspice takes silently when the
* operating point fails.
optran 1 1 1 0 0 0
ac lin 1 1meg 1meg

* tap ratio, differential
let tap = (v(xdut.tapp) - v(xdut.tapn)) / (v(outp) - v(outn))

* devices at the operating point of the ac run, S
let gm_input = @n.xdut.xtia.xcore.x1.xm1a.nsg13_lv_nmos[gm]
let gds_input = @n.xdut.xtia.xcore.x1.xm1a.nsg13_lv_nmos[gds]
let gm_cascode = @n.xdut.xtia.xcore.x1.xm2a.nsg13_lv_nmos[gm]
let gmb_cascode = @n.xdut.xtia.xcore.x1.xm2a.nsg13_lv_nmos[gmb]
let gds_cascode = @n.xdut.xtia.xcore.x1.xm2a.nsg13_lv_nmos[gds]
let gds_fixed_load = @n.xdut.xtia.xcore.x1.xmfa.nsg13_lv_pmos[gds]
let gds_cmfb_load = @n.xdut.xtia.xcore.x1.xmca.nsg13_lv_pmos[gds]
let gm_cross = @n.xdut.xtia.xcore.x2.xm3a.nsg13_lv_nmos[gm]
let gds_cross = @n.xdut.xtia.xcore.x2.xm3a.nsg13_lv_nmos[gds]
let gds_input_tail = @n.xdut.xtia.xcore.x1.xm0.nsg13_lv_nmos[gds]
let gds_cross_tail = @n.xdut.xtia.xcore.x2.xm4a.nsg13_lv_nmos[gds]

* Resistors at the corner and their bias, Ohm. r_dc of the kit's resistor model equals
* the small-signal resistance that an ac run sees, and r_ac does not (it drops the heads).
* the outer leg of the sense string is one rppd, the inner one rsil and rppd in series
let sense_outer = @n.xdut.xtia.xcore.x3.xr1a.nr1[r_dc]
let sense_inner = @n.xdut.xtia.xcore.x3.xr2a.nr1[r_dc] + @n.xdut.xtia.xcore.x3.xr5a.nr1[r_dc]
let feedback_a = @n.xdut.xtia.xbankp.xra.nr1[r_dc]
let feedback_b = @n.xdut.xtia.xbankp.xrb.nr1[r_dc]
let switch_n = @n.xdut.xtia.xbankp.xm1.nsg13_lv_nmos[gds]
let switch_p = @n.xdut.xtia.xbankp.xm2.nsg13_lv_pmos[gds]
let mixer = @r.xmixer.rmixp[resistance]
let load = @r.xloads.rloadp[resistance]

wrdata budget.txt tap gm_input gds_input gm_cascode gmb_cascode gds_cascode gds_fixed_load gds_cmfb_load gm_cross gds_cross gds_input_tail gds_cross_tail sense_outer sense_inner feedback_a feedback_b switch_n switch_p mixer load
.endc
.end
