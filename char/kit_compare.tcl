#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools ngspice.tcl]
source [file join $here liberty.tcl]

namespace eval compare {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pairs {ep_inv_x1 sg13g2_inv_1 ep_nand2_x1 sg13g2_nand2_1}
    variable points {{0.0186 0.001} {0.0966 0.0234} {0.3294 0.0648}}   ;# slew ns, load pF
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

# Rows of cell, pin, table, slew, load, ours and the kit's, both in ns
proc compare::rows {ours kit pairs points} {
    variable tables
    set rows {}
    foreach {name kit_name} $pairs {
        set cell [liberty::cell $ours $name]
        set kit_cell [liberty::cell $kit $kit_name]
        foreach pin_group [liberty::children $cell pin] {
            set output [lindex [dict get $pin_group args] 0]
            foreach timing [liberty::children $pin_group timing] {
                set related [liberty::attribute $timing related_pin]
                set kit_timing [liberty::timing $kit_cell $output $related]
                foreach table $tables {
                    set mine [liberty::table $timing $table]
                    set theirs [liberty::table $kit_timing $table]
                    foreach point $points {
                        lassign $point slew load
                        lappend rows [list $name $related $table $slew $load \
                            [liberty::value $mine $slew $load] [liberty::value $theirs $slew $load]]
                    }
                }
            }
        }
    }
    return $rows
}

proc compare::markdown {rows corner} {
    set lines [list "| Cell | Pin | Table | Slew (ps) | Load (fF) | epochsync (ps) | kit (ps) | Ratio |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row name pin table slew load mine theirs
        lappend lines [format "| %s | %s | %s | %.1f | %.1f | %.1f | %.1f | %.2f |" $name $pin $table \
            [expr {$slew * 1000}] [expr {$load * 1000}] [expr {$mine * 1000}] [expr {$theirs * 1000}] \
            [expr {$mine / $theirs}]]
    }
    return "### $corner\n\n[join $lines \n]\n"
}

proc compare::main {arguments} {
    variable root
    variable pairs
    variable points
    if {[llength $arguments]} {
        error "usage: kit_compare.tcl"
    }
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set ours [liberty::parse [spice::read_text [file join $root lib epochsync_$corner.lib]]]
        set kit [liberty::parse [spice::read_text \
            [spice::kit_file libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib]]]
        puts [markdown [rows $ours $kit $pairs $points] $corner]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $::argv} message]} {
        puts stderr "kit_compare.tcl: $message"
        exit 1
    }
}
