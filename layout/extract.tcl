# Flat C-only extraction of ota_core for simulation. Every finger comes out as its own device,
# which layout/merge_fingers.py joins again.
crashbackups stop
drc off
gds readonly true
gds read build/layout/ota_core_flat.gds
load ota_core
select top cell
expand
cd build/layout
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o ota_core.fingers.spice
quit -noprompt
