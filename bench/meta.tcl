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

    # CLOCKING, s
    # The first rising edge takes the known value; D moves near the second.
    variable ramp 31e-12               ;# CK and D, 0 to 100 %: 18.6 ps from 20 to 80 %, the kit's least table slew
    variable clock_in 0.1e-9
    variable high 0.4e-9
    variable period 1.0e-9
    variable reach 0.4e-9              ;# D moves at most this far from the second edge

    # ACCURACY
    # The time step is held at its largest value (trtol lifts the error control), and D is a
    # smooth function of time, not a PWL with breakpoints. Every run of a search then takes
    # the same steps, so the balance point does not move by the 1e-15 s or so that a change
    # of step sequence gives, and offsets down to 1e-20 s keep their order.
    variable options "method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9 trtol=1e7"
    variable step 1e-12                ;# s, until tau_ss is known
    variable steps_per_tau 50
    variable steps_per_ramp 10
    variable low_share 0.15            ;# a storage node below this share of VDD has decided
    variable q_share 0.9               ;# Q past this share of the swing has switched
    variable window_taus 40            ;# simulated time past the edge, in tau_ss
    variable growths 2                 ;# times a window doubles before a run fails
    variable arm_share 0.5             ;# outcome read from this share of CK-to-Q past the edge

    # OFFSETS AND FIT
    variable largest_offset 1e-11      ;# s before the balance point
    variable offset_count 8            ;# one a decade
    variable bracket_share 100         ;# final bracket under the smallest offset by this
    variable deep_taus 3               ;# fitted points lie this far past the nominal delay
    variable least_fitted 4
    variable fit_rounds 10

    # SMALL SIGNAL
    variable frequency 10e6            ;# Hz of the held AC analysis

    # FO4
    variable fo4_options "method=gear reltol=1e-6"
    variable fo4_ramp 30e-12
    variable fo4_start 0.1e-9
    variable fo4_half 1.0e-9           ;# s between the input's rising and falling edges
}

# SETTINGS
# One dict carries what a run needs: the deck header and netlist, the folder, the supply,
# the cell and its timing. The timing entries (nominal, tau_ss) are added as they are found.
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
proc meta::edge {} {
    variable clock_in
    variable period
    return [expr {$clock_in + $period}]
}

proc meta::pwl {points} {
    return "PWL([join [lmap value $points {spice::exact $value}]])"
}

# CK takes the known value at clock_in and rises again at the edge. fall, when given, is
# the time after the edge at which CK falls once more.
proc meta::clock_points {vdd {fall ""}} {
    variable ramp
    variable clock_in
    variable high
    set half [expr {$ramp / 2}]
    set edge [edge]
    set points [list 0 0 [expr {$clock_in - $half}] 0 [expr {$clock_in + $half}] $vdd \
        [expr {$clock_in + $high - $half}] $vdd [expr {$clock_in + $high + $half}] 0 \
        [expr {$edge - $half}] 0 [expr {$edge + $half}] $vdd]
    if {$fall ne ""} {
        lappend points [expr {$edge + $fall - $half}] $vdd [expr {$edge + $fall + $half}] 0
    }
    return $points
}

