namespace eval hardening {
    # ROW TEMPLATE, in microns
    variable site 0.48
    variable first_site 0.24
    variable outer_strip {ptap 0 ntap 5.04}    ;# centre line of the outer contacts
    variable ring_devices {ptap {nmos hvnmos} ntap {pmos hvpmos}}
    variable row_height 5.04
    variable end_cap ep_tap                    ;# one site wide

    # STORAGE NODES
    variable node_spacing 1.0                  ;# HR.3 limit, edge to edge
    variable diffusion_types alldiffnonfet    ;# the kit's alias, diffusion and its contacts
    variable gate_types allfets
    variable metal1_types {
        metal1 pc ndc pdc nsc psc ndic pdic sdic nec ntapc ptapc varc
        hvndc hvpdc hvnsc hvpsc hvntapc hvptapc hvnec via1
    }

    # RULES, run in this order on every cell
    variable rules {
        HR.1 rule_rings
        HR.2 rule_outer_contacts
        HR.3 rule_node_spacing
        HR.4 rule_node_labels
    }

    variable here [file dirname [file normalize [info script]]]
    variable table {}           ;# cell table, read by read_table
    variable per_um 0           ;# Magic internal units per micron
    variable failures {}
    variable notes {}
    variable spacings {}        ;# rows of the spacing report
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

# The cell's bounding box grown by one unit, to put every tile under the box
proc hardening::cell_box {} {
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    return [list [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]]
}

# The selection is copied to feedback, one area per tile, and each area is
# read back through the box. Contacts are seen once on each plane they
# occupy, hence the de-duplication.
proc hardening::selected_rects {} {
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

# Every tile of the given types in the loaded cell, in internal units
proc hardening::rects {types} {
    box values {*}[cell_box]
    feedback clear
    select area [join $types ,]
    return [selected_rects]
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

# SPACING

# Squared distance between the nearest points of two rectangles, diagonal
# included, so that the limit is compared in whole internal units
proc hardening::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {$dx * $dx + $dy * $dy}]
}

proc hardening::piece_gap {a b} {
    set least ""
    foreach first $a {
        foreach second $b {
            set squared [gap $first $second]
            if {$least eq "" || $squared < $least} {
                set least $squared
            }
        }
    }
    return $least
}

# The closest two pieces, one from each list, as {squared distance, first
# piece, second piece}. Of equal distances the earlier pair is kept.
proc hardening::nearest {first second} {
    set best {}
    foreach a $first {
        foreach b $second {
            set squared [piece_gap $a $b]
            if {![llength $best] || $squared < [lindex $best 0]} {
                set best [list $squared $a $b]
            }
        }
    }
    return $best
}

# Connected pieces ordered by the lower left corner of their bounding box,
# x first, so that ties are settled the same way on every run
proc hardening::ordered_pieces {rects} {
    set keyed [lmap part [pieces $rects] {list [bbox $part] $part}]
    set keyed [lsort -integer -index {0 1} $keyed]
    set keyed [lsort -integer -index {0 0} $keyed]
    return [lmap item $keyed {lindex $item 1}]
}

# Rounded down to the nanometre, so that a spacing under the limit never
# prints as the limit itself
proc hardening::distance_um {squared} {
    variable per_um
    return [format %.3f [expr {floor(1000.0 * sqrt($squared) / $per_um) / 1000.0}]]
}

# LABELS AND NETS

# Every label of the cell as {text layer rect}. Magic answers setlabel with
# each selected label twice, hence the de-duplication, and gives a label's
# layer only through what, so each label is selected again on its own.
proc hardening::labels {} {
    box values {*}[cell_box]
    select area labels
    if {![llength [lindex [what -list] 1]]} {
        select clear
        return {}
    }
    set places {}
    foreach text [setlabel text] rect [setlabel box] {
        lappend places [list $text $rect]
    }
    select clear

    set found {}
    foreach place [lsort -unique $places] {
        lassign $place text rect
        lassign $rect x1 y1 x2 y2
        box values [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]
        select area labels
        set layers {}
        foreach label [lindex [what -list] 1] {
            if {[lindex $label 0] eq $text} {
                lappend layers [lindex $label 1]
            }
        }
        select clear
        if {![llength $layers]} {
            error "label $text at [span $rect] is not found again under its own box"
        }
        foreach layer [lsort -unique $layers] {
            lappend found [list $text $layer $rect]
        }
    }
    return $found
}

# A point of the first Metal1 tile under the label. The point is kept inside
# the tile, because Magic gives a point on a tile's top or right edge to the
# tile beyond. A label with no width or height may sit on the tile's edge,
# any other must overlap the tile.
proc hardening::start_point {label tiles} {
    lassign $label lx1 ly1 lx2 ly2
    foreach tile $tiles {
        lassign $tile tx1 ty1 tx2 ty2
        set x1 [expr {max($lx1, $tx1)}]
        set x2 [expr {min($lx2, $tx2)}]
        set y1 [expr {max($ly1, $ty1)}]
        set y2 [expr {min($ly2, $ty2)}]
        if {$x2 < $x1 || $y2 < $y1} continue
        if {($lx2 > $lx1 && $x2 == $x1) || ($ly2 > $ly1 && $y2 == $y1)} continue
        return [list [expr {min($x1, $tx2 - 1)}] [expr {min($y1, $ty2 - 1)}]]
    }
    return {}
}

# HR.4 problems of one node's labels, and the start points of its net
proc hardening::node_labels {node labels metal1} {
    set own [lsearch -all -inline -exact -index 0 $labels $node]
    if {![llength $own]} {
        return [list {{no label in the cell}} {}]
    }
    set problems {}
    set starts {}
    foreach label $own {
        lassign $label text layer rect
        if {$layer ne "metal1"} {
            lappend problems "label at [span $rect] is on $layer, not Metal1"
            continue
        }
        set start [start_point $rect $metal1]
        if {![llength $start]} {
            lappend problems "label at [span $rect] lies on no Metal1 shape"
            continue
        }
        lappend starts $start
    }
    return [list $problems $starts]
}

# Diffusion tiles of the net through a point of Metal1, and the names of the
# labels on that net. Every other type is deselected. Taking the Metal1 off
# a contact leaves its diffusion selected, so contacts count as diffusion of
# the net. A transistor is poly over diffusion in the kit's compose rules and
# would leave its channel as diffusion, so transistors are deselected first.
# A second pass must change nothing, which shows that only diffusion is left.
proc hardening::net_at {point} {
    variable metal1_types
    variable diffusion_types
    variable gate_types
    set whole [cell_box]
    lassign $point x y
    box values $x $y $x $y
    quietly {select net [join $metal1_types ,]}
    lassign [what -list] types labels
    if {![llength $types]} {
        select clear
        error "no net at x = [um $x], y = [um $y] um, under a label on Metal1"
    }
    set names [lsort -unique [lmap label $labels {lindex $label 0}]]
    box values {*}$whole
    select less area $gate_types
    select less area *,-$diffusion_types
    set left [lsort [lindex [what -list] 0]]
    select less area *,-$diffusion_types
    if {[lsort [lindex [what -list] 0]] ne $left} {
        select clear
        error "the net at x = [um $x], y = [um $y] um keeps types other than diffusion"
    }
    feedback clear
    return [list [selected_rects] $names]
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

# CELL TABLE

# The table is sourced in an interpreter of its own, so that nothing in it
# can replace a Magic command
proc hardening::read_table {path} {
    variable table
    if {![file isfile $path]} {
        error "cell table $path: no such file"
    }
    set reader [interp create]
    set failed [catch {
        $reader eval [list source $path]
        $reader eval {set ::cells::table}
    } result]
    interp delete $reader
    if {$failed} {
        error "cell table $path: $result"
    }
    if {[catch {dict size $result}]} {
        error "cell table $path: cells::table is not a dict"
    }
    set table $result
}

# Latch pairs and filter nodes of a cell, as {problem latches filters}. No
# latches key means no latch.
proc hardening::storage {cell} {
    variable table
    if {![dict exists $table $cell]} {
        return [list "not in the cell table, so its storage nodes are unknown" {} {}]
    }
    set entry [dict get $table $cell]
    if {[catch {dict size $entry}]} {
        return [list "cell table entry is not a dict" {} {}]
    }
    set filters {}
    if {[dict exists $entry filters]} {
        set filters [dict get $entry filters]
        if {![string is list $filters] || "" in $filters} {
            return [list "filters {$filters} in the cell table is not a list of node names" {} {}]
        }
    }
    if {![dict exists $entry latches]} {
        if {[llength $filters]} {
            return [list "the cell table gives filter nodes but no latches" {} {}]
        }
        return [list "" {} {}]
    }
    set latches [dict get $entry latches]
    set pairs [expr {[string is list $latches] && [llength $latches] > 0}]
    if {$pairs} {
        foreach pair $latches {
            if {![string is list $pair] || [llength $pair] != 2 || "" in $pair
                    || [lindex $pair 0] eq [lindex $pair 1]} {
                set pairs 0
            }
        }
    }
    if {!$pairs} {
        return [list "latches {$latches} in the cell table is not a list of node pairs" {} {}]
    }
    return [list "" $latches $filters]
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

# HR.3 STORAGE NODE SPACING

proc hardening::spacing_row {cell pair spacing verdict} {
    variable spacings
    variable node_spacing
    lappend spacings [list $cell $pair $spacing [format %.3f $node_spacing] $verdict]
}

proc hardening::rule_node_spacing {cell} {
    variable per_um
    variable node_spacing
    variable metal1_types
    lassign [storage $cell] problem latches
    if {$problem ne ""} {
        fail $problem
        return
    }
    if {![llength $latches]} {
        note "no latch, so HR.3 and HR.4 do not apply"
        return
    }
    set labels [labels]
    set metal1 [rects $metal1_types]
    set limit [expr {round($node_spacing * $per_um)}]
    set limit_um [format %.3f $node_spacing]

    foreach pair $latches {
        lassign $pair first second
        set name "$first/$second"

        # NETS FROM THE LABELS
        set unlabelled {}
        set nets [dict create]
        foreach node $pair {
            lassign [node_labels $node $labels $metal1] problems starts
            if {[llength $problems]} {
                lappend unlabelled $node
                continue
            }
            set tiles {}
            set names {}
            foreach start $starts {
                lassign [net_at $start] found on_net
                lappend tiles {*}$found
                lappend names {*}$on_net
            }
            dict set nets $node [list [ordered_pieces [lsort -unique $tiles]] [lsort -unique $names]]
        }
        if {[llength $unlabelled] == 1} {
            fail "latch $name: not measured, because node $unlabelled fails HR.4"
        } elseif {[llength $unlabelled]} {
            fail "latch $name: not measured, because nodes $first and $second fail HR.4"
        }
        if {[llength $unlabelled]} {
            spacing_row $cell $name - fail
            continue
        }
        lassign [dict get $nets $first] first_pieces first_names
        lassign [dict get $nets $second] second_pieces
        if {$second in $first_names} {
            fail "latch $name: $first and $second are one net"
            spacing_row $cell $name - fail
            continue
        }
        set bare 0
        foreach node $pair {
            if {![llength [lindex [dict get $nets $node] 0]]} {
                fail "latch $name: node $node has no diffusion"
                set bare 1
            }
        }
        if {$bare} {
            spacing_row $cell $name - fail
            continue
        }

        # LEAST SPACING
        lassign [nearest $first_pieces $second_pieces] squared near far
        set spacing [distance_um $squared]
        if {$squared < $limit * $limit} {
            fail "latch $name: $first diffusion at [span [bbox $near]] lies $spacing um\
                from $second diffusion at [span [bbox $far]], under the $limit_um um limit"
            spacing_row $cell $name $spacing fail
        } else {
            note "latch $name $spacing um apart"
            spacing_row $cell $name $spacing pass
        }
    }
}

# HR.4 STORAGE AND FILTER NODE LABELS

proc hardening::rule_node_labels {cell} {
    variable metal1_types
    lassign [storage $cell] problem latches filters
    if {$problem ne ""} {
        fail $problem
        return
    }
    if {![llength $latches]} {
        return
    }
    set storage_nodes {}
    foreach node [concat {*}$latches] {
        if {$node ni $storage_nodes} {
            lappend storage_nodes $node
        }
    }
    set labels [labels]
    set metal1 [rects $metal1_types]
    foreach {kind nodes} [list storage $storage_nodes filter $filters] {
        foreach node $nodes {
            foreach problem [lindex [node_labels $node $labels $metal1] 0] {
                fail "$kind node $node: $problem"
            }
        }
    }
    set counted [count [llength $storage_nodes] "storage node"]
    if {[llength $filters]} {
        append counted " and [count [llength $filters] {filter node}]"
    }
    note "$counted labelled on Metal1"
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
        foreach pair [lindex [storage $cell] 1] {
            spacing_row $cell [join $pair /] - fail
        }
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

# HR.5 RING CONTINUITY IN THE ROUTED BLOCK

# Rows and placed components of a DEF, in microns. OpenROAD writes each
# component on one line; any other form is refused rather than guessed.
proc hardening::read_def {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*UNITS DISTANCE MICRONS (\d+) ;\s*$} $text -> units] || $units == 0} {
        error "$path: no UNITS DISTANCE MICRONS line"
    }
    set rows {}
    set components {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string match "ROW *" $line]} {
            if {![regexp {^ROW (\S+) \S+ (-?\d+) (-?\d+) (N|FS) DO (\d+) BY 1 STEP (\d+) 0 ;$} $line \
                    -> name x y orient sites step]} {
                error "$path line $number: unread row \"$line\""
            }
            lappend rows [dict create name $name x [expr {double($x) / $units}] \
                y [expr {double($y) / $units}] orient $orient \
                width [expr {double($sites) * $step / $units}]]
        } elseif {[regexp {^COMPONENTS \d+ ;$} $line]} {
            set inside 1
        } elseif {$line eq "END COMPONENTS"} {
            set inside 0
        } elseif {$inside} {
            if {![regexp {^- (\S+) (\S+) .*\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+) ;$} $line \
                    -> name master x y orient]} {
                error "$path line $number: unread component \"$line\""
            }
            lappend components [dict create name $name master $master \
                x [expr {double($x) / $units}] y [expr {double($y) / $units}]]
        }
    }
    if {$inside} {
        error "$path: COMPONENTS has no END"
    }
    if {![llength $rows]} {
        error "$path: no ROW"
    }
    if {![llength $components]} {
        error "$path: no placed component"
    }
    return [dict create rows $rows components $components]
}

