#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools ngspice.tcl]
source [file join $here .. tools options.tcl]
source [file join $here .. tools figures.tcl]

namespace eval meta {
    # CELL UNDER TEST
    variable storage {a b}             ;# master nodes; the first is pulled low when a 1 is taken
    variable slave {sa sb}             ;# slave nodes; the first is low while Q is 1
    variable load 2e-15                ;# F on Q

    # STIMULUS
    # Master and slave start from a preset of the old value at time 0, with CK low. Every
    # later time follows the operating point: the step follows tau_ss, the ramps the step,
    # the edge the master's write time and the windows the nominal CK-to-Q. Where FO4 is
    # far under tau_ss, a finer step is forced around each CK edge, so that the cell's own
    # gates are resolved there, and CK takes ten of those steps.
    variable least_ramp 31e-12         ;# CK and D, 0 to 100 %: 18.6 ps from 20 to 80 %, the kit's least table slew
    variable steps_per_tau 50
    variable steps_per_fo4 8           ;# near the CK edges the step is at most FO4 over this
    variable data_steps_per_fo4 2      ;# and near the D edge FO4 over this
    variable settle_fo4 16             ;# FO4s after a CK ramp that keep the finer step
    variable corner_steps 1.8          ;# fine steps between the breakpoints that force it
    variable steps_per_ramp 10
    variable lead_ramps 2              ;# from time 0 to the earliest D or CK ramp
    variable settle_writes 3           ;# D this many write times before CK for the nominal CK-to-Q
    variable write_taus 100            ;# longest write looked for, in tau_ss

    # ACCURACY
    # The time step is held at its largest value (trtol lifts the error control), and D is a
    # smooth function of time, not a PWL with breakpoints. Every run of a search then takes
    # the same steps, so the balance point does not move by the 1e-15 s or so that a change
    # of step sequence gives, and offsets down to 1e-20 s keep their order. vntol is far
    # under ngspice's default, because at 0.6 V the deepest offsets start the pair only
    # some 1e-9 V apart, and with 1e-9 V the delays there stopped growing.
    variable options "method=gear reltol=1e-6 abstol=1e-15 vntol=1e-12 trtol=1e7"
    variable low_share 0.15            ;# a latch has decided when one node is below this share of VDD and the other above its complement
    variable q_share 0.9               ;# Q past this share of the swing has switched
    variable window_taus 40            ;# simulated time past the nominal CK-to-Q, in tau_ss
    variable growths 2                 ;# times a window doubles before a run fails
    variable arm_share 0.5             ;# outcome read from this share of CK-to-Q past the edge

    # BALANCE POINT
    # Two runs a round for each search, whatever the worker count, so the figures do not
    # depend on the machine. A round places them around the secant estimate of the balance
    # point, or splits the bracket evenly when there is none.
    variable probes 2
    variable linear_share 0.05         ;# node difference, in VDD, up to which the secant is drawn
    variable spread_first 1e-3         ;# first secant runs this share of the bracket apart
    variable gap_share 0.1             ;# later ones this share of the estimate's last move apart
    variable miss_gap_share 1.0        ;# and the whole move after a round whose runs fell on one side
    variable most_misses 3             ;# secant rounds in a row on one side before an even split
    variable most_rounds 60

    # OFFSETS AND FIT
    # Offsets scale with the ramp, so the fitted range follows the operating point
    variable largest_offset 1e-11      ;# s before the balance point, at the least ramp
    variable offset_count 8            ;# one a decade
    variable bracket_share 100         ;# final bracket under the smallest offset by this
    variable deep_taus 3               ;# fitted points lie this far past the nominal delay
    variable least_fitted 4
    variable fit_rounds 10

    # BUDGET
    # Counted in runs and time points, so that it holds on any machine. 160,000 points are
    # about 8 CPU-minutes on the extracted ep_jamb_dff (doc/meta.md, section Cost).
    variable most_runs 250
    variable most_points 160000
    variable most_run_points 6000      ;# steps from time 0 to the end of a delay run's window
    variable tally {runs 0 points 0}

    # SMALL SIGNAL
    variable frequency 10e6            ;# Hz of the held AC analysis

    # FO4
    variable fo4_options "method=gear reltol=1e-6"
    variable fo4_ramp 30e-12           ;# at the least ramp, scaled with it
    variable fo4_start 0.1e-9
    variable fo4_half 1.0e-9           ;# s between the input's edges, at least
}

# SETTINGS
# One dict carries what a run needs: the deck header and netlist, the folder, the supply,
# the cell and, once the operating point has set them, the stimulus times.
proc meta::settings {arguments} {
    variable storage
    variable slave
    set usage "usage: meta.tcl ?-header FILE? ?-netlist FILE? ?-dir DIR? ?-vdd V? ?-temp C? ?-cell NAME?\
?-inverter NAME? ?-storage {A B}? ?-slave {SA SB}? ?-jobs N? ?-bracket {LOW HIGH}?"
    set defaults [dict create -header "" -netlist "" -dir "" -vdd "" -temp "" -cell ep_jamb_dff \
        -inverter ep_inv_x1 -storage $storage -slave $slave -jobs "" -bracket ""]
    set options [parse_options $arguments $defaults $usage]
    foreach {option variable} {-header SIGNOFF_HEADER -netlist SIGNOFF_NETLIST -dir SIGNOFF_DIR -vdd SIGNOFF_VDD} {
        if {[dict get $options $option] eq "" && [info exists ::env($variable)]} {
            dict set options $option $::env($variable)
        }
        if {[dict get $options $option] eq ""} {
            error "$option is not given and $variable is not set"
        }
    }
    foreach option {-header -netlist} {
        if {![file readable [dict get $options $option]]} {
            error "[string range $option 1 end] not found: [dict get $options $option]"
        }
    }
    set vdd [dict get $options -vdd]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "the supply must be a positive number of volts, got '$vdd'"
    }
    set temp [dict get $options -temp]
    if {$temp eq "" && [info exists ::env(SIGNOFF_TEMP)]} {
        set temp $::env(SIGNOFF_TEMP)
    }
    if {$temp ne "" && ![string is double -strict $temp]} {
        error "the temperature must be a number of degrees C, got '$temp'"
    }
    # nproc follows OMP_NUM_THREADS, which signoff sets to 1 for each simulator's own threads
    set jobs [dict get $options -jobs]
    if {$jobs eq ""} {
        set jobs [exec env -u OMP_NUM_THREADS nproc]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a positive integer, got '$jobs'"
    }
    if {[llength [dict get $options -storage]] != 2} {
        error "-storage must name two nodes, got '[dict get $options -storage]'"
    }
    if {[llength [dict get $options -slave]] ni {0 2}} {
        error "-slave must name two nodes or none, got '[dict get $options -slave]'"
    }
    set netlist [file normalize [dict get $options -netlist]]
    set text [spice::read_text $netlist]
    set subckt [spice::read_subckt $text [dict get $options -cell]]
    set pins [spice::subckt_pins $subckt]
    foreach pin {D CK Q VDD VSS} {
        if {$pin ni [lmap name $pins {string toupper $name}]} {
            error "[dict get $options -cell] has no pin $pin"
        }
    }
    set settings [dict create header [file normalize [dict get $options -header]] netlist $netlist \
        dir [file normalize [dict get $options -dir]] vdd $vdd temp $temp cell [dict get $options -cell] pins $pins \
        inverter [dict get $options -inverter] storage [dict get $options -storage] jobs $jobs \
        slave [dict get $options -slave] bracket [dict get $options -bracket] wiring [wiring $text [dict get $options -cell]]]
    if {[dict get $settings inverter] ne ""} {
        dict set settings inverter_pins [spice::subckt_pins [spice::read_subckt $text [dict get $settings inverter]]]
    }
    return $settings
}

# Net of a node in an extraction with resistance, where Magic names the pieces of a
# net NET__label<k>x[tn]<i> or NET__a_<x>_<y>[tn]<i>
proc meta::net_of {node} {
    regsub {__(label[0-9]+x|a_n?[0-9]+_n?[0-9]+)[tn][0-9]+$} [string tolower $node] {} net
    return $net
}

# Capacitors of the cell's own netlist, as a dict of sorted net pairs and farads
proc meta::wiring {text cell} {
    set wiring [dict create]
    foreach line [spice::read_subckt $text $cell] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} continue
        if {[llength $words] < 4} {
            error "capacitor line cannot be read: '$line'"
        }
        lassign $words name first second value
        set farads [farads $value]
        set key [lsort [list [net_of $first] [net_of $second]]]
        if {[dict exists $wiring $key]} {
            set farads [expr {[dict get $wiring $key] + $farads}]
        }
        dict set wiring $key $farads
    }
    return $wiring
}

