package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. char verilog.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] verilog-test-[pid]]
file mkdir $scratch

# FIXTURES
# Tables whose entries grow along both indices, so the stated point is neither end of the range
proc rows {base} {
    set rows {}
    foreach row {0 1 2} {
        lappend rows [lmap column {0 1 2} {expr {$base + $row * 0.1 + $column * 0.01}}]
    }
    return $rows
}

proc timing {related rise fall} {
    return [dict create related $related type combinational sense negative_unate \
        cell_rise [rows $rise] cell_fall [rows $fall] rise_transition [rows 0.3] fall_transition [rows 0.4]]
}

set slews {0.0186 0.0966 0.3294}
set loads {0.001 0.006 0.0234}
set nand2 [dict create name ep_nand2_x1 kind combinational area 12.096 leakage {} pins [list \
    [dict create name A direction input capacitance 0.003 rise_capacitance 0.003 fall_capacitance 0.003] \
    [dict create name B direction input capacitance 0.003 rise_capacitance 0.003 fall_capacitance 0.003] \
    [dict create name Y direction output function "!(A&B)" \
        timing [list [timing A 1 2] [timing B 3 4]] power {}]]]
set library [liberty::parse [liberty::write [dict create name test vdd 1.2 temp 25 \
    slews $slews loads $loads cells [list $nand2]]]]

# A flop whose setup is greater for D falling and whose hold is greater for D rising
proc flop_entry {setup_rise setup_fall hold_rise hold_fall} {
    set timing [dict create related CK type rising_edge sense non_unate \
        cell_rise [rows 0.1] cell_fall [rows 0.15] rise_transition [rows 0.3] fall_transition [rows 0.4]]
    return [dict create name ep_jamb_dff kind sequential area 67.7376 leakage {} \
        ff {variable IQ next_state D clocked_on CK} pins [list \
        [dict create name D direction input capacitance 0.005 rise_capacitance 0.005 fall_capacitance 0.005 \
            constraints [list \
                [dict create related CK type setup_rising rise_constraint [rows $setup_rise] fall_constraint [rows $setup_fall]] \
                [dict create related CK type hold_rising rise_constraint [rows $hold_rise] fall_constraint [rows $hold_fall]]]] \
        [dict create name CK direction input clock true capacitance 0.006 rise_capacitance 0.006 fall_capacitance 0.006] \
        [dict create name Q direction output function IQ timing [list $timing] power {}]]]
}

proc flop_library {entry} {
    return [liberty::parse [liberty::write [dict create name test vdd 1.2 temp 25 slews $::slews loads $::loads \
        constraint_slews {0.0186 0.3294 1.263} cells [list $entry]]]]
}
set flop_library [flop_library [flop_entry 0.1 0.12 -0.3 -0.35]]

# MODELS
test model-1 {specify delays are the table entries at the stated point, inside each table's range} -body {
    set text [verilog::model ep_nand2_x1 $library lib/test.lib]
    regexp {\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);} $text -> a_rise a_fall
    regexp {\(B => Y\) = \(([0-9.]+), ([0-9.]+)\);} $text -> b_rise b_fall
    set inside 1
    foreach value [list $a_rise $a_fall $b_rise $b_fall] base {1 2 3 4} {
        set table [rows $base]
        set least [lindex $table 0 0]
        set most [lindex $table end end]
        if {$value <= $least || $value >= $most} {
            set inside 0
        }
    }
    list $a_rise $a_fall $b_rise $b_fall $inside
} -result {1.110 2.110 3.110 4.110 1}

test model-2 {header, ports and function} -body {
    set lines [split [verilog::model ep_nand2_x1 $library lib/test.lib] \n]
    list [string match "// Written by make verilog*lib/test.lib*" [lindex $lines 0]] \
        [lindex $lines 3] [lsearch -inline $lines {  assign*}]
} -result {1 {module ep_nand2_x1 (A, B, Y);} {  assign Y = ~(A&B);}}

test model-3 {a cell missing from the Liberty fails} -body {
    verilog::model ep_inv_x1 $library lib/test.lib
} -returnCodes error -result {Liberty cell ep_inv_x1 not found}

test model-4 {a stated point off the table's index fails} -setup {
    set saved $verilog::point
    set verilog::point {0.0966 0.007}
} -body {
    verilog::model ep_nand2_x1 $library lib/test.lib
} -cleanup {
    set verilog::point $saved
} -returnCodes error -match glob -result {0.007 is not an index point*}

test model-5 {a cell with no arcs has no specify block and needs no Liberty cell} -body {
    regexp {specify} [verilog::model ep_tap $library lib/test.lib]
} -result 0

