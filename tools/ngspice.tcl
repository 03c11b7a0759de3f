namespace eval spice {
    variable active
    variable finished {}
    variable wake 0
}

# FILES
proc spice::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spice::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# KIT
proc spice::kit_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

proc spice::kit_file {args} {
    set path [file join [kit_root] {*}$args]
    if {![file readable $path]} {
        error "kit file not found: $path"
    }
    return $path
}

proc spice::models {} {
    return [kit_file libs.tech ngspice models cornerMOSlv.lib]
}

# The kit's own .spiceinit finds its OSDI files through $PDK, which names another kit
# on this machine, so each run folder gets one with absolute paths.
proc spice::spiceinit {} {
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi [kit_file libs.tech ngspice osdi $name.osdi]"
    }
    return "[join $lines \n]\n"
}

# Full precision, because ngspice's default of six digits limits a 1 ns offset to 1 fs
proc spice::number {value} {
    return [format %.15g $value]
}

# Every digit of a double, for offsets far below the times they are added to
proc spice::exact {value} {
    return [format %.17g $value]
}

# CPU TIME
# User and system time of this process and of every child it has waited for, in s.
# Each ngspice run is closed, so waited for, before the pool reads its log.
proc spice::cpu_seconds {{path /proc/self/stat}} {
    if {[catch {read_text $path} text]} {
        error "CPU time cannot be read: $text"
    }
    # The command name in parentheses may hold spaces, so fields are counted after it
    set close [string last ")" $text]
    if {$close < 0} {
        error "CPU time cannot be read from $path: no command name"
    }
    set fields [regexp -all -inline {\S+} [string range $text [expr {$close + 1}] end]]
    set ticks [lrange $fields 11 14]
    if {[llength $ticks] != 4} {
        error "CPU time cannot be read from $path: [llength $fields] fields"
    }
    foreach value $ticks {
        if {![string is wideinteger -strict $value] || $value < 0} {
            error "CPU time cannot be read from $path: '$value' is not a tick count"
        }
    }
    return [expr {[tcl::mathop::+ {*}$ticks] / double([clock_ticks])}]
}

proc spice::clock_ticks {} {
    variable ticks
    if {![info exists ticks]} {
        if {[catch {exec getconf CLK_TCK} value] || ![string is integer -strict $value] || $value < 1} {
            error "the clock tick rate cannot be read: $value"
        }
        set ticks $value
    }
    return $ticks
}

# NETLISTS
proc spice::read_subckt {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                lappend lines $line
            }
            continue
        }
        if {[string match +* $first]} {
            error "continuation lines are not handled in $name"
        }
        lappend lines $line
        if {$first eq ".ends"} {
            return $lines
        }
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    error "subcircuit $name not found"
}

proc spice::subckt_pins {lines} {
    set pins {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end] {
        if {[string first = $word] >= 0} break
        lappend pins $word
    }
    return $pins
}

proc spice::instance {name subckt pins nets} {
    set ordered {}
    foreach pin $pins {
        set key [string toupper $pin]
        if {![dict exists $nets $key]} {
            error "no net for pin $pin of $subckt"
        }
        lappend ordered [dict get $nets $key]
    }
    return "X$name [join $ordered] $subckt"
}

# RESULTS
# Decks echo "RESULT name value". Every name asked for must be there once, as a number.
proc spice::read_results {log names} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^Error} $line] || [regexp {couldn't be loaded} $line]} {
            error "ngspice: $line"
        }
        if {![string match RESULT* $line]} continue
        if {![regexp {^RESULT (\S+)\s*(.*)$} $line -> name value]} {
            error "unreadable result line: '$line'"
        }
        if {[dict exists $values $name]} {
            error "$name is given twice"
        }
        dict set values $name [string trim $value]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no $name in the log"
        }
        if {![string is double -strict [dict get $values $name]]} {
            error "$name is not a number: '[dict get $values $name]'"
        }
    }
    return $values
}

# WORKER POOL
# A job is a dict with name and dir, where dir holds deck.sp. reader is a command prefix
# called with the job and the log; it returns the job's values or raises an error.
proc spice::prepare {dir deck} {
    file delete -force $dir
    file mkdir $dir
    write_text [file join $dir .spiceinit] [spiceinit]
    write_text [file join $dir deck.sp] $deck
}

proc spice::launch {job} {
    variable active
    set here [pwd]
    cd [dict get $job dir]
    try {
        set channel [open {|ngspice -b deck.sp 2>@1} r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    set active($channel) [list $job ""]
    fileevent $channel readable [list ::spice::collect $channel]
}

proc spice::collect {channel} {
    variable active
    variable finished
    variable wake
    lassign $active($channel) job output
    append output [read $channel]
    if {![eof $channel]} {
        set active($channel) [list $job $output]
        return
    }
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message]} {
        set status "ngspice failed: $message"
    }
    write_text [file join [dict get $job dir] ngspice.log] $output
    unset active($channel)
    lappend finished [list $job $status $output]
    set wake 1
}

# Runs every job, at most limit at once. The first failure stops new launches,
# lets the running ones end and is raised with its deck's path.
proc spice::run_all {jobs limit reader {label ""}} {
    variable active
    variable finished
    if {![string is integer -strict $limit] || $limit < 1} {
        error "the worker limit must be a positive integer, got '$limit'"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found"
    }
    array unset active
    set finished {}
    set results [dict create]
    set failure ""
    set pending $jobs
    set done 0
    set planned [llength $jobs]
    while {[llength $pending] || [array size active]} {
        while {$failure eq "" && [llength $pending] && [array size active] < $limit} {
            set job [lindex $pending 0]
            set pending [lrange $pending 1 end]
            if {[catch {launch $job} message]} {
                set failure "[file join [dict get $job dir] deck.sp]: ngspice did not start: $message"
            }
        }
        if {$failure ne "" && ![array size active]} break
        vwait ::spice::wake
        foreach item $finished {
            lassign $item job status output
            incr done
            set deck [file join [dict get $job dir] deck.sp]
            if {$status eq "" && [catch {{*}$reader $job $output} values]} {
                set status $values
            }
            if {$status ne "" && $failure eq ""} {
                set failure "$deck: $status"
            }
            if {$status eq ""} {
                dict set results [dict get $job name] $values
            }
            if {$label ne ""} {
                puts "$label: $done of $planned runs done"
                flush stdout
            }
        }
        set finished {}
    }
    if {$failure ne ""} {
        error $failure
    }
    return $results
}
