package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. bench sizing run.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sizing-test-[pid]]
file mkdir $scratch

# FIXTURES
set nand2 {.SUBCKT ep_nand2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y B net1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS}

set good_log "RESULT tplh 5e-11\nRESULT tphl 4e-11\nRESULT trise 8e-11\nRESULT tfall 6e-11
RESULT slew_in_rise 2e-11\nRESULT slew_in_fall 2e-11\nRESULT qrise 4.5e-15\nRESULT qfall -4.5e-15
RESULT ylow 1e-6\nRESULT yhigh 1.2\n"

proc values {args} {
    set values [dict create tplh 5e-11 tphl 4e-11 trise 8e-11 tfall 6e-11 ylow 0 yhigh 1.2]
    return [dict merge $values $args]
}

# NETLISTS
test resize-1 {devices become X cards with the new widths} -body {
    set lines [sizing::resize [split $nand2 \n] 0.80 0.72]
    list [sizing::cdl_widths $lines] [llength [lsearch -all -regexp $lines {^X}]]
} -result {{0.80 0.72} 4}

test widths-1 {unequal widths in one polarity fail} -body {
    sizing::cdl_widths [split [string map {"MN1 Y B net1 VSS sg13_lv_nmos w=0.74u" "MN1 Y B net1 VSS sg13_lv_nmos w=0.80u"} $nand2] \n]
} -returnCodes error -match glob -result {expected one sg13_lv_nmos width*}

test widths-2 {kit widths in nanometres} -body {
    sizing::cdl_widths {{XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n} {XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n}}
} -result {0.74 1.12}

test fingers-1 {widths at the layout limits} -body {
    list [sizing::check_fingers 0.30 0.30] [sizing::check_fingers 0.80 1.26]
} -result {{} {}}

test fingers-2 {n finger just past its limits} -body {
    list [catch {sizing::check_fingers 0.81 1.00}] [catch {sizing::check_fingers 0.29 1.00}]
} -result {1 1}

test fingers-3 {p finger just past its limits} -body {
    sizing::check_fingers 0.80 1.27
} -returnCodes error -result {p finger 1.27 um is outside the layout's 0.30 to 1.26 um}

test fingers-4 {garbled width} -body {
    sizing::check_fingers 0.8O 1.00
} -returnCodes error -match glob -result {n finger 0.8O um is outside*}

# DECKS
test deck-1 {nand2 bench switches B with A high, four loads and three side copies} -body {
    set subckt [sizing::resize [split $nand2 \n] 0.80 0.72]
    set driver {{.subckt sg13g2_inv_1 Y A VDD VSS} .ends}
    set job [dict create name test kind bench cell ep_nand2_x1 pin B corner tt_0p60V_27C \
        load fo4 edge fo4 subckt $subckt driver $driver]
    set deck [sizing::deck $job {models cornerMOSlv.lib}]
    list [regexp -line {^XDUT vdd a_dut y vdd 0 ep_nand2_x1$} $deck] \
        [regexp -all -line {^XLOAD\d vdd y load\d vdd 0 ep_nand2_x1$} $deck] \
        [regexp -all -line {^XSIDE\d vdd a side\d vdd 0 ep_nand2_x1$} $deck] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -line {^VDD vdd 0 0.6$} $deck]
} -result {1 4 3 1 1}

test deck-2 {light edge has no side copies} -body {
    dict set job edge light
    regexp {XSIDE} [sizing::deck $job {models cornerMOSlv.lib}]
} -result 0

# RESULTS
test results-1 {a run reads every measure and checks the levels} -body {
    dict get [sizing::read_run [dict create corner tt_1p20V_25C] $good_log] tphl
} -result 4e-11

test results-2 {a run whose output stays low fails} -body {
    sizing::read_run [dict create corner tt_1p20V_25C] [string map {"RESULT yhigh 1.2" "RESULT yhigh 0.3"} $good_log]
} -returnCodes error -result {output did not settle high (0.3 V)}

test settled-1 {low level just inside the margin} -body {
    sizing::check_settled [values ylow 0.0599] 1.2
} -result {}

test settled-2 {low level just past the margin} -body {
    sizing::check_settled [values ylow 0.0601] 1.2
} -returnCodes error -result {output did not settle low (0.0601 V)}

test settled-3 {high level just past the margin} -body {
    sizing::check_settled [values yhigh 1.1399] 1.2
} -returnCodes error -result {output did not settle high (1.1399 V)}

test settled-4 {negative delay} -body {
    sizing::check_settled [values tphl -1e-12] 1.2
} -returnCodes error -result {tphl is not positive}

test within-1 {just inside the tolerance, above and below} -body {
    list [sizing::within 129.9 100 0.30] [sizing::within 70.1 100 0.30]
} -result {1 1}

test within-2 {just past the tolerance, above and below} -body {
    list [sizing::within 130.1 100 0.30] [sizing::within 69.9 100 0.30]
} -result {0 0}

# KIT AND OPTIONS
test kit-1 {kit missing under PDK_ROOT} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch nokit]
} -body {
    sizing::kit_files
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {kit file not found: *nokit*}

test options-1 {zero workers} -body {
    sizing::main {-jobs 0}
} -returnCodes error -result {-jobs must be a positive integer, got '0'}

test options-2 {unknown edge} -body {
    sizing::main {-edge ramp}
} -returnCodes error -result {-edge must be fo4 or light, got 'ramp'}

test options-3 {option without value} -body {
    sizing::main {-jobs}
} -returnCodes error -match glob -result {usage:*}

test options-4 {ngspice missing from PATH} -setup {
    set savedpath $::env(PATH)
    set ::env(PATH) [file join $scratch nokit]
    array unset ::auto_execs ngspice
} -body {
    sizing::main {-jobs 1}
} -cleanup {
    set ::env(PATH) $savedpath
    array unset ::auto_execs ngspice
} -returnCodes error -result {ngspice not found}

# RUNNER
proc fake_ngspice {script} {
    set bin [file join $::scratch fakebin]
    file mkdir $bin
    set path [file join $bin ngspice]
    spice::write_text $path "#!/bin/sh\n$script\n"
    file attributes $path -permissions 0755
    return $bin
}

proc fake_job {name} {
    set dir [file join $::scratch runs $name]
    file mkdir $dir
    spice::write_text [file join $dir deck.sp] "* $name\n"
    return [dict create name $name corner tt_1p20V_25C dir $dir]
}

test runner-1 {a run that misses a measurement stops the bench with its deck} -setup {
    set savedpath $::env(PATH)
    set log [string map {"RESULT yhigh 1.2" "RESULT yhigh "} $good_log]
    set ::env(PATH) [fake_ngspice "printf '[string map {\n \\n} $log]'"]:$savedpath
} -body {
    spice::run_all [list [fake_job missing]] 2 sizing::read_run
} -cleanup {
    set ::env(PATH) $savedpath
} -returnCodes error -match glob -result {*runs/missing/deck.sp: yhigh is not a number*}

test runner-2 {complete runs give their values} -setup {
    set savedpath $::env(PATH)
    set ::env(PATH) [fake_ngspice "printf '[string map {\n \\n} $good_log]'"]:$savedpath
} -body {
    set results [spice::run_all [list [fake_job one] [fake_job two] [fake_job three]] 2 sizing::read_run]
    list [lsort [dict keys $results]] [dict get $results two tplh]
} -cleanup {
    set ::env(PATH) $savedpath
} -result {{one three two} 5e-11}

cleanupTests
file delete -force $scratch
