#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools ngspice.tcl]
source [file join $here .. tools options.tcl]
source [file join $here cells.tcl]
source [file join $here liberty.tcl]

namespace eval char {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # GRID
    # Slews (20 to 80 %, ns) and loads (pF). All but the 6 fF load are points of the
    # kit's own tables, so our cells can be set beside sg13g2_inv_1 at the same point.
    variable slews {0.0186 0.0966 0.3294 0.6408 1.263}
    variable loads {0.001 0.006 0.0234 0.0648 0.18}
    variable capacitance_point {1 1}   ;# grid point whose input charge gives the pin capacitance

    # TRANSIENT
    variable start 0.1e-9              ;# first input edge, s
    variable settle_base 1e-9          ;# s after the ramp ends
    variable settle_per_farad 1e5      ;# s per F of load: 8 time constants of a 12 kohm drive
    variable settle_fraction 0.002     ;# output must end within this share of VDD from its rail
    variable least_step 1e-12
    variable most_step 4e-12
    variable options "method=gear reltol=1e-4"

    variable process_sections {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}

    # CONSTRAINTS
    variable constraint_slews {0.0186 0.3294 1.263}   ;# data and clock slews of setup and hold, ns
    variable constraint_load 0.001     ;# pF on Q in every constraint run, so also for the reference
    variable push_out 1.10             ;# CK-to-Q may grow to this multiple of its reference
    variable resolution 1              ;# ps, bracket width at which a bisection ends
    variable clock_in_high 0.2e-9      ;# s the clock-in pulse stays high
    variable clear 0.6e-9              ;# s between a far data ramp and the clock ramp
    variable past 0.2e-9               ;# s between the clock ramp and a data ramp at the near end
    variable observe 0.5e-9            ;# s that Q is watched after the last ramp of a trial
    variable captured_level 0.9        ;# share of the swing that Q must reach by the end of a trial

    # SEARCH AND STEPS
    variable first_width 4             ;# ps either side of the guess from the neighbours
    variable pilot_step 10e-12         ;# s, largest step of the pilot trials that guess the entry
    variable pilot_width 1             ;# ps either side of the entry of the pilot trials
    variable widening 4                ;# factor by which a side that does not hold the edge widens
    variable interpolations 3          ;# most steps from the margins before halving only
    variable usable_margin 0.8         ;# share of half the swing within which a margin is used
    variable pace_gap 1.8              ;# steps between pacing corners

    # RESTART
    variable restart_reach 20          ;# ps past the guess within which a trial restarts
    variable restart_lead 10e-12       ;# s between the snapshot and the data ramp of the reach
}

# CORNERS
# The [[corner]] tables of the locked limits file, as name {process vdd temp}
proc char::read_corners {path} {
    if {![file readable $path]} {
        error "corner file not found: $path"
    }
    set corners [dict create]
    set inside 0
    set number 0
    set current {}
    foreach line [split [spice::read_text $path] \n] {
        incr number
        set text [string trim [strip_comment $line]]
        if {$text eq ""} continue
        if {[string match {\[*} $text]} {
            if {$inside} {
                set corners [add_corner $corners $current $path]
            }
            set inside [regexp {^\[\[\s*corner\s*\]\]$} $text]
            set current [dict create]
            continue
        }
        if {!$inside} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "$path line $number cannot be read: '$text'"
        }
        if {[regexp {^"([^"]*)"$} $value -> quoted]} {
            set value $quoted
        } elseif {[string first \" $value] >= 0} {
            error "$path line $number cannot be read: '$text'"
        }
        dict set current $key $value
    }
    if {$inside} {
        set corners [add_corner $corners $current $path]
    }
    if {![dict size $corners]} {
        error "$path has no corners"
    }
    return $corners
}

# A # starts a comment only outside a quoted string
proc char::strip_comment {line} {
    set quoted 0
    set index 0
    foreach character [split $line ""] {
        if {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$character eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

proc char::add_corner {corners corner path} {
    variable process_sections
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "a corner in $path has no $key"
        }
    }
    set name [dict get $corner name]
    if {[dict exists $corners $name]} {
        error "corner $name is given twice in $path"
    }
    if {![dict exists $process_sections [dict get $corner process]]} {
        error "corner $name has an unknown process '[dict get $corner process]'"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "corner $name has a $key that is not a number: '[dict get $corner $key]'"
        }
    }
    if {[dict get $corner vdd] <= 0} {
        error "corner $name has a supply of [dict get $corner vdd] V"
    }
    dict set corners $name [dict create process [dict get $corner process] \
        vdd [dict get $corner vdd] temp [dict get $corner temp]]
    return $corners
}

proc char::pick_corners {corners names} {
    if {![llength $names]} {
        return $corners
    }
    set picked [dict create]
    foreach name $names {
        if {![dict exists $corners $name]} {
            error "unknown corner $name; the corners are [dict keys $corners]"
        }
        dict set picked $name [dict get $corners $name]
    }
    return $picked
}

# LAYOUT
proc char::area {lef_path} {
    if {![file readable $lef_path]} {
        error "LEF not found: $lef_path"
    }
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [spice::read_text $lef_path] -> width height]} {
        error "no SIZE in $lef_path"
    }
    return [expr {$width * $height}]
}

# DECKS
proc char::header {title corner netlist} {
    variable process_sections
    return [list "* $title" \
        ".lib [spice::models] [dict get $process_sections [dict get $corner process]]" \
        ".temp [spice::number [dict get $corner temp]]" \
        ".include $netlist" ""]
}

proc char::node {pin} {
    return [string tolower $pin]
}

# Each port on a node of its own name, the supplies on vdd and vss
proc char::nets {pins} {
    set nets [dict create VDD vdd VSS vss]
    foreach pin $pins {
        if {$pin ni {VDD VSS}} {
            dict set nets $pin [node $pin]
        }
    }
    return $nets
}

proc char::window {slew load} {
    variable settle_base
    variable settle_per_farad
    variable least_step
    variable most_step
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set settle [expr {$settle_base + $settle_per_farad * $load * 1e-12}]
    set step [expr {min($most_step, max($least_step, $ramp / 25.0))}]
    return [list $ramp [expr {$ramp + $settle}] $step]
}

