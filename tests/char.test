package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests .. char characterise.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] char-test-[pid]]
file mkdir $scratch
set cases [file join $tests cases char]
set limits [file join $tests .. signoff epochsync.limits.toml]

proc write_case {name text} {
    set path [file join $::scratch $name]
    spice::write_text $path $text
    return $path
}

# Switch-level cells of tests/cases/char/ideal, whose figures follow from their elements
dict set cells::table ideal_inv {title "Switch inverter." kind combinational pins {A input Y output}
    functions {Y "!A"} arcs {{A Y combinational}}}
dict set cells::table ideal_buf {title "Switch buffer." kind combinational pins {A input Y output}
    functions {Y "A"} arcs {{A Y combinational}}}

proc characterise_ideal {dir} {
    set out [file join $::scratch lib_[file tail $dir]]
    char::main [list -cells {ideal_inv ideal_buf} -netlists $dir -lef $dir \
        -limits [file join $::cases corners.toml] -runs [file join $::scratch runs] -out $out -jobs 2]
    return [liberty::parse [spice::read_text [file join $out epochsync_typ_1p20V_25C.lib]]]
}

# Greatest relative error of a table against a formula of the load (pF), with an absolute floor in ns
proc table_error {table formula floor} {
    set worst 0.0
    foreach row [dict get $table rows] {
        foreach value $row load [dict get $table index_2] {
            set expected [apply [list load $formula] $load]
            set error [expr {abs($value - $expected)}]
            if {$error > $floor} {
                set worst [expr {max($worst, $error / $expected)}]
            }
        }
    }
    return [format %.3f $worst]
}

# CORNERS
test corners-1 {the locked corners} -body {
    char::read_corners $limits
} -result {typ_1p20V_25C {process tt vdd 1.20 temp 25} slow_1p08V_125C {process ss vdd 1.08 temp 125}}

test corners-2 {an unknown corner name fails} -body {
    char::pick_corners [char::read_corners $limits] {typ_1p20V_25C nokit}
} -returnCodes error -match glob -result {unknown corner nokit; the corners are *}

test corners-3 {a garbled line in a corner fails} -body {
    char::read_corners [write_case garbled.toml "\[\[corner\]\]\nname = \"a\"\nprocess tt\nvdd = 1.2\ntemp = 25\n"]
} -returnCodes error -match glob -result {*garbled.toml line 3 cannot be read: 'process tt'}

test corners-4 {a corner with no supply fails} -body {
    char::read_corners [write_case novdd.toml "\[\[corner\]\]\nname = \"a\"\nprocess = \"tt\"\ntemp = 25\n"]
} -returnCodes error -match glob -result {a corner in *novdd.toml has no vdd}

test corners-5 {an unknown process fails} -body {
    char::read_corners [write_case process.toml "\[\[corner\]\]\nname = \"a\"\nprocess = \"nokit\"\nvdd = 1.2\ntemp = 25\n"]
} -returnCodes error -result {corner a has an unknown process 'nokit'}

test corners-6 {a supply that is not a number fails} -body {
    char::read_corners [write_case vdd.toml "\[\[corner\]\]\nname = \"a\"\nprocess = \"tt\"\nvdd = 1.2V\ntemp = 25\n"]
} -returnCodes error -result {corner a has a vdd that is not a number: '1.2V'}

test corners-7 {a file with no corners fails} -body {
    char::read_corners [write_case none.toml "kind = \"cells\"\n"]
} -returnCodes error -match glob -result {*none.toml has no corners}

