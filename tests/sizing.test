package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. bench sizing run.tcl]
source [file join [file dirname [file normalize [info script]]] .. bench sizing jamb.tcl]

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

# JAMB FLOP FIXTURES
set jamb_cdl {.SUBCKT ep_jamb_dff D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B
MN0 CKN CK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 CKN CK VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN1 CKS CK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP1 CKS CK VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN8 A CKN S3 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN9 S3 D VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP16 A B VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MP18 SA CKS SA2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN26 Q SA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS}
set jamb_lines [split $jamb_cdl \n]

set clocked_job [dict create kind clocked values {0 1 0} vdd 1.2 \
    measures {ckq_rise ckq_fall q_0 q_1 q_2} timed {ckq_rise ckq_fall}]
set write_job [dict create kind write direction rise vdd 0.6 \
    measures {write a_before b_before a_after b_after} timed write]

proc jamb_log {defaults args} {
    set lines {}
    dict for {name value} [dict merge $defaults $args] {
        lappend lines "RESULT $name $value"
    }
    return "Circuit: test\n[join $lines \n]\nNote: done\n"
}

proc clocked_log {args} {
    jamb_log {ckq_rise 1.93E-10 ckq_fall 1.98E-10 q_0 1E-6 q_1 1.2 q_2 1E-6} {*}$args
}

proc write_log {args} {
    jamb_log {write 6.6E-09 a_before 0.6 b_before 1E-7 a_after 1E-7 b_after 0.6} {*}$args
}

proc limits_file {text} {
    set path [file join $::scratch limits.toml]
    spice::write_text $path $text
    return $path
}

# JAMB MISMATCH
test jamb-match-1 {mismatch of unequal delays in both orders} -body {
    list [format %.3f [jamb::mismatch 100e-12 120e-12]] [format %.3f [jamb::mismatch 120e-12 100e-12]]
} -result {18.182 18.182}

test jamb-match-2 {mismatch just past 15 % fails in both orders} -body {
    list [catch {jamb::check_match 100e-12 116.3e-12 15} message] $message \
        [catch {jamb::check_match 116.3e-12 100e-12 15}]
} -result {1 {CK-to-Q mismatch of 15.07 % is over the limit of 15 %} 1}

test jamb-match-3 {mismatch just under 15 % passes in both orders} -body {
    list [format %.2f [jamb::check_match 100e-12 116.1e-12 15]] [format %.2f [jamb::check_match 116.1e-12 100e-12 15]]
} -result {14.90 14.90}

test jamb-match-4 {a zero or garbled delay fails} -body {
    list [catch {jamb::mismatch 0 1e-10}] [catch {jamb::mismatch 1e-10 1.O-10} message] $message
} -result {1 1 {CK-to-Q '1.O-10' is not a positive number}}

# JAMB LIMITS AND CORNERS
test jamb-limit-1 {the limit is the max of row jamb_ckq_match of the locked limits} -body {
    jamb::spec_limit $jamb::limits_file jamb_ckq_match max
} -result 15

test jamb-limit-2 {a missing row fails} -body {
    jamb::spec_limit [limits_file "\[\[spec\]\]\nname = \"jamb_tau\"\nmax = 65\n"] jamb_ckq_match max
} -returnCodes error -match glob -result {no spec jamb_ckq_match in *limits.toml}

test jamb-limit-3 {a limit that is not a number fails} -body {
    jamb::spec_limit [limits_file "\[\[spec\]\]\nname = \"jamb_ckq_match\"\nmax = \"15\"x\n"] jamb_ckq_match max
} -returnCodes error -match glob -result {*line 3 cannot be read*}

test jamb-limit-4 {a row without the limit fails} -body {
    jamb::spec_limit [limits_file "\[\[spec\]\]\nname = \"jamb_ckq_match\"\nmin = 15 # percent\n"] jamb_ckq_match max
} -returnCodes error -match glob -result {spec row jamb_ckq_match has no max in *}

