namespace eval liberty {
    variable header_note "Written by make lib (char/characterise.tcl) from the netlists of signoff extract; edit char/ instead."
}

# READER
# A group is a dict: type, args, attributes (a list of name and value pairs, where a
# complex attribute's value is its argument list) and groups (its subgroups in order).

proc liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set pattern {\s*("(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+)}
    set start 0
    set length [string length $text]
    while {$start < $length} {
        # regexp searches forward, so a match that begins later skipped something unreadable
        if {![regexp -start $start -indices $pattern $text whole token]} {
            if {[string trim [string range $text $start end]] eq ""} break
            error "Liberty: cannot read the text at character $start"
        }
        if {[lindex $whole 0] != $start} {
            error "Liberty: cannot read the text at character $start"
        }
        lassign $token first last
        set word [string range $text $first $last]
        if {[string index $word 0] eq "\""} {
            lappend tokens [list string [string range $word 1 end-1]]
        } elseif {$word in {( ) \{ \} : \; ,}} {
            lappend tokens [list mark $word]
        } else {
            lappend tokens [list word $word]
        }
        set start [expr {[lindex $whole 1] + 1}]
    }
    return $tokens
}

proc liberty::parse {text} {
    set tokens [tokens $text]
    if {![llength $tokens]} {
        error "Liberty: the file holds no library group"
    }
    set position 0
    set top [parse_statement $tokens position]
    if {[lindex $top 0] eq "attribute" || [dict get $top type] ne "library"} {
        error "Liberty: the file does not start with a library group"
    }
    if {$position < [llength $tokens]} {
        error "Liberty: text after the end of the library group"
    }
    return $top
}

proc liberty::next_token {tokens positionVar what} {
    upvar 1 $positionVar position
    if {$position >= [llength $tokens]} {
        error "Liberty: the file ends inside $what"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc liberty::expect {tokens positionVar mark what} {
    upvar 1 $positionVar position
    set token [next_token $tokens position $what]
    if {$token ne [list mark $mark]} {
        error "Liberty: expected '$mark' in $what, found '[lindex $token 1]'"
    }
}

# Returns a group dict, or a list {attribute name value} for an attribute
proc liberty::parse_statement {tokens positionVar {within "the file"}} {
    upvar 1 $positionVar position
    lassign [next_token $tokens position $within] kind name
    if {$kind ne "word"} {
        error "Liberty: expected a name in $within, found '$name'"
    }
    lassign [next_token $tokens position "$name in $within"] kind mark
    if {$kind eq "mark" && $mark eq ":"} {
        lassign [next_token $tokens position "$name in $within"] kind value
        if {$kind eq "mark"} {
            error "Liberty: attribute $name in $within has no value"
        }
        expect $tokens position \; "attribute $name in $within"
        return [list attribute $name $value]
    }
    if {$kind ne "mark" || $mark ne "("} {
        error "Liberty: expected ':' or '(' after $name in $within, found '$mark'"
    }
    set arguments {}
    while 1 {
        lassign [next_token $tokens position "$name in $within"] kind value
        if {$kind eq "mark" && $value eq ")"} break
        if {$kind eq "mark" && $value eq ","} continue
        if {$kind eq "mark"} {
            error "Liberty: unexpected '$value' in the arguments of $name in $within"
        }
        lappend arguments $value
    }
    set here "$name ([join $arguments {, }])"
    if {$position >= [llength $tokens]} {
        error "Liberty: group $here is not closed"
    }
    lassign [lindex $tokens $position] kind mark
    if {$kind eq "mark" && $mark eq ";"} {
        incr position
        return [list attribute $name $arguments]
    }
    if {$kind ne "mark" || $mark ne "\{"} {
        error "Liberty: expected '\{' or ';' after $here in $within"
    }
    incr position
    set group [dict create type $name args $arguments attributes {} groups {}]
    while 1 {
        if {$position >= [llength $tokens]} {
            error "Liberty: group $here is not closed"
        }
        if {[lindex $tokens $position] eq [list mark "\}"]} {
            incr position
            return $group
        }
        set item [parse_statement $tokens position $here]
        if {[lindex $item 0] eq "attribute"} {
            dict lappend group attributes [lindex $item 1] [lindex $item 2]
        } else {
            dict lappend group groups $item
        }
    }
}

proc liberty::attribute {group name} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            return $value
        }
    }
    error "Liberty: [dict get $group type] ([join [dict get $group args] {, }]) has no $name"
}

