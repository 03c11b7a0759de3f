package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set check [file join $root hardening check.tcl]
set cases [file join $here cases hardening]
set rcfile ""
if {[info exists env(PDK_ROOT)]} {
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}
set temp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set run_root [file join $temp epochsync-hardening-[pid]]
file mkdir $run_root

# MAGIC RUNS

# Runs a Magic Tcl script in a fresh folder of its own, with CELLS, MAG_DIR
# and CASE_DIR taken from the settings alone. Returns the exit status and
# the output.
proc magic_run {name script {settings {}}} {
    global env rcfile run_root
    set folder [file join $run_root $name]
    file delete -force $folder
    file mkdir $folder
    set saved {}
    foreach variable {CELLS MAG_DIR CASE_DIR} {
        if {[info exists env($variable)]} {
            dict set saved $variable $env($variable)
            unset env($variable)
        }
    }
    dict for {variable value} $settings {
        set env($variable) $value
    }
    set command [list magic -dnull -noconsole -rcfile $rcfile $script]
    if {[auto_execok timeout] ne ""} {
        set command [list timeout 120 {*}$command]
    }
    set start [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$command < /dev/null 2>@1} output options]
    } finally {
        cd $start
        foreach variable {CELLS MAG_DIR CASE_DIR} {
            unset -nocomplain env($variable)
        }
        dict for {variable value} $saved {
            set env($variable) $value
        }
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list "$code" $output]
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# A script written into the run folder, for probes of Magic itself
proc magic_script {name text {settings {}}} {
    global run_root
    set path [file join $run_root $name.tcl]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return [magic_run $name $path $settings]
}

# Exit status and result lines of one run of the hardening check
proc check {name settings} {
    global check
    lassign [magic_run $name $check $settings] status output
    set lines [lsearch -all -inline -regexp [split $output \n] {^(HR\.\d+|LOAD|PASS|ERROR|hardening:) }]
    return [join [list $status {*}$lines] \n]
}

proc case_check {cell} {
    global cases
    return [check $cell [dict create CELLS $cell MAG_DIR $cases]]
}

# REAL CELLS
# Built once from layout/ into the run folder, never into build/mag
set real [file join $run_root real build mag]
set real_cells {ep_inv_x1 ep_nand2_x1 ep_tap}
lassign [magic_run real [file join $root layout build.tcl] [dict create CELLS $real_cells]] \
    build_status build_output

test setup-1 {PDK_ROOT names the kit's magicrc} -body {
    file isfile $rcfile
} -result 1

test setup-2 {the real cells are built from layout/} -body {
    list $build_status [lmap cell $real_cells {file isfile [file join $real $cell.mag]}]
} -result {0 {1 1 1}}

# MAGIC BEHAVIOUR THE CHECK RELIES ON

test magic-1 {exit inside Magic's Tcl sets the exit status} -body {
    lindex [magic_script magic-exit {exit 3}] 0
} -result 3

test magic-2 {an uncaught error in a command-line script leaves status 0} -body {
    lindex [magic_script magic-error {error boom}] 0
} -result 0

test magic-3 {load of a missing file makes an empty cell without an error} -body {
    lassign [magic_script magic-load {
        set status [catch {load nothere} message]
        select top cell
        puts "RESULT $status [cellname list exists nothere] [box values]"
        exit 0
    }] status output
    regexp -line -inline {^RESULT .*$} $output
} -result {{RESULT 0 nothere 0 0 0.005 0.005}}