test jamb-limit-5 {a missing limits file fails} -body {
    jamb::spec_limit [file join $scratch nokit limits.toml] jamb_ckq_match max
} -returnCodes error -match glob -result {limits file not found: *nokit*}

test jamb-corner-1 {both corners come from the locked limits} -body {
    list [jamb::read_corner $jamb::limits_file typ_1p20V_25C] [jamb::read_corner $jamb::limits_file slow_1p08V_125C]
} -result {{section mos_tt vdd 1.20 temp 25} {section mos_ss vdd 1.08 temp 125}}

test jamb-corner-2 {a process without a model section fails} -body {
    jamb::read_corner [limits_file "\[\[corner\]\]\nname = \"fast\"\nprocess = \"ff\"\nvdd = 1.32\ntemp = -40\n"] fast
} -returnCodes error -result {corner fast has an unknown process 'ff'}

# JAMB NETLIST
test jamb-rewrite-1 {devices become X cards with new widths, a device left out and a gate moved} -body {
    set lines [jamb::rewrite $jamb_lines {widths {MP16 0.80} remove {MN8 MN9} gates {MP18 CKN}}]
    list [llength [lsearch -all -regexp $lines {^X}]] [llength [lsearch -all -regexp $lines {^M}]] \
        [lsearch -inline $lines XP16*] [lsearch -inline $lines XP18*] [lsearch -all $lines XN8*]
} -result {7 0 {XP16 A B VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1} {XP18 SA CKN SA2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1} {}}

test jamb-rewrite-2 {an unknown device model fails} -body {
    jamb::rewrite [split [string map {"MN26 Q SA VSS VSS sg13_lv_nmos" "MN26 Q SA VSS VSS sg13_hv_nmos"} $jamb_cdl] \n] {}
} -returnCodes error -result {unexpected device model sg13_hv_nmos in: MN26 Q SA VSS VSS sg13_hv_nmos w=0.74u l=0.13u ng=1 m=1}

test jamb-rewrite-3 {a device that the schematic lacks fails, for every kind of change} -body {
    lmap change {{widths {MP17 0.80}} {remove {MN14}} {gates {MP20 CKN}}} {
        catch {jamb::rewrite $jamb_lines $change} message
        set message
    }
} -result {{the candidate changes MP17, which the schematic lacks} {the candidate changes MN14, which the schematic lacks} {the candidate changes MP20, which the schematic lacks}}

test jamb-rewrite-4 {a gate net that the schematic lacks fails} -body {
    jamb::rewrite $jamb_lines {gates {MP18 CKX}}
} -returnCodes error -result {gate net CKX of MP18 is not a net of the schematic}

test jamb-rewrite-5 {an unknown change or a garbled width fails} -body {
    list [catch {jamb::rewrite $jamb_lines {lengths {MP16 0.13}}} first] $first \
        [catch {jamb::rewrite $jamb_lines {widths {MP16 0.8O}}} second] $second
} -result {1 {unknown change 'lengths'} 1 {width of MP16 is not a positive number: '0.8O'}}

test jamb-rewrite-6 {every candidate of the bench applies to the schematic} -body {
    set schematic [spice::read_subckt [spice::read_text [file join $jamb::root cdl ep_jamb_dff.cdl]] ep_jamb_dff]
    dict map {candidate change} $jamb::candidates {
        llength [lsearch -all -regexp [jamb::rewrite $schematic $change] {^X}]
    }
} -result {cdl 46 pair_p120 46 pair_p180 46 pair_n160 44 stacks_2 42 slave_n030 46 slave_p060 46 slave_p_ckn 46}

# JAMB PERIOD SEARCH
test jamb-period-1 {no period of the list works} -body {
    jamb::least_period {5 0 10 0 20 0}
} -returnCodes error -result {the longest period of the list, 20 ns, does not work}

test jamb-period-2 {the longest period failing is never a pass, even when shorter ones work} -body {
    jamb::least_period {5 1 10 1 20 0}
} -returnCodes error -result {the longest period of the list, 20 ns, does not work}

