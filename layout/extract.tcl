# Flat extraction of the drawn core, folded into devices by layout/merge_fingers.py.

# Extract from the flattened GDS: extracted cell by cell, the generator
# subcells report the whole tank net's diffusion on the pair's drains.
drc off
crashbackups stop
gds read osc_core.gds
load osc_core
cellname rename osc_core osc_core_tree
flatten osc_core
load osc_core
select top cell

# ports in the schematic's pin order
set index 1
foreach name {vdd vss tp tn vtail en b0 b1 b2 t1 t2 t3 t4 t5 t6 t7} {
    findlabel $name
    port make $index
    incr index
}
select top cell

extract do local
extract do aliases
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o osc_core.flat.spice
quit -noprompt