proc liberty::has_attribute {group name} {
    return [expr {[lsearch -exact [lmap {key value} [dict get $group attributes] {set key}] $name] >= 0}]
}

proc liberty::children {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc liberty::child {group type name} {
    foreach child [children $group $type] {
        if {[lindex [dict get $child args] 0] eq $name} {
            return $child
        }
    }
    error "Liberty $type $name not found"
}

proc liberty::cell {library name} {
    return [child $library cell $name]
}

# Of several groups, the default is the one with no when; more than one default fails
proc liberty::pick {found what cell} {
    if {[llength $found] > 1} {
        set found [lmap group $found {expr {[has_attribute $group when] ? [continue] : $group}}]
    }
    if {[llength $found] != 1} {
        error "[expr {[llength $found] ? "more than one" : "no"}] $what in cell [lindex [dict get $cell args] 0]"
    }
    return [lindex $found 0]
}

# The timing group of a pin for one related pin, and one timing type where a pin has several
proc liberty::timing {cell pin related {type ""}} {
    set found {}
    foreach group [children [child $cell pin $pin] timing] {
        if {[attribute $group related_pin] ne $related} continue
        if {$type ne "" && [has_attribute $group timing_type] && [attribute $group timing_type] ne $type} continue
        lappend found $group
    }
    return [pick $found "timing from $related to $pin[expr {$type eq "" ? "" : " ($type)"}]" $cell]
}

proc liberty::internal_power {cell pin related} {
    set found {}
    foreach group [children [child $cell pin $pin] internal_power] {
        if {[attribute $group related_pin] eq $related} {
            lappend found $group
        }
    }
    return [pick $found "internal power from $related to $pin" $cell]
}

# The internal power of an input pin, which has no related pin
proc liberty::pin_power {cell pin} {
    set found {}
    foreach group [children [child $cell pin $pin] internal_power] {
        if {![has_attribute $group related_pin]} {
            lappend found $group
        }
    }
    return [pick $found "internal power of input $pin" $cell]
}

proc liberty::numbers {text what} {
    set values {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "$what holds '$item'"
        }
        lappend values $item
    }
    return $values
}

# A table as a dict of index_1, index_2 and rows, checked for shape. A table over one index
# has an empty index_2 and one row.
proc liberty::table {group name} {
    set found [children $group $name]
    if {![llength $found]} {
        error "no $name in [dict get $group type]"
    }
    set table [lindex $found 0]
    set first [numbers [lindex [attribute $table index_1] 0] "index_1 of $name"]
    if {![has_attribute $table index_2]} {
        set rows [lmap row [attribute $table values] {numbers $row "a row of $name"}]
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $first]} {
            error "$name over one index is not one row of [llength $first] values"
        }
        return [dict create index_1 $first index_2 {} rows $rows]
    }
    set second [numbers [lindex [attribute $table index_2] 0] "index_2 of $name"]
    set rows [lmap row [attribute $table values] {numbers $row "a row of $name"}]
    if {[llength $rows] != [llength $first]} {
        error "$name has [llength $rows] rows, expected [llength $first]"
    }
    foreach row $rows {
        if {[llength $row] != [llength $second]} {
            error "$name has a row of [llength $row] values, expected [llength $second]"
        }
    }
    return [dict create index_1 $first index_2 $second rows $rows]
}

proc liberty::index_of {points value} {
    set index 0
    foreach point $points {
        if {abs($point - $value) <= 1e-9} {
            return $index
        }
        incr index
    }
    error "$value is not an index point of {$points}"
}

proc liberty::value {table first {second ""}} {
    if {![llength [dict get $table index_2]]} {
        if {$second ne ""} {
            error "the table has one index, but a second was given"
        }
        return [lindex [dict get $table rows] 0 [index_of [dict get $table index_1] $first]]
    }
    set row [index_of [dict get $table index_1] $first]
    set column [index_of [dict get $table index_2] $second]
    return [lindex [dict get $table rows] $row $column]
}