test jamb-period-3 {least working period, outcomes given in both orders} -body {
    list [jamb::least_period {5 0 10 1 20 1}] [jamb::least_period {20 1 10 1 5 0}]
} -result {10 10}

test jamb-period-4 {a failing period above a working one sets the least} -body {
    jamb::least_period {5 1 10 0 20 1 50 1}
} -result 20

test jamb-period-5 {an empty or garbled outcome fails} -body {
    list [catch {jamb::least_period {}}] [catch {jamb::least_period {5 yes}} message] $message
} -result {1 1 {period outcome cannot be read: '5 yes'}}

# JAMB RESULTS
test jamb-results-1 {a clocked run gives both delays} -body {
    set outcome [jamb::read_run $clocked_job [clocked_log]]
    list [dict get $outcome works] [dict get $outcome ckq_rise] [dict get $outcome ckq_fall]
} -result {1 1.93E-10 1.98E-10}

test jamb-results-2 {a missing result fails} -body {
    jamb::read_run $clocked_job [string map {"RESULT q_2 1E-6\n" ""} [clocked_log]]
} -returnCodes error -result {no q_2 in the log}

test jamb-results-3 {a garbled result fails} -body {
    jamb::read_run $clocked_job [clocked_log ckq_fall 1.98E-1O]
} -returnCodes error -result {ckq_fall is not a number: '1.98E-1O'}

test jamb-results-4 {Q just inside the 10 % margins works} -body {
    dict get [jamb::read_run $clocked_job [clocked_log q_0 0.1199 q_1 1.0801]] works
} -result 1

test jamb-results-5 {Q just past either margin does not capture} -body {
    list [dict get [jamb::read_run $clocked_job [clocked_log q_0 0.1201]] misses] \
        [dict get [jamb::read_run $clocked_job [clocked_log q_1 1.0799]] works]
} -result {{{Q is 0.1201 V after clock edge 1, which clocked 0}} 0}

test jamb-results-6 {an unmeasured delay with Q settled fails} -body {
    jamb::read_run $clocked_job "Error: measure  ckq_rise  trig(TARG) : out of interval\n[clocked_log ckq_rise 0]"
} -returnCodes error -result {ckq_rise was not measured, although Q settled after every edge}

test jamb-results-7 {an unmeasured delay where Q missed is a failed capture} -body {
    set outcome [jamb::read_run $clocked_job "Error: measure  ckq_rise  trig(TARG) : out of interval\n[clocked_log ckq_rise 0 q_1 0.2]"]
    list [dict get $outcome works] [dict get $outcome ckq_rise]
} -result {0 {}}

test jamb-results-8 {a failed measure of a level is an ngspice error} -body {
    jamb::read_run $clocked_job "Error: measure  q_1  find : out of interval\n[clocked_log]"
} -returnCodes error -result {ngspice: Error: measure  q_1  find : out of interval}

test jamb-write-1 {a write in the window gives its time} -body {
    jamb::read_run $write_job [write_log]
} -result {written 1 write 6.6E-09}

test jamb-write-2 {a write that does not finish in the window is reported, not timed} -body {
    jamb::read_run $write_job "Error: measure  write  trig(TARG) : out of interval\n[write_log write 0 a_after 0.4 b_after 4E-4]"
} -result {written 0 write {}}

test jamb-write-3 {a master that starts in the wrong state fails} -body {
    jamb::read_run [dict replace $write_job direction fall] [write_log]
} -returnCodes error -result {the master did not start with A = 0 and B = 1 (0.6 V and 1E-7 V)}

test jamb-write-4 {a changed-over master without a write time fails} -body {
    jamb::read_run $write_job [write_log write 0]
} -returnCodes error -result {write was not measured, although A and B changed over}

