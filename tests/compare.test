package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. char kit_compare.tcl]

# FIXTURES
proc library {name cell_name base slews loads} {
    set rows {}
    foreach slew $slews {
        lappend rows [lmap load $loads {expr {$base + $slew + 10 * $load}}]
    }
    set timing [dict create related A type combinational sense negative_unate \
        cell_rise $rows cell_fall $rows rise_transition $rows fall_transition $rows]
    set cell [dict create name $cell_name kind combinational area 1 leakage {} pins [list \
        [dict create name A direction input capacitance 0.003 rise_capacitance 0.003 fall_capacitance 0.003] \
        [dict create name Y direction output function "!A" timing [list $timing] power {}]]]
    return [liberty::parse [liberty::write [dict create name $name vdd 1.2 temp 25 \
        slews $slews loads $loads cells [list $cell]]]]
}

set ours [library ours ep_inv_x1 0.01 {0.0186 0.0966 0.3294} {0.001 0.006 0.0234}]
set kit [library kit sg13g2_inv_1 0.02 {0.0186 0.0966 0.174 0.3294} {0.001 0.0234 0.039}]

test rows-1 {both tables are read at each shared point} -body {
    set rows [compare::rows $ours $kit {ep_inv_x1 sg13g2_inv_1} {{0.0966 0.0234}}]
    list [llength $rows] [lindex $rows 0]
} -result {4 {ep_inv_x1 A cell_rise 0.0966 0.0234 0.3406 0.3506}}

test rows-2 {a point that one table lacks fails} -body {
    compare::rows $ours $kit {ep_inv_x1 sg13g2_inv_1} {{0.0966 0.006}}
} -returnCodes error -match glob -result {0.006 is not an index point*}

test rows-3 {a kit cell missing from its Liberty fails} -body {
    compare::rows $ours $kit {ep_inv_x1 sg13g2_nand2_1} {{0.0966 0.0234}}
} -returnCodes error -result {Liberty cell sg13g2_nand2_1 not found}

test markdown-1 {figures in ps and fF with their ratio} -body {
    lindex [split [compare::markdown {{ep_inv_x1 A cell_rise 0.0966 0.0234 0.3406 0.3506}} typ] \n] end-1
} -result {| ep_inv_x1 | A | cell_rise | 96.6 | 23.4 | 340.6 | 350.6 | 0.97 |}

cleanupTests