proc meta::farads {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18}
    if {[string is double -strict $value]} {
        return [expr {double($value)}]
    }
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnua])f?$} $value -> number prefix]
        && [string is double -strict $number]} {
        return [expr {$number * [dict get $scale [string tolower $prefix]]}]
    }
    error "capacitance '$value' cannot be read"
}

# Wiring at a node: to every other net, and to the other storage node counted once more.
# A node that no capacitor touches has been named differently, not drawn without wire.
proc meta::node_wiring {wiring node other} {
    set total 0.0
    set coupling 0.0
    set found 0
    dict for {pair farads} $wiring {
        if {$node ni $pair || [lindex $pair 0] eq [lindex $pair 1]} continue
        set found 1
        set total [expr {$total + $farads}]
        if {$other in $pair} {
            set coupling [expr {$coupling + $farads}]
        }
    }
    if {!$found} {
        error "no capacitor of the netlist touches $node"
    }
    return [dict create to_others $total coupling $coupling effective [expr {$total + $coupling}]]
}

# WAVEFORMS
proc meta::pwl {points} {
    return "PWL([join [lmap value $points {spice::exact $value}]])"
}

# CK rises at edge; fall, when given, is the time after the edge at which it falls again
proc meta::clock_points {vdd ramp edge {fall ""}} {
    set half [expr {$ramp / 2}]
    set points [list 0 0 [expr {$edge - $half}] 0 [expr {$edge + $half}] $vdd]
    if {$fall ne ""} {
        lappend points [expr {$edge + $fall - $half}] $vdd [expr {$edge + $fall + $half}] 0
    }
    return $points
}

# D holds the old value (the opposite of sense) and crosses half the swing at time at,
# on a cubic step over the ramp
proc meta::data_source {vdd ramp sense at} {
    set old [expr {$sense ? 0.0 : $vdd}]
    set new [expr {$sense ? $vdd : 0.0}]
    set begin [expr {$at - $ramp / 2}]
    set x "min(max((time - [spice::exact $begin]) / [spice::exact $ramp], 0), 1)"
    return "BD d 0 V = [spice::exact $old] + [spice::exact [expr {$new - $old}]] * ($x) * ($x) * (3 - 2 * ($x))"
}

# DECKS
proc meta::nets {settings} {
    set nets [dict create]
    foreach pin [dict get $settings pins] {
        dict set nets [string toupper $pin] [string tolower $pin]
    }
    return $nets
}

proc meta::probe {settings node} {
    return "v(xdut.$node)"
}

# The header and the netlist, and the temperature again when one is given
proc meta::includes {settings title} {
    set lines [list "* $title" ".include [dict get $settings header]" ".include [dict get $settings netlist]"]
    if {[dict exists $settings temp] && [dict get $settings temp] ne ""} {
        lappend lines ".temp [spice::exact [dict get $settings temp]]"
    }
    return $lines
}

proc meta::top {settings title sources} {
    variable load
    set vdd [dict get $settings vdd]
    set lines [list {*}[includes $settings $title] \
        "VVDD vdd 0 [spice::exact $vdd]" "VVSS vss 0 0" {*}$sources \
        [spice::instance DUT [dict get $settings cell] [dict get $settings pins] [nets $settings]] \
        "CLOAD q 0 [spice::exact $load]"]
    return $lines
}

# The old value in master, slave and Q at time 0: D was the opposite of sense, so the
# master's first node is high when a 1 is to be taken, and Q is low
proc meta::preset {settings sense} {
    set vdd [dict get $settings vdd]
    set high [expr {$sense ? $vdd : 0.0}]
    set low [expr {$sense ? 0.0 : $vdd}]
    set nodes {}
    foreach group [list [dict get $settings storage] [dict get $settings slave]] {
        if {![llength $group]} continue
        lassign $group first second
        lappend nodes "[probe $settings $first]=[spice::exact $high]" "[probe $settings $second]=[spice::exact $low]"
    }
    lappend nodes "v(q)=[spice::exact $low]"
    return ".ic [join $nodes]"
}

# Control lines that read the nodes at the check time, before CK or D moves, so the reader
# can tell that the preset held
proc meta::preset_lines {settings} {
    variable lead_ramps
    set at [spice::exact [expr {[dict get $settings ramp] * $lead_ramps / 2}]]
    set lines {}
    set names [preset_names $settings]
    set nodes [list v(q) {*}[lmap node [concat [dict get $settings storage] [dict get $settings slave]] {probe $settings $node}]]
    foreach name $names node $nodes {
        lappend lines "meas tran $name find $node at=$at" "let r_$name = $name"
    }
    lappend lines "print [join [lmap name $names {string cat r_ $name}]]"
    return $lines
}

proc meta::preset_names {settings} {
    set names {preset_q preset_first preset_second}
    if {[llength [dict get $settings slave]]} {
        lappend names preset_slave_first preset_slave_second
    }
    return $names
}

# A source that does nothing but put breakpoints corner_steps finer steps apart where the
# cell switches fast: from just before each CK ramp to settle_fo4 FO4 after it, at the fine
# step, and the same from just before the D ramp at the data step. ngspice starts again from
# a tenth of the interval after each breakpoint and at most doubles its step, so no step
# there exceeds 0.55 intervals.
# At 0.6 V and -25 C a step of two FO4 over the D edge let the implicit step put the master
# on its other side in one step. The D window's breakpoints lie on multiples of its interval
# counted from time 0, not from D, because ngspice's first step after a breakpoint follows
# the step before it, and with breakpoints fixed to D, runs 6.6e-13 s apart took different
# steps over the write and came out of order. On fixed multiples, runs whose window starts
# at the same multiple take the same steps throughout. The CK windows follow the edge, which
# every run of a condition shares, and D points within half an interval of the first CK
# window are left out.
proc meta::grid_source {settings clock_edges {data_at ""}} {
    variable settle_fo4
    variable corner_steps
    if {![dict exists $settings fine] || [dict get $settings fine] >= [dict get $settings step]} {
        return {}
    }
    set fine [dict get $settings fine]
    set gap [expr {$corner_steps * $fine}]
    set settle [expr {$settle_fo4 * [dict get $settings fo4 fo4]}]
    set times {}
    set first_clock ""
    foreach at $clock_edges {
        set half [expr {[dict get $settings clock_ramp] / 2}]
        set begin [expr {$at - $half - $fine}]
        if {$first_clock eq "" || $begin < $first_clock} {
            set first_clock $begin
        }
        lappend times {*}[window_times $begin [expr {2 * $half + $settle + 2 * $fine}] $gap]
    }
    set data_fine [dict get $settings data_fine]
    if {$data_at ne "" && $data_fine < [dict get $settings step]} {
        set data_gap [expr {$corner_steps * $data_fine}]
        set half [expr {[dict get $settings ramp] / 2}]
        set first [expr {entier(floor(($data_at - $half - $data_fine) / $data_gap))}]
        set count [expr {int(ceil((2 * $half + $settle + 3 * $data_fine) / $data_gap))}]
        for {set index $first} {$index <= $first + $count} {incr index} {
            set time [expr {$index * $data_gap}]
            if {$first_clock eq "" || $time < $first_clock - $data_gap / 2} {
                lappend times $time
            }
        }
    }
    if {![llength $times]} {
        return {}
    }
    set points {0 0}
    foreach time [lsort -real -unique $times] {
        if {$time > 0} {
            lappend points $time 0
        }
    }
    return [list "VGRID grid 0 [pwl $points]"]
}

# Breakpoint times gap apart from begin over span, the last at or past its end
proc meta::window_times {begin span gap} {
    set count [expr {int(ceil($span / $gap))}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$begin + $gap * $index}]
    }
    return $times
}

