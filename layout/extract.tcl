# Flat C-only extraction of the cell named by CELL for simulation. Every finger comes out as its
# own device, which layout/merge_fingers.py joins again.
set cell $env(CELL)
crashbackups stop
drc off
gds readonly true
gds read build/layout/${cell}_flat.gds
load $cell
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
ext2spice -o $cell.fingers.spice
quit -noprompt
