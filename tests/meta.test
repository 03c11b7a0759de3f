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
        -dir [file join $::scratch $name] -vdd 1.2 -cell ideal_latch -inverter "" -storage {x1.a x1.b} -slave "" \
        -jobs 8 {*}$args]]
}

proc within {value reference share} {
    expr {abs($value - $reference) <= $share * $reference}
}

set plain [meta::measure [ideal plain]]

# The balance point of the first run lies on a probe of the first round, which splits the
# bracket in three. The bracket stays inside the default one, so the edge does not move.
set d0 [expr {[tcl::mathop::+ {*}[dict get $plain brackets tau1]] / 2.0}]
set reach 30e-12
set edge_run [meta::measure [ideal edge -bracket [list [expr {$d0 - $reach}] [expr {$d0 + 2 * $reach}]]]]

test latch-1 {tau1 of the ideal latch lies within 5 % of the hand value} -body {
    puts [format "latch-1: tau1 %.2f and tau0 %.2f ps against %.2f ps" [expr {[dict get $plain fits tau1 tau] * 1e12}] \
        [expr {[dict get $plain fits tau0 tau] * 1e12}] [expr {$hand_tau * 1e12}]]
    within [dict get $plain fits tau1 tau] $hand_tau 0.05
} -result 1

test latch-2 {tau0 of the ideal latch lies within 5 % of the hand value} -body {
    within [dict get $plain fits tau0 tau] $hand_tau 0.05
} -result 1

test latch-3 {the fit is made on the deep part, with a bracket 100 times under the smallest offset} -body {
    set fit [dict get $plain fits tau1]
    list [expr {[dict get $fit points] >= 4}] [expr {[dict get $fit bracket] * 100 <= [meta::smallest_offset [dict get $plain timing]]}]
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
    list [catch {meta::measure [ideal slow -cell slow_latch]} message] $message
} -match glob -result {1 {nominal_rise did not resolve within * ps after the edge*}}

# STIMULUS FROM THE OPERATING POINT
# The latch with 4757 times the capacitance: tau of 370 ns, the loads-off figure of ep_rsync_dff
# at ss, 0.6 V, -25 C. The step follows tau_ss, so the run costs what the 78 ps latch costs.
set huge_tau [expr {(47.57e-12 + 2 * 9.514e-12) / (200e-6 - 1 / 50e3)}]
set huge [meta::measure [ideal huge -cell huge_latch]]

test huge-1 {an ideal latch of tau 370 ns is measured within 5 %} -body {
    puts [format "huge-1: tau1 %.2f and tau0 %.2f ns against %.2f ns, %d runs and %d time points (78 ps latch: %d and %d)" \
        [expr {[dict get $huge fits tau1 tau] * 1e9}] [expr {[dict get $huge fits tau0 tau] * 1e9}] [expr {$huge_tau * 1e9}] \
        [dict get $huge runs] [dict get $huge points] [dict get $plain runs] [dict get $plain points]]
    list [within [dict get $huge fits tau1 tau] $huge_tau 0.05] [within [dict get $huge fits tau0 tau] $huge_tau 0.05]
} -result {1 1}

test huge-2 {the 370 ns latch stays inside the budget, in no more runs and time points than the 78 ps latch and a fifth} -body {
    list [expr {[dict get $huge runs] <= $meta::most_runs}] [expr {[dict get $huge points] <= $meta::most_points}] \
        [expr {[dict get $huge runs] <= 1.2 * [dict get $plain runs]}] [expr {[dict get $huge points] <= 1.2 * [dict get $plain points]}]
} -result {1 1 1 1}

test huge-3 {the step is tau_ss / 50 and the ramps ten steps, with no cap in picoseconds} -body {
    set timing [dict get $huge timing]
    list [within [dict get $timing step] [expr {$huge_tau / 50}] 0.01] [within [dict get $timing ramp] [expr {$huge_tau / 5}] 0.01]
} -result {1 1}

# At 0.6 V a write conductance of 250 uS takes over 1 ns, longer than the old fixed 1 ns period
set slow_write_tau [expr {(100e-15 + 2 * 20e-15) / (200e-6 - 1 / 50e3)}]
set slow_write [meta::measure [ideal slow_write -cell slow_write_latch -vdd 0.6]]

