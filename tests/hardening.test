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

set run_variables {CELLS MAG_DIR CASE_DIR CELL_TABLE SPACING_REPORT BLOCK_MAG BLOCK_DEF}

# Runs a Magic Tcl script in a fresh folder of its own, with the variables
# the check and make.tcl read taken from the settings alone. Returns the
# exit status and the output.
proc magic_run {name script {settings {}}} {
    global env rcfile run_root
    set folder [file join $run_root $name]
    file delete -force $folder
    file mkdir $folder
    set saved {}
    foreach variable $::run_variables {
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
        foreach variable $::run_variables {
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

# Case cells are found in the test cell table, which adds them to the product's
set case_table [file join $cases cell_table.tcl]

proc case_check {cell} {
    global cases case_table
    return [check $cell [dict create CELLS $cell MAG_DIR $cases CELL_TABLE $case_table]]
}

# REAL CELLS
# Built once from layout/ into the run folder, never into build/mag
set real [file join $run_root real build mag]
set real_cells {ep_inv_x1 ep_nand2_x1 ep_tap}
lassign [magic_run real [file join $root layout build.tcl] [dict create CELLS [list {*}$real_cells ep_jamb_dff]]] \
    build_status build_output

test setup-1 {PDK_ROOT names the kit's magicrc} -body {
    file isfile $rcfile
} -result 1

test setup-2 {the real cells are built from layout/} -body {
    list $build_status [lmap cell [list {*}$real_cells ep_jamb_dff] {file isfile [file join $real $cell.mag]}]
} -result {0 {1 1 1 1}}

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

# Labels read through Magic are compared with the rlabel lines of each .mag
test magic-5 {label enumeration matches the files} -body {
    lassign [magic_script magic-labels [string map [list @CHECK@ $check @REAL@ $real @CASES@ $cases] {
        set ::hardening_procs_only 1
        source @CHECK@
        foreach path {@REAL@/ep_inv_x1 @CASES@/hr4_label_metal2 @CASES@/hr4_filters @CASES@/hr4_label_off_metal} {
            set channel [open $path.mag r]
            set from_file {}
            foreach line [split [read $channel] \n] {
                if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer a b c d text]} {
                    lappend from_file [list $text $layer [list $a $b $c $d]]
                }
            }
            close $channel
            load $path
            hardening::internal_scale
            set from_magic [hardening::labels]
            set same [expr {$from_magic eq [lsort -unique $from_file] ? "same" : "differ"}]
            puts "LABELS [file tail $path] $same [llength $from_magic]"
        }
        exit 0
    }]] status output
    join [regexp -all -line -inline {^LABELS .*$} $output] \n
} -result {LABELS ep_inv_x1 same 4
LABELS hr4_label_metal2 same 4
LABELS hr4_filters same 6
LABELS hr4_label_off_metal same 4}

# The net of A in hr3_through_gate stops at the gate, and in hr3_contact_edge
# it includes the contact past the diffusion
test magic-6 {diffusion of a net through Magic's connectivity} -body {
    lassign [magic_script magic-nets [string map [list @CHECK@ $check @CASES@ $cases] {
        set ::hardening_procs_only 1
        source @CHECK@
        foreach cell {hr3_through_gate hr3_contact_edge hr3_no_diffusion} {
            load @CASES@/$cell
            set hardening::per_um [hardening::internal_scale]
            set metal1 [hardening::rects $hardening::metal1_types]
            lassign [hardening::node_labels A [hardening::labels] $metal1] problems starts
            lassign [hardening::net_at [lindex $starts 0]] tiles names
            set pieces [hardening::pieces $tiles]
            set places [lmap piece $pieces {hardening::span [hardening::bbox $piece]}]
            puts "NET $cell [llength $starts] [llength $pieces] {$places} {$names}"
        }
        exit 0
    }]] status output
    join [regexp -all -line -inline {^NET .*$} $output] \n
} -result {NET hr3_through_gate 1 1 {{x = 1.000..1.300 um, y = 0.600..0.900 um}} {A}
NET hr3_contact_edge 1 1 {{x = 1.000..1.350 um, y = 0.600..0.900 um}} {A}
NET hr3_no_diffusion 1 0 {} {A}}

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

test spacing-1 {gap side by side, one above the other, and overlapping} -body {
    list [hardening::gap {0 0 10 10} {208 0 220 10}] \
        [hardening::gap {0 0 10 10} {0 210 10 220}] \
        [hardening::gap {0 0 10 10} {5 5 20 20}] \
        [hardening::gap {0 0 10 10} {10 0 20 10}]
} -result {39204 40000 0 0}

test spacing-2 {gap corner to corner is the diagonal, in both orders} -body {
    list [hardening::gap {0 0 10 10} {151 151 160 160}] [hardening::gap {151 151 160 160} {0 0 10 10}] \
        [hardening::gap {0 150 10 160} {151 0 160 9}] [hardening::gap {151 0 160 9} {0 150 10 160}]
} -result {39762 39762 39762 39762}

test spacing-3 {distance in um is rounded down to the nanometre} -body {
    set hardening::per_um 200
    lmap squared {40000 39999 39762 39204 0} {hardening::distance_um $squared}
} -result {1.000 0.999 0.997 0.990 0.000}

# Pieces a1 and a2 of one net, b1 and b2 of the other; a2 to b1 is least
set a1 {{0 0 10 10}}
set a2 {{0 100 10 110} {10 100 20 110}}
set b1 {{250 100 260 110}}
set b2 {{400 0 410 10}}

test spacing-4 {nearest pieces, the least pair last and first in each list} -body {
    list [hardening::nearest [list $a1 $a2] [list $b1 $b2]] \
        [hardening::nearest [list $a2 $a1] [list $b2 $b1]]
} -result [list [list 52900 $a2 $b1] [list 52900 $a2 $b1]]

test spacing-5 {nearest tile of a piece, first and last} -body {
    list [hardening::piece_gap {{0 0 10 10} {30 0 40 10}} $b2] \
        [hardening::piece_gap {{30 0 40 10} {0 0 10 10}} $b2]
} -result {129600 129600}

test spacing-6 {pieces are ordered by x, then y, whatever the input order} -body {
    set tiles {{300 0 310 10} {0 50 10 60} {0 0 10 10} {10 0 20 10}}
    lmap order [list $tiles [lreverse $tiles]] {
        lmap piece [hardening::ordered_pieces $order] {hardening::bbox $piece}
    }
} -result {{{0 0 20 10} {0 50 10 60} {300 0 310 10}} {{0 0 20 10} {0 50 10 60} {300 0 310 10}}}

test spacing-7 {start point of a label inside its Metal1 tile} -body {
    list [hardening::start_point {5 5 15 15} {{0 0 10 10}}] \
        [hardening::start_point {10 10 10 10} {{0 0 10 10}}] \
        [hardening::start_point {10 0 20 10} {{0 0 10 10}}] \
        [hardening::start_point {11 11 12 12} {{0 0 10 10}}] \
        [hardening::start_point {5 5 15 15} {{20 20 30 30} {0 0 10 10}}]
} -result {{5 5} {9 9} {} {} {5 5}}

# CELL TABLE, in tclsh

proc storage_of {entry} {
    set hardening::table [dict create cell $entry]
    hardening::storage cell
}

test table-1 {a latch cell with filter nodes} -body {
    storage_of {kind sequential latches {{A B} {SA SB}} filters {FA FB BOOST}}
} -result {{} {{A B} {SA SB}} {FA FB BOOST}}

test table-2 {no latches key means no latch} -body {
    list [storage_of {kind combinational}] [storage_of {}] [storage_of {filters {}}]
} -result {{{} {} {}} {{} {} {}} {{} {} {}}}

test table-3 {a cell that is not in the table} -body {
    set hardening::table {}
    hardening::storage ep_nothere
} -result {{not in the cell table, so its storage nodes are unknown} {} {}}

foreach {number entry problem} {
    4 {latches {}} {latches {} in the cell table is not a list of node pairs}
    5 {latches {{A}}} {latches {{A}} in the cell table is not a list of node pairs}
    6 {latches {{A B C}}} {latches {{A B C}} in the cell table is not a list of node pairs}
    7 {latches {{A A}}} {latches {{A A}} in the cell table is not a list of node pairs}
    8 {latches {{A B} {SA}}} {latches {{A B} {SA}} in the cell table is not a list of node pairs}
    9 {filters {FA FB}} {the cell table gives filter nodes but no latches}
    10 {latches {{A B}} odd} {cell table entry is not a dict}
} {
    test table-$number "garbled cell table entry: $entry" -body {
        storage_of $entry
    } -result [list $problem {} {}]
}

# Braces that do not pair up, in the latches and in the filters
test table-11 {latches that are not a list} -body {
    storage_of [list latches "\{A B"]
} -result [list "latches \{\{A B\} in the cell table is not a list of node pairs" {} {}]

test table-12 {filters that are not a list} -body {
    storage_of [list latches {{A B}} filters "\{FA"]
} -result [list "filters \{\{FA\} in the cell table is not a list of node names" {} {}]

test table-13 {the product's table reads, and its logic cells hold no latch} -body {
    hardening::read_table [file join $root char cells.tcl]
    list [hardening::storage ep_inv_x1] [hardening::storage ep_nand2_x1] [hardening::storage ep_tap] \
        [lrange [hardening::storage ep_jamb_dff] 0 1]
} -result {{{} {} {}} {{} {} {}} {{} {} {}} {{} {{A B} {SA SB}}}}

test table-14 {a table file that is missing, or defines no table, or no dict} -body {
    lmap name {nothere.tcl table_no_cells.tcl table_not_dict.tcl} {
        catch {hardening::read_table [file join $cases $name]} message
        string map [list $cases CASES] $message
    }
} -result {{cell table CASES/nothere.tcl: no such file} {cell table CASES/table_no_cells.tcl: can't read "::cells::table": no such variable} {cell table CASES/table_not_dict.tcl: cells::table is not a dict}}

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
PASS ep_inv_x1 HR.1, HR.2, HR.3, HR.4: ptap ring closed around 1 device tile, ntap ring closed around 1 device tile, both outer strips contacted at 4 sites, no latch, so HR.3 and HR.4 do not apply
hardening: 1 cell checked, 0 failed}

test real-2 {the three real cells pass} -body {
    check real-all [dict create CELLS $real_cells MAG_DIR $real]
} -result {0
PASS ep_inv_x1 HR.1, HR.2, HR.3, HR.4: ptap ring closed around 1 device tile, ntap ring closed around 1 device tile, both outer strips contacted at 4 sites, no latch, so HR.3 and HR.4 do not apply
PASS ep_nand2_x1 HR.1, HR.2, HR.3, HR.4: ptap ring closed around 2 device tiles, ntap ring closed around 2 device tiles, both outer strips contacted at 5 sites, no latch, so HR.3 and HR.4 do not apply
PASS ep_tap HR.1, HR.2, HR.3, HR.4: ptap ring in one piece with no device, ntap ring in one piece with no device, both outer strips contacted at 1 site, no latch, so HR.3 and HR.4 do not apply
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

# HR.3

test hr3-1 {A and B 0.99 um apart} -body {
    case_check hr3_gap_0p99
} -result {1
HR.3 hr3_gap_0p99 latch A/B: A diffusion at x = 1.000..1.300 um, y = 0.600..0.900 um lies 0.990 um from B diffusion at x = 2.290..2.590 um, y = 0.600..0.900 um, under the 1.000 um limit
hardening: 1 cell checked, 1 failed}

test hr3-2 {A and B exactly 1.00 um apart pass} -body {
    case_check hr3_gap_1p00
} -result {0
PASS hr3_gap_1p00 HR.1, HR.2, HR.3, HR.4: ptap ring in one piece with no device, ntap ring in one piece with no device, both outer strips contacted at 10 sites, latch A/B 1.000 um apart, 2 storage nodes labelled on Metal1
hardening: 1 cell checked, 0 failed}

# Both gaps are 0.705 um, so the diagonal is 0.997 um, which a sum of the
# gaps would pass
test hr3-3 {corner to corner 0.997 um apart} -body {
    case_check hr3_diagonal_0p997
} -result {1
HR.3 hr3_diagonal_0p997 latch A/B: A diffusion at x = 1.000..1.300 um, y = 0.300..0.600 um lies 0.997 um from B diffusion at x = 2.005..2.305 um, y = 1.305..1.605 um, under the 1.000 um limit
hardening: 1 cell checked, 1 failed}

# Both gaps are 0.71 um, so the diagonal is 1.004 um, which a check on x or
# y alone, or on the larger gap, would fail
test hr3-4 {corner to corner 1.004 um apart} -body {
    case_check hr3_diagonal_1p004
} -result {0
PASS hr3_diagonal_1p004 HR.1, HR.2, HR.3, HR.4: ptap ring in one piece with no device, ntap ring in one piece with no device, both outer strips contacted at 10 sites, latch A/B 1.004 um apart, 2 storage nodes labelled on Metal1
hardening: 1 cell checked, 0 failed}

test hr3-5 {A's first piece and B's last are the nearest, at 0.95 um} -body {
    case_check hr3_nearest_first
} -result {1
HR.3 hr3_nearest_first latch A/B: A diffusion at x = 2.250..2.550 um, y = 0.600..0.900 um lies 0.950 um from B diffusion at x = 1.000..1.300 um, y = 0.600..0.900 um, under the 1.000 um limit
hardening: 1 cell checked, 1 failed}

test hr3-6 {A's last piece and B's first are the nearest, at 0.95 um} -body {
    case_check hr3_nearest_last
} -result {1
HR.3 hr3_nearest_last latch A/B: A diffusion at x = 2.500..2.800 um, y = 0.600..0.900 um lies 0.950 um from B diffusion at x = 3.750..4.050 um, y = 0.600..0.900 um, under the 1.000 um limit
hardening: 1 cell checked, 1 failed}

test hr3-7 {two latches, the closer one first in the table} -body {
    case_check hr3_pairs_least_first
} -result {1
HR.3 hr3_pairs_least_first latch A/B: A diffusion at x = 0.400..0.700 um, y = 0.350..0.650 um lies 0.950 um from B diffusion at x = 1.650..1.950 um, y = 0.350..0.650 um, under the 1.000 um limit
hardening: 1 cell checked, 1 failed}

test hr3-8 {two latches, the closer one last in the table} -body {
    case_check hr3_pairs_least_last
} -result {1
HR.3 hr3_pairs_least_last latch SA/SB: SA diffusion at x = 0.400..0.700 um, y = 0.350..0.650 um lies 0.950 um from SB diffusion at x = 1.650..1.950 um, y = 0.350..0.650 um, under the 1.000 um limit
hardening: 1 cell checked, 1 failed}

test hr3-9 {channel of a transistor gated by A, and diffusion beyond it, are not A's} -body {
    case_check hr3_through_gate
} -result {0
PASS hr3_through_gate HR.1, HR.2, HR.3, HR.4: ptap ring closed around 1 device tile, ntap ring in one piece with no device, both outer strips contacted at 10 sites, latch A/B 1.000 um apart, 2 storage nodes labelled on Metal1
hardening: 1 cell checked, 0 failed}

test hr3-10 {A's contact past its diffusion, 0.99 um from B} -body {
    case_check hr3_contact_edge
} -result {1
HR.3 hr3_contact_edge latch A/B: A diffusion at x = 1.000..1.350 um, y = 0.600..0.900 um lies 0.990 um from B diffusion at x = 2.340..2.640 um, y = 0.600..0.900 um, under the 1.000 um limit
hardening: 1 cell checked, 1 failed}

test hr3-11 {A labelled on Metal1 that reaches no diffusion} -body {
    case_check hr3_no_diffusion
} -result {1
HR.3 hr3_no_diffusion latch A/B: node A has no diffusion
hardening: 1 cell checked, 1 failed}

test hr3-12 {A and B joined by Metal1} -body {
    case_check hr3_one_net
} -result {1
HR.3 hr3_one_net latch A/B: A and B are one net
hardening: 1 cell checked, 1 failed}

test hr3-13 {a cell that is not in the cell table} -body {
    case_check hr3_not_in_table
} -result {1
HR.3 hr3_not_in_table not in the cell table, so its storage nodes are unknown
HR.4 hr3_not_in_table not in the cell table, so its storage nodes are unknown
hardening: 1 cell checked, 1 failed}

test hr3-14 {a latch entry with one node} -body {
    case_check hr3_bad_latches
} -result {1
HR.3 hr3_bad_latches latches {{A}} in the cell table is not a list of node pairs
HR.4 hr3_bad_latches latches {{A}} in the cell table is not a list of node pairs
hardening: 1 cell checked, 1 failed}

# HR.4

test hr4-1 {no label A} -body {
    case_check hr4_no_label
} -result {1
HR.3 hr4_no_label latch A/B: not measured, because node A fails HR.4
HR.4 hr4_no_label storage node A: no label in the cell
hardening: 1 cell checked, 1 failed}

test hr4-2 {label A on Metal2 over A's contact} -body {
    case_check hr4_label_metal2
} -result {1
HR.3 hr4_label_metal2 latch A/B: not measured, because node A fails HR.4
HR.4 hr4_label_metal2 storage node A: label at x = 1.050..1.250 um, y = 0.650..0.850 um is on metal2, not Metal1
hardening: 1 cell checked, 1 failed}

test hr4-3 {label A given Metal1 where there is none} -body {
    case_check hr4_label_off_metal
} -result {1
HR.3 hr4_label_off_metal latch A/B: not measured, because node A fails HR.4
HR.4 hr4_label_off_metal storage node A: label at x = 1.000..1.300 um, y = 1.200..1.400 um lies on no Metal1 shape
hardening: 1 cell checked, 1 failed}

test hr4-4 {filter nodes labelled} -body {
    case_check hr4_filters
} -result {0
PASS hr4_filters HR.1, HR.2, HR.3, HR.4: ptap ring in one piece with no device, ntap ring in one piece with no device, both outer strips contacted at 10 sites, latch A/B 1.000 um apart, 2 storage nodes and 2 filter nodes labelled on Metal1
hardening: 1 cell checked, 0 failed}

test hr4-5 {filter node FB without a label} -body {
    case_check hr4_filter_unlabelled
} -result {1
HR.4 hr4_filter_unlabelled filter node FB: no label in the cell
hardening: 1 cell checked, 1 failed}

# SPACING REPORT

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test report-1 {one line per node pair, none for a cell without a latch} -body {
    set report [file join $run_root spacing.tsv]
    set channel [open $report w]
    puts $channel "stale"
    close $channel
    set output [check report [dict create CELLS "hr3_pairs_least_last hr2_no_ptapc hr4_no_label hr3_gap_1p00" \
        MAG_DIR $cases CELL_TABLE $case_table SPACING_REPORT $report]]
    list [lindex [split $output \n] 0] [lindex [split $output \n] end] [read_text $report]
} -result [list 1 "hardening: spacing report [file join $run_root spacing.tsv] written, 4 node pairs" \
"cell\tpair\tspacing_um\tlimit_um\tverdict
hr3_pairs_least_last\tA/B\t1.100\t1.000\tpass
hr3_pairs_least_last\tSA/SB\t0.950\t1.000\tfail
hr4_no_label\tA/B\t-\t1.000\tfail
hr3_gap_1p00\tA/B\t1.000\t1.000\tpass
"]

test report-2 {cells without a latch leave the header alone} -body {
    set report [file join $run_root spacing-real.tsv]
    check report-real [dict create CELLS $real_cells MAG_DIR $real SPACING_REPORT $report]
    read_text $report
} -result "cell\tpair\tspacing_um\tlimit_um\tverdict\n"

test real-3 {the real ep_jamb_dff has both latches measured and reported} -body {
    set report [file join $run_root spacing-jamb.tsv]
    list [check real-jamb [dict create CELLS ep_jamb_dff MAG_DIR $real SPACING_REPORT $report]] [read_text $report]
} -match glob -result [list {0
PASS ep_jamb_dff HR.1, HR.2, HR.3, HR.4: ptap ring closed around 31 device tiles, ntap ring closed around 18 device tiles, both outer strips contacted at 54 sites, latch A/B 2.540 um apart, latch SA/SB 1.345 um apart, 4 storage nodes labelled on Metal1
hardening: 1 cell checked, 0 failed
hardening: spacing report */spacing-jamb.tsv written, 2 node pairs} "cell\tpair\tspacing_um\tlimit_um\tverdict\nep_jamb_dff\tA/B\t2.540\t1.000\tpass\nep_jamb_dff\tSA/SB\t1.345\t1.000\tpass\n"]

test report-3 {a report that cannot be written} -body {
    check report-nodir [dict create CELLS hr3_gap_1p00 MAG_DIR $cases CELL_TABLE $case_table \
        SPACING_REPORT [file join $run_root nodir spacing.tsv]]
} -match glob -result {2
PASS hr3_gap_1p00 *
hardening: 1 cell checked, 0 failed
ERROR couldn't open "*/nodir/spacing.tsv": no such file or directory}

test report-4 {a stale report is removed when the table cannot be read} -body {
    set report [file join $run_root spacing-stale.tsv]
    set channel [open $report w]
    puts $channel "stale"
    close $channel
    set output [check report-stale [dict create CELLS hr3_gap_1p00 MAG_DIR $cases \
        CELL_TABLE [file join $cases nothere.tcl] SPACING_REPORT $report]]
    list [string map [list $cases CASES] $output] [file exists $report]
} -result {{2
ERROR cell table CASES/nothere.tcl: no such file} 0}

test report-5 {a latch cell that cannot be read has its pairs failed} -body {
    set report [file join $run_root spacing-load.tsv]
    set empty [file join $run_root empty]
    file mkdir $empty
    lindex [check report-load [dict create CELLS "hr3_pairs_least_first ep_inv_x1" MAG_DIR $empty \
        CELL_TABLE $case_table SPACING_REPORT $report]] 0
    read_text $report
} -result "cell\tpair\tspacing_um\tlimit_um\tverdict
hr3_pairs_least_first\tA/B\t-\t1.000\tfail
hr3_pairs_least_first\tSA/SB\t-\t1.000\tfail
"

# CELL TABLE FILES

test table-15 {the check refuses a table that defines no cells::table} -body {
    string map [list $cases CASES] [check table-garbled [dict create CELLS hr3_gap_1p00 MAG_DIR $cases \
        CELL_TABLE [file join $cases table_no_cells.tcl]]]
} -result {2
ERROR cell table CASES/table_no_cells.tcl: can't read "::cells::table": no such variable}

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
    check mixed-1 [dict create CELLS "hr2_no_ptapc ep_inv_x1" MAG_DIR $mixed CELL_TABLE $case_table]
} -result {1
HR.2 hr2_no_ptapc outer ptap strip: no contact at x = 0.720 um
PASS ep_inv_x1 HR.1, HR.2, HR.3, HR.4: ptap ring closed around 1 device tile, ntap ring closed around 1 device tile, both outer strips contacted at 4 sites, no latch, so HR.3 and HR.4 do not apply
hardening: 2 cells checked, 1 failed}

test many-2 {failing cell last} -body {
    check mixed-2 [dict create CELLS "ep_inv_x1 hr2_no_ptapc" MAG_DIR $mixed CELL_TABLE $case_table]
} -result {1
PASS ep_inv_x1 HR.1, HR.2, HR.3, HR.4: ptap ring closed around 1 device tile, ntap ring closed around 1 device tile, both outer strips contacted at 4 sites, no latch, so HR.3 and HR.4 do not apply
HR.2 hr2_no_ptapc outer ptap strip: no contact at x = 0.720 um
hardening: 2 cells checked, 1 failed}

test many-3 {unreadable cell among good ones} -body {
    check mixed-3 [dict create CELLS "ep_inv_x1 ep_nothere" MAG_DIR $mixed CELL_TABLE $case_table]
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

# HR.5 ON A ROUTED BLOCK

test uncovered-1 {touching and overlapping intervals cover the range in either order} -body {
    set parts {{0 40} {40 70} {60 100}}
    list [hardening::uncovered $parts 0 100] [hardening::uncovered [lreverse $parts] 0 100]
} -result {{} {}}

test uncovered-2 {a gap of one unit is found in either order} -body {
    set parts {{0 40} {41 100}}
    list [hardening::uncovered $parts 0 100] [hardening::uncovered [lreverse $parts] 0 100]
} -result {{{40 41}} {{40 41}}}

test uncovered-3 {ends one unit short on either side are found} -body {
    list [hardening::uncovered {{1 100}} 0 100] [hardening::uncovered {{0 99}} 0 100] \
        [hardening::uncovered {{-5 105}} 0 100] [hardening::uncovered {} 0 100]
} -result {{{0 1}} {{99 100}} {} {{0 100}}}

proc def_text {rows components} {
    set lines [list "VERSION 5.8 ;" "UNITS DISTANCE MICRONS 1000 ;"]
    foreach row $rows {
        lappend lines $row
    }
    lappend lines "COMPONENTS [llength $components] ;" {*}$components "END COMPONENTS" "END DESIGN"
    return [join $lines \n]
}

proc def_file {name text} {
    global run_root
    set path [file join $run_root $name.def]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

set row_0 "ROW ROW_0 ep_site 0 0 N DO 6 BY 1 STEP 480 0 ;"
set row_1 "ROW ROW_1 ep_site 0 5040 FS DO 6 BY 1 STEP 480 0 ;"

test def-1 {rows and components are read in microns} -body {
    set def [hardening::read_def [def_file def-good [def_text [list $row_0 $row_1] \
        {{- cap_0 ep_tap + SOURCE DIST + FIXED ( 0 0 ) N ;} {- u1 ep_inv_x1 + PLACED ( 480 5040 ) FS ;}}]]]
    list [lmap row [dict get $def rows] {dict get $row orient}] [dict get [lindex [dict get $def rows] 1] y] \
        [dict get [lindex [dict get $def rows] 0] width] [dict get [lindex [dict get $def components] 1] x]
} -result {{N FS} 5.04 2.88 0.48}

test def-2 {a missing DEF fails} -body {
    hardening::read_def [file join $run_root nothere.def]
} -returnCodes error -match glob -result {*nothere.def: no such file}

test def-3 {a row in another form fails} -body {
    hardening::read_def [def_file def-row [def_text [list "ROW ROW_0 ep_site 0 0 N DO 6 BY 2 STEP 480 5040 ;"] \
        {{- cap_0 ep_tap + FIXED ( 0 0 ) N ;}}]]
} -returnCodes error -match glob -result {*line 3: unread row "ROW ROW_0 ep_site 0 0 N DO 6 BY 2 STEP 480 5040 ;"}

test def-4 {a component split over lines fails} -body {
    hardening::read_def [def_file def-split [def_text [list $row_0] {{- cap_0 ep_tap} {+ FIXED ( 0 0 ) N ;}}]]
} -returnCodes error -match glob -result {*line 5: unread component "- cap_0 ep_tap"}

test def-5 {a DEF without units, rows or components fails} -body {
    list [catch {hardening::read_def [def_file def-units [string map {{UNITS DISTANCE MICRONS 1000 ;} {}} \
            [def_text [list $row_0] {{- cap_0 ep_tap + FIXED ( 0 0 ) N ;}}]]]} one] $one \
        [catch {hardening::read_def [def_file def-norow [def_text {} {{- cap_0 ep_tap + FIXED ( 0 0 ) N ;}}]]} two] \
        $two \
        [catch {hardening::read_def [def_file def-nocell [def_text [list $row_0] {}]]} three] \
        $three
} -match glob -result {1 {*def-units.def: no UNITS DISTANCE MICRONS line} 1 {*def-norow.def: no ROW} 1 {*def-nocell.def: no placed component}}

test ends-1 {a row must start and end with the end cap} -body {
    set row [dict create name ROW_0 y 0.0]
    set cells [list [dict create name a master ep_inv_x1 x 1.0 y 0.0] [dict create name b master ep_tap x 0.0 y 0.0] \
        [dict create name c master ep_tap x 5.0 y 5.04]]
    lindex [hardening::row_ends $row $cells] 0
} -result {right end is a (ep_inv_x1), not ep_tap}

# Blocks written as Magic saves a routed one: each row is {orientation y_um {master x_um ...}}.
# The DEF gives the same placements, to the nanometre.
set cell_width {ep_tap 0.48 ep_inv_x1 1.92}

proc block_case {name rows} {
    global run_root cell_width
    set folder [file join $run_root blocks]
    file mkdir $folder
    set uses {}
    set components {}
    set row_lines {}
    set number 0
    foreach row $rows {
        lassign $row orient y placements
        set row_number [llength $row_lines]
        lappend row_lines "ROW ROW_$row_number ep_site 0 [expr {round($y * 1000)}] $orient DO 6 BY 1 STEP 480 0 ;"
        foreach {master x} $placements {
            set instance ${master}_[incr number]
            set dx [expr {round($x * 200)}]
            if {$orient eq "N"} {
                set transform "1 0 $dx 0 1 [expr {round($y * 200)}]"
            } else {
                set transform "1 0 $dx 0 -1 [expr {round(($y + 5.04) * 200)}]"
            }
            lappend uses "use $master  $instance" "timestamp 0" "transform $transform" \
                "box 0 0 [expr {round([dict get $cell_width $master] * 200)}] 1008"
            lappend components "- $instance $master + PLACED ( [expr {round($x * 1000)}] [expr {round($y * 1000)}] ) $orient ;"
        }
    }
    set channel [open [file join $folder $name.mag] w]
    puts $channel [join [list magic "tech ihp-sg13g2" "magscale 1 2" "timestamp 0" {*}$uses "<< end >>"] \n]
    close $channel
    set channel [open [file join $folder $name.def] w]
    puts $channel [def_text $row_lines $components]
    close $channel
    return [list [file join $folder $name.mag] [file join $folder $name.def]]
}

proc block_check {name rows} {
    global real
    lassign [block_case $name $rows] mag def
    return [check $name [dict create MAG_DIR $real BLOCK_MAG $mag BLOCK_DEF $def]]
}

set good_row {ep_tap 0 ep_inv_x1 0.48 ep_tap 2.40}

test block-1 {two abutted rows pass, the flipped one sharing the ptap strip} -body {
    block_check block_good [list [list N 0 $good_row] [list FS 5.04 $good_row]]
} -result {0
PASS block_good HR.5: 4 outer strips of 2 rows checked from end cap to end cap}

test block-2 {an empty site breaks both strips of a lone row} -body {
    block_check block_site [list [list N 0 {ep_tap 0 ep_inv_x1 0.48 ep_tap 2.88}]]
} -result {1
HR.5 block_site row ROW_0: outer ptap strip at y = 0.000 um broken at x = 2.525..2.755 um
HR.5 block_site row ROW_0: outer ntap strip at y = 5.040 um broken at x = 2.525..2.755 um}

# The ntap strip at y = 5.04 um is drawn by both rows, and the lower row's covers the gap
test block-2b {an empty site in a flipped row breaks only the strip it does not share} -body {
    block_check block_shared [list [list N 0 $good_row] [list FS 5.04 {ep_tap 0 ep_inv_x1 0.48 ep_tap 2.88}]]
} -result {1
HR.5 block_shared row ROW_1: outer ptap strip at y = 10.080 um broken at x = 2.525..2.755 um}

test block-3 {cells 0.250 um apart still join their strips} -body {
    block_check block_0p250 [list [list N 0 {ep_tap 0 ep_inv_x1 0.48 ep_tap 2.65}]]
} -result {0
PASS block_0p250 HR.5: 2 outer strips of 1 row checked from end cap to end cap}

test block-4 {cells 0.255 um apart leave a gap of 5 nm in both strips} -body {
    block_check block_0p255 [list [list N 0 {ep_tap 0 ep_inv_x1 0.48 ep_tap 2.655}]]
} -result {1
HR.5 block_0p255 row ROW_0: outer ptap strip at y = 0.000 um broken at x = 2.525..2.530 um
HR.5 block_0p255 row ROW_0: outer ntap strip at y = 5.040 um broken at x = 2.525..2.530 um}

test block-5 {a row that ends in a logic cell fails} -body {
    block_check block_noend [list [list N 0 {ep_tap 0 ep_inv_x1 0.48}]]
} -result {1
HR.5 block_noend row ROW_0: right end is ep_inv_x1_2 (ep_inv_x1), not ep_tap}

test block-6 {a missing block or DEF fails} -body {
    lassign [block_case block_files [list [list N 0 $good_row]]] mag def
    list [string map [list $run_root RUN] [check block-nomag [dict create MAG_DIR $real \
            BLOCK_MAG [file join $run_root none.mag] BLOCK_DEF $def]]] \
        [string map [list $run_root RUN] [check block-nodef [dict create MAG_DIR $real BLOCK_MAG $mag \
            BLOCK_DEF [file join $run_root none.def]]]] \
        [check block-nodir [dict create BLOCK_MAG $mag BLOCK_DEF $def]]
} -result {{2
LOAD none RUN/none.mag: no such file} {2
LOAD block_files RUN/none.def: no such file} {2
ERROR MAG_DIR is not set}}

# Run folders are kept when a test failed
set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures} {
    puts "run folders kept in $run_root"
} else {
    file delete -force $run_root
}
