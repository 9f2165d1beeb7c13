crashbackups stop
drc off
gds read build/layout/integrator.gds
load integrator

# Diffusion shared between the generator's device cells is only split
# between fingers in a flat cell.
flatten integrator_flat
load integrator_flat
select top cell
expand

# CAPACITANCE-ONLY EXTRACTION
file mkdir build/extracted/magic
cd build/extracted/magic
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o ../integrator_magic.spice
quit -noprompt