# Parts of from..to that no interval covers, as {a b} pairs. Intervals may
# come in any order, overlap or touch.
proc hardening::uncovered {intervals from to} {
    set gaps {}
    set reach $from
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval a b
        if {$reach >= $to} {
            break
        }
        if {$a > $reach} {
            lappend gaps [list $reach [expr {min($a, $to)}]]
        }
        set reach [expr {max($reach, $b)}]
    }
    if {$reach < $to} {
        lappend gaps [list $reach $to]
    }
    return $gaps
}

# The end caps of a row, left and right, or the problem found
proc hardening::row_ends {row components} {
    variable end_cap
    set members {}
    foreach component $components {
        if {abs([dict get $component y] - [dict get $row y]) < 1e-6} {
            lappend members $component
        }
    }
    if {![llength $members]} {
        return [list "no cell in the row" {} {}]
    }
    set members [lsort -real -command {apply {{a b} {
        expr {[dict get $a x] < [dict get $b x] ? -1 : [dict get $a x] > [dict get $b x]}
    }}} $members]
    set first [lindex $members 0]
    set last [lindex $members end]
    set problems {}
    foreach {side member} [list left $first right $last] {
        if {[dict get $member master] ne $end_cap} {
            lappend problems "$side end is [dict get $member name] ([dict get $member master]), not $end_cap"
        }
    }
    return [list [join $problems {; }] $first $last]
}