# One deck runs the whole grid for one arc and side state: the related pin rises
# at start and falls after one window, and the output settles in each window.
proc char::arc_deck {name subckt corner arc state netlist} {
    variable slews
    variable loads
    variable start
    variable options
    set related [dict get $arc related]
    set output [dict get $arc output]
    set vdd [dict get $corner vdd]
    set pins [spice::subckt_pins $subckt]
    set cell_name [lindex [regexp -all -inline {\S+} [lindex $subckt 0]] 1]

    set held [join [lmap {pin level} $state {string cat $pin = $level}] ", "]
    set lines [header "$name, $related to $output[expr {$held eq "" ? "" : ", $held"}]" $corner $netlist]
    lappend lines ".param vdd=[spice::number $vdd] ramp=1e-11 cload=1e-15 t2=1e-9" \
        "VVDD vdd 0 {vdd}" "VVSS vss 0 0" \
        "VIN [node $related] 0 PWL(0 0 [spice::number $start] 0 {[spice::number $start]+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)"
    set nets [nets $pins]
    dict for {pin level} $state {
        lappend lines "VSIDE_[string toupper $pin] [node $pin] 0 [expr {$level ? "{vdd}" : 0}]"
    }
    lappend lines [spice::instance DUT $cell_name $pins $nets] \
        "VLOAD [node $output] load 0" "CLOAD load 0 {cload}" \
        ".option $options" "" ".control"

    set half [spice::number [expr {0.5 * $vdd}]]
    set low [spice::number [expr {0.2 * $vdd}]]
    set high [spice::number [expr {0.8 * $vdd}]]
    set in [node $related]
    set out [node $output]
    set rising [dict get $arc rises]
    set first [expr {$rising ? "rise" : "fall"}]
    set second [expr {$rising ? "fall" : "rise"}]
    set row 0
    foreach slew $slews {
        set column 0
        foreach load $loads {
            lassign [window $slew $load] ramp span step
            set t2 [expr {$start + $span}]
            set stop [expr {$t2 + $span}]
            set tag ${row}_$column
            lappend lines "alterparam ramp = [spice::number $ramp]" \
                "alterparam cload = [spice::number [expr {$load * 1e-12}]]" \
                "alterparam t2 = [spice::number $t2]" \
                reset \
                "tran [spice::number $step] [spice::number [expr {$stop + 2 * $step}]] 0 [spice::number $step]" \
                "meas tran delay1_$tag trig v($in) val=$half rise=1 targ v($out) val=$half $first=1" \
                "meas tran delay2_$tag trig v($in) val=$half fall=1 targ v($out) val=$half $second=1"
            foreach index {1 2} edge [list $first $second] {
                if {$edge eq "rise"} {
                    lappend lines "meas tran slew${index}_$tag trig v($out) val=$low rise=1 targ v($out) val=$high rise=1"
                } else {
                    lappend lines "meas tran slew${index}_$tag trig v($out) val=$high fall=1 targ v($out) val=$low fall=1"
                }
            }
            foreach index {1 2} from [list $start $t2] to [list $t2 $stop] {
                set from [spice::number $from]
                set to [spice::number $to]
                lappend lines "meas tran supply${index}_$tag integ i(vvdd) from=$from to=$to" \
                    "meas tran load${index}_$tag integ i(vload) from=$from to=$to" \
                    "meas tran input${index}_$tag integ i(vin) from=$from to=$to" \
                    "meas tran level${index}_$tag find v($out) at=$to"
            }
            foreach measure [arc_measures] {
                lappend lines "echo \"RESULT ${measure}_$tag \$&${measure}_$tag\""
            }
            lappend lines "destroy all"
            incr column
        }
        incr row
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

proc char::arc_measures {} {
    return {delay1 delay2 slew1 slew2 supply1 supply2 load1 load2 input1 input2 level1 level2}
}

proc char::arc_names {} {
    variable slews
    variable loads
    set names {}
    for {set row 0} {$row < [llength $slews]} {incr row} {
        for {set column 0} {$column < [llength $loads]} {incr column} {
            foreach measure [arc_measures] {
                lappend names ${measure}_${row}_$column
            }
        }
    }
    return $names
}

# One instance per input state, each on its own supply, solved in one operating point.
# storage gives each storage node its level as a function of the state, which .nodeset
# holds for the first solution, so that every instance settles in its own stored value.
proc char::leakage_deck {name subckt corner states netlist {storage {}} {output ""}} {
    set vdd [spice::number [dict get $corner vdd]]
    set pins [spice::subckt_pins $subckt]
    set cell_name [lindex [regexp -all -inline {\S+} [lindex $subckt 0]] 1]
    set lines [header "$name, leakage in every [expr {[dict size $storage] ? "" : "input "}]state" $corner $netlist]
    lappend lines "VVSS vss 0 0" "VHIGH high 0 $vdd"
    set index 0
    foreach state $states {
        set nets [dict create VDD supply$index VSS vss]
        foreach pin $pins {
            if {$pin in {VDD VSS}} continue
            if {[dict exists $state $pin]} {
                dict set nets $pin [expr {[dict get $state $pin] ? "high" : "vss"}]
            } else {
                dict set nets $pin [node $pin]_$index
            }
        }
        lappend lines "VSUPPLY$index supply$index 0 $vdd" [spice::instance S$index $cell_name $pins $nets]
        if {[dict size $storage]} {
            set levels [lmap {storage_node level} $storage {
                string cat "v(xs$index.[node $storage_node])=" [expr {[cells::evaluate $level $state] ? $vdd : 0}]
            }]
            lappend lines ".nodeset [join $levels]"
        }
        incr index
    }
    lappend lines "" .control op
    for {set index 0} {$index < [llength $states]} {incr index} {
        lappend lines "let current$index = i(vsupply$index)" \
            "echo \"RESULT current$index \$&current$index\""
        if {$output ne ""} {
            lappend lines "let level$index = v([node $output]_$index)" \
                "echo \"RESULT level$index \$&level$index\""
        }
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# SEQUENCES
# A sequence switches one input per event, and the window after an event lasts until the
# next one. walk gives every event its state before and after, with the stored value
# unknown (x) until the clock has risen once.
proc char::walk {cell events} {
    set clock [dict get $cell clock]
    lassign [dict get $cell state] state_name data
    set state [dict create]
    foreach input [cells::pins $cell input] {
        dict set state $input 0
    }
    dict set state $state_name x
    set walked {}
    foreach event $events {
        set before $state
        dict set state [dict get $event pin] [dict get $event rises]
        if {[dict get $event pin] eq $clock && [dict get $event rises]} {
            dict set state $state_name [dict get $state $data]
        }
        lappend walked [dict merge $event [dict create before $before after $state]]
    }
    return $walked
}

# Level of the output in a state, or x while the stored value is unknown
proc char::output_level {cell state} {
    if {"x" in [dict values $state]} {
        return x
    }
    set output [lindex [cells::pins $cell output] 0]
    return [cells::evaluate [dict get $cell functions $output] $state]
}

# CK to Q: a known value is clocked in, D changes while CK is low, and the next two
# rising edges of CK make Q rise (window 1) and fall (window 2).
proc char::edge_events {cell} {
    set clock [dict get $cell clock]
    set data [lindex [dict get $cell state] 1]
    return [walk $cell [list \
        [dict create pin $clock rises 1 window long] \
        [dict create pin $clock rises 0 window short] \
        [dict create pin $data rises 1 window short] \
        [dict create pin $clock rises 1 window long label 1] \
        [dict create pin $clock rises 0 window short] \
        [dict create pin $data rises 0 window short] \
        [dict create pin $clock rises 1 window long label 2]]]
}

# Input energy and charge with Q held: CK in both stored states, D with CK high and low
proc char::pin_events {cell} {
    set clock [dict get $cell clock]
    set data [lindex [dict get $cell state] 1]
    set events {}
    foreach {pin rises label} [list \
            $clock 1 "" $clock 0 ckfall0 $clock 1 ckrise0 \
            $data 1 drise1 $data 0 dfall1 $clock 0 "" $data 1 drise0 \
            $clock 1 "" $clock 0 ckfall1 $clock 1 ckrise1 $clock 0 "" $data 0 dfall0] {
        set event [dict create pin $pin rises $rises window long]
        if {$label ne ""} {
            dict set event label $label
        }
        lappend events $event
    }
    return [walk $cell $events]
}

# Start of every event and the end of the last window, in s
proc char::event_times {events slew load} {
    variable start
    set long [lindex [window $slew $load] 1]
    set short [lindex [window $slew 0] 1]
    set times {}
    set time $start
    foreach event $events {
        lappend times $time
        set time [expr {$time + ([dict get $event window] eq "long" ? $long : $short)}]
    }
    return [list $times $time]
}

proc char::switches {cell event} {
    set before [output_level $cell [dict get $event before]]
    set after [output_level $cell [dict get $event after]]
    return [expr {$before ne "x" && $before != $after}]
}

proc char::sequence_measures {cell events} {
    set names {}
    set index 0
    foreach event $events {
        incr index
        lappend names q$index
        if {![dict exists $event label]} continue
        set label [dict get $event label]
        lappend names supply$label load$label input$label
        if {[switches $cell $event]} {
            lappend names delay$label slew$label
        }
    }
    return $names
}

proc char::sequence_names {cell events points} {
    set names {}
    foreach point $points {
        foreach measure [sequence_measures $cell $events] {
            lappend names ${measure}_[dict get $point tag]
        }
    }
    return $names
}

# One deck runs a sequence at each point, a dict of tag, slew (ns) and load (pF)
proc char::sequence_deck {title subckt corner netlist cell events points} {
    variable options
    variable most_step
    set vdd [dict get $corner vdd]
    set pins [spice::subckt_pins $subckt]
    set cell_name [lindex [regexp -all -inline {\S+} [lindex $subckt 0]] 1]
    set output [lindex [cells::pins $cell output] 0]
    set count [llength $events]

    # Sources, one edge time each, and the load
    set parameters "vdd=[spice::number $vdd] ramp=1e-11 cload=1e-15"
    for {set index 1} {$index <= $count} {incr index} {
        append parameters " t$index=${index}e-9"
    }
    set lines [header $title $corner $netlist]
    lappend lines ".param $parameters" "VVDD vdd 0 {vdd}" "VVSS vss 0 0"
    set nets [nets $pins]
    foreach input [cells::pins $cell input] {
        set wave [list 0 0]
        set index 0
        foreach event $events {
            incr index
            if {[dict get $event pin] ne $input} continue
            lassign [expr {[dict get $event rises] ? [list 0 "{vdd}"] : [list "{vdd}" 0]}] from to
            lappend wave "{t$index}" $from "{t$index+ramp}" $to
        }
        lappend lines "VIN_[string toupper $input] [node $input] 0 PWL([join $wave])"
    }
    lappend lines [spice::instance DUT $cell_name $pins $nets] \
        "VLOAD [node $output] load 0" "CLOAD load 0 {cload}"

    # A ramp shorter than 25 largest steps is paced to steps of a 25th of it. At a point whose
    # ramps are longer the corners start a second after the run ends, so ngspice never meets them.
    set paced 0
    foreach point $points {
        if {[ramp_step [lindex [window [dict get $point slew] 0] 0]] < $most_step} {
            set paced 1
        }
    }
    if {$paced} {
        append parameters " pace_gap=1e-12 pace_count=1 pace_off=0"
        lset lines [lsearch -glob $lines ".param *"] ".param $parameters"
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines {*}[pacing $index "{t$index+pace_off}" "{pace_gap}" "{4*pace_gap}" "{pace_count}"]
        }
    }
    # Only the vectors that the measures read are kept. On a CK-to-Q point at 180 fF (15 607
    # time points) this took 55 MB down to 18 MB and some 10 % off the CPU time.
    set kept [list "v([node $output])" "i(vvdd)" "i(vload)"]
    foreach input [cells::pins $cell input] {
        lappend kept "v([node $input])" "i(vin_[node $input])"
    }
    lappend lines ".save [join $kept]" ".option $options klu" "" ".control"

    # Grid points
    set half [spice::number [expr {0.5 * $vdd}]]
    set low [spice::number [expr {0.2 * $vdd}]]
    set high [spice::number [expr {0.8 * $vdd}]]
    set out [node $output]
    foreach point $points {
        set tag [dict get $point tag]
        set slew [dict get $point slew]
        set load [dict get $point load]
        lassign [window $slew $load] ramp span step
        lassign [event_times $events $slew $load] times stop
        lappend lines "alterparam ramp = [spice::number $ramp]" \
            "alterparam cload = [spice::number [expr {$load * 1e-12}]]"
        set index 0
        foreach time $times {
            incr index
            lappend lines "alterparam t$index = [spice::number $time]"
        }
        if {$paced} {
            lassign [pace_corners $ramp [ramp_step $ramp]] gap pulses
            set off [expr {[ramp_step $ramp] < $most_step ? 0 : $stop + 1}]
            lappend lines "alterparam pace_gap = [spice::number $gap]" "alterparam pace_count = $pulses" \
                "alterparam pace_off = [spice::number $off]"
        }
        lappend lines reset "tran [spice::number $step] [spice::number [expr {$stop + 2 * $step}]] 0 [spice::number $most_step]"
        set index 0
        foreach event $events from $times to [concat [lrange $times 1 end] $stop] {
            incr index
            set from [spice::number $from]
            set to [spice::number $to]
            lappend lines "meas tran q${index}_$tag find v($out) at=$to"
            if {![dict exists $event label]} continue
            set label [dict get $event label]
            set in [node [dict get $event pin]]
            lappend lines "meas tran supply${label}_$tag integ i(vvdd) from=$from to=$to" \
                "meas tran load${label}_$tag integ i(vload) from=$from to=$to" \
                "meas tran input${label}_$tag integ i(vin_[string tolower [dict get $event pin]]) from=$from to=$to"
            if {![switches $cell $event]} continue
            set edge [expr {[dict get $event rises] ? "rise" : "fall"}]
            if {[output_level $cell [dict get $event after]]} {
                lappend lines "meas tran delay${label}_$tag trig v($in) val=$half $edge=1 td=$from targ v($out) val=$half rise=1 td=$from" \
                    "meas tran slew${label}_$tag trig v($out) val=$low rise=1 td=$from targ v($out) val=$high rise=1 td=$from"
            } else {
                lappend lines "meas tran delay${label}_$tag trig v($in) val=$half $edge=1 td=$from targ v($out) val=$half fall=1 td=$from" \
                    "meas tran slew${label}_$tag trig v($out) val=$high fall=1 td=$from targ v($out) val=$low fall=1 td=$from"
            }
        }
        foreach measure [sequence_measures $cell $events] {
            lappend lines "echo \"RESULT ${measure}_$tag \$&${measure}_$tag\""
        }
        lappend lines "destroy all"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# Q must sit at the level of the walked state at the end of every window
proc char::check_sequence {job values} {
    variable settle_fraction
    set cell [cells::cell [dict get $job cell]]
    set vdd [dict get $job vdd]
    set margin [expr {$settle_fraction * $vdd}]
    foreach point [dict get $job points] {
        set tag [dict get $point tag]
        set index 0
        foreach event [dict get $job events] {
            incr index
            set expected [output_level $cell [dict get $event after]]
            if {$expected eq "x"} continue
            set target [expr {$expected ? $vdd : 0.0}]
            set level [dict get $values q${index}_$tag]
            if {abs($level - $target) > $margin} {
                error "output did not settle at point $tag, event $index ($level V, expected $target V)"
            }
        }
    }
}

# Leakage power (W) before and after each labelled event, by label
proc char::event_leakage {job watts} {
    set pairs [dict create]
    foreach event [dict get $job events] {
        if {![dict exists $event label]} continue
        set pair {}
        foreach key {before after} {
            set state [dict get $event $key]
            if {![dict exists $watts $state]} {
                error "no leakage for state $state of [dict get $job cell]"
            }
            lappend pair [dict get $watts $state]
        }
        dict set pairs [dict get $event label] $pair
    }
    return $pairs
}

# Energy (pJ) and input charge as capacitance (pF) of each labelled event with the output
# held, by label, each a row over the job's points
proc char::pin_figures {job values watts} {
    variable capacitance_point
    set vdd [dict get $job vdd]
    set pairs [event_leakage $job $watts]
    set figures [dict create]
    foreach event [dict get $job events] {
        if {![dict exists $event label]} continue
        set label [dict get $event label]
        lassign [dict get $pairs $label] before after
        set energies {}
        foreach point [dict get $job points] {
            set tag [dict get $point tag]
            lassign [window [dict get $point slew] [dict get $point load]] ramp span
            set energy [expr {-$vdd * [dict get $values supply${label}_$tag]}]
            lappend energies [expr {($energy - $before * $ramp / 2 - $after * ($span - $ramp / 2)) * 1e12}]
            if {$tag eq [join $capacitance_point _]} {
                set charge [expr {[dict get $values input${label}_$tag] / $vdd * 1e12}]
                dict set figures $label capacitance [expr {[dict get $event rises] ? -$charge : $charge}]
            }
        }
        dict set figures $label energy $energies
    }
    return $figures
}

# CONSTRAINTS
# Times of one constraint run (s) and its bracket (whole ps). The offset is D before CK for
# setup and D after CK for hold, between 50 % points. At the far end D moves a clear
# interval before the clock ramp starts (setup) or after it ends (hold). At the near end it
# moves past that interval on the wrong side, so that the flop keeps its stored value.
# The stored value is clocked in first by a pulse with the fastest ramp of the grid, and
# for hold D then moves to the captured value with that ramp, so that only the measured
# edges have the entry's slews.
proc char::constraint_timing {data_slew clock_slew} {
    variable start
    variable slews
    variable clock_in_high
    variable clear
    variable past
    variable least_step
    variable most_step
    set data_ramp [expr {$data_slew * 1e-9 / 0.6}]
    set clock_ramp [expr {$clock_slew * 1e-9 / 0.6}]
    set fast_ramp [expr {[tcl::mathfunc::min {*}$slews] * 1e-9 / 0.6}]
    set half_ramps [expr {($data_ramp + $clock_ramp) / 2}]
    set high [expr {int(ceil(($half_ramps + $clear) * 1e12))}]
    set low [expr {-int(ceil(($half_ramps + $past) * 1e12))}]
    set step [expr {min($most_step, max($least_step, min($data_ramp, $clock_ramp) / 25.0))}]

    set fall [expr {$start + $fast_ramp + $clock_in_high}]
    set free [expr {$start + $fast_ramp + $past}]
    set edge [expr {max($fall + $fast_ramp + $clear + $clock_ramp / 2,
        $free + $fast_ramp + $clear + $clock_ramp / 2,
        $free + $high * 1e-12 + $data_ramp / 2,
        $free + $fast_ramp - $low * 1e-12 + $data_ramp / 2 + $step)}]
    return [dict create data_ramp $data_ramp clock_ramp $clock_ramp fast_ramp $fast_ramp \
        low $low high $high fall $fall free $free edge $edge step $step \
        bisections [expr {int(ceil(log($high - $low) / log(2)))}]]
}

# Control lines of the search on the parameter offset in whole ps. Before each analysis the
# variable offset holds the value tried. run makes one analysis, reference follows the run
# at the far end only, and trial sets the vectors pass, margin (how far the trial passes,
# in V, negative when it fails) and usable (margin lies where it grows steadily with the
# offset). With a guess, the search starts from a bracket of width either side of it and
# widens the side that does not hold the edge by the factor widening, at most rounds times,
# to the far end (known to pass) and the near end. Without one it tries the near end. Both
# ends of the bracket have then been tried, one passing and one failing. While both margins
# are usable the next offset is the last whole ps below their straight line's zero, at most
# interpolations times, and otherwise the middle. The reader judges the result.
proc char::search_control {run reference trial low high guess width rounds bisections} {
    variable resolution
    variable widening
    variable interpolations
    set try [list {alterparam offset = $offset} {*}$run {*}$trial {let count = $trials + 1} {set trials = "$&count"}]
    set passed [list {set high = $offset} {set high_margin = "$&margin"} {set high_usable = "$&usable"}]
    set failed [list {set low = $offset} {set low_margin = "$&margin"} {set low_usable = "$&usable"}]
    set lines [list "set offset = $high" {alterparam offset = $offset} {*}$run {*}$reference {*}$trial \
        {set high_passes = "$&pass"} {set high_margin = "$&margin"} {set high_usable = "$&usable"} "destroy all" \
        "set low_passes = 0" "set low = $low" "set high = $high" "set trials = 1" "set known = 0" \
        "set low_margin = 0" "set low_usable = 0" "set interpolated = 0" {if $high_passes eq 1}]

    # Widening from the guess, upwards while the probe fails, then downwards while it passes
    if {$guess ne ""} {
        lappend lines "set width = $width" "set rising = 1" "repeat $rounds" {if $rising eq 1} \
            "let probe = $guess + \$width" {if probe ge $high} "set rising = 0" else \
            {set offset = "$&probe"} {*}$try \
            {if pass} {*}$passed "set rising = 0" else {*}$failed "set known = 1" \
            "let wider = \$width * $widening" {set width = "$&wider"} end "destroy all" end end end
        lappend lines "set width = $width" "repeat $rounds" {if $known eq 0} \
            "let probe = $guess - \$width" "if probe le $low" "let probe = $low" end \
            {set offset = "$&probe"} {*}$try \
            {if pass} {*}$passed "let wider = \$width * $widening" {set width = "$&wider"} \
            "if \$offset le $low" "set low_passes = 1" "set known = 1" end \
            else {*}$failed "set known = 1" end "destroy all" end end
    } else {
        lappend lines "set offset = $low" {*}$try {if pass} "set low_passes = 1" else {*}$failed "set known = 1" end \
            "destroy all"
    }

    # Narrowing of the tried bracket
    lappend lines {if ($known eq 1) and ($low_passes eq 0)} "repeat [expr {$bisections + $interpolations}]" \
        {let width = $high - $low} "if width gt $resolution" \
        {let middle = floor(($low + $high) / 2)} \
        "if (\$low_usable eq 1) and (\$high_usable eq 1) and (\$interpolated lt $interpolations)" \
        {let middle = floor($low + ($high - $low) * ($low_margin) / (($low_margin) - ($high_margin)))} \
        {if middle le $low} {let middle = $low + 1} end \
        {if middle ge $high} {let middle = $high - 1} end \
        {let count = $interpolated + 1} {set interpolated = "$&count"} end \
        {set offset = "$&middle"} {*}$try \
        {if pass} {*}$passed else {*}$failed end \
        "destroy all" end end end end
    return $lines
}

# Pilot trials (pilot_run) search from the guess, and the search that counts (run) starts
# pilot_width either side of their entry. between runs after the pilot trials, with their
# entry in pilot_high.
proc char::pilot_search {pilot_run run pilot_reference reference trial low high guess width rounds bisections {between {}}} {
    variable pilot_width
    return [list {*}[search_control $pilot_run $pilot_reference $trial $low $high $guess $width $rounds $bisections] \
        {set pilot_high = $high} {set pilots = $trials} {*}$between \
        {*}[search_control $run $reference $trial $low $high {$pilot_high} $pilot_width \
            [search_rounds $low $high $pilot_width] $bisections]]
}

proc char::bisection_names {} {
    return {high_passes low_passes low high trials}
}

proc char::search_results {} {
    return [lmap name [bisection_names] {format {echo "RESULT %s $%s"} $name $name}]
}

# Number of widenings that reach both ends of the bracket from a first half-width
proc char::search_rounds {low high width} {
    variable widening
    return [expr {1 + int(ceil(log(double($high - $low) / $width) / log($widening)))}]
}

# Start of a search: the guess (whole ps) inside the bracket, the half-width of the first
# bracket and the number of widenings that reach both ends from it
proc char::search_start {low high guess} {
    variable first_width
    set rounds [search_rounds $low $high $first_width]
    if {$guess eq ""} {
        return [list "" $first_width $rounds]
    }
    if {![string is double -strict $guess]} {
        error "the guess '$guess' is not a number"
    }
    set guess [expr {min($high - 1, max($low + 1, int(round($guess))))}]
    return [list $guess $first_width $rounds]
}

# Pacing source: a pulse train of no amplitude whose corners are breakpoints. ngspice takes
# one largest step for a whole analysis, so a ramp that needs finer steps gets corners
# pace_gap steps apart. After a corner ngspice restarts at no more than a tenth of the gap
# and at most doubles its step, so no step between the corners exceeds 0.55 gaps.
proc char::pacing {name start gap period count} {
    return [list "VSTEP_$name step_[string tolower $name] 0 PULSE(0 0 $start $gap $gap $gap $period $count)" \
        "RSTEP_$name step_[string tolower $name] 0 1k"]
}

# Gap between the corners for a step, and the pulses of four corners each that cover span
proc char::pace_corners {span step} {
    variable pace_gap
    set gap [expr {$pace_gap * $step}]
    return [list $gap [expr {max(1, int(ceil($span / (4 * $gap) - 1e-9)))}]]
}

# Largest step during a ramp: a 25th of it, within 1 and 4 ps
proc char::ramp_step {ramp} {
    variable least_step
    variable most_step
    return [expr {min($most_step, max($least_step, $ramp / 25.0))}]
}

# RESTART
# A time of the constraint decks as ngspice sees it, less the start of a restarted trial
proc char::shifted {time} {
    return "{[spice::number $time]-shift}"
}

# Nodes of a subcircuit other than its ports and ground, in lower case as ngspice names them
proc char::inner_nodes {subckt} {
    set ports [lmap pin [spice::subckt_pins $subckt] {string tolower $pin}]
    set nodes {}
    foreach line [lrange $subckt 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {[*.]*} [lindex $words 0]]} continue
        set names [lmap word $words {
            if {[string first = $word] >= 0} break
            set word
        }]
        switch -- [string toupper [string index [lindex $words 0] 0]] {
            R - C {
                set count 2
            }
            M {
                set count 4
            }
            X {
                set count [expr {[llength $names] - 2}]
            }
            default {
                error "element [lindex $words 0] of the subcircuit is not handled, so its nodes are not known"
            }
        }
        if {$count < 1 || [llength $names] < $count + 1} {
            error "element [lindex $words 0] of the subcircuit has too few nodes: '$line'"
        }
        foreach name [lrange $names 1 $count] {
            set name [string tolower $name]
            if {$name ni $ports && $name ne "0" && $name ni $nodes} {
                lappend nodes $name
            }
        }
    }
    return $nodes
}

# Deck lines that start every node in nodes from the operating point (op_N) or from the
# snapshot (snap_N), as the parameter restart selects. Device nodes inside the models get
# none, so each trial solves them in its initial operating point (.ic without uic).
proc char::initial_conditions {nodes} {
    set lines {}
    set index 0
    foreach vector $nodes {
        incr index
        lappend lines ".param op_$index=0 snap_$index=0" ".ic v($vector)={(1-restart)*op_$index+restart*snap_$index}"
    }
    return $lines
}

# Control lines that solve the operating point at 0 and hold every node at it from then on.
# A standalone op ignores .ic. Its values have six digits, which moved Q's crossing by
# 0.001 ps in a trial against the unclamped start.
proc char::operating_point {nodes} {
    set lines [list op]
    set index 0
    foreach vector $nodes {
        incr index
        lappend lines "let value = v($vector)" "alterparam op_$index = \$&value"
    }
    lappend lines "destroy all" reset "set mode = 0" "set shift = 0"
    return $lines
}

# Control lines that set up one trial. corners are the time and level of each corner of the
# data source, as control expressions. A trial sets them by alter, not alterparam, because
# each reset sets up the whole circuit again, some 0.2 s, so only a change between the
# operating point and the snapshot resets. With a relation (le or ge) the trial
# restarts from the snapshot when its offset has that relation to the limit.
proc char::trial_start {corners source relation} {
    set lines [list {set want = 0}]
    if {$relation ne ""} {
        lappend lines "if \$offset $relation \$limit" {set want = 1} {let count = $restarts + 1} \
            {set restarts = "$&count"} end
    }
    lappend lines {if $want ne $mode} {set mode = $want} {alterparam restart = $want} {set shift = 0} \
        {if $want eq 1} {set shift = $snapshot} end {alterparam shift = $shift} reset end \
        "let wave = vector([llength $corners])"
    set index 0
    foreach {time level} $corners {
        lappend lines "let wave\[$index\] = $time - \$shift" "let wave\[[expr {$index + 1}]\] = $level"
        incr index 2
    }
    lappend lines "alter @$source\[pwl\] = wave"
    return $lines
}

# The trials of one entry are the same until D starts to move. These control lines run that
# common start once, at the step in timing, up to restart_lead before D's ramp at
# restart_reach past the guess on the passing side, and keep every node voltage at its end.
# A trial whose ramp starts no earlier (limit) then restarts there. The snapshot lies on a
# whole ps, and at least restart_lead before the 50 % point of CK, so that the reference
# still sees the edge. If ngspice gives up on the start, every trial runs from 0.
proc char::snapshot {kind timing nodes guess opening} {
    variable restart_reach
    variable restart_lead
    dict with timing {}
    set lead [spice::number $restart_lead]
    set early [spice::number [expr {$edge - $data_ramp / 2}]]
    if {$kind eq "setup"} {
        set lines [list "let limit = $guess + $restart_reach" "if limit gt $high" "let limit = $high" end \
            {set limit = "$&limit"} "let at = $early - \$limit * 1e-12 - $lead"]
        set none [expr {$low - 1}]
    } else {
        set lines [list "let limit = $guess - $restart_reach" "if limit lt $low" "let limit = $low" end \
            {set limit = "$&limit"} "let at = $early + \$limit * 1e-12 - $lead"]
        set none [expr {$high + 1}]
    }
    set latest [spice::number [expr {$edge - $restart_lead}]]
    lappend lines "if at gt $latest" "let at = $latest" end {let at = floor(at * 1e12) * 1e-12} {set snapshot = "$&at"} \
        {set offset = $limit} {*}$opening "tran [spice::number $step] \$snapshot 0 [spice::number $step]" \
        {let count = $snapshots + 1} {set snapshots = "$&count"} \
        {let last = time[length(time) - 1]} {if last lt ($snapshot - 1e-15)} "set limit = $none" else
    set index 0
    foreach vector $nodes {
        incr index
        lappend lines "let value = v($vector)\[length(time) - 1\]" "alterparam snap_$index = \$&value"
    }
    lappend lines end "destroy all"
    return $lines
}

# One run finds one table entry. constraint holds kind (setup or hold), rises (of D),
# data_slew and clock_slew (ns), and guess (ps), from the neighbouring entries, or empty.
proc char::constraint_deck {name subckt corner netlist cell constraint} {
    variable options
    variable pilot_step
    variable most_step
    variable start
    variable push_out
    variable observe
    variable captured_level
    variable constraint_load
    variable usable_margin
    set timing [constraint_timing [dict get $constraint data_slew] [dict get $constraint clock_slew]]
    dict with timing {}
    set kind [dict get $constraint kind]
    set rises [dict get $constraint rises]
    set vdd [dict get $corner vdd]
    set pins [spice::subckt_pins $subckt]
    set cell_name [lindex [regexp -all -inline {\S+} [lindex $subckt 0]] 1]
    set clock [dict get $cell clock]
    set data [lindex [dict get $cell state] 1]
    set output [lindex [cells::pins $cell output] 0]

    # Q holds the opposite of the value it must take at the clock edge. For setup D moves
    # to that value before the edge, for hold D holds it and leaves it after the edge.
    # Every time is less the parameter shift, which is 0 unless a trial restarts.
    set captured [expr {$kind eq "setup" ? $rises : !$rises}]
    set level [list 0 "{vdd}"]
    set stored [lindex $level [expr {!$captured}]]
    set new [lindex $level $captured]
    set early [spice::number [expr {$edge - $data_ramp / 2}]]
    set late [spice::number [expr {$edge + $data_ramp / 2}]]
    if {$kind eq "setup"} {
        set wave "{0-shift} $stored {$early-offset*1e-12-shift} $stored {$late-offset*1e-12-shift} $new"
    } else {
        set wave "{0-shift} $stored [shifted $free] $stored [shifted [expr {$free + $fast_ramp}]] $new\
            {$early+offset*1e-12-shift} $new {$late+offset*1e-12-shift} $stored"
    }
    set clock_start [expr {$edge - $clock_ramp / 2}]
    set clock_wave [list "{0-shift}" 0 [shifted $start] 0 [shifted [expr {$start + $fast_ramp}]] "{vdd}" \
        [shifted $fall] "{vdd}" [shifted [expr {$fall + $fast_ramp}]] 0 \
        [shifted $clock_start] 0 [shifted [expr {$edge + $clock_ramp / 2}]] "{vdd}"]

    # Sources and load
    set title "$name, $kind of $data [expr {$rises ? "rising" : "falling"}] to $clock rising,\
        data slew [dict get $constraint data_slew] ns, clock slew [dict get $constraint clock_slew] ns"
    set lines [header $title $corner $netlist]
    lappend lines ".param vdd=[spice::number $vdd] offset=0 shift=0 restart=0" "VVDD vdd 0 {vdd}" "VVSS vss 0 0" \
        "VIN_[string toupper $clock] [node $clock] 0 PWL([join $clock_wave])" \
        "VIN_[string toupper $data] [node $data] 0 PWL($wave)"
    set nets [nets $pins]
    lappend lines [spice::instance DUT $cell_name $pins $nets] \
        "CLOAD [node $output] 0 [spice::number [expr {$constraint_load * 1e-12}]]"

    # Every node of the cell and Q start from the operating point or from the snapshot
    set nodes [concat [lmap inner [inner_nodes $subckt] {string cat xdut. $inner}] [node $output]]
    lappend lines {*}[initial_conditions $nodes] ".option $options klu" "" ".control" "set retries = 0" \
        "set restarts = 0" "set snapshots = 0" "set limit = [expr {$kind eq "setup" ? $low - 1 : $high + 1}]" \
        {*}[operating_point $nodes]

    # D's corners as control expressions of the offset, in the order of the deck's wave
    set vdd_value [spice::number $vdd]
    set stored_value [expr {$captured ? 0 : $vdd_value}]
    set new_value [expr {$captured ? $vdd_value : 0}]
    if {$kind eq "setup"} {
        set corners [list 0 $stored_value "$early - \$offset * 1e-12" $stored_value "$late - \$offset * 1e-12" $new_value]
    } else {
        set corners [list 0 $stored_value [spice::number $free] $stored_value [spice::number [expr {$free + $fast_ramp}]] \
            $new_value "$early + \$offset * 1e-12" $new_value "$late + \$offset * 1e-12" $stored_value]
    }
    set source vin_[node $data]
    set full_start [trial_start $corners $source ""]
    set restart_start [trial_start $corners $source [expr {$kind eq "setup" ? "le" : "ge"}]]

    # Q is watched until observe after the clock ramp, and for hold also after D's ramp.
    # ngspice can give up on a trial at a breakpoint (timestep too small, some 1e-24 s),
    # so such a trial runs once more with a largest step 20 % smaller.
    set out [node $output]
    set settled [spice::number [expr {$edge + $clock_ramp / 2 + $observe}]]
    foreach name {run pilot_run} largest [list $step $pilot_step] {
        set $name $restart_start
        if {$kind eq "setup"} {
            lappend $name "let finish = $settled"
        } else {
            lappend $name "let finish = [spice::number [expr {$edge + $data_ramp / 2 + $observe}]] + \$offset * 1e-12" \
                "if finish lt $settled" "let finish = $settled" end
        }
        set retry [spice::number [expr {0.8 * $largest}]]
        lappend $name {set finish = "$&finish"} {let stop = finish - $shift} {set stop = "$&stop"} \
            "let span = stop + [spice::number [expr {2 * $largest}]]" {set span = "$&span"} \
            "tran [spice::number $largest] \$span 0 [spice::number $largest]" \
            {let last = time[length(time) - 1]} \
            {if last lt $stop} \
            {let count = $retries + 1} {set retries = "$&count"} \
            "tran $retry \$span 0 $retry" end
    }

    # Q must cross 50 % by the pushed-out time and stay on the captured side to the end.
    # The first rise of CK after the clock ramp starts is the edge, with or without restart.
    set half [spice::number [expr {0.5 * $vdd}]]
    set edge_name [expr {$captured ? "rise" : "fall"}]
    set reference [list "let from = [spice::number $clock_start] - \$shift" "if from lt 0" "let from = 0" end \
        {set from = "$&from"} \
        "meas tran reference trig v([node $clock]) val=$half rise=1 td=\$from targ v($out) val=$half $edge_name=1 td=\$from" \
        "let check = [spice::number $edge] + [spice::number $push_out] * reference" \
        {set check = "$&check"}]
    set trial [list {let from = $check - $shift} {set from = "$&from"}]
    if {$captured} {
        lappend trial "meas tran worst min v($out) from=\$from to=\$stop" "meas tran final find v($out) at=\$stop" \
            "let pass = (worst gt $half) and (final gt [spice::number [expr {$captured_level * $vdd}]])" \
            "let margin = worst - $half"
    } else {
        lappend trial "meas tran worst max v($out) from=\$from to=\$stop" "meas tran final find v($out) at=\$stop" \
            "let pass = (worst lt $half) and (final lt [spice::number [expr {(1 - $captured_level) * $vdd}]])" \
            "let margin = $half - worst"
    }

    # Near the edge Q is part way through its swing at the check, so the margin grows
    # steadily with the offset. Where Q has long finished, or not started, it is flat.
    lappend trial "let usable = (abs(margin) lt [spice::number [expr {$usable_margin * $half}]]) and ((margin gt 0) eq pass)"

    # Below the largest step, pilot trials with a coarse step search from the neighbours' guess
    # first. Their entry is only the guess of the search that counts, which tries both ends of
    # its bracket itself. The pilot trials near the neighbours' guess restart from a snapshot
    # at the pilot step, and the counted trials near the pilot entry from one at the full step.
    lassign [search_start $low $high [dict get $constraint guess]] guess width rounds
    set counted [concat $reference {{echo "RESULT reference $&reference"}}]
    if {$step < $most_step} {
        if {$guess ne ""} {
            lappend lines {*}[snapshot $kind [dict replace $timing step $pilot_step] $nodes $guess $full_start]
        }
        lappend lines {*}[pilot_search $pilot_run $run $reference $counted $trial $low $high $guess $width $rounds $bisections \
            [snapshot $kind $timing $nodes {$pilot_high} $full_start]]
    } else {
        lappend lines "set pilots = 0"
        if {$guess ne ""} {
            lappend lines {*}[snapshot $kind $timing $nodes $guess $full_start]
        }
        lappend lines {*}[search_control $run $counted $trial $low $high $guess $width $rounds $bisections]
    }
    lappend lines {*}[search_results] {echo "RESULT pilots $pilots"} {echo "RESULT retries $retries"} \
        {echo "RESULT snapshots $snapshots"} {echo "RESULT restarts $restarts"} .endc .end
    return "[join $lines \n]\n"
}

# The entry (ns) is the high end of a converged bisection inside its bracket
proc char::constraint_value {job values} {
    variable resolution
    set low [dict get $values low]
    set high [dict get $values high]
    set start_low [dict get $job low]
    set start_high [dict get $job high]
    if {![dict get $values high_passes]} {
        error "the far end of the bracket ($start_high ps) fails, so the bracket does not hold the edge"
    }
    if {[dict get $values low_passes]} {
        error "the near end of the bracket ($start_low ps) passes, so the bracket does not hold the edge"
    }
    if {$high - $low > $resolution} {
        error "the bisection did not converge: $low to $high ps after [dict get $values trials] trials"
    }
    if {$low < $start_low || $high > $start_high || $low == $start_low || $high == $start_high} {
        error "the edge lies at the end of the bracket ($low to $high ps in $start_low to $start_high ps)"
    }
    return [expr {$high * 1e-3}]
}

# SEQUENTIAL JOBS
proc char::sequential_jobs {name cell corner_name corner subckt netlist dir} {
    variable slews
    variable loads
    variable constraint_slews
    variable capacitance_point
    set clock [dict get $cell clock]
    lassign [dict get $cell state] state_name data
    set output [lindex [cells::pins $cell output] 0]
    set base [dict create cell $name corner $corner_name vdd [dict get $corner vdd]]
    set jobs {}

    # CK to Q, one run per clock slew
    set events [edge_events $cell]
    set row 0
    foreach slew $slews {
        set points {}
        set column 0
        foreach load $loads {
            lappend points [dict create tag ${row}_$column slew $slew load $load]
            incr column
        }
        set label $clock-$output-$row
        lappend jobs [dict merge $base [dict create name $name/$corner_name/$label kind edge row $row \
            arc [dict create related $clock output $output rises 1] events $events points $points \
            dir [file join $dir $label] names [sequence_names $cell $events $points] \
            deck [sequence_deck "$name, $clock to $output, clock slew $slew ns" $subckt $corner $netlist \
                $cell $events $points]]]
        incr row
    }

    # Input energy and capacitance at the load of the capacitance point
    set events [pin_events $cell]
    set column [lindex $capacitance_point 1]
    set points {}
    set row 0
    foreach slew $slews {
        lappend points [dict create tag ${row}_$column slew $slew load [lindex $loads $column]]
        incr row
    }
    lappend jobs [dict merge $base [dict create name $name/$corner_name/pins kind pins \
        events $events points $points dir [file join $dir pins] names [sequence_names $cell $events $points] \
        deck [sequence_deck "$name, input energy and charge with $output held" $subckt $corner $netlist \
            $cell $events $points]]]

    # Setup and hold, one run per entry
    foreach arc [dict get $cell arcs] {
        lassign $arc related target type
        if {$type ni {setup_rising hold_rising}} continue
        set kind [lindex [split $type _] 0]
        foreach rises {1 0} {
            set row 0
            foreach data_slew $constraint_slews {
                set column 0
                foreach clock_slew $constraint_slews {
                    set constraint [dict create kind $kind rises $rises data_slew $data_slew clock_slew $clock_slew]
                    set timing [constraint_timing $data_slew $clock_slew]
                    set family $kind-[expr {$rises ? "rise" : "fall"}]
                    set label $family-$row-$column
                    lappend jobs [dict merge $base [dict create name $name/$corner_name/$label kind constraint \
                        type $type related $related target $target rises $rises row $row column $column \
                        family $name/$corner_name/$family wave [expr {$row + $column}] \
                        low [dict get $timing low] high [dict get $timing high] \
                        constraint $constraint subckt $subckt netlist $netlist corner_values $corner \
                        dir [file join $dir $label] names [concat reference [bisection_names] pilots retries snapshots restarts]]]
                    incr column
                }
                incr row
            }
        }
    }

    # Leakage in every state of the inputs and the stored value
    set states [cells::assignments [concat [cells::pins $cell input] $state_name]]
    set names {}
    for {set index 0} {$index < [llength $states]} {incr index} {
        lappend names current$index level$index
    }
    lappend jobs [dict merge $base [dict create name $name/$corner_name/leakage kind leakage \
        states $states output $output dir [file join $dir leakage] names $names \
        deck [leakage_deck $name $subckt $corner $states $netlist [dict get $cell storage] $output]]]
    return $jobs
}

# A constraint run starts from its neighbours, whose runs are in earlier waves. Inside the
# table the guess is the plane through the three entries towards the fastest slews. In the
# first row it is the entry of the next faster clock slew. In the first column it is the
# line through the two entries of the next faster data slews, or the one entry where there
# is only one.
proc char::neighbours {job results} {
    variable constraint_slews
    set row [dict get $job row]
    set column [dict get $job column]
    if {$row == 0 && $column == 0} {
        return ""
    }
    if {$row > 0 && $column > 0} {
        return [expr {[entry_ps $job $results $row [expr {$column - 1}]]
            + [entry_ps $job $results [expr {$row - 1}] $column]
            - [entry_ps $job $results [expr {$row - 1}] [expr {$column - 1}]]}]
    }
    if {$column > 0} {
        return [entry_ps $job $results $row [expr {$column - 1}]]
    }
    set above [entry_ps $job $results [expr {$row - 1}] 0]
    if {$row == 1} {
        return $above
    }
    set further [entry_ps $job $results [expr {$row - 2}] 0]
    lassign [lrange $constraint_slews [expr {$row - 2}] $row] first second third
    return [expr {$above + ($above - $further) * ($third - $second) / ($second - $first)}]
}

# Result of another entry of the same table, in ps
proc char::entry_ps {job results row column} {
    set source [dict get $job family]-$row-$column
    if {![dict exists $results $source value]} {
        error "[dict get $job name] starts from $source, which has no result"
    }
    set value [dict get $results $source value]
    if {![string is double -strict $value]} {
        error "[dict get $job name] starts from $source, whose result '$value' is not a number"
    }
    return [expr {$value * 1e3}]
}

proc char::job_deck {job results} {
    if {[dict get $job kind] ne "constraint"} {
        return [dict get $job deck]
    }
    set constraint [dict merge [dict get $job constraint] [dict create guess [neighbours $job $results]]]
    return [constraint_deck [dict get $job cell] [dict get $job subckt] [dict get $job corner_values] \
        [dict get $job netlist] [cells::cell [dict get $job cell]] $constraint]
}

# Runs in waves, each after the runs whose results it starts from
proc char::waves {jobs} {
    set waves [dict create]
    foreach job $jobs {
        set wave [expr {[dict exists $job wave] ? [dict get $job wave] : 0}]
        dict lappend waves $wave $job
    }
    return [lmap wave [lsort -integer [dict keys $waves]] {dict get $waves $wave}]
}

# The operating point must hold the stored value that each instance was set to
proc char::check_states {job values} {
    variable settle_fraction
    set cell [cells::cell [dict get $job cell]]
    set vdd [dict get $job vdd]
    set index 0
    foreach state [dict get $job states] {
        set target [expr {[output_level $cell $state] ? $vdd : 0.0}]
        set level [dict get $values level$index]
        if {abs($level - $target) > $settle_fraction * $vdd} {
            error "state [state_when $cell $state] did not hold in the operating point ($level V, expected $target V)"
        }
        incr index
    }
}

# A state as Liberty's when, with the stored value named by the output that shows it
proc char::state_when {cell state} {
    set state_name [lindex [dict get $cell state] 0]
    set terms [dict create]
    dict for {key level} $state {
        if {$key eq $state_name} {
            foreach output [cells::pins $cell output] {
                if {[dict get $cell functions $output] eq $state_name} {
                    set key $output
                }
            }
        }
        dict set terms $key $level
    }
    return [when $terms]
}

# Greatest of several rows, entry by entry
proc char::greatest {rows} {
    set result {}
    set index 0
    foreach value [lindex $rows 0] {
        foreach row [lrange $rows 1 end] {
            set value [expr {max($value, [lindex $row $index])}]
        }
        lappend result $value
        incr index
    }
    return $result
}

proc char::sequential_entry {entry cell corner_name corner jobs results} {
    variable constraint_slews
    set name [dict get $entry name]
    set clock [dict get $cell clock]
    lassign [dict get $cell state] state_name data
    set output [lindex [cells::pins $cell output] 0]
    set found [dict create edge {} pins {} constraint {} leakage {}]
    foreach job $jobs {
        if {[dict get $job cell] ne $name || [dict get $job corner] ne $corner_name} continue
        dict lappend found [dict get $job kind] $job
    }
    foreach kind {edge pins constraint leakage} {
        if {![llength [dict get $found $kind]]} {
            error "$name has no $kind run at $corner_name"
        }
    }

    # Leakage
    set watts [dict create]
    set job [lindex [dict get $found leakage] 0]
    set values [dict get $results [dict get $job name]]
    set index 0
    foreach state [dict get $job states] {
        set power [expr {-[dict get $corner vdd] * [dict get $values current$index]}]
        dict set watts $state $power
        dict lappend entry leakage [state_when $cell $state] [expr {$power * 1e12}]
        incr index
    }

    # CK to Q, row by row
    set tables [dict create]
    foreach job [lsort -command {apply {{a b} {expr {[dict get $a row] - [dict get $b row]}}}} [dict get $found edge]] {
        set pairs [event_leakage $job $watts]
        set rows [arc_tables $job [dict get $results [dict get $job name]] [list [dict get $pairs 1] [dict get $pairs 2]]]
        dict for {table row} $rows {
            dict lappend tables $table {*}$row
        }
    }

    # Inputs: each figure is the greatest over the states in which it was taken
    set job [lindex [dict get $found pins] 0]
    set figures [pin_figures $job [dict get $results [dict get $job name]] $watts]
    set pin_figures [dict create]
    foreach event [dict get $job events] {
        if {![dict exists $event label]} continue
        set edge [expr {[dict get $event rises] ? "rise" : "fall"}]
        set pin [dict get $event pin]
        set label [dict get $event label]
        foreach {key figure} [list ${edge}_power energy ${edge}_capacitance capacitance] {
            set collected {}
            if {[dict exists $pin_figures $pin $key]} {
                set collected [dict get $pin_figures $pin $key]
            }
            dict set pin_figures $pin $key [linsert $collected end [dict get $figures $label $figure]]
        }
    }

    # Setup and hold by pin, type, table, row and column
    set constraints [dict create]
    foreach job [dict get $found constraint] {
        set value [dict get $results [dict get $job name] value]
        set key [list [dict get $job target] [dict get $job type] [expr {[dict get $job rises] ? "rise" : "fall"}]_constraint]
        dict set constraints {*}$key [dict get $job row] [dict get $job column] $value
    }

    # Pins
    dict for {pin direction} [dict get $cell pins] {
        set pin_entry [dict create name $pin direction $direction]
        if {$direction eq "input"} {
            if {![dict exists $pin_figures $pin]} {
                error "input $pin of $name has no energy or charge run"
            }
            set measured [dict get $pin_figures $pin]
            set rise [tcl::mathfunc::max {*}[dict get $measured rise_capacitance]]
            set fall [tcl::mathfunc::max {*}[dict get $measured fall_capacitance]]
            if {$pin eq $clock} {
                dict set pin_entry clock true
            }
            dict set pin_entry rise_capacitance $rise
            dict set pin_entry fall_capacitance $fall
            dict set pin_entry capacitance [expr {($rise + $fall) / 2.0}]
            dict set pin_entry power [list [dict create \
                rise_power [greatest [dict get $measured rise_power]] \
                fall_power [greatest [dict get $measured fall_power]]]]
            set checks {}
            if {[dict exists $constraints $pin]} {
                dict for {type tables_by_edge} [dict get $constraints $pin] {
                    set check [dict create related $clock type $type]
                    foreach table {rise_constraint fall_constraint} {
                        set rows {}
                        for {set row 0} {$row < [llength $constraint_slews]} {incr row} {
                            set values {}
                            for {set column 0} {$column < [llength $constraint_slews]} {incr column} {
                                if {![dict exists $tables_by_edge $table $row $column]} {
                                    error "$type $table of $pin in $name has no entry $row $column"
                                }
                                lappend values [dict get $tables_by_edge $table $row $column]
                            }
                            lappend rows $values
                        }
                        dict set check $table $rows
                    }
                    lappend checks $check
                }
            }
            dict set pin_entry constraints $checks
        } else {
            dict set pin_entry function [dict get $cell functions $pin]
            if {$pin eq $output} {
                dict set pin_entry timing [list [dict create related $clock type rising_edge sense non_unate \
                    cell_rise [dict get $tables cell_rise] cell_fall [dict get $tables cell_fall] \
                    rise_transition [dict get $tables rise_transition] \
                    fall_transition [dict get $tables fall_transition]]]
                dict set pin_entry power [list [dict create related $clock \
                    rise_power [dict get $tables rise_power] fall_power [dict get $tables fall_power]]]
            }
        }
        dict lappend entry pins $pin_entry
    }
    dict set entry ff [dict create variable $state_name next_state $data clocked_on $clock]
    return $entry
}

# JOBS
proc char::jobs {cell_names corners netlists runs} {
    set jobs {}
    foreach name $cell_names {
        set cell [cells::check $name]
        set inputs [cells::pins $cell input]
        if {![llength [dict get $cell arcs]] && ![llength $inputs]} continue
        set netlist [file normalize [file join $netlists $name.spice]]
        if {![file readable $netlist]} {
            error "extracted netlist not found: $netlist (run make extract)"
        }
        set subckt [spice::read_subckt [spice::read_text $netlist] $name]
        set expected [concat [dict keys [dict get $cell pins]] VDD VSS]
        foreach pin $expected {
            if {$pin ni [spice::subckt_pins $subckt]} {
                error "$netlist has no port $pin"
            }
        }
        foreach port [spice::subckt_pins $subckt] {
            if {$port ni $expected} {
                error "port $port of $netlist is not a pin of the cell table, VDD or VSS"
            }
        }
        dict for {corner_name corner} $corners {
            set dir [file join $runs $name $corner_name]
            if {[dict get $cell kind] eq "sequential"} {
                lappend jobs {*}[sequential_jobs $name $cell $corner_name $corner $subckt $netlist $dir]
                continue
            }
            foreach arc [dict get $cell arcs] {
                lassign $arc related output
                set index 0
                foreach side [cells::side_states $cell $related $output] {
                    lassign $side state rises
                    set job_name $name/$corner_name/$related-$output-$index
                    set arc_info [dict create related $related output $output rises $rises]
                    lappend jobs [dict create name $job_name kind arc cell $name corner $corner_name \
                        vdd [dict get $corner vdd] arc $arc_info state $state \
                        dir [file join $dir $related-$output-$index] names [arc_names] \
                        deck [arc_deck $name $subckt $corner $arc_info $state $netlist]]
                    incr index
                }
            }
            set states [cells::assignments $inputs]
            set names {}
            for {set index 0} {$index < [llength $states]} {incr index} {
                lappend names current$index
            }
            lappend jobs [dict create name $name/$corner_name/leakage kind leakage cell $name \
                corner $corner_name vdd [dict get $corner vdd] states $states \
                dir [file join $dir leakage] names $names \
                deck [leakage_deck $name $subckt $corner $states $netlist]]
        }
    }
    return $jobs
}

# RESULTS
proc char::read_job {job output} {
    set values [spice::read_results $output [dict get $job names]]
    switch -- [dict get $job kind] {
        arc {
            check_levels $job $values
        }
        edge - pins {
            check_sequence $job $values
        }
        leakage {
            if {[dict exists $job output]} {
                check_states $job $values
            }
        }
        constraint {
            dict set values value [constraint_value $job $values]
        }
    }
    return $values
}

proc char::check_levels {job values} {
    variable settle_fraction
    set vdd [dict get $job vdd]
    set rises [dict get $job arc rises]
    set margin [expr {$settle_fraction * $vdd}]
    foreach name [dict keys $values] {
        if {![regexp {^level([12])_(\d+_\d+)$} $name -> index tag]} continue
        set target [expr {($index == 1) == $rises ? $vdd : 0.0}]
        set level [dict get $values $name]
        if {abs($level - $target) > $margin} {
            error "output did not settle at point $tag, window $index ($level V, expected $target V)"
        }
    }
}

# Tables as Liberty wants them, in ns and pJ, for one arc and side state, over the job's
# row or the whole grid. leakage gives, for each of the two windows, the supply power (W)
# of the states before and after the related pin's edge.
proc char::arc_tables {job values leakage} {
    variable slews
    variable loads
    set vdd [dict get $job vdd]
    set rises [dict get $job arc rises]
    set names {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    set tables [dict create]
    set rows {}
    for {set row 0} {$row < [llength $slews]} {incr row} {
        lappend rows $row
    }
    if {[dict exists $job row]} {
        set rows [list [dict get $job row]]
    }
    foreach row $rows {
        set line [dict create]
        for {set column 0} {$column < [llength $loads]} {incr column} {
            set tag ${row}_$column
            set load [lindex $loads $column]
            lassign [window [lindex $slews $row] $load] ramp span
            foreach index {1 2} {
                set output_rises [expr {($index == 1) == $rises}]
                set edge [expr {$output_rises ? "rise" : "fall"}]
                set energy [expr {-$vdd * [dict get $values supply${index}_$tag]}]

                # Leakage of the old state up to the input's midpoint, of the new one after it.
                # The rates come from the operating point, because the supply current at the end
                # of a window still charges inner nodes (some 30 nW in the nand2 stack).
                lassign [lindex $leakage [expr {$index - 1}]] before after
                set internal [expr {$energy - $before * $ramp / 2 - $after * ($span - $ramp / 2)}]

                # The load's charge is integrated on the same time points as the supply's, so
                # their errors cancel. At 180 fF it is 30 to 90 times the cell's own energy.
                if {$output_rises} {
                    set internal [expr {$internal - $vdd * [dict get $values load${index}_$tag]}]
                }
                dict lappend line cell_$edge [expr {[dict get $values delay${index}_$tag] * 1e9}]
                dict lappend line ${edge}_transition [expr {[dict get $values slew${index}_$tag] * 1e9}]
                dict lappend line ${edge}_power [expr {$internal * 1e12}]
            }
        }
        foreach name $names {
            dict lappend tables $name [dict get $line $name]
        }
    }
    return $tables
}

# Leakage power (W) of an arc's states with the related pin low and high
proc char::arc_leakage {cell job watts} {
    set related [dict get $job arc related]
    set powers {}
    foreach level {0 1} {
        set state [dict create]
        foreach input [cells::pins $cell input] {
            dict set state $input [expr {$input eq $related ? $level : [dict get $job state $input]}]
        }
        if {![dict exists $watts $state]} {
            error "no leakage for state [when $state] of [dict get $job cell]"
        }
        lappend powers [dict get $watts $state]
    }
    return $powers
}

# Input charge of the related pin over each window, as rise and fall capacitance in pF
proc char::input_capacitance {job values} {
    variable capacitance_point
    set vdd [dict get $job vdd]
    set tag [join $capacitance_point _]
    set rise [expr {-[dict get $values input1_$tag] / $vdd * 1e12}]
    set fall [expr {[dict get $values input2_$tag] / $vdd * 1e12}]
    return [list $rise $fall]
}

# A table entry is the greatest over side states, so each figure is that of the slowest state
proc char::worst {table_sets} {
    set result [dict create]
    foreach name [dict keys [lindex $table_sets 0]] {
        set rows {}
        set row 0
        foreach first [dict get [lindex $table_sets 0] $name] {
            set values {}
            set column 0
            foreach value $first {
                foreach tables [lrange $table_sets 1 end] {
                    set value [expr {max($value, [lindex [dict get $tables $name] $row $column])}]
                }
                lappend values $value
                incr column
            }
            lappend rows $values
            incr row
        }
        dict set result $name $rows
    }
    return $result
}

proc char::when {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# LIBRARY
proc char::library {cell_names corner_name corner jobs results lefs} {
    variable slews
    variable loads
    variable constraint_slews
    set cells {}
    foreach name $cell_names {
        set cell [cells::cell $name]
        set entry [dict create name $name kind [dict get $cell kind] \
            area [area [file join $lefs $name.lef]] pins {} leakage {}]
        if {[dict get $cell kind] eq "sequential"} {
            lappend cells [sequential_entry $entry $cell $corner_name $corner $jobs $results]
            continue
        }
        set arc_jobs {}
        set leakage_job ""
        foreach job $jobs {
            if {[dict get $job cell] ne $name || [dict get $job corner] ne $corner_name} continue
            if {[dict get $job kind] eq "arc"} {
                lappend arc_jobs $job
            } else {
                set leakage_job $job
            }
        }

        set watts [dict create]
        if {$leakage_job ne ""} {
            set values [dict get $results [dict get $leakage_job name]]
            set index 0
            foreach state [dict get $leakage_job states] {
                set power [expr {-[dict get $corner vdd] * [dict get $values current$index]}]
                dict set watts $state $power
                dict lappend entry leakage [when $state] [expr {$power * 1e12}]
                incr index
            }
        }

        dict for {pin direction} [dict get $cell pins] {
            set pin_entry [dict create name $pin direction $direction]
            if {$direction eq "input"} {
                set rise {}
                set fall {}
                foreach job $arc_jobs {
                    if {[dict get $job arc related] ne $pin} continue
                    lassign [input_capacitance $job [dict get $results [dict get $job name]]] r f
                    lappend rise $r
                    lappend fall $f
                }
                if {![llength $rise]} {
                    error "input $pin of $name has no arc, so its capacitance is not measured"
                }
                set rise [tcl::mathfunc::max {*}$rise]
                set fall [tcl::mathfunc::max {*}$fall]
                dict set pin_entry rise_capacitance $rise
                dict set pin_entry fall_capacitance $fall
                dict set pin_entry capacitance [expr {($rise + $fall) / 2.0}]
            } else {
                dict set pin_entry function [dict get $cell functions $pin]
                set timing {}
                set power {}
                foreach arc [dict get $cell arcs] {
                    lassign $arc related output type
                    if {$output ne $pin} continue
                    set sets {}
                    foreach job $arc_jobs {
                        if {[dict get $job arc related] ne $related || [dict get $job arc output] ne $output} continue
                        set pair [arc_leakage $cell $job $watts]
                        lappend sets [arc_tables $job [dict get $results [dict get $job name]] \
                            [list $pair [lreverse $pair]]]
                    }
                    if {![llength $sets]} {
                        error "arc $related to $output of $name has no results"
                    }
                    set tables [worst $sets]
                    lappend timing [dict create related $related type $type \
                        sense [cells::sense $cell $related $output] \
                        cell_rise [dict get $tables cell_rise] cell_fall [dict get $tables cell_fall] \
                        rise_transition [dict get $tables rise_transition] \
                        fall_transition [dict get $tables fall_transition]]
                    lappend power [dict create related $related \
                        rise_power [dict get $tables rise_power] fall_power [dict get $tables fall_power]]
                }
                dict set pin_entry timing $timing
                dict set pin_entry power $power
            }
            dict lappend entry pins $pin_entry
        }
        lappend cells $entry
    }
    set data [dict create name epochsync_$corner_name vdd [dict get $corner vdd] \
        temp [dict get $corner temp] slews $slews loads $loads cells $cells]
    if {"sequential" in [lmap cell $cells {dict get $cell kind}]} {
        dict set data constraint_slews $constraint_slews
    }
    return $data
}

proc char::analyses {jobs results} {
    variable slews
    variable loads
    set count 0
    foreach job $jobs {
        switch -- [dict get $job kind] {
            arc {
                incr count [expr {[llength $slews] * [llength $loads]}]
            }
            edge - pins {
                incr count [llength [dict get $job points]]
            }
            constraint {
                set values [dict get $results [dict get $job name]]
                incr count [expr {[dict get $values trials] + [dict get $values pilots] + [dict get $values snapshots]}]
            }
        }
    }
    return $count
}

# MAIN
proc char::main {arguments} {
    variable root
    set usage "usage: characterise.tcl ?-jobs N? ?-cells LIST? ?-corners LIST? ?-netlists DIR? ?-lef DIR? ?-limits FILE? ?-runs DIR? ?-out DIR?"
    set options [parse_options $arguments [dict create -jobs "" -cells "" -corners "" \
        -netlists [file join $root build extracted] -lef [file join $root build lef] \
        -limits [file join $root signoff epochsync.limits.toml] \
        -runs [file join $root build char] -out [file join $root build lib]] $usage]
    set limit [dict get $options -jobs]
    if {$limit eq ""} {
        set limit [exec nproc]
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        error "-jobs must be a positive integer, got '$limit'"
    }
    set cell_names [dict get $options -cells]
    if {![llength $cell_names]} {
        set cell_names [cells::names]
    }
    set corners [pick_corners [read_corners [dict get $options -limits]] [dict get $options -corners]]

    set begun [clock milliseconds]
    set jobs [jobs $cell_names $corners [dict get $options -netlists] [dict get $options -runs]]
    set results [dict create]
    foreach wave [waves $jobs] {
        foreach job $wave {
            spice::prepare [dict get $job dir] [job_deck $job $results]
        }
        set results [dict merge $results [spice::run_all $wave $limit char::read_job char]]
    }

    file mkdir [dict get $options -out]
    dict for {corner_name corner} $corners {
        set data [library $cell_names $corner_name $corner $jobs $results [dict get $options -lef]]
        set path [file join [dict get $options -out] epochsync_$corner_name.lib]
        spice::write_text $path [liberty::write $data]
        puts "char: wrote $path"
    }
    puts "char: [llength $jobs] ngspice runs with [analyses $jobs $results] transient analyses,\
        [format %.1f [expr {([clock milliseconds] - $begun) / 1000.0}]] s,\
        [format %.1f [spice::cpu_seconds]] s of CPU"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $::argv} message]} {
        puts stderr "characterise.tcl: $message"
        exit 1
    }
}
