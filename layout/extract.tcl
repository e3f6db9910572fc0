# punkel_gm's merged extraction, from the flattened GDS in the current folder
crashbackups stop
drc off
gds read punkel_gm_flat.gds
load punkel_gm
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
extract no resistance
extract do aliases
extract all
ext2spice -o punkel_gm_flat.spice
quit -noprompt
