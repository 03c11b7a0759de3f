#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tools ngspice.tcl]
source [file join $here .. .. tools options.tcl]
source [file join $here .. .. tools figures.tcl]

namespace eval jamb {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable runs [file join $root build sizing jamb]
    variable cell ep_jamb_dff

    # CORNERS
    variable limits_file [file join $root signoff epochsync.limits.toml]
    variable corner_names {typ_1p20V_25C slow_1p08V_125C}
    variable match_row jamb_ckq_match
    variable sections {tt mos_tt ss mos_ss}

    # LOW SUPPLY
    # Periods in ns, shortest first. Neither the points nor the periods are rows of the specification.
    variable low_points {
        tt_0p60V_27C  {section mos_tt vdd 0.60 temp 27  periods {5 10 20 50 100}}
        ss_0p60V_m25C {section mos_ss vdd 0.60 temp -25 periods {200 500 1000 2000 5000}}
        ss_0p60V_125C {section mos_ss vdd 0.60 temp 125 periods {5 10 20 50 100}}
    }

    # STIMULUS
    variable slew 0.0966           ;# ns, clock 20 to 80 %, the point of the Verilog delays
    variable load 6e-15
    variable corner_period 4e-9
    variable corner_step 4e-12     ;# largest time step at the corners, s
    variable period_share 2000     ;# at 0.6 V the largest step is the period over this
    variable write_share 25000     ;# and in a write run the window over this
    variable settle_fraction 0.10
    variable options "method=gear reltol=1e-4"

    # CANDIDATES
    # Changes to the schematic: widths in um by device, devices left out, gate nets by device.
    variable chosen cdl
    variable candidates {
        cdl         {}
        pair_p120   {widths {MP16 1.20 MP17 1.20}}
        pair_p180   {widths {MP16 1.80 MP17 1.80}}
        pair_n160   {remove {MN16C MN17C}}
        stacks_2    {remove {MN8 MN9 MN14 MN15}}
        slave_n030  {widths {MN18 0.30 MN19 0.30 MN20 0.30 MN21 0.30}}
        slave_p060  {widths {MP19 0.60 MP21 0.60}}
        slave_p_ckn {gates {MP18 CKN MP20 CKN}}
    }
}

# LIMITS
# The tables of one kind ([[corner]] or [[spec]]) in the locked limits file, each as a dict
proc jamb::read_tables {path kind} {
    if {![file readable $path]} {
        error "limits file not found: $path"
    }
    set tables {}
    set inside 0
    set current {}
    set number 0
    foreach line [split [spice::read_text $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        if {[string index $text 0] eq "\["} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$text eq "\[\[$kind\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $text -> key value]} {
            error "$path line $number cannot be read: '$text'"
        }
        if {[string index $value 0] eq "\""} {
            if {![regexp {^"([^"]*)"\s*(#.*)?$} $value -> value]} {
                error "$path line $number cannot be read: '$text'"
            }
        } else {
            set value [string trim [regsub {#.*$} $value ""]]
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

proc jamb::find_table {path kind name} {
    foreach table [read_tables $path $kind] {
        if {[dict exists $table name] && [dict get $table name] eq $name} {
            return $table
        }
    }
    error "no $kind $name in $path"
}

proc jamb::spec_limit {path row key} {
    set table [find_table $path spec $row]
    if {![dict exists $table $key]} {
        error "spec row $row has no $key in $path"
    }
    set value [dict get $table $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "spec row $row has a $key that is not a positive number: '$value'"
    }
    return $value
}

proc jamb::read_corner {path name} {
    variable sections
    set table [find_table $path corner $name]
    foreach key {process vdd temp} {
        if {![dict exists $table $key]} {
            error "corner $name has no $key in $path"
        }
    }
    set process [dict get $table process]
    if {![dict exists $sections $process]} {
        error "corner $name has an unknown process '$process'"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $table $key]]} {
            error "corner $name has a $key that is not a number: '[dict get $table $key]'"
        }
    }
    return [dict create section [dict get $sections $process] vdd [dict get $table vdd] temp [dict get $table temp]]
}

# NETLIST
proc jamb::device_cards {lines} {
    set cards {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^[mx]} [lindex $words 0]]} continue
        if {[llength $words] < 6} {
            error "device card cannot be read: $line"
        }
        lappend cards $words
    }
    return $cards
}

