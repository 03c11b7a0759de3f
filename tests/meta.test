package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join $tests .. bench meta.tcl]
source [file join $tests .. char liberty.tcl]

set cases [file join $tests cases meta]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] meta-test-[pid]]
file mkdir $scratch

# IDEAL LATCH
# tau = (C + 2 Cc) / (gm - 1/R) of tests/cases/meta/ideal_latch.sp
set hand_tau [expr {(10e-15 + 2 * 2e-15) / (200e-6 - 1 / 50e3)}]

proc ideal {name args} {
    return [meta::settings [list -header [file join $::cases header.spice] -netlist [file join $::cases ideal_latch.sp] \
        -dir [file join $::scratch $name] -vdd 1.2 -cell ideal_latch -inverter "" -slave "" -jobs 8 {*}$args]]
}

proc within {value reference share} {
    expr {abs($value - $reference) <= $share * $reference}
}

set plain [meta::measure [ideal plain]]

# The balance point of the first run lies on a probe of the first round: with 8 jobs and two
# searches each round tries 4 offsets, the first at a fifth of the bracket.
set d0 [expr {[tcl::mathop::+ {*}[dict get $plain brackets tau1]] / 2.0}]
set reach 100e-12
set edge_run [meta::measure [ideal edge -bracket [list [expr {$d0 - $reach}] [expr {$d0 + 4 * $reach}]]]]

test latch-1 {tau1 of the ideal latch lies within 5 % of the hand value} -body {
    within [dict get $plain fits tau1 tau] $hand_tau 0.05
} -result 1

test latch-2 {tau0 of the ideal latch lies within 5 % of the hand value} -body {
    within [dict get $plain fits tau0 tau] $hand_tau 0.05
} -result 1

test latch-3 {the fit is made on the deep part, with a bracket 100 times under the smallest offset} -body {
    set fit [dict get $plain fits tau1]
    list [expr {[dict get $fit points] >= 4}] [expr {[dict get $fit bracket] * 100 <= [meta::smallest_offset]}]
} -result {1 1}

test latch-4 {with the balance point on a bracket edge both taus stay within 5 %} -body {
    list [within [dict get $edge_run fits tau1 tau] $hand_tau 0.05] [within [dict get $edge_run fits tau0 tau] $hand_tau 0.05]
} -result {1 1}

test latch-5 {the balance point did lie on a probe of the first round} -body {
    set low [lindex [dict get $edge_run brackets tau1] 0]
    expr {abs($low - $d0) < 1e-19 || abs([lindex [dict get $edge_run brackets tau1] 1] - $d0) < 1e-19}
} -result 1

test latch-6 {the small-signal estimate of the ideal latch meets the hand value within 1 %} -body {
    set small [dict get $plain small]
    list [within [dict get $small tau] $hand_tau 0.01] [within [dict get $small c1] 14e-15 0.01] \
        [within [dict get $small gm1] 180e-6 0.01] [within [dict get $small coupling] 2e-15 0.01]
} -result {1 1 1 1}

test latch-7 {a latch whose Q does not resolve in the longest window fails with its own message} -body {
    set settings [meta::settings [list -header [file join $cases header.spice] -netlist [file join $cases ideal_latch.sp] \
        -dir [file join $scratch slow] -vdd 1.2 -cell slow_latch -storage {x1.a x1.b} -inverter "" -slave "" -jobs 8]]
    list [catch {meta::measure $settings} message] $message
} -match glob -result {1 {nominal_rise did not resolve within * ps after the edge*}}

# SMALL SIGNAL
test small-1 {C counts the coupling twice and Gm is the transconductance less the conductance} -body {
    set omega [expr {2 * acos(-1) * $meta::frequency}]
    set values [dict create aa_re 2e-5 aa_im [expr {12e-15 * $omega}] ab_re 2e-4 ab_im [expr {-2e-15 * $omega}] \
        ba_re 2e-4 ba_im [expr {-2e-15 * $omega}] bb_re 2e-5 bb_im [expr {12e-15 * $omega}]]
    set small [meta::small_signal $values]
    list [format %.2f [expr {[dict get $small c1] * 1e15}]] [format %.1f [expr {[dict get $small gm1] * 1e6}]] \
        [format %.3f [expr {[dict get $small tau] * 1e12}]]
} -result {14.00 180.0 77.778}

test small-2 {a held point that does not regenerate fails} -body {
    set values [dict create aa_re 2e-4 aa_im 1e-6 ab_re 1e-4 ab_im 0 ba_re 1e-4 ba_im 0 bb_re 2e-4 bb_im 1e-6]
    list [catch {meta::small_signal $values} message] $message
} -result {1 {the held point does not regenerate: Gm1 -0.0001 S, Gm2 -0.0001 S}}

