namespace eval cells {
    # CELLS
    # Functions use Liberty's !, & and | on pin names. An arc is {related pin, output pin, type}.
    variable table {
        ep_inv_x1 {
            title "Inverter, one unit of drive."
            kind combinational
            pins {A input Y output}
            functions {Y "!A"}
            arcs {{A Y combinational}}
        }
        ep_nand2_x1 {
            title "Two-input NAND, one unit of drive."
            kind combinational
            pins {A input B input Y output}
            functions {Y "!(A&B)"}
            arcs {{A Y combinational} {B Y combinational}}
        }
        ep_tap {
            title "Well tie and row end, with no logic."
            kind tap
            pins {}
            functions {}
            arcs {}
        }
    }
    variable kinds {combinational sequential tap tie fill}
}

proc cells::names {} {
    variable table
    return [dict keys $table]
}

proc cells::cell {name} {
    variable table
    if {![dict exists $table $name]} {
        error "cell $name is not in the cell table"
    }
    return [dict get $table $name]
}

proc cells::pins {cell direction} {
    set found {}
    dict for {pin kind} [dict get $cell pins] {
        if {$kind eq $direction} {
            lappend found $pin
        }
    }
    return $found
}

# FUNCTIONS
# Operands side by side (Liberty's implicit AND) are refused, so the table spells out every &
proc cells::evaluate {function values} {
    set expression ""
    set previous ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|()01]|\S} $function] {
        set operand [regexp {^([A-Za-z_]|[01()!]$)} $token]
        if {$operand && [regexp {^([A-Za-z_]|[01)]$)} $previous] && $token ne ")"} {
            error "function '$function' has operands side by side; write & between them"
        }
        set previous $token
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $values $token]} {
                error "function '$function' uses $token, which has no value"
            }
            append expression [expr {[dict get $values $token] ? 1 : 0}]
        } elseif {$token in {! & | ( ) 0 1}} {
            append expression $token
        } else {
            error "function '$function' holds '$token', which is not handled"
        }
    }
    if {[catch {expr $expression} result]} {
        error "function '$function' cannot be read"
    }
    return [expr {$result & 1}]
}

# Every assignment of the inputs other than related, as a dict, in binary order
proc cells::assignments {inputs} {
    set states {}
    set count [llength $inputs]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [dict create]
        set bit [expr {$count - 1}]
        foreach input $inputs {
            dict set state $input [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend states $state
    }
    return $states
}

# Side states in which the output follows the related pin, each with the output's
# value after the related pin rises
proc cells::side_states {cell related output} {
    set function [dict get $cell functions $output]
    set others [lsearch -all -inline -not -exact [pins $cell input] $related]
    set found {}
    foreach state [assignments $others] {
        set low [evaluate $function [dict merge $state [list $related 0]]]
        set high [evaluate $function [dict merge $state [list $related 1]]]
        if {$low != $high} {
            lappend found [list $state $high]
        }
    }
    return $found
}

proc cells::sense {cell related output} {
    set senses [lsort -unique [lmap item [side_states $cell $related $output] {lindex $item 1}]]
    switch -- $senses {
        1 {return positive_unate}
        0 {return negative_unate}
        {0 1} {return non_unate}
    }
    error "$output does not depend on $related"
}

# Checked before any run, so a slip in the table never reaches a deck
proc cells::check {name} {
    variable kinds
    set cell [cell $name]
    foreach key {title kind pins functions arcs} {
        if {![dict exists $cell $key]} {
            error "cell $name has no $key"
        }
    }
    if {[dict get $cell kind] ni $kinds} {
        error "cell $name has an unknown kind '[dict get $cell kind]'"
    }
    dict for {pin direction} [dict get $cell pins] {
        if {$direction ni {input output}} {
            error "pin $pin of $name has an unknown direction '$direction'"
        }
    }
    foreach output [pins $cell output] {
        if {![dict exists $cell functions $output]} {
            error "output $output of $name has no function"
        }
        set values [dict create]
        foreach input [pins $cell input] {
            dict set values $input 0
        }
        evaluate [dict get $cell functions $output] $values
    }
    foreach arc [dict get $cell arcs] {
        lassign $arc related output type
        if {![dict exists $cell pins $related] || [dict get $cell pins $related] ne "input"
                || ![dict exists $cell pins $output] || [dict get $cell pins $output] ne "output"} {
            error "arc {$arc} of $name does not run from an input to an output"
        }
        if {$type ne "combinational"} {
            error "arc {$arc} of $name has a type that is not characterised yet"
        }
        sense $cell $related $output
    }
    return $cell
}