# JAMB STIMULUS AND DECKS
test jamb-stimulus-1 {clock edges, data changes and checks} -body {
    set wave [jamb::clocking {0 1 0} 4e-9 1.2]
    set times [lmap {time level} [dict get $wave d] {format %.4g $time}]
    list [lmap time [dict get $wave edges] {format %.4g $time}] [lrange $times 1 end] \
        [lmap time [dict get $wave checks] {format %.4g $time}]
} -result {{2e-09 6e-09 1e-08} {3e-09 3.161e-09 7e-09 7.161e-09} {6e-09 1e-08 1.4e-08}}

test jamb-stimulus-2 {a period too short for the ramps fails} -body {
    jamb::clocking {0 1} 0.6e-9 1.2
} -returnCodes error -match glob -result {a period of 0.6e-9 s leaves no room*}

test jamb-stimulus-3 {the rising and falling edges for both starting values} -body {
    list [jamb::switching_edge {0 1 0 1} 1] [jamb::switching_edge {0 1 0 1} 0] \
        [jamb::switching_edge {1 0 1} 1] [jamb::switching_edge {1 0 1} 0] \
        [catch {jamb::switching_edge {0 0 1} 0}]
} -result {1 2 2 1 1}

test jamb-deck-1 {a clocked deck loads Q with 6 fF, holds the master state and measures at the right edges} -body {
    set job [dict merge $clocked_job [dict create name test section mos_tt temp 25 period 4e-9 step 4e-12 \
        subckt [jamb::rewrite $jamb_lines {}]]]
    set deck [jamb::deck $job cornerMOSlv.lib]
    list [regexp -line {^XDUT d ck q vdd 0 ep_jamb_dff$} $deck] [regexp -line {^CLOAD q 0 6e-15$} $deck] \
        [regexp -line {^\.ic v\(xdut\.a\)=1\.2 v\(xdut\.b\)=0$} $deck] [regexp -line {^set num_threads=1$} $deck] \
        [regexp -line {^meas tran ckq_rise trig v\(ck\) val=0.6 rise=1 td=6e-09 targ v\(q\) val=0.6 rise=1 td=6e-09$} $deck] \
        [regexp -line {^meas tran ckq_fall .* td=1e-08 targ v\(q\) val=0.6 fall=1 td=1e-08$} $deck] \
        [regexp -all -line {^meas tran q_\d find v\(q\)} $deck]
} -result {1 1 1 1 1 1 3}

test jamb-options-1 {zero workers, a garbled refinement, an unknown format and an unknown option fail} -body {
    lmap arguments {{-jobs 0} {-refine 1.5} {-format html} {-edge fo4}} {
        catch {jamb::main $arguments} message
        set message
    }
} -result {{-jobs must be a positive integer, got '0'} {-refine must be a positive integer, got '1.5'} {-format must be text or markdown, got 'html'} {usage: jamb.tcl ?-jobs N? ?-format text|markdown? ?-refine N?}}

# One short ngspice run of the schematic at the typical corner
test jamb-run-1 {the schematic clocks 0, 1 and 0 at typ within the mismatch limit} -setup {
    set saved_runs $jamb::runs
    set jamb::runs [file join $scratch jamb]
} -body {
    set schematic [spice::read_subckt [spice::read_text [file join $jamb::root cdl ep_jamb_dff.cdl]] ep_jamb_dff]
    set corners [dict create typ_1p20V_25C [jamb::read_corner $jamb::limits_file typ_1p20V_25C]]
    set job [lsearch -inline -index 1 -exact [jamb::jobs $schematic $corners] cdl-typ_1p20V_25C-ckq]
    spice::prepare [dict get $job dir] [jamb::deck $job [spice::models]]
    set outcome [dict get [spice::run_all [list $job] 1 jamb::read_run] cdl-typ_1p20V_25C-ckq]
    list [dict get $outcome works] [expr {[jamb::check_match [dict get $outcome ckq_rise] [dict get $outcome ckq_fall] \
        [jamb::spec_limit $jamb::limits_file jamb_ckq_match max]] < 15}]
} -cleanup {
    set jamb::runs $saved_runs
} -result {1 1}

cleanupTests
file delete -force $scratch