# Devices are M cards in the CDL but subcircuits in the kit models, so each is rewritten as
# an X card. Every device and gate net that a change names must be in the schematic.
proc jamb::rewrite {lines change} {
    dict for {key value} $change {
        if {$key ni {widths remove gates}} {
            error "unknown change '$key'"
        }
    }
    set widths [dict create]
    set gates [dict create]
    set remove {}
    if {[dict exists $change widths]} {
        dict for {name width} [dict get $change widths] {
            if {![string is double -strict $width] || $width <= 0} {
                error "width of $name is not a positive number: '$width'"
            }
            dict set widths [string toupper $name] $width
        }
    }
    if {[dict exists $change gates]} {
        dict for {name net} [dict get $change gates] {
            dict set gates [string toupper $name] [string toupper $net]
        }
    }
    if {[dict exists $change remove]} {
        set remove [lmap name [dict get $change remove] {string toupper $name}]
    }

    set devices {}
    set nets [lmap pin [spice::subckt_pins $lines] {string toupper $pin}]
    foreach words [device_cards $lines] {
        lappend devices [string toupper [lindex $words 0]]
        lappend nets {*}[lmap net [lrange $words 1 4] {string toupper $net}]
    }
    foreach name [concat [dict keys $widths] $remove [dict keys $gates]] {
        if {$name ni $devices} {
            error "the candidate changes $name, which the schematic lacks"
        }
    }
    dict for {name net} $gates {
        if {$net ni $nets} {
            error "gate net $net of $name is not a net of the schematic"
        }
    }

    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^[mx]} [lindex $words 0]]} {
            lappend result $line
            continue
        }
        set name [string toupper [lindex $words 0]]
        set model [lindex $words 5]
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
            error "unexpected device model $model in: $line"
        }
        if {$name in $remove} continue
        if {[dict exists $gates $name]} {
            set line [join [lreplace $words 2 2 [dict get $gates $name]]]
        }
        if {[dict exists $widths $name] &&
                [regsub {\mw=[0-9.]+[un]\M} $line "w=[dict get $widths $name]u" line] != 1} {
            error "no width in: $line"
        }
        lappend result [regsub {^\s*[Mm]} $line X]
    }
    return $result
}

proc jamb::describe {change} {
    set parts {}
    if {[dict exists $change widths]} {
        set groups [dict create]
        dict for {name width} [dict get $change widths] {
            dict lappend groups $width $name
        }
        dict for {width names} $groups {
            lappend parts "[join $names {, }] at $width um"
        }
    }
    if {[dict exists $change remove]} {
        lappend parts "without [join [dict get $change remove] {, }]"
    }
    if {[dict exists $change gates]} {
        set groups [dict create]
        dict for {name net} [dict get $change gates] {
            dict lappend groups $net $name
        }
        dict for {net names} $groups {
            lappend parts "[join $names {, }] gated by $net"
        }
    }
    if {![llength $parts]} {
        return "as drawn"
    }
    return [join $parts "; "]
}

# STIMULUS
proc jamb::ramp {} {
    variable slew
    return [expr {$slew * 1e-9 / 0.6}]
}

# Clock edges begin half a period in and every period after. D takes its next value a quarter
# period after each edge, while the master is closed, so the master has the low phase to write
# and the slave the high phase. Q is checked where the next clock ramp begins.
proc jamb::clocking {values period vdd} {
    set ramp [ramp]
    if {$ramp >= $period / 4} {
        error "a period of $period s leaves no room for the $ramp s ramps"
    }
    foreach value $values {
        if {$value ni {0 1}} {
            error "clocked values must be 0 or 1, got '$value'"
        }
    }
    set ck {0 0}
    set d [list 0 [expr {[lindex $values 0] * $vdd}]]
    set edges {}
    set checks {}
    for {set index 0} {$index < [llength $values]} {incr index} {
        set edge [expr {$period / 2 + $index * $period}]
        set fall [expr {$edge + $period / 2}]
        lappend edges $edge
        lappend checks [expr {$edge + $period}]
        lappend ck $edge 0 [expr {$edge + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0
        if {$index + 1 < [llength $values]} {
            set change [expr {$edge + $period / 4}]
            lappend d $change [expr {[lindex $values $index] * $vdd}] \
                [expr {$change + $ramp}] [expr {[lindex $values $index+1] * $vdd}]
        }
    }
    return [dict create ck $ck d $d edges $edges checks $checks stop [expr {[lindex $checks end] + $ramp}]]
}

# The first edge after the first that clocks level in over the other level
proc jamb::switching_edge {values level} {
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] == $level && [lindex $values $index-1] != $level} {
            return $index
        }
    }
    error "no edge of {$values} clocks $level over the other level"
}