proc hardening::rule_block_rings {block def} {
    variable per_um
    variable site
    variable row_height
    set strips 0
    foreach row [dict get $def rows] {
        set name [dict get $row name]
        lassign [row_ends $row [dict get $def components]] problem first last
        if {$problem ne ""} {
            fail "row $name: $problem"
            continue
        }
        set from [expr {round([dict get $first x] * $per_um)}]
        set to [expr {round(([dict get $last x] + $site) * $per_um)}]

        # An unflipped row has VSS and its ptap strip at the bottom
        set bottom [expr {[dict get $row orient] eq "N" ? "ptap" : "ntap"}]
        set top [expr {$bottom eq "ptap" ? "ntap" : "ptap"}]
        foreach {tap y_um} [list $bottom [dict get $row y] $top [expr {[dict get $row y] + $row_height}]] {
            set y [expr {round($y_um * $per_um)}]
            box values [expr {$from - 1}] [expr {$y - 1}] [expr {$to + 1}] [expr {$y + 1}]
            feedback clear
            select area $tap,${tap}c
            set intervals [lmap rect [selected_rects] {list [lindex $rect 0] [lindex $rect 2]}]
            set gaps [uncovered $intervals $from $to]
            foreach gap $gaps {
                lassign $gap a b
                fail "row $name: outer $tap strip at y = [um $y] um broken at x = [um $a]..[um $b] um"
            }
            incr strips
        }
    }
    note "[count $strips {outer strip}] of [count [llength [dict get $def rows]] row] checked from end cap to end cap"
}

