# Writes the hardening test layouts into $CASE_DIR (default: beside this
# script). HR.1 and HR.2 cases are real cells from layout/ with one small
# edit, HR.3 and HR.4 cases are bare template frames with n diffusions.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
set out_dir [expr {[info exists env(CASE_DIR)] ? [file normalize $env(CASE_DIR)] : $here}]
set temp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $temp hardening-cases-[pid]]
set built [file join $work build mag]

# Each case is loaded afresh: save under a new name renames the cell in
# memory, so the next load of the base cell reads its file again
proc derive {case base edit} {
    global built out_dir
    load [file join $built $base] -silent
    uplevel #0 $edit
    select top cell
    save [file join $out_dir $case]
}

proc remove_cut {type strip x y} {
    set h 0.08
    ep::erase_rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    ep::rect $strip [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    ep::rect m1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]

    # Erasing the cut also takes its Metal1, which shrinks the rail label,
    # so the label is set back to the full rail
    set width [lindex [property FIXED_BBOX] 2]
    set y1 [expr {$y - 0.24}]
    set y2 [expr {$y + 0.24}]
    box values 0 $y1 $width $y2
    select area m1
    setlabel box 0 $y1 $width $y2
    select clear
}

proc move_cut {type strip x y dx dy} {
    remove_cut $type $strip $x $y
    ep::cut $type [expr {$x + $dx}] [expr {$y + $dy}]
}

proc write_case {case lines} {
    global out_dir
    set channel [open [file join $out_dir $case.mag] w]
    puts -nonewline $channel [join $lines \n][expr {[llength $lines] ? "\n" : ""}]
    close $channel
}

proc replace_line {lines old new} {
    set index [lsearch -exact $lines $old]
    if {$index < 0} {
        error "no line \"$old\" to replace"
    }
    return [lreplace $lines $index $index $new]
}

# A frame of the row template from layout/lib.tcl with the given shapes
proc frame_case {case sites shapes} {
    global out_dir
    ep::begin $case $sites
    uplevel #0 $shapes
    select top cell
    save [file join $out_dir $case]
}