# A transient run from the preset to the outcome. kind is probe (the outcome, and the node
# difference of the stage for the secant) or delay (also the times Q crosses half the swing
# and q_share of it). stage is master, or slave when CK falls again at fall after the edge.
# The run stops once its outcome is decided.
# The fit times Q at q_share, because a metastable master can draw Q to half the swing
# through the open slave well before it resolves.
# ngspice puts a breakpoint where a stop condition on time starts, which moves the time
# steps and with them the balance point by as much as 1e-14 s, so a probe and a delay run
# at the same offset share their conditions up to the outcome. A delay run then goes on to Q.
proc meta::transient_deck {settings job} {
    variable options
    variable low_share
    variable q_share
    variable arm_share
    dict with job {}
    set vdd [dict get $settings vdd]
    set ramp [dict get $settings ramp]
    set step [dict get $settings step]
    set sources [list "VCK ck 0 [pwl [clock_points $vdd [dict get $settings clock_ramp] $edge $fall]]" \
        [data_source $vdd $ramp $sense [expr {$edge + $offset}]] \
        {*}[grid_source $settings [concat [list $edge] [expr {$fall eq "" ? {} : [list [expr {$edge + $fall}]]}]] \
            [expr {$edge + $offset}]]]
    set title "[dict get $settings cell] $stage $kind, D [expr {$sense ? "rising" : "falling"}] at [spice::exact $offset] s from CK"
    set lines [top $settings $title $sources]
    lappend lines [preset $settings $sense] ".option $options" "" .control "set numdgt = 15"

    set start [expr {$stage eq "slave" ? $edge + $fall : $edge}]
    set arm [spice::exact [expr {$start + max(0.0, $arm_share * [dict get $settings nominal])}]]
    set low [spice::exact [expr {$low_share * $vdd}]]
    set q_high [spice::exact [expr {$q_share * $vdd}]]
    set q_low [spice::exact [expr {(1 - $q_share) * $vdd}]]
    set q_new [expr {$sense ? "v(q) > $q_high" : "v(q) < $q_low"}]
    set high [spice::exact [expr {(1 - $low_share) * $vdd}]]
    lassign [dict get $settings [expr {$stage eq "master" ? "storage" : "slave"}]] first second
    foreach {node other} [list $first $second $second $first] {
        lappend lines "stop when time > $arm when [probe $settings $node] < $low when [probe $settings $other] > $high"
    }
    lappend lines "tran [spice::exact $step] [spice::exact [expr {$start + $window}]] 0 [spice::exact $step]" \
        {*}[preset_lines $settings] \
        "let last = length(time) - 1" "let r_end = time\[last\]" "let r_q = v(q)\[last\]" \
        "let r_first = [probe $settings $first]\[last\]" "let r_second = [probe $settings $second]\[last\]" \
        "print r_end r_q r_first r_second"
    if {$kind eq "probe"} {
        lappend lines "let difference = [probe $settings $first] - [probe $settings $second]" \
            "wrdata difference.txt difference"
    }
    if {$kind eq "delay"} {
        set node [expr {$sense ? $first : $second}]
        lappend lines "if r_[expr {$sense ? "first" : "second"}] lt $low" \
            "meas tran deciding when [probe $settings $node]=$low fall=last" \
            "let r_decided = deciding - [spice::exact $start]" "print r_decided" \
            "delete all" "stop when $q_new" resume end
        set direction [expr {$sense ? "rise" : "fall"}]
        lappend lines "let last = length(time) - 1" "let r_settled = v(q)\[last\]" "print r_settled" \
            "if r_settled [expr {$sense ? "gt $q_high" : "lt $q_low"}]" \
            "meas tran crossing when v(q)=[spice::exact [expr {$vdd / 2}]] $direction=last" \
            "meas tran settling when v(q)=[expr {$sense ? $q_high : $q_low}] $direction=last" \
            "let r_half = crossing - [spice::exact $start]" "let r_delay = settling - [spice::exact $start]" \
            "print r_half r_delay" end
    }
    lappend lines "let r_points = length(time)" "print r_points" .endc .end
    return "[join $lines \n]\n"
}

# The master's write: CK stays low and D moves once, at the first D time of every later run.
# The write is complete when the taken node is below low_share of VDD and the other above
# its complement, because at 0.6 V the taken node falls long before the other rises. The
# time the two cross is printed as the balance.
proc meta::write_deck {settings sense} {
    variable options
    variable low_share
    variable lead_ramps
    variable write_taus
    set vdd [dict get $settings vdd]
    set ramp [dict get $settings ramp]
    set tau [dict get $settings tau_ss]
    set at [expr {($lead_ramps + 0.5) * $ramp}]
    set title "[dict get $settings cell] master write, D [expr {$sense ? "rising" : "falling"}] with CK low"
    set lines [top $settings $title [list "VCK ck 0 0" [data_source $vdd $ramp $sense $at] \
        {*}[grid_source $settings {} $at]]]
    lappend lines [preset $settings $sense] ".option $options" "" .control "set numdgt = 15"
    lassign [dict get $settings storage] first second
    set taken [probe $settings [expr {$sense ? $first : $second}]]
    set other [probe $settings [expr {$sense ? $second : $first}]]
    set low [spice::exact [expr {$low_share * $vdd}]]
    set high [spice::exact [expr {(1 - $low_share) * $vdd}]]
    lappend lines "stop when $taken < $low when $other > $high" \
        "tran [spice::exact [dict get $settings step]] [spice::exact [expr {$at + $write_taus * $tau}]] 0\
            [spice::exact [dict get $settings step]]" \
        {*}[preset_lines $settings] \
        "let last = length(time) - 1" "let r_end = time\[last\]" "let r_taken = $taken\[last\]" \
        "let r_other = $other\[last\]" "print r_end r_taken r_other" \
        "if (r_taken lt $low) and (r_other gt $high)" "meas tran falling when $taken=$low fall=last" \
        "meas tran rising when $other=$high rise=last" "meas tran crossing when $taken=$other" \
        "let r_write = max(falling, rising) - [spice::exact $at]" "let r_balance = crossing - [spice::exact $at]" \
        "print r_write r_balance" end \
        "let r_points = length(time)" "print r_points" .endc .end
    return "[join $lines \n]\n"
}

# RESULTS
# Lines 'r_name = value' printed at full precision. An ngspice error voids the run.
proc meta::read_values {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^Error} $line] || [regexp {couldn't be loaded} $line]} {
            error "ngspice: $line"
        }
        if {![regexp {^r_(\w+) = (\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "r_$name is not a number: '$value'"
        }
        if {[dict exists $values $name]} {
            error "r_$name is given twice"
        }
        dict set values $name $value
    }
    return $values
}

proc meta::require {values names} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no r_$name in the log"
        }
    }
}

# The preset must still hold at the check time: Q on its old rail, and each latch decided
# on its old side
proc meta::check_preset {job values} {
    variable low_share
    variable q_share
    set names [dict get $job preset]
    require $values $names
    set vdd [dict get $job vdd]
    set sense [dict get $job sense]
    set q [dict get $values preset_q]
    if {$sense ? $q > (1 - $q_share) * $vdd : $q < $q_share * $vdd} {
        error [format "the preset did not hold: Q at %.4g V before the edge" $q]
    }
    foreach {first second label} {preset_first preset_second master preset_slave_first preset_slave_second slave} {
        if {$first ni $names} continue
        set high [dict get $values [expr {$sense ? $first : $second}]]
        set low [dict get $values [expr {$sense ? $second : $first}]]
        if {$low > $low_share * $vdd || $high < (1 - $low_share) * $vdd} {
            error [format "the preset did not hold: the %s nodes at %.4g and %.4g V before the edge" $label $high $low]
        }
    }
}

# The stage's node difference from start on, as lists of times and volts
proc meta::read_trace {path start} {
    if {[catch {spice::read_text $path} text]} {
        error "no node difference: $text"
    }
    set times {}
    set volts {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
            || ![string is double -strict [lindex $words 1]]} {
            error "node difference line cannot be read: '$line'"
        }
        lassign $words time value
        if {$time < $start} continue
        lappend times $time
        lappend volts $value
    }
    if {![llength $times]} {
        error "the node difference holds no time past [spice::exact $start] s"
    }
    return [list $times $volts]
}