# D holds the old value (the opposite of sense) and crosses half the swing at offset after
# the edge, on a cubic step over the ramp
proc meta::data_source {vdd sense offset} {
    variable ramp
    set old [expr {$sense ? 0.0 : $vdd}]
    set new [expr {$sense ? $vdd : 0.0}]
    set begin [expr {[edge] + $offset - $ramp / 2}]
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

# A transient run from the known value to the outcome. kind is probe (the outcome only) or
# delay (also the times Q crosses half the swing and q_share of it). stage is master, or
# slave when CK falls again at fall after the edge. The run stops once its outcome is decided.
# The fit times Q at q_share, because a metastable master can draw Q to half the swing
# through the open slave well before it resolves.
# ngspice puts a breakpoint where a stop condition on time starts, which moves the time
# steps and with them the balance point by as much as 1e-14 s, so a probe and a delay run
# at the same offset share their conditions up to the outcome. A delay run then goes on to Q.
proc meta::transient_deck {settings kind stage sense offset window {fall ""}} {
    variable options
    variable step
    variable low_share
    variable q_share
    variable arm_share
    set vdd [dict get $settings vdd]
    set edge [edge]
    set sources [list "VCK ck 0 [pwl [clock_points $vdd $fall]]" [data_source $vdd $sense $offset]]
    set title "[dict get $settings cell] $stage $kind, D [expr {$sense ? "rising" : "falling"}] at [spice::exact $offset] s from CK"
    set lines [top $settings $title $sources]
    lappend lines ".option $options" "" .control "set numdgt = 15"

    set start [expr {$stage eq "slave" ? $edge + $fall : $edge}]
    set arm [spice::exact [expr {$start + $arm_share * [dict get $settings nominal]}]]
    set low [spice::exact [expr {$low_share * $vdd}]]
    set q_high [spice::exact [expr {$q_share * $vdd}]]
    set q_low [spice::exact [expr {(1 - $q_share) * $vdd}]]
    set q_new [expr {$sense ? "v(q) > $q_high" : "v(q) < $q_low"}]
    lassign [dict get $settings [expr {$stage eq "master" ? "storage" : "slave"}]] first second
    foreach node [list $first $second] {
        lappend lines "stop when time > $arm when [probe $settings $node] < $low"
    }
    set increment [expr {[dict exists $settings step] ? [dict get $settings step] : $step}]
    lappend lines "tran [spice::exact $increment] [spice::exact [expr {$start + $window}]] 0 [spice::exact $increment]" \
        "let last = length(time) - 1" "let r_end = time\[last\]" "let r_q = v(q)\[last\]" \
        "let r_first = [probe $settings $first]\[last\]" "let r_second = [probe $settings $second]\[last\]" \
        "print r_end r_q r_first r_second"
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
    lappend lines .endc .end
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

# A transient's outcome: new (the new value was taken), old, or open when the window ended first
proc meta::read_transient {job log} {
    variable low_share
    variable q_share
    set values [read_values $log]
    require $values {end q first second}
    set vdd [dict get $job vdd]
    set sense [dict get $job sense]
    set first_low [expr {[dict get $values first] < $low_share * $vdd}]
    set second_low [expr {[dict get $values second] < $low_share * $vdd}]
    if {$first_low && $second_low} {
        error "both [dict get $job stage] nodes are low at the end"
    }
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
    return $values
}

# RUNS
# Each job gets its own folder under dir/runs. A transient that ends open is run again
# with its window doubled, a bounded number of times.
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

proc meta::job {settings name kind args} {
    set job [dict create name $name kind $kind dir [file join [dict get $settings dir] runs $name] \
        vdd [dict get $settings vdd]]
    return [dict merge $job [dict create {*}$args]]
}

proc meta::build_deck {settings job} {
    switch -- [dict get $job kind] {
        probe - delay {
            return [transient_deck $settings [dict get $job kind] [dict get $job stage] [dict get $job sense] \
                [dict get $job offset] [dict get $job window] [dict get $job fall]]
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
            require $values {rise fall slew_rise slew_fall}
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
# A chain of the library inverter, each stage driving four; the third stage is timed.
proc meta::fo4_deck {settings} {
    variable fo4_ramp
    variable fo4_start
    variable fo4_half
    variable fo4_options
    set vdd [dict get $settings vdd]
    set cell [dict get $settings inverter]
    set pins [dict get $settings inverter_pins]
    set rise_at $fo4_start
    set fall_at [expr {$fo4_start + $fo4_half}]
    set wave [list 0 0 $rise_at 0 [expr {$rise_at + $fo4_ramp}] $vdd $fall_at $vdd [expr {$fall_at + $fo4_ramp}] 0]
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
    set half [spice::exact [expr {$vdd / 2}]]
    set low [spice::exact [expr {0.2 * $vdd}]]
    set high [spice::exact [expr {0.8 * $vdd}]]
    set step [spice::exact [expr {$fo4_ramp / 20}]]
    lappend lines ".option $fo4_options" "" .control "set numdgt = 15" \
        "tran $step [spice::exact [expr {2 * $fo4_half + $fo4_start}]] 0 $step" \
        "meas tran r_rise trig v(n2) val=$half fall=1 targ v(n3) val=$half rise=1" \
        "meas tran r_fall trig v(n2) val=$half rise=1 targ v(n3) val=$half fall=1" \
        "meas tran r_slew_fall trig v(n2) val=$high fall=1 targ v(n2) val=$low fall=1" \
        "meas tran r_slew_rise trig v(n2) val=$low rise=1 targ v(n2) val=$high rise=1" \
        "print r_rise r_fall r_slew_rise r_slew_fall" .endc .end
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

# BISECTION
# searches is a dict of name and {stage sense low high fall}. At low the new value is
# taken and at high it is not. Each round tries evenly spaced offsets inside every open
# bracket, as many as the workers allow, until every bracket is at most width.
proc meta::bisect {settings searches width} {
    set round 0
    while 1 {
        set open [dict filter $searches script {name search} {
            expr {[dict get $search high] - [dict get $search low] > $width}
        }]
        if {![dict size $open]} break
        incr round
        set share [expr {max(1, [dict get $settings jobs] / [dict size $open])}]
        set jobs {}
        dict for {name search} $open {
            set low [dict get $search low]
            set high [dict get $search high]
            for {set index 1} {$index <= $share} {incr index} {
                set offset [expr {$low + ($high - $low) * $index / ($share + 1.0)}]
                lappend jobs [job $settings $name/r$round/p$index probe search $name stage [dict get $search stage] \
                    sense [dict get $search sense] offset $offset fall [dict get $search fall] \
                    window [dict get $settings window]]
            }
        }
        set results [run_jobs $settings $jobs]
        dict for {name search} $open {
            set outcomes {}
            foreach job $jobs {
                if {[dict get $job search] ne $name} continue
                lappend outcomes [list [dict get $job offset] [dict get [dict get $results [dict get $job name]] outcome]]
            }
            dict set searches $name [narrow $search $outcomes]
        }
    }
    dict for {name search} $searches {
        dict set searches $name rounds $round
    }
    return $searches
}

# The bracket closes on the first offset that keeps the old value and the last one before it.
# A new value taken past an old one is counted and printed, because it means the runs no
# longer put the offsets in order.
proc meta::narrow {search outcomes} {
    set low [dict get $search low]
    set high [dict get $search high]
    set seen_old 0
    set disorder 0
    foreach item [lsort -real -index 0 $outcomes] {
        lassign $item offset outcome
        if {$outcome eq "new" && !$seen_old} {
            set low $offset
        } elseif {$outcome eq "new"} {
            set disorder 1
        } elseif {!$seen_old} {
            set high $offset
            set seen_old 1
        }
    }
    dict set search low $low
    dict set search high $high
    dict set search disorder [expr {[dict get $search disorder] + $disorder}]
    foreach item $outcomes {
        dict set search [expr {[lindex $item 1] eq "new" ? "seen_new" : "seen_old"}] 1
    }
    return $search
}

proc meta::search {stage sense low high {fall ""}} {
    return [dict create stage $stage sense $sense low $low high $high fall $fall seen_new 0 seen_old 0 disorder 0]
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

# Offsets before the balance point, a decade apart, as {offset d}, where d is the time
# of D from the edge and the offset is measured from the middle of the final bracket
proc meta::fit_offsets {search} {
    variable largest_offset
    variable offset_count
    set middle [expr {([dict get $search low] + [dict get $search high]) / 2.0}]
    set points {}
    for {set index 0} {$index < $offset_count} {incr index} {
        set step [expr {$largest_offset * 10.0 ** (-$index)}]
        set d [expr {[dict get $search low] - $step}]
        lappend points [list [expr {$middle - $d}] $d]
    }
    return $points
}

proc meta::smallest_offset {} {
    variable largest_offset
    variable offset_count
    return [expr {$largest_offset * 10.0 ** (1 - $offset_count)}]
}

# MEASUREMENT
# CK-to-Q of each edge of Q with D settled reach before CK
proc meta::nominal_jobs {settings} {
    variable reach
    set jobs {}
    foreach {name sense} {nominal_rise 1 nominal_fall 0} {
        lappend jobs [job $settings $name delay stage master sense $sense \
            offset [expr {-$reach}] fall "" window [expr {2 * $reach + 1e-9}]]
    }
    return $jobs
}

proc meta::measure {settings} {
    variable ramp
    variable steps_per_tau
    variable steps_per_ramp
    variable reach
    variable window_taus
    variable bracket_share
    set begun [clock milliseconds]
    file delete -force [file join [dict get $settings dir] runs]
    file mkdir [dict get $settings dir]
    dict set settings nominal 0.0

    # NOMINAL, HELD POINT AND FO4
    set jobs [nominal_jobs $settings]
    lappend jobs [job $settings hold hold]
    if {[dict get $settings inverter] ne ""} {
        lappend jobs [job $settings fo4 fo4]
    }
    set first [run_jobs $settings $jobs]
    set rise [dict get $first nominal_rise half]
    set fall [dict get $first nominal_fall half]
    set hold [dict get $first hold]
    if {abs([dict get $hold current]) > 1e-9} {
        error [format "the held point carries %.3g A" [dict get $hold current]]
    }
    set point [list [dict get $hold first] [dict get $hold second]]
    set matrix [run_jobs $settings [list [job $settings matrix matrix point $point]]]
    set small [small_signal [dict get $matrix matrix]]
    dict set settings nominal [expr {($rise + $fall) / 2}]
    dict set settings window [expr {$window_taus * [dict get $small tau]}]
    dict set settings step [expr {min([dict get $small tau] / $steps_per_tau, $ramp / $steps_per_ramp)}]

    # BALANCE POINTS
    set bracket [dict get $settings bracket]
    if {$bracket eq ""} {
        set bracket [list [expr {-$reach}] $reach]
    }
    lassign $bracket low high
    set searches [dict create tau1 [search master 1 $low $high] tau0 [search master 0 $low $high]]
    if {[llength [dict get $settings slave]]} {
        dict set searches slave [search slave 1 $low $high [dict get $settings nominal]]
    }
    set width [expr {[smallest_offset] / $bracket_share}]
    set searches [bisect $settings $searches $width]
    dict for {name search} $searches {
        check_bracket $name $search
    }

    # DELAYS
    set jobs {}
    dict for {name search} $searches {
        set index 0
        foreach pair [fit_offsets $search] {
            lassign $pair offset d
            lappend jobs [job $settings $name/point[incr index] delay stage [dict get $search stage] \
                sense [dict get $search sense] offset $d fall [dict get $search fall] window [dict get $settings window] \
                distance $offset search $name]
        }
    }
    set delays [run_jobs $settings $jobs]
    set fits [dict create]
    dict for {name search} $searches {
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
        set reference [dict get $first [expr {$name eq "tau0" ? "nominal_fall" : "nominal_rise"}]]
        set extra [dict create samples $points bracket [expr {[dict get $search high] - [dict get $search low]}] \
            rounds [dict get $search rounds] disorder [dict get $search disorder]]
        dict set fits $name [dict merge [fit $points [dict get $reference delay]] $extra]
        dict set fits $name nodes [fit $decisions 0.0]
    }

    set brackets [dict map {name search} $searches {list [dict get $search low] [dict get $search high]}]
    set result [dict create ckq_rise $rise ckq_fall $fall small $small point $point fits $fits brackets $brackets \
        seconds [expr {([clock milliseconds] - $begun) / 1000.0}]]
    if {[dict exists $first fo4]} {
        dict set result fo4 [fo4_mean [dict get $first fo4]]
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
    set tau1 [dict get $fits tau1 tau]
    set tau0 [dict get $fits tau0 tau]
    set pair [tau_pair $tau1 $tau0]
    set small [dict get $result small]
    set rise [dict get $result ckq_rise]
    set fall [dict get $result ckq_fall]
    set lines {}
    lappend lines "tau_ps = [ps [dict get $pair tau]]" "tau1_ps = [ps $tau1]" "tau0_ps = [ps $tau0]" \
        "tau_mismatch_pct = [format %.2f [dict get $pair mismatch]]" \
        "tau_ss_ps = [ps [dict get $small tau]]" \
        "tau_ratio = [format %.3f [expr {[dict get $pair tau] / [dict get $small tau]}]]" \
        "ta_ps = [ps [expr {[dict get $fits tau1 ta] + [dict get $fits tau0 ta]}]]" \
        "ta1_ps = [ps [dict get $fits tau1 ta]]" "ta0_ps = [ps [dict get $fits tau0 ta]]" \
        "ckq_rise_ps = [ps $rise]" "ckq_fall_ps = [ps $fall]" \
        "ckq_mismatch_pct = [format %.2f [mismatch_pct $rise $fall]]"
    foreach name {tau1 tau0} {
        lappend lines "${name}_nodes_ps = [ps [dict get $fits $name nodes tau]]"
    }
    if {[dict exists $fits slave]} {
        lappend lines "tau_slave_ps = [ps [dict get $fits slave tau]]" \
            "tau_slave_nodes_ps = [ps [dict get $fits slave nodes tau]]"
    }
    if {[dict exists $result fo4]} {
        set fo4 [dict get $result fo4 fo4]
        lappend lines "fo4_ps = [ps $fo4]" "tau_fo4 = [format %.3f [expr {[dict get $pair tau] / $fo4}]]"
    }

    # Capacitance at the held point, split into devices and the netlist's wiring
    lassign [dict get $settings storage] first second
    foreach {node other key} [list $first $second c1 $second $first c2] {
        set wire [node_wiring [dict get $settings wiring] $node $other]
        set total [dict get $small $key]
        lappend lines "${node}_total_fF = [fF $total]" "${node}_wiring_fF = [fF [dict get $wire effective]]" \
            "${node}_devices_fF = [fF [expr {$total - [dict get $wire effective]}]]"
    }
    lappend lines "coupling_fF = [fF [dict get $small coupling]]" \
        "wall_s = [format %.1f [dict get $result seconds]]"

    lappend lines "tau_ss method: held AC admittance at [format %.0f [expr {$frequency / 1e6}]] MHz,\
        $first at [format %.4f [lindex [dict get $result point] 0]] V and $second at\
        [format %.4f [lindex [dict get $result point] 1]] V, C = own capacitance plus the $first-$second coupling once more"
    dict for {name fit} $fits {
        lappend lines [format "%s fit: %d of %d points, offsets %.3g to %.3g s, delays %.1f to %.1f ps,\
            residual %.3f ps, final bracket %.3g s after %d rounds, %d out of order" $name [dict get $fit points] \
            [llength [dict get $fit samples]] [dict get $fit least_offset] [dict get $fit most_offset] \
            [expr {[dict get $fit least_delay] * 1e12}] [expr {[dict get $fit most_delay] * 1e12}] \
            [expr {[dict get $fit residual] * 1e12}] [dict get $fit bracket] [dict get $fit rounds] [dict get $fit disorder]]
    }
    return $lines
}

proc meta::main {arguments} {
    set settings [settings $arguments]
    set result [measure $settings]
    foreach line [report $settings $result] {
        puts $line
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {meta::main $::argv} message]} {
        puts stderr "meta.tcl: $message"
        exit 1
    }
}
