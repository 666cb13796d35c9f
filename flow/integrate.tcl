# feltap placed, powered and routed in a small top of the ORFS ihp-sg13g2 platform (make integrate)

set start [clock milliseconds]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set out build/integrate
file mkdir $out
set_thread_count 1

# platform and macro views
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef lef/feltap.lef
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# The top alone: with the port view ip/feltap.v read too, dac becomes an empty module
# of the hierarchy instead of the LEF's macro.
read_verilog flow/feltap_top.v
link_design feltap_top

# floorplan around the macro, with room for the buffers on its left and below it
# Every corner is a whole number of 3.36 um in x and of 3.78 um in y from the die's origin,
# where the tracks start, so the macro's pins land on their tracks and its edges on the rows.
proc on_grid {value step} { expr {ceil($value / $step - 1e-9) * $step} }
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set master [[ord::get_db] findMaster feltap]
set macro_x 60.48
set macro_y 52.92
set core_right [on_grid [expr {$macro_x + [$master getWidth] / double($dbu) + 20.16}] 3.36]
set core_top [on_grid [expr {$macro_y + [$master getHeight] / double($dbu) + 11.34}] 3.78]
initialize_floorplan -die_area [list 0 0 [expr {$core_right + 20.16}] [expr {$core_top + 18.90}]] \
    -core_area [list 20.16 18.90 $core_right $core_top] -site CoreSite
source $platform/make_tracks.tcl

set dac [[ord::get_db_block] findInst dac]
if {$dac == "NULL" || [[$dac getMaster] getName] != "feltap"} {
    error "no instance dac of the feltap macro in the top"
}
$dac setOrient R0
$dac setLocation [expr {round($macro_x * $dbu)}] [expr {round($macro_y * $dbu)}]
$dac setPlacementStatus FIRM
cut_rows -halo_width_x 6.72 -halo_width_y 7.56

# power grid: the platform's own, whose TopMetal2 stripes cross the macro and drop onto its
# TopMetal1 straps
source $platform/pdn.tcl
define_pdn_grid -name macro -macro -instances dac -grid_over_boundary
add_pdn_connect -grid macro -layers {TopMetal1 TopMetal2}
pdngen

# OUT drives the slicer straight from the macro's buffer, so nothing may be inserted on it
set_dont_touch [get_nets OUT]

# placement and routing
source $platform/setRC.tcl
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.6
detailed_placement
check_placement
set_routing_layers -signal Metal2-Metal5
global_route

# The ports' wires to the input buffers can be long enough for the antenna rules, so diodes
# go in after global routing, as in the platform's own flow.
repair_antennas
check_placement
detailed_route -output_drc $out/route_drc.rpt
write_def $out/feltap_top.def
write_db $out/feltap_top.odb

# results
# Every figure is a count that must read exactly 0 (or 1 where said), so anything that is
# not a plain integer counts as a failure too.
set failures 0
proc expect {name value wanted} {
    upvar failures failures
    puts "$name = $value"
    if {![string is integer -strict $value] || $value != $wanted} { incr failures }
}

expect routing_violations [detailed_route_num_drvs] 0

set open 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] != "SIGNAL"} { continue }
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals > 1 && [$net getWire] == "NULL"} {
        puts stderr "net [$net getName] is not routed"
        incr open
    }
}
expect unrouted_nets $open 0
expect antenna_violations [check_antennas] 0
set diodes 0
foreach instance [[ord::get_db_block] getInsts] {
    if {[[$instance getMaster] getType] == "CORE_ANTENNACELL"} { incr diodes }
}
puts "antenna_diodes = $diodes"

foreach pin [$dac getITerms] {
    set net [$pin getNet]
    if {$net == "NULL" || [$net getSigType] != "SIGNAL"} { continue }
    expect "antenna_violations [[$pin getMTerm] getName]" [check_antennas -net [$net getName]] 0
}

# each signal pin of the macro centred on a track of its layer, across the pin's long side
set off_track 0
foreach pin [$dac getITerms] {
    if {[[$pin getMTerm] getSigType] != "SIGNAL"} { continue }
    foreach shape [$pin getGeometries] {
        lassign $shape layer rect
        set grid [[ord::get_db_block] findTrackGrid $layer]
        if {[$rect dx] < [$rect dy]} {
            set centre [expr {([$rect xMin] + [$rect xMax]) / 2}]
            set tracks [$grid getGridX]
        } else {
            set centre [expr {([$rect yMin] + [$rect yMax]) / 2}]
            set tracks [$grid getGridY]
        }
        if {[lsearch -exact -integer $tracks $centre] < 0} {
            puts stderr "pin [[$pin getMTerm] getName] at $centre is on no track of [$layer getName]"
            incr off_track
        }
    }
}
expect pins_off_track $off_track 0

# OUT joins the macro's pin to the top's port and nothing else
expect out_net_instance_pins [llength [[[ord::get_db_block] findNet OUT] getITerms]] 1

foreach supply {VDD VSS} {
    if {[catch {check_power_grid -net $supply -error_file $out/grid_$supply.rpt} message]} {
        puts "grid_connected $supply = 0"
        puts stderr $message
        incr failures
    } else {
        puts "grid_connected $supply = 1"
    }
}

puts "run_time_s = [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"
puts "integrate_failures = $failures"
if {$failures != 0} { exit 1 }