# A transient's outcome: new (the new value was taken), old, or open when the window ended first
proc meta::read_transient {job log} {
    variable low_share
    variable q_share
    set values [read_values $log]
    require $values {end q first second points}
    check_preset $job $values
    set vdd [dict get $job vdd]
    set sense [dict get $job sense]
    set first [dict get $values first]
    set second [dict get $values second]
    set low [expr {$low_share * $vdd}]
    set high [expr {(1 - $low_share) * $vdd}]
    if {$first < $low && $second < $low} {
        error "both [dict get $job stage] nodes are low at the end"
    }
    set first_low [expr {$first < $low && $second > $high}]
    set second_low [expr {$second < $low && $first > $high}]
    set taken [expr {$sense ? $first_low : $second_low}]
    set kept [expr {$sense ? $second_low : $first_low}]
    if {$taken && [dict get $job kind] eq "delay"} {
        require $values settled
        set settled [dict get $values settled]
        if {$sense ? $settled > $q_share * $vdd : $settled < (1 - $q_share) * $vdd} {
            require $values {half delay decided}
            dict set values outcome new
        } else {
            dict set values outcome open
        }
    } elseif {$taken} {
        dict set values outcome new
    } elseif {$kept} {
        dict set values outcome old
    } else {
        dict set values outcome open
    }
    if {[dict get $job kind] eq "probe" && [dict get $values outcome] ne "open"} {
        dict set values trace [read_trace [file join [dict get $job dir] difference.txt] [dict get $job start]]
    }
    return $values
}

proc meta::read_write {job log} {
    variable write_taus
    set values [read_values $log]
    require $values {end taken other points}
    check_preset $job $values
    if {![dict exists $values write]} {
        error "the master was not written within $write_taus tau_ss of D\
            ([format %.4g [dict get $values taken]] and [format %.4g [dict get $values other]] V at the end)"
    }
    require $values balance
    if {[dict get $values write] <= 0 || [dict get $values balance] <= 0} {
        error "the master was written before D moved"
    }
    return $values
}

# RUNS
# Each job gets its own folder under dir/runs. A transient that ends open is run again
# with its window doubled, a bounded number of times. Runs and time points are counted
# against the budget.
proc meta::run_jobs {settings jobs} {
    variable growths
    set results [dict create]
    set pending $jobs
    for {set growth 0} {[llength $pending]} {incr growth} {
        foreach job $pending {
            spice::prepare [dict get $job dir] [build_deck $settings $job]
        }
        set values [spice::run_all $pending [dict get $settings jobs] meta::read_job]
        set again {}
        foreach job $pending {
            set name [dict get $job name]
            set value [dict get $values $name]
            count [expr {[dict exists $value points] ? [dict get $value points] : 0}]
            if {[dict exists $value outcome] && [dict get $value outcome] eq "open"} {
                if {$growth >= $growths} {
                    error "$name did not resolve within [format %.0f [expr {[dict get $job window] * 1e12}]] ps\
                        after the edge ([file join [dict get $job dir] deck.sp])"
                }
                dict set job window [expr {2 * [dict get $job window]}]
                lappend again $job
                continue
            }
            dict set results $name $value
        }
        set pending $again
    }
    return $results
}

proc meta::count {points} {
    variable tally
    variable most_runs
    variable most_points
    dict incr tally runs
    dict incr tally points [expr {int($points)}]
    if {[dict get $tally runs] > $most_runs || [dict get $tally points] > $most_points} {
        error "the bench has used [dict get $tally runs] runs and [dict get $tally points] time points,\
            past its budget of $most_runs runs and $most_points points"
    }
}

proc meta::job {settings name kind args} {
    set job [dict create name $name kind $kind dir [file join [dict get $settings dir] runs $name] \
        vdd [dict get $settings vdd] fall "" edge ""]
    set job [dict merge $job [dict create {*}$args]]
    if {$kind in {probe delay write}} {
        dict set job preset [preset_names $settings]
    }
    if {$kind in {probe delay}} {
        if {[dict get $job edge] eq ""} {
            dict set job edge [dict get $settings edge]
        }
        set start [dict get $job edge]
        if {[dict get $job stage] eq "slave"} {
            set start [expr {$start + [dict get $job fall]}]
        }
        dict set job start $start
    }
    return $job
}

proc meta::build_deck {settings job} {
    switch -- [dict get $job kind] {
        probe - delay {
            return [transient_deck $settings $job]
        }
        write {
            return [write_deck $settings [dict get $job sense]]
        }
        hold {
            return [hold_deck $settings]
        }
        matrix {
            return [matrix_deck $settings [dict get $job point]]
        }
        fo4 {
            return [fo4_deck $settings]
        }
    }
    error "unknown run kind [dict get $job kind]"
}

proc meta::read_job {job log} {
    switch -- [dict get $job kind] {
        probe - delay {
            return [read_transient $job $log]
        }
        write {
            return [read_write $job $log]
        }
        hold {
            set values [read_values $log]
            require $values {first second current}
            return $values
        }
        matrix {
            set values [read_values $log]
            require $values {aa_re aa_im ab_re ab_im ba_re ba_im bb_re bb_im}
            return $values
        }
        fo4 {
            set values [read_values $log]
            require $values {rise fall slew_rise slew_fall points}
            return $values
        }
    }
    error "unknown run kind [dict get $job kind]"
}


# SMALL SIGNAL
# The held metastable point: CK high, D high, the first storage node swept with the second
# free. The point is where the source on the first node carries no current, found on a
# coarse sweep and again on a fine one around it.
proc meta::hold_deck {settings} {
    set vdd [dict get $settings vdd]
    lassign [dict get $settings storage] first second
    set lines [top $settings "[dict get $settings cell] held metastable point" \
        [list "VCK ck 0 [spice::exact $vdd]" "VD d 0 [spice::exact $vdd]"]]
    set from [spice::exact [expr {0.2 * $vdd}]]
    set to [spice::exact [expr {0.8 * $vdd}]]
    set span [expr {0.004 * $vdd}]
    lappend lines "VHOLD xdut.$first 0 0" "" .control "set numdgt = 15" \
        "dc VHOLD 0 [spice::exact $vdd] [spice::exact [expr {$vdd / 1000}]]" \
        "meas dc coarse when i(vhold)=0 from=$from to=$to" \
        "let near_low = coarse - [spice::exact $span]" "let near_high = coarse + [spice::exact $span]" \
        "dc VHOLD \$&near_low \$&near_high [spice::exact [expr {$span / 1000}]]" \
        "meas dc balance when i(vhold)=0" "alter VHOLD dc = balance" op \
        "let r_first = [probe $settings $first]" "let r_second = [probe $settings $second]" \
        "let r_current = i(vhold)" "print r_first r_second r_current" .endc .end
    return "[join $lines \n]\n"
}

# Both storage nodes held at the point, one source at a time driven by 1 V of AC
proc meta::matrix_deck {settings point} {
    variable frequency
    set vdd [dict get $settings vdd]
    lassign [dict get $settings storage] first second
    lassign $point first_volts second_volts
    set lines [top $settings "[dict get $settings cell] small-signal matrix at the held point" \
        [list "VCK ck 0 [spice::exact $vdd]" "VD d 0 [spice::exact $vdd]"]]
    set hz [spice::exact $frequency]
    lappend lines "VFIRST xdut.$first 0 DC [spice::exact $first_volts] AC 1" \
        "VSECOND xdut.$second 0 DC [spice::exact $second_volts] AC 0" "" .control "set numdgt = 15" \
        "ac lin 1 $hz $hz" \
        "let r_aa_re = -real(i(vfirst))" "let r_aa_im = -imag(i(vfirst))" \
        "let r_ba_re = -real(i(vsecond))" "let r_ba_im = -imag(i(vsecond))" \
        "print r_aa_re r_aa_im r_ba_re r_ba_im" \
        "alter VFIRST acmag = 0" "alter VSECOND acmag = 1" \
        "ac lin 1 $hz $hz" \
        "let r_ab_re = -real(i(vfirst))" "let r_ab_im = -imag(i(vfirst))" \
        "let r_bb_re = -real(i(vsecond))" "let r_bb_im = -imag(i(vsecond))" \
        "print r_ab_re r_ab_im r_bb_re r_bb_im" .endc .end
    return "[join $lines \n]\n"
}

# tau_ss = sqrt(C1 C2 / (Gm1 Gm2)) from the admittances (A/V) out of each held node.
# C1 is the first node's capacitance with the second held, plus the coupling once more;
# Gm1 is the transconductance from the second node less the first node's own conductance.
proc meta::small_signal {values} {
    variable frequency
    set omega [expr {2 * acos(-1) * $frequency}]
    dict with values {}
    set c1 [expr {($aa_im - $ab_im) / $omega}]
    set c2 [expr {($bb_im - $ba_im) / $omega}]
    set gm1 [expr {$ab_re - $aa_re}]
    set gm2 [expr {$ba_re - $bb_re}]
    foreach {name value} [list C1 $c1 C2 $c2] {
        if {$value <= 0} {
            error "the held point has no positive capacitance $name ([format %.3g $value] F)"
        }
    }
    if {$gm1 <= 0 || $gm2 <= 0} {
        error [format "the held point does not regenerate: Gm1 %.3g S, Gm2 %.3g S" $gm1 $gm2]
    }
    return [dict create tau [expr {sqrt($c1 * $c2 / ($gm1 * $gm2))}] c1 $c1 c2 $c2 gm1 $gm1 gm2 $gm2 \
        coupling [expr {-$ab_im / $omega}]]
}