test write-1 {a 0.6 V latch whose write needs more than 1 ns is measured within 5 %} -body {
    set timing [dict get $slow_write timing]
    puts [format "write-1: writes %.3f and %.3f ns, tau1 %.1f and tau0 %.1f ps against %.1f ps" \
        [expr {[dict get $timing write1] * 1e9}] [expr {[dict get $timing write0] * 1e9}] \
        [expr {[dict get $slow_write fits tau1 tau] * 1e12}] [expr {[dict get $slow_write fits tau0 tau] * 1e12}] \
        [expr {$slow_write_tau * 1e12}]]
    list [expr {[dict get $timing write1] > 1e-9}] [expr {[dict get $timing write0] > 1e-9}] \
        [within [dict get $slow_write fits tau1 tau] $slow_write_tau 0.05] [within [dict get $slow_write fits tau0 tau] $slow_write_tau 0.05]
} -result {1 1 1 1}

test write-2 {the first bracket starts a write time and a ramp before the edge} -body {
    set timing [dict get $slow_write timing]
    set write [expr {max([dict get $timing write1], [dict get $timing write0])}]
    set low [lindex [dict get $slow_write brackets tau1] 0]
    expr {$low > -($write + [dict get $timing ramp])}
} -result 1

# SLAVE
# The ideal flop's slave has a fifth of the master's tau: (2 fF + 0.8 fF) / 180 uS
set slave_tau [expr {(2e-15 + 2 * 0.4e-15) / (200e-6 - 1 / 50e3)}]
set flop [meta::measure [ideal flop -cell ideal_flop -storage {a b} -slave {sa sb}]]

test slave-1 {a slave of a fifth of the master's tau is fitted within 5 % on at least four points} -body {
    set fit [dict get $flop fits slave]
    puts [format "slave-1: tau_slave %.2f ps against %.2f ps on %d points, tau1 %.2f ps" [expr {[dict get $fit tau] * 1e12}] \
        [expr {$slave_tau * 1e12}] [dict get $fit points] [expr {[dict get $flop fits tau1 tau] * 1e12}]]
    list [within [dict get $fit tau] $slave_tau 0.05] [expr {[dict get $fit points] >= 4}] \
        [within [dict get $flop fits tau1 tau] $hand_tau 0.05]
} -result {1 1 1}

test slave-2 {the slave's deep part is counted from its own delay after CK falls, not from CK-to-Q} -body {
    set fit [dict get $flop fits slave]
    set least [tcl::mathfunc::min {*}[lmap point [dict get $fit samples] {lindex $point 1}]]
    list [expr {[dict get $fit reference] == $least}] [expr {[dict get $fit reference] != [dict get $flop ckq_rise]}]
} -result {1 1}

test slave-3 {slave points whose Q moved before CK fell are dropped, and the least of the rest is the reference, in both orders} -body {
    set points {{1e-11 -5e-12} {1e-12 30e-12} {1e-13 20e-12} {1e-14 40e-12}}
    set forward [meta::slave_points $points]
    set backward [meta::slave_points [lreverse $points]]
    list [dict get $forward reference] [dict get $forward dropped] [dict get $backward reference] [dict get $backward dropped]
} -result {20e-12 1 20e-12 1}

test slave-4 {a slave whose Q moved before CK fell at every offset fails} -body {
    list [catch {meta::slave_points {{1e-11 -5e-12} {1e-12 0.0}}} message] $message
} -result {1 {Q moved before CK fell at every slave offset}}

test step-1 {the step is tau_ss / 50 or FO4 / 8, whichever is less, in both orders, and the ramps ten steps} -body {
    set tau_bound [meta::stimulus {} {tau 50e-12} 100e-12]
    set fo4_bound [meta::stimulus {} {tau 50e-9} 100e-12]
    set no_fo4 [meta::stimulus {} {tau 50e-9}]
    lmap timing [list $tau_bound $fo4_bound $no_fo4] {
        lmap key {step fine ramp clock_ramp} {format %.4g [expr {[dict get $timing $key] * 1e12}]}
    }
} -result {{1 1 31 31} {1000 12.5 1e+04 125} {1000 1000 1e+04 1e+04}}