# Bilinear between the grid points around (first, second). A point outside the grid fails,
# because the tables say nothing there.
proc liberty::interpolate {table first second} {
    set weights {}
    foreach points [list [dict get $table index_1] [dict get $table index_2]] value [list $first $second] {
        if {[llength $points] < 2} {
            error "a table needs two points on each index to interpolate"
        }
        if {$value < [lindex $points 0] || $value > [lindex $points end]} {
            error "$value lies outside the index {$points}"
        }
        set low 0
        while {$low < [llength $points] - 2 && $value > [lindex $points [expr {$low + 1}]]} {
            incr low
        }
        set share [expr {($value - [lindex $points $low]) / double([lindex $points $low+1] - [lindex $points $low])}]
        lappend weights $low $share
    }
    lassign $weights row across column down
    set rows [dict get $table rows]
    set top [expr {(1 - $down) * [lindex $rows $row $column] + $down * [lindex $rows $row $column+1]}]
    set bottom [expr {(1 - $down) * [lindex $rows $row+1 $column] + $down * [lindex $rows $row+1 $column+1]}]
    return [expr {(1 - $across) * $top + $across * $bottom}]
}

# WRITER
# data holds the library's name, corner, grid and cells, as char/characterise.tcl builds it.

proc liberty::format_number {value} {
    return [format %.6g $value]
}

proc liberty::list_text {values} {
    return "\"[join [lmap value $values {format_number $value}] {, }]\""
}

