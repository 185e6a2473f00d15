* Loop-break level and the drawn core
.include ../../build/xschem/ota_core.spice
.include ../../spice/tia_core.spice
