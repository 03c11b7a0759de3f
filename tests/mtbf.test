package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set tool [file join $tests .. tools mtbf.tcl]
source $tool

proc run_tool {args} {
    list [catch {exec [info nameofexecutable] $::tool {*}$args 2>@1} output] $output
}

# LECTURE EXAMPLE
# t_a 200 ps, 500 MHz, T_w 4.2 ns and tau 200 ps give 7.6e-11
test lecture-1 {the lecture example gives 7.6e-11} -body {
    format %.2g [mtbf::failure 200e-12 500e6 [expr {4.2e-9 / 200e-12}]]
} -result 7.6e-11

test lecture-2 {the command prints the lecture example and its MTBF at 1 MHz of data} -body {
    run_tool -ta 200e-12 -fclock 500e6 -tau 200e-12 -tw 4.2e-9 -fdata 1e6
} -result {0 {exponent = 21
psf = 7.58256e-11
mtbf_s = 13188.2}}

# FLOPS IN A CHAIN
test chain-1 {two flops at 500 MHz resolve for one period less setup and CK-to-Q: 9.1e-5} -body {
    format %.2g [mtbf::failure 200e-12 500e6 [mtbf::exponent 2 2e-9 0.6e-9 200e-12]]
} -result 9.1e-05

test chain-2 {three flops resolve for two such intervals, 0.1 exp(-14)} -body {
    set value [mtbf::failure 200e-12 500e6 [mtbf::exponent 3 2e-9 0.6e-9 200e-12]]
    list [format %.4g $value] [expr {abs($value - 0.1 * exp(-14)) < 1e-20}]
} -result {8.315e-08 1}

test chain-3 {slack after the last flop counts only when it is stated} -body {
    list [format %.3g [mtbf::waiting 2 2e-9 0.6e-9]] [format %.3g [mtbf::waiting 2 2e-9 0.6e-9 0.5e-9]]
} -result {1.4e-09 1.9e-09}

test chain-4 {the command takes flops and overhead} -body {
    run_tool -ta 200e-12 -fclock 500e6 -tau 200e-12 -flops 2 -overhead 0.6e-9
} -result {0 {exponent = 7
psf = 9.11882e-05}}

# MASTER AND SLAVE
# 8 ns clock, master tau 240 ps, slave tau 2 ns: 4/0.24 + 4/2 = 18.67 where 8/0.24 = 33.3
test slave-1 {the high phase resolves with the master tau and the low phase with the slave tau} -body {
    list [format %.2f [mtbf::exponent 2 8e-9 0 240e-12 2e-9 0.5]] [format %.2f [mtbf::exponent 2 8e-9 0 240e-12]]
} -result {18.67 33.33}

test slave-2 {setup and CK-to-Q come out of the low phase} -body {
    format %.3f [mtbf::exponent 2 8e-9 1e-9 240e-12 2e-9 0.5]
} -result 18.167

test slave-3 {stated slack counts at the greater tau, whichever of the two it is} -body {
    list [format %.3f [expr {[mtbf::exponent 2 8e-9 0 240e-12 2e-9 0.5 1e-9] - [mtbf::exponent 2 8e-9 0 240e-12 2e-9 0.5]}]] \
        [format %.3f [expr {[mtbf::exponent 2 8e-9 0 2e-9 240e-12 0.5 1e-9] - [mtbf::exponent 2 8e-9 0 2e-9 240e-12 0.5]}]]
} -result {0.500 0.500}

test slave-4 {equal master and slave taus give the single-tau exponent} -body {
    expr {abs([mtbf::exponent 3 2e-9 0.6e-9 200e-12 200e-12 0.5] - [mtbf::exponent 3 2e-9 0.6e-9 200e-12]) < 1e-12}
} -result 1

# BAD INPUT
test input-1 {a zero t_a fails} -body {
    run_tool -ta 0 -fclock 500e6 -tau 200e-12 -tw 4.2e-9
} -match glob -result {1 {mtbf.tcl: t_a must be a positive number, got '0'*}}

test input-2 {a negative tau fails} -body {
    list [catch {mtbf::exponent 2 2e-9 0.6e-9 -200e-12} message] $message
} -result {1 {tau must be a positive number, got '-200e-12'}}

test input-3 {a missing argument fails with the usage} -body {
    run_tool -ta 200e-12 -fclock 500e6 -tw 4.2e-9
} -match glob -result {1 {mtbf.tcl: -tau is missing; usage: mtbf.tcl*}}

test input-4 {a garbled number fails} -body {
    run_tool -ta 200e-12 -fclock 5OO e6 -tau 200e-12 -tw 4.2e-9
} -match glob -result {1 {mtbf.tcl: usage: mtbf.tcl*}}

test input-5 {a garbled frequency fails} -body {
    run_tool -ta 200e-12 -fclock 5OOe6 -tau 200e-12 -tw 4.2e-9
} -match glob -result {1 {mtbf.tcl: f_clock must be a positive number, got '5OOe6'*}}

test input-6 {setup and CK-to-Q as long as the period fail} -body {
    list [catch {mtbf::waiting 2 2e-9 2e-9} message] $message
} -result {1 {setup and CK-to-Q (2e-9 s) leave no time in a period of 2e-9 s}}

test input-7 {a chain of no flops fails} -body {
    list [catch {mtbf::waiting 0 2e-9 0.6e-9} message] $message
} -result {1 {the number of flops must be a whole number of at least 1, got '0'}}

test input-8 {a duty of 1 or more fails} -body {
    list [catch {mtbf::exponent 2 8e-9 0 240e-12 2e-9 1.0} message] $message
} -result {1 {duty must be under 1, got '1.0'}}

cleanupTests