# n diffusion with one centred contact; returns the contact's Metal1 pad
proc piece {x1 y1 x2 y2} {
    ep::rect ndiff $x1 $y1 $x2 $y2
    return [pad ndc [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc pad {type xc yc} {
    ep::cut $type $xc $yc
    set h [expr {$ep::cut / 2.0 + $ep::metal_over_cut}]
    set rect [list [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]]
    ep::rect m1 {*}$rect
    return $rect
}

proc node_label {name layer rect} {
    box {*}[lmap value $rect {ep::fmt $value}]
    label $name c $layer
}

# Metal1 from each pad up to a strap at y = 1.20..1.40 joining them all
proc strap {pads} {
    foreach pad $pads {
        lassign $pad x1 y1 x2 y2
        ep::rect m1 $x1 $y2 $x2 1.40
    }
    ep::rect m1 [lindex $pads 0 0] 1.20 [lindex $pads end 2] 1.40
}

# A at x = 1.00..1.30 um and B at the given x, both 0.30 um wide
proc latch_pair {b_x1 {labels {A B}}} {
    set a [piece 1.00 0.60 1.30 0.90]
    set b [piece $b_x1 0.60 [expr {$b_x1 + 0.30}] 0.90]
    if {"A" in $labels} {
        node_label A m1 $a
    }
    node_label B m1 $b
}

# An error in a command-line script would leave Magic to exit with 0
set failed [catch {
    file mkdir $work $out_dir

    # REAL CELLS
    # lib.tcl saves into build/mag under the working folder, so the cells
    # are built from a scratch folder and build/ is left alone
    set start [pwd]
    cd $work
    foreach base {ep_inv_x1 ep_tap} {
        source [file join $root layout $base.tcl]
    }
    cd $start

    # HR.1 CASES
    derive hr1_ptap_gap_5nm ep_inv_x1 {ep::erase_rect ptap 0.96 -0.18 0.965 0.18}
    derive hr1_ntap_side_gap_5nm ep_inv_x1 {ep::erase_rect ntap 1.795 3.50 2.045 3.505}
    derive hr1_ptap_corner ep_inv_x1 {
        ep::erase_rect ptap 0.90 -0.18 1.00 0.18
        ep::rect ptap 0.90 0.18 1.05 0.23
    }
    derive hr1_nmos_outside ep_inv_x1 {
        ep::rect ndiff 0.80 2.10 1.23 2.23
        ep::rect nmos 0.95 2.10 1.08 2.23
    }
    derive hr1_pmos_in_ptap_ring ep_inv_x1 {
        ep::rect pdiff 1.35 1.35 1.65 1.60
        ep::rect pmos 1.45 1.35 1.55 1.60
    }
    derive hr1_ptap_island ep_inv_x1 {ep::rect ptap 1.45 0.40 1.65 0.60}
    derive hr1_tap_split ep_tap {ep::erase_rect ptap -0.125 0.95 0.605 0.955}
    derive hr1_no_ntap ep_tap {ep::erase_rect ntap,ntapc -0.2 2.4 0.7 5.3}

    # HR.2 CASES
    derive hr2_no_ptapc ep_inv_x1 {remove_cut ptapc ptap 0.72 0}
    derive hr2_no_ntapc_last ep_inv_x1 {remove_cut ntapc ntap 1.68 5.04}
    derive hr2_ptapc_right_5nm ep_inv_x1 {move_cut ptapc ptap 1.20 0 0.005 0}
    derive hr2_ntapc_down_5nm ep_inv_x1 {move_cut ntapc ntap 0.24 5.04 0 -0.005}
    derive hr2_no_bbox ep_inv_x1 {property FIXED_BBOX ""}
    derive hr2_bbox_off_site ep_inv_x1 {property FIXED_BBOX "0 0 1.925 5.04"}
    derive hr2_bbox_wide ep_inv_x1 {property FIXED_BBOX "0 0 2.4 5.04"}
    derive hr2_bbox_shifted ep_inv_x1 {property FIXED_BBOX "0.48 0 2.4 5.04"}

    # HR.3 CASES
    frame_case hr3_gap_0p99 10 {latch_pair 2.29}
    frame_case hr3_gap_1p00 10 {latch_pair 2.30}
    frame_case hr3_diagonal_0p997 10 {
        node_label A m1 [piece 1.00 0.30 1.30 0.60]
        node_label B m1 [piece 2.005 1.305 2.305 1.605]
    }
    frame_case hr3_diagonal_1p004 10 {
        node_label A m1 [piece 1.00 0.30 1.30 0.60]
        node_label B m1 [piece 2.01 1.31 2.31 1.61]
    }

    # Each net is labelled on its farthest piece, and the nearest pieces are
    # found through the straps
    frame_case hr3_nearest_first 12 {
        set b [lmap x {0.30 1.00} {piece $x 0.60 [expr {$x + 0.30}] 0.90}]
        set a [lmap x {2.25 3.30 4.40} {piece $x 0.60 [expr {$x + 0.30}] 0.90}]
        strap $b
        strap $a
        node_label B m1 [lindex $b 0]
        node_label A m1 [lindex $a end]
    }
    frame_case hr3_nearest_last 12 {
        set a [lmap x {0.30 1.40 2.50} {piece $x 0.60 [expr {$x + 0.30}] 0.90}]
        set b [lmap x {3.75 4.70} {piece $x 0.60 [expr {$x + 0.30}] 0.90}]
        strap $a
        strap $b
        node_label A m1 [lindex $a 0]
        node_label B m1 [lindex $b end]
    }

    # Two latches, A/B at 0.95 um and SA/SB at 1.10 um, then the other way
    foreach {case lower upper} {hr3_pairs_least_first {A B} {SA SB} hr3_pairs_least_last {SA SB} {A B}} {
        frame_case $case 10 [list apply {{lower upper} {
            node_label [lindex $lower 0] m1 [piece 0.40 0.35 0.70 0.65]
            node_label [lindex $lower 1] m1 [piece 1.65 0.35 1.95 0.65]
            node_label [lindex $upper 0] m1 [piece 0.40 1.25 0.70 1.55]
            node_label [lindex $upper 1] m1 [piece 1.80 1.25 2.10 1.55]
        }} $lower $upper]
    }

    # A transistor with its gate and its left side on A. Its channel, 0.87 um
    # from B, is not diffusion, and beyond it the diffusion is another net,
    # 0.55 um from B.
    frame_case hr3_through_gate 10 {
        ep::rect ndiff 1.00 0.60 1.75 0.90
        ep::rect nmos 1.30 0.60 1.43 0.90
        ep::rect poly 1.30 0.42 1.43 0.60
        ep::rect poly 1.30 0.90 1.43 1.08
        ep::rect poly 1.215 1.08 1.515 1.38
        pad pc 1.365 1.23
        ep::rect m1 1.02 0.88 1.28 1.30
        node_label A m1 [pad ndc 1.15 0.75]
        node_label B m1 [piece 2.30 0.60 2.60 0.90]
    }

    # A's contact reaches 0.05 um past its diffusion, to 0.99 um from B
    frame_case hr3_contact_edge 10 {
        ep::rect ndiff 1.00 0.60 1.30 0.90
        node_label A m1 [pad ndc 1.27 0.75]
        node_label B m1 [piece 2.34 0.60 2.64 0.90]
    }

    frame_case hr3_no_diffusion 10 {
        ep::rect m1 1.00 0.60 1.30 0.90
        node_label A m1 {1.00 0.60 1.30 0.90}
        node_label B m1 [piece 2.30 0.60 2.60 0.90]
    }
    frame_case hr3_one_net 10 {
        set pads [list [piece 1.00 0.60 1.30 0.90] [piece 2.50 0.60 2.80 0.90]]
        strap $pads
        node_label A m1 [lindex $pads 0]
        node_label B m1 [lindex $pads 1]
    }
    frame_case hr3_not_in_table 10 {latch_pair 2.30}
    frame_case hr3_bad_latches 10 {latch_pair 2.30}

    # HR.4 CASES
    frame_case hr4_no_label 10 {latch_pair 2.30 B}
    frame_case hr4_label_metal2 10 {
        latch_pair 2.30 B
        ep::cut via1 1.15 0.75
        ep::rect m2 1.05 0.65 1.25 0.85
        node_label A m2 {1.05 0.65 1.25 0.85}
    }
    frame_case hr4_label_off_metal 10 {
        latch_pair 2.30 B
        node_label A m1 {1.00 1.20 1.30 1.40}
    }
    frame_case hr4_filters 10 {
        latch_pair 2.30
        foreach {name x} {FA 1.00 FB 2.30} {
            ep::rect m1 $x 1.30 [expr {$x + 0.30}] 1.50
            node_label $name m1 [list $x 1.30 [expr {$x + 0.30}] 1.50]
        }
    }
    frame_case hr4_filter_unlabelled 10 {
        latch_pair 2.30
        foreach {name x} {FA 1.00 FB 2.30} {
            ep::rect m1 $x 1.30 [expr {$x + 0.30}] 1.50
        }
        node_label FA m1 {1.00 1.30 1.30 1.50}
    }

    # UNREADABLE FILES
    set channel [open [file join $built ep_inv_x1.mag] r]
    set good [split [string trimright [read $channel] \n] \n]
    close $channel

    write_case read_junk {{this is not a layout}}
    write_case read_empty {}
    write_case read_half [lrange $good 0 [expr {[llength $good] / 2}]]
    write_case read_no_end [lrange $good 0 end-1]
    write_case read_bad_rect [replace_line $good "rect 32 -16 64 16" "rect 32 -16 6x 16"]
    write_case read_short_rect [replace_line $good "rect 32 -16 64 16" "rect 32 -16 64"]
    write_case read_swapped_rect [replace_line $good "rect 32 -16 64 16" "rect 64 -16 32 16"]
    write_case read_bad_layer [replace_line $good "<< ptapdiff >>" "<< ptapdifff >>"]
    write_case read_other_tech [replace_line $good "tech ihp-sg13g2" "tech nokit"]

    # The subcell is another case in the same folder, where load finds it
    set channel [open [file join $out_dir hr1_tap_split.mag] r]
    regexp -line {^timestamp (\d+)$} [read $channel] -> stamp
    close $channel
    write_case read_subcell [replace_line $good "<< labels >>" [join [list \
        "use hr1_tap_split  hr1_tap_split_0" "timestamp $stamp" \
        "transform 1 0 600 0 1 0" "box -25 -36 121 1044" "<< labels >>"] \n]]
} message]

file delete -force $work
if {$failed} {
    puts "make.tcl: $message"
    exit 1
}
exit 0