# Feedback areas from "select area" are compared with the rect lines of the
# same section of each .mag, type by type
test magic-4 {tile enumeration matches the real cells' files} -body {
    lassign [magic_script magic-tiles [string map [list @CHECK@ $check @DIR@ $real] {
        set ::hardening_procs_only 1
        source @CHECK@
        foreach cell {ep_inv_x1 ep_nand2_x1 ep_tap} {
            set channel [open [file join @DIR@ $cell.mag] r]
            set sections [dict create]
            set section ""
            foreach line [split [read $channel] \n] {
                if {[regexp {^<< (\S+) >>$} $line -> section]} continue
                if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
                    dict lappend sections $section [list $a $b $c $d]
                }
            }
            close $channel
            load [file join @DIR@ $cell]
            hardening::internal_scale
            foreach {type section} {
                ptap ptapdiff ntap ntapdiff ptapc ptapdiffcont ntapc ntapdiffcont nmos nmos pmos pmos
            } {
                set from_magic [hardening::rects $type]
                set from_file {}
                if {[dict exists $sections $section]} {
                    set from_file [lsort -unique [dict get $sections $section]]
                }
                set same [expr {$from_magic eq $from_file ? "same" : "differ"}]
                set some [expr {[llength $from_magic] ? "some" : "none"}]
                puts "TILES $cell $type $same $some"
            }
            foreach tap {ptap ntap} {
                puts "PIECES $cell $tap [llength [hardening::pieces [hardening::rects [list $tap ${tap}c]]]]"
            }
        }
        exit 0
    }]] status output
    join [regexp -all -line -inline {^(?:TILES|PIECES) .*$} $output] \n
} -result {TILES ep_inv_x1 ptap same some
TILES ep_inv_x1 ntap same some
TILES ep_inv_x1 ptapc same some
TILES ep_inv_x1 ntapc same some
TILES ep_inv_x1 nmos same some
TILES ep_inv_x1 pmos same some
PIECES ep_inv_x1 ptap 1
PIECES ep_inv_x1 ntap 1
TILES ep_nand2_x1 ptap same some
TILES ep_nand2_x1 ntap same some
TILES ep_nand2_x1 ptapc same some
TILES ep_nand2_x1 ntapc same some
TILES ep_nand2_x1 nmos same some
TILES ep_nand2_x1 pmos same some
PIECES ep_nand2_x1 ptap 1
PIECES ep_nand2_x1 ntap 1
TILES ep_tap ptap same some
TILES ep_tap ntap same some
TILES ep_tap ptapc same some
TILES ep_tap ntapc same some
TILES ep_tap nmos same none
TILES ep_tap pmos same none
PIECES ep_tap ptap 1
PIECES ep_tap ntap 1}

# GEOMETRY PROCS, in tclsh

set ::hardening_procs_only 1
source $check

# Square ring 0..100 with walls 10 wide
set ring {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 90}}

test geometry-1 {an edge joins two rectangles, a corner does not} -body {
    list [hardening::touching {0 0 10 10} {10 0 20 10}] \
        [hardening::touching {0 0 10 10} {0 10 10 20}] \
        [hardening::touching {0 0 10 10} {10 10 20 20}] \
        [hardening::touching {0 0 10 10} {11 0 20 10}]
} -result {1 1 0 0}

test geometry-2 {pieces do not depend on the order of the rectangles} -body {
    set shapes {{0 0 10 10} {10 0 20 10} {30 0 40 10} {20 10 30 20}}
    list [llength [hardening::pieces $shapes]] [llength [hardening::pieces [lreverse $shapes]]]
} -result {3 3}

test geometry-3 {bounding box in both orders} -body {
    list [hardening::bbox {{0 5 10 20} {-5 0 8 30}}] [hardening::bbox {{-5 0 8 30} {0 5 10 20}}]
} -result {{-5 0 10 30} {-5 0 10 30}}

test geometry-4 {a device against the inner wall is enclosed} -body {
    hardening::enclosure $ring {{10 10 20 20} {80 80 90 90}}
} -result {1 {}}

test geometry-5 {a device one unit into the wall is not} -body {
    hardening::enclosure $ring {{9 40 20 50}}
} -result {1 {{9 40 20 50}}}

test geometry-6 {a ring with a one-unit gap encloses nothing} -body {
    set open [list {0 0 50 10} {51 0 100 10} {*}[lrange $ring 1 end]]
    hardening::enclosure $open {{40 40 60 60}}
} -result {0 {{40 40 60 60}}}

test geometry-7 {a ring closed only at a corner encloses nothing} -body {
    set corner [list {0 0 50 10} {50 10 100 20} {0 90 100 100} {0 10 10 90} {90 20 100 90}]
    list [llength [hardening::pieces $corner]] [hardening::enclosure $corner {{40 40 60 60}}]
} -result {1 {0 {{40 40 60 60}}}}

test geometry-8 {a device outside the ring, listed in both orders} -body {
    list [hardening::enclosure $ring {{40 40 60 60} {120 0 130 10}}] \
        [hardening::enclosure $ring {{120 0 130 10} {40 40 60 60}}]
} -result {{1 {{120 0 130 10}}} {1 {{120 0 130 10}}}}