test step-3 {breakpoints 1.8 fine steps apart run from just before each CK ramp to 16 FO4 after it, and none without a finer step} -body {
    set timing {step 1e-11 fine 1e-12 data_fine 1e-11 clock_ramp 1e-11 fo4 {fo4 1e-11}}
    set one [lindex [meta::grid_source $timing {1e-9}] 0]
    set two [lindex [meta::grid_source $timing {1e-9 1.5e-9}] 0]
    regexp {PWL\((.*)\)} $one -> points
    set times [lmap {time value} $points {set time}]
    regexp {PWL\((.*)\)} $two -> points
    list [format %.4g [lindex $times 1]] [format %.4g [lindex $times end]] [llength $times] \
        [expr {[llength $points] / 2}] [meta::grid_source [dict set timing fine 1e-11] {1e-9} 5e-10]
} -result {9.94e-10 1.167e-09 98 195 {}}

test step-4 {the D window has breakpoints on multiples of the interval from just before the D ramp, and none within half an interval of the first CK window} -body {
    set timing {step 1e-11 fine 1e-12 data_fine 1e-12 clock_ramp 1e-11 ramp 1e-11 fo4 {fo4 1e-11}}
    set result {}
    foreach at {5e-10 9e-10 2e-9} {
        regexp {PWL\((.*)\)} [lindex [meta::grid_source $timing {1e-9} $at] 0] -> points
        set times [lrange [lmap {time value} $points {set time}] 1 end]
        set before [lmap time $times {expr {$time < 9.94e-10 - 1e-15 ? $time : [continue]}}]
        lappend result [expr {[llength $before] ? [format %.6f [expr {[lindex $before 0] / 1.8e-12}]] : ""}]
        lappend result [llength $times] [llength $before] \
            [expr {[llength $before] ? [format %.4g [lindex $before 0]] : ""}] \
            [expr {[llength $before] ? [format %.4g [lindex $before end]] : ""}]
    }
    regexp {VGRID grid 0 PWL\((.*)\)} [meta::write_deck [dict merge $timing {vdd 1.2 tau_ss 1e-10 cell x \
        header h netlist n pins {D CK Q VDD VSS} storage {a b} slave {} step 1e-11}] 1] -> points
    lappend result [format %.4g [lindex $points 2]]
} -result {274.0 195 98 4.932e-10 6.678e-10 496.0 153 56 8.928e-10 9.918e-10 {} 97 0 {} {} 1.8e-11}

test step-5 {the step over the D edge is FO4 / 2 or the step, whichever is less, in both orders, with its own interval, and none where it is the step} -body {
    set slow [meta::stimulus {} {tau 50e-9} 100e-12]
    set fast [meta::stimulus {} {tau 50e-12} 100e-12]
    set timing {step 1e-11 fine 1e-12 data_fine 4e-12 clock_ramp 1e-11 ramp 1e-11 fo4 {fo4 1e-11}}
    set result [list [format %.4g [expr {[dict get $slow data_fine] * 1e12}]] [format %.4g [expr {[dict get $fast data_fine] * 1e12}]]]
    foreach data_fine {4e-12 1e-11} {
        regexp {PWL\((.*)\)} [lindex [meta::grid_source [dict replace $timing data_fine $data_fine] {1e-9} 5e-10] 0] -> points
        set before [lmap {time value} $points {expr {$time > 0 && $time < 9.94e-10 - 1e-15 ? $time : [continue]}}]
        lappend result [llength $before] [expr {[llength $before] ? [format %.4g [lindex $before 0]] : ""}]
    }
    set result
} -result {50 1 27 4.896e-10 0 {}}

