namespace eval hardening {
    # ROW TEMPLATE, in microns
    variable site 0.48
    variable first_site 0.24
    variable outer_strip {ptap 0 ntap 5.04}    ;# centre line of the outer contacts
    variable ring_devices {ptap {nmos hvnmos} ntap {pmos hvpmos}}

    # RULES, run in this order on every cell
    variable rules {
        HR.1 rule_rings
        HR.2 rule_outer_contacts
    }

    variable per_um 0           ;# Magic internal units per micron
    variable failures {}
    variable notes {}
    variable captured ""
}

# OUTPUT CAPTURE

# Magic writes its messages through the Tcl stdout and stderr channels, so
# a channel transform is pushed on both to read what load reports and to
# keep the feedback chatter out of the check's own output.
namespace eval hardening::sink {
    proc initialize {handle mode} {
        return {initialize finalize write flush clear}
    }
    proc finalize {handle} {}
    proc clear {handle} {}
    proc flush {handle} {
        return ""
    }
    proc write {handle data} {
        append ::hardening::captured $data
        return ""
    }
    namespace export *
    namespace ensemble create
}

proc hardening::quietly {script} {
    variable captured
    set captured ""
    chan push stdout hardening::sink
    chan push stderr hardening::sink
    try {
        uplevel 1 $script
    } finally {
        chan pop stderr
        chan pop stdout
    }
    return $captured
}

# UNITS

proc hardening::internal_scale {} {
    units microns
    box values 0 0 1 1
    units internal
    return [lindex [box values] 2]
}

proc hardening::um {value} {
    variable per_um
    return [format %.3f [expr {double($value) / $per_um}]]
}

proc hardening::nm {value} {
    variable per_um
    return [format %g [expr {1000.0 * $value / $per_um}]]
}

proc hardening::count {number noun} {
    return "$number $noun[expr {$number == 1 ? "" : "s"}]"
}

proc hardening::span {rect} {
    lassign $rect x1 y1 x2 y2
    return "x = [um $x1]..[um $x2] um, y = [um $y1]..[um $y2] um"
}

# GEOMETRY FROM MAGIC

# Every tile of the given types in the loaded cell, in internal units. The
# selection is copied to feedback, one area per tile, and each area is read
# back through the box. Contacts are seen once on each plane they occupy,
# hence the de-duplication.
proc hardening::rects {types} {
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    box values [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]
    feedback clear
    select area [join $types ,]
    set found {}
    quietly {
        select feedback
        set count [feedback count]
        for {set index 1} {$index <= $count} {incr index} {
            feedback find $index
            lappend found [box values]
        }
        feedback clear
        select clear
    }
    return [lsort -unique $found]
}

proc hardening::bbox {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Joined along an edge of non-zero length; a shared corner alone does not
# connect, as in Magic's own connectivity
proc hardening::touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x_overlap [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set y_overlap [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($x_overlap > 0 && $y_overlap >= 0) || ($x_overlap >= 0 && $y_overlap > 0)}]
}

# Connected pieces of a set of rectangles, each a list of rectangles
proc hardening::pieces {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set root($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {![touching [lindex $rects $i] [lindex $rects $j]]} {
                continue
            }
            set a $i
            while {$root($a) != $a} { set a $root($a) }
            set b $j
            while {$root($b) != $b} { set b $root($b) }
            set root($a) $b
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set a $i
        while {$root($a) != $a} { set a $root($a) }
        dict lappend groups $a [lindex $rects $i]
    }
    return [dict values $groups]
}

