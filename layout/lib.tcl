# Shared procs for the epochsync row template. Coordinates are in microns;
# the kit's magicrc sets "units microns".

namespace eval ep {
    # ROW TEMPLATE
    variable site 0.48
    variable height 5.04
    variable rail 0.48           ;# Metal1 rail width, centred on the cell edge
    variable side 0.25           ;# side segment width, centred on the cell edge
    variable outer_ptap {-0.18 0.18}
    variable inner_ptap {1.75 2.05}
    variable inner_ntap {2.53 2.83}
    variable outer_ntap {4.86 5.22}
    variable nwell_bottom 2.29
    variable nwell_over 0.24      ;# NW.e, NWell around ntap

    # DEVICE RULES
    variable gate_length 0.13
    variable cut 0.16
    variable cut_space 0.18
    variable endcap 0.18
    variable pad 0.30            ;# poly pad around a gate contact
    variable pad_gap 0.07         ;# pad to diffusion
    variable metal_over_cut 0.05
    variable pin_width 0.22       ;# room for a Via1 with its enclosure

    variable out_dir build/mag
    variable cell ""
    variable width 0
}

proc ep::fmt {value} {
    return [format %.3f $value]
}

proc ep::rect {layer x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc ep::erase_rect {layer x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    erase $layer
}

# One contact cut, centred
proc ep::cut {type xc yc} {
    variable cut
    set h [expr {$cut / 2.0}]
    rect $type [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}

# Cut centres in a column from y1 to y2 (cut edges), as many as fit, centred
proc ep::cut_centres {y1 y2} {
    variable cut
    variable cut_space
    set pitch [expr {$cut + $cut_space}]
    set count [expr {int(floor(($y2 - $y1 + $cut_space) / $pitch + 1e-6))}]
    if {$count < 1} {
        error "no room for a contact between $y1 and $y2"
    }
    set used [expr {$count * $cut + ($count - 1) * $cut_space}]
    set slack [expr {floor(($y2 - $y1 - $used) / 2.0 / 0.005 + 1e-6) * 0.005}]
    set first [expr {$y1 + $slack + $cut / 2.0}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {$first + $i * $pitch}]
    }
    return $centres
}

# A column of diffusion contacts with its Metal1; returns the metal's y range
proc ep::contact_column {type xc y1 y2} {
    variable cut
    variable metal_over_cut
    set centres [cut_centres $y1 $y2]
    foreach yc $centres {
        cut $type $xc $yc
    }
    set h [expr {$cut / 2.0}]
    set bottom [expr {[lindex $centres 0] - $h - $metal_over_cut}]
    set top [expr {[lindex $centres end] + $h + $metal_over_cut}]
    rect m1 [expr {$xc - $h}] $bottom [expr {$xc + $h}] $top
    return [list $bottom $top]
}

# FRAME: rails, rings, NWell and abutment box

proc ep::begin {name sites {class CORE}} {
    variable site
    variable height
    variable cell
    variable width
    set cell $name
    set width [expr {$sites * $site}]
    load $name -silent
    box 0 0 0 0
    select top cell
    erase *
    box 0 0 [fmt $width] [fmt $height]
    property FIXED_BBOX [box values]
    property LEFclass $class
    property LEFsite ep_site
    property LEFsymmetry "X Y"
    frame
}

proc ep::frame {} {
    variable width
    variable height
    variable rail
    variable side
    variable site
    variable outer_ptap
    variable inner_ptap
    variable inner_ntap
    variable outer_ntap
    variable nwell_bottom
    variable nwell_over

    set s [expr {$side / 2.0}]
    set r [expr {$rail / 2.0}]

    # NWELL
    rect nwell [expr {-$s - $nwell_over}] $nwell_bottom \
        [expr {$width + $s + $nwell_over}] [expr {[lindex $outer_ntap 1] + $nwell_over}]

    # RINGS
    foreach {type strips} [list ptap [list $outer_ptap $inner_ptap] ntap [list $inner_ntap $outer_ntap]] {
        foreach strip $strips {
            rect $type -$s [lindex $strip 0] [expr {$width + $s}] [lindex $strip 1]
        }
        set low [lindex $strips 0 0]
        set high [lindex $strips 1 1]
        rect $type -$s $low $s $high
        rect $type [expr {$width - $s}] $low [expr {$width + $s}] $high
    }

    # RAILS AND OUTER CONTACTS
    rect m1 0 -$r $width $r
    rect m1 0 [expr {$height - $r}] $width [expr {$height + $r}]
    for {set x [expr {$site / 2.0}]} {$x < $width} {set x [expr {$x + $site}]} {
        cut ptapc $x 0
        cut ntapc $x $height
    }
    label_port VSS 0 -$r $width $r ground
    label_port VDD 0 [expr {$height - $r}] $width [expr {$height + $r}] power
}

# Inner strip contact joined to its rail by a Metal1 strap centred on x
proc ep::inner_tie {ring x} {
    variable pin_width
    variable inner_ptap
    variable inner_ntap
    variable height
    variable rail
    set h [expr {$pin_width / 2.0}]
    inner_contact $ring $x
    if {$ring eq "ptap"} {
        rect m1 [expr {$x - $h}] 0 [expr {$x + $h}] [lindex $inner_ptap 1]
    } else {
        rect m1 [expr {$x - $h}] [lindex $inner_ntap 0] [expr {$x + $h}] $height
    }
}

# DEVICES

# Gate at centre x over diffusion y1..y2, from the end cap on the outer
# side to an in-line contact pad on the side facing the middle of the cell
# (above n fingers, below p fingers). Returns the pad contact centre.
proc ep::gate {kind xc y1 y2} {
    variable gate_length
    variable endcap
    variable pad
    variable pad_gap
    set g [expr {$gate_length / 2.0}]
    set p [expr {$pad / 2.0}]
    if {$kind eq "n"} {
        set pad_low [expr {$y2 + $pad_gap}]
        set pad_high [expr {$pad_low + $pad}]
        rect poly [expr {$xc - $g}] [expr {$y1 - $endcap}] [expr {$xc + $g}] $pad_high
    } else {
        set pad_high [expr {$y1 - $pad_gap}]
        set pad_low [expr {$pad_high - $pad}]
        rect poly [expr {$xc - $g}] $pad_low [expr {$xc + $g}] [expr {$y2 + $endcap}]
    }
    rect poly [expr {$xc - $p}] $pad_low [expr {$xc + $p}] $pad_high
    set yc [expr {($pad_low + $pad_high) / 2.0}]
    cut pc $xc $yc
    return [list $xc $yc]
}

# PINS

proc ep::label_port {name x1 y1 x2 y2 {use signal}} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name c m1
    port make
    switch $use {
        power { port use power; port class inout }
        ground { port use ground; port class inout }
        input { port use signal; port class input }
        output { port use signal; port class output }
        default { port use signal }
    }
}

