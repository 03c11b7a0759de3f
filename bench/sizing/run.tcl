#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tools ngspice.tcl]
source [file join $here .. .. char liberty.tcl]

namespace eval sizing {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable runs [file join $root build sizing]

    # CORNERS
    # start is the time of the first input edge and sets the window, five times as long.
    variable corners {
        tt_1p20V_25C  {section mos_tt vdd 1.20 temp 25  start 1e-9}
        ss_1p08V_125C {section mos_ss vdd 1.08 temp 125 start 1e-9}
        tt_0p60V_27C  {section mos_tt vdd 0.60 temp 27  start 5e-9}
    }

    # CELLS
    variable cells {
        ep_inv_x1   {kit sg13g2_inv_1   inputs A     output Y}
        ep_nand2_x1 {kit sg13g2_nand2_1 inputs {A B} output Y}
    }

    # CANDIDATES
    # Pairs of n and p finger widths in um, one finger per device.
    variable finger_limits {n {0.30 0.80} p {0.30 1.26}}
    variable candidates {
        ep_inv_x1   {{0.74 0.89} {0.74 1.00} {0.74 1.18} {0.74 1.26} {0.64 1.09} {0.80 1.26}}
        ep_nand2_x1 {{0.80 0.64} {0.80 0.72} {0.80 0.80} {0.80 0.96} {0.80 1.12} {0.74 0.89}}
    }

    # BENCH
    variable loads {fo4 c5f}
    variable fixed_load 5e-15
    variable ramp 20e-12
    variable settle_fraction 0.05

    # LIBERTY CROSS-CHECK POINT
    variable check_corner tt_1p20V_25C
    variable check_slew 0.0966   ;# ns, an index_1 point of the kit tables
    variable check_load 0.0234   ;# pF, an index_2 point
    variable check_tolerance 0.30

    variable measures {tplh tphl trise tfall slew_in_rise slew_in_fall qrise qfall ylow yhigh}
}

# KIT
proc sizing::kit_files {} {
    return [dict create \
        models   [spice::models] \
        stdcells [spice::kit_file libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] \
        liberty  [spice::kit_file libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]]
}

# NETLISTS
proc sizing::to_um {value unit} {
    switch -- [string tolower $unit] {
        u {return $value}
        n {return [expr {$value / 1000.0}]}
    }
    error "unknown width unit $unit"
}

# Devices are M cards in the CDL but subcircuits in the kit models, so each is rewritten as an X card.
proc sizing::resize {lines wn wp} {
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^[mx]} [lindex $words 0]] || [llength $words] < 6} {
            lappend result $line
            continue
        }
        switch -- [lindex $words 5] {
            sg13_lv_nmos {set width $wn}
            sg13_lv_pmos {set width $wp}
            default {error "unexpected device model in: $line"}
        }
        if {[regsub {\mw=[0-9.]+[un]\M} $line "w=${width}u" line] != 1} {
            error "no width in: $line"
        }
        lappend result [regsub {^\s*[Mm]} $line X]
    }
    return $result
}

proc sizing::cdl_widths {lines} {
    set widths [dict create sg13_lv_nmos {} sg13_lv_pmos {}]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {![regexp -nocase {^[mx]} [lindex $words 0]] || ![dict exists $widths $model]} continue
        if {![regexp {\mw=([0-9.]+)([un])\M} $line -> value unit]} {
            error "no width in: $line"
        }
        dict lappend widths $model [to_um $value $unit]
    }
    set result {}
    foreach model {sg13_lv_nmos sg13_lv_pmos} {
        set values [lsort -unique -real [dict get $widths $model]]
        if {[llength $values] != 1} {
            error "expected one $model width, found {$values}"
        }
        lappend result [lindex $values 0]
    }
    return $result
}

proc sizing::check_fingers {wn wp} {
    variable finger_limits
    foreach kind {n p} width [list $wn $wp] {
        lassign [dict get $finger_limits $kind] least most
        if {![string is double -strict $width] || $width < $least || $width > $most} {
            error "$kind finger $width um is outside the layout's $least to $most um"
        }
    }
}

