# Flat extraction of the drawn pump for simulation (make draw)

crashbackups stop
drc off
cd build/layout
gds read charge_pump.gds
load charge_pump
select top cell
expand
flatten charge_pump_flat
load charge_pump_flat
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o charge_pump_flat.spice
quit -noprompt