# Whether the ring has a hole, and which inner rectangles do not lie wholly
# in one. The plane is cut into a grid on every edge coordinate, the open
# cells reachable from outside are flooded, and whatever is open but not
# reached is a hole. The flood also steps diagonally, so that a ring closed
# only at a corner leaks.
proc hardening::enclosure {ring inner} {
    set xs {}
    set ys {}
    foreach rect [concat $ring $inner] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set i 0
    foreach x $xs { set column($x) $i; incr i }
    set j 0
    foreach y $ys { set row($y) $j; incr j }
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # TAP CELLS
    foreach rect $ring {
        lassign $rect x1 y1 x2 y2
        for {set i $column($x1)} {$i < $column($x2)} {incr i} {
            for {set j $row($y1)} {$j < $row($y2)} {incr j} {
                set tap($i,$j) 1
            }
        }
    }

    # FLOOD FROM OUTSIDE
    set outside(0,0) 1
    set stack {{0 0}}
    while {[llength $stack]} {
        lassign [lindex $stack end] i j
        set stack [lrange $stack 0 end-1]
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $columns || $b >= $rows} continue
            if {[info exists tap($a,$b)] || [info exists outside($a,$b)]} continue
            set outside($a,$b) 1
            lappend stack [list $a $b]
        }
    }

    set holes 0
    for {set i 0} {$i < $columns && !$holes} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {![info exists tap($i,$j)] && ![info exists outside($i,$j)]} {
                set holes 1
                break
            }
        }
    }

    set outer {}
    foreach rect $inner {
        lassign $rect x1 y1 x2 y2
        set inside 1
        for {set i $column($x1)} {$i < $column($x2) && $inside} {incr i} {
            for {set j $row($y1)} {$j < $row($y2)} {incr j} {
                if {[info exists tap($i,$j)] || [info exists outside($i,$j)]} {
                    set inside 0
                    break
                }
            }
        }
        if {!$inside} {
            lappend outer $rect
        }
    }
    return [list $holes $outer]
}

# REPORTING

proc hardening::fail {place} {
    variable failures
    lappend failures $place
}

proc hardening::note {text} {
    variable notes
    lappend notes $text
}

# HR.1 RING CONTINUITY AND ENCLOSURE

proc hardening::rule_rings {cell} {
    variable ring_devices
    dict for {tap device_types} $ring_devices {
        set ring [rects [list $tap ${tap}c]]
        if {![llength $ring]} {
            fail "$tap ring: no $tap diffusion in the cell"
            continue
        }
        set parts [pieces $ring]
        if {[llength $parts] > 1} {
            set places {}
            foreach part $parts {
                lappend places "([span [bbox $part]])"
            }
            fail "$tap ring: [llength $parts] separate pieces, [join [lsort $places] {, }]"
        }

        set devices {}
        foreach type $device_types {
            foreach rect [rects $type] {
                lappend devices [list $type $rect]
            }
        }
        if {![llength $devices]} {
            note "$tap ring in one piece with no device"
            continue
        }
        lassign [enclosure $ring [lmap device $devices {lindex $device 1}]] holes outer
        if {!$holes} {
            fail "$tap ring at [span [bbox $ring]] encloses no area, the ring is open"
        }
        foreach device $devices {
            lassign $device type rect
            if {$rect in $outer} {
                fail "$tap ring: $type tile at [span $rect] lies outside the ring"
            }
        }
        note "$tap ring closed around [count [llength $devices] {device tile}]"
    }
}

# HR.2 OUTER STRIP CONTACTS

proc hardening::rule_outer_contacts {cell} {
    variable per_um
    variable site
    variable first_site
    variable outer_strip

    quietly {set abutment [property FIXED_BBOX]}
    if {[llength $abutment] != 4} {
        fail "abutment box: no FIXED_BBOX property, so the sites are unknown"
        return
    }
    lassign $abutment x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} {
        fail "abutment box: starts at x = [um $x1], y = [um $y1] um instead of 0, 0"
        return
    }
    set pitch [expr {$site * $per_um}]
    set sites [expr {round($x2 / $pitch)}]
    if {$sites < 1 || abs($x2 - $sites * $pitch) > 1e-6} {
        fail "abutment box: width [um $x2] um is not a whole number of [format %.2f $site] um sites"
        return
    }

    dict for {tap y_um} $outer_strip {
        set y [expr {$y_um * $per_um}]
        set centres {}
        foreach part [pieces [rects ${tap}c]] {
            lassign [bbox $part] a b c d
            lappend centres [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
        }
        for {set k 0} {$k < $sites} {incr k} {
            set x [expr {($first_site + $k * $site) * $per_um}]
            set exact 0
            set near {}
            foreach centre [lsort -real -index 0 $centres] {
                lassign $centre cx cy
                set dx [expr {$cx - $x}]
                set dy [expr {$cy - $y}]
                if {abs($dx) < 1e-6 && abs($dy) < 1e-6} {
                    set exact 1
                } elseif {abs($dx) < $pitch / 2.0 && abs($dy) < $pitch / 2.0} {
                    lappend near "x = [um $cx], y = [um $cy] um ([nm $dx] nm, [nm $dy] nm)"
                }
            }
            if {$exact} continue
            if {[llength $near]} {
                fail "outer $tap strip: contact off its site at x = [um $x] um, centred at [join $near {, }]"
            } else {
                fail "outer $tap strip: no contact at x = [um $x] um"
            }
        }
    }
    note "both outer strips contacted at [count $sites site]"
}