# DECKS
proc sizing::measure_cards {vdd start} {
    variable measures
    set half [spice::number [expr {$vdd / 2}]]
    set low [spice::number [expr {0.2 * $vdd}]]
    set high [spice::number [expr {0.8 * $vdd}]]
    set cards [list \
        "meas tran tphl trig v(a) val=$half rise=1 targ v(y) val=$half fall=1" \
        "meas tran tplh trig v(a) val=$half fall=1 targ v(y) val=$half rise=1" \
        "meas tran tfall trig v(y) val=$high fall=1 targ v(y) val=$low fall=1" \
        "meas tran trise trig v(y) val=$low rise=1 targ v(y) val=$high rise=1" \
        "meas tran slew_in_rise trig v(a) val=$low rise=1 targ v(a) val=$high rise=1" \
        "meas tran slew_in_fall trig v(a) val=$high fall=1 targ v(a) val=$low fall=1" \
        "meas tran qrise integ i(vcin) from=[spice::number $start] to=[spice::number [expr {3 * $start}]]" \
        "meas tran qfall integ i(vcin) from=[spice::number [expr {3 * $start}]] to=[spice::number [expr {5 * $start}]]" \
        "meas tran ylow find v(y) at=[spice::number [expr {2.9 * $start}]]" \
        "meas tran yhigh find v(y) at=[spice::number [expr {4.9 * $start}]]"]
    foreach name $measures {
        lappend cards "echo \"RESULT $name \$&$name\""
    }
    return $cards
}

proc sizing::deck {job files} {
    variable corners
    variable cells
    variable ramp
    variable fixed_load
    variable check_slew
    variable check_load

    set corner [dict get $corners [dict get $job corner]]
    set vdd [dict get $corner vdd]
    set start [dict get $corner start]
    set cell [dict get $cells [dict get $job cell]]
    set pin [dict get $job pin]
    set subckt [dict get $job subckt]
    set name [lindex [regexp -all -inline {\S+} [lindex $subckt 0]] 1]
    set pins [spice::subckt_pins $subckt]
    set driver [dict get $job driver]

    set text [list "* [dict get $job name]" \
        ".lib [dict get $files models] [dict get $corner section]" \
        ".temp [dict get $corner temp]" ""]
    lappend text {*}$subckt ""
    if {[lindex $driver 0] ne [lindex $subckt 0]} {
        lappend text {*}$driver ""
    }

    # SUPPLY AND STIMULUS
    lappend text "VDD vdd 0 [spice::number $vdd]"
    if {[dict get $job kind] eq "liberty"} {
        set rise [expr {$check_slew * 1e-9 / 0.6}]   ;# 20 to 80 % of a linear ramp
        set source a
    } else {
        set rise $ramp
        set source in
    }
    set points [list 0 0 $start 0 [expr {$start + $rise}] $vdd \
        [expr {3 * $start}] $vdd [expr {3 * $start + $rise}] 0]
    lappend text "VIN $source 0 PWL([join [lmap value $points {spice::number $value}]])"
    if {$source eq "in"} {
        set driver_name [lindex [regexp -all -inline {\S+} [lindex $driver 0]] 1]
        set driver_pins [spice::subckt_pins $driver]
        lappend text [spice::instance SHAPE $driver_name $driver_pins {A in Y shaped VDD vdd VSS 0}]
        lappend text [spice::instance DRIVE $driver_name $driver_pins {A shaped Y a VDD vdd VSS 0}]
    }
    lappend text "VCIN a a_dut 0"

    # CELL UNDER TEST
    set nets [dict create VDD vdd VSS 0 [dict get $cell output] y]
    foreach input [dict get $cell inputs] {
        dict set nets $input vdd
    }
    dict set nets $pin a_dut
    lappend text [spice::instance DUT $name $pins $nets]

    # Three more copies on the driver give the cell a fan-out-of-four input edge.
    if {$source eq "in" && [dict get $job edge] eq "fo4"} {
        for {set index 1} {$index <= 3} {incr index} {
            dict set nets $pin a
            dict set nets [dict get $cell output] side$index
            lappend text [spice::instance SIDE$index $name $pins $nets]
        }
        dict set nets $pin a_dut
        dict set nets [dict get $cell output] y
    }

    # LOAD
    switch -- [dict get $job load] {
        fo4 {
            for {set index 1} {$index <= 4} {incr index} {
                dict set nets $pin y
                dict set nets [dict get $cell output] load$index
                lappend text [spice::instance LOAD$index $name $pins $nets]
            }
        }
        c5f {
            lappend text "CLOAD y 0 [spice::number $fixed_load]"
        }
        liberty {
            lappend text "CLOAD y 0 [spice::number [expr {$check_load * 1e-12}]]"
        }
        default {
            error "unknown load [dict get $job load]"
        }
    }

    # ANALYSIS
    set step [spice::number [expr {$start / 1000}]]
    lappend text "" .control "set num_threads=1" \
        "tran $step [spice::number [expr {5 * $start}]] 0 $step"
    lappend text {*}[measure_cards $vdd $start]
    lappend text .endc .end
    return "[join $text \n]\n"
}