test wiring-1 {wiring at a node counts the coupling to the other node once more} -body {
    set text ".subckt cell A B\nC1 a b 1.2f\nC2 a VDD 2e-15\nC3 b VSS 0.5f\nC4 a b 0.3f\n.ends"
    set wiring [meta::wiring $text cell]
    set a [meta::node_wiring $wiring a b]
    list [format %.2f [expr {[dict get $a effective] * 1e15}]] [format %.2f [expr {[dict get $a coupling] * 1e15}]]
} -result {5.00 1.50}

test wiring-3 {the pieces of a net split by resistors count as the net} -body {
    set text ".subckt cell A B\nR1 a a__label0xt1 10\nC1 a__label0xt1 b__label1xn0 1.2f\nC2 a__label0xn2 VDD 2e-15\nC3 b__label1xt0 VSS 0.5f\nC4 a__a_12_n30t4 b 0.3f\nC5 a__label0xt1 a__label0xn2 0.7f\n.ends"
    set wiring [meta::wiring $text cell]
    set a [meta::node_wiring $wiring a b]
    list [format %.2f [expr {[dict get $a effective] * 1e15}]] [format %.2f [expr {[dict get $a coupling] * 1e15}]]
} -result {5.00 1.50}

test wiring-4 {a storage node that no capacitor touches fails} -body {
    set wiring [meta::wiring ".subckt cell A B\nC1 a_1 VSS 1f\nC2 b VSS 1f\n.ends" cell]
    list [catch {meta::node_wiring $wiring a b} message] $message
} -result {1 {no capacitor of the netlist touches a}}

test wiring-2 {a capacitance that cannot be read fails} -body {
    list [catch {meta::wiring ".subckt cell A\nC1 a b 1.2x\n.ends" cell} message] $message
} -result {1 {capacitance '1.2x' cannot be read}}

# FIT
# Points on delay = c - tau ln(offset) with tau 50 ps, nominal 100 ps
proc line_points {tau offsets intercept} {
    lmap offset $offsets {list $offset [expr {$intercept - $tau * log($offset)}]}
}

test fit-1 {an exact line gives its tau and a zero residual} -body {
    set fit [meta::fit [line_points 50e-12 {1e-12 1e-13 1e-14 1e-15 1e-16} -1.0e-9] 100e-12]
    list [format %.4f [expr {[dict get $fit tau] * 1e12}]] [expr {[dict get $fit residual] < 1e-15}] [dict get $fit points]
} -result {50.0000 1 5}

test fit-2 {a point just short of three tau past nominal is left out, one just past is kept} -body {
    set intercept [expr {100e-12 + 3 * 50e-12 + 50e-12 * log(1e-12)}]
    set fit [meta::fit [line_points 50e-12 {1.001e-12 0.999e-12 1e-13 1e-14 1e-15} $intercept] 100e-12]
    list [dict get $fit points] [dict get $fit most_offset]
} -result {4 0.999e-12}

test fit-3 {too few deep points fail} -body {
    list [catch {meta::fit [line_points 50e-12 {1e-13 1e-14 1e-15} -1.0e-9] 100e-12} message] $message
} -result {1 {3 of 3 points lie 3 tau past the nominal delay of 100.0 ps, and the fit needs 4}}

test fit-4 {a delay that does not grow as the offset shrinks fails} -body {
    set points [lmap offset {1e-13 1e-14 1e-15 1e-16} {list $offset [expr {1e-9 + 50e-12 * log($offset)}]}]
    list [catch {meta::fit $points 100e-12} message] $message
} -result {1 {the delay does not grow as the offset shrinks}}

test fit-5 {t_a is the offset at which the fitted delay meets the nominal one} -body {
    set fit [meta::fit [line_points 50e-12 {1e-13 1e-14 1e-15 1e-16} [expr {100e-12 + 50e-12 * log(20e-12)}]] 100e-12]
    format %.3f [expr {[dict get $fit ta] * 1e12}]
} -result 20.000

test pair-1 {unequal tau1 and tau0 in both orders give the same tau and mismatch} -body {
    lmap pair [list [meta::tau_pair 50e-12 60e-12] [meta::tau_pair 60e-12 50e-12]] {
        format "%.0f ps %.4f %%" [expr {[dict get $pair tau] * 1e12}] [dict get $pair mismatch]
    }
} -result {{60 ps 18.1818 %} {60 ps 18.1818 %}}