# Vertical Metal1 pin bar centred on a site track
proc ep::pin {name track y1 y2 direction} {
    variable site
    variable pin_width
    set xc [expr {$site / 2.0 + $track * $site}]
    set h [expr {$pin_width / 2.0}]
    rect m1 [expr {$xc - $h}] $y1 [expr {$xc + $h}] $y2
    label_port $name [expr {$xc - $h}] $y1 [expr {$xc + $h}] $y2 $direction
    return $xc
}

# Ports are numbered in the schematic's order
proc ep::finish {ports} {
    variable cell
    variable out_dir
    set index 1
    foreach name $ports {
        port $name index $index
        incr index
    }
    select top cell
    file mkdir $out_dir
    save [file join $out_dir $cell]
}

# STRIPS AND WIRING, for cells with more than one device on a strip

# A row of devices on one diffusion strip from y1 to y2, the first contact centred
# on x0. Items are {c NAME ?DX? ?CUTS?} for a contact column and {g NAME ?DX?} for a
# gate. DX is the distance from the previous item's centre: by default 0.255 between
# a gate and a contact, and 0.48 between two gates, which leaves an uncontacted
# diffusion between them. CUTS is the y range {low high} of a contact's cuts when
# they do not fill the finger. Gates get an end cap at both ends; pads and bus
# extensions are drawn apart. Returns NAME -> x, and NAME.metal -> the y range of
# a contact's Metal1.
proc ep::strip {type y1 y2 x0 items} {
    variable cut
    variable gate_length
    variable endcap
    set contact_type [dict get {ndiff ndc pdiff pdc} $type]
    set places [dict create]
    set x $x0
    set previous ""
    foreach item $items {
        lassign $item kind name dx cuts
        if {$previous eq ""} {
            if {$kind ne "c"} {
                error "a strip must start with a contact"
            }
            set dx 0
        } elseif {$dx eq ""} {
            set dx [expr {$kind eq "g" && $previous eq "g" ? 0.48 : 0.255}]
        }
        if {$kind eq "c" && $previous eq "c"} {
            error "contact $name must follow a gate"
        }
        if {[dict exists $places $name]} {
            error "strip item $name is named twice"
        }
        set x [expr {$x + $dx}]
        dict set places $name $x
        switch -- $kind {
            c {
                if {$cuts eq ""} {
                    set cuts [list [expr {$y1 + 0.07}] [expr {$y2 - 0.07}]]
                }
                dict set places $name.metal [contact_column $contact_type $x {*}$cuts]
            }
            g {
                set g [expr {$gate_length / 2.0}]
                rect poly [expr {$x - $g}] [expr {$y1 - $endcap}] [expr {$x + $g}] [expr {$y2 + $endcap}]
            }
            default {
                error "unknown strip item '$item'"
            }
        }
        set previous $kind
    }
    if {$previous ne "c"} {
        error "a strip must end with a contact"
    }
    set h [expr {$cut / 2.0 + 0.07}]
    rect $type [expr {$x0 - $h}] $y1 [expr {$x + $h}] $y2
    return $places
}

