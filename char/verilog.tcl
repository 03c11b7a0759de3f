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

# The text of one model; library is the parsed Liberty, source its path as named in the header
proc verilog::model {name library source} {
    variable point
    set cell [cells::check $name]
    set inputs [cells::pins $cell input]
    set outputs [cells::pins $cell output]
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