# FO4
# A chain of the library inverter, each stage driving four; the third stage is timed. The
# input ramp scales with the bench's ramp and the half period with tau_ss, where known.
proc meta::fo4_deck {settings} {
    variable fo4_ramp
    variable fo4_start
    variable fo4_half
    variable fo4_options
    variable window_taus
    set vdd [dict get $settings vdd]
    set cell [dict get $settings inverter]
    set pins [dict get $settings inverter_pins]
    set ramp $fo4_ramp
    set half $fo4_half
    if {[dict exists $settings scale]} {
        set ramp [expr {$fo4_ramp * [dict get $settings scale]}]
        set half [expr {max($fo4_half, $window_taus * [dict get $settings tau_ss] / 2)}]
    }
    set rise_at $fo4_start
    set fall_at [expr {$fo4_start + $half}]
    set wave [list 0 0 $rise_at 0 [expr {$rise_at + $ramp}] $vdd $fall_at $vdd [expr {$fall_at + $ramp}] 0]
    set lines [list {*}[includes $settings "FO4 of $cell"] "VVDD vdd 0 [spice::exact $vdd]" "VIN n0 0 [pwl $wave]"]
    for {set stage 1} {$stage <= 4} {incr stage} {
        set in n[expr {$stage - 1}]
        set out n$stage
        lappend lines [spice::instance S$stage $cell $pins [dict create A $in Y $out VDD vdd VSS 0]]
        if {$stage > 1} {
            for {set side 1} {$side <= 3} {incr side} {
                lappend lines [spice::instance S${stage}_$side $cell $pins [dict create A $in Y ${out}_$side VDD vdd VSS 0]]
            }
        }
    }
    for {set side 1} {$side <= 4} {incr side} {
        lappend lines [spice::instance S5_$side $cell $pins [dict create A n4 Y n5_$side VDD vdd VSS 0]]
    }
    set middle [spice::exact [expr {$vdd / 2}]]
    set low [spice::exact [expr {0.2 * $vdd}]]
    set high [spice::exact [expr {0.8 * $vdd}]]
    set step [spice::exact [expr {$ramp / 20}]]
    lappend lines ".option $fo4_options" "" .control "set numdgt = 15" \
        "tran $step [spice::exact [expr {2 * $half + $fo4_start}]] 0 $step" \
        "meas tran r_rise trig v(n2) val=$middle fall=1 targ v(n3) val=$middle rise=1" \
        "meas tran r_fall trig v(n2) val=$middle rise=1 targ v(n3) val=$middle fall=1" \
        "meas tran r_slew_fall trig v(n2) val=$high fall=1 targ v(n2) val=$low fall=1" \
        "meas tran r_slew_rise trig v(n2) val=$low rise=1 targ v(n2) val=$high rise=1" \
        "let r_points = length(time)" \
        "print r_rise r_fall r_slew_rise r_slew_fall r_points" .endc .end
    return "[join $lines \n]\n"
}

# FO4 in s, the mean of the timed stage's rise and fall, beside that stage's input slews (20 to 80 %)
proc meta::fo4_mean {values} {
    dict set values fo4 [expr {([dict get $values rise] + [dict get $values fall]) / 2}]
    return $values
}

proc meta::fo4 {settings} {
    return [fo4_mean [dict get [run_jobs $settings [list [job $settings fo4 fo4]]] fo4]]
}

# FIT
# Least squares of delay on ln(offset). points is a list of {offset delay}, in s.
proc meta::line {points} {
    set count [llength $points]
    if {$count < 2} {
        error "a line needs two points, got $count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point offset delay
        if {$offset <= 0} {
            error "offset [spice::exact $offset] s is not positive"
        }
        set x [expr {log($offset)}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $delay}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $delay}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "the offsets do not differ"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set squares 0.0
    foreach point $points {
        lassign $point offset delay
        set squares [expr {$squares + ($delay - $intercept - $slope * log($offset)) ** 2}]
    }
    return [dict create tau [expr {-$slope}] intercept $intercept residual [expr {sqrt($squares / $count)}]]
}

# Only points whose delay lies deep_taus past the nominal delay are fitted. The set is found
# again from each fit until it stays the same. t_a is the offset window, on the fitted
# side, in which the fitted delay exceeds the nominal one.
proc meta::fit {points nominal} {
    variable deep_taus
    variable least_fitted
    variable fit_rounds
    set used $points
    for {set round 0} {$round < $fit_rounds} {incr round} {
        if {[llength $used] < $least_fitted} {
            error "[llength $used] of [llength $points] points lie $deep_taus tau past the nominal delay\
                of [format %.1f [expr {$nominal * 1e12}]] ps, and the fit needs $least_fitted"
        }
        set line [line $used]
        set tau [dict get $line tau]
        if {$tau <= 0} {
            error "the delay does not grow as the offset shrinks"
        }
        set deep {}
        foreach point $points {
            if {[lindex $point 1] >= $nominal + $deep_taus * $tau} {
                lappend deep $point
            }
        }
        if {$deep eq $used} {
            set offsets [lmap point $used {lindex $point 0}]
            set delays [lmap point $used {lindex $point 1}]
            return [dict merge $line [dict create points [llength $used] \
                least_offset [tcl::mathfunc::min {*}$offsets] most_offset [tcl::mathfunc::max {*}$offsets] \
                least_delay [tcl::mathfunc::min {*}$delays] most_delay [tcl::mathfunc::max {*}$delays] \
                ta [expr {exp(([dict get $line intercept] - $nominal) / $tau)}]]]
        }
        set used $deep
    }
    error "the fitted set did not settle in $fit_rounds rounds"
}

# The greater tau is the figure; their mismatch is in % of the mean
proc meta::tau_pair {tau1 tau0} {
    return [dict create tau [expr {max($tau1, $tau0)}] mismatch [mismatch_pct $tau1 $tau0]]
}


# BALANCE POINT
# At low the new value is taken and at high it is not. Each search keeps the node difference
# of the runs at both ends of its bracket, for the secant.
proc meta::search {stage sense low high {fall ""}} {
    return [dict create stage $stage sense $sense low $low high $high fall $fall seen_new 0 seen_old 0 disorder 0 \
        low_trace {} high_trace {} last_round {} estimate "" misses 0 rounds 0 secant_rounds 0]
}

# Volts of a trace at a time, interpolated, or "" outside it
proc meta::trace_at {trace time} {
    lassign $trace times volts
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        if {$index >= 0 && [lindex $times $index] == $time} {
            return [lindex $volts $index]
        }
        return ""
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $volts $index]
    set v1 [lindex $volts $index+1]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Near the balance point the node difference at a fixed time is linear in the offset, and
# the later that time, the nearer its zero lies to the balance point. A line is drawn
# through two runs at the latest time at which both still lie within limit volts. Only
# times after each run's last change of sign count, because the clock edge drives the
# difference through zero on its way and only the growth after that is the latch's own.
proc meta::zero {first second limit rising} {
    lassign $first first_offset first_trace
    lassign $second second_offset second_trace
    if {![llength $first_trace] || ![llength $second_trace] || $first_offset == $second_offset} {
        return ""
    }
    set from [expr {max([last_crossing $first_trace], [last_crossing $second_trace])}]
    set best ""
    foreach time [lindex $first_trace 0] value [lindex $first_trace 1] {
        if {$time < $from || abs($value) > $limit} continue
        set other [trace_at $second_trace $time]
        if {$other eq "" || abs($other) > $limit} continue
        set slope [expr {($other - $value) / ($second_offset - $first_offset)}]
        if {$rising ? $slope <= 0 : $slope >= 0} continue
        set best [list $value $slope]
    }
    if {$best eq ""} {
        return ""
    }
    lassign $best value slope
    return [expr {$first_offset - $value / $slope}]
}