# Poly pad of a gate at x, above an n finger that ends at y or below a p finger that
# starts at y, with its contact unless told otherwise. Returns the pad's centre.
proc ep::pad {kind x y {contact 1}} {
    variable pad
    variable pad_gap
    variable gate_length
    set g [expr {$gate_length / 2.0}]
    if {$kind eq "n"} {
        set low [expr {$y + $pad_gap}]
        set high [expr {$low + $pad}]
        rect poly [expr {$x - $g}] $y [expr {$x + $g}] $low
    } else {
        set high [expr {$y - $pad_gap}]
        set low [expr {$high - $pad}]
        rect poly [expr {$x - $g}] $high [expr {$x + $g}] $y
    }
    set yc [expr {($low + $high) / 2.0}]
    if {$contact} {
        poly_contact $x $yc
    } else {
        set p [expr {$pad / 2.0}]
        rect poly [expr {$x - $p}] $low [expr {$x + $p}] $high
    }
    return $yc
}

# Poly contact with its pad and a Metal1 tab that covers the cut by 0.05 above and
# below, or left and right when the tab is horizontal (h)
proc ep::poly_contact {x y {tab v}} {
    variable pad
    variable cut
    variable metal_over_cut
    set p [expr {$pad / 2.0}]
    rect poly [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    cut pc $x $y
    set h [expr {$cut / 2.0}]
    set o [expr {$h + $metal_over_cut}]
    if {$tab eq "h"} {
        rect m1 [expr {$x - $o}] [expr {$y - $h}] [expr {$x + $o}] [expr {$y + $h}]
    } else {
        rect m1 [expr {$x - $h}] [expr {$y - $o}] [expr {$x + $h}] [expr {$y + $o}]
    }
}

# Contact on an inner ring strip, with its Metal1 tab
proc ep::inner_contact {ring x} {
    variable inner_ptap
    variable inner_ntap
    variable cut
    variable metal_over_cut
    set strip [expr {$ring eq "ptap" ? $inner_ptap : $inner_ntap}]
    set y [expr {([lindex $strip 0] + [lindex $strip 1]) / 2.0}]
    cut ${ring}c $x $y
    set h [expr {$cut / 2.0}]
    rect m1 [expr {$x - $h}] [expr {$y - $h - $metal_over_cut}] [expr {$x + $h}] [expr {$y + $h + $metal_over_cut}]
    return $y
}

# Poly strip from x1 to x2 centred on yc
proc ep::bridge {x1 x2 yc {width 0.30}} {
    set h [expr {$width / 2.0}]
    rect poly $x1 [expr {$yc - $h}] $x2 [expr {$yc + $h}]
}

# Metal1 path through a list of points, 0.16 wide unless told otherwise
proc ep::wire {points {width 0.16}} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        rect m1 [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# Supply contact of a strip at x: VSS down to the rail or up to the inner ptap, VDD up
# to the rail or down to the inner ntap. A contact goes the way its Metal1 tracks leave free.
proc ep::vss_down {x} {
    wire [list $x 0 $x 1.1]
}

proc ep::vss_up {x} {
    wire [list $x 1.1 $x [inner_contact ptap $x]]
}

proc ep::vdd_up {x} {
    variable height
    wire [list $x 3.5 $x $height]
}

proc ep::vdd_down {x} {
    wire [list $x [inner_contact ntap $x] $x 3.5]
}

# x of the first pin track at or after x
proc ep::track_at {x} {
    variable site
    return [expr {$site / 2.0 + $site * ceil(($x - $site / 2.0) / $site - 1e-6)}]
}

# Label on Metal1 that is not a port, so benches and checks can find a node
proc ep::node_label {name x y} {
    box [fmt [expr {$x - 0.01}]] [fmt [expr {$y - 0.01}]] [fmt [expr {$x + 0.01}]] [fmt [expr {$y + 0.01}]]
    label $name c m1
}

# Poly stub from a bus at y_bus to a contact at y_contact, in a gap between strips, with
# Metal1 from the contact to y
proc ep::stub {x y_bus y_contact y} {
    set low [expr {min($y_bus, $y_contact) - 0.08}]
    set high [expr {max($y_bus, $y_contact) + 0.08}]
    rect poly [expr {$x - 0.08}] $low [expr {$x + 0.08}] $high
    poly_contact $x $y_contact h
    wire [list $x $y_contact $x $y]
}
