# Known misses

A known miss is a test case that fails today. It stays in its test file under the tcltest constraint knownMiss and is listed here with its cause, so CI passes while the fault stays on record. The constraint is left undefined in the test files, which makes tcltest skip those cases. tests/all.tcl prints the number of skipped tests above its final count, and `tclsh tests/all.tcl -constraints knownMiss` runs the misses as well.

## hardening.test

There are no known misses. The HR.5 blocks that the test writes (two rows, an empty site, cells 0.250 and 0.255 um apart, a row without its end cap) give the expected verdicts. Each fault layout in tests/cases/hardening fails the rule it was made for, the HR.3 layouts at or just past the limit pass, and the four real cells pass, ep_jamb_dff with both of its latches measured.

## char.test, crosscheck.test, liberty.test, compare.test, lib_change.test, ngspice.test and sizing.test

There are no known misses. The switch-level cells of tests/cases/char/ideal meet their hand figures within the tolerances that doc/characterisation.md gives. Four weaknesses are not cases.

- The characterisation of ep_jamb_dff at both corners still takes about 1600 to 1700 s of CPU with four workers, 1.8 to 1.9 times its budget of 15 CPU-minutes. Its CK-to-Q and input runs alone take about 680 s, and its counted constraint trials at the fastest slews run at a step of 1.24 ps (Characterisation, Cost). No test holds a count for it.
- The search for setup and hold gives the same entry as a bisection of the full bracket only where passing grows with the offset, which the tests show on sources that do so but nothing checks on the cell itself, beyond the comparison of the full library with the committed one.
- If ngspice gives up on the snapshot run of an entry, every trial of that entry runs from time 0. The entry stays correct and only costs more, and the run's count of restarted trials shows it, but nothing fails or warns.
- The hold of D rising at the fastest slews at slow lies on a picosecond boundary. It moved by 1 ps when KLU replaced Sparse and by 1 ps back with the restart, so any change of the integration may move it again.

## meta.test and mtbf.test

There are no known misses. The ideal latch meets its hand tau within 1 % on both sides and with its balance point on a bracket edge, the 370 ns latch and the 0.6 V latch with a slow write meet theirs within 1 %, and the ideal flip-flop's slave meets its hand tau within 1 % on four points. The kit's sg13g2_inv_1 and our CK-to-Q meet their Liberty within 1 %. Four weaknesses are not cases yet.

- The t_a estimate takes the far side of each balance point from the other edge's fit, and no test or second simulation checks that side.
- No ideal circuit has gate delays far under its tau, so the breakpoints around the CK and D edges are checked for their placement only. On ep_jamb_dff at ss, 0.6 V, -25 C the finer step over the D edge brought the outcome back in order (doc/meta.md, section Stimulus), and only that run shows it.
- The secant estimate of the slave's balance point converges slowly on ep_jamb_dff. At ss, 0.6 V, -25 C the slave search takes 20 rounds against 13 and 15 for the master's, in runs three to four times as long, and at the slow corner the bench uses 96 % of its 160,000 time points. No test holds the slave search to a count of rounds.
- The searches at ss, 0.6 V, -25 C end on brackets of 1.1e-17 to 1.7e-17 s, as the smallest offset asks (at most 2.15e-17 s). In a trial with breakpoints every two FO4 / 8 over the D edge, runs 1.5e-17 s apart came out of order, so the outcome's order there has little to spare. No test holds a cell to its order at that depth.

## block.test

There are no known misses. Each planted bug in tests/faults/handshake_*.patch is found. handshake_stage, a synchroniser with one flop, passes the testbench itself and is found only by the latency of test fault-3 (cdc_handshake, Testbench).

## verilog.test

| Case | Cause |
|---|---|
| sim-2, a setup violation toggles the notifier and makes Q unknown | Icarus Verilog 13.0 parses $setuphold but runs no timing check ("Timing checks are not supported"), so the notifier stays x and Q takes D. Passing the case needs a simulator that runs timing checks. |