test step-2 {a condition whose runs need one step more than a run may take fails before its searches} -body {
    set saved $meta::most_run_points
    set steps [meta::run_steps [dict get $plain timing]]
    set meta::most_run_points [expr {$steps - 1}]
    set past [catch {meta::measure [ideal steps_past]} message]
    set meta::most_run_points $steps
    set at [catch {meta::measure [ideal steps_at]}]
    set meta::most_run_points $saved
    list $past $at $message
} -match glob -result {1 0 {a run of this condition takes * steps of * ps, past the * a run may take (tau_ss * ps, FO4 not measured)}}

test search-1 {a search whose rounds put offsets out of order is not fitted} -body {
    set search [meta::narrow [meta::search master 1 0.0 10.0] {{2.0 new} {4.0 old} {6.0 new} {8.0 old}}]
    list [catch {meta::check_search tau1 $search} message] $message
} -result {1 {tau1: 1 rounds put the new value past the old one, so the runs do not order offsets this small}}

test search-2 {fits that fail are reported as not measured, with the figures that were measured} -body {
    set saved $meta::least_fitted
    set meta::least_fitted 16
    set settings [ideal unfitted -cell ideal_flop -storage {a b} -slave {sa sb}]
    set result [meta::measure $settings]
    set meta::least_fitted $saved
    set lines [meta::report $settings $result]
    list [lsort [dict keys [dict get $result failures]]] [llength [lsearch -all -glob $lines tau_ss_ps*]] \
        [llength [lsearch -all -glob $lines tau_ps*]] [lsearch -inline -glob $lines {slave not measured*}]
} -match glob -result {{slave tau0 tau1} 1 0 {slave not measured: * points lie 3 tau past the nominal delay of * ps, and the fit needs 16}}

test search-3 {a fit with too few deep points gets three offsets half a decade between its four smallest} -body {
    set search [meta::search master 1 -1e-10 [expr {-1e-10 + 1e-23}]]
    set regular [lmap pair [meta::fit_offsets {scale 1.0} $search] {format %.3g [lindex $pair 0]}]
    set between [lmap pair [meta::between_offsets {scale 1.0} $search] {format %.3g [lindex $pair 0]}]
    list [lrange $regular end-3 end] $between
} -result {{1e-15 1e-16 1e-17 1e-18} {3.16e-16 3.16e-17 3.16e-18}}

# BUDGET
test budget-1 {a run one time point past the budget fails with its own message, and one at it passes} -body {
    set saved $meta::most_points
    set meta::most_points [expr {[dict get $plain points] - 1}]
    set past [catch {meta::measure [ideal budget_past]} message]
    set meta::most_points [dict get $plain points]
    set at [catch {meta::measure [ideal budget_at]}]
    set meta::most_points $saved
    list $past $at $message
} -match glob -result {1 0 {the bench has used * runs and * time points, past its budget of * runs and * points}}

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

# A master-only job, and the lines of a preset that held for D rising
proc probe_job {args} {
    return [dict merge [dict create kind delay stage master sense 1 vdd 1.2 preset {preset_q preset_first preset_second}] $args]
}
set held "r_preset_q = 0.01\nr_preset_first = 1.19\nr_preset_second = 0.01\nr_points = 100\n"

test read-3 {a missing value fails} -body {
    list [catch {meta::read_transient [probe_job] "r_end = 1.2e-9\nr_q = 0.1\nr_first = 0.05\n$held"} message] $message
} -result {1 {no r_second in the log}}

test read-4 {both storage nodes low at the end fails} -body {
    list [catch {meta::read_transient [probe_job] "r_end = 1e-9\nr_q = 0\nr_first = 0.05\nr_second = 0.06\n$held"} message] $message
} -result {1 {both master nodes are low at the end}}

test read-5 {outcomes: first node low takes a 1, second node low keeps it, neither is open} -body {
    lmap pair {{1.1 0.05} {0.6 0.6}} {
        lassign $pair first second
        dict get [meta::read_transient [probe_job] "r_end = 1e-9\nr_q = 0\nr_first = $first\nr_second = $second\n$held"] outcome
    }
} -result {old open}

test read-7 {a node that has fallen while the other has not yet risen leaves the outcome open} -body {
    list [dict get [meta::read_transient [probe_job] "r_end = 1e-9\nr_q = 0\nr_first = 0.39\nr_second = 0.02\n$held"] outcome] \
        [dict get [meta::read_transient [probe_job] "r_end = 1e-9\nr_q = 0\nr_first = 1.021\nr_second = 0.02\n$held"] outcome]
} -result {open old}

