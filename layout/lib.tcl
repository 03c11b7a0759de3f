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
    if {$ring eq "ptap"} {
        set yc [expr {([lindex $inner_ptap 0] + [lindex $inner_ptap 1]) / 2.0}]
        cut ptapc $x $yc
        rect m1 [expr {$x - $h}] 0 [expr {$x + $h}] [lindex $inner_ptap 1]
    } else {
        set yc [expr {([lindex $inner_ntap 0] + [lindex $inner_ntap 1]) / 2.0}]
        cut ntapc $x $yc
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
