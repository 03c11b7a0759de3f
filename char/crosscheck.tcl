#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here characterise.tcl]

namespace eval crosscheck {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # POINT
    variable slew 0.0186             ;# ns, data and clock, an index point of the constraint tables
    variable load 0.001              ;# pF, the load of the characteriser's constraint runs
    variable delay_slew 0.0966       ;# ns, clock slew of the CK-to-Q check
    variable delay_load 0.006        ;# pF

    # SWEEP
    # Offsets in ps, D before CK for setup and D after CK for hold. The far offset gives the
    # reference CK-to-Q. A coarse pass finds the first passing step, a fine pass the ps below it.
    variable coarse_step 10
    variable setup_range {-100 400}
    variable hold_range {-300 200}
    variable far 1000
    variable clock_edge 2.0e-9       ;# s, 50 % point of the measured clock edge
    variable data_set 1.0e-9         ;# s, 50 % point of D's move to the captured value (hold)
    variable finish 4.5e-9           ;# s
    variable step 1.24e-12           ;# s, largest time step, a 25th of the 31 ps ramp
}

# DECKS
# Each deck clocks in 0 with a pulse, then runs one transient per offset and writes Q to a
# file of its own. Q must take 1 at the measured edge: for setup D rises before it, for hold
# D rises well before it and falls after it. No pass or fail is decided in ngspice.
proc crosscheck::sweep_deck {netlist corner kind offsets} {
    variable slew
    variable load
    variable clock_edge
    variable data_set
    variable finish
    variable step
    set vdd [dict get $corner vdd]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set edge [spice::number $clock_edge]
    set lines [char::header "ep_jamb_dff, $kind sweep" $corner $netlist]
    lappend lines ".param vdd=[spice::number $vdd] offset=0" "VVDD vdd 0 {vdd}" "VVSS vss 0 0" \
        "VCK ck 0 PWL(0 0 2e-10 0 [spice::number [expr {2e-10 + $ramp}]] {vdd} 7e-10 {vdd}\
            [spice::number [expr {7e-10 + $ramp}]] 0 [spice::number [expr {$clock_edge - $ramp / 2}]] 0\
            [spice::number [expr {$clock_edge + $ramp / 2}]] {vdd})"
    set half_ramp [spice::number [expr {$ramp / 2}]]
    if {$kind eq "setup"} {
        lappend lines "VD d 0 PWL(0 0 {$edge-offset*1e-12-$half_ramp} 0 {$edge-offset*1e-12+$half_ramp} {vdd})"
    } else {
        lappend lines "VD d 0 PWL(0 0 [spice::number [expr {$data_set - $ramp / 2}]] 0\
            [spice::number [expr {$data_set + $ramp / 2}]] {vdd}\
            {$edge+offset*1e-12-$half_ramp} {vdd} {$edge+offset*1e-12+$half_ramp} 0)"
    }
    # A run that ngspice gives up on at a breakpoint is made again with a smaller largest step
    set span [spice::number [expr {$finish + 2 * $step}]]
    set retry [spice::number [expr {0.8 * $step}]]
    lappend lines "XDUT d ck q vdd vss ep_jamb_dff" "CLOAD q 0 [spice::number [expr {$load * 1e-12}]]" \
        ".option method=gear reltol=1e-4" "" ".control" "foreach value $offsets" \
        {alterparam offset = $value} reset \
        "tran [spice::number $step] $span 0 [spice::number $step]" \
        {let last = time[length(time) - 1]} "if last lt [spice::number $finish]" \
        reset "tran $retry $span 0 $retry" end \
        {wrdata q_$value v(q) v(ck)} "destroy all" end .endc .end
    return "[join $lines \n]\n"
}

# One plain transient: 0 is clocked in, then 1 and 0 again, at the clock slew of the check
proc crosscheck::delay_deck {netlist corner} {
    variable delay_slew
    variable delay_load
    variable step
    set ramp [expr {$delay_slew * 1e-9 / 0.6}]
    set wave {}
    foreach {time level} {2e-10 1 1.2e-9 0 3.2e-9 1 4.2e-9 0 6.2e-9 1} {
        set from [expr {$level ? 0 : "{vdd}"}]
        set to [expr {$level ? "{vdd}" : 0}]
        lappend wave [spice::number $time] $from [spice::number [expr {$time + $ramp}]] $to
    }
    set lines [char::header "ep_jamb_dff, CK to Q" $corner $netlist]
    lappend lines ".param vdd=[spice::number [dict get $corner vdd]]" "VVDD vdd 0 {vdd}" "VVSS vss 0 0" \
        "VCK ck 0 PWL(0 0 [join $wave])" "VD d 0 PWL(0 0 2.2e-9 0 2.25e-9 {vdd} 5.2e-9 {vdd} 5.25e-9 0)" \
        "XDUT d ck q vdd vss ep_jamb_dff" "CLOAD q 0 [spice::number [expr {$delay_load * 1e-12}]]" \
        ".option method=gear reltol=1e-4" "" ".control" \
        "tran [spice::number $step] [spice::number [expr {8e-9 + 2 * $step}]] 0 [spice::number $step]" \
        "wrdata q_delay v(q) v(ck)" .endc .end
    return "[join $lines \n]\n"
}

