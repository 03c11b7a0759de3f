# Runs the cdc_handshake testbench in Icarus Verilog and reads its verdict and latencies
namespace eval simulate {
    variable tb block/cdc_handshake/tb/cdc_handshake_tb.v
}

# Compiles and runs one testbench; a compile error or a non-zero exit is raised
proc simulate::run {dir sources plusargs} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    foreach source $sources {
        if {![file exists $source]} {
            error "$source is missing"
        }
    }
    file mkdir $dir
    set image [file join $dir tb.vvp]
    file delete $image
    exec iverilog -g2012 -gspecify -o $image {*}$sources 2>@1
    return [exec vvp -n $image {*}$plusargs 2>@1]
}

# Reads the output of one run into a dict; any failure, unknown line or missing figure is raised
proc simulate::parse {text} {
    set result [dict create]
    set latency {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        } elseif {[regexp {^FAIL (.*)$} $line -> message]} {
            error "testbench failed: $message"
        } elseif {[regexp {^RUN seed=(\d+) words=(\d+) period_a=([0-9.]+) period_b=([0-9.]+)$} $line \
                -> seed words period_a period_b]} {
            dict set result seed $seed
            dict set result words $words
            dict set result period_a $period_a
            dict set result period_b $period_b
        } elseif {[regexp {^LATENCY (valid clk_a|valid clk_b|free clk_a) min=(\d+) max=(\d+) mean=([0-9.]+)$} $line \
                -> what min max mean]} {
            dict set latency $what [dict create min $min max $max mean $mean]
        } elseif {[regexp {^PASS words=(\d+)$} $line -> words]} {
            dict set result passed $words
        } elseif {[regexp {: warning: Timing checks are not supported\.$} $line]} {
            dict lappend result notes "Icarus Verilog runs no timing checks"
        } elseif {[regexp {: \$finish called at \d+ \(\d+[munpf]?s\)$} $line]} {
            dict set result finished 1
        } else {
            error "unparsed line: $line"
        }
    }
    foreach key {seed words passed finished} {
        if {![dict exists $result $key]} {
            error "no [dict get {seed RUN words RUN passed PASS finished {$finish}} $key] line in the output"
        }
    }
    if {[dict get $result passed] != [dict get $result words]} {
        error "PASS counts [dict get $result passed] words of [dict get $result words]"
    }
    foreach what {{valid clk_a} {valid clk_b} {free clk_a}} {
        if {![dict exists $latency $what]} {
            error "no LATENCY $what line in the output"
        }
    }
    dict set result latency $latency
    return $result
}

# One line of the report
proc simulate::row {name result} {
    set cells [list $name [dict get $result seed] [dict get $result words] \
        [dict get $result period_a] [dict get $result period_b]]
    foreach what {{valid clk_a} {valid clk_b} {free clk_a}} {
        set figures [dict get $result latency $what]
        lappend cells "[dict get $figures min] to [dict get $figures max], mean [dict get $figures mean]"
    }
    return "| [join $cells { | }] |"
}

# RUNS
# Each run: name, sources besides the testbench, plusargs
proc simulate::main {runs report} {
    variable tb
    set lines [list \
        "| Netlist | Seed | Words | clk_a (ns) | clk_b (ns) | send to valid, clk_a cycles | send to valid, clk_b cycles | send to busy low, clk_a cycles |" \
        "|---|---|---|---|---|---|---|---|"]
    set failed 0
    set number 0
    foreach {name sources plusargs} $runs {
        set dir [file join build/block/sim $name-[incr number]]
        if {[catch {parse [run $dir [list $tb {*}$sources] $plusargs]} result]} {
            puts "sim $name $plusargs: FAIL $result"
            incr failed
            continue
        }
        puts "sim $name $plusargs: PASS"
        lappend lines [row $name $result]
    }
    set channel [open $report w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set rtl    block/cdc_handshake/rtl/cdc_handshake.v
    set routed [list build/block/final.v {*}[lsort [glob -nocomplain verilog/ep_*.v]]]
    set runs [list \
        rtl    [list $rtl] {+seed=1 +words=300 +period_a=10 +period_b=7.3} \
        rtl    [list $rtl] {+seed=2 +words=300 +period_a=7.3 +period_b=10} \
        rtl    [list $rtl] {+seed=3 +words=300 +period_a=10 +period_b=31.7} \
        routed $routed     {+seed=1 +words=300 +period_a=10 +period_b=7.3} \
        routed $routed     {+seed=2 +words=300 +period_a=7.3 +period_b=10}]
    if {[catch {simulate::main $runs build/block/sim.md} failed]} {
        puts "sim: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
