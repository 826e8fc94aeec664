# Magic: flat extraction of one drawn cell with its parallel fingers merged into one device of
# m fingers, for simulation. The checks of signoff compare it with the schematic.
crashbackups stop
drc off
locking disable
set cell $env(CELL)
addpath $env(LAYOUT)
load $cell
select top cell
expand
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
extract no resistance
extract do aliases
extract all
ext2spice -o ${cell}.spice
quit -noprompt