test model-6 {an operator the writer does not handle fails} -body {
    verilog::expression "A^B"
} -returnCodes error -result {function 'A^B' holds an operator that is not handled}

test main-1 {missing Liberty fails} -body {
    verilog::main [list -lib [file join $scratch nokit.lib] -out $scratch]
} -returnCodes error -match glob -result {Liberty not found: *nokit.lib}

test main-2 {unknown option fails} -body {
    verilog::main {-corner nokit}
} -returnCodes error -match glob -result {usage:*}

test model-7 {a flop takes CK to Q at the stated point and the greater setup and hold at the constraint point} -body {
    set text [verilog::model ep_jamb_dff $flop_library lib/test.lib]
    regexp {\(posedge CK => \(Q \+: D\)\) = \(([0-9.]+), ([0-9.]+)\);} $text -> rise fall
    regexp {\$setuphold\(posedge CK, D, ([-0-9.]+), ([-0-9.]+), notifier\);} $text -> setup hold
    list $rise $fall $setup $hold [regexp -line {^  always @\(posedge CK\) IQ <= D;$} $text] \
        [regexp -line {^  always @\(notifier\) IQ <= 1'bx;$} $text] [regexp -line {^  assign Q = IQ;$} $text]
} -result {0.210 0.260 0.230 -0.190 1 1 1}

test model-8 {setup and hold are the greater of rise and fall in both orders, each inside its tables} -body {
    set library [flop_library [flop_entry 0.12 0.1 -0.35 -0.3]]
    set text [verilog::model ep_jamb_dff $library lib/test.lib]
    regexp {\$setuphold\(posedge CK, D, ([-0-9.]+), ([-0-9.]+), notifier\);} $text -> setup hold
    set inside [expr {$setup > 0.1 && $setup < 0.12 + 0.22 && $hold > -0.35 && $hold < -0.3 + 0.22}]
    list $setup $hold $inside
} -result {0.230 -0.190 1}

test model-9 {a flop without its hold table fails} -body {
    set entry [flop_entry 0.1 0.12 -0.3 -0.35]
    set pins [dict get $entry pins]
    set data [lindex $pins 0]
    dict set data constraints [lrange [dict get $data constraints] 0 0]
    verilog::model ep_jamb_dff [flop_library [dict replace $entry pins [lreplace $pins 0 0 $data]]] lib/test.lib
} -returnCodes error -result {no timing from CK to D (hold_rising) in cell ep_jamb_dff}

# SIMULATION
# The model at the fixture's figures: CK to Q 0.210 ns rising and 0.260 ns falling, setup 0.230 ns
set bench {`timescale 1ns/1ps
module bench;
  reg D = 0, CK = 0;
  wire Q;
  realtime start;
  ep_jamb_dff dut (.D(D), .CK(CK), .Q(Q));
  initial begin
    #1 CK = 1;
    #1 CK = 0;
    #1 D = 1;
    #1 $display("HELD %b", Q);
    CK = 1;
    start = $realtime;
    @(Q) $display("RISE %b %.3f", Q, $realtime - start);
    #1 CK = 0;
    #1 D = 0;
    #1 CK = 1;
    start = $realtime;
    @(Q) $display("FALL %b %.3f", Q, $realtime - start);
    #1 CK = 0;
    #1 D = 1;
    #0.1 CK = 1;
    #1 $display("VIOLATION %b %b", dut.notifier, Q);
    $finish;
  end
endmodule
}

proc simulate {} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found"
        }
    }
    set dir [file join $::scratch sim]
    file mkdir $dir
    spice::write_text [file join $dir ep_jamb_dff.v] [verilog::model ep_jamb_dff $::flop_library lib/test.lib]
    spice::write_text [file join $dir bench.v] $::bench
    exec iverilog -gspecify -o [file join $dir bench.vvp] [file join $dir bench.v] [file join $dir ep_jamb_dff.v] 2>@1
    return [exec vvp [file join $dir bench.vvp] 2>@1]
}

test sim-1 {Icarus captures on the rising edge only, with the specify delays of CK to Q} -body {
    set output [simulate]
    list [regexp -line {^HELD 0$} $output] [regexp -line {^RISE 1 0\.210$} $output] [regexp -line {^FALL 0 0\.260$} $output]
} -result {1 1 1}

test sim-2 {a setup violation toggles the notifier and makes Q unknown} -constraints knownMiss -body {
    regexp -line {^VIOLATION [01] x$} [simulate]
} -result 1

cleanupTests
file delete -force $scratch
