# Every view Magic derives from one cell: GDS, LEF, the LVS netlist and the
# netlist with R and C.  Expects $cell; runs in a build folder holding $cell.mag.
load $cell
select top cell

gds write $cell.gds
lef write $cell.lef

# LVS: devices and connectivity only
extract all
ext2spice lvs
ext2spice -o ${cell}_lvs.spice

# PEX: resistance and coupling; ext2spice lvs resets cthresh, so it comes first
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice extresist on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o ${cell}_rc.spice
