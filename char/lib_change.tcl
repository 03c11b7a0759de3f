#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools ngspice.tcl]
source [file join $here liberty.tcl]

namespace eval change {
    variable kinds {delay transition constraint energy capacitance leakage}
    variable tables {
        cell_rise delay cell_fall delay
        rise_transition transition fall_transition transition
        rise_constraint constraint fall_constraint constraint
        rise_power energy fall_power energy
    }
    variable capacitances {capacitance rise_capacitance fall_capacitance}
    variable units {time_unit voltage_unit current_unit capacitive_load_unit leakage_power_unit}
    variable usage {usage: lib_change.tcl OLD.lib NEW.lib

Prints, per cell and kind of figure, the largest relative change from OLD to NEW.
The relative change is (new - old) over the larger magnitude of the two, and 0 when
both are 0. It lies within +-200 %, and a value that changes sign reads at least
100 %, so near zero the absolute change is the one to read. Of equal relative changes
the larger absolute one is kept, and of equal pairs the first in OLD. A cell, pin,
table or index point that only one file holds fails.}
}

# READING
proc change::library {path} {
    if {[catch {liberty::parse [spice::read_text $path]} message]} {
        error "$path: $message"
    }
    return $message
}

proc change::number {text what} {
    if {![string is double -strict $text]} {
        error "$what holds '$text', not a number"
    }
    return [expr {double($text)}]
}

proc change::name {group} {
    return [lindex [dict get $group args] 0]
}

# Fails on a key seen before, since a later group would hide an earlier one
proc change::add {figuresVar key value} {
    upvar 1 $figuresVar figures
    if {[dict exists $figures $key]} {
        error "[describe $key] appears twice"
    }
    dict set figures $key $value
}

# Label of a timing or internal_power group, as related pin to pin
proc change::arc {group pin} {
    set label $pin
    if {[liberty::has_attribute $group related_pin]} {
        set label "[liberty::attribute $group related_pin] to $pin"
    }
    if {[liberty::has_attribute $group timing_type]} {
        set type [liberty::attribute $group timing_type]
        if {$type ne "combinational"} {
            append label ", $type"
        }
    }
    if {[liberty::has_attribute $group when]} {
        append label ", when [liberty::attribute $group when]"
    }
    return $label
}

# FIGURES
# A dict from key to value. Keys are {cell}, {cell pin}, {cell kind where table} and
# {cell kind where table point}, where the shorter ones mark that a cell, pin or table exists.
proc change::figures {library} {
    variable tables
    variable capacitances
    set figures [dict create]
    foreach cell [liberty::children $library cell] {
        set cell_name [name $cell]
        add figures [list $cell_name] {}

        # Leakage
        if {[liberty::has_attribute $cell cell_leakage_power]} {
            set value [number [liberty::attribute $cell cell_leakage_power] "cell_leakage_power of $cell_name"]
            add figures [list $cell_name leakage - cell_leakage_power] {}
            add figures [list $cell_name leakage - cell_leakage_power -] $value
        }
        foreach group [liberty::children $cell leakage_power] {
            set table leakage_power
            if {[liberty::has_attribute $group when]} {
                set table "leakage_power, when [liberty::attribute $group when]"
            }
            add figures [list $cell_name leakage - $table] {}
            add figures [list $cell_name leakage - $table -] \
                [number [liberty::attribute $group value] "$table of $cell_name"]
        }

        foreach pin [liberty::children $cell pin] {
            set pin_name [name $pin]
            add figures [list $cell_name $pin_name] {}

            # Capacitance
            foreach attribute $capacitances {
                if {![liberty::has_attribute $pin $attribute]} continue
                add figures [list $cell_name capacitance $pin_name $attribute] {}
                add figures [list $cell_name capacitance $pin_name $attribute -] \
                    [number [liberty::attribute $pin $attribute] "$attribute of $pin_name in $cell_name"]
            }

            # Tables
            foreach group [concat [liberty::children $pin timing] [liberty::children $pin internal_power]] {
                set where [arc $group $pin_name]
                foreach child [dict get $group groups] {
                    set table [dict get $child type]
                    if {![dict exists $tables $table]} {
                        error "cannot compare $table of $where in $cell_name"
                    }
                    set kind [dict get $tables $table]
                    add figures [list $cell_name $kind $where $table] {}
                    set values [liberty::table $group $table]
                    set firsts [lmap first [dict get $values index_1] {expr {double($first)}}]
                    set seconds [lmap second [dict get $values index_2] {expr {double($second)}}]
                    set points [lmap first $firsts {list $first}]
                    if {[llength $seconds]} {
                        set points {}
                        foreach first $firsts {
                            foreach second $seconds {
                                lappend points [list $first $second]
                            }
                        }
                    }
                    foreach point $points value [concat {*}[dict get $values rows]] {
                        add figures [list $cell_name $kind $where $table $point] [expr {double($value)}]
                    }
                }
            }
        }
    }
    return $figures
}