# DECKS
proc jamb::pwl {points} {
    return "PWL([join [lmap value $points {spice::number $value}]])"
}

proc jamb::header {job models} {
    set subckt [dict get $job subckt]
    set lines [list "* [dict get $job name]" ".lib $models [dict get $job section]" \
        ".temp [dict get $job temp]" ""]
    lappend lines {*}$subckt "" "VDD vdd 0 [spice::number [dict get $job vdd]]"
    return $lines
}

# The operating point is held at the master state given (A low for 1). Where a stack is too
# weak to write the master, a second, half-written state also solves, and the operating point
# could otherwise land on it.
proc jamb::footer {job stored} {
    variable cell
    variable load
    variable options
    set pins [spice::subckt_pins [dict get $job subckt]]
    set vdd [spice::number [dict get $job vdd]]
    set a [expr {$stored ? 0 : $vdd}]
    set b [expr {$stored ? $vdd : 0}]
    return [list [spice::instance DUT $cell $pins {D d CK ck Q q VDD vdd VSS 0}] \
        "CLOAD q 0 [spice::number $load]" ".ic v(xdut.a)=$a v(xdut.b)=$b" ".option $options" "" \
        .control "set num_threads=1"]
}

proc jamb::clocked_deck {job models} {
    set vdd [dict get $job vdd]
    set values [dict get $job values]
    set wave [clocking $values [dict get $job period] $vdd]
    set half [spice::number [expr {$vdd / 2}]]
    set step [spice::number [dict get $job step]]

    set lines [header $job $models]
    lappend lines "VCK ck 0 [pwl [dict get $wave ck]]" "VD d 0 [pwl [dict get $wave d]]"
    lappend lines {*}[footer $job [lindex $values 0]] "tran $step [spice::number [dict get $wave stop]] 0 $step"

    # CK TO Q
    foreach {name level sense} {ckq_rise 1 rise ckq_fall 0 fall} {
        set edge [spice::number [lindex [dict get $wave edges] [switching_edge $values $level]]]
        lappend lines "let $name = 0" \
            "meas tran $name trig v(ck) val=$half rise=1 td=$edge targ v(q) val=$half $sense=1 td=$edge"
    }

    # LEVELS
    set index 0
    foreach check [dict get $wave checks] {
        lappend lines "meas tran q_$index find v(q) at=[spice::number $check]"
        incr index
    }
    foreach name [dict get $job measures] {
        lappend lines "echo \"RESULT $name \$&$name\""
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# CK is held low, so the master is open, and D makes one edge. Before it, A and B hold the
# opposite of the value that D brings.
proc jamb::write_deck {job models} {
    set vdd [dict get $job vdd]
    set window [dict get $job window]
    set start [expr {$window / 10}]
    set ramp [ramp]
    set half [spice::number [expr {$vdd / 2}]]
    set step [spice::number [dict get $job step]]
    set rising [expr {[dict get $job direction] eq "rise"}]
    set from [expr {$rising ? 0 : $vdd}]

    set lines [header $job $models]
    lappend lines "VCK ck 0 0" "VD d 0 [pwl [list 0 $from $start $from [expr {$start + $ramp}] [expr {$vdd - $from}]]]"
    lappend lines {*}[footer $job [expr {!$rising}]] \
        "tran $step [spice::number [expr {$start + $window + $ramp}]] 0 $step" \
        "let balance = v(xdut.a) - v(xdut.b)" "let write = 0" \
        "meas tran write trig v(d) val=$half [expr {$rising ? "rise" : "fall"}]=1\
            targ balance val=0 [expr {$rising ? "fall" : "rise"}]=1"
    foreach node {a b} {
        lappend lines "meas tran ${node}_before find v(xdut.$node) at=[spice::number $start]" \
            "meas tran ${node}_after find v(xdut.$node) at=[spice::number [expr {$start + $window}]]"
    }
    foreach name [dict get $job measures] {
        lappend lines "echo \"RESULT $name \$&$name\""
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

proc jamb::deck {job models} {
    switch -- [dict get $job kind] {
        clocked {return [clocked_deck $job $models]}
        write {return [write_deck $job $models]}
    }
    error "unknown job kind '[dict get $job kind]'"
}

# RESULTS
# A timed measure that finds no crossing keeps the 0 it was given, and ngspice prints an error
# line for it. That line alone is dropped here. Whether the 0 is a fault follows from the levels.
proc jamb::read_run {job output} {
    set kept {}
    foreach line [split $output \n] {
        if {[regexp {^Error: measure\s+(\S+)\s} $line -> name] && $name in [dict get $job timed]} continue
        lappend kept $line
    }
    set values [spice::read_results [join $kept \n] [dict get $job measures]]
    switch -- [dict get $job kind] {
        clocked {return [clocked_outcome $values [dict get $job values] [dict get $job vdd]]}
        write {return [write_outcome $values [dict get $job direction] [dict get $job vdd]]}
    }
    error "unknown job kind '[dict get $job kind]'"
}

proc jamb::settled {value level vdd} {
    variable settle_fraction
    set margin [expr {$settle_fraction * $vdd}]
    if {$level} {
        return [expr {$value >= $vdd - $margin}]
    }
    return [expr {$value <= $margin}]
}

proc jamb::clocked_outcome {values expected vdd} {
    set misses {}
    set index 0
    foreach level $expected {
        set value [dict get $values q_$index]
        if {![settled $value $level $vdd]} {
            lappend misses "Q is $value V after clock edge [expr {$index + 1}], which clocked $level"
        }
        incr index
    }
    set outcome [dict create works [expr {![llength $misses]}] misses $misses ckq_rise "" ckq_fall ""]
    if {![llength $misses]} {
        foreach name {ckq_rise ckq_fall} {
            set value [dict get $values $name]
            if {$value <= 0} {
                error "$name was not measured, although Q settled after every edge"
            }
            dict set outcome $name $value
        }
    }
    return $outcome
}

proc jamb::write_outcome {values direction vdd} {
    set a_first [expr {$direction eq "rise"}]
    set b_first [expr {!$a_first}]
    if {![settled [dict get $values a_before] $a_first $vdd] || ![settled [dict get $values b_before] $b_first $vdd]} {
        error "the master did not start with A = $a_first and B = $b_first\
            ([dict get $values a_before] V and [dict get $values b_before] V)"
    }
    if {[settled [dict get $values a_after] $b_first $vdd] && [settled [dict get $values b_after] $a_first $vdd]} {
        if {[dict get $values write] <= 0} {
            error "write was not measured, although A and B changed over"
        }
        return [dict create written 1 write [dict get $values write]]
    }
    return [dict create written 0 write ""]
}

proc jamb::mismatch {rise fall} {
    if {[catch {mismatch_pct $rise $fall} value]} {
        error "CK-to-Q $value"
    }
    return $value
}

proc jamb::check_match {rise fall limit} {
    set value [mismatch $rise $fall]
    if {$value > $limit} {
        error [format "CK-to-Q mismatch of %.2f %% is over the limit of %s %%" $value $limit]
    }
    return $value
}

# The least period from which every longer period of the list works. outcomes is a dict of
# period and 0 or 1.
proc jamb::least_period {outcomes} {
    if {![dict size $outcomes]} {
        error "no periods to search"
    }
    dict for {period works} $outcomes {
        if {![string is double -strict $period] || $period <= 0 || $works ni {0 1}} {
            error "period outcome cannot be read: '$period $works'"
        }
    }
    set periods [lsort -real -decreasing [dict keys $outcomes]]
    set least ""
    foreach period $periods {
        if {![dict get $outcomes $period]} break
        set least $period
    }
    if {$least eq ""} {
        error "the longest period of the list, [lindex $periods 0] ns, does not work"
    }
    return $least
}

# JOBS
proc jamb::job {candidate subckt point setting kind name} {
    variable runs
    set name $candidate-$point-$name
    return [dict create name $name dir [file join $runs $name] kind $kind candidate $candidate \
        point $point section [dict get $setting section] vdd [dict get $setting vdd] \
        temp [dict get $setting temp] subckt $subckt]
}

proc jamb::clocked_job {candidate subckt point setting values period step name} {
    set job [job $candidate $subckt $point $setting clocked $name]
    set measures {ckq_rise ckq_fall}
    for {set index 0} {$index < [llength $values]} {incr index} {
        lappend measures q_$index
    }
    return [dict merge $job [dict create values $values period $period step $step \
        measures $measures timed {ckq_rise ckq_fall}]]
}

# refine divides every largest time step, for a check of convergence
proc jamb::jobs {schematic corners {refine 1}} {
    variable candidates
    variable low_points
    variable corner_period
    variable corner_step
    variable period_share
    variable write_share
    set jobs {}
    dict for {candidate change} $candidates {
        set subckt [rewrite $schematic $change]
        dict for {point setting} $corners {
            lappend jobs [clocked_job $candidate $subckt $point $setting {0 1 0} $corner_period \
                [expr {$corner_step / $refine}] ckq]
        }
        dict for {point setting} $low_points {
            foreach period [dict get $setting periods] {
                set seconds [expr {$period * 1e-9}]
                lappend jobs [clocked_job $candidate $subckt $point $setting {0 1 0 1} $seconds \
                    [expr {$seconds / $period_share / $refine}] p$period]
            }

            # The write window is the low phase of the longest period of the list.
            set window [expr {[lindex [dict get $setting periods] end] * 1e-9 / 2}]
            set step [expr {$window / $write_share / $refine}]
            foreach direction {rise fall} {
                lappend jobs [dict merge [job $candidate $subckt $point $setting write write_$direction] \
                    [dict create direction $direction window $window step $step \
                        measures {write a_before b_before a_after b_after} timed write]]
            }
        }
    }
    return $jobs
}

# REPORT
proc jamb::ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

proc jamb::ns {seconds} {
    return [format %.2f [expr {$seconds * 1e9}]]
}

proc jamb::table {style title header rows} {
    if {$style eq "markdown"} {
        set lines [list "" "### $title" "" "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
        foreach row $rows {
            lappend lines "| [join $row { | }] |"
        }
        return [join $lines \n]
    }
    set widths [lmap column $header {string length $column}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines [list "" $title]
    foreach row [linsert $rows 0 $header] {
        set index 0
        set line {}
        foreach cell $row {
            lappend line [format %-*s [lindex $widths $index] $cell]
            incr index
        }
        lappend lines [string trimright [join $line "  "]]
    }
    return [join $lines \n]
}

proc jamb::delay_cells {outcome} {
    if {![dict get $outcome works]} {
        return {"no capture" - -}
    }
    set rise [dict get $outcome ckq_rise]
    set fall [dict get $outcome ckq_fall]
    return [list [ps $rise] [ps $fall] [format %.1f [mismatch $rise $fall]]]
}

proc jamb::corner_table {style results corners} {
    variable candidates
    set header {candidate change}
    foreach point [dict keys $corners] {
        lappend header "$point rise ps" "fall ps" "mismatch %"
    }
    set rows {}
    dict for {candidate change} $candidates {
        set row [list $candidate [describe $change]]
        foreach point [dict keys $corners] {
            lappend row {*}[delay_cells [dict get $results $candidate-$point-ckq]]
        }
        lappend rows $row
    }
    return [table $style "CK-to-Q at the corners, clock slew 96.6 ps, load 6 fF" $header $rows]
}

proc jamb::outcomes {results candidate point} {
    variable low_points
    set outcomes [dict create]
    foreach period [dict get $low_points $point periods] {
        dict set outcomes $period [dict get $results $candidate-$point-p$period works]
    }
    return $outcomes
}

proc jamb::low_table {style results point used} {
    variable candidates
    variable low_points
    set periods [dict get $low_points $point periods]
    set window [format %g [expr {[lindex $periods end] / 2.0}]]
    set header [list candidate "least period ns" "at [expr {$used eq "" ? "-" : $used}] ns" \
        "rise ns" "fall ns" "mismatch %" "write rise ns" "write fall ns"]
    set rows {}
    dict for {candidate change} $candidates {
        set outcomes [outcomes $results $candidate $point]
        if {[dict get $outcomes [lindex $periods end]]} {
            set least [least_period $outcomes]
        } else {
            set least "none up to [lindex $periods end]"
        }
        set row [list $candidate $least]
        if {$used eq ""} {
            lappend row - - - -
        } else {
            set outcome [dict get $results $candidate-$point-p$used]
            lappend row [expr {[dict get $outcome works] ? "works" : "fails"}]
            if {[dict get $outcome works]} {
                lappend row [ns [dict get $outcome ckq_rise]] [ns [dict get $outcome ckq_fall]] \
                    [format %.1f [mismatch [dict get $outcome ckq_rise] [dict get $outcome ckq_fall]]]
            } else {
                lappend row - - -
            }
        }
        foreach direction {rise fall} {
            set write [dict get $results $candidate-$point-write_$direction]
            if {[dict get $write written]} {
                lappend row [ns [dict get $write write]]
            } else {
                lappend row "over $window"
            }
        }
        lappend rows $row
    }
    set setting [dict get $low_points $point]
    set title "$point ([dict get $setting section], [format %.2f [dict get $setting vdd]] V,\
        [dict get $setting temp] C), periods [join $periods {, }] ns"
    return [table $style $title $header $rows]
}

# MAIN
proc jamb::main {arguments} {
    variable root
    variable runs
    variable cell
    variable limits_file
    variable corner_names
    variable match_row
    variable low_points
    variable chosen
    set usage "usage: jamb.tcl ?-jobs N? ?-format text|markdown? ?-refine N?"
    set options [parse_options $arguments {-jobs 3 -format text -refine 1} $usage]
    set workers [dict get $options -jobs]
    set style [dict get $options -format]
    set refine [dict get $options -refine]
    foreach {option value} [list -jobs $workers -refine $refine] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$option must be a positive integer, got '$value'"
        }
    }
    if {$style ni {text markdown}} {
        error "-format must be text or markdown, got '$style'"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found"
    }

    set models [spice::models]
    set limit [spec_limit $limits_file $match_row max]
    set corners [dict create]
    foreach name $corner_names {
        dict set corners $name [read_corner $limits_file $name]
    }
    set schematic [spice::read_subckt [spice::read_text [file join $root cdl $cell.cdl]] $cell]
    set ::env(OMP_NUM_THREADS) 1

    set jobs [jobs $schematic $corners $refine]
    file delete -force $runs
    foreach job $jobs {
        spice::prepare [dict get $job dir] [deck $job $models]
    }
    set begun [clock milliseconds]
    set results [spice::run_all $jobs $workers jamb::read_run]
    set seconds [expr {([clock milliseconds] - $begun) / 1000.0}]

    # GATES
    set failures {}
    foreach point $corner_names {
        set outcome [dict get $results $chosen-$point-ckq]
        if {![dict get $outcome works]} {
            lappend failures "$chosen at $point: [join [dict get $outcome misses] {; }]"
        } elseif {[catch {check_match [dict get $outcome ckq_rise] [dict get $outcome ckq_fall] $limit} message]} {
            lappend failures "$chosen at $point: $message (row $match_row)"
        }
    }
    set used [dict create]
    foreach point [dict keys $low_points] {
        if {[catch {least_period [outcomes $results $chosen $point]} period]} {
            lappend failures "$chosen at $point: $period"
            dict set used $point ""
        } else {
            dict set used $point $period
        }
        foreach direction {rise fall} {
            if {![dict get $results $chosen-$point-write_$direction written]} {
                lappend failures "$chosen at $point: the master is not written within the window ($direction)"
            }
        }
    }

    puts [corner_table $style $results $corners]
    foreach point [dict keys $low_points] {
        puts [low_table $style $results $point [dict get $used $point]]
    }
    puts ""
    puts "[llength $jobs] ngspice runs in $runs, $workers at once, [format %.0f $seconds] s of wall time,\
        [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    if {[llength $failures]} {
        foreach failure $failures {
            puts "FAIL $failure"
        }
        exit 1
    }
    puts "$chosen meets the CK-to-Q mismatch limit of $limit % at both corners and works at 0.6 V"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {jamb::main $::argv} message]} {
        puts stderr "jamb.tcl: $message"
        exit 1
    }
}
