set cell $::env(CELL)
set folder [file normalize $::env(FOLDER)]

gds read $cell.gds
load $cell
# flattened first, since the fingers of a kit device's subcell otherwise share one junction area
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract path $folder
extract do capacitance
extract no resistance
extract all

ext2spice format ngspice
ext2spice hierarchy off
# Magic's merge gives a merged device its node's whole junction area or none, and the kit's model puts its own
# estimate in place of an area of zero, so layout/netlist.py merges the fingers instead.
ext2spice merge none
ext2spice cthresh 0.1
ext2spice rthresh infinite
ext2spice subcircuit top on
ext2spice -p $folder -o $folder/$cell.spice
quit -noprompt