proc scan_text {text} {
    global run_root
    set path [file join $run_root scan.mag]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [hardening::scan_file $path]
}

test scan-1 {the real cells scan clean} -body {
    lmap cell $real_cells {hardening::scan_file [file join $real $cell.mag]}
} -result {{} {} {}}

test scan-2 {a split tile is refused} -body {
    scan_text "magic\ntech ihp-sg13g2\n<< ptapdiff >>\ntri 0 0 10 10 s\n<< end >>\n"
} -result {line 4: split tile "tri 0 0 10 10 s", only Manhattan layout is checked}

test scan-3 {a zero-width rect is refused} -body {
    scan_text "magic\ntech ihp-sg13g2\n<< ptapdiff >>\nrect 0 0 0 10\n<< end >>\n"
} -result {line 4: rect with swapped or equal corners "rect 0 0 0 10"}

test scan-4 {a blank line is refused} -body {
    scan_text "magic\ntech ihp-sg13g2\n\n<< end >>\n"
} -result {line 3: unknown line ""}

# REAL CELLS PASS

test real-1 {the real ep_inv_x1 has a good ring} -body {
    check real-inv [dict create CELLS ep_inv_x1 MAG_DIR $real]
} -result {0
PASS ep_inv_x1 HR.1, HR.2: ptap ring closed around 1 device tile, ntap ring closed around 1 device tile, both outer strips contacted at 4 sites
hardening: 1 cell checked, 0 failed}

test real-2 {the three real cells pass} -body {
    check real-all [dict create CELLS $real_cells MAG_DIR $real]
} -result {0
PASS ep_inv_x1 HR.1, HR.2: ptap ring closed around 1 device tile, ntap ring closed around 1 device tile, both outer strips contacted at 4 sites
PASS ep_nand2_x1 HR.1, HR.2: ptap ring closed around 2 device tiles, ntap ring closed around 2 device tiles, both outer strips contacted at 5 sites
PASS ep_tap HR.1, HR.2: ptap ring in one piece with no device, ntap ring in one piece with no device, both outer strips contacted at 1 site
hardening: 3 cells checked, 0 failed}

# HR.1

test hr1-1 {ptap ring with a 5 nm gap in its outer strip} -body {
    case_check hr1_ptap_gap_5nm
} -result {1
HR.1 hr1_ptap_gap_5nm ptap ring at x = -0.125..2.045 um, y = -0.180..2.050 um encloses no area, the ring is open
HR.1 hr1_ptap_gap_5nm ptap ring: nmos tile at x = 0.675..0.805 um, y = 0.510..1.250 um lies outside the ring
hardening: 1 cell checked, 1 failed}

test hr1-2 {ntap ring with a 5 nm gap in a side segment} -body {
    case_check hr1_ntap_side_gap_5nm
} -result {1
HR.1 hr1_ntap_side_gap_5nm ntap ring at x = -0.125..2.045 um, y = 2.530..5.220 um encloses no area, the ring is open
HR.1 hr1_ntap_side_gap_5nm ntap ring: pmos tile at x = 0.675..0.805 um, y = 3.410..4.530 um lies outside the ring
hardening: 1 cell checked, 1 failed}

test hr1-3 {ptap ring joined across its gap only at a corner} -body {
    case_check hr1_ptap_corner
} -result {1
HR.1 hr1_ptap_corner ptap ring at x = -0.125..2.045 um, y = -0.180..2.050 um encloses no area, the ring is open
HR.1 hr1_ptap_corner ptap ring: nmos tile at x = 0.675..0.805 um, y = 0.510..1.250 um lies outside the ring
hardening: 1 cell checked, 1 failed}

test hr1-4 {nmos between the rings} -body {
    case_check hr1_nmos_outside
} -result {1
HR.1 hr1_nmos_outside ptap ring: nmos tile at x = 0.950..1.080 um, y = 2.100..2.230 um lies outside the ring
hardening: 1 cell checked, 1 failed}

test hr1-5 {pmos inside the ptap ring, outside the ntap ring} -body {
    case_check hr1_pmos_in_ptap_ring
} -result {1
HR.1 hr1_pmos_in_ptap_ring ntap ring: pmos tile at x = 1.450..1.550 um, y = 1.350..1.600 um lies outside the ring
hardening: 1 cell checked, 1 failed}

