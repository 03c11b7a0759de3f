#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools ngspice.tcl]
source [file join $here .. tools options.tcl]
source [file join $here cells.tcl]
source [file join $here liberty.tcl]

namespace eval verilog {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner typ_1p20V_25C
    # Specify delays are read at this index point of the tables: input slew (ns) and load (pF)
    variable point {0.0966 0.006}
    # Setup and hold are read at this index point of the constraint tables: data and clock slew (ns)
    variable constraint_point {0.3294 0.3294}
}

proc verilog::expression {function} {
    if {[regexp {[^A-Za-z0-9_!&|() ]} $function]} {
        error "function '$function' holds an operator that is not handled"
    }
    return [string map {! ~} $function]
}

proc verilog::delay {value} {
    return [format %.3f $value]
}

# Title lines, module line and port declarations
proc verilog::ports {name cell source inputs outputs} {
    set lines [list "// Written by make verilog (char/verilog.tcl) from $source; edit char/ instead." \
        "// [dict get $cell title]" \
        "`timescale 1ns/1ps" \
        "module $name ([join [concat $inputs $outputs] {, }]);"]
    foreach pin $inputs {
        lappend lines "  input $pin;"
    }
    foreach pin $outputs {
        lappend lines "  output $pin;"
    }
    return $lines
}

# The text of one model; library is the parsed Liberty, source its path as named in the header
proc verilog::model {name library source} {
    variable point
    set cell [cells::check $name]
    if {[dict get $cell kind] eq "sequential"} {
        return [flop $name $cell $library $source]
    }
    set inputs [cells::pins $cell input]
    set outputs [cells::pins $cell output]
    set lines [ports $name $cell $source $inputs $outputs]
    foreach pin $outputs {
        lappend lines "  assign $pin = [expression [dict get $cell functions $pin]];"
    }

    set paths {}
    if {[llength [dict get $cell arcs]]} {
        set liberty_cell [liberty::cell $library $name]
        lassign $point slew load
        foreach arc [dict get $cell arcs] {
            lassign $arc related output
            set timing [liberty::timing $liberty_cell $output $related]
            set rise [liberty::value [liberty::table $timing cell_rise] $slew $load]
            set fall [liberty::value [liberty::table $timing cell_fall] $slew $load]
            lappend paths "    ($related => $output) = ([delay $rise], [delay $fall]);"
        }
    }
    if {[llength $paths]} {
        lappend lines "" "  // Delays at an input slew of [lindex $point 0] ns and a load of [lindex $point 1] pF" \
            "  specify" {*}$paths "  endspecify"
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

# The greater of the rise and fall constraint at the constraint point, which
# $setuphold takes for both edges of D
proc verilog::constraint {timing} {
    variable constraint_point
    lassign $constraint_point data_slew clock_slew
    set values {}
    foreach table {rise_constraint fall_constraint} {
        lappend values [liberty::value [liberty::table $timing $table] $data_slew $clock_slew]
    }
    return [tcl::mathfunc::max {*}$values]
}

# A rising-edge flop: a timing violation reported through the notifier makes the state unknown
proc verilog::flop {name cell library source} {
    variable point
    variable constraint_point
    set clock [dict get $cell clock]
    lassign [dict get $cell state] state_name data
    set inputs [cells::pins $cell input]
    set outputs [cells::pins $cell output]
    set liberty_cell [liberty::cell $library $name]
    lassign $point slew load
    set lines [ports $name $cell $source $inputs $outputs]
    lappend lines "  reg $state_name;" "  reg notifier;" "" \
        "  always @(posedge $clock) $state_name <= $data;" \
        "  always @(notifier) $state_name <= 1'bx;"
    foreach pin $outputs {
        lappend lines "  assign $pin = [expression [dict get $cell functions $pin]];"
    }

    set paths {}
    set checks [dict create]
    foreach arc [dict get $cell arcs] {
        lassign $arc related target type
        switch -- $type {
            rising_edge {
                set timing [liberty::timing $liberty_cell $target $related rising_edge]
                set rise [liberty::value [liberty::table $timing cell_rise] $slew $load]
                set fall [liberty::value [liberty::table $timing cell_fall] $slew $load]
                lappend paths "    (posedge $related => ($target +: $data)) = ([delay $rise], [delay $fall]);"
            }
            setup_rising - hold_rising {
                dict set checks $target $type [constraint [liberty::timing $liberty_cell $target $related $type]]
            }
        }
    }
    dict for {target values} $checks {
        foreach type {setup_rising hold_rising} {
            if {![dict exists $values $type]} {
                error "$name has no $type arc for $target, which \$setuphold needs"
            }
        }
        lappend paths "    \$setuphold(posedge $clock, $target, [delay [dict get $values setup_rising]],\
            [delay [dict get $values hold_rising]], notifier);"
    }
    lappend lines "" "  // $clock to [join $outputs {, }] at a clock slew of $slew ns and a load of $load pF" \
        "  // Setup and hold at a data slew of [lindex $constraint_point 0] ns and a clock slew of [lindex $constraint_point 1] ns" \
        "  specify" {*}$paths "  endspecify" "endmodule"
    return "[join $lines \n]\n"
}

# MAIN
proc verilog::main {arguments} {
    variable root
    variable corner
    set usage "usage: verilog.tcl ?-lib FILE? ?-out DIR? ?-cells LIST?"
    set options [parse_options $arguments [dict create -lib [file join lib epochsync_$corner.lib] \
        -out [file join build verilog] -cells ""] $usage]
    set source [dict get $options -lib]
    set path [expr {[file pathtype $source] eq "absolute" ? $source : [file join $root $source]}]
    if {![file readable $path]} {
        error "Liberty not found: $path"
    }
    set library [liberty::parse [spice::read_text $path]]
    set names [dict get $options -cells]
    if {![llength $names]} {
        set names [cells::names]
    }
    set out [dict get $options -out]
    if {[file pathtype $out] ne "absolute"} {
        set out [file join $root $out]
    }
    file mkdir $out
    foreach name $names {
        spice::write_text [file join $out $name.v] [model $name $library $source]
    }
    puts "verilog: wrote [llength $names] models from $source"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $::argv} message]} {
        puts stderr "verilog.tcl: $message"
        exit 1
    }
}
