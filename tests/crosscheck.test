package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. char crosscheck.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crosscheck-test-[pid]]
file mkdir $scratch

# FIXTURES
# Q as time, Q and CK triples: Q crosses 0.6 V upwards at 2.15 ns, then optionally back
proc wave {back final} {
    set points {}
    foreach {time q} [list 0 0 1.9e-9 0 2.1e-9 0.4 2.2e-9 0.8 2.5e-9 1.2 3e-9 $back 4.5e-9 $final] {
        lappend points $time $q 1.2
    }
    return $points
}

proc write_wave {name lines} {
    set path [file join $::scratch $name]
    spice::write_text $path [join $lines \n]
    return $path
}

# WAVEFORMS
test delay-1 {CK-to-Q from the clock's 50 % point to Q's crossing} -body {
    format %.1f [expr {[crosscheck::delay [wave 1.2 1.2] 1.2 1] * 1e12}]
} -result 150.0

test delay-2 {Q that swings back, or ends short of 90 %, has no delay} -body {
    list [crosscheck::delay [wave 0.5 1.2] 1.2 1] [crosscheck::delay [wave 1.2 1.07] 1.2 1] \
        [expr {[crosscheck::delay [wave 1.2 1.09] 1.2 1] ne ""}]
} -result {{} {} 1}

test read-1 {a waveform file cut short, or with a garbled line, fails} -body {
    set lines {}
    for {set index 0} {$index < 40} {incr index} {
        lappend lines " [expr {$index * 1e-10}] 0.0 [expr {$index * 1e-10}] 1.2"
    }
    list [catch {crosscheck::read_wave [write_wave short $lines] 4.5e-9} first] [string match {*is cut short} $first] \
        [catch {crosscheck::read_wave [write_wave garbled [lreplace $lines 3 3 " 3e-10 0.0 3e-10"]] 3e-9} second] \
        [string match {*holds ' 3e-10 0.0 3e-10'} $second] \
        [catch {crosscheck::read_wave [file join $scratch nokit] 0} third] [string match {no waveform *} $third]
} -result {1 1 1 1 1 1}

# EDGE
test least-1 {a delay at 1.10 times the reference passes, and just past it does not} -body {
    list [crosscheck::least_passing {10 1.3e-10 20 1.1e-10 30 1.0e-10} 1.0e-10 1.10] \
        [crosscheck::least_passing {10 1.3e-10 20 1.1001e-10 30 1.0e-10} 1.0e-10 1.10]
} -result {20 30}

test least-2 {the edge is the least offset from which every larger one passes, wherever a lone pass sits} -body {
    list [crosscheck::least_passing {0 1.0e-10 10 {} 20 1.05e-10 30 1.0e-10} 1.0e-10 1.10] \
        [crosscheck::least_passing {0 {} 10 1.0e-10 20 {} 30 1.0e-10} 1.0e-10 1.10]
} -result {20 30}

test least-3 {a sweep in which nothing passes fails} -body {
    crosscheck::least_passing {0 {} 10 1.2e-10} 1.0e-10 1.10
} -returnCodes error -result {no offset of the sweep passes}

cleanupTests
file delete -force $scratch
