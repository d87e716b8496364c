# Magic batch script: extracts the drawn core (devices, with the junction areas shared
# out among the fingers, and wiring capacitance) into build/layout/vco_core.ext.spice.
crashbackups stop
drc off
set out [file join [pwd] build layout]
cd $out
gds read vco_core.gds
load vco_core
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -d -o vco_core.ext.spice
quit -noprompt
