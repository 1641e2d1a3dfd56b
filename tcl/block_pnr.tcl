# Place and route the smoke-test block with OpenROAD.
# Runs in build/block/; config.tcl (written by zaffre.flow.block) sets
#   tech_lef site_lef cell_lefs verilog top site tap fills decaps
#   aux_tracks {net y_in_row width ...}   (the met2 tracks VPC/PRE/DIS)
source config.tcl

# --- design -----------------------------------------------------------------
read_lef $tech_lef
read_lef $site_lef
foreach f $cell_lefs { read_lef $f }
read_verilog $verilog
link_design $top

# --- floorplan on our site --------------------------------------------------
initialize_floorplan -utilization $utilization -aspect_ratio 1 \
    -core_space $core_space -site $site
make_tracks
tapcell -distance $tap_distance -tapcell_master $tap

# --- supplies ---------------------------------------------------------------
# Bulk pins join the rails.  VPC, PRE and DIS are marked special so the
# signal router leaves them alone and treats their met2 tracks as blockage.
add_global_connection -net VPWR -pin_pattern {^VP(WR|B)$} -power
add_global_connection -net VGND -pin_pattern {^V(GND|NB)$} -ground
foreach {net y w} $aux_tracks {
    add_global_connection -net $net -pin_pattern "^${net}\$" -power
}
global_connect

set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer met1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch $pdn_pitch -offset $pdn_offset
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# The met2 tracks abut from cell to cell along each row; pdngen cannot
# strap shapes it did not draw, so join the rows ourselves: at each x of
# $aux_strap_x (um from the core's left edge, clear of the VPWR/VGND straps)
# one 0.6 um met4 strap per net, $aux_strap_step apart, with a via2+via3
# stack on that net's track in every row.
proc dbu {um} { return [expr {round($um * [[ord::get_db_block] getDbUnitsPerMicron])}] }

proc strap_aux_tracks {aux_tracks x_list step} {
    set block [ord::get_db_block]
    set tech [[ord::get_db] getTech]
    set m3 [$tech findLayer met3]
    set m4 [$tech findLayer met4]
    set v2 [$tech findVia M2M3_PR_R]
    set v3 [$tech findVia M3M4_PR]
    set rows [$block getRows]
    set h [[[lindex $rows 0] getSite] getHeight]
    set cx [[$block getCoreArea] xMin]
    set i 0
    foreach {name y w} $aux_tracks {
        set net [$block findNet $name]
        set sw [odb::dbSWire_create $net ROUTED]
        foreach x0 $x_list {
            set x [expr {$cx + [dbu $x0] + $i * [dbu $step]}]
            set ys {}
            foreach row $rows {
                set ry [lindex [$row getOrigin] 1]
                # flipped rows (MX) mirror the track heights
                if {[$row getOrient] eq "MX"} {
                    lappend ys [expr {$ry + $h - [dbu $y]}]
                } else {
                    lappend ys [expr {$ry + [dbu $y]}]
                }
            }
            set ys [lsort -integer $ys]
            # the via pads alone are below met3.6 (min area 0.24 um2): add a patch
            set px [expr {[dbu 0.7] / 2}]
            set py [expr {[dbu 0.4] / 2}]
            foreach yy $ys {
                odb::dbSBox_create $sw $v2 $x $yy STRIPE
                odb::dbSBox_create $sw $v3 $x $yy STRIPE
                odb::dbSBox_create $sw $m3 [expr {$x - $px}] [expr {$yy - $py}] \
                    [expr {$x + $px}] [expr {$yy + $py}] STRIPE
            }
            set hw [expr {[dbu 0.6] / 2}]
            odb::dbSBox_create $sw $m4 [expr {$x - $hw}] [expr {[lindex $ys 0] - $hw}] \
                [expr {$x + $hw}] [expr {[lindex $ys end] + $hw}] STRIPE
        }
        $net setSpecial
        $net setWildConnected
        incr i
    }
}
strap_aux_tracks $aux_tracks $aux_strap_x $aux_strap_step

# Every supply gets a block pin on its first met4 strap, so the block has
# ports for them (and LVS can match them by name).
proc supply_pins {nets} {
    set block [ord::get_db_block]
    foreach name $nets {
        set net [$block findNet $name]
        set bt [odb::dbBTerm_create $net $name]
        $bt setSigType [$net getSigType]
        $bt setIoType INOUT
        $bt setSpecial
        foreach sw [$net getSWires] {
            foreach b [$sw getWires] {
                if {[$b isVia] || [[$b getTechLayer] getName] ne "met4"} continue
                set bp [odb::dbBPin_create $bt]
                odb::dbBox_create $bp [$b getTechLayer] [$b xMin] [$b yMin] [$b xMax] [$b yMax]
                $bp setPlacementStatus FIRM
                break
            }
            if {[llength [$bt getBPins]]} break
        }
    }
}
set supplies {VPWR VGND}
foreach {net y w} $aux_tracks { lappend supplies $net }
supply_pins $supplies

# --- placement --------------------------------------------------------------
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2
global_placement -density $density
detailed_placement
filler_placement [concat $decaps $fills]
check_placement -verbose

# --- routing ----------------------------------------------------------------
# li1 only for pin access (mcon up to met1): it is too resistive to route on
set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc route_drc.rpt \
    -droute_end_iter 64 -verbose 0

# --- results ----------------------------------------------------------------
write_def $top.def
write_verilog $top.pnr.v
set n 0
set f [open route_drc.rpt]
while {[gets $f line] >= 0} { if {[string match "violation type:*" $line]} { incr n } }
close $f
puts "ZR_ROUTE_VIOLATIONS $n"
set insts [[ord::get_db_block] getInsts]
set area 0
set logic_area 0
set physical [concat $tap $fills $decaps]
foreach inst $insts {
    set m [$inst getMaster]
    set a [expr {[$m getWidth] * [$m getHeight]}]
    set area [expr {$area + $a}]
    if {[lsearch -exact $physical [$m getName]] < 0} { set logic_area [expr {$logic_area + $a}] }
}
set u [[ord::get_db_block] getDbUnitsPerMicron]
puts "ZR_CELLS [llength $insts]"
puts [format "ZR_CELL_AREA %.4f" [expr {double($area) / $u / $u}]]
puts [format "ZR_LOGIC_AREA %.4f" [expr {double($logic_area) / $u / $u}]]
set die [[ord::get_db_block] getDieArea]
puts [format "ZR_DIE %.3f %.3f" [expr {double([$die dx]) / $u}] [expr {double([$die dy]) / $u}]]
