package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set tool [file join $tests .. char lib_change.tcl]
source $tool

# FIXTURES
set cases [file join $tests cases lib_change]
proc case {name} {
    return [file join $::cases $name.lib]
}

proc text {name} {
    return [spice::read_text [case $name]]
}

# The text with everything from the first 'from' through the next 'to' taken out
proc cut {text from to} {
    set start [string first $from $text]
    set end [string first $to $text $start]
    if {$start < 0 || $end < 0} {
        error "cut: '$from' or '$to' not found"
    }
    return [string replace $text $start [expr {$end + [string length $to] - 1}]]
}

# Where, table, point, old and new of the row of one cell and kind, with the change in %
proc pick {rows cell kind} {
    foreach row $rows {
        if {[lindex $row 0] eq $cell && [lindex $row 1] eq $kind} {
            lassign $row cell kind where table point before after difference relative
            return [list $where $table $point $before $after [format %.2f [expr {$relative * 100}]]]
        }
    }
    error "no $kind row for $cell"
}

proc run_tool {args} {
    list [catch {exec [info nameofexecutable] $::tool {*}$args 2>@1} output] $output
}

set old [change::library [case old]]
set new [change::library [case new]]
set rows [change::rows $old $new]

# LARGEST CHANGE
test largest-1 {of 9.17 and 9.09 % in one delay table, the first point is kept} -body {
    pick $rows cell_a delay
} -result {{A to Y} cell_rise {0.1 0.01} 1.0 1.101 9.17}

test largest-2 {of 9.09 and 9.17 % in one transition table, the last point is kept} -body {
    pick $rows cell_a transition
} -result {{A to Y} rise_transition {0.2 0.02} 1.0 1.101 9.17}

test largest-3 {a fall of 10.10 % wins over rises of 9.09 and 8.26 %} -body {
    pick $rows cell_a capacitance
} -result {A rise_capacitance - 0.01 0.00899 -10.10}

test largest-4 {of equal relative changes the larger absolute one is kept} -body {
    pick $rows cell_b leakage
} -result {- {leakage_power, when D} - 200.0 220.0 9.09}

test largest-5 {constraints and input energy are compared per index point} -body {
    list [pick $rows cell_b constraint] [pick $rows cell_b energy]
} -result {{{CK to D, setup_rising} rise_constraint {0.1 0.2} 0.1 0.09 -10.00} {D rise_power 0.2 0.02 0.021 4.76}}

test largest-6 {swapping the files flips the sign and keeps the point} -body {
    pick [change::rows $new $old] cell_a delay
} -result {{A to Y} cell_rise {0.1 0.01} 1.101 1.0 -9.17}

test largest-7 {an unchanged cell still has its rows, and a cell with no figures has one} -body {
    set same [change::rows $old $old]
    list [llength $same] [pick $same cell_a leakage] [lindex [change::rows \
        [liberty::parse "library (l) { cell (c) { area : 1; } }"] \
        [liberty::parse "library (l) { cell (c) { area : 2; } }"]] 0]
} -result {9 {- cell_leakage_power - 50.0 50.0 0.00} {c none}}

# NEAR ZERO
test zero-1 {the change is taken over the larger magnitude, and is 0 between zeros} -body {
    lmap pair {{0 0} {0 0.002} {0.002 0} {-0.001 0.001} {0.004 0.0042} {-0.004 -0.0042}} {
        format %.4f [change::relative {*}$pair]
    }
} -result {0.0000 1.0000 -1.0000 2.0000 0.0476 -0.0476}

test zero-2 {a sign change of 0.002 pJ wins over 0 to 0.002 pJ and reads 200 %} -body {
    pick $rows cell_a energy
} -result {{A to Y} rise_power {0.2 0.01} -0.001 0.001 200.00}

# MISSING
test missing-1 {a cell missing from the new file fails} -body {
    change::rows $old [change::library [case new_missing_cell]] old new
} -returnCodes error -result {cell cell_b is in old but not in new}

test missing-2 {a cell missing from the old file fails as well} -body {
    change::rows [change::library [case new_missing_cell]] $new old new
} -returnCodes error -result {cell cell_b is in new but not in old}

test missing-3 {a point missing from one table fails} -body {
    change::rows $old [change::library [case new_missing_point]] old new
} -returnCodes error -result {cell_rise of A to Y in cell cell_a at (0.1, 0.02) is in old but not in new}

test missing-4 {a missing pin fails} -body {
    set text [cut [text new] "    pin (CK) \{" "capacitance : 0.03;\n    \}\n"]
    change::rows $old [liberty::parse $text] old new
} -returnCodes error -result {pin CK of cell cell_b is in old but not in new}

test missing-5 {a missing table fails} -body {
    set text [cut [text new] "        rise_transition (delay_template) \{" "        \}\n"]
    change::rows $old [liberty::parse $text] old new
} -returnCodes error -result {rise_transition of A to Y in cell cell_a is in old but not in new}

test missing-6 {a missing leakage state fails} -body {
    set text [cut [text new] "    leakage_power () \{\n      when : \"!D\";" "    \}\n"]
    change::rows $old [liberty::parse $text] old new
} -returnCodes error -result {leakage_power, when !D of cell cell_b is in old but not in new}

test missing-7 {a pin group given twice fails rather than hiding the first} -body {
    set text [string map [list "    pin (CK) \{" "    pin (D) \{\n    \}\n    pin (CK) \{"] [text new]]
    change::rows $old [liberty::parse $text] old new
} -returnCodes error -result {pin D of cell cell_b appears twice}

# READING
test read-1 {a garbled file fails and is named} -body {
    change::library [case garbled]
} -returnCodes error -match glob -result {*garbled.lib: Liberty: cannot read the text at character *}

test read-2 {a file that does not exist fails} -body {
    change::library [case absent]
} -returnCodes error -match glob -result {*absent.lib: couldn't open*}

test read-3 {libraries in other time units fail} -body {
    set text [string map {{time_unit : "1ns"} {time_unit : "1ps"}} [text new]]
    change::rows $old [liberty::parse $text] old new
} -returnCodes error -result {time_unit is 1ns in old but 1ps in new}

test read-4 {a leakage value that is not a number fails} -body {
    set text [string map {{value : 220;} {value : high;}} [text new]]
    change::rows $old [liberty::parse $text] old new
} -returnCodes error -result {leakage_power, when D of cell_b holds 'high', not a number}

# PROGRAM
test main-1 {the tool prints one markdown row per cell and kind} -body {
    lassign [run_tool [case old] [case new]] status output
    list $status [llength [lsearch -all [split $output \n] "| cell_*"]] [lsearch -inline [split $output \n] "| cell_a | delay *"]
} -result {0 9 {| cell_a | delay | A to Y | cell_rise | (0.1, 0.01) | 1 | 1.101 | +0.101 | +9.17 |}}

test main-2 {a missing cell ends the tool with an error that names it} -body {
    lassign [run_tool [case old] [case new_missing_cell]] status output
    list $status [lindex [split $output \n] 0]
} -result [list 1 "lib_change.tcl: cell cell_b is in [case old] but not in [case new_missing_cell]"]

test main-3 {a garbled file ends the tool with an error} -body {
    lindex [run_tool [case old] [case garbled]] 0
} -result 1

test main-4 {one file alone prints the usage with the rule near zero} -body {
    lassign [run_tool [case old]] status output
    list $status [string match "*usage: lib_change.tcl OLD.lib NEW.lib*larger magnitude*" $output]
} -result {1 1}

cleanupTests
