# Runs every tests/*.test in its own tclsh and totals the tcltest counts
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]

set passed 0
set failed 0
set skipped 0
if {![llength $files]} {
    puts "no test files in $here"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output]
    puts $output
    set summary {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$}
    if {![regexp -line $summary $output -> total file_passed file_skipped file_failed]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $file_failed
    if {$status && !$file_failed} {
        puts "$name: tclsh ended with an error, counted as one failure"
        incr failed
    }
}

if {$skipped} {
    puts "$skipped skipped (known misses and unmet constraints, see tests/misses.md)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