# CELL LOADING

# Magic's reader takes a missing rect number from the next line and drops a
# rect with swapped corners, both without a message, so the file is scanned
# before it is loaded. Split (tri) tiles are refused, since the feedback
# areas read back below are whole rectangles.
proc hardening::scan_file {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[lindex $lines 0] ne "magic"} {
        return "line 1 is not \"magic\""
    }
    if {[lindex $lines end] ne "<< end >>"} {
        return "the file does not end with \"<< end >>\""
    }
    set number 0
    foreach line $lines {
        incr number
        set words [split $line]
        switch -- [lindex $words 0] {
            rect {
                set corners [lrange $words 1 end]
                set numbers [lmap word $corners {string is entier -strict $word}]
                if {[llength $corners] != 4 || 0 in $numbers} {
                    return "line $number: bad rect \"$line\""
                }
                lassign $corners x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    return "line $number: rect with swapped or equal corners \"$line\""
                }
            }
            tri {
                return "line $number: split tile \"$line\", only Manhattan layout is checked"
            }
            magic - tech - magscale - timestamp - << - rlabel - flabel - label -
            port - string - use - array - transform - box - parameters {}
            default {
                return "line $number: unknown line \"$line\""
            }
        }
    }
    return ""
}

# Returns an empty string once the cell is read, else the reason. A missing
# file must be caught here, because load makes a new empty cell for it.
proc hardening::read_cell {mag_dir cell} {
    set path [file join $mag_dir $cell.mag]
    if {![file isfile $path]} {
        return "$path: no such file"
    }
    if {![file readable $path]} {
        return "$path: not readable"
    }
    set problem [scan_file $path]
    if {$problem ne ""} {
        return "$path: $problem"
    }
    set said [quietly {load [file join $mag_dir $cell]}]
    set read 0
    set messages {}
    foreach line [split [string trim $said] \n] {
        if {[regexp {^Cell (\S+) read from path } $line -> name]} {
            set read [expr {$read || $name eq $cell}]
        } else {
            lappend messages [string trim $line]
        }
    }
    if {[llength $messages]} {
        return "$path: [join $messages { }]"
    }
    if {!$read} {
        return "$path: Magic did not report reading the cell"
    }
    if {[llength [cellname list children $cell]]} {
        return "$path: the cell has subcells, and only flat cells are checked"
    }
    return ""
}

proc hardening::check_cell {mag_dir cell} {
    variable rules
    variable per_um
    variable failures
    variable notes

    set problem [read_cell $mag_dir $cell]
    if {$problem ne ""} {
        puts "LOAD $cell $problem"
        return 2
    }
    set per_um [internal_scale]

    set failed 0
    set notes {}
    foreach {rule command} $rules {
        set failures {}
        $command $cell
        foreach place $failures {
            puts "$rule $cell $place"
            set failed 1
        }
    }
    if {!$failed} {
        puts "PASS $cell [join [dict keys $rules] {, }]: [join $notes {, }]"
    }
    return $failed
}

# MAIN

proc hardening::main {} {
    global env
    if {![info exists env(CELLS)] || [llength $env(CELLS)] == 0} {
        puts "ERROR CELLS is empty, no cell to check"
        return 2
    }
    if {![info exists env(MAG_DIR)] || $env(MAG_DIR) eq ""} {
        puts "ERROR MAG_DIR is not set"
        return 2
    }
    set status 0
    set bad 0
    set cells {}
    foreach cell $env(CELLS) {
        if {$cell ni $cells} {
            lappend cells $cell
        }
    }
    foreach cell $cells {
        if {[catch {check_cell $env(MAG_DIR) $cell} result]} {
            puts "ERROR $cell [lindex [split $result \n] 0]"
            set result 2
        }
        if {$result} {
            incr bad
        }
        set status [expr {max($status, $result)}]
    }
    puts "hardening: [count [llength $cells] cell] checked, $bad failed"
    return $status
}

# Tests source this file with hardening_procs_only set, to reach the procs.
# Any error must end Magic with a non-zero status, because an uncaught
# error in a command-line script leaves Magic to exit with 0.
if {![info exists ::hardening_procs_only]} {
    if {[catch {hardening::main} status]} {
        puts "ERROR $status"
        exit 2
    }
    exit $status
}
