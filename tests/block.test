package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root block simulate.tcl]
set simulate::tb [file join $root block cdc_handshake tb cdc_handshake_tb.v]
set rtl [file join $root block cdc_handshake rtl cdc_handshake.v]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] block-test-[pid]]
file mkdir $scratch

# FIXTURES
set good {RUN seed=1 words=3 period_a=10.000 period_b=7.300
LATENCY valid clk_a min=1 max=2 mean=1.33
LATENCY valid clk_b min=3 max=3 mean=3.00
LATENCY free clk_a min=7 max=9 mean=7.67
PASS words=3
/x/cdc_handshake_tb.v:176: $finish called at 20645000 (1ps)}

proc without {text pattern} {
    return [join [lsearch -all -inline -not -regexp [split $text \n] $pattern] \n]
}

# The RTL with one deliberate test bug from tests/faults applied to a copy
proc faulty {name} {
    global root rtl scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file mkdir [file join $copy block cdc_handshake rtl]
    file copy $rtl [file join $copy block cdc_handshake rtl]
    exec patch -s -p1 -d $copy < [file join $root tests faults $name.patch]
    return [file join $copy block cdc_handshake rtl cdc_handshake.v]
}

proc simulate_rtl {name source plusargs} {
    global scratch
    return [simulate::parse [simulate::run [file join $scratch $name] [list $simulate::tb $source] $plusargs]]
}

# PARSING
test parse-1 {a passing run gives its figures} -body {
    set result [simulate::parse $good]
    list [dict get $result words] [dict get $result latency {valid clk_b}] [dict get $result latency {free clk_a} max]
} -result {3 {min 3 max 3 mean 3.00} 9}

test parse-2 {a FAIL line fails the run} -body {
    simulate::parse "$good\nFAIL data_out differs from the word sent at 1 ps, after 2 words sent and 1 received"
} -returnCodes error -result {testbench failed: data_out differs from the word sent at 1 ps, after 2 words sent and 1 received}

test parse-3 {an unknown line fails the run} -body {
    simulate::parse "$good\nLATENCY valid clk_b min=3 max=three mean=3.00"
} -returnCodes error -result {unparsed line: LATENCY valid clk_b min=3 max=three mean=3.00}

test parse-4 {no PASS line fails the run} -body {
    simulate::parse [without $good {^PASS}]
} -returnCodes error -result {no PASS line in the output}

test parse-5 {a PASS count one short of the words sent fails the run} -body {
    simulate::parse [string map {{PASS words=3} {PASS words=2}} $good]
} -returnCodes error -result {PASS counts 2 words of 3}

test parse-6 {a missing latency line fails the run} -body {
    simulate::parse [without $good {^LATENCY free}]
} -returnCodes error -result {no LATENCY free clk_a line in the output}

test parse-7 {a run cut off before $finish fails} -body {
    simulate::parse [without $good {finish called}]
} -returnCodes error -result {no $finish line in the output}

test parse-8 {empty output fails} -body {
    simulate::parse ""
} -returnCodes error -result {no RUN line in the output}

# RUNNING
test run-1 {a missing source fails} -body {
    simulate::run [file join $scratch missing] [list $simulate::tb [file join $scratch nothing.v]] {}
} -returnCodes error -match glob -result {*nothing.v is missing}

test run-2 {a missing simulator fails} -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $scratch nobin]
    array unset ::auto_execs
    catch {simulate::run [file join $scratch nopath] [list $simulate::tb $rtl] {}} message
    set ::env(PATH) $path
    array unset ::auto_execs
    set message
} -result {iverilog is not on PATH}

test run-3 {a source that does not compile fails} -body {
    set broken [file join $scratch broken.v]
    set channel [open $broken w]
    puts $channel "module cdc_handshake (input clk_a; endmodule"
    close $channel
    simulate::run [file join $scratch broken] [list $simulate::tb $broken] {}
} -returnCodes error -match glob -result {*syntax error*}

# HAND FIGURES
# At equal 10 ns periods clk_b rises 1.67 ns before clk_a. The request is taken at clk_a edge 0 and
# seen on clk_b edges 1 and 2; valid and ack rise on clk_b edge 3, which falls between clk_a edges
# 2 and 3. ack is seen on clk_a edges 3 and 4 and drops req on edge 5; req low is seen on clk_b
# edges 6 and 7, ack falls on edge 8, and ack low is seen on clk_a edges 8 and 9, where busy falls.
test hand-1 {the RTL at equal periods meets the latencies counted from the four phases} -body {
    set result [simulate_rtl hand $rtl {+seed=5 +words=40 +period_a=10 +period_b=10}]
    lmap what {{valid clk_a} {valid clk_b} {free clk_a}} {
        list [dict get $result latency $what min] [dict get $result latency $what max]
    }
} -result {{2 2} {3 3} {9 9}}

test hand-2 {the RTL passes with clk_b slower and with clk_b faster} -body {
    set slow [simulate_rtl slow $rtl {+seed=6 +words=60 +period_a=10 +period_b=31.7}]
    set fast [simulate_rtl fast $rtl {+seed=7 +words=60 +period_a=31.7 +period_b=10}]
    list [dict get $slow passed] [dict get $fast passed]
} -result {60 60}

# PLANTED BUGS
test fault-1 {valid held for the whole request repeats words and fails} -body {
    simulate_rtl level [faulty handshake_level] {+seed=1 +words=40}
} -returnCodes error -match glob -result {testbench failed: valid with no word outstanding*}

test fault-2 {a sender that ignores busy loses words and fails} -body {
    simulate_rtl busy [faulty handshake_busy] {+seed=1 +words=40}
} -returnCodes error -match glob -result {testbench failed: *}

test fault-3 {one synchroniser stage passes the testbench but shows in the latency} -body {
    set result [simulate_rtl stage [faulty handshake_stage] {+seed=5 +words=40 +period_a=10 +period_b=10}]
    dict get $result latency {valid clk_b}
} -result {min 2 max 2 mean 2.00}

file delete -force $scratch
cleanupTests