proc liberty::table_text {name template slews loads rows indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{" \
        "$pad  index_1 ([list_text $slews]);" \
        "$pad  index_2 ([list_text $loads]);" \
        "$pad  values ( \\"]
    set last [expr {[llength $rows] - 1}]
    set index 0
    foreach row $rows {
        set end [expr {$index == $last ? " \\" : ", \\"}]
        lappend lines "$pad    [list_text $row]$end"
        incr index
    }
    lappend lines "$pad  );" "$pad\}"
    return $lines
}

proc liberty::write {data} {
    variable header_note
    set name [dict get $data name]
    set slews [dict get $data slews]
    set loads [dict get $data loads]
    set vdd [dict get $data vdd]
    set temp [dict get $data temp]

    # Full swing of a straight ramp is the 20 to 80 % slew over 0.6
    set ramp {}
    foreach slew $slews {
        lappend ramp [list 0 [expr {$slew / 0.6 * 0.5}] [expr {$slew / 0.6}]]
    }

    set lines [list "/* $header_note */" "library ($name) \{" \
        "  technology (cmos);" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1uA\";" \
        "  capacitive_load_unit (1, pf);" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  nom_process : 1;" \
        "  nom_voltage : [format_number $vdd];" \
        "  nom_temperature : [format_number $temp];" \
        "  input_threshold_pct_rise : 50;" \
        "  input_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_derate_from_library : 1;" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_input_pin_cap : 0;" \
        "  default_output_pin_cap : 0;" \
        "  default_inout_pin_cap : 0;" \
        "  default_max_transition : [format_number [lindex $slews end]];" \
        "  default_leakage_power_density : 0;" \
        "  voltage_map (VDD, [format_number $vdd]);" \
        "  voltage_map (VSS, 0);" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    voltage : [format_number $vdd];" \
        "    temperature : [format_number $temp];" \
        "  \}" \
        "  default_operating_conditions : $name;" \
        "  lu_table_template (delay_template) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([list_text $slews]);" \
        "    index_2 ([list_text $loads]);" \
        "  \}" \
        "  power_lut_template (energy_template) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([list_text $slews]);" \
        "    index_2 ([list_text $loads]);" \
        "  \}" \
        "  lu_table_template (waveform_template) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : normalized_voltage;" \
        "    index_1 ([list_text $slews]);" \
        "    index_2 (\"0, 0.5, 1\");" \
        "  \}"]
    if {[dict exists $data constraint_slews]} {
        set constraint_slews [dict get $data constraint_slews]
        lappend lines "  lu_table_template (constraint_template) \{" \
            "    variable_1 : constrained_pin_transition;" \
            "    variable_2 : related_pin_transition;" \
            "    index_1 ([list_text $constraint_slews]);" \
            "    index_2 ([list_text $constraint_slews]);" \
            "  \}" \
            "  power_lut_template (passive_energy_template) \{" \
            "    variable_1 : input_transition_time;" \
            "    index_1 ([list_text $slews]);" \
            "  \}"
    } else {
        set constraint_slews {}
    }
    lappend lines {*}[table_text normalized_driver_waveform waveform_template $slews {0 0.5 1} $ramp 2]

    foreach cell [dict get $data cells] {
        lappend lines {*}[cell_text $cell $slews $loads $constraint_slews]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# A table over one index, as the energy of an input pin
proc liberty::row_text {name template slews values indent} {
    set pad [string repeat " " $indent]
    return [list "$pad$name ($template) \{" \
        "$pad  index_1 ([list_text $slews]);" \
        "$pad  values ([list_text $values]);" \
        "$pad\}"]
}

proc liberty::cell_text {cell slews loads {constraint_slews {}}} {
    set lines [list "  cell ([dict get $cell name]) \{" \
        "    area : [format_number [dict get $cell area]];"]
    if {[dict get $cell kind] eq "tap"} {
        lappend lines "    dont_touch : true;" "    dont_use : true;"
    }
    if {[dict exists $cell leakage] && [llength [dict get $cell leakage]]} {
        set total 0.0
        foreach {when value} [dict get $cell leakage] {
            set total [expr {$total + $value}]
        }
        set count [expr {[llength [dict get $cell leakage]] / 2}]
        lappend lines "    cell_leakage_power : [format_number [expr {$total / $count}]];"
        foreach {when value} [dict get $cell leakage] {
            lappend lines "    leakage_power () \{" \
                "      when : \"$when\";" \
                "      value : [format_number $value];" \
                "    \}"
        }
    }
    lappend lines "    pg_pin (VDD) \{" "      voltage_name : VDD;" "      pg_type : primary_power;" "    \}" \
        "    pg_pin (VSS) \{" "      voltage_name : VSS;" "      pg_type : primary_ground;" "    \}"
    foreach pin [dict get $cell pins] {
        lappend lines {*}[pin_text $pin $slews $loads $constraint_slews]
    }
    if {[dict exists $cell ff]} {
        set ff [dict get $cell ff]
        set state_name [dict get $ff variable]
        lappend lines "    ff (\"$state_name\",\"${state_name}N\") \{" \
            "      next_state : \"[dict get $ff next_state]\";" \
            "      clocked_on : \"[dict get $ff clocked_on]\";" \
            "    \}"
    }
    lappend lines "  \}"
    return $lines
}

proc liberty::pin_text {pin slews loads {constraint_slews {}}} {
    set lines [list "    pin ([dict get $pin name]) \{" \
        "      direction : [dict get $pin direction];"]
    if {[dict exists $pin clock] && [dict get $pin clock]} {
        lappend lines "      clock : true;"
    }
    lappend lines "      related_power_pin : VDD;" \
        "      related_ground_pin : VSS;"
    if {[dict get $pin direction] eq "input"} {
        foreach key {capacitance rise_capacitance fall_capacitance} {
            lappend lines "      $key : [format_number [dict get $pin $key]];"
        }
        lappend lines "      max_transition : [format_number [lindex $slews end]];"
    } else {
        lappend lines "      function : \"[dict get $pin function]\";" \
            "      max_capacitance : [format_number [lindex $loads end]];"
    }
    foreach timing [expr {[dict exists $pin timing] ? [dict get $pin timing] : {}}] {
        lappend lines "      timing () \{" \
            "        related_pin : \"[dict get $timing related]\";" \
            "        timing_sense : [dict get $timing sense];" \
            "        timing_type : [dict get $timing type];"
        foreach table {cell_rise rise_transition cell_fall fall_transition} {
            lappend lines {*}[table_text $table delay_template $slews $loads [dict get $timing $table] 8]
        }
        lappend lines "      \}"
    }
    foreach check [expr {[dict exists $pin constraints] ? [dict get $pin constraints] : {}}] {
        lappend lines "      timing () \{" \
            "        related_pin : \"[dict get $check related]\";" \
            "        timing_type : [dict get $check type];"
        foreach table {rise_constraint fall_constraint} {
            lappend lines {*}[table_text $table constraint_template $constraint_slews $constraint_slews \
                [dict get $check $table] 8]
        }
        lappend lines "      \}"
    }
    foreach power [expr {[dict exists $pin power] ? [dict get $pin power] : {}}] {
        if {![dict exists $power related]} {
            lappend lines "      internal_power () \{"
            foreach table {rise_power fall_power} {
                lappend lines {*}[row_text $table passive_energy_template $slews [dict get $power $table] 8]
            }
            lappend lines "      \}"
            continue
        }
        lappend lines "      internal_power () \{" \
            "        related_pin : \"[dict get $power related]\";"
        foreach table {rise_power fall_power} {
            lappend lines {*}[table_text $table energy_template $slews $loads [dict get $power $table] 8]
        }
        lappend lines "      \}"
    }
    lappend lines "    \}"
    return $lines
}
