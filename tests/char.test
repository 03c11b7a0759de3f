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
} -result 6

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

test cells-9 {an arc of an unknown type fails} -setup {
    dict set cells::table broken_cell [dict replace [cells::cell ep_jamb_dff] arcs {{CK Q falling_edge}}]
} -body {
    cells::check broken_cell
} -cleanup {
    dict unset cells::table broken_cell
} -returnCodes error -result {arc {CK Q falling_edge} of broken_cell has an unknown type 'falling_edge'}

test cells-10 {a clock that is not an input fails} -setup {
    dict set cells::table broken_cell [dict replace [cells::cell ep_jamb_dff] clock Q]
} -body {
    cells::check broken_cell
} -cleanup {
    dict unset cells::table broken_cell
} -returnCodes error -result {clock Q of broken_cell is not an input}

test cells-11 {a state set from no input, or from the clock, fails} -body {
    set messages {}
    foreach state {{IQ E} {IQ CK} {IQ Q}} {
        dict set cells::table broken_cell [dict replace [cells::cell ep_jamb_dff] state $state]
        catch {cells::check broken_cell} message
        lappend messages $message
    }
    set messages
} -cleanup {
    dict unset cells::table broken_cell
} -result {{state IQ of broken_cell is set from 'E', which is not an input other than the clock} {state IQ of broken_cell is set from 'CK', which is not an input other than the clock} {state IQ of broken_cell is set from 'Q', which is not an input other than the clock}}

test cells-12 {edge and constraint arcs must start at the clock and end on the right pins} -body {
    set messages {}
    foreach arcs {{{D Q rising_edge}} {{CK Q setup_rising}} {{CK CK hold_rising}} {{D Q combinational}}} {
        dict set cells::table broken_cell [dict replace [cells::cell ep_jamb_dff] arcs $arcs]
        catch {cells::check broken_cell} message
        lappend messages $message
    }
    set messages
} -cleanup {
    dict unset cells::table broken_cell
} -result {{arc {D Q rising_edge} of broken_cell does not run from the clock} {arc {CK Q setup_rising} of broken_cell does not run from the clock to another input} {arc {CK CK hold_rising} of broken_cell does not run from the clock to another input} {arc {D Q combinational} of broken_cell does not suit a sequential cell}}

test cells-13 {a sequential arc in a combinational cell fails} -setup {
    dict set cells::table broken_cell [dict replace [cells::cell ep_inv_x1] arcs {{A Y rising_edge}}]
} -body {
    cells::check broken_cell
} -cleanup {
    dict unset cells::table broken_cell
} -returnCodes error -result {arc {A Y rising_edge} of broken_cell does not suit a combinational cell}

test cells-14 {a sequential cell without storage levels, or with a level naming no pin, fails} -body {
    set messages {}
    foreach storage {{} {A "!E"}} {
        dict set cells::table broken_cell [dict replace [cells::cell ep_jamb_dff] storage $storage]
        catch {cells::check broken_cell} message
        lappend messages $message
    }
    dict set cells::table broken_cell [dict remove [cells::cell ep_jamb_dff] storage]
    catch {cells::check broken_cell} message
    lappend messages $message
} -cleanup {
    dict unset cells::table broken_cell
} -result {{cell broken_cell has no storage nodes} {function '!E' uses E, which has no value} {cell broken_cell has no storage}}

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

# SEQUENTIAL
set flop [cells::cell ep_jamb_dff]
set flop_subckt [list ".subckt ep_jamb_dff D CK Q VDD VSS" ".ends"]
set typ {process tt vdd 1.2 temp 25}

test walk-1 {the CK-to-Q sequence clocks in 0, then Q rises in window 1 and falls in window 2} -body {
    set events [char::edge_events $flop]
    list [lmap event $events {char::output_level $flop [dict get $event after]}] \
        [lmap event $events {expr {[dict exists $event label] ? "[dict get $event label]:[char::switches $flop $event]" : "-"}}] \
        [dict get [lindex $events 0] before] [dict get [lindex $events 3] before] [dict get [lindex $events 6] after]
} -result {{0 0 0 1 1 1 0} {- - - 1:1 - - 2:1} {D 0 CK 0 IQ x} {D 1 CK 0 IQ 0} {D 0 CK 1 IQ 0}}

