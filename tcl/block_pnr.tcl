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
# strap shapes it did not draw, so join the rows ourselves: one met4 strap
# per net beside each VPWR/VGND strap pair, with a via2+via3 stack on every
# row's track.
proc dbu {um} { return [expr {round($um * [[ord::get_db_block] getDbUnitsPerMicron])}] }

proc strap_aux_tracks {aux_tracks x_list width} {
    set block [ord::get_db_block]
    set tech [[ord::get_db] getTech]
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
            set x [expr {$cx + [dbu $x0] + $i * [dbu $width]}]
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
            foreach yy $ys {
                odb::dbSBox_create $sw $v2 $x $yy STRIPE
                odb::dbSBox_create $sw $v3 $x $yy STRIPE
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

# --- placement --------------------------------------------------------------
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2
global_placement -density $density
detailed_placement
filler_placement [concat $decaps $fills]
check_placement -verbose

# --- routing ----------------------------------------------------------------
set_routing_layers -signal li1-met4
global_route -allow_congestion
detailed_route -output_drc route_drc.rpt -bottom_routing_layer li1 -top_routing_layer met4 \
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
foreach inst $insts {
    set m [$inst getMaster]
    set area [expr {$area + [$m getWidth] * [$m getHeight]}]
}
set u [[ord::get_db_block] getDbUnitsPerMicron]
puts "ZR_CELLS [llength $insts]"
puts [format "ZR_CELL_AREA %.4f" [expr {double($area) / $u / $u}]]
set die [[ord::get_db_block] getDieArea]
puts [format "ZR_DIE %.3f %.3f" [expr {double([$die dx]) / $u}] [expr {double([$die dy]) / $u}]]