# HR.5 on a routed block: BLOCK_MAG is the block as Magic saved it from the
# DEF, BLOCK_DEF the DEF for its rows, MAG_DIR the cell layouts
proc hardening::check_block {} {
    global env
    variable per_um
    variable failures
    variable notes
    foreach variable {BLOCK_MAG BLOCK_DEF MAG_DIR} {
        if {![info exists env($variable)] || $env($variable) eq ""} {
            puts "ERROR $variable is not set"
            return 2
        }
    }
    set path $env(BLOCK_MAG)
    set block [file rootname [file tail $path]]
    if {![file isfile $path]} {
        puts "LOAD $block $path: no such file"
        return 2
    }
    if {[catch {read_def $env(BLOCK_DEF)} def]} {
        puts "LOAD $block $def"
        return 2
    }
    quietly {
        addpath $env(MAG_DIR)
        load [file rootname $path]
    }
    if {![llength [cellname list children $block]]} {
        puts "LOAD $block $path: the block has no cells"
        return 2
    }
    set per_um [internal_scale]
    quietly {
        flatten ${block}_flat
        load ${block}_flat
    }

    set failures {}
    set notes {}
    rule_block_rings $block $def
    foreach place $failures {
        puts "HR.5 $block $place"
    }
    if {[llength $failures]} {
        return 1
    }
    puts "PASS $block HR.5: [join $notes {, }]"
    return 0
}