test read-6 {a probe that took the new value brings its node difference from the edge on} -body {
    set dir [file join $scratch trace_good]
    file mkdir $dir
    spice::write_text [file join $dir difference.txt] " 0.0 1.2 \n 1e-10 0.5 \n 2e-10 -0.1 \n 3e-10 -0.9 \n"
    set values [meta::read_transient [probe_job kind probe dir $dir start 1.5e-10] \
        "r_end = 3e-10\nr_q = 0\nr_first = 0.05\nr_second = 1.1\n$held"]
    list [dict get $values outcome] [dict get $values trace]
} -result {new {{2e-10 3e-10} {-0.1 -0.9}}}

test trace-1 {a garbled node difference fails} -body {
    set path [file join $scratch trace_garbled.txt]
    spice::write_text $path " 0.0 1.2 \n 1e-10 0.5O \n"
    list [catch {meta::read_trace $path 0.0} message] $message
} -result {1 {node difference line cannot be read: ' 1e-10 0.5O '}}

test trace-2 {a missing node difference fails} -body {
    list [catch {meta::read_trace [file join $scratch none.txt] 0.0} message] $message
} -match glob -result {1 {no node difference: *}}

test trace-3 {a node difference that ends before the edge fails} -body {
    set path [file join $scratch trace_short.txt]
    spice::write_text $path " 0.0 1.2 \n 1e-10 0.5 \n"
    list [catch {meta::read_trace $path 2e-10} message] $message
} -result {1 {the node difference holds no time past 2.0000000000000001e-10 s}}

# PRESET
# Q must sit within 10 % of its old rail and each latch's nodes within 15 % of theirs
proc preset_log {q first second} {
    return "r_end = 1e-9\nr_q = 1.1\nr_first = 0.05\nr_second = 1.1\nr_points = 10\nr_preset_q = $q\nr_preset_first = $first\nr_preset_second = $second\nr_settled = 1.1\nr_half = 1e-10\nr_delay = 1.2e-10\nr_decided = 8e-11\n"
}

test preset-1 {Q just inside its old rail passes and just past it fails} -body {
    list [dict get [meta::read_transient [probe_job] [preset_log 0.119 1.19 0.01]] outcome] \
        [catch {meta::read_transient [probe_job] [preset_log 0.121 1.19 0.01]} message] $message
} -result {new 1 {the preset did not hold: Q at 0.121 V before the edge}}

test preset-2 {a master node just past 15 % of its rail fails, and just inside passes} -body {
    list [dict get [meta::read_transient [probe_job] [preset_log 0.0 1.021 0.179]] outcome] \
        [catch {meta::read_transient [probe_job] [preset_log 0.0 1.19 0.181]} message] $message
} -result {new 1 {the preset did not hold: the master nodes at 1.19 and 0.181 V before the edge}}

test preset-3 {for D falling the preset is the mirror: Q high, first node low} -body {
    set job [probe_job sense 0]
    set log "r_end = 1e-9\nr_q = 1.1\nr_first = 1.1\nr_second = 1.1\nr_points = 10\nr_preset_q = 1.19\nr_preset_first = 0.01\nr_preset_second = 1.19\n"
    list [dict get [meta::read_transient [dict set job kind probe] $log] outcome] \
        [catch {meta::read_transient $job [string map {"r_preset_q = 1.19" "r_preset_q = 0.01"} $log]} message] $message
} -result {open 1 {the preset did not hold: Q at 0.01 V before the edge}}

test preset-4 {a missing slave check fails when the cell has a slave} -body {
    set job [probe_job preset {preset_q preset_first preset_second preset_slave_first preset_slave_second}]
    list [catch {meta::read_transient $job [preset_log 0.0 1.19 0.01]} message] $message
} -result {1 {no r_preset_slave_first in the log}}

