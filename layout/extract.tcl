crashbackups stop
drc off
set cell $env(CELL)
gds read build/layout/$cell.gds
load $cell

# Diffusion shared between the generator's device cells is only split
# between fingers in a flat cell.
flatten ${cell}_flat
load ${cell}_flat
select top cell
expand

# CAPACITANCE-ONLY EXTRACTION
file mkdir build/extracted/magic_$cell
cd build/extracted/magic_$cell
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o ../${cell}_magic.spice
quit -noprompt
