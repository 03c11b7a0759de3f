package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. char verilog.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] verilog-test-[pid]]
file mkdir $scratch

# FIXTURES
# Tables whose entries grow along both indices, so the stated point is neither end of the range
proc rows {base} {
    set rows {}
    foreach row {0 1 2} {
        lappend rows [lmap column {0 1 2} {expr {$base + $row * 0.1 + $column * 0.01}}]
    }
    return $rows
}

proc timing {related rise fall} {
    return [dict create related $related type combinational sense negative_unate \
        cell_rise [rows $rise] cell_fall [rows $fall] rise_transition [rows 0.3] fall_transition [rows 0.4]]
}

set slews {0.0186 0.0966 0.3294}
set loads {0.001 0.006 0.0234}
set nand2 [dict create name ep_nand2_x1 kind combinational area 12.096 leakage {} pins [list \
    [dict create name A direction input capacitance 0.003 rise_capacitance 0.003 fall_capacitance 0.003] \
    [dict create name B direction input capacitance 0.003 rise_capacitance 0.003 fall_capacitance 0.003] \
    [dict create name Y direction output function "!(A&B)" \
        timing [list [timing A 1 2] [timing B 3 4]] power {}]]]
set library [liberty::parse [liberty::write [dict create name test vdd 1.2 temp 25 \
    slews $slews loads $loads cells [list $nand2]]]]

# MODELS
test model-1 {specify delays are the table entries at the stated point, inside each table's range} -body {
    set text [verilog::model ep_nand2_x1 $library lib/test.lib]
    regexp {\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);} $text -> a_rise a_fall
    regexp {\(B => Y\) = \(([0-9.]+), ([0-9.]+)\);} $text -> b_rise b_fall
    set inside 1
    foreach value [list $a_rise $a_fall $b_rise $b_fall] base {1 2 3 4} {
        set table [rows $base]
        set least [lindex $table 0 0]
        set most [lindex $table end end]
        if {$value <= $least || $value >= $most} {
            set inside 0
        }
    }
    list $a_rise $a_fall $b_rise $b_fall $inside
} -result {1.110 2.110 3.110 4.110 1}

test model-2 {header, ports and function} -body {
    set lines [split [verilog::model ep_nand2_x1 $library lib/test.lib] \n]
    list [string match "// Written by make verilog*lib/test.lib*" [lindex $lines 0]] \
        [lindex $lines 3] [lsearch -inline $lines {  assign*}]
} -result {1 {module ep_nand2_x1 (A, B, Y);} {  assign Y = ~(A&B);}}

test model-3 {a cell missing from the Liberty fails} -body {
    verilog::model ep_inv_x1 $library lib/test.lib
} -returnCodes error -result {Liberty cell ep_inv_x1 not found}

test model-4 {a stated point off the table's index fails} -setup {
    set saved $verilog::point
    set verilog::point {0.0966 0.007}
} -body {
    verilog::model ep_nand2_x1 $library lib/test.lib
} -cleanup {
    set verilog::point $saved
} -returnCodes error -match glob -result {0.007 is not an index point*}

test model-5 {a cell with no arcs has no specify block and needs no Liberty cell} -body {
    regexp {specify} [verilog::model ep_tap $library lib/test.lib]
} -result 0

test model-6 {an operator the writer does not handle fails} -body {
    verilog::expression "A^B"
} -returnCodes error -result {function 'A^B' holds an operator that is not handled}

test main-1 {missing Liberty fails} -body {
    verilog::main [list -lib [file join $scratch nokit.lib] -out $scratch]
} -returnCodes error -match glob -result {Liberty not found: *nokit.lib}

test main-2 {unknown option fails} -body {
    verilog::main {-corner nokit}
} -returnCodes error -match glob -result {usage:*}

cleanupTests
file delete -force $scratch