# BISECTION
test narrow-1 {the bracket closes on the first offset that kept the old value} -body {
    set search [meta::search master 1 0.0 10.0]
    set search [meta::narrow $search {{2.0 new} {4.0 new} {6.0 old} {8.0 old}}]
    list [dict get $search low] [dict get $search high] [dict get $search disorder]
} -result {4.0 6.0 0}

test narrow-2 {a new value past an old one is counted and the first old offset still closes} -body {
    set search [meta::search master 1 0.0 10.0]
    set search [meta::narrow $search {{2.0 new} {4.0 old} {6.0 new} {8.0 old}}]
    list [dict get $search low] [dict get $search high] [dict get $search disorder]
} -result {2.0 4.0 1}

test narrow-3 {a bracket in which no offset took the new value fails} -body {
    set search [meta::narrow [meta::search master 1 0.0 10.0] {{2.0 old} {4.0 old}}]
    list [catch {meta::check_bracket tau1 $search} message] $message
} -result {1 {tau1: no offset took the new value, so the bracket does not hold the balance point}}

test narrow-4 {a bracket in which every offset took the new value fails} -body {
    set search [meta::narrow [meta::search master 1 0.0 10.0] {{2.0 new} {4.0 new}}]
    list [catch {meta::check_bracket tau0 $search} message] $message
} -result {1 {tau0: every offset took the new value, so the bracket does not hold the balance point}}

# READING
test read-1 {a garbled number in the log fails} -body {
    list [catch {meta::read_values "r_end = 1.2e-9\nr_q = 1.O5\n"} message] $message
} -result {1 {r_q is not a number: '1.O5'}}

test read-2 {an ngspice error voids the run} -body {
    list [catch {meta::read_values "r_end = 1.2e-9\nError: measure  crossing  failed\n"} message] $message
} -result {1 {ngspice: Error: measure  crossing  failed}}

test read-3 {a missing value fails} -body {
    set job [dict create kind probe stage master sense 1 vdd 1.2]
    list [catch {meta::read_transient $job "r_end = 1.2e-9\nr_q = 0.1\nr_first = 0.05\n"} message] $message
} -result {1 {no r_second in the log}}

test read-4 {both storage nodes low at the end fails} -body {
    set job [dict create kind probe stage master sense 1 vdd 1.2]
    list [catch {meta::read_transient $job "r_end = 1e-9\nr_q = 0\nr_first = 0.05\nr_second = 0.06\n"} message] $message
} -result {1 {both master nodes are low at the end}}

test read-5 {outcomes: first node low takes a 1, second node low keeps it, neither is open} -body {
    set job [dict create kind probe stage master sense 1 vdd 1.2]
    lmap pair {{0.05 1.1} {1.1 0.05} {0.6 0.6}} {
        lassign $pair first second
        dict get [meta::read_transient $job "r_end = 1e-9\nr_q = 0\nr_first = $first\nr_second = $second\n"] outcome
    }
} -result {new old open}

test settings-1 {a missing netlist fails} -body {
    list [catch {meta::settings [list -header [file join $cases header.spice] -netlist [file join $cases none.sp] \
        -dir $scratch -vdd 1.2]} message] $message
} -match glob -result {1 {netlist not found: *none.sp}}

test settings-2 {a garbled supply fails} -body {
    list [catch {meta::settings [list -header [file join $cases header.spice] -netlist [file join $cases ideal_latch.sp] \
        -dir $scratch -vdd 1,2 -cell ideal_latch -inverter ""]} message] $message
} -result {1 {the supply must be a positive number of volts, got '1,2'}}

test settings-4 {a garbled temperature fails} -body {
    list [catch {meta::settings [list -header [file join $cases header.spice] -netlist [file join $cases ideal_latch.sp] \
        -dir $scratch -vdd 1.2 -temp 2S -cell ideal_latch -inverter ""]} message] $message
} -result {1 {the temperature must be a number of degrees C, got '2S'}}

test settings-5 {a given temperature follows the header in every deck} -body {
    set settings [meta::settings [list -header [file join $cases header.spice] -netlist [file join $cases ideal_latch.sp] \
        -dir $scratch -vdd 1.2 -temp 125 -cell ideal_latch -inverter "" -slave ""]]
    dict set settings nominal 0.0
    lrange [split [meta::transient_deck $settings probe master 1 0.0 1e-9] \n] 1 3
} -match glob -result {{.include *header.spice} {.include *ideal_latch.sp} {.temp 125}}

