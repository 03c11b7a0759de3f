# Metastability bench

bench/meta.tcl measures how fast a flip-flop leaves its balance point. signoff runs it as the command bench meta_jamb on the extracted ep_jamb_dff at both corners of the specification, and judges the rows jamb_tau, jamb_tau_match, jamb_ckq_match and jamb_tau_ss and the stretch row jamb_tau_fo4 on what it prints. The same script serves any cell with pins D, CK and Q whose storage nodes are labelled, so the ideal latch of the tests and, later, ep_rsync_dff go through it unchanged. Its decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, take the supply from SIGNOFF_VDD and repeat the temperature of SIGNOFF_TEMP, and its ngspice runs go through the worker pool of tools/ngspice.tcl, one run folder each under $SIGNOFF_DIR/runs. As nproc follows OMP_NUM_THREADS, which signoff sets to 1, the pool counts the cores with that variable unset.

## Stimulus

A known value is clocked in first, at a rising CK edge 1 ns before the one that is timed. tau1 is measured with Q low and D rising, tau0 with Q high and D falling, so on the fitted side Q always switches (DR-6). The offset d is the time from CK at half the swing to D at half the swing, and the balance point d0 is the offset at which the master no longer takes the new value.

| Item | Value |
|---|---|
| CK | PWL ramp of 31 ps (18.6 ps from 20 to 80 %, the least slew of the kit's tables) |
| D | B-source, a cubic step over the same 31 ps |
| Load on Q | 2 fF |
| Options | gear, reltol 1e-6, abstol 1e-15, vntol 1e-9, trtol 1e7 |
| Time step | fixed, tau_ss / 50, at most 3.1 ps (1.06 ps at typ, 1.98 ps at slow) |
| Window | 40 tau_ss past the edge, doubled at most twice |

## Bisection

Each round tries evenly spaced offsets inside every open bracket, as many as there are workers, starting from 400 ps either side of the edge. The search ends when the bracket is 1e-20 s wide, 100 times below the smallest fitted offset of 1e-18 s, so where d0 lies inside it moves the fit by under 1 % (DR-7). Every time reaches ngspice with 17 significant digits. A run is stopped as soon as its outcome is decided, which is when one master node falls below 15 % of VDD, read from half the nominal CK-to-Q after the edge on. A bracket whose ends were never both seen is an error, and so is a run that has not decided when its longest window ends.

Two effects of the simulator had to be removed before offsets below 1e-14 s meant anything.

- With ngspice's own step control, the step sequence changes from one offset to the next, and with it the balance point, by about 1e-15 s. Bisections reported outcomes out of order at a bracket of 2e-15 s, and delays went flat below offsets of 1e-14 s. The step is therefore held at its largest value (trtol lifts the error control) and D is a smooth function of time with no breakpoints, so every run of a search takes the same steps. With both in place a scan at 1e-18 s spacing around d0 was in order, and every search of the runs below ended with none out of order.
- A stop condition on time puts a breakpoint where it starts. A probe and a delay run at the same offset must therefore share their stop conditions up to the outcome, or they see different balance points. The delay run goes on to Q after the outcome with `delete all`, a new condition on Q and `resume`.

## Fit

Eight offsets a decade apart, from 1e-11 s to 1e-18 s before d0 (measured from the middle of the final bracket), are run on each side. The delay is taken from CK at half the swing to Q at 90 % of its swing on a rise and 10 % on a fall. Half the swing does not serve, because on the D-falling side Q of ep_jamb_dff reaches half the swing some 100 ps before the master's new-side node falls to 15 % of VDD at the deepest offset (see Findings). Delay is fitted by least squares on ln(d0 - d) over the deep part, the points at least three tau past the nominal delay at the same level, and the set is found again from each fit until it stays the same. The bench prints the fitted range, the residual, the final bracket and the count of outcomes out of order.

t_a of one side is the offset at which the fitted line meets the nominal delay, exp((c - t_nominal) / tau). For a D edge near its balance point the window has two sides, the one where the master takes the new value and the one where it falls back. The second resolves as the master does on the other edge's fitted side, so ta_ps is the sum of the two sides' values. This is an estimate for the MTBF tool and is not a row of the specification.

The time the master's new-side node falls to 15 % of VDD is fitted in the same way against the edge and printed as tau1_nodes_ps and tau0_nodes_ps. It is the latch's own time constant, without the slave and the output stage.

## Small-signal estimate

The held point is found with CK and D high. A source on A is swept with B free, and the balance is where that source carries no current, first on a 1.2 mV grid and then on a 4.8 uV grid around it. Both nodes are then held there and driven in turn by 1 V of AC at 10 MHz, which gives the admittance matrix Y of the two nodes with every other net at AC ground.

| Quantity | From Y |
|---|---|
| C1 | (Im Y_AA - Im Y_AB) / omega: the capacitance of A with B held, plus the A to B coupling once more |
| Gm1 | Re Y_AB - Re Y_AA: the transconductance from B less the conductance at A |
| tau_ss | sqrt(C1 C2 / (Gm1 Gm2)) |

The matrix holds every device capacitance (intrinsic, overlap and junction) and every wiring capacitor of the extracted netlist at the operating point, and counts the coupling twice, as DR-10 asks. We read it as one matrix rather than summing PSP's per-device operating-point values, because PSP reports gm, gds and its charges in its own source and drain order, which it swaps where the extracted drain is the lower node, and gives cgg without the overlaps. The wiring share is taken from the capacitors of the extracted netlist at each node, with the capacitor to the other storage node counted twice, and the device share is the rest.

## Slave

For tau_slave, CK falls again one nominal CK-to-Q after the edge, while the master is still near balance, and the outcome is read from the slave nodes SA and SB instead of A and B. Its balance point is bisected and its delays fitted in the same way, timed from CK falling, with the nominal CK-to-Q of Q rising as the reference for the deep part. Only Q resolving to 1 is measured. No row limits this figure yet (R2-1).

## FO4

A chain of the extracted ep_inv_x1 in which each stage drives four copies is driven by a 30 ps ramp. The third stage is timed from input to output at half the swing, and FO4 is the mean of its rise and fall. tau_fo4 is tau over FO4, printed beside the published ratio of about 1 to 3 for comparison only.

## Checks

tests/meta.test runs the bench's procedures on an ideal latch (tests/cases/meta/ideal_latch.sp: two VCCS, nodes of 10 fF, a coupling of 2 fF, gm 200 uS and R 50 kohm, so tau = (C + 2 Cc) / (gm - 1/R) = 77.78 ps) and on kit cells.

| Test | What it holds |
|---|---|
| latch-1, latch-2 | tau1 and tau0 within 5 % of the hand value (77.38 ps each in our runs) |
| latch-3 | at least four deep points, final bracket 100 times under the smallest offset |
| latch-4, latch-5 | the same within 5 % with d0 on a probe of the first round, so on an edge of every later bracket |
| latch-6, small-1, small-2 | tau_ss, C1, Gm1 and the coupling against the hand values within 1 %; a point that does not regenerate fails |
| latch-7 | a latch whose Q stage is 300 tau slow fails with "did not resolve within" |
| fit-1 to fit-5, pair-1, narrow-1 to 4 | the fit, the deep set just either side of three tau, t_a, the mismatch of unequal taus in both orders, the bracket logic |
| read-1 to read-5, settings-1 to 5 | garbled and missing ngspice output, a missing netlist, a garbled supply or temperature, a cell without CK, the temperature in the decks |
| ckq-1 | CK-to-Q of the extracted ep_jamb_dff in this bench against the committed typical Liberty at 18.6 ps and 2 fF: 181.1 and 202.1 ps against 179.9 and 200.5 ps |
| fo4-1 | FO4 of the kit's sg13g2_inv_1, extracted by `make extract`, against the kit's typical Liberty at the timed stage's input slews and four A pins: 66.2 ps against 66.6 ps, within 30 % |

## Results

From `signoff run signoff/epochsync.toml` on 2026-12-20, on the tree of the commit that redraws ep_jamb_dff with short storage nodes and extracts the library with resistance (build/signoff/epochsync/spec/meta_jamb). Both corners ran at once on 8 cores.

| Figure | typ_1p20V_25C | slow_1p08V_125C | Row |
|---|---|---|---|
| tau (greater of tau1 and tau0) | 34.11 ps | 63.61 ps | at most 65 ps: passes |
| tau1 | 34.11 ps | 63.61 ps | |
| tau0 | 32.40 ps | 60.69 ps | |
| tau mismatch | 5.14 % | 4.70 % | at most 10 %: passes |
| tau1 and tau0 on the master nodes | 35.11 and 35.10 ps | 65.00 and 64.98 ps | |
| tau_ss | 37.29 ps | 68.04 ps | |
| tau / tau_ss | 0.915 | 0.935 | 0.5 to 2.0: passes |
| t_a (tau1 side plus tau0 side) | 57.3 ps (42.3 + 15.0) | 73.9 ps (51.3 + 22.6) | |
| CK-to-Q rise and fall | 186.4 and 204.8 ps | 309.8 and 324.8 ps | |
| CK-to-Q mismatch | 9.40 % | 4.74 % | at most 15 %: passes |
| tau_slave (on Q, and on SA and SB) | 100.9 and 100.6 ps | 198.9 and 198.4 ps | none yet |
| FO4 | 79.9 ps | 126.4 ps | |
| tau / FO4 | 0.427 | 0.503 | stretch, printed only |
| fit residual tau1, tau0, slave | 1.2, 0.1, 2.3 ps | 1.7, 0.1, 2.6 ps | |
| bench wall time | 448 s | 401 s | |

Capacitance of the storage nodes at the held point (A and B at 0.562 V at typ, 0.507 V at slow):

| Node | typ total | wiring | devices | slow total | wiring | devices |
|---|---|---|---|---|---|---|
| A | 18.70 fF | 4.42 fF | 14.28 fF | 17.80 fF | 4.42 fF | 13.38 fF |
| B | 18.66 fF | 4.49 fF | 14.18 fF | 17.88 fF | 4.49 fF | 13.39 fF |

Each total counts the A to B coupling twice. The coupling itself is 4.49 fF at typ (4.09 fF at slow), of which 0.60 fF is wiring and the rest comes from the devices between the two nodes. The wiring is summed over the pieces into which the extraction with resistance splits each net.

The first layout of ep_jamb_dff, measured the same way on capacitance-only netlists, gave tau of 50.7 ps at typ and 96.2 ps at slow, a tau mismatch of 18 and 19 %, and 10.1 and 6.6 fF of wiring on A and B (R3-1 of the design review; the design note for ep_jamb_dff, section Sizing, gives the steps between).

## Findings

- tau at the slow corner is 63.6 ps against the 65 ps row, a margin of 2 %. Wiring is a quarter of each node's capacitance. The pair's p devices could not grow past 1.5 um without losing the write at 0.6 V (bench/sizing/jamb_results.md).
- On Q, tau0 comes out 5 % under tau1 at both corners, while the master nodes agree within 0.1 %. With the first slave the gap was 18 to 19 %: while the master sits at balance with CK high, the slave's pull-up and pull-down on SA are both partly on and SA drifts, so Q moves before the master resolves and the Q curve flattens on one side. Narrower p inputs and wider n stacks in the slave put its input threshold nearer the pair's metastable level and cut that drift.
- The slave's own tau is 3 times the master's at both corners. With tools/mtbf.tcl this matters only when CK falls before the master resolves, but it is the figure to use for the low phase.
- tau / FO4 is 0.43 and 0.50, above the published ratio of about 1 to 3 for a jamb latch.

## MTBF tool

tools/mtbf.tcl computes P_sf = t_a f_clock exp(-T_w / tau) and MTBF = 1 / (f_data P_sf). For a chain of n flops, T_w = (n - 1)(T_clock - t_setup - t_cq), plus a slack after the last flop only when it is given (R2-2). With a slave tau, each interval resolves with the master's tau over the high phase (duty times the period) and with the slave's over the rest, from which setup and CK-to-Q are taken (R2-1). Stated slack is counted at the greater tau.

    tclsh tools/mtbf.tcl -ta 200e-12 -fclock 500e6 -tau 200e-12 -tw 4.2e-9 -fdata 1e6
    tclsh tools/mtbf.tcl -ta 57.3e-12 -fclock 100e6 -tau 34.11e-12 -flops 2 -overhead 0.35e-9 -tau_slave 100.9e-12

tests/mtbf.test holds the lecture example (7.6e-11), two flops at 500 MHz (9.1e-5), three flops (0.1 exp(-14) = 8.3e-8), the review's 8 ns case (exponent 18.67 with a 2 ns slave tau, 33.33 without), slack at the greater tau in both orders, and bad input.
