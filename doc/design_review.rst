Design review
=============

DR-1 to DR-11 are the findings of the plan's design review, held before any design work, each a failing case worked through the plan. The R2 rows are a second set of cases, found later by reading the plan and the specification. DR-12 was found while fixing the row template, and R3-1 by a tau measurement of the first drawn flop. R4-1 came from kick-growth runs of a bare slave before ep_rsync_dff was drawn, and R4-2 to R4-6 from one reviewer who had no part in the plan and read the changed ep_rsync_dff section with the requirements and the whole plan, each with short ngspice runs on the kit's models.

The R2 cases concern ep_rsync_dff, the MTBF tool and the results page. They were worked through by arithmetic when found. tools/mtbf.tcl now exists and its tests reproduce R2-1 and R2-2, and the meta bench measures the slave's tau on ep_jamb_dff. ep_rsync_dff and the results page are not built yet, so the fix for those parts is written here as the rule they must follow, and each such case stands on signoff/pending until it is covered.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - ep_inv_x1 on the first y budget put the n gate 0.21 um and 0.18 um from written pSD (pSD.j asks 0.30), broke Gat.d with poly end caps at both ptap strips and had no room for a gate contact. ep_tap has no gate, so it could not show this.
     - high
     - New y budget with gates 0.33 um from every ptap. The template was fixed only after ep_inv_x1 passed DRC between two ep_tap cells and the abutment check. Gate contacts are in line with the finger, on the side facing the inner strip (doc/template.md).
     - signoff drc and abutment on every cell (passing)
   * - DR-2
     - A limit of 40 ps on the jamb latch's tau at the slow corner sat at the floor of a bare conventional pair (39 to 46 ps), before slave and wiring.
     - high
     - The locked limit is 65 ps.
     - spec:jamb_tau at both corners, 63.6 ps at slow after R3-1 (passing)
   * - DR-3
     - The plan's ep_rsync_dff figures were about 2.5 times low, leaving rsync_tau and rsync_tau_lv no room for extraction.
     - high
     - Measured bare-core figures in the plan, locked limits of 40 ps and 350 ps, node capacitance of A and B budgeted, master core laid out and extracted first. With the loads held off the core stays above 6 ns, so boost_cut still fails by over an order of magnitude.
     - spec:rsync_tau, spec:rsync_tau_lv, fault boost_cut (pending, step 6)
   * - DR-4
     - A pull-down-only slave read through one inverter gives two stages to Q on one edge and three on the other, about 40 % CK-to-Q mismatch against a 15 % limit.
     - high
     - The slave is written in both directions while CK is high, and both edges of Q pass through the same number of stages.
     - spec:jamb_ckq_match at both corners, 9.4 % and 4.7 % (passing); spec:rsync_ckq_match (pending, step 6)
   * - DR-5
     - In ep_rsync_dff with CK high near d0, FA = FB = 1 turns on both halves of a jamb slave, so Q pulses during metastability and one side of the tau curve goes flat.
     - high
     - The slave is a clocked set-reset latch with active-low inputs, whose hold state is FA = FB = 1. The meta bench checks that SA, SB and Q stay put while both filter outputs are high.
     - meta_rsync bench check (pending, step 6)
   * - DR-6
     - The tau bench timed CK-to-Q on both sides of d0, but on the old-value side Q never switches, so tau0 and the mismatch could not be formed.
     - high
     - tau1 is measured with Q low and D rising, tau0 with Q high and D falling, each fitted on the side where Q switches.
     - tests/meta.test latch-1 and latch-2, the ideal latch on both sides (passing). spec:jamb_tau_match at both corners, 5.1 % and 4.7 % (passing, doc/meta.md)
   * - DR-7
     - With the deepest fitted offset equal to the final bisection bracket, the position of d0 inside the bracket alone gave up to 9 % tau mismatch on a symmetric latch.
     - medium
     - The final bracket is at least 100 times smaller than the smallest fitted offset, and parameters reach ngspice at full precision.
     - tests/meta.test latch-4 and latch-5, the ideal latch with its balance point on a probe of the first round, and latch-3, the final bracket against the smallest offset (passing)
   * - DR-8
     - Critical charge bisected until the stored value flips has no upper bracket on BOOST, FA and FB, so the bench would time out or print its cap as a value.
     - high
     - An upset is a wrong Q, a master or slave flip, or a glitch at Q past VDD/2, with strike times over both clock phases. The ceiling is 200 fC and is reported as no upset. BOOST is reported apart and kept out of qcrit_min_fC.
     - seu benches and a test with a node that never flips (pending, step 7)
   * - DR-9
     - On a clean clone the datasheets were built before the hardening report and the spec results existed, and every view but Liberty is compared word for word, so a fresh figure in Verilog or a datasheet fails the rebuilt check.
     - high
     - Hardening runs before datasheets. Verilog and datasheets come from the committed lib/ and a committed results page that names its signoff run.
     - rebuilt check on a clean clone (passing for LEF; Verilog and datasheets pending)
   * - DR-10
     - The small-signal estimate read C as PSP's intrinsic cgg and cdd and counted the A to B coupling once at most, so tau_ss came out 11 or 1.5 times off on a bare pair.
     - medium
     - C counts every device capacitance at the node and twice the A to B coupling. The ideal latch gets a coupling capacitor, with tau = (C + 2 Cc) / (gm - 1/R).
     - tests/meta.test latch-6 and small-1, the ideal latch with a coupling capacitor against its hand value (passing). spec:jamb_tau_ss at both corners (passing)
   * - DR-11
     - Setup and hold tables of 5 by 5 with the tau, charge and fault runs would take over two hours on a 2-core machine.
     - medium
     - Constraint tables are 3 by 3 at most, bisected to 1 ps, and each CI step prints its wall time.
     - CI wall time per step (pending, step 3)
   * - DR-12
     - The plan's side segment of 0.15 um gives a pSD bar of 0.21 um at a ptap segment and a pSD notch of 0.21 um at an ntap segment. ep_inv_x1 in three sites with such segments failed pSD.a and pSD.b in the kit's deck.
     - high
     - Side segments are 0.25 um wide, which gives exactly 0.31 um in both rules. ep_inv_x1 takes four sites.
     - signoff drc and abutment (passing); the three-site variant is tests/cases/template_side_0p15.patch
   * - R2-1
     - ep_rsync_dff at 0.6 V with an 8 ns clock: the master resolves with tau 240 ps only until CK falls at 4 ns. If FA or FB is switching then, the slave closes near balance and resolves with its own unboosted tau, which no row limits. A slave tau of 2 ns would give an exponent of about 18.7 where the MTBF tool uses 33.3.
     - high
     - The meta bench must also measure the slave's tau, by dropping CK while the master resolves, at the corners and at 0.6 V, under a limit of our own. tools/mtbf.tcl must use the master's tau over the high phase and the slave's over the low phase.
     - meta_jamb prints tau_slave_ps at both corners, and tests/mtbf.test slave-1 to slave-4 cover the split exponent (passing). No row limits the slave's tau and ep_rsync_dff is not built, so review:slave_tau stays pending
   * - R2-2
     - For ep_sync2 a user enters n = 2. At 500 MHz, tau 200 ps, t_a 200 ps and t_setup + t_cq of 0.6 ns, only one interval of 1.4 ns lies between the two flops, so P_sf is 9.1e-5. T_w = n (T_clock - t_setup - t_cq) gives 2.8 ns and 8.3e-8, about 1,100 times too good. The lecture test supplies T_w directly and cannot see it.
     - high
     - In tools/mtbf.tcl, n counts flops and T_w = (n - 1)(T_clock - t_setup - t_cq), plus a last-stage slack only when the user states one. The tests cover T_w for two and three flops as well as the lecture example.
     - tests/mtbf.test chain-1 to chain-4 and lecture-1 (passing)
   * - R2-3
     - With Q = 0 and CK low, D rises, the master stores 1 and its filter output falls. D falls just before CK rises, leaving A and B near balance. At 0.6 V the filter output is still low when the slave opens, so Q is set to 1, and it falls late if the master resolves to 0. The meta bench always starts with master and Q equal, and checks only while both filter outputs are high.
     - high
     - The slave must not open until a stale filter output has had time to release. The meta bench adds cases in which the master holds the opposite of Q before D returns near the edge, and checks Q from the CK edge on.
     - review:stale_filter_pulse (pending, step 6)
   * - R2-4
     - A results page committed at tau = 220 ps stays in the datasheet after a layout change raises tau to 340 ps, which still passes the 350 ps row. The datasheet is rebuilt from the committed page, so the rebuilt check passes while the page is wrong by a factor of about ten million in failure rate at T_w = 10 ns. Critical charge goes stale the same way.
     - high
     - After signoff run, make test compares every figure of doc/results/ with the fresh report.json within a stated tolerance, and fails on a difference or a missing figure.
     - review:stale_results (pending, step 9)
   * - R3-1
     - ep_jamb_dff as first drawn: A ran under the VDD rail to the slave's last column and B on 0.16 um poly to its first, with 8.9 fF and 5.4 fF of wiring and 1.2 fF between them. A bisection of the extracted netlist gave tau of 96 ps at ss 1.08 V 125 C against the 65 ps row, and 53 ps with that wiring deleted. The plan budgeted wire only for ep_rsync_dff.
     - high
     - The master is redrawn in two halves that face each other across a gap, each with the stacks and the inverter of one node and joined on the poly between the inner strips, with the slave's input devices beside the half that drives A and no storage node along the rail or a clock lane. The pair is resized with the meta bench (n 2.4 um, p 1.5 um per inverter), and the library is extracted with parasitics = "rc". The wiring is now 3.8 fF on A and 3.9 fF on B, of which 0.6 fF lies between them, against 8.9 and 5.4 fF (doc/ep_jamb_dff.md).
     - spec:jamb_tau at both corners, 34.2 ps at typ and 63.7 ps at slow with the bench of R4-2 (passing)
   * - R4-1
     - ep_rsync_dff with a plain cross-coupled slave: kick growth of a bare pair (0.4 to 0.8 um n, 2 fF a node) gives 4.3 to 6.6 ns at tt 0.6 V 27 C and 0.29 to 0.50 us at ss 0.6 V -25 C, against a boosted master of 105 to 240 ps. When CK falls during resolution, the low phase adds nearly nothing to the MTBF exponent.
     - high
     - The slave gets its own boost or another circuit that meets the locked rows rsync_tau_slave (at most 120 ps at the corner supply) and rsync_tau_slave_lv (at most 1050 ps at 0.6 V).
     - spec:rsync_tau_slave and spec:rsync_tau_slave_lv (pending until ep_rsync_dff and its slave are built, in the issues that draw the cell and redesign its slave)
   * - R4-2
     - The meta bench at tt 0.6 V 27 C and ss 0.6 V -25 C: with D 400 ps before CK the master of ep_jamb_dff is never written, the first bracket of plus and minus 400 ps never sees the new value, and at ss -25 C a 0.4 ns known-value pulse leaves the slave at its balance. No 0.6 V row can be measured.
     - high
     - Every stimulus time follows the operating point: master and slave are preset and checked, the bench measures the write and the nominal CK-to-Q at each condition and sets the edge, the first bracket and the windows from them, and finer steps are forced around the CK edges where FO4 / 8 is under tau_ss / 50 and over the D edge where FO4 / 2 is.
     - tests/meta.test write-1 and write-2, an ideal latch at 0.6 V whose write takes 1.1 ns; preset-1 to preset-4; step-1 to step-5; meta_jamb at 0.6 V, 27 C and -25 C for tt and ss (doc/meta.md, section Results), which measured every figure at all four conditions
   * - R4-3
     - The slave's tau at ss 0.6 V -25 C with a slave of 0.5 ns: deep points are counted past the CK-to-Q from the rising edge, but slave delays run from CK falling, so the fit gets fewer than four points.
     - high
     - The slave's deep part is counted from its own delay after CK falls, the least of its delays, and points at which Q moved before CK fell are left out.
     - tests/meta.test slave-1 to slave-4, an ideal flip-flop whose slave has a fifth of the master's tau, fitted within 5 % on four points
   * - R4-4
     - boost_cut at ss 0.6 V -25 C: tau_ss about 370 ns, a window of 40 tau_ss is about 15 us, and a step capped at 3.1 ps gives about 4.8 million steps a run, so the fault would fail by time-out.
     - high
     - Fixed step tau_ss / 50 with ramps of at least ten steps, and a budget of runs and time points that the bench enforces.
     - tests/meta.test huge-1 to huge-3, an ideal latch of 370 ns measured within 0.1 % in the runs and time points of the 78 ps latch. On ep_jamb_dff at ss 0.6 V -25 C, whose tau_ss is about 100 FO4, the fixed step alone let the master flip within one step of the D edge; with FO4 / 2 over the D edge the bench measures tau of 326 ns there in 142 runs and 138,315 time points (doc/meta.md, sections Stimulus and Results). The boost_cut fault itself is pending with ep_rsync_dff
   * - R4-5
     - A full CI run with meta_rsync at its six conditions would take 6 to 10 CPU-hours, because meta_jamb cost about 30 CPU-minutes a corner and the characterisation of ep_jamb_dff most of CI's 100 CPU-minutes.
     - high
     - Budget per unit of work in the plan. The meta bench runs two offsets a round around a secant estimate of the balance point and counts its runs and time points against a budget of 250 runs and 160,000 points; the characteriser starts its constraint searches from their neighbours.
     - meta_jamb cpu_s at both corners and each CI step's wall and CPU time (doc/meta.md, section Cost, and doc/characterisation.md)
   * - R4-6
     - rsync_tau at slow_1p08V_125C with 4.5 fF of wire on each node and the jamb's three 0.8 um stacks: the bare core gives 39.4 ps and 328 to 342 ps at ss 0.6 V -25 C, before the slave and extraction.
     - medium
     - Small set and reset stacks, and the schematic with 4.5 fF on each node stays 30 % under every rsync row before layout.
     - spec:rsync_tau and spec:rsync_tau_lv (pending, in the issue that draws ep_rsync_dff)
