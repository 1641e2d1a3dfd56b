# Every view Magic derives from one cell: GDS, LEF, the LVS netlist and the
# netlist with R and C.  Expects $cell and $has_devices; runs in a build folder holding $cell.mag.
load $cell
select top cell

gds write $cell.gds
lef write $cell.lef

# LVS: devices and connectivity only, the same recipe the LVS tests use
source [file join [file dirname [info script]] extract_lvs.tcl]

# PEX: resistance and coupling; ext2spice lvs resets cthresh, so it comes first.
# extresist needs devices to anchor its networks (it crashes on a tap), so a
# cell without devices gets capacitance only.
if {$has_devices} {
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
}
ext2spice lvs
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice extresist [expr {$has_devices ? "on" : "off"}]
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o ${cell}_rc.spice