# RESULTS
proc sizing::read_run {job output} {
    variable measures
    variable corners
    set values [spice::read_results $output $measures]
    check_settled $values [dict get $corners [dict get $job corner] vdd]
    return $values
}

proc sizing::check_settled {values vdd} {
    variable settle_fraction
    set margin [expr {$settle_fraction * $vdd}]
    if {[dict get $values ylow] > $margin} {
        error "output did not settle low ([dict get $values ylow] V)"
    }
    if {[dict get $values yhigh] < $vdd - $margin} {
        error "output did not settle high ([dict get $values yhigh] V)"
    }
    foreach name {tplh tphl trise tfall} {
        if {[dict get $values $name] <= 0} {
            error "$name is not positive"
        }
    }
}

# JOBS
proc sizing::jobs {files edge} {
    variable root
    variable runs
    variable cells
    variable corners
    variable candidates
    variable loads
    variable check_corner

    set stdcells [spice::read_text [dict get $files stdcells]]
    set driver [spice::read_subckt $stdcells sg13g2_inv_1]
    set jobs {}
    dict for {cell info} $cells {
        set kit [dict get $info kit]
        set schematic [spice::read_subckt [spice::read_text [file join $root cdl $cell.cdl]] $cell]
        lassign [cdl_widths $schematic] wn wp

        set variants [list [list cdl $wn $wp [resize $schematic $wn $wp]]]
        foreach pair [dict get $candidates $cell] {
            lassign $pair n p
            check_fingers $n $p
            if {$n == $wn && $p == $wp} continue
            lappend variants [list [format n%03d_p%03d [expr {round($n * 100)}] [expr {round($p * 100)}]] \
                $n $p [resize $schematic $n $p]]
        }
        set kit_subckt [spice::read_subckt $stdcells $kit]
        lassign [cdl_widths $kit_subckt] kit_wn kit_wp
        lappend variants [list kit $kit_wn $kit_wp $kit_subckt]

        foreach variant $variants {
            lassign $variant tag n p subckt
            foreach pin [dict get $info inputs] {
                dict for {corner setting} $corners {
                    foreach load $loads {
                        set name $cell-$tag-$corner-$load-$pin
                        lappend jobs [dict create name $name kind bench cell $cell variant $tag \
                            wn $n wp $p pin $pin corner $corner load $load edge $edge \
                            subckt $subckt driver $driver dir [file join $runs edge_$edge $name]]
                    }
                }
            }
        }

        set name $kit-liberty-A
        lappend jobs [dict create name $name kind liberty cell $cell variant kit \
            wn $kit_wn wp $kit_wp pin A corner $check_corner load liberty edge ramp \
            subckt $kit_subckt driver $driver dir [file join $runs edge_$edge $name]]
    }
    return $jobs
}

proc sizing::prepare {job files} {
    spice::prepare [dict get $job dir] [deck $job $files]
}

# REPORT
proc sizing::ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

proc sizing::table {jobs results style} {
    variable corners
    set groups [dict create]
    foreach job $jobs {
        if {[dict get $job kind] ne "bench" || [dict get $job load] ne "fo4"} continue
        dict lappend groups "[dict get $job cell] pin [dict get $job pin], [dict get $job corner]" $job
    }

    set lines {}
    foreach group [dict keys $groups] {
        set rows {}
        foreach job [dict get $groups $group] {
            set vdd [dict get $corners [dict get $job corner] vdd]
            set fo4 [dict get $results [dict get $job name]]
            set cin [expr {([dict get $fo4 qrise] - [dict get $fo4 qfall]) / (2 * $vdd) * 1e15}]
            set row [list [dict get $job variant] [format %.2f [dict get $job wn]] \
                [format %.2f [dict get $job wp]] [format %.2f $cin]]
            foreach load {fo4 c5f} {
                set values [dict get $results [regsub -- {-fo4-} [dict get $job name] -$load-]]
                lappend row [ps [dict get $values tplh]] [ps [dict get $values tphl]] \
                    [format %.2f [expr {[dict get $values tplh] / [dict get $values tphl]}]] \
                    [ps [dict get $values trise]] [ps [dict get $values tfall]]
            }
            lappend rows $row
        }

        if {$style eq "markdown"} {
            lappend lines "" "### $group" "" \
                "| variant | Wn um | Wp um | Cin fF | FO4 tpLH ps | FO4 tpHL ps | FO4 LH/HL | FO4 rise ps | FO4 fall ps | 5fF tpLH ps | 5fF tpHL ps | 5fF LH/HL | 5fF rise ps | 5fF fall ps |" \
                "|[string repeat ---| 14]"
            foreach row $rows {
                lappend lines "| [join $row { | }] |"
            }
        } else {
            set format "%-9s %5s %5s %5s | %7s %7s %5s %7s %7s | %7s %7s %5s %7s %7s"
            lappend lines "" $group \
                [format $format variant Wn Wp Cin tpLH tpHL LH/HL rise fall tpLH tpHL LH/HL rise fall] \
                [format $format "" um um fF "FO4 ps" "" "" "" "" "5fF ps" "" "" "" ""]
            foreach row $rows {
                lappend lines [format $format {*}$row]
            }
        }
    }
    return [join $lines \n]
}

