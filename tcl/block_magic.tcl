# Read the routed block back into Magic: DRC, LVS netlist, GDS.
# Runs in build/block/ beside the cells' .mag views; expects $tech_lef, $top.
# The tech LEF gives Magic the via names the router used.
lef read $tech_lef
def read $top.def
load $top
select top cell
# DEF has no cell properties; keep the bounding box of what was drawn.
save $top

# GDS of the whole hierarchy, for the KLayout deck
gds write $top.gds

# LVS netlist: cells stay subcircuits, the routing is the top level
extract all
ext2spice lvs
ext2spice -o ${top}_lvs.spice

# DRC on a flattened copy: subcells checked alone would miss (or raise)
# what only the context decides, such as taps and well spacing.
flatten ${top}_flat
load ${top}_flat
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
if {$n eq ""} { set n 0 }
puts "ZR_MAGIC_DRC $n"
foreach {why boxes} [drc listall why] {
    puts "ZR_MAGIC_WHY [llength $boxes] $why"
}