proc change::describe {key} {
    lassign $key cell kind where table point
    switch [llength $key] {
        1 {return "cell $cell"}
        2 {return "pin $kind of cell $cell"}
    }
    set text "$table of [expr {$where eq "-" ? "" : "$where in "}]cell $cell"
    if {[llength $key] == 5 && $point ne "-"} {
        append text " at ([join $point {, }])"
    }
    return $text
}

# The first key of one dict that the other lacks, coarsest first
proc change::missing {old new old_path new_path} {
    foreach size {1 2 4 5} {
        foreach {from to from_path to_path} [list $old $new $old_path $new_path $new $old $new_path $old_path] {
            foreach key [dict keys $from] {
                if {[llength $key] == $size && ![dict exists $to $key]} {
                    error "[describe $key] is in $from_path but not in $to_path"
                }
            }
        }
    }
}

proc change::units {old new old_path new_path} {
    variable units
    foreach unit $units {
        set values [lmap library [list $old $new] {
            expr {[liberty::has_attribute $library $unit] ? [liberty::attribute $library $unit] : "none"}
        }]
        if {[lindex $values 0] ne [lindex $values 1]} {
            error "$unit is [lindex $values 0] in $old_path but [lindex $values 1] in $new_path"
        }
    }
}

# COMPARISON
proc change::relative {old new} {
    set larger [expr {max(abs($old), abs($new))}]
    if {$larger == 0} {
        return 0.0
    }
    return [expr {($new - $old) / $larger}]
}

# Rows of cell, kind, where, table, point, old, new, change and relative change,
# the largest of each kind per cell, in the order of OLD's cells. A cell with no
# figures has the row {cell none}.
proc change::rows {old new {old_path old} {new_path new}} {
    variable kinds
    units $old $new $old_path $new_path
    set old_figures [figures $old]
    set new_figures [figures $new]
    missing $old_figures $new_figures $old_path $new_path

    set largest [dict create]
    set cells {}
    dict for {key before} $old_figures {
        if {[llength $key] == 1} {
            lappend cells [lindex $key 0]
        }
        if {[llength $key] != 5} continue
        lassign $key cell kind where table point
        set after [dict get $new_figures $key]
        set row [list $cell $kind $where $table $point $before $after \
            [expr {$after - $before}] [relative $before $after]]
        if {[dict exists $largest $cell $kind]} {
            set kept [dict get $largest $cell $kind]
            set size [expr {abs([lindex $row 8])}]
            set kept_size [expr {abs([lindex $kept 8])}]
            if {$size < $kept_size || ($size == $kept_size && abs([lindex $row 7]) <= abs([lindex $kept 7]))} continue
        }
        dict set largest $cell $kind $row
    }

    set rows {}
    foreach cell $cells {
        if {![dict exists $largest $cell]} {
            lappend rows [list $cell none]
        }
        foreach kind $kinds {
            if {[dict exists $largest $cell $kind]} {
                lappend rows [dict get $largest $cell $kind]
            }
        }
    }
    return $rows
}

proc change::markdown {rows title} {
    set lines [list "| Cell | Kind | Pin | Table | Point | Old | New | Change | Relative (%) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row cell kind where table point before after difference relative
        if {$kind eq "none"} {
            lappend lines "| $cell | none | - | - | - | - | - | - | - |"
            continue
        }
        set point [expr {$point eq "-" ? "-" : "([join [lmap value $point {format %g $value}] {, }])"}]
        lappend lines [format "| %s | %s | %s | %s | %s | %.6g | %.6g | %+.4g | %+.2f |" $cell $kind $where \
            $table $point $before $after $difference [expr {$relative * 100}]]
    }
    return "### $title\n\n[join $lines \n]\n"
}

proc change::main {arguments} {
    variable usage
    if {[llength $arguments] != 2} {
        error $usage
    }
    lassign $arguments old_path new_path
    set rows [rows [library $old_path] [library $new_path] $old_path $new_path]
    puts [markdown $rows "$old_path to $new_path"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {change::main $::argv} message]} {
        puts stderr "lib_change.tcl: $message"
        exit 1
    }
}