test corners-9 {a # inside a quoted value, a spaced header and a trailing comment are read as TOML reads them} -body {
    char::read_corners [write_case quoted.toml [join {
        {[[corner]]} {name = "typ#2"} {process = "tt"} {vdd = 1.2  # volts} {temp = 25}
        {[[ corner ]]} {name = "slow"} {process = "ss"} {vdd = 1.08} {temp = 125}
        {[[spec]]} {name = "row"} {figure = "bench.value"}} \n]]
} -result {typ#2 {process tt vdd 1.2 temp 25} slow {process ss vdd 1.08 temp 125}}

test corners-10 {a corner name given twice fails} -body {
    char::read_corners [write_case twice.toml [join {
        {[[corner]]} {name = "a"} {process = "tt"} {vdd = 1.2} {temp = 25}
        {[[corner]]} {name = "a"} {process = "ss"} {vdd = 1.08} {temp = 125}} \n]]
} -returnCodes error -match glob -result {corner a is given twice in *twice.toml}

test corners-11 {an unclosed quote fails} -body {
    char::read_corners [write_case unclosed.toml "\[\[corner\]\]\nname = \"a\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n"]
} -returnCodes error -match glob -result {*unclosed.toml line 2 cannot be read: 'name = "a'}

test corners-8 {a missing file fails} -body {
    char::read_corners [file join $scratch nokit.toml]
} -returnCodes error -match glob -result {corner file not found: *}

# CELL TABLE
test cells-1 {every cell of the table is complete} -body {
    foreach name [cells::names] {
        cells::check $name
    }
    llength [cells::names]
} -result 5

test cells-2 {nand2 arcs need the other input high and invert} -body {
    set cell [cells::cell ep_nand2_x1]
    list [cells::side_states $cell A Y] [cells::side_states $cell B Y] [cells::sense $cell A Y]
} -result {{{{B 1} 0}} {{{A 1} 0}} negative_unate}

test cells-3 {senses of other functions} -body {
    set and2 {pins {A input B input Y output} functions {Y "A&B"}}
    set xor2 {pins {A input B input Y output} functions {Y "(A&!B)|(!A&B)"}}
    list [cells::sense $and2 A Y] [cells::sense $xor2 B Y] [cells::side_states $xor2 A Y]
} -result {positive_unate non_unate {{{B 0} 1} {{B 1} 0}}}

test cells-4 {an operator that is not handled fails} -body {
    cells::evaluate "A^B" {A 1 B 0}
} -returnCodes error -result {function 'A^B' holds '^', which is not handled}

test cells-4a {operands side by side fail rather than being read as one} -body {
    list [catch {cells::evaluate "!A B" {A 0 B 1}} message] $message
} -result {1 {function '!A B' has operands side by side; write & between them}}

test cells-5 {a function naming a pin with no value fails} -body {
    cells::evaluate "!(A&C)" {A 1 B 0}
} -returnCodes error -result {function '!(A&C)' uses C, which has no value}

test cells-6 {an arc from an output fails} -setup {
    dict set cells::table broken_cell {title "Broken." kind combinational pins {A input Y output}
        functions {Y "!A"} arcs {{Y A combinational}}}
} -body {
    cells::check broken_cell
} -cleanup {
    dict unset cells::table broken_cell
} -returnCodes error -result {arc {Y A combinational} of broken_cell does not run from an input to an output}

test cells-7 {an unknown kind fails} -setup {
    dict set cells::table broken_cell {title "Broken." kind nokit pins {} functions {} arcs {}}
} -body {
    cells::check broken_cell
} -cleanup {
    dict unset cells::table broken_cell
} -returnCodes error -result {cell broken_cell has an unknown kind 'nokit'}

test cells-8 {a cell missing from the table fails} -body {
    cells::cell ep_nor2_x1
} -returnCodes error -result {cell ep_nor2_x1 is not in the cell table}

# DECKS
test deck-1 {the B arc of nand2 holds A high and runs the whole grid} -body {
    set subckt [list ".subckt ep_nand2_x1 A B Y VDD VSS" ".ends"]
    set deck [char::arc_deck ep_nand2_x1 $subckt {process tt vdd 1.2 temp 25} \
        {related B output Y rises 0} {A 1} /netlist.spice]
    list [regexp -line {^VSIDE_A a 0 \{vdd\}$} $deck] [regexp -line {^VIN b 0 PWL} $deck] \
        [regexp -line {^\* ep_nand2_x1, B to Y, A=1$} $deck] \
        [regexp -line {^XDUT a b y vdd vss ep_nand2_x1$} $deck] [regexp -line {^VLOAD y load 0$} $deck] [regexp -line {^CLOAD load 0 \{cload\}$} $deck] \
        [regexp -all -line {^tran } $deck] [regexp -all -line {^meas tran delay1_} $deck] \
        [regexp -line {^meas tran delay1_0_0 trig v\(b\) val=0.6 rise=1 targ v\(y\) val=0.6 fall=1$} $deck]
} -result {1 1 1 1 1 1 25 25 1}

test deck-2 {leakage places one instance per input state, each on its own supply} -body {
    set deck [char::leakage_deck ep_nand2_x1 [list ".subckt ep_nand2_x1 A B Y VDD VSS" ".ends"] \
        {process ss vdd 1.08 temp 125} [cells::assignments {A B}] /netlist.spice]
    list [regexp -all -line {^XS\d } $deck] [regexp -line {^XS2 high vss y_2 supply2 vss ep_nand2_x1$} $deck] \
        [regexp -line {^\.lib \S+ mos_ss$} $deck] [regexp -line {^\.temp 125$} $deck]
} -result {4 1 1 1}

# RESULTS
test levels-1 {an output just inside the settling margin of either rail passes} -body {
    char::check_levels {vdd 1.2 arc {rises 0}} {level1_0_0 0.00239 level2_0_0 1.19761}
} -result {}

test levels-2 {an output just past the margin below the high rail fails} -body {
    char::check_levels {vdd 1.2 arc {rises 0}} {level1_0_0 0.0 level2_3_4 1.19759}
} -returnCodes error -result {output did not settle at point 3_4, window 2 (1.19759 V, expected 1.2 V)}

test levels-3 {an output just past the margin above the low rail fails} -body {
    char::check_levels {vdd 1.2 arc {rises 1}} {level1_0_0 1.2 level2_1_1 0.00241}
} -returnCodes error -result {output did not settle at point 1_1, window 2 (0.00241 V, expected 0.0 V)}

test worst-1 {each entry is the greatest over side states, whichever state holds it} -body {
    set first {cell_rise {{1 5} {2 2}}}
    set second {cell_rise {{3 4} {2 1}}}
    list [char::worst [list $first $second]] [char::worst [list $second $first]]
} -result {{cell_rise {{3 5} {2 2}}} {cell_rise {{3 5} {2 2}}}}

test when-1 {leakage conditions} -body {
    list [char::when {A 0 B 1}] [char::when {A 1}]
} -result {!A&B A}

# LAYOUT AND INPUTS
test area-1 {area from the LEF size} -body {
    char::area [file join $cases ideal ideal_inv.lef]
} -result 9.6768

test area-2 {a LEF with no size fails} -body {
    char::area [file join $cases broken nosize.lef]
} -returnCodes error -match glob -result {no SIZE in *nosize.lef}

test jobs-1 {a missing netlist fails} -body {
    char::jobs ideal_inv [char::read_corners [file join $cases corners.toml]] [file join $scratch nokit] $scratch
} -returnCodes error -match glob -result {extracted netlist not found: *ideal_inv.spice (run make extract)}

test jobs-2 {a netlist without one of the table's pins fails} -setup {
    dict set cells::table ideal_inv pins {A input B input Y output}
    dict set cells::table ideal_inv functions {Y "!(A&B)"}
} -body {
    char::jobs ideal_inv [char::read_corners [file join $cases corners.toml]] [file join $cases ideal] $scratch
} -cleanup {
    dict set cells::table ideal_inv pins {A input Y output}
    dict set cells::table ideal_inv functions {Y "!A"}
} -returnCodes error -match glob -result {*ideal_inv.spice has no port B}

test jobs-3 {a netlist port that the cell table does not know fails} -body {
    char::jobs ideal_inv [char::read_corners [file join $cases corners.toml]] [file join $cases extra_port] $scratch
} -returnCodes error -match glob -result {port VNW of *ideal_inv.spice is not a pin of the cell table, VDD or VSS}

test leakage-1 {an arc's leakage is that of its side state with the related pin low, then high} -body {
    set watts [dict create {A 0 B 0} 1.0 {A 0 B 1} 2.0 {A 1 B 0} 3.0 {A 1 B 1} 4.0]
    set cell [cells::cell ep_nand2_x1]
    list [char::arc_leakage $cell {cell ep_nand2_x1 arc {related B} state {A 1}} $watts] \
        [char::arc_leakage $cell {cell ep_nand2_x1 arc {related A} state {B 1}} $watts]
} -result {{3.0 4.0} {2.0 4.0}}

test leakage-2 {a state with no leakage run fails} -body {
    char::arc_leakage [cells::cell ep_nand2_x1] {cell ep_nand2_x1 arc {related B} state {A 1}} {{A 1 B 0} 3.0}
} -returnCodes error -result {no leakage for state A&B of ep_nand2_x1}

test main-1 {a deck that ngspice cannot run stops the step with its path} -body {
    char::main [list -cells ideal_inv -netlists [file join $cases broken] -lef [file join $cases broken] \
        -limits [file join $cases corners.toml] -runs [file join $scratch broken_runs] \
        -out [file join $scratch broken_lib] -jobs 2]
} -returnCodes error -output * -match glob -result {*broken_runs/ideal_inv/typ_1p20V_25C/*/deck.sp: *}

test main-2 {an unknown corner stops the step before any run} -body {
    char::main [list -corners nokit -limits $limits -runs [file join $scratch none]]
} -returnCodes error -match glob -result {unknown corner nokit*}

test main-4 {an option without its value fails} -body {
    char::main {-jobs}
} -returnCodes error -match glob -result {usage: characterise.tcl*}

test main-3 {zero workers fail} -body {
    char::main {-jobs 0}
} -returnCodes error -result {-jobs must be a positive integer, got '0'}

# HAND CALCULATION
# Delay is ln 2 R C and the 20 to 80 % slew ln 4 R C, from the switch that closes at the
# input's midpoint, with C the load plus 2 fF inside. Rise energy beyond the load is
# 2 fF times VDD squared and fall energy is nil. The input is 3 fF, and the leak is
# VDD squared over 1 Mohm and 10 kohm in the state that closes its switch.
# An ideal switch flips at the first time step past the midpoint, so delays may be late
# by one step; that is the floor below which a difference is not counted.
set floor [expr {$char::most_step * 1e9 * 1.1}]

test ideal-1 {inverter delays and slews, rise and fall, match the hand figures} -body {
    set library [characterise_ideal [file join $cases ideal]]
    set timing [liberty::timing [liberty::cell $library ideal_inv] Y A]
    set up {expr {log(2) * 5.0 * ($load + 0.002)}}
    set down {expr {log(2) * 10.0 * ($load + 0.002)}}
    list [liberty::attribute $timing timing_sense] \
        [expr {[table_error [liberty::table $timing cell_rise] $up $floor] < 0.05}] \
        [expr {[table_error [liberty::table $timing cell_fall] $down $floor] < 0.05}] \
        [expr {[table_error [liberty::table $timing rise_transition] {expr {log(4) * 5.0 * ($load + 0.002)}} $floor] < 0.03}] \
        [expr {[table_error [liberty::table $timing fall_transition] {expr {log(4) * 10.0 * ($load + 0.002)}} $floor] < 0.03}]
} -output * -match glob -result {negative_unate 1 1 1 1}

test ideal-2 {inverter energy sits on the rising output and leakage on the high input} -body {
    set cell [liberty::cell [characterise_ideal [file join $cases ideal]] ideal_inv]
    set power [liberty::internal_power $cell Y A]
    set rise [dict get [liberty::table $power rise_power] rows]
    set fall [dict get [liberty::table $power fall_power] rows]
    set rise_ok [expr {[tcl::mathfunc::min {*}[concat {*}$rise]] > 0.95 * 0.00288
        && [tcl::mathfunc::max {*}[concat {*}$rise]] < 1.05 * 0.00288}]
    set fall_ok [expr {[tcl::mathfunc::max {*}[lmap value [concat {*}$fall] {expr {abs($value)}}]] < 0.01 * 0.00288}]
    set leakage {}
    foreach group [liberty::children $cell leakage_power] {
        lappend leakage [liberty::attribute $group when] [format %.4g [liberty::attribute $group value]]
    }
    set pin [liberty::child $cell pin A]
    set capacitance_ok [expr {abs([liberty::attribute $pin rise_capacitance] - 0.003) < 0.005 * 0.003
        && abs([liberty::attribute $pin fall_capacitance] - 0.003) < 0.005 * 0.003}]
    list $rise_ok $fall_ok [dict get $leakage A] [expr {[dict get $leakage !A] < 1}] $capacitance_ok
} -output * -match glob -result {1 1 1.426e+06 1 1}

test ideal-3 {buffer follows its input, with energy on the rising output and leakage on the low input} -body {
    set cell [liberty::cell [characterise_ideal [file join $cases ideal]] ideal_buf]
    set timing [liberty::timing $cell Y A]
    set power [liberty::internal_power $cell Y A]
    set rise [concat {*}[dict get [liberty::table $power rise_power] rows]]
    set fall [concat {*}[dict get [liberty::table $power fall_power] rows]]
    set leakage {}
    foreach group [liberty::children $cell leakage_power] {
        lappend leakage [liberty::attribute $group when] [format %.4g [liberty::attribute $group value]]
    }
    list [liberty::attribute $timing timing_sense] \
        [expr {[table_error [liberty::table $timing cell_rise] {expr {log(2) * 5.0 * ($load + 0.002)}} $floor] < 0.05}] \
        [expr {[table_error [liberty::table $timing cell_fall] {expr {log(2) * 10.0 * ($load + 0.002)}} $floor] < 0.05}] \
        [expr {[tcl::mathfunc::min {*}$rise] > 0.95 * 0.00288 && [tcl::mathfunc::max {*}$rise] < 1.05 * 0.00288}] \
        [expr {[tcl::mathfunc::max {*}[lmap value $fall {expr {abs($value)}}]] < 0.01 * 0.00288}] \
        [dict get $leakage !A]
} -output * -match glob -result {positive_unate 1 1 1 1 1.426e+06}

cleanupTests
file delete -force $scratch