# WRITE
test write-3 {a master that is never written fails with its own message} -body {
    set job [probe_job kind write]
    list [catch {meta::read_write $job "r_end = 1e-9\nr_taken = 0.02\nr_other = 0.4\n$held"} message] $message
} -result {1 {the master was not written within 100 tau_ss of D (0.02 and 0.4 V at the end)}}

test write-4 {the slower of two unequal writes sets the bracket, in both orders} -body {
    list [meta::slower_write {write1 2e-10 write0 3e-10}] [meta::slower_write {write1 3e-10 write0 2e-10}]
} -result {3e-10 3e-10}

# SECANT
# Node differences linear in time, on either side of zero
proc trace {times slope offset} {
    list $times [lmap time $times {expr {$offset + $slope * $time}}]
}

test secant-1 {the last round's two runs give the zero of their line at the latest time both are small} -body {
    set search [meta::search master 1 -2.0 1.0]
    dict set search last_round [list [list -1.5 [list {0.0 1.0 2.0} {-0.01 -0.02 -0.4}]] [list -1.4 [list {0.0 1.0 2.0} {-0.005 -0.01 -0.2}]]]
    format %.6f [meta::secant $search 0.05]
} -result -1.300000

test secant-2 {without a last round the bracket ends give the zero, with a limit ten times wider} -body {
    set search [meta::search master 1 -2.0 1.0]
    dict set search low_trace [list {0.0 1.0} {-0.3 -0.6}]
    dict set search high_trace [list {0.0 1.0} {0.2 0.9}]
    format %.6f [meta::secant $search 0.05]
} -result -0.200000

test secant-5 {a last round whose zero lies outside the bracket falls back to the ends} -body {
    set search [meta::search master 1 -2.0 1.0]
    dict set search last_round [list [list -1.5 [list {0.0} {0.02}]] [list -1.4 [list {0.0} {0.021}]]]
    dict set search low_trace [list {0.0} {-0.3}]
    dict set search high_trace [list {0.0} {0.2}]
    format %.6f [meta::secant $search 0.05]
} -result -0.200000

test secant-6 {a line of the wrong sense, or runs past the limit, give no estimate} -body {
    set search [meta::search master 1 -2.0 1.0]
    dict set search low_trace [list {0.0 1.0} {0.3 0.4}]
    dict set search high_trace [list {0.0 1.0} {-0.2 -0.3}]
    set wrong [meta::secant $search 0.05]
    dict set search low_trace [list {0.0 1.0} {-0.6 -0.9}]
    dict set search high_trace [list {0.0 1.0} {0.7 1.0}]
    set past [meta::secant $search 0.05]
    dict set search sense 0
    dict set search low_trace [list {0.0 1.0} {0.3 0.4}]
    dict set search high_trace [list {0.0 1.0} {-0.2 -0.3}]
    list $wrong $past [format %.6f [meta::secant $search 0.05]]
} -result {{} {} -0.285714}

test secant-3 {two runs a gap apart around the estimate, or an even split without one} -body {
    set search [meta::search master 1 -2.0 1.0]
    dict set search low_trace [list {0.0} {-0.1}]
    dict set search high_trace [list {0.0} {0.2}]
    set secant [meta::proposals $search 1e-6 0.05]
    set split [meta::proposals [meta::search master 1 -2.0 1.0] 1e-6 0.05]
    list [dict get $secant mode] [lmap offset [dict get $secant offsets] {format %.4f $offset}] \
        [dict get $split mode] [dict get $split offsets]
} -result {secant {-1.0015 -0.9985} split {-1.0 0.0}}

test secant-4 {runs either side clear the misses, runs on one side count one, and a split restarts the secant} -body {
    set search [meta::search master 1 0.0 1e-3]
    dict set search misses 2
    set either [meta::adapt $search {mode secant gap 1e-3 estimate 5e-4}]
    dict set search high 1.0
    set one [meta::adapt $search {mode secant gap 1e-3 estimate 5e-4}]
    set split [meta::adapt $one {mode split gap 1.0 offsets {0.25 0.5}}]
    list [dict get $either misses] [dict get $either estimate] [dict get $one misses] [dict get $one secant_rounds] \
        [dict get $split misses] [dict get $split estimate]
} -result {0 5e-4 3 1 0 {}}

