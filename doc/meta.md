# Metastability bench

bench/meta.tcl measures how fast a flip-flop leaves its balance point. signoff runs it as the command bench meta_jamb on the extracted ep_jamb_dff at both corners of the specification, and judges the rows jamb_tau, jamb_tau_match, jamb_ckq_match and jamb_tau_ss and the stretch row jamb_tau_fo4 on what it prints. The same script serves any cell with pins D, CK and Q whose storage nodes are labelled, so the ideal latch of the tests and, later, ep_rsync_dff go through it unchanged. Its decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, take the supply from SIGNOFF_VDD and repeat the temperature of SIGNOFF_TEMP, and its ngspice runs go through the worker pool of tools/ngspice.tcl, one run folder each under $SIGNOFF_DIR/runs. As nproc follows OMP_NUM_THREADS, which signoff sets to 1, the pool counts the cores with that variable unset.

## Stimulus

tau1 is measured with Q low and D rising, tau0 with Q high and D falling, so on the fitted side Q always switches (DR-6). The offset d is the time from CK at half the swing to D at half the swing, and the balance point d0 is the offset at which the master no longer takes the new value.

Every time in the stimulus follows the operating point of the condition, never a fixed number of picoseconds (R4-2). The bench first finds the held point and tau_ss, then FO4, and sets the time step and the ramps from them. It then measures the master's write and the nominal CK-to-Q, and places the edge, the first bracket and the windows from those.