proc sizing::within {simulated reference tolerance} {
    if {$reference <= 0} {
        error "reference value $reference is not positive"
    }
    return [expr {abs($simulated - $reference) <= $tolerance * $reference}]
}

proc sizing::cross_check {jobs results files style} {
    variable check_slew
    variable check_load
    variable check_tolerance
    variable corners
    variable cells
    set library [liberty::parse [spice::read_text [dict get $files liberty]]]
    set rows {}
    set outside 0
    foreach job $jobs {
        if {[dict get $job kind] ne "liberty"} continue
        set kit [dict get $cells [dict get $job cell] kit]
        set cell [liberty::cell $library $kit]
        set values [dict get $results [dict get $job name]]
        set pin [dict get $job pin]
        foreach {table measure} {cell_rise tplh cell_fall tphl rise_transition trise fall_transition tfall} {
            set table_value [liberty::value [liberty::table [liberty::timing $cell Y $pin] $table] $check_slew $check_load]
            set reference [expr {$table_value * 1e-9}]
            set simulated [dict get $values $measure]
            set status within
            if {![within $simulated $reference $check_tolerance]} {
                incr outside
                set status outside
            }
            lappend rows [list $kit "$table ps" [ps $simulated] [ps $reference] \
                [format %+.0f%% [expr {100 * ($simulated - $reference) / $reference}]] $status]
        }

        # Input charge over the whole swing includes the Miller charge, so it is shown but not gated.
        set vdd [dict get $corners [dict get $job corner] vdd]
        set cin [expr {([dict get $values qrise] - [dict get $values qfall]) / (2 * $vdd)}]
        set reference [expr {[liberty::attribute [liberty::child $cell pin $pin] capacitance] * 1e-12}]
        lappend rows [list $kit "capacitance fF" [format %.2f [expr {$cin * 1e15}]] \
            [format %.2f [expr {$reference * 1e15}]] \
            [format %+.0f%% [expr {100 * ($cin - $reference) / $reference}]] "not gated"]
    }

    set title [format "Liberty cross-check at input slew %.1f ps, load %.1f fF" \
        [expr {$check_slew * 1000}] [expr {$check_load * 1000}]]
    if {$style eq "markdown"} {
        set lines [list "" "### $title" "" \
            "| cell | figure | simulated | Liberty | difference | status |" "|---|---|---|---|---|---|"]
        foreach row $rows {
            lappend lines "| [join $row { | }] |"
        }
    } else {
        set format "%-15s %-19s %9s %9s %6s  %s"
        set lines [list "" $title [format $format cell figure simulated Liberty diff status]]
        foreach row $rows {
            lappend lines [format $format {*}$row]
        }
    }
    return [list [join $lines \n] $outside]
}

# MAIN
proc sizing::main {arguments} {
    variable runs
    set usage "usage: run.tcl ?-jobs N? ?-edge fo4|light? ?-format text|markdown?"
    set limit ""
    set edge fo4
    set style text
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            -jobs {set limit $value}
            -edge {set edge $value}
            -format {set style $value}
            default {error $usage}
        }
    }
    if {$edge ni {fo4 light}} {
        error "-edge must be fo4 or light, got '$edge'"
    }
    if {$style ni {text markdown}} {
        error "-format must be text or markdown, got '$style'"
    }
    if {$limit eq ""} {
        set limit [exec nproc]
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        error "-jobs must be a positive integer, got '$limit'"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found"
    }

    set files [kit_files]
    set ::env(OMP_NUM_THREADS) 1

    set jobs [jobs $files $edge]
    file mkdir $runs
    foreach job $jobs {
        prepare $job $files
    }
    set results [spice::run_all $jobs $limit sizing::read_run]

    puts "[llength $jobs] ngspice runs in [file join $runs edge_$edge], $edge input edge"
    puts [table $jobs $results $style]
    lassign [cross_check $jobs $results $files $style] text outside
    puts $text
    if {$outside} {
        puts "$outside figures differ from Liberty by more than [expr {round($::sizing::check_tolerance * 100)}] %"
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $::argv} message]} {
        puts stderr "run.tcl: $message"
        exit 1
    }
}
