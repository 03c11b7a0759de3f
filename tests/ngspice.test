package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tools ngspice.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ngspice-test-[pid]]
file mkdir $scratch

# FIXTURES
set nand2 {.SUBCKT ep_nand2_x1 A B Y VDD VSS
MN0 net1 A VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN1 Y B net1 VSS sg13_lv_nmos w=0.80u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=0.72u l=0.13u
.ENDS}

set good_log "Circuit: test\nRESULT delay 5e-11\nRESULT slew 4.1E-11\nNote: done\n"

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
    return [dict create name $name dir $dir]
}

proc read_two {job output} {
    return [spice::read_results $output {delay slew}]
}

# NETLISTS
test subckt-1 {subcircuit lines from .subckt to .ends} -body {
    set lines [spice::read_subckt $nand2 ep_nand2_x1]
    list [llength $lines] [spice::subckt_pins $lines]
} -result {6 {A B Y VDD VSS}}

test subckt-2 {missing subcircuit fails} -body {
    spice::read_subckt $nand2 ep_nor2_x1
} -returnCodes error -result {subcircuit ep_nor2_x1 not found}

test subckt-3 {subcircuit without .ends fails} -body {
    spice::read_subckt [string map {.ENDS ""} $nand2] ep_nand2_x1
} -returnCodes error -result {subcircuit ep_nand2_x1 has no .ends}

test subckt-4 {continuation line fails} -body {
    spice::read_subckt [string map {"MN0 net1 A VSS VSS" "MN0 net1 A VSS\n+ VSS"} $nand2] ep_nand2_x1
} -returnCodes error -result {continuation lines are not handled in ep_nand2_x1}

test instance-1 {pins are wired by name, not by position} -body {
    spice::instance DUT sg13g2_nand2_1 {Y A B VDD VSS} {A vdd B a_dut Y y VDD vdd VSS 0}
} -result {XDUT y vdd a_dut vdd 0 sg13g2_nand2_1}

test instance-2 {an unwired pin fails} -body {
    spice::instance DUT ep_nand2_x1 {A B Y VDD VSS} {A vdd Y y VDD vdd VSS 0}
} -returnCodes error -result {no net for pin B of ep_nand2_x1}

test number-1 {parameters keep more than six digits} -body {
    spice::number 1.0000000123e-9
} -result 1.0000000123e-09