# Time of the first sample after a trace's last change of sign, or its first time
proc meta::last_crossing {trace} {
    lassign $trace times volts
    set from [lindex $times 0]
    set previous [lindex $volts 0]
    foreach time [lrange $times 1 end] value [lrange $volts 1 end] {
        if {($value < 0) != ($previous < 0)} {
            set from $time
        }
        set previous $value
    }
    return $from
}

# The two runs of the last round give the estimate, as they lie closest together. Where
# they do not, the ends of the bracket do, with a wider limit: their line is coarser but
# its zero lies inside the bracket. The node difference rises with the offset when the
# first node is the one pulled low.
proc meta::secant {search limit} {
    set rising [dict get $search sense]
    set low [dict get $search low]
    set high [dict get $search high]
    set last [dict get $search last_round]
    if {[llength $last] == 2} {
        set estimate [zero [lindex $last 0] [lindex $last 1] $limit $rising]
        if {$estimate ne "" && $estimate > $low && $estimate < $high} {
            return $estimate
        }
    }
    set estimate [zero [list $low [dict get $search low_trace]] [list $high [dict get $search high_trace]] \
        [expr {10 * $limit}] $rising]
    if {$estimate ne "" && $estimate > $low && $estimate < $high} {
        return $estimate
    }
    return ""
}

# Offsets of the next round: two runs a gap apart around the secant estimate, the gap being
# a share of the bracket the first time, then a share of the estimate's last move, which
# shrinks with its error. Where the node difference bends, as on the slave, the estimate
# keeps landing on one side at a fraction of its distance, so after such a round the gap is
# the whole last move. Without an estimate, or after too many rounds whose runs fell on
# one side, the bracket is split evenly. The gap is never under half the final width, so a
# round whose runs fall either side can end the search.
proc meta::proposals {search width limit} {
    variable probes
    variable spread_first
    variable gap_share
    variable miss_gap_share
    variable most_misses
    set low [dict get $search low]
    set high [dict get $search high]
    set span [expr {$high - $low}]
    set margin [expr {$span / 1000.0}]
    set estimate [secant $search $limit]
    if {$estimate ne "" && [dict get $search misses] < $most_misses} {
        set previous [dict get $search estimate]
        if {$previous eq ""} {
            set gap [expr {$spread_first * $span}]
        } else {
            set share [expr {[dict get $search misses] > 0 ? $miss_gap_share : $gap_share}]
            set gap [expr {$share * abs($estimate - $previous)}]
        }
        set gap [expr {max($width / 2.0, min($gap, $span / ($probes + 1.0)))}]
        set offsets [lmap offset [list [expr {$estimate - $gap / 2}] [expr {$estimate + $gap / 2}]] {
            expr {min(max($offset, $low + $margin), $high - $margin)}
        }]
        return [dict create mode secant gap $gap estimate $estimate offsets [lsort -unique -real $offsets]]
    }
    set offsets {}
    for {set index 1} {$index <= $probes} {incr index} {
        lappend offsets [expr {$low + $span * $index / ($probes + 1.0)}]
    }
    return [dict create mode split gap $span offsets $offsets]
}

# The bracket closes on the first offset that keeps the old value and the last one before it.
# A new value taken past an old one is counted and printed, because it means the runs no
# longer put the offsets in order. outcomes are {offset outcome ?trace?}.
proc meta::narrow {search outcomes} {
    set low [dict get $search low]
    set high [dict get $search high]
    set seen_old 0
    set disorder 0
    foreach item [lsort -real -index 0 $outcomes] {
        lassign $item offset outcome trace
        if {$outcome eq "new" && !$seen_old} {
            set low $offset
            dict set search low_trace $trace
        } elseif {$outcome eq "new"} {
            set disorder 1
        } elseif {!$seen_old} {
            set high $offset
            dict set search high_trace $trace
            set seen_old 1
        }
    }
    dict set search low $low
    dict set search high $high
    dict set search disorder [expr {[dict get $search disorder] + $disorder}]
    dict set search last_round [lmap item $outcomes {list [lindex $item 0] [lindex $item 2]}]
    foreach item $outcomes {
        dict set search [expr {[lindex $item 1] eq "new" ? "seen_new" : "seen_old"}] 1
    }
    return $search
}

# A secant round whose runs fell either side of the balance point clears the count of
# misses; an even split starts the secant afresh
proc meta::adapt {search proposal} {
    if {[dict get $proposal mode] eq "split"} {
        dict set search estimate ""
        dict set search misses 0
        return $search
    }
    dict incr search secant_rounds
    dict set search estimate [dict get $proposal estimate]
    if {[dict get $search high] - [dict get $search low] <= [dict get $proposal gap] * (1 + 1e-9)} {
        dict set search misses 0
    } else {
        dict incr search misses
    }
    return $search
}

# Both ends of the bracket must have been seen, or the balance point may lie outside it
proc meta::check_bracket {name search} {
    if {![dict get $search seen_new]} {
        error "$name: no offset took the new value, so the bracket does not hold the balance point"
    }
    if {![dict get $search seen_old]} {
        error "$name: every offset took the new value, so the bracket does not hold the balance point"
    }
}

# searches is a dict of name and search. Rounds go on until every bracket is at most width.
proc meta::balance {settings searches width} {
    variable most_rounds
    variable linear_share
    set limit [expr {$linear_share * [dict get $settings vdd]}]
    for {set round 1} {1} {incr round} {
        set open [dict filter $searches script {name search} {
            expr {[dict get $search high] - [dict get $search low] > $width}
        }]
        if {![dict size $open]} break
        if {$round > $most_rounds} {
            error "the balance point search did not close in $most_rounds rounds ([join [dict keys $open] {, }] open)"
        }
        set jobs {}
        set proposals [dict create]
        dict for {name search} $open {
            set proposal [proposals $search $width $limit]
            dict set proposals $name $proposal
            set index 0
            foreach offset [dict get $proposal offsets] {
                lappend jobs [job $settings $name/r$round/p[incr index] probe search $name stage [dict get $search stage] \
                    sense [dict get $search sense] offset $offset fall [dict get $search fall] \
                    window [dict get $settings window]]
            }
        }
        set results [run_jobs $settings $jobs]
        dict for {name search} $open {
            set outcomes {}
            foreach job $jobs {
                if {[dict get $job search] ne $name} continue
                set values [dict get $results [dict get $job name]]
                set trace [expr {[dict exists $values trace] ? [dict get $values trace] : {}}]
                lappend outcomes [list [dict get $job offset] [dict get $values outcome] $trace]
            }
            set search [narrow $search $outcomes]
            set search [adapt $search [dict get $proposals $name]]
            dict set search rounds $round
            dict set searches $name $search
        }
    }
    return $searches
}

# Offsets before the balance point, a decade apart, as {offset d}, where d is the time
# of D from the edge and the offset is measured from the middle of the final bracket
proc meta::fit_offsets {settings search} {
    variable offset_count
    set steps {}
    for {set index 0} {$index < $offset_count} {incr index} {
        lappend steps [expr {[largest_offset $settings] * 10.0 ** (-$index)}]
    }
    return [offsets_before $search $steps]
}

# Offsets half a decade between the four smallest of fit_offsets, for a search whose deep
# part holds too few points. At 0.6 V the slave only holds a balance at the smallest offsets.
proc meta::between_offsets {settings search} {
    variable offset_count
    set steps {}
    for {set index [expr {$offset_count - 4}]} {$index < $offset_count - 1} {incr index} {
        lappend steps [expr {[largest_offset $settings] * 10.0 ** (-$index - 0.5)}]
    }
    return [offsets_before $search $steps]
}

# Two runs a quarter decade either side of the middle of each of the two smallest decades
proc meta::quarter_offsets {settings search} {
    variable offset_count
    set steps {}
    foreach index [list [expr {$offset_count - 3}] [expr {$offset_count - 2}]] {
        foreach quarter {0.25 0.75} {
            lappend steps [expr {[largest_offset $settings] * 10.0 ** (-$index - $quarter)}]
        }
    }
    return [offsets_before $search $steps]
}

proc meta::offsets_before {search steps} {
    set middle [expr {([dict get $search low] + [dict get $search high]) / 2.0}]
    set points {}
    foreach step $steps {
        set d [expr {[dict get $search low] - $step}]
        lappend points [list [expr {$middle - $d}] $d]
    }
    return $points
}

proc meta::largest_offset {settings} {
    variable largest_offset
    return [expr {$largest_offset * [dict get $settings scale]}]
}