test hr1-6 {a second ptap piece inside the ring} -body {
    case_check hr1_ptap_island
} -result {1
HR.1 hr1_ptap_island ptap ring: 2 separate pieces, (x = -0.125..2.045 um, y = -0.180..2.050 um), (x = 1.450..1.650 um, y = 0.400..0.600 um)
hardening: 1 cell checked, 1 failed}

test hr1-7 {ep_tap with its ptap column cut by 5 nm} -body {
    case_check hr1_tap_split
} -result {1
HR.1 hr1_tap_split ptap ring: 2 separate pieces, (x = -0.125..0.605 um, y = -0.180..0.950 um), (x = -0.125..0.605 um, y = 0.955..2.050 um)
hardening: 1 cell checked, 1 failed}

test hr1-8 {ep_tap without its ntap column} -body {
    case_check hr1_no_ntap
} -result {1
HR.1 hr1_no_ntap ntap ring: no ntap diffusion in the cell
HR.2 hr1_no_ntap outer ntap strip: no contact at x = 0.240 um
hardening: 1 cell checked, 1 failed}

# HR.2

test hr2-1 {one outer ptap contact removed} -body {
    case_check hr2_no_ptapc
} -result {1
HR.2 hr2_no_ptapc outer ptap strip: no contact at x = 0.720 um
hardening: 1 cell checked, 1 failed}

test hr2-2 {the last outer ntap contact removed} -body {
    case_check hr2_no_ntapc_last
} -result {1
HR.2 hr2_no_ntapc_last outer ntap strip: no contact at x = 1.680 um
hardening: 1 cell checked, 1 failed}

test hr2-3 {outer ptap contact 5 nm right of its site} -body {
    case_check hr2_ptapc_right_5nm
} -result {1
HR.2 hr2_ptapc_right_5nm outer ptap strip: contact off its site at x = 1.200 um, centred at x = 1.205, y = 0.000 um (5 nm, 0 nm)
hardening: 1 cell checked, 1 failed}

test hr2-4 {outer ntap contact 5 nm below its site} -body {
    case_check hr2_ntapc_down_5nm
} -result {1
HR.2 hr2_ntapc_down_5nm outer ntap strip: contact off its site at x = 0.240 um, centred at x = 0.240, y = 5.035 um (0 nm, -5 nm)
hardening: 1 cell checked, 1 failed}

test hr2-5 {abutment box one site wider than the drawn contacts} -body {
    case_check hr2_bbox_wide
} -result {1
HR.2 hr2_bbox_wide outer ptap strip: no contact at x = 2.160 um
HR.2 hr2_bbox_wide outer ntap strip: no contact at x = 2.160 um
hardening: 1 cell checked, 1 failed}

test hr2-6 {abutment box 5 nm past a whole number of sites} -body {
    case_check hr2_bbox_off_site
} -result {1
HR.2 hr2_bbox_off_site abutment box: width 1.925 um is not a whole number of 0.48 um sites
hardening: 1 cell checked, 1 failed}

test hr2-7 {no FIXED_BBOX property} -body {
    case_check hr2_no_bbox
} -result {1
HR.2 hr2_no_bbox abutment box: no FIXED_BBOX property, so the sites are unknown
hardening: 1 cell checked, 1 failed}

test hr2-8 {abutment box shifted by one site} -body {
    case_check hr2_bbox_shifted
} -result {1
HR.2 hr2_bbox_shifted abutment box: starts at x = 0.480, y = 0.000 um instead of 0, 0
hardening: 1 cell checked, 1 failed}

# INPUTS THAT CANNOT BE READ

test read-1 {missing .mag} -body {
    case_check ep_nothere
} -match glob -result {2
LOAD ep_nothere */tests/cases/hardening/ep_nothere.mag: no such file
hardening: 1 cell checked, 1 failed}

