# flat extraction, parallel fingers merged into m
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
