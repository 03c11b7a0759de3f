# Place and route of cdc_handshake on the epochsync row: openroad -exit block/cdc_handshake/pnr.tcl

set design  cdc_handshake
set out     build/block
set cells   {ep_inv_x1 ep_nand2_x1 ep_tap ep_jamb_dff}
set tap     ep_tap

# 14 rows of 150 sites, inside a margin of ten Metal2 and twelve Metal1 pitches
set core_area {4.80 5.04 76.80 75.60}
set die_area  {0 0 81.60 80.64}

proc fail {message} {
    puts "pnr: $message"
    exit 1
}

# Instances by master, their area in um2, and the core area in um2
proc census {} {
    set block [ord::get_db_block]
    set units [expr {double([[ord::get_db_tech] getDbUnitsPerMicron])}]
    set count [dict create]
    set area [dict create]
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        dict incr count [$master getName]
        dict set area [$master getName] [expr {[$master getWidth] * [$master getHeight] / $units / $units}]
    }
    set core [$block getCoreArea]
    return [dict create count $count area $area \
        core [expr {[$core dx] * [$core dy] / $units / $units}] \
        width [expr {[$core dx] / $units}] height [expr {[$core dy] / $units}]]
}

# INPUTS
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef build/lef/ep_site.lef
foreach cell $cells {
    read_lef build/lef/$cell.lef
}
read_liberty lib/epochsync_typ_1p20V_25C.lib
read_verilog $out/synth.v
link_design $design
read_sdc block/cdc_handshake/cdc_handshake.sdc

# FLOORPLAN
initialize_floorplan -site ep_site -die_area $die_area -core_area $core_area

# Signal pins of every cell sit on x = 0.24 + k * 0.48, so Metal2 and Metal4 take that grid
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42

place_endcaps -left_edge $tap -right_edge $tap
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 5.04 -min_distance 2.4

# POWER GRID
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal4}
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.20 -spacing 2.40 -pitch 24.00 -offset 6.00
add_pdn_stripe -grid core -layer Metal3 -width 1.20 -spacing 2.40 -pitch 20.16 -offset 3.00
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal3 Metal4}
pdngen

# PLACEMENT
global_placement -density 0.65
detailed_placement
check_placement -verbose

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64 -or_seed 1
if {![file exists $out/route_drc.rpt]} {
    fail "the detailed router wrote no violation report"
}
if {[file size $out/route_drc.rpt] > 0} {
    fail "violations remain after detailed routing, see $out/route_drc.rpt"
}
set antennas [check_antennas]
set placed [census]

filler_placement $tap
check_placement -verbose

# TIMING
# Ideal clocks, because there is no clock tree; wires from the global route
estimate_parasitics -global_routing
set setup_slack [sta::worst_slack_cmd max]
set hold_slack [sta::worst_slack_cmd min]

# RESULTS
write_db $out/final.odb
write_def $out/final.def
write_verilog $out/final.v

# SUMMARY
set filled [census]
set logic 0
set logic_area 0.0
set taps [dict get $placed count $tap]
dict for {master number} [dict get $placed count] {
    if {$master ne $tap} {
        incr logic $number
        set logic_area [expr {$logic_area + $number * [dict get $placed area $master]}]
    }
}
set channel [open $out/summary.txt w]
puts $channel "cdc_handshake, written by make block (block/cdc_handshake/pnr.tcl)"
puts $channel [format "core: %.2f by %.2f um, %.2f um2, %d rows" [dict get $placed width] [dict get $placed height] \
    [dict get $placed core] [llength [[ord::get_db_block] getRows]]]
puts $channel [format "logic cells: %d, %.2f um2, utilisation %.1f %%" $logic $logic_area \
    [expr {100.0 * $logic_area / [dict get $placed core]}]]
dict for {master number} [dict get $placed count] {
    puts $channel "  $master: $number"
}
puts $channel "row-end ep_tap: $taps; gap ep_tap: [expr {[dict get $filled count $tap] - $taps}]"
puts $channel "routing violations: 0; antenna violations: $antennas"
puts $channel [format "worst setup slack %.3f ns, worst hold slack %.3f ns (typical Liberty, ideal clocks, global-route wires)" \
    [expr {$setup_slack * 1e9}] [expr {$hold_slack * 1e9}]]
close $channel