test walk-2 {the input sequence holds Q in every labelled window, D with CK low and high} -body {
    set events [char::pin_events $flop]
    lmap event $events {
        if {![dict exists $event label]} continue
        list [dict get $event label] [char::switches $flop $event] [dict get $event before CK] [dict get $event after IQ]
    }
} -result {{ckfall0 0 1 0} {ckrise0 0 0 0} {drise1 0 1 0} {dfall1 0 1 0} {drise0 0 0 0} {ckfall1 0 1 1} {ckrise1 0 0 1} {dfall0 0 0 1}}

test walk-3 {windows in which Q switches last as the load needs, the others ramp plus 1 ns} -body {
    lassign [char::event_times [char::edge_events $flop] 0.0186 0.18] times stop
    set ramp [expr {0.0186e-9 / 0.6}]
    list [format %.4g [expr {([lindex $times 1] - [lindex $times 0]) * 1e9}]] \
        [format %.4g [expr {([lindex $times 2] - [lindex $times 1]) * 1e9}]] \
        [format %.4g [expr {($stop - [lindex $times 6]) * 1e9}]]
} -result {19.03 1.031 19.03}

test deck-3 {a sequence deck measures delay and slew only where Q switches, from the window's start} -body {
    set events [char::edge_events $flop]
    set deck [char::sequence_deck "t" $flop_subckt $typ /n.spice $flop $events \
        [list [dict create tag 0_1 slew 0.0186 load 0.006]]]
    list [regexp -all -line {^meas tran delay} $deck] [regexp -all -line {^meas tran q\d_0_1 find v\(q\) at=} $deck] \
        [regexp -line {^VIN_CK ck 0 PWL\(0 0 \{t1\} 0 \{t1\+ramp\} \{vdd\} \{t2\} \{vdd\} \{t2\+ramp\} 0 \{t4\} 0 } $deck] \
        [regexp -line {^meas tran delay2_0_1 trig v\(ck\) val=0\.6 rise=1 td=\S+ targ v\(q\) val=0\.6 fall=1 td=\S+$} $deck] \
        [regexp -line {^meas tran input1_0_1 integ i\(vin_ck\) } $deck]
} -result {2 7 1 1 1}

test deck-4 {sequential leakage holds each instance's stored value by .nodeset and reads Q back} -body {
    set deck [char::leakage_deck ep_jamb_dff $flop_subckt $typ [cells::assignments {D CK IQ}] /n.spice \
        [dict get $flop storage] Q]
    list [regexp -all -line {^\.nodeset } $deck] [regexp -line {^XS5 high vss q_5 supply5 vss ep_jamb_dff$} $deck] \
        [regexp -line {^\.nodeset v\(xs5\.a\)=0 v\(xs5\.b\)=1\.2 v\(xs5\.sa\)=0 v\(xs5\.sb\)=1\.2$} $deck] \
        [regexp -line {^\.nodeset v\(xs6\.a\)=1\.2 v\(xs6\.b\)=0 v\(xs6\.sa\)=1\.2 v\(xs6\.sb\)=0$} $deck] \
        [regexp -line {^let level5 = v\(q_5\)$} $deck] [regexp -line {^\* ep_jamb_dff, leakage in every state$} $deck]
} -result {8 1 1 1 1 1}

test deck-5 {a hold run clocks 0 in, holds D at 1 over the edge and lets it fall after} -body {
    set deck [char::constraint_deck ep_jamb_dff $flop_subckt $typ /n.spice $flop \
        {kind hold rises 0 data_slew 0.0186 clock_slew 0.3294}]
    set timing [char::constraint_timing 0.0186 0.3294]
    list [regexp -line {^VIN_D d 0 PWL\(0 0 \S+ 0 \S+ \{vdd\} \{\S+\+offset\*1e-12\} \{vdd\} \{\S+\+offset\*1e-12\} 0\)$} $deck] \
        [regexp -line {^VIN_CK ck 0 PWL\(0 0 1e-10 0 \S+ \{vdd\} \S+ \{vdd\} \S+ 0 \S+ 0 \S+ \{vdd\}\)$} $deck] \
        [regexp -line {^CLOAD q 0 1e-15$} $deck] \
        [regexp -line {^meas tran reference trig v\(ck\) val=0\.6 rise=2 targ v\(q\) val=0\.6 rise=1 td=} $deck] \
        [regexp -all -line {^meas tran worst min v\(q\) from=\$check to=\$finish$} $deck] \
        [regexp -line "^repeat [dict get $timing bisections]$" $deck] \
        [regexp -line "^set offset = [dict get $timing high]$" $deck] [regexp -line "^set offset = [dict get $timing low]$" $deck]
} -result {1 1 1 1 3 1 1 1}

test timing-1 {at both ends of every bracket D keeps its distance from the clock ramp and moves only after the clock-in} -body {
    set wrong {}
    foreach data_slew $char::constraint_slews {
        foreach clock_slew $char::constraint_slews {
            set timing [char::constraint_timing $data_slew $clock_slew]
            dict with timing {}
            set clock_start [expr {$edge - $clock_ramp / 2}]
            set clock_end [expr {$edge + $clock_ramp / 2}]
            set checks [list \
                far_setup [expr {$clock_start - ($edge - $high * 1e-12 + $data_ramp / 2) - $char::clear}] \
                far_hold [expr {($edge + $high * 1e-12 - $data_ramp / 2) - $clock_end - $char::clear}] \
                near_setup [expr {($edge - $low * 1e-12 - $data_ramp / 2) - $clock_end - $char::past}] \
                near_hold [expr {$clock_start - ($edge + $low * 1e-12 + $data_ramp / 2) - $char::past}]]
            foreach {name distance} $checks {
                if {$distance < -1e-18 || $distance > 1.01e-12} {
                    lappend wrong "$data_slew $clock_slew $name $distance"
                }
            }
            if {$edge - $high * 1e-12 - $data_ramp / 2 < $free - 1e-18
                    || $edge + $low * 1e-12 - $data_ramp / 2 < $free + $fast_ramp
                    || $fall + $fast_ramp + $char::clear > $clock_start + 1e-18} {
                lappend wrong "$data_slew $clock_slew order"
            }
            if {$high - $low > (1 << $bisections) || $high - $low <= (1 << ($bisections - 1))} {
                lappend wrong "$data_slew $clock_slew bisections $bisections"
            }
        }
    }
    set wrong
} -result {}

# BISECTION
set bracket {low -331 high 631}

test bisect-1 {a converged bisection gives its passing end in ns} -body {
    char::constraint_value $bracket {high_passes 1 low_passes 0 low -58 high -57 trials 12}
} -result -0.057

test bisect-2 {a bracket just past 1 ps wide has not converged} -body {
    char::constraint_value $bracket {high_passes 1 low_passes 0 low -58 high -56.999 trials 12}
} -returnCodes error -result {the bisection did not converge: -58 to -56.999 ps after 12 trials}

test bisect-3 {a far end that fails, or a near end that passes, means the bracket does not hold the edge} -body {
    list [catch {char::constraint_value $bracket {high_passes 0 low_passes 0 low -331 high 631 trials 2}} first] $first \
        [catch {char::constraint_value $bracket {high_passes 1 low_passes 1 low -331 high 631 trials 2}} second] $second
} -result {1 {the far end of the bracket (631 ps) fails, so the bracket does not hold the edge} 1 {the near end of the bracket (-331 ps) passes, so the bracket does not hold the edge}}

test bisect-4 {an edge next to either end of the bracket is refused, never returned} -body {
    list [catch {char::constraint_value $bracket {high_passes 1 low_passes 0 low 630 high 631 trials 12}} first] $first \
        [catch {char::constraint_value $bracket {high_passes 1 low_passes 0 low -331 high -330 trials 12}} second] $second
} -result {1 {the edge lies at the end of the bracket (630 to 631 ps in -331 to 631 ps)} 1 {the edge lies at the end of the bracket (-331 to -330 ps in -331 to 631 ps)}}

# The bisection in ngspice on a source whose level is the offset, passing from edge up
proc bisection_run {edge low high} {
    set bisections [expr {int(ceil(log($high - $low) / log(2)))}]
    set deck [join [list "* mock bisection" ".param offset=0" "VA a 0 {offset}" "RA a 0 1k" .control \
        {*}[char::bisection_control op {} [list "let pass = v(a) ge $edge"] $low $high $bisections] .endc .end] \n]
    set dir [file join $::scratch bisect[incr ::bisection_count]]
    spice::prepare $dir "$deck\n"
    set job [dict create name bisect dir $dir low $low high $high]
    set results [spice::run_all [list $job] 1 [list apply {{job output} {
        spice::read_results $output [char::bisection_names]}}]]
    return [char::constraint_value $job [dict get $results bisect]]
}
set bisection_count 0

test bisect-5 {ngspice bisects to the ps above the edge, in both halves of the bracket} -body {
    list [bisection_run 37.5 -331 631] [bisection_run -212.25 -331 631] [bisection_run 600 -331 631]
} -result {0.038 -0.212 0.6}

test bisect-6 {an edge outside the bracket, or beside its end, fails in ngspice as in the reader} -body {
    list [catch {bisection_run -500 -331 631} first] $first [catch {bisection_run 700 -331 631} second] $second \
        [catch {bisection_run 630.5 -331 631} third] $third
} -result {1 {the near end of the bracket (-331 ps) passes, so the bracket does not hold the edge} 1 {the far end of the bracket (631 ps) fails, so the bracket does not hold the edge} 1 {the edge lies at the end of the bracket (630 to 631 ps in -331 to 631 ps)}}

set constraint_job [dict create kind constraint names [concat reference [char::bisection_names] retries] low -331 high 631]
proc constraint_log {name} {
    return [spice::read_text [file join $::cases constraint $name.txt]]
}

test constraint-1 {a complete constraint log gives its entry} -body {
    dict get [char::read_job $constraint_job [constraint_log complete]] value
} -result -0.06

test constraint-2 {a constraint log without one of its results, with one garbled, or empty, fails} -body {
    list [catch {char::read_job $constraint_job [constraint_log missing_high]} first] $first \
        [catch {char::read_job $constraint_job [constraint_log garbled_high]} second] $second \
        [catch {char::read_job $constraint_job [constraint_log empty]} third] $third
} -result {1 {no high in the log} 1 {high is not a number: '-6O'} 1 {no reference in the log}}

# SEQUENTIAL RESULTS
test states-1 {a stored value just inside the margin passes, just past it fails} -body {
    set job [dict create cell ep_jamb_dff vdd 1.2 states {{D 0 CK 0 IQ 1} {D 1 CK 1 IQ 0}}]
    list [catch {char::check_states $job {level0 1.19761 level1 0.00239}}] \
        [catch {char::check_states $job {level0 1.19759 level1 0.0}} message] $message
} -result {0 1 {state !D&!CK&Q did not hold in the operating point (1.19759 V, expected 1.2 V)}}

test states-2 {Q must sit at its walked level at the end of every window} -body {
    set events [char::edge_events $flop]
    set job [dict create cell ep_jamb_dff vdd 1.2 events $events points {{tag 0_0}}]
    set values {q1_0_0 0 q2_0_0 0 q3_0_0 0 q4_0_0 1.2 q5_0_0 1.2 q6_0_0 1.2 q7_0_0 0.00241}
    char::check_sequence $job $values
} -returnCodes error -result {output did not settle at point 0_0, event 7 (0.00241 V, expected 0.0 V)}

test when-2 {the stored value appears as the output that shows it} -body {
    list [char::state_when $flop {D 0 CK 1 IQ 1}] [char::state_when $flop {D 1 CK 0 IQ 0}]
} -result {!D&CK&Q D&!CK&!Q}

test greatest-1 {each entry is the greatest over the rows, whichever row holds it} -body {
    list [char::greatest {{1 5 3} {2 4 3}}] [char::greatest {{2 4 3} {1 5 3}}]
} -result {{2 5 3} {2 5 3}}

test pins-1 {input energy less the leakage before and after the edge, and charge as capacitance} -body {
    set events [list [dict create pin CK rises 1 window long label ckrise0 before {D 0 CK 0 IQ 0} after {D 0 CK 1 IQ 0}] \
        [dict create pin CK rises 0 window long label ckfall0 before {D 0 CK 1 IQ 0} after {D 0 CK 0 IQ 0}]]
    set job [dict create vdd 1.2 events $events points {{tag 1_1 slew 0.0966 load 0.006}}]
    set watts [dict create {D 0 CK 0 IQ 0} 1e-9 {D 0 CK 1 IQ 0} 3e-9]
    set figures [char::pin_figures $job {supplyckrise0_1_1 -1e-14 inputckrise0_1_1 -6e-15 supplyckfall0_1_1 -2e-14 inputckfall0_1_1 4.8e-15} $watts]
    lassign [char::window 0.0966 0.006] ramp span
    set rise [expr {(1.2e-14 - 1e-9 * $ramp / 2 - 3e-9 * ($span - $ramp / 2)) * 1e12}]
    set fall [expr {(2.4e-14 - 3e-9 * $ramp / 2 - 1e-9 * ($span - $ramp / 2)) * 1e12}]
    list [expr {abs([dict get $figures ckrise0 energy] - $rise) < 1e-12}] \
        [expr {abs([dict get $figures ckfall0 energy] - $fall) < 1e-12}] \
        [format %.4g [dict get $figures ckrise0 capacitance]] [format %.4g [dict get $figures ckfall0 capacitance]]
} -result {1 1 0.005 0.004}

# Fake results for every run of the flop at typ: one value per constraint entry, one figure
# for everything else, and the values of overrides where a run's name matches
proc fake_flop {overrides} {
    set corner {process tt vdd 1.2 temp 25}
    set jobs [char::sequential_jobs ep_jamb_dff $::flop typ_1p20V_25C $corner $::flop_subckt /n.spice \
        [file join $::scratch assemble]]
    set results [dict create]
    foreach job $jobs {
        set values [dict create]
        foreach name [dict get $job names] {
            dict set values $name [expr {[string match current* $name] ? -1e-10 : [string match level* $name] ? 0 : 1e-12}]
        }
        if {[dict get $job kind] eq "constraint"} {
            set code [expr {([dict get $job type] eq "setup_rising" ? 1 : -1) * ([dict get $job rises] ? 100 : 200)}]
            dict set values value [expr {($code + [dict get $job row] * 10 + [dict get $job column]) * 1e-3}]
        }
        foreach {pattern name value} $overrides {
            if {[string match $pattern [dict get $job name]]} {
                dict set values $name $value
            }
        }
        dict set results [dict get $job name] $values
    }
    set entry [char::sequential_entry [dict create name ep_jamb_dff kind sequential area 1 pins {} leakage {}] \
        $::flop typ_1p20V_25C $corner $jobs $results]
    set data [dict create name test vdd 1.2 temp 25 slews $char::slews loads $char::loads \
        constraint_slews $char::constraint_slews cells [list $entry]]
    return [list [llength $jobs] [liberty::cell [liberty::parse [liberty::write $data]] ep_jamb_dff]]
}

test assemble-1 {constraint entries sit at data slew by clock slew, each type and edge in its own table} -body {
    lassign [fake_flop {}] count cell
    set wrong {}
    foreach type {setup_rising hold_rising} sign {1 -1} {
        foreach table {rise_constraint fall_constraint} base {100 200} {
            set read [liberty::table [liberty::timing $cell D CK $type] $table]
            foreach data_slew $char::constraint_slews row {0 1 2} {
                foreach clock_slew $char::constraint_slews column {0 1 2} {
                    set expected [expr {($sign * $base + $row * 10 + $column) * 1e-3}]
                    if {abs([liberty::value $read $data_slew $clock_slew] - $expected) > 1e-9} {
                        lappend wrong "$type $table $row $column"
                    }
                }
            }
        }
    }
    list $count $wrong [llength [liberty::children $cell leakage_power]] \
        [liberty::attribute [liberty::child $cell pin CK] clock] \
        [liberty::attribute [liberty::timing $cell Q CK rising_edge] timing_sense]
} -result {43 {} 8 true non_unate}

test assemble-2 {pin capacitance is the greater over the states, whichever state holds it} -body {
    set picked {}
    foreach {first second} {-6e-15 -7.2e-15 -7.2e-15 -6e-15} {
        lassign [fake_flop [list */pins inputckrise0_1_1 $first */pins inputckrise1_1_1 $second]] count cell
        lappend picked [liberty::attribute [liberty::child $cell pin CK] rise_capacitance]
    }
    set picked
} -result {0.006 0.006}

test assemble-3 {input energy is the greater over the states, entry by entry, whichever state holds it} -body {
    set picked {}
    foreach {first second} {-2e-14 -1e-14 -1e-14 -2e-14} {
        lassign [fake_flop [list */pins supplydrise1_2_1 $first */pins supplydrise0_2_1 $second]] count cell
        set table [liberty::table [liberty::pin_power $cell D] rise_power]
        lappend picked [expr {[liberty::value $table 0.3294] > 0.0239 && [liberty::value $table 0.3294] < 0.024}]
    }
    set picked
} -result {1 1}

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
