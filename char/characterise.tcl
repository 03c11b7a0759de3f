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
    set nets [dict create VDD vdd VSS vss]
    foreach pin $pins {
        if {$pin ni {VDD VSS}} {
            dict set nets $pin [node $pin]
        }
    }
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

# One instance per input state, each on its own supply, solved in one operating point
proc char::leakage_deck {name subckt corner states netlist} {
    set vdd [spice::number [dict get $corner vdd]]
    set pins [spice::subckt_pins $subckt]
    set cell_name [lindex [regexp -all -inline {\S+} [lindex $subckt 0]] 1]
    set lines [header "$name, leakage in every input state" $corner $netlist]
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
        incr index
    }
    lappend lines "" .control op
    for {set index 0} {$index < [llength $states]} {incr index} {
        lappend lines "let current$index = i(vsupply$index)" \
            "echo \"RESULT current$index \$&current$index\""
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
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
    if {[dict get $job kind] eq "arc"} {
        check_levels $job $values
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

# Tables as Liberty wants them, in ns and pJ, for one arc and side state. leakage
# gives the supply power (W) of the states before and after the related pin rises.
proc char::arc_tables {job values leakage} {
    variable slews
    variable loads
    set vdd [dict get $job vdd]
    set rises [dict get $job arc rises]
    set names {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    set tables [dict create]
    for {set row 0} {$row < [llength $slews]} {incr row} {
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
                lassign [expr {$index == 1 ? $leakage : [lreverse $leakage]}] before after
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
    set cells {}
    foreach name $cell_names {
        set cell [cells::cell $name]
        set entry [dict create name $name kind [dict get $cell kind] \
            area [area [file join $lefs $name.lef]] pins {} leakage {}]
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
                        lappend sets [arc_tables $job [dict get $results [dict get $job name]] \
                            [arc_leakage $cell $job $watts]]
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
    return [dict create name epochsync_$corner_name vdd [dict get $corner vdd] \
        temp [dict get $corner temp] slews $slews loads $loads cells $cells]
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
    foreach job $jobs {
        spice::prepare [dict get $job dir] [dict get $job deck]
    }
    set results [spice::run_all $jobs $limit char::read_job char]

    file mkdir [dict get $options -out]
    dict for {corner_name corner} $corners {
        set data [library $cell_names $corner_name $corner $jobs $results [dict get $options -lef]]
        set path [file join [dict get $options -out] epochsync_$corner_name.lib]
        spice::write_text $path [liberty::write $data]
        puts "char: wrote $path"
    }
    puts "char: [llength $jobs] ngspice runs, [format %.1f [expr {([clock milliseconds] - $begun) / 1000.0}]] s"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $::argv} message]} {
        puts stderr "characterise.tcl: $message"
        exit 1
    }
}
