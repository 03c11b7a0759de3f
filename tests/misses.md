# Known misses

A known miss is a test case that fails today. It stays in its test file under the tcltest constraint knownMiss and is listed here with its cause, so CI passes while the fault stays on record. The constraint is left undefined in the test files, which makes tcltest skip those cases. tests/all.tcl prints the number of skipped tests above its final count, and `tclsh tests/all.tcl -constraints knownMiss` runs the misses as well.

## hardening.test

There are no known misses. Each fault layout in tests/cases/hardening fails the rule it was made for, and the three real cells pass.

## char.test, liberty.test, verilog.test, compare.test and ngspice.test

There are no known misses. The switch-level cells of tests/cases/char/ideal meet their hand figures within the tolerances that doc/characterisation.md gives.
