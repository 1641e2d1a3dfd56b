# Extract one cell for LVS only: devices and connectivity, no parasitics.
# Expects $cell; runs in a build folder holding $cell.mag.
load $cell
select top cell
extract all
ext2spice lvs
ext2spice -o ${cell}_lvs.spice
