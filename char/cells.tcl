namespace eval cells {
    # CELLS
    # Functions use Liberty's !, & and | on pin names. An arc is {related pin, output pin, type},
    # and a constraint arc is {clock, constrained input, type}. A sequential cell names its clock,
    # its state variable with the input that sets it, and the levels of its storage nodes in
    # each state, from which the leakage runs find their operating points.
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
        ep_jamb_dff {
            title "Rising-edge D flip-flop with a jamb-latch master."
            kind sequential
            pins {D input CK input Q output}
            clock CK
            state {IQ D}
            functions {Q IQ}
            arcs {{CK Q rising_edge} {CK D setup_rising} {CK D hold_rising}}
            storage {A "!((CK&IQ)|(!CK&D))" B "(CK&IQ)|(!CK&D)" SA "!IQ" SB "IQ"}
            latches {{A B} {SA SB}}
            filters {}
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
    variable arc_types {combinational rising_edge setup_rising hold_rising}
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
    variable arc_types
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
    set sequential [expr {[dict get $cell kind] eq "sequential"}]
    if {$sequential} {
        check_sequential $name $cell
    }
    set values [dict create]
    foreach input [pins $cell input] {
        dict set values $input 0
    }
    if {$sequential} {
        dict set values [lindex [dict get $cell state] 0] 0
    }
    foreach output [pins $cell output] {
        if {![dict exists $cell functions $output]} {
            error "output $output of $name has no function"
        }
        evaluate [dict get $cell functions $output] $values
    }
    foreach arc [dict get $cell arcs] {
        lassign $arc related target type
        if {$type ni $arc_types} {
            error "arc {$arc} of $name has an unknown type '$type'"
        }
        if {($type eq "combinational") == $sequential} {
            error "arc {$arc} of $name does not suit a [dict get $cell kind] cell"
        }
        if {$type in {setup_rising hold_rising}} {
            if {$related ne [dict get $cell clock] || $target ni [pins $cell input] || $target eq $related} {
                error "arc {$arc} of $name does not run from the clock to another input"
            }
            continue
        }
        if {![dict exists $cell pins $related] || [dict get $cell pins $related] ne "input"
                || ![dict exists $cell pins $target] || [dict get $cell pins $target] ne "output"} {
            error "arc {$arc} of $name does not run from an input to an output"
        }
        if {$type eq "rising_edge"} {
            if {$related ne [dict get $cell clock]} {
                error "arc {$arc} of $name does not run from the clock"
            }
            continue
        }
        sense $cell $related $target
    }
    return $cell
}

# A flip-flop: one clock input, one state variable set from one other input, and a level
# for every storage node in every state
proc cells::check_sequential {name cell} {
    foreach key {clock state storage} {
        if {![dict exists $cell $key]} {
            error "cell $name has no $key"
        }
    }
    set inputs [pins $cell input]
    set clock [dict get $cell clock]
    if {$clock ni $inputs} {
        error "clock $clock of $name is not an input"
    }
    if {[llength [dict get $cell state]] != 2} {
        error "state of $name is not {variable input}"
    }
    lassign [dict get $cell state] state_name next
    if {$next ni $inputs || $next eq $clock} {
        error "state $state_name of $name is set from '$next', which is not an input other than the clock"
    }
    if {[dict exists $cell pins $state_name]} {
        error "state $state_name of $name has the name of a pin"
    }
    set values [dict create $state_name 0]
    foreach input $inputs {
        dict set values $input 0
    }
    if {![dict size [dict get $cell storage]]} {
        error "cell $name has no storage nodes"
    }
    dict for {node level} [dict get $cell storage] {
        evaluate $level $values
    }
}