# WAVEFORMS
# Time, Q and CK of a wrdata file, which must reach until
proc crosscheck::read_wave {path until} {
    if {![file readable $path]} {
        error "no waveform $path"
    }
    set points {}
    foreach line [split [spice::read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 0]]} {
            error "$path holds '$line'"
        }
        lappend points [lindex $words 0] [lindex $words 1] [lindex $words 3]
    }
    if {[llength $points] < 30 || [lindex $points end-2] < $until} {
        error "$path is cut short"
    }
    return $points
}

# Times (s) at which a signal crosses level in one direction, after from
proc crosscheck::crossings {points column level rising from} {
    set found {}
    set previous {}
    foreach {time q ck} $points {
        set value [expr {$column eq "q" ? $q : $ck}]
        if {$previous ne "" && $time > $from} {
            lassign $previous last_time last_value
            if {($rising && $last_value < $level && $value >= $level)
                    || (!$rising && $last_value > $level && $value <= $level)} {
                lappend found [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
            }
        }
        set previous [list $time $value]
    }
    return $found
}

# CK-to-Q delay (s) of one run, or "" where Q does not end at the captured level or swings back
proc crosscheck::delay {points vdd captured} {
    variable clock_edge
    set half [expr {$vdd / 2}]
    set towards [crossings $points q $half $captured [expr {$clock_edge - 1e-10}]]
    set away [crossings $points q $half [expr {!$captured}] [expr {$clock_edge - 1e-10}]]
    set final [lindex $points end-1]
    set settled [expr {$captured ? $final > 0.9 * $vdd : $final < 0.1 * $vdd}]
    if {[llength $towards] != 1 || [llength $away] || !$settled} {
        return ""
    }
    return [expr {[lindex $towards 0] - $clock_edge}]
}

# Runs one sweep and returns offset, delay pairs
proc crosscheck::sweep {netlist corner kind offsets dir} {
    variable finish
    set chunks {}
    set size [expr {int(ceil([llength $offsets] / 3.0))}]
    for {set index 0} {$index < [llength $offsets]} {incr index $size} {
        lappend chunks [lrange $offsets $index [expr {$index + $size - 1}]]
    }
    set jobs {}
    set number 0
    foreach chunk $chunks {
        set job_dir [file join $dir $kind-[incr number]]
        spice::prepare $job_dir [sweep_deck $netlist $corner $kind $chunk]
        lappend jobs [dict create name $kind-$number dir $job_dir offsets $chunk]
    }
    spice::run_all $jobs 3 crosscheck::check_log
    set delays {}
    foreach job $jobs {
        foreach offset [dict get $job offsets] {
            set points [read_wave [file join [dict get $job dir] q_$offset] $finish]
            lappend delays $offset [delay $points [dict get $corner vdd] 1]
        }
    }
    return $delays
}

proc crosscheck::check_log {job output} {
    if {[regexp -line {^Error.*$} $output line]} {
        error "ngspice: $line"
    }
    return {}
}

# The least offset from which every larger offset of the sweep passes
proc crosscheck::least_passing {delays reference push_out} {
    set least ""
    foreach pair [lreverse [lmap {offset delay} $delays {list $offset $delay}]] {
        lassign $pair offset delay
        if {$delay eq "" || $delay > $push_out * $reference} break
        set least $offset
    }
    if {$least eq ""} {
        error "no offset of the sweep passes"
    }
    return $least
}

proc crosscheck::find_edge {netlist corner kind dir} {
    variable coarse_step
    variable setup_range
    variable hold_range
    variable far
    lassign [expr {$kind eq "setup" ? $setup_range : $hold_range}] first last
    set offsets {}
    for {set offset $first} {$offset <= $last} {incr offset $coarse_step} {
        lappend offsets $offset
    }
    lappend offsets $far
    set coarse [sweep $netlist $corner $kind $offsets [file join $dir coarse]]
    set reference [dict get $coarse $far]
    if {$reference eq ""} {
        error "$kind: Q does not switch at the far offset of $far ps"
    }
    set coarse [dict remove $coarse $far]
    set edge [least_passing $coarse $reference $char::push_out]
    if {$edge == $first} {
        error "$kind: every offset of the sweep passes, so the range does not hold the edge"
    }
    set offsets {}
    for {set offset [expr {$edge - $coarse_step + 1}]} {$offset < $edge} {incr offset} {
        lappend offsets $offset
    }
    set fine [sweep $netlist $corner $kind $offsets [file join $dir fine]]
    set all [lsort -stride 2 -integer [dict merge $coarse $fine]]
    return [dict create value [least_passing $all $reference $char::push_out] reference $reference delays $all \
        analyses [expr {[llength $all] / 2 + 1}]]
}

# MAIN
proc crosscheck::main {arguments} {
    variable root
    variable slew
    variable load
    variable delay_slew
    variable delay_load
    set usage "usage: crosscheck.tcl -netlist FILE -lib FILE ?-corner NAME? ?-runs DIR?"
    set options [parse_options $arguments [dict create -netlist "" -lib "" -corner typ_1p20V_25C \
        -runs [file join $root build crosscheck]] $usage]
    foreach key {-netlist -lib} {
        if {![file readable [dict get $options $key]]} {
            error "$key [dict get $options $key] cannot be read"
        }
    }
    set corner [dict get [char::pick_corners [char::read_corners [file join $root signoff epochsync.limits.toml]] \
        [dict get $options -corner]] [dict get $options -corner]]
    set netlist [file normalize [dict get $options -netlist]]
    set dir [dict get $options -runs]
    set cell [liberty::cell [liberty::parse [spice::read_text [dict get $options -lib]]] ep_jamb_dff]
    set begun [clock milliseconds]
    set analyses 1

    puts "CK to Q at a clock slew of $delay_slew ns and $delay_load pF, plain transient against Liberty"
    spice::prepare [file join $dir delay] [delay_deck $netlist $corner]
    spice::run_all [list [dict create name delay dir [file join $dir delay]]] 1 crosscheck::check_log
    set points [read_wave [file join $dir delay q_delay] 8e-9]
    set vdd [dict get $corner vdd]
    set clock_times [crossings $points ck [expr {$vdd / 2}] 1 0]
    set q_rise [crossings $points q [expr {$vdd / 2}] 1 3e-9]
    set q_fall [crossings $points q [expr {$vdd / 2}] 0 6e-9]
    set timing [liberty::timing $cell Q CK rising_edge]
    foreach name {cell_rise cell_fall} measured [list [expr {[lindex $q_rise 0] - [lindex $clock_times 1]}] \
            [expr {[lindex $q_fall 0] - [lindex $clock_times 2]}]] {
        set table [liberty::value [liberty::table $timing $name] $delay_slew $delay_load]
        puts [format "  %-10s transient %7.1f ps  Liberty %7.1f ps  ratio %.3f" $name [expr {$measured * 1e12}] \
            [expr {$table * 1e3}] [expr {$table * 1e-9 / $measured}]]
    }

    foreach kind {setup hold} type {setup_rising hold_rising} table {rise_constraint fall_constraint} {
        set result [find_edge $netlist $corner $kind [file join $dir $kind]]
        incr analyses [dict get $result analyses]
        set liberty_value [liberty::value [liberty::table [liberty::timing $cell D CK $type] $table] $slew $slew]
        puts "$kind ($table of $type) at data and clock slew $slew ns, $load pF, reference\
            [format %.1f [expr {[dict get $result reference] * 1e12}]] ps"
        puts [format "  sweep %d ps  Liberty %.0f ps" [dict get $result value] [expr {$liberty_value * 1e3}]]
        set value [dict get $result value]
        foreach {offset delay} [dict get $result delays] {
            if {abs($offset - $value) > 12} continue
            puts [format "  offset %5d ps  CK to Q %s" $offset \
                [expr {$delay eq "" ? "fails" : [format "%.1f ps" [expr {$delay * 1e12}]]}]]
        }
    }
    puts "crosscheck: $analyses transient analyses, [format %.1f [expr {([clock milliseconds] - $begun) / 1000.0}]] s"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crosscheck::main $::argv} message]} {
        puts stderr "crosscheck.tcl: $message"
        exit 1
    }
}