# KIT
test kit-1 {kit missing under PDK_ROOT} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch nokit]
} -body {
    spice::models
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {kit file not found: *nokit*}

test kit-2 {spiceinit names every OSDI file by its absolute path and asks for one thread} -body {
    set text [spice::spiceinit]
    list [regexp -all -line {^osdi /\S+/ihp-sg13g2/libs.tech/ngspice/osdi/\S+\.osdi$} $text] \
        [regexp -line {^set num_threads=1$} $text]
} -result {4 1}

# RESULTS
test results-1 {complete log} -body {
    dict get [spice::read_results $good_log {delay slew}] slew
} -result 4.1E-11

test results-2 {failed measurement leaves an empty value} -body {
    spice::read_results [string map {"RESULT slew 4.1E-11" "RESULT slew "} $good_log] {delay slew}
} -returnCodes error -result {slew is not a number: ''}

test results-3 {missing value} -body {
    spice::read_results [string map {"RESULT slew 4.1E-11" ""} $good_log] {delay slew}
} -returnCodes error -result {no slew in the log}

test results-4 {empty log} -body {
    spice::read_results "" {delay}
} -returnCodes error -result {no delay in the log}

test results-5 {garbled value} -body {
    spice::read_results [string map {"RESULT delay 5e-11" "RESULT delay 5e-1x"} $good_log] {delay slew}
} -returnCodes error -result {delay is not a number: '5e-1x'}

test results-6 {garbled result line} -body {
    spice::read_results "RESULTdelay 5e-11\n$good_log" {delay slew}
} -returnCodes error -result {unreadable result line: 'RESULTdelay 5e-11'}

test results-7 {a name printed twice} -body {
    spice::read_results "$good_log\nRESULT delay 6e-11\n" {delay slew}
} -returnCodes error -result {delay is given twice}

test results-8 {an ngspice error line fails a complete log} -body {
    spice::read_results "Error: measure  delay  trig(TRIG) : out of interval\n$good_log" {delay slew}
} -returnCodes error -match glob -result {ngspice: Error*}

test results-9 {model library not loaded} -body {
    spice::read_results "Library psp103.osdi couldn't be loaded!\n$good_log" {delay slew}
} -returnCodes error -match glob -result {ngspice: *}

# WORKER POOL
test pool-1 {one crashed run among good ones fails the step with its deck} -setup {
    set savedpath $::env(PATH)
    set script "case \"\$(head -1 deck.sp)\" in\n*bad*) echo crashed; exit 3;;\n*) printf '[string map {\n \\n} $good_log]';;\nesac"
    set ::env(PATH) [fake_ngspice $script]:$savedpath
} -body {
    spice::run_all [list [fake_job good1] [fake_job bad] [fake_job good2] [fake_job good3]] 2 read_two
} -cleanup {
    set ::env(PATH) $savedpath
} -returnCodes error -match glob -result {*runs/bad/deck.sp: ngspice failed*}

test pool-1a {a run folder that is missing fails the step with its deck, after the others end} -setup {
    set savedpath $::env(PATH)
    set ::env(PATH) [fake_ngspice "sleep 1; printf '[string map {\n \\n} $good_log]'"]:$savedpath
} -body {
    set missing [dict create name missing dir [file join $scratch runs nokit]]
    list [catch {spice::run_all [list [fake_job first] $missing [fake_job third]] 2 read_two} message] \
        [string match {*runs/nokit/deck.sp: ngspice did not start*} $message] [array size spice::active] \
        [file exists [file join $scratch runs first ngspice.log]]
} -cleanup {
    set ::env(PATH) $savedpath
} -result {1 1 0 1}

test pool-2 {a run whose reader fails stops the step with its deck} -setup {
    set savedpath $::env(PATH)
    set ::env(PATH) [fake_ngspice "printf 'RESULT delay 5e-11\\n'"]:$savedpath
} -body {
    spice::run_all [list [fake_job short]] 1 read_two
} -cleanup {
    set ::env(PATH) $savedpath
} -returnCodes error -match glob -result {*runs/short/deck.sp: no slew in the log}

test pool-3 {complete runs give their values and the log is kept} -setup {
    set savedpath $::env(PATH)
    set ::env(PATH) [fake_ngspice "printf '[string map {\n \\n} $good_log]'"]:$savedpath
} -body {
    set results [spice::run_all [list [fake_job one] [fake_job two] [fake_job three]] 2 read_two]
    list [lsort [dict keys $results]] [dict get $results two delay] \
        [file exists [file join $scratch runs two ngspice.log]]
} -cleanup {
    set ::env(PATH) $savedpath
} -result {{one three two} 5e-11 1}

test pool-4 {progress counts runs done out of runs planned} -setup {
    set savedpath $::env(PATH)
    set ::env(PATH) [fake_ngspice "printf '[string map {\n \\n} $good_log]'"]:$savedpath
} -body {
    spice::run_all [list [fake_job one] [fake_job two]] 1 read_two test
} -cleanup {
    set ::env(PATH) $savedpath
} -output "test: 1 of 2 runs done\ntest: 2 of 2 runs done\n" -match glob -result *

test pool-5 {zero workers fail} -body {
    spice::run_all [list [fake_job one]] 0 read_two
} -returnCodes error -result {the worker limit must be a positive integer, got '0'}

test pool-6 {ngspice missing from PATH fails} -setup {
    set savedpath $::env(PATH)
    set ::env(PATH) [file join $scratch nokit]
    array unset ::auto_execs ngspice
} -body {
    spice::run_all [list [fake_job one]] 1 read_two
} -cleanup {
    set ::env(PATH) $savedpath
    array unset ::auto_execs ngspice
} -returnCodes error -result {ngspice not found}

test prepare-1 {a run folder gets its deck and spiceinit, and nothing left from before} -body {
    set dir [file join $scratch prepared]
    file mkdir $dir
    spice::write_text [file join $dir stale.txt] old
    spice::prepare $dir "* deck\n.end\n"
    lsort [glob -tails -directory $dir -nocomplain * .spiceinit]
} -result {.spiceinit deck.sp}

# CPU TIME
# A stat line whose command name holds a space and a parenthesis; utime, stime, cutime and
# cstime are 150, 50, 1000 and 200 ticks
proc stat_file {name text} {
    set path [file join $::scratch $name]
    spice::write_text $path $text
    return $path
}
set stat_line "4242 (tcl sh) x) S 1 4242 4242 0 -1 4194304 105 0 0 0 150 50 1000 200 20 0 1 0 55924 3366912 451\n"

test cpu-1 {CPU time sums this process and its waited children, past a command name with spaces} -body {
    set seconds [spice::cpu_seconds [stat_file stat_good $stat_line]]
    expr {abs($seconds - 1400.0 / [spice::clock_ticks]) < 1e-9}
} -result 1

test cpu-2 {this process's own CPU time reads as a non-negative number} -body {
    expr {[spice::cpu_seconds] >= 0}
} -result 1

test cpu-3 {a garbled tick count fails} -body {
    list [catch {spice::cpu_seconds [stat_file stat_garbled [string map {" 1000 " " 1O00 "} $stat_line]]} message] $message
} -result {1 {CPU time cannot be read from */stat_garbled: '1O00' is not a tick count}} -match glob

test cpu-4 {a stat line cut short fails} -body {
    list [catch {spice::cpu_seconds [stat_file stat_short "4242 (tclsh) S 1 4242 4242 0 -1 4194304 105 0 0 0 150 50\n"]} message] $message
} -result {1 {CPU time cannot be read from */stat_short: 13 fields}} -match glob

test cpu-5 {a missing stat file fails} -body {
    list [catch {spice::cpu_seconds [file join $scratch none]} message] $message
} -result {1 {CPU time cannot be read: *}} -match glob

cleanupTests
file delete -force $scratch