test secant-8 {later gaps are a tenth of the estimate's last move, and never under half the final width} -body {
    set search [meta::search master 1 -2.0 1.0]
    dict set search last_round [list [list -1.5 [list {0.0 1.0 2.0} {-0.01 -0.02 -0.4}]] [list -1.4 [list {0.0 1.0 2.0} {-0.005 -0.01 -0.2}]]]
    dict set search estimate -0.9
    set wide [meta::proposals $search 1e-6 0.05]
    dict set search estimate [expr {-1.3 - 1e-9}]
    set narrow [meta::proposals $search 1e-6 0.05]
    list [format %.4f [dict get $wide gap]] [lmap offset [dict get $wide offsets] {format %.4f $offset}] \
        [format %.3g [dict get $narrow gap]]
} -result {0.0400 {-1.3200 -1.2800} 5e-07}

test secant-10 {after a round whose runs fell on one side the gap is the whole last move, and the next round's runs straddle a bent difference} -body {
    set search [meta::search master 1 -2.0 1.0]
    dict set search last_round [list [list -1.5 [list {0.0 1.0 2.0} {-0.01 -0.02 -0.4}]] [list -1.4 [list {0.0 1.0 2.0} {-0.005 -0.01 -0.2}]]]
    dict set search estimate -0.9
    dict set search misses 1
    set missed [meta::proposals $search 1e-6 0.05]
    dict set search misses 0
    set hit [meta::proposals $search 1e-6 0.05]
    list [format %.4f [dict get $missed gap]] [lmap offset [dict get $missed offsets] {format %.4f $offset}] \
        [format %.4f [dict get $hit gap]]
} -result {0.4000 {-1.5000 -1.1000} 0.0400}

test secant-9 {after three secant rounds in a row on one side the bracket is split evenly} -body {
    set search [meta::search master 1 -2.0 1.0]
    dict set search last_round [list [list -1.5 [list {0.0 1.0 2.0} {-0.01 -0.02 -0.4}]] [list -1.4 [list {0.0 1.0 2.0} {-0.005 -0.01 -0.2}]]]
    dict set search misses 2
    set two [dict get [meta::proposals $search 1e-6 0.05] mode]
    dict set search misses 3
    list $two [meta::proposals $search 1e-6 0.05]
} -result {secant {mode split gap 3.0 offsets {-1.0 0.0}}}

test secant-7 {samples before a run's last change of sign are not used} -body {
    set search [meta::search master 1 -2.0 1.0]
    dict set search last_round [list [list -1.5 [list {0.0 1.0 2.0} {0.01 0.02 -0.5}]] [list -1.4 [list {0.0 1.0 2.0} {0.01 0.03 -0.4}]]]
    list [meta::secant $search 0.05] [meta::last_crossing [list {0.0 1.0 2.0 3.0} {0.1 -0.1 -0.2 0.3}]] \
        [meta::last_crossing [list {0.0 1.0} {0.1 0.2}]]
} -result {{} 3.0 0.0}

test trace-4 {a trace is interpolated inside its times and empty outside} -body {
    set trace [list {1.0 2.0 4.0} {0.0 1.0 -1.0}]
    list [meta::trace_at $trace 1.5] [meta::trace_at $trace 3.0] [meta::trace_at $trace 4.0] [meta::trace_at $trace 0.5] [meta::trace_at $trace 5.0]
} -result {0.5 0.0 -1.0 {} {}}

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
    set settings [dict merge $settings {nominal 0.0 ramp 31e-12 clock_ramp 31e-12 step 1e-12 edge 1e-10}]
    set job [meta::job $settings deck probe stage master sense 1 offset 0.0 window 1e-9]
    lrange [split [meta::transient_deck $settings $job] \n] 1 3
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
    set values [meta::operating_point $settings]

    set ours [liberty::parse [spice::read_text [file join $tests .. lib epochsync_typ_1p20V_25C.lib]]]
    set timing [liberty::timing [liberty::cell $ours ep_jamb_dff] Q CK]
    set slew [expr {0.6 * [dict get $values ramp] * 1e9}]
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