test settings-3 {a cell without a CK pin fails} -body {
    set netlist [file join $scratch nock.sp]
    spice::write_text $netlist ".subckt nock D Q VDD VSS\nR1 D Q 1k\n.ends\n"
    list [catch {meta::settings [list -header [file join $cases header.spice] -netlist $netlist \
        -dir $scratch -vdd 1.2 -cell nock -inverter ""]} message] $message
} -result {1 {nock has no pin CK}}

# SECOND OPINIONS ON THE KIT'S TYPICAL CORNER
proc typical_header {} {
    set header [file join $::scratch typical.spice]
    spice::write_text $header "* typical corner\n.lib [spice::models] mos_tt\n.temp 25\n.param vdd=1.2\n"
    return $header
}

proc extracted {cell} {
    set netlist [file join $::tests .. build extracted $cell.spice]
    if {![file readable $netlist]} {
        error "$netlist is missing; make extract writes it"
    }
    return $netlist
}

# The bench's CK-to-Q runs on the extracted ep_jamb_dff against the committed typical
# Liberty, at the bench's CK slew (the tables' least) and its 2 fF load
test ckq-1 {CK-to-Q of ep_jamb_dff in this bench meets the committed typical Liberty within 5 %} -body {
    set settings [meta::settings [list -header [typical_header] -netlist [extracted ep_jamb_dff] \
        -dir [file join $scratch ckq] -vdd 1.2 -inverter "" -jobs 2]]
    dict set settings nominal 0.0
    set values [meta::run_jobs $settings [meta::nominal_jobs $settings]]

    set ours [liberty::parse [spice::read_text [file join $tests .. lib epochsync_typ_1p20V_25C.lib]]]
    set timing [liberty::timing [liberty::cell $ours ep_jamb_dff] Q CK]
    set slew [expr {0.6 * $meta::ramp * 1e9}]
    set load [expr {$meta::load * 1e12}]
    set rise [expr {[liberty::interpolate [liberty::table $timing cell_rise] $slew $load] * 1e-9}]
    set fall [expr {[liberty::interpolate [liberty::table $timing cell_fall] $slew $load] * 1e-9}]
    set bench_rise [dict get $values nominal_rise half]
    set bench_fall [dict get $values nominal_fall half]
    puts [format "ckq-1: ep_jamb_dff CK-to-Q rise %.1f and fall %.1f ps in this bench, %.1f and %.1f ps from lib/" \
        [expr {$bench_rise * 1e12}] [expr {$bench_fall * 1e12}] [expr {$rise * 1e12}] [expr {$fall * 1e12}]]
    list [within $bench_rise $rise 0.05] [within $bench_fall $fall 0.05]
} -result {1 1}

# FO4 SECOND OPINION
# The FO4 routine on the kit's sg13g2_inv_1, extracted by make extract, against the kit's
# typical Liberty at the timed stage's input slews and a load of four A pins
test fo4-1 {FO4 of sg13g2_inv_1 meets the kit's typical Liberty within 30 %} -body {
    set netlist [extracted sg13g2_inv_1]
    set header [typical_header]
    set pins [spice::subckt_pins [spice::read_subckt [spice::read_text $netlist] sg13g2_inv_1]]
    set settings [dict create header $header netlist $netlist dir [file join $scratch fo4] vdd 1.2 jobs 1 \
        inverter sg13g2_inv_1 inverter_pins $pins]
    set simulated [meta::fo4 $settings]

    set kit [liberty::parse [spice::read_text [spice::kit_file libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]]]
    set cell [liberty::cell $kit sg13g2_inv_1]
    set load [expr {4 * [liberty::attribute [liberty::child $cell pin A] capacitance]}]
    set timing [liberty::timing $cell Y A]
    set rise [liberty::interpolate [liberty::table $timing cell_rise] [expr {[dict get $simulated slew_fall] * 1e9}] $load]
    set fall [liberty::interpolate [liberty::table $timing cell_fall] [expr {[dict get $simulated slew_rise] * 1e9}] $load]
    set tables [expr {($rise + $fall) / 2 * 1e-9}]
    puts [format "fo4-1: sg13g2_inv_1 FO4 %.1f ps in this bench, %.1f ps from the kit tables (load %.2f fF, input slews %.1f and %.1f ps)" \
        [expr {[dict get $simulated fo4] * 1e12}] [expr {$tables * 1e12}] [expr {$load * 1e3}] \
        [expr {[dict get $simulated slew_rise] * 1e12}] [expr {[dict get $simulated slew_fall] * 1e12}]]
    within [dict get $simulated fo4] $tables 0.30
} -result 1

file delete -force $scratch
cleanupTests
