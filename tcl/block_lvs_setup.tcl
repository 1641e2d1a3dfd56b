# netgen setup for the block: the kit's sky130A setup, then ignore our cells
# that hold no devices (tap, fill): they only carry rails and tracks.
source $::env(ZR_NETGEN_SETUP)
foreach cell $::env(ZR_LVS_IGNORE) {
    ignore class "-circuit1 $cell"
    ignore class "-circuit2 $cell"
}