# MAIN

proc hardening::main {} {
    global env
    variable here
    variable spacings

    # The old report goes first, so that a run which stops early leaves none
    set report ""
    if {[info exists env(SPACING_REPORT)]} {
        set report $env(SPACING_REPORT)
    }
    if {$report ne ""} {
        file delete $report
    }

    if {[info exists env(BLOCK_MAG)] || [info exists env(BLOCK_DEF)]} {
        return [check_block]
    }

    if {![info exists env(CELLS)] || [llength $env(CELLS)] == 0} {
        puts "ERROR CELLS is empty, no cell to check"
        return 2
    }
    if {![info exists env(MAG_DIR)] || $env(MAG_DIR) eq ""} {
        puts "ERROR MAG_DIR is not set"
        return 2
    }

    set table_path [file join [file dirname $here] char cells.tcl]
    if {[info exists env(CELL_TABLE)] && $env(CELL_TABLE) ne ""} {
        set table_path $env(CELL_TABLE)
    }
    if {[catch {read_table $table_path} message]} {
        puts "ERROR $message"
        return 2
    }

    set status 0
    set bad 0
    set cells {}
    set spacings {}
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

    if {$report ne ""} {
        set channel [open $report w]
        puts $channel [join {cell pair spacing_um limit_um verdict} \t]
        foreach row $spacings {
            puts $channel [join $row \t]
        }
        close $channel
        puts "hardening: spacing report $report written, [count [llength $spacings] {node pair}]"
    }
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