foreach {number cell reason} {
    2 read_junk {line 1 is not "magic"}
    3 read_empty {line 1 is not "magic"}
    4 read_half {the file does not end with "<< end >>"}
    5 read_no_end {the file does not end with "<< end >>"}
    6 read_bad_rect {line *: bad rect "rect 32 -16 6x 16"}
    7 read_short_rect {line *: bad rect "rect 32 -16 64"}
    8 read_swapped_rect {line *: rect with swapped or equal corners "rect 64 -16 32 16"}
    9 read_bad_layer {*Unrecognized layer (type) name "ptapdifff"}
    10 read_other_tech {*Cell read_other_tech has technology "nokit"*Creating new cell}
    11 read_subcell {the cell has subcells, and only flat cells are checked}
} {
    test read-$number "unreadable .mag: $cell" -body {
        case_check $cell
    } -match glob -result [string map [list @CELL@ $cell @REASON@ [string map {\[ \\\[ \] \\\]} $reason]] {2
LOAD @CELL@ */tests/cases/hardening/@CELL@.mag: @REASON@
hardening: 1 cell checked, 1 failed}]
}

test read-12 {no CELLS} -body {
    check no-cells [dict create MAG_DIR $cases]
} -result {2
ERROR CELLS is empty, no cell to check}

test read-13 {CELLS of spaces only} -body {
    check blank-cells [dict create CELLS "  " MAG_DIR $cases]
} -result {2
ERROR CELLS is empty, no cell to check}

test read-14 {no MAG_DIR} -body {
    check no-dir [dict create CELLS ep_inv_x1]
} -result {2
ERROR MAG_DIR is not set}

test read-15 {a Tcl error ends Magic with a non-zero status} -body {
    check tcl-error [dict create CELLS "ep_inv_x1 \{" MAG_DIR $cases]
} -result {2
ERROR unmatched open brace in list}

# SEVERAL CELLS
# The status must not come from the last cell alone

set mixed [file join $run_root mixed]
file mkdir $mixed
if {$build_status == 0} {
    file copy -force [file join $real ep_inv_x1.mag] [file join $cases hr2_no_ptapc.mag] $mixed
}

test many-1 {failing cell first} -body {
    check mixed-1 [dict create CELLS "hr2_no_ptapc ep_inv_x1" MAG_DIR $mixed]
} -result {1
HR.2 hr2_no_ptapc outer ptap strip: no contact at x = 0.720 um
PASS ep_inv_x1 HR.1, HR.2: ptap ring closed around 1 device tile, ntap ring closed around 1 device tile, both outer strips contacted at 4 sites
hardening: 2 cells checked, 1 failed}

test many-2 {failing cell last} -body {
    check mixed-2 [dict create CELLS "ep_inv_x1 hr2_no_ptapc" MAG_DIR $mixed]
} -result {1
PASS ep_inv_x1 HR.1, HR.2: ptap ring closed around 1 device tile, ntap ring closed around 1 device tile, both outer strips contacted at 4 sites
HR.2 hr2_no_ptapc outer ptap strip: no contact at x = 0.720 um
hardening: 2 cells checked, 1 failed}

test many-3 {unreadable cell among good ones} -body {
    check mixed-3 [dict create CELLS "ep_inv_x1 ep_nothere" MAG_DIR $mixed]
} -match glob -result {2
PASS ep_inv_x1 *
LOAD ep_nothere *: no such file
hardening: 2 cells checked, 1 failed}

# CASE FILES

# The committed cases must be what make.tcl writes from the current layout/
test cases-1 {case files match a fresh run of make.tcl} -body {
    set fresh [file join $run_root fresh-cases]
    lassign [magic_run make-cases [file join $cases make.tcl] [dict create CASE_DIR $fresh]] status
    set differ {}
    set names [lsort [lmap path [glob -directory $cases *.mag] {file tail $path}]]
    set fresh_names [lsort [lmap path [glob -nocomplain -directory $fresh *.mag] {file tail $path}]]
    foreach name $names {
        set texts {}
        foreach folder [list $cases $fresh] {
            set text ""
            if {[file exists [file join $folder $name]]} {
                set channel [open [file join $folder $name] r]
                set text [regsub -all -line {^timestamp \d+$} [read $channel] ""]
                close $channel
            }
            lappend texts $text
        }
        if {[lindex $texts 0] ne [lindex $texts 1]} {
            lappend differ $name
        }
    }
    list $status [expr {$names eq $fresh_names}] $differ
} -result {0 1 {}}

# Run folders are kept when a test failed
set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures} {
    puts "run folders kept in $run_root"
} else {
    file delete -force $run_root
}