proc meta::smallest_offset {settings} {
    variable offset_count
    return [expr {[largest_offset $settings] * 10.0 ** (1 - $offset_count)}]
}

# The slave is timed from CK falling. Points whose Q moved before CK fell belong to the
# master's curve and are left out; the least of the rest is the slave's own delay, from
# which the deep part is counted.
proc meta::slave_points {points} {
    set kept [lmap point $points {expr {[lindex $point 1] > 0 ? $point : [continue]}}]
    if {![llength $kept]} {
        error "Q moved before CK fell at every slave offset"
    }
    set reference [tcl::mathfunc::min {*}[lmap point $kept {lindex $point 1}]]
    return [dict create points $kept reference $reference dropped [expr {[llength $points] - [llength $kept]}]]
}

# Delay runs of a search at offsets given as {offset d}, named label1, label2 and so on
proc meta::delay_jobs {settings name search label pairs} {
    set jobs {}
    set index 0
    foreach pair $pairs {
        lassign $pair offset d
        lappend jobs [job $settings $name/$label[incr index] delay stage [dict get $search stage] \
            sense [dict get $search sense] offset $d fall [dict get $search fall] window [dict get $settings window] \
            distance $offset search $name]
    }
    return $jobs
}

# A search whose runs put offsets out of order has met the simulator's floor, and its
# bracket does not hold a balance point that the fit can trust
proc meta::check_search {name search} {
    check_bracket $name $search
    if {[dict get $search disorder]} {
        error "$name: [dict get $search disorder] rounds put the new value past the old one,\
            so the runs do not order offsets this small"
    }
}

# The fit of one search from its delay runs. The slave is timed from CK falling.
proc meta::fit_search {settings name search jobs delays} {
    set points {}
    set decisions {}
    foreach job $jobs {
        if {[dict get $job search] ne $name} continue
        set values [dict get $delays [dict get $job name]]
        if {[dict get $values outcome] ne "new"} {
            error "[dict get $job name] did not take the new value [spice::exact [dict get $job distance]] s\
                before the balance point"
        }
        lappend points [list [dict get $job distance] [dict get $values delay]]
        lappend decisions [list [dict get $job distance] [dict get $values decided]]
    }
    set dropped 0
    if {$name eq "slave"} {
        set kept [slave_points $points]
        set points [dict get $kept points]
        set reference [dict get $kept reference]
        set dropped [dict get $kept dropped]
    } else {
        set reference [dict get $settings [expr {$name eq "tau0" ? "nominal_fall" : "nominal_rise"}] delay]
    }
    set extra [dict create samples $points bracket [expr {[dict get $search high] - [dict get $search low]}] \
        rounds [dict get $search rounds] secant_rounds [dict get $search secant_rounds] \
        disorder [dict get $search disorder] reference $reference dropped $dropped]
    set fit [dict merge [fit $points $reference] $extra]
    dict set fit nodes [fit $decisions 0.0]
    return $fit
}

# MEASUREMENT
# Stimulus from the operating point. tau_ss sets the step and the ramps; the slower of the
# two writes sets the first bracket and the edge, so that D can move a write time and a
# ramp ahead of CK and still start lead ramps after time 0.
proc meta::stimulus {settings small {fo4 ""}} {
    variable least_ramp
    variable steps_per_tau
    variable steps_per_fo4
    variable data_steps_per_fo4
    variable steps_per_ramp
    set tau [dict get $small tau]
    set step [expr {$tau / $steps_per_tau}]
    set fine $step
    if {$fo4 ne ""} {
        set fine [expr {min($step, $fo4 / $steps_per_fo4)}]
    }
    set data_fine $step
    if {$fo4 ne ""} {
        set data_fine [expr {min($step, $fo4 / $data_steps_per_fo4)}]
    }
    set ramp [expr {max($least_ramp, $steps_per_ramp * $step)}]
    set clock_ramp [expr {max($least_ramp, $steps_per_ramp * $fine)}]
    return [dict merge $settings [dict create tau_ss $tau step $step fine $fine data_fine $data_fine ramp $ramp \
        clock_ramp $clock_ramp \
        scale [expr {$ramp / $least_ramp}]]]
}

# Steps from time 0 to the end of the longest window: a slave run, whose window starts
# when CK falls one CK-to-Q after the edge
proc meta::run_steps {settings} {
    set earliest [expr {-([slower_write $settings] + [dict get $settings ramp])}]
    set end [expr {[place_edge $settings $earliest] + [slave_fall $settings] + [dict get $settings window]}]
    return [expr {int(ceil($end / [dict get $settings step]))}]
}

# CK falls for the slave one CK-to-Q after the edge, and no sooner than two CK ramps. A later
# fall lets the master amplify the offset further, which leaves fewer offsets at which the
# slave still holds a balance.
proc meta::slave_fall {settings} {
    return [expr {max([dict get $settings nominal], 2 * [dict get $settings clock_ramp])}]
}

proc meta::slower_write {settings} {
    return [expr {max([dict get $settings write1], [dict get $settings write0])}]
}

proc meta::place_edge {settings earliest} {
    variable lead_ramps
    set ramp [dict get $settings ramp]
    return [expr {($lead_ramps + 0.5) * $ramp + max(0.0, -$earliest)}]
}

# The held point and tau_ss, the writes, FO4 and the nominal CK-to-Q, each followed by the
# timing it sets
proc meta::operating_point {settings} {
    variable tally
    variable window_taus
    variable settle_writes
    variable most_run_points
    set tally {runs 0 points 0}
    dict set settings nominal 0.0

    set hold [dict get [run_jobs $settings [list [job $settings hold hold]]] hold]
    if {abs([dict get $hold current]) > 1e-9} {
        error [format "the held point carries %.3g A" [dict get $hold current]]
    }
    set point [list [dict get $hold first] [dict get $hold second]]
    set matrix [run_jobs $settings [list [job $settings matrix matrix point $point]]]
    set small [small_signal [dict get $matrix matrix]]
    set settings [stimulus $settings $small]
    dict set settings small $small
    dict set settings point $point

    # Where tau_ss is far above the gate delays, as at 0.6 V and low temperature, the step
    # must still resolve the cell's own edges, so FO4 sets a finer one around CK
    if {[dict get $settings inverter] ne ""} {
        set fo4 [fo4_mean [dict get [run_jobs $settings [list [job $settings fo4 fo4]]] fo4]]
        dict set settings fo4 $fo4
        set settings [stimulus $settings $small [dict get $fo4 fo4]]
    }

    set first [run_jobs $settings [list [job $settings write1 write sense 1] [job $settings write0 write sense 0]]]
    foreach sense {1 0} {
        dict set settings write$sense [dict get $first write$sense write]
        dict set settings balance$sense [dict get $first write$sense balance]
    }
    set write [slower_write $settings]

    set ramp [dict get $settings ramp]
    set offset [expr {-($settle_writes * $write + $ramp)}]
    set edge [place_edge $settings $offset]
    set jobs {}
    foreach {name sense} {nominal_rise 1 nominal_fall 0} {
        lappend jobs [job $settings $name delay stage master sense $sense offset $offset edge $edge \
            window [expr {$window_taus * [dict get $small tau]}]]
    }
    set nominal [run_jobs $settings $jobs]
    dict set settings nominal_rise [dict get $nominal nominal_rise]
    dict set settings nominal_fall [dict get $nominal nominal_fall]
    dict set settings nominal [expr {([dict get $nominal nominal_rise half] + [dict get $nominal nominal_fall half]) / 2}]
    dict set settings window [expr {[dict get $settings nominal] + $window_taus * [dict get $small tau]}]
    set steps [run_steps $settings]
    if {$steps > $most_run_points} {
        error [format "a run of this condition takes %d steps of %.4g ps, past the %d a run may take\
            (tau_ss %.4g ps, FO4 %s)" $steps [expr {[dict get $settings step] * 1e12}] $most_run_points \
            [expr {[dict get $small tau] * 1e12}] \
            [expr {[dict exists $settings fo4] ? [format "%.4g ps" [expr {[dict get $settings fo4 fo4] * 1e12}]] : "not measured"}]]
    }
    return $settings
}

