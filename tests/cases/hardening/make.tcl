# Writes the hardening test layouts, each a real cell from layout/ with one
# small edit, into $CASE_DIR (default: beside this script)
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
