# Magic DRC, full style, on $top flattened (so errors inside subcells count),
# then the flat GDS for the kit's KLayout deck.  Expects $top.
load $top
flatten ${top}_flat
load ${top}_flat
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC_COUNT [drc list count total]"
foreach {why boxes} [drc listall why] {
    foreach b $boxes { puts "DRC_ERROR $why :: $b" }
}
gds write ${top}.gds
