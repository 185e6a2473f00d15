* Product top and its levels
.include tia_core.sp
.include ../../spice/adavir_tia.spice