proc meta::measure {settings} {
    variable bracket_share
    variable tally
    set begun [clock milliseconds]
    set cpu [spice::cpu_seconds]
    file delete -force [file join [dict get $settings dir] runs]
    file mkdir [dict get $settings dir]
    set settings [operating_point $settings]

    # BALANCE POINTS
    # D may move a write time and a ramp ahead of CK, and as late as half the CK-to-Q after it
    set ramp [dict get $settings ramp]
    set write [slower_write $settings]
    set bracket [dict get $settings bracket]
    if {$bracket eq ""} {
        set bracket [list [expr {-($write + $ramp)}] [expr {max($ramp, [dict get $settings nominal] / 2)}]]
    }
    lassign $bracket low high
    dict set settings edge [place_edge $settings [expr {min($low, -($write + $ramp))}]]
    dict set settings fall [slave_fall $settings]
    set searches [dict create tau1 [search master 1 $low $high] tau0 [search master 0 $low $high]]
    if {[llength [dict get $settings slave]]} {
        dict set searches slave [search slave 1 $low $high [dict get $settings fall]]
    }
    set width [expr {[smallest_offset $settings] / $bracket_share}]
    set searches [balance $settings $searches $width]

    # DELAYS
    # A search that cannot be fitted is reported as not measured, and the others still are
    set failures [dict create]
    dict for {name search} $searches {
        if {[catch {check_search $name $search} message]} {
            dict set failures $name $message
            dict unset searches $name
        }
    }
    set jobs {}
    dict for {name search} $searches {
        lappend jobs {*}[delay_jobs $settings $name $search point [fit_offsets $settings $search]]
    }
    set delays [run_jobs $settings $jobs]

    # A fit that fails gets one run half a decade between each pair of its four smallest
    # offsets, and if it still fails, runs a quarter decade apart over its two smallest decades
    foreach {label offsets} {between between_offsets quarter quarter_offsets} {
        set more {}
        dict for {name search} $searches {
            if {![catch {fit_search $settings $name $search $jobs $delays}]} continue
            lappend more {*}[delay_jobs $settings $name $search $label [$offsets $settings $search]]
        }
        if {[llength $more]} {
            set delays [dict merge $delays [run_jobs $settings $more]]
            lappend jobs {*}$more
        }
    }

    set fits [dict create]
    dict for {name search} $searches {
        if {[catch {fit_search $settings $name $search $jobs $delays} fit]} {
            dict set failures $name $fit
        } else {
            dict set fits $name $fit
        }
    }

    set brackets [dict map {name search} $searches {list [dict get $search low] [dict get $search high]}]
    set result [dict create failures $failures ckq_rise [dict get $settings nominal_rise half] ckq_fall [dict get $settings nominal_fall half] \
        small [dict get $settings small] point [dict get $settings point] fits $fits brackets $brackets \
        seconds [expr {([clock milliseconds] - $begun) / 1000.0}] cpu [expr {[spice::cpu_seconds] - $cpu}] \
        runs [dict get $tally runs] points [dict get $tally points] timing [dict filter $settings key \
            tau_ss step fine data_fine ramp clock_ramp scale write1 write0 balance1 balance0 edge fall nominal window]]
    if {[dict exists $settings fo4]} {
        dict set result fo4 [dict get $settings fo4]
    }
    return $result
}

# REPORT
proc meta::ps {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

proc meta::fF {farads} {
    return [format %.3f [expr {$farads * 1e15}]]
}

proc meta::report {settings result} {
    variable frequency
    set fits [dict get $result fits]
    set small [dict get $result small]
    set rise [dict get $result ckq_rise]
    set fall [dict get $result ckq_fall]
    set timing [dict get $result timing]
    set lines {}
    set tau ""
    if {[dict exists $fits tau1] && [dict exists $fits tau0]} {
        set tau1 [dict get $fits tau1 tau]
        set tau0 [dict get $fits tau0 tau]
        set pair [tau_pair $tau1 $tau0]
        set tau [dict get $pair tau]
        lappend lines "tau_ps = [ps $tau]" "tau1_ps = [ps $tau1]" "tau0_ps = [ps $tau0]" \
            "tau_mismatch_pct = [format %.2f [dict get $pair mismatch]]" \
            "tau_ratio = [format %.3f [expr {$tau / [dict get $small tau]}]]" \
            "ta_ps = [ps [expr {[dict get $fits tau1 ta] + [dict get $fits tau0 ta]}]]" \
            "ta1_ps = [ps [dict get $fits tau1 ta]]" "ta0_ps = [ps [dict get $fits tau0 ta]]"
    }
    lappend lines "tau_ss_ps = [ps [dict get $small tau]]" "ckq_rise_ps = [ps $rise]" "ckq_fall_ps = [ps $fall]" \
        "ckq_mismatch_pct = [format %.2f [mismatch_pct $rise $fall]]"
    foreach name {tau1 tau0} {
        if {[dict exists $fits $name]} {
            lappend lines "${name}_nodes_ps = [ps [dict get $fits $name nodes tau]]"
        }
    }
    if {[dict exists $fits slave]} {
        lappend lines "tau_slave_ps = [ps [dict get $fits slave tau]]" \
            "tau_slave_nodes_ps = [ps [dict get $fits slave nodes tau]]" \
            "slave_reference_ps = [ps [dict get $fits slave reference]]"
    }
    if {[dict exists $result fo4]} {
        set fo4 [dict get $result fo4 fo4]
        lappend lines "fo4_ps = [ps $fo4]"
        if {$tau ne ""} {
            lappend lines "tau_fo4 = [format %.3f [expr {$tau / $fo4}]]"
        }
    }
    lappend lines "write1_ps = [ps [dict get $timing write1]]" "write0_ps = [ps [dict get $timing write0]]" \
        "balance1_ps = [ps [dict get $timing balance1]]" "balance0_ps = [ps [dict get $timing balance0]]" \
        "step_ps = [format %.4g [expr {[dict get $timing step] * 1e12}]]" \
        "fine_step_ps = [format %.4g [expr {[dict get $timing fine] * 1e12}]]" \
        "data_step_ps = [format %.4g [expr {[dict get $timing data_fine] * 1e12}]]" \
        "data_ramp_ps = [format %.4g [expr {[dict get $timing ramp] * 1e12}]]" \
        "clock_ramp_ps = [format %.4g [expr {[dict get $timing clock_ramp] * 1e12}]]"

    # Capacitance at the held point, split into devices and the netlist's wiring
    lassign [dict get $settings storage] first second
    foreach {node other key} [list $first $second c1 $second $first c2] {
        set wire [node_wiring [dict get $settings wiring] $node $other]
        set total [dict get $small $key]
        lappend lines "${node}_total_fF = [fF $total]" "${node}_wiring_fF = [fF [dict get $wire effective]]" \
            "${node}_devices_fF = [fF [expr {$total - [dict get $wire effective]}]]"
    }
    lappend lines "coupling_fF = [fF [dict get $small coupling]]" \
        "runs = [dict get $result runs]" "time_points = [dict get $result points]" \
        "cpu_s = [format %.1f [dict get $result cpu]]" "wall_s = [format %.1f [dict get $result seconds]]"

    lappend lines "tau_ss method: held AC admittance at [format %.0f [expr {$frequency / 1e6}]] MHz,\
        $first at [format %.4f [lindex [dict get $result point] 0]] V and $second at\
        [format %.4f [lindex [dict get $result point] 1]] V, C = own capacitance plus the $first-$second coupling once more"
    dict for {name fit} $fits {
        lappend lines [format "%s fit: %d of %d points, offsets %.3g to %.3g s, delays %.1f to %.1f ps from %.1f ps,\
            residual %.3f ps, final bracket %.3g s after %d rounds (%d secant), %d out of order, %d before CK fell" \
            $name [dict get $fit points] [llength [dict get $fit samples]] [dict get $fit least_offset] \
            [dict get $fit most_offset] [expr {[dict get $fit least_delay] * 1e12}] \
            [expr {[dict get $fit most_delay] * 1e12}] [expr {[dict get $fit reference] * 1e12}] \
            [expr {[dict get $fit residual] * 1e12}] [dict get $fit bracket] [dict get $fit rounds] \
            [dict get $fit secant_rounds] [dict get $fit disorder] [dict get $fit dropped]]
    }
    dict for {name message} [dict get $result failures] {
        lappend lines "$name not measured: $message"
    }
    return $lines
}

proc meta::main {arguments} {
    set settings [settings $arguments]
    set result [measure $settings]
    foreach line [report $settings $result] {
        puts $line
    }
    if {[dict size [dict get $result failures]]} {
        error "[join [dict keys [dict get $result failures]] {, }] not measured"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {meta::main $::argv} message]} {
        puts stderr "meta.tcl: $message"
        exit 1
    }
}