| Item | Value |
|---|---|
| Start | master, slave and Q preset to the old value by .ic at time 0, with CK low and D at the old level |
| Preset check | at one D ramp, before CK or D moves, Q within 10 % of its old rail and each latch within 15 % of its rails, in every run |
| Time step | fixed at tau_ss / 50 |
| Finer steps | FO4 / 8 around each CK edge and FO4 / 2 around the D edge, each forced where it is smaller than tau_ss / 50 |
| D ramp | B-source, a cubic step over ten steps, at least 31 ps (18.6 ps from 20 to 80 %, the least slew of the kit's tables) |
| CK ramp | PWL over ten of the finer steps, at least 31 ps |
| Write | CK held low, D moved once; the time from D at half the swing until the taken node is under 15 % of VDD and the other over 85 % |
| Nominal CK-to-Q | D three write times and a ramp before CK |
| Edge | 2.5 D ramps plus the slower write plus a D ramp after time 0 |
| First bracket | from a write time and a D ramp before CK to half the CK-to-Q after it |
| Window | CK-to-Q plus 40 tau_ss past the edge, doubled at most twice |
| Load on Q | 2 fF |
| Options | gear, reltol 1e-6, abstol 1e-15, vntol 1e-12, trtol 1e7 |

The preset replaces the clocked-in known value of the first version. At ss, 0.6 V, -25 C a CK pulse of 0.4 ns left the slave of ep_jamb_dff at its balance, and a D edge 400 ps before CK did not write the master, so nothing could be measured there. With the preset and the measured write, each run starts a few write times before the edge at every condition.

The write is complete only when both nodes have moved. At 0.6 V the taken node falls long before the other rises, and a first version that stopped at the taken node alone read outcomes before the latch had decided. The same rule decides every transient: a latch has taken a value when one node is under 15 % of VDD and the other over 85 %.

Where tau_ss is far above the gate delays, a step of tau_ss / 50 no longer resolves the cell's own edges. The bench therefore measures FO4 before anything else. Where FO4 / 8 is the smaller, it puts a breakpoint every two FO4 / 8 from just before each CK ramp to 16 FO4 after it, through a PWL source that drives nothing. ngspice starts again from a tenth of the interval after each breakpoint, so no step there exceeds FO4 / 8. The CK breakpoints follow the edge, which every run of a condition shares.

The D edge needs the same care at ss, 0.6 V, -25 C, where tau_ss is about 100 FO4 and the step is two FO4. When DN rises, the reset stacks pull B down within a few FO4 while the pair pushes back, and with one step over that fight the implicit step put the master on its other side at once in some runs and not in others 7.5e-21 s away. The search then closed on a jump with no metastability at all (every run decided within half a CK-to-Q of the edge), and a delay run 2.1 ns before that point fell back. Where FO4 / 2 is under tau_ss / 50, breakpoints two FO4 / 2 apart therefore cover the D ramp and 16 FO4 after it. They lie on whole multiples of their interval counted from time 0, not from D, because ngspice's first step after a breakpoint follows the step before it: with breakpoints fixed to D, runs 6.6e-13 s apart took different steps over the write and came out of order. On fixed multiples, runs whose window starts at the same multiple take the same steps throughout, and D moves smoothly over them, as over the coarse steps. D breakpoints within half an interval of the first CK window are left out. FO4 / 2 over the D edge kept every run in order, and FO4 / 8 there took 47 % more time points (212,676 against 144,879) in two trial runs with a larger budget, both before the wider gap of the next section. Only ss, 0.6 V, -25 C has FO4 / 2 under tau_ss / 50 on ep_jamb_dff, so the decks of the other conditions are unchanged.

## Balance point

Each search runs two offsets a round, whatever the number of workers, so the figures do not depend on the machine. A run stops as soon as its latch has decided, read from half the nominal CK-to-Q after the edge on.

Near the balance point the node difference of the latch at a fixed time after the edge is linear in d - d0, and the later that time, the closer its zero lies to d0. Each probe writes that difference from the edge on. The two runs of the last round give a line at the latest time at which both still lie within 5 % of VDD and past their last change of sign (the clock drives the difference through zero on its way, and only the growth after that is the latch's own). Its zero is the estimate, and the next two runs are placed either side of it. The first time they are 1e-3 of the bracket apart, and after that a tenth of the estimate's last move apart, which shrinks with its error. After a round whose two runs fell on one side, the gap is the whole last move. On the slave the node difference bends, and its estimate kept landing on the same side at a fifth or so of its distance, which cost one round per factor of five. Where the last round gives no line, the ends of the bracket are tried with a limit ten times wider. Without an estimate, or after three rounds whose runs fell on one side, the round splits the bracket in three.

The search ends when the bracket is 1e-20 s wide at the least ramp, 100 times below the smallest fitted offset, so where d0 lies inside it moves the fit by under 1 % (DR-7). Every time reaches ngspice with 17 significant digits. A bracket whose ends were never both seen, and a search in which a new value was taken past an old one, are errors, and that search is reported as not measured.

Two effects of the simulator had to be removed before offsets below 1e-14 s meant anything.

- With ngspice's own step control, the step sequence changes from one offset to the next, and with it the balance point, by about 1e-15 s. The step is therefore held at its largest value (trtol lifts the error control) and D is a smooth function of time with no breakpoints, so every run of a search takes the same steps.
- A stop condition on time puts a breakpoint where it starts. A probe and a delay run at the same offset must therefore share their stop conditions up to the outcome, or they see different balance points. The delay run goes on to Q after the outcome with `delete all`, a new condition on Q and `resume`.

A third appeared at 0.6 V. With vntol at 1e-9 V the deepest points of tau1 at tt, 0.6 V, 27 C stopped growing, because the pair then starts only some 1e-9 V apart, and the fit gave 4.24 ns with a residual of 1.3 ns. With 1e-12 V it gives 4.74 ns with a residual of 6 ps.

## Fit

Eight offsets a decade apart, from 1e-11 s to 1e-18 s before d0 at the least ramp and scaled with the D ramp, are run on each side (measured from the middle of the final bracket). A fit with fewer than four deep points gets one run half a decade between each pair of its four smallest offsets, and if it still has fewer, runs a quarter decade either side of the middle of each of its two smallest decades. The delay is taken from CK at half the swing to Q at 90 % of its swing on a rise and 10 % on a fall. Half the swing does not serve, because on the D-falling side Q of ep_jamb_dff reaches half the swing some 100 ps before the master's new-side node falls to 15 % of VDD at the deepest offset (see Findings). Delay is fitted by least squares on ln(d0 - d) over the deep part, the points at least three tau past the nominal delay at the same level, and the set is found again from each fit until it stays the same. The bench prints the fitted range, the residual, the final bracket and the count of outcomes out of order.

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

For tau_slave, CK falls again one nominal CK-to-Q after the edge (at least two CK ramps), while the master is still near balance, and the outcome is read from the slave nodes SA and SB instead of A and B. Its balance point is searched and its delays fitted in the same way, timed from CK falling. Only Q resolving to 1 is measured.

The deep part of the slave is counted from its own delay after CK falls, the least of its delays, which is found at the largest offsets (R4-3). Points at which Q moved before CK fell belong to the master's curve and are left out, and the bench prints how many. Counting from the CK-to-Q of the rising edge, as the first version did, a slave faster than about (CK-to-Q - t_out) / 6 left fewer than four deep points at 0.6 V.

## FO4

A chain of the extracted ep_inv_x1 in which each stage drives four copies is driven by a ramp of 30 ps, scaled with the D ramp. The third stage is timed from input to output at half the swing, and FO4 is the mean of its rise and fall. The two input edges are at least 1 ns and 20 tau_ss apart. tau_fo4 is tau over FO4, printed beside the published ratio of about 1 to 3 for comparison only.

## Checks

tests/meta.test runs the bench's procedures on ideal latches and on kit cells. The ideal latch (tests/cases/meta/ideal_latch.sp) is two VCCS with nodes of 10 fF, a coupling of 2 fF, gm 200 uS and R 50 kohm, so tau = (C + 2 Cc) / (gm - 1/R) = 77.78 ps. Its variants scale the capacitors, slow the write or add a slave pair. The figures in the table are from `tclsh tests/meta.test` on the committed tree.

| Test | What it holds |
|---|---|
| latch-1, latch-2 | tau1 and tau0 within 5 % of the hand value (77.75 ps each) |
| latch-3 | at least four deep points, final bracket 100 times under the smallest offset |
| latch-4, latch-5 | the same within 5 % with d0 on a probe of the first round, so on an edge of every later bracket |
| latch-6, small-1, small-2 | tau_ss, C1, Gm1 and the coupling against the hand values within 1 %; a point that does not regenerate fails |
| latch-7 | a latch whose Q stage is 300 tau slow fails with "did not resolve within" |
| huge-1 to huge-3 | the latch with 4757 times the capacitance, tau 370 ns, within 5 % (369.90 ns) in no more than 1.2 times the runs and time points of the 78 ps latch (50 runs and 21,822 points against 46 and 20,430), with a step of tau_ss / 50 and ramps of ten steps |
| write-1, write-2 | at 0.6 V, a latch whose write takes 1.12 ns, longer than the first version's 1 ns period, within 5 % (777.5 ps against 777.8 ps), with the first bracket a write time and a ramp before the edge |
| slave-1 to slave-4 | an ideal flip-flop whose slave has a fifth of the master's tau (15.56 ps) fitted within 5 % (15.49 ps) on four points, the reference taken from the slave's own delays in both orders, and a slave whose Q always moved before CK fell |
| step-1 to step-5 | the step as the lesser of tau_ss / 50 and FO4 / 8 in both orders, and the D step as the lesser of tau_ss / 50 and FO4 / 2 in both orders; the breakpoints around each CK edge; the D window on whole multiples of its interval, cut half an interval before the first CK window and absent where the D step is the step; a condition one step past the per-run limit, which fails |
| preset-1 to preset-4 | Q and each latch just inside and just past their limits at the check, the mirror for D falling, a missing slave check |
| secant-1 to secant-10, trace-1 to trace-4, search-1, search-2 | the secant from the last round and from the ends, a line of the wrong sense, samples before the last change of sign, the gap rules, garbled, missing and short node differences, a search out of order, fits that fail reported as not measured |
| budget-1 | a run one time point past the budget fails with its own message, and one at it passes |
| fit-1 to fit-5, pair-1, narrow-1 to 4 | the fit, the deep set just either side of three tau, t_a, the mismatch of unequal taus in both orders, the bracket logic |
| read-1 to read-7, write-3, write-4, settings-1 to 5 | garbled and missing ngspice output, an undecided latch, a master that is never written, the slower of two writes in both orders, a missing netlist, a garbled supply or temperature, a cell without CK, the temperature in the decks |
| ckq-1 | CK-to-Q of the extracted ep_jamb_dff in this bench against the committed typical Liberty at 18.6 ps and 2 fF: 186.4 and 205.3 ps against 185.2 and 203.8 ps |
| fo4-1 | FO4 of the kit's sg13g2_inv_1, extracted by `make extract`, against the kit's typical Liberty at the timed stage's input slews and four A pins: 66.2 ps against 66.6 ps, within 30 % |

## Results

### Corner supplies

From `signoff run signoff/epochsync.toml` in `make test` on 2026-12-20, on the tree of the commit that brings this bench down to 0.6 V (build/signoff/epochsync/spec/meta_jamb), except that the budget of time points was then 150,000. No condition below reached it, and the budget changes no figure. Both corners ran at once on 8 cores. The first version's figures are from the same command on the tree of the commit that redraws ep_jamb_dff with short storage nodes.

| Figure | typ_1p20V_25C | first version | slow_1p08V_125C | first version | Row |
|---|---|---|---|---|---|
| tau (greater of tau1 and tau0) | 34.18 ps | 34.11 ps | 63.69 ps | 63.61 ps | at most 65 ps: passes |
| tau1 | 34.18 ps | 34.11 ps | 63.69 ps | 63.61 ps | |
| tau0 | 32.39 ps | 32.40 ps | 60.68 ps | 60.69 ps | |
| tau mismatch | 5.38 % | 5.14 % | 4.85 % | 4.70 % | at most 10 %: passes |
| tau1 and tau0 on the master nodes | 35.09 and 35.09 ps | 35.11 and 35.10 ps | 64.97 and 64.97 ps | 65.00 and 64.98 ps | |
| tau_ss | 37.29 ps | 37.29 ps | 68.04 ps | 68.04 ps | |
| tau / tau_ss | 0.917 | 0.915 | 0.936 | 0.935 | 0.5 to 2.0: passes |
| t_a (tau1 side plus tau0 side) | 55.1 ps (40.1 + 15.0) | 57.3 ps | 72.1 ps (49.7 + 22.4) | 73.9 ps | |
| CK-to-Q rise and fall | 186.4 and 205.3 ps | 186.4 and 204.8 ps | 310.0 and 325.7 ps | 309.8 and 324.8 ps | |
| CK-to-Q mismatch | 9.64 % | 9.40 % | 4.94 % | 4.74 % | at most 15 %: passes |
| tau_slave (on Q, and on SA and SB) | 100.8 and 100.6 ps | 100.9 and 100.6 ps | 198.9 and 198.5 ps | 198.9 and 198.4 ps | none for this cell |
| FO4 | 79.9 ps | 79.9 ps | 126.4 ps | 126.4 ps | |
| tau / FO4 | 0.428 | 0.427 | 0.504 | 0.503 | stretch, printed only |

tau moved by 0.21 % at typ and 0.13 % at slow. CK-to-Q of the falling edge grew by 0.5 ps and 0.9 ps. D now settles three write times before the edge instead of 400 ps, and master and slave start from a preset rather than a clocked-in value, and we did not run the two changes apart. t_a, an estimate that is not a row, fell by 4 % and 2 %.

Capacitance of the storage nodes at the held point (A and B at 0.562 V at typ, 0.507 V at slow):

| Node | typ total | wiring | devices | slow total | wiring | devices |
|---|---|---|---|---|---|---|
| A | 18.70 fF | 4.42 fF | 14.28 fF | 17.80 fF | 4.42 fF | 13.38 fF |
| B | 18.66 fF | 4.49 fF | 14.18 fF | 17.88 fF | 4.49 fF | 13.39 fF |

Each total counts the A to B coupling twice. The coupling itself is 4.49 fF at typ (4.09 fF at slow), of which 0.60 fF is wiring and the rest comes from the devices between the two nodes. The wiring is summed over the pieces into which the extraction with resistance splits each net.

The first layout of ep_jamb_dff, measured the same way on capacitance-only netlists, gave tau of 50.7 ps at typ and 96.2 ps at slow, a tau mismatch of 18 and 19 %, and 10.1 and 6.6 fF of wiring on A and B (R3-1 of the design review; the design note for ep_jamb_dff, section Sizing, gives the steps between).

### 0.6 V

From `signoff sim signoff/epochsync.toml meta_jamb --at vdd=0.6 --at temp=27,-25` on 2026-12-20, on the tree of the commit that adds the finer step over the D edge, at the tt and ss corners of the kit. These are the first points of the supply sweep of A Robust Synchronizer (Table 1) that the study will make. ep_jamb_dff has no row at 0.6 V, so nothing is gated on them.

| Figure | tt, 27 C | tt, -25 C | ss, 27 C | ss, -25 C |
|---|---|---|---|---|
| tau1 / tau0 | 4.744 / 4.731 ns | 21.93 / 21.94 ns | 43.18 / 43.16 ns | 324.6 / 325.7 ns |
| tau mismatch | 0.27 % | 0.04 % | 0.04 % | 0.34 % |
| tau_ss | 4.788 ns | 22.10 ns | 43.75 ns | 331.6 ns |
| tau / tau_ss | 0.991 | 0.993 | 0.987 | 0.982 |
| tau1 and tau0 on the master nodes | 4.752 and 4.754 ns | 21.95 and 21.95 ns | 43.21 and 43.22 ns | 324.6 and 325.7 ns |
| t_a (tau1 side plus tau0 side) | 53.4 ps | 29.0 ps | 49.8 ps | 12.1 ps |
| CK-to-Q rise and fall | 2.946 and 2.750 ns | 4.314 and 3.970 ns | 7.659 and 7.012 ns | 12.67 and 11.72 ns |
| CK-to-Q mismatch | 6.91 % | 8.31 % | 8.82 % | 7.81 % |
| tau_slave (on Q) | 14.96 ns, 4 of 8 points | 70.12 ns, 5 of 11 points | 154.8 ns, 5 of 11 points | 1.205 us, 4 of 15 points |
| tau_slave on SA and SB | 15.02 ns | 70.27 ns | 154.9 ns | 1.205 us |
| FO4 | 0.887 ns | 1.221 ns | 2.009 ns | 3.205 ns |
| tau / FO4 | 5.35 | 17.97 | 21.49 | 101.6 |
| write, D rising / falling | 11.35 / 11.54 ns | 62.0 / 62.6 ns | 75.1 / 75.9 ns | 570.0 / 570.0 ns |
| time step / finer step around CK / around D | 95.8 / 95.8 / 95.8 ps | 442 / 153 / 442 ps | 875 / 251 / 875 ps | 6633 / 401 / 1603 ps |
| fit residual tau1, tau0, slave | 8.6, 1.6, 166 ps | 37, 25, 317 ps | 55, 48, 338 ps | 3.8, 1.7, 3.0 ns |
| final bracket tau1, tau0, slave | 1.5e-19, 1.5e-19, 1.5e-19 s | 7.1e-19, 5.9e-20, 7.1e-19 s | 1.4e-18, 1.4e-18, 1.1e-18 s | 1.7e-17, 1.1e-17, 1.3e-17 s |

The three conditions whose decks did not change give the figures of the first 0.6 V run to within 0.03 %. The searches took other paths, because a round whose runs fall on one side is now followed by a wider one.

At ss, -25 C the first 0.6 V run measured tau1 only, on a balance point at which no run was metastable, and gave a write of 551 ns for D rising. With the finer step over the D edge both writes take 570.0 ns, and every search kept its runs in order. The slave's tau there is 1.2 us, 3.7 times the master's, and only its two smallest offsets lay three tau past its own delay. The half-decade offsets gave it three deep points and the quarter-decade ones four. The fit residuals there are 1.2 % of tau for tau1, 0.5 % for tau0 and 0.25 % for the slave. At tt, -25 C and at ss, 27 C the slave had three deep points on the eight offsets, and the half-decade offsets gave it five.

## Cost

The budget of one condition is counted in runs and time points, so that it holds on any machine: at most 250 ngspice runs and 160,000 time points, and no run longer than 6,000 steps from time 0 to the end of its window. A condition past any of them stops with its own message. The bench prints runs, time_points and cpu_s, the user and system time of the bench and of every ngspice run it waited for, and wall_s.

| Condition | First version | Bench down to 0.6 V | With the finer step over the D edge |
|---|---|---|---|
| typ_1p20V_25C | 167 runs, 1169 CPU-s | 98 runs, 146,916 points, 448 CPU-s | 101 runs, 138,219 points, 384 CPU-s |
| slow_1p08V_125C | not timed alone | 103 runs, 136,573 points, 425 CPU-s | 113 runs, 153,421 points, 432 CPU-s |
| tt, 0.6 V, 27 C | could not be measured | 120 runs, 85,518 points, 251 CPU-s | 113 runs, 84,139 points, 253 CPU-s |
| tt, 0.6 V, -25 C | could not be measured | 119 runs, 120,623 points, 336 CPU-s | 120 runs, 115,045 points, 327 CPU-s |
| ss, 0.6 V, 27 C | could not be measured | 143 runs, 145,362 points, 406 CPU-s | 138 runs, 133,259 points, 367 CPU-s |
| ss, 0.6 V, -25 C | could not be measured | 182 runs, 117,686 points, 367 CPU-s, not all measured | 142 runs, 138,315 points, 393 CPU-s |

The first version's figures come from `signoff sim signoff/epochsync.toml meta_jamb --corner typ_1p20V_25C`, and the middle column from `make test` at the corners and the 0.6 V command above. The last column comes from `signoff sim signoff/epochsync.toml meta_jamb` and the 0.6 V command of the section Results, run one after the other on 8 cores while the characteriser used four of them. The counts of runs and time points do not depend on the machine.

Every condition stayed within the plan's 10 CPU-minutes. The first version's 1169 CPU-s at typ were measured while the characteriser ran beside it. On these runs a time point of the extracted ep_jamb_dff cost 2.6 to 3.1 ms of CPU, so the point budget is about 7 to 8.3 CPU-minutes. The slow corner now uses 96 % of it, because the wider gap after a missed round took its slave search another path. The balance searches take most of the points, and among them the slave's, whose runs last three times the master's. At ss, 0.6 V, -25 C the slave search took 28 rounds and 91,493 points in a trial before the wider gap (run with a larger budget), and 20 rounds and 68,863 points with it, against 13 and 15 rounds for the master's searches.

## Findings

- tau at the slow corner is 63.7 ps against the 65 ps row, a margin of 2 %. Wiring is a quarter of each node's capacitance. The pair's p devices could not grow past 1.5 um without losing the write at 0.6 V (bench/sizing/jamb_results.md).
- On Q, tau0 comes out 5 % under tau1 at both corners, while the master nodes agree within 0.1 %. With the first slave the gap was 18 to 19 %: while the master sits at balance with CK high, the slave's pull-up and pull-down on SA are both partly on and SA drifts, so Q moves before the master resolves and the Q curve flattens on one side. Narrower p inputs and wider n stacks in the slave put its input threshold nearer the pair's metastable level and cut that drift.
- The slave's own tau is 3 times the master's at both corners. With tools/mtbf.tcl this matters only when CK falls before the master resolves, but it is the figure to use for the low phase.
- tau / FO4 is 0.43 and 0.50, above the published ratio of about 1 to 3 for a jamb latch.
- At 0.6 V tau / FO4 is 5.3 at tt, 27 C, 18 at tt, -25 C, 21 at ss, 27 C and 102 at ss, -25 C. The pair's metastable point sits near 0.3 V, close to or under the threshold of its devices, while the gates that switch rail to rail see the whole 0.6 V, so tau grows far faster than FO4. This is the case that the boosted loads of ep_rsync_dff are for.
- At 0.6 V the slave's tau is 3.2 to 3.7 times the master's, as at the corner supplies.
- At ss, 0.6 V, -25 C the master near its balance point sits with both nodes low when CK rises (A near 0.15 V and B near 0.01 V for D rising, in the traces of two runs of the trial), not near the held point of 0.30 V, and climbs to it after the edge. The write there is a slow creep of the taken node against the pair's p device over some 500 ns.

## MTBF tool

tools/mtbf.tcl computes P_sf = t_a f_clock exp(-T_w / tau) and MTBF = 1 / (f_data P_sf). For a chain of n flops, T_w = (n - 1)(T_clock - t_setup - t_cq), plus a slack after the last flop only when it is given (R2-2). With a slave tau, each interval resolves with the master's tau over the high phase (duty times the period) and with the slave's over the rest, from which setup and CK-to-Q are taken (R2-1). Stated slack is counted at the greater tau.

    tclsh tools/mtbf.tcl -ta 200e-12 -fclock 500e6 -tau 200e-12 -tw 4.2e-9 -fdata 1e6
    tclsh tools/mtbf.tcl -ta 55.1e-12 -fclock 100e6 -tau 34.18e-12 -flops 2 -overhead 0.35e-9 -tau_slave 100.8e-12

tests/mtbf.test holds the lecture example (7.6e-11), two flops at 500 MHz (9.1e-5), three flops (0.1 exp(-14) = 8.3e-8), the review's 8 ns case (exponent 18.67 with a 2 ns slave tau, 33.33 without), slack at the greater tau in both orders, and bad input.
