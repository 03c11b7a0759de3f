# Characterisation

Liberty for epochsync is made by our own characteriser, char/characterise.tcl, a tclsh program around ngspice. It reads the netlists that `signoff extract` writes (build/extracted/CELL.spice), because signoff re-simulates the same netlists, and writes one Liberty file per locked corner into build/lib. `make views` copies them to lib/, and the Verilog models are written from the committed lib/. The cell table char/cells.tcl gives each cell's pins, function, kind and arcs, and for a flip-flop its clock, its state variable with the input that sets it, and the level of each storage node in each state. Every tool that needs them reads it.

## Corners

The corners are the [[corner]] tables of signoff/epochsync.limits.toml, so the Liberty corners cannot drift from the locked specification. Each corner selects the matching section of the kit's cornerMOSlv.lib.

| Liberty file | Models | VDD (V) | T (C) |
|---|---|---|---|
| lib/epochsync_typ_1p20V_25C.lib | mos_tt | 1.20 | 25 |
| lib/epochsync_slow_1p08V_125C.lib | mos_ss | 1.08 | 125 |

## Tables

Delay, transition and internal energy tables are 5 by 5, input slew by output load. All five slews and every load but 6 fF are index points of the kit's own tables, so our cells can be compared with sg13g2_stdcell at the same point.

| Index | Values |
|---|---|
| input slew, 20 to 80 % (ns) | 0.0186, 0.0966, 0.3294, 0.6408, 1.263 |
| output load (pF) | 0.001, 0.006, 0.0234, 0.0648, 0.18 |

Each input pin has max_transition at the largest slew and each output max_capacitance at the largest load, so STA flags a point outside the tables rather than extrapolating. Delays are measured between 50 % crossings and transitions from 20 % to 80 % of VDD. The input is a straight ramp whose full swing takes the slew over 0.6. The header says the same in its thresholds and in a normalized_driver_waveform group, which is what signoff's arcs check simulates with.

## Runs

One ngspice run covers the whole grid of one arc in one side state at one corner, and a second run per cell and corner solves the leakage of every input state in one operating point. Each run has its own folder under build/char/CELL/CORNER, and the runs share the worker pool in tools/ngspice.tcl with the sizing bench, one thread each, as many at once as `nproc` gives. A run that fails, or a measure that is missing or not a number, stops `make lib` with the path of its deck. At the end the characteriser prints its runs, its transient analyses with the pilot trials and snapshot runs of setup and hold among them, its wall time and its CPU time. The CPU time is that of the characteriser and every ngspice run it waited for.

The setup and hold runs of a flip-flop start from the entries of their neighbours (Setup and hold), so they go in waves, each after the runs it starts from. Every other run is in the first wave.

At each grid point the related pin rises once and falls once, with the other inputs held in a side state in which the output follows it. The side states come from the function. Where an arc has more than one, each table entry is the greatest over them, so each figure belongs to the slowest state. The two x1 cells have one side state per arc.

| Setting | Value | Reason |
|---|---|---|
| integration | gear, reltol 1e-4 | |
| largest time step | ramp / 25, within 1 to 4 ps, and in the flip-flop's CK-to-Q and input runs 4 ps outside the ramps (CK to Q) | a 20 ps step gave transitions 2.7 % long at 329.4 ps slew |
| linear solver | KLU, for the flip-flop's runs | the same CK-to-Q as Sparse 1.3 to seven digits on one constraint trial of ep_jamb_dff, with 12 to 17 % less CPU |
| window per edge | ramp + 1 ns + 100 kohm times the load | energy needs the output settled before the next edge |
| settled level | output within 0.2 % of VDD at the end of each window | an output that has not settled fails the run instead of skewing the energy |

The time-step figure comes from one grid point of the ep_nand2_x1 A to Y arc at typ (slew 329.4 ps, 6 fF). There, a run with a 40 times smaller step and reltol 1e-6 gave a rise transition of 115.4 ps. The 20 ps step gave 118.5 ps and the 4 ps step 115.5 ps.

## Extraction with resistance

signoff extracts the library with `parasitics = "rc"` (signoff/epochsync.toml), so the netlists that `make lib` and the benches read carry the resistance of the poly and Metal1 wiring as well as its capacitance. That puts the long poly lanes of ep_jamb_dff and the supply path through the inner ring strips into the figures. Magic splits each resistive net into pieces named after the net (a__label0xt5, ckn__a_380_276n0), and each net's capacitance summed over its pieces equals that of the capacitance-only extraction. The kit cell sg13g2_inv_1, which only tests/meta.test extracts, stays capacitance-only.

The effect of resistance alone was measured on the commit before the switch (746d237), whose ep_jamb_dff is the previous layout. lib/ of that commit was compared with `make lib` of the same tree with `parasitics = "rc"`, by `tclsh char/lib_change.tcl OLD.lib NEW.lib`, which prints the largest relative change per cell and kind of figure. A capacitance-only `make lib` of the same tree reproduced lib/ byte for byte, so the change is that of resistance alone.

| Cell | Largest timing change at typ | at slow | Other figures |
|---|---|---|---|
| ep_inv_x1 | fall transition +0.96 % (18.6 ps, 1 fF) | fall transition +0.79 % | capacitance and leakage under 0.01 % |
| ep_nand2_x1 | fall transition +0.66 % (18.6 ps, 1 fF) | B to Y fall transition +0.39 % | capacitance and leakage under 0.01 % |
| ep_jamb_dff | CK to Q fall transition +2.64 % (1263 ps, 180 fF); setup +1.90 % | CK to Q fall transition +1.69 %; setup +1.15 % | pin capacitance under 0.7 %, energy under 1.1 %, leakage under 0.01 % |

Energy entries that lie within about 3e-5 pJ of zero change by large percentages (ep_nand2_x1 fall_power −25 % at typ) with absolute changes of 1e-6 pJ or less. ep_tap has no tables.

## Figures and their definitions

| Figure | Liberty | Measured as |
|---|---|---|
| delay | cell_rise, cell_fall | input 50 % to output 50 % |
| transition | rise_transition, fall_transition | output 20 % to 80 % |
| internal energy | rise_power, fall_power (pJ) | energy from VDD over the window in which the output rises or falls, less the leakage of the states before and after the edge and, where the output rises, less VDD times the charge into the load |
| pin capacitance | capacitance, rise_capacitance, fall_capacitance | charge from the input source over the whole window, divided by VDD, at slew 96.6 ps and load 6 fF. capacitance is the mean of rise and fall |
| leakage | leakage_power per input state, cell_leakage_power as their mean (pW) | VDD times the supply current in the operating point |

Two details of the energy need care:

- The load's charge is measured through a 0 V source in series with the load, on the same time points as the supply current. At 180 fF the load takes 30 to 90 times the cell's own energy (ep_inv_x1 at typ and the switch-level test cell below). Subtracting it as C times VDD squared left errors of up to 8 % in the test cell from integration alone.
- The leakage is subtracted at the rate of the old state up to the input's midpoint and at the rate of the new state after it. Both rates come from the leakage run, not from the supply current at the end of a window, which still charges inner nodes (up to 48 nW in the ep_nand2_x1 stack at typ, where the state's leakage is 30 pW).

fall_power is slightly negative at fast input edges (down to -0.8 fJ for ep_inv_x1 at typ). There the rising input couples charge back into VDD through the gate of the p-channel device. We write the measured value.

ep_tap has area, supplies, dont_touch and dont_use only.

## Flip-flops

ep_jamb_dff is characterised on the same netlist, grid, thresholds and straight-ramp inputs as the combinational cells. Its Liberty cell holds an ff group (IQ, next state D, clocked on CK), Q with function IQ, and CK with `clock : true`.

| Figure | Liberty | Index | Runs per corner |
|---|---|---|---|
| CK to Q delay, transition and energy | rising_edge timing (non_unate) and internal_power on Q, related to CK | clock slew by load, 5 by 5 | 5, one per clock slew |
| setup | setup_rising timing on D, rise_constraint and fall_constraint | data slew by clock slew, 3 by 3 | 18, one per entry |
| hold | hold_rising timing on D, rise_constraint and fall_constraint | data slew by clock slew, 3 by 3 | 18, one per entry |
| input capacitance and energy of CK and D | capacitance, internal_power without related pin | input slew | 1 |
| leakage | leakage_power per state of D, CK and Q | | 1 |

### CK to Q

At each grid point 0 is clocked in first, D rises while CK is low, and the next rising edge of CK makes Q rise. D then falls, and the edge after that makes Q fall. D settles at least 1 ns before each measured edge. A window in which Q switches lasts as long as for the combinational arcs, and every other window lasts the ramp plus 1 ns. Q must sit within 0.2 % of its rail at the end of every window. The energy of the measured windows is taken as for the combinational arcs, less the leakage of the states before and after the clock edge and, where Q rises, less VDD times the load's charge.

The CK-to-Q and input runs take the largest step of 4 ps throughout. A ramp shorter than 25 such steps, which is only the fastest slew of the grid, gets its own finer steps of a 25th of the ramp. ngspice allows one largest step per analysis, so these come from a pacing source of no amplitude, a pulse train whose corners are breakpoints 1.8 steps apart. After each corner ngspice restarts at no more than a tenth of the gap and at most doubles its step, so no step in the ramp exceeds 0.55 gaps, which is within the step. Before, the whole run at the fastest slew went at a 25th of the ramp, 1.24 ps, including the output edge and the settling windows that the other rows run at 4 ps.

### Setup and hold

The constraint tables use the fastest, middle and slowest slew of the grid, 0.0186, 0.3294 and 1.263 ns, for D (index_1) and for CK (index_2). rise_constraint is for D rising and fall_constraint for D falling.

| Figure | Offset, between 50 % points | Passes when |
|---|---|---|
| setup | D before CK | Q takes the new value |
| hold | D after CK, D having held the captured value since long before | Q keeps the captured value |

In both cases Q must also cross 50 % no later than 1.10 times the reference CK-to-Q after the 50 % point of CK, stay on that side until the end of the run, and end within 10 % of its rail. The reference is the CK-to-Q of the same run with D at the far end of the bracket. The entry is the least passing offset, found to 1 ps, so it may be negative.

Every constraint run and its reference drive 1 fF, the lightest load of the grid. Near the edge the extra delay comes from the master resolving late and hardly depends on the load, whereas the reference grows with it, so 10 % of the reference at 1 fF is the tightest bound and the entries hold at every heavier load.

Each entry is one ngspice run. The stored value is clocked in by a pulse with the fastest ramp of the grid, and for hold D then moves to the captured value with that ramp, so only the measured edges have the entry's slews. At the far end of the bracket D's ramp ends 0.6 ns before the clock ramp starts (setup) or starts 0.6 ns after it ends (hold). At the near end D's ramp lies 0.2 ns on the wrong side of the clock ramp, so the flop keeps its stored value. Every trial has the same timing. Every counted trial has the step of the committed method, a 25th of the faster ramp within 1 to 4 ps over the whole run, and the pilot trials below have 10 ps. Q is watched until 0.5 ns after the last ramp of each trial.

The search runs in a control loop (alterparam, reset, tran, meas), on whole picoseconds, so every offset is exact in the deck. Its first trial is the far end, which gives the reference. The first entry of each table, at the fastest data and clock slews, then tries the near end and narrows the full bracket. Every other entry starts from a guess taken from its neighbours, which ran in earlier waves.

| Entry | Guess |
|---|---|
| first row | the entry of the next faster clock slew |
| first column, second row | the entry of the next faster data slew |
| first column, third row | the line through the two entries above it, over data slew |
| inside the table | the plane through the three neighbours towards the fastest slews, left + above - above left |

The search tries the guess plus 4 ps. While that fails it becomes the low end, and the distance from the guess grows fourfold, until a trial passes or the distance reaches the far end, which is known to pass. If the upper trials passed at once, the search then tries the guess minus 4 ps and widens downwards the same way until a trial fails, at most down to the near end. So both ends of the bracket it then narrows have been tried, one passing and one failing, and the entry is the same least passing offset as from the full bracket when passing grows with the offset. The number of widenings is bounded by the width of the full bracket.

Each trial also gives a margin, how far Q lies past 50 % at the check towards the captured level, negative when it falls short. Near the edge Q is part way through its swing at the check and the margin grows steadily with the offset. Where Q has long finished or not yet started it is flat. A margin is used when it lies within 80 % of half the swing and its sign agrees with the verdict. While both ends of the bracket have usable margins, the next trial is the last whole picosecond below the zero of the straight line through them, at most three times per run. Otherwise the next trial is the middle of the bracket. Each trial narrows the bracket, so the search ends, as a bisection would, in a bracket of 1 ps between a failing and a passing trial.

Where the data or the clock has the fastest slew, the step is 1.24 ps instead of 4 ps, and a trial costs two to three times as much. There the search runs twice. Pilot trials with a largest step of 10 ps first search from the neighbours' guess as above. Their entry is then the guess of the search that counts, which runs at the full step, starts 1 ps either side of it and widens as above. Both ends of its final bracket are tried at the full step, so the entry is the same as without pilots whenever passing grows with the offset, and a poor pilot entry costs trials but cannot change the result. The reference is that of the search that counts. For the setup of D rising at typ with both slews 18.6 ps, the whole search at a largest step of 10, 20 and 40 ps ended at 124, 121 and 106 ps against 126 ps, with 184, 120 and 98 time points a trial against 1237. We took 10 ps. Where the step is 4 ps already, pilots do not pay. The setup of D rising at typ with both slews 329.4 ps took 4099 time points with pilots against 3994 without, so those runs have none.

Every trial of one entry is the same until D begins to move, so that common start is run once and kept. After the pilot trials, a snapshot run takes the trial 20 ps past the pilot entry on the passing side (above it for setup, below it for hold), stops it 10 ps before its D ramp, on a whole picosecond and at least 10 ps before the 50 % point of CK, and keeps the voltage of every node of the cell and of Q. Each counted trial whose D ramp starts no earlier restarts there. Its sources are moved back by the snapshot time, since every PWL time in the deck is less a parameter shift, and .ic holds every node at its snapshot voltage while ngspice solves the initial operating point. That operating point also sets the nodes inside the PSP models, which .ic cannot name. A trial further out, and the far end of a setup search, start at 0 as before, from the deck's own operating point held by .ic. The far end of a hold search lies on the passing side and restarts as well. Its reference is the first rise of CK after the clock ramp starts, which is the same crossing with and without restart. The pilot trials restart in the same way from a snapshot at their own step, taken from the neighbours' guess before they begin. Runs without pilot trials take their snapshot from the neighbours' guess. A first entry of a table has no guess, so only its counted trials restart.

We checked the restart on the setup of D rising at typ with both slews 18.6 ps, against the same trials from 0. From a snapshot at 0.75 ns, trials at 120 to 155 ps crossed 50 % within 0.0005 ps of the trials from 0, in 621 time points against 1238. With the snapshot rounded to the six digits that the control language passes on, the crossings stayed within 0.0005 ps as well. With uic instead of an operating point the crossing moved by up to 3.7 ps, because the nodes inside the models then start at 0. The operating point held at six digits moved the crossing by at most 0.001 ps.

A trial sets D's waveform with alter rather than alterparam, because a reset sets up the whole circuit again, model cards included. Twenty resets, each with a one-step transient, took 4.5 to 4.9 s of CPU, and the same with alter 1.2 to 1.8 s. Only a change between the operating point and the snapshot resets. On the same time points, a trial after alter and one after a reset differed by 1.2e-13 V at most.

The reader fails the run, with its own message, when the far end fails or the near end passes when it is tried (the bracket does not hold the edge), when the final bracket is wider than 1 ps, when the edge lies at either end of the bracket, and when a result is missing or not a number. ngspice can abandon a trial with "timestep too small" at a breakpoint of D. This happened once in an earlier form of these decks (typ, setup of D falling at the fastest slews, remaining step 1.6e-24 s), and its missing result was read as a fail. Such a trial now runs once more with a largest step 20 % smaller, and the run reports how many trials needed that. The run also reports its pilot trials, its snapshot runs and its restarted trials, and a missing or garbled count fails it like any other result.

Near the edge the CK-to-Q grows gradually before capture fails. The sweep of the second opinion below (typ, data and clock slew 18.6 ps, 1 fF) shows it.

| Case | Entry | 30 % short of the entry | CK-to-Q there | Q fails to capture from |
|---|---|---|---|---|
| setup, D rising | 155 ps | 109 ps | about 1.53 times the reference (at 110 ps) | 100 ps and less |
| hold, D falling | -93 ps | -121 ps | about 1.22 times the reference (at -120 ps) | -160 ps and less |

The arcs check in signoff's help on models wants the cell to work at each setup and hold and to be disturbed 30 % short of it. Under a push-out criterion like ours the table shows a clear disturbance there, but Q still takes the right value. signoff counts a push-out of 1 % as disturbed, and its arcs check passed every setup and hold entry of ep_jamb_dff at both corners (`signoff run signoff/epochsync.toml`, 2026-12-20, arcs 147 of 147).

### Inputs and leakage

The input run holds Q throughout. It measures CK rising and falling with D and Q both 0 and both 1, and D rising and falling with CK high and with CK low, at each grid slew and 6 fF. Each energy entry and each capacitance is the greatest over these states. The capacitance is taken from the input charge at 96.6 ps, as for the combinational cells. With CK low a change of D flips the master against its cross-coupled pair, so D's energy is then 50 to 120 fJ at typ, against at most 11 fJ with CK high.

Leakage is solved for all eight states of D, CK and the stored value in one operating point, one instance each. .nodeset holds the storage nodes A, B, SA and SB at their levels from the cell table for the first solution. The run fails if an instance's Q is not within 0.2 % of the level of its state. In Liberty the stored value appears in the when strings as Q.

## Checks of the characteriser

signoff's arcs check re-simulates delay and transition at grid points and bends, pin capacitance, leakage per state and the sum of rise and fall energy. It does not see how the energy is split between the edges, and it takes the other figures only within 1.35 times. tests/char.test therefore characterises two switch-level cells in tests/cases/char/ideal, whose figures follow from their elements. Each has a 5 kohm pull-up, a 10 kohm pull-down, 2 fF on the output, 3 fF on the input and a 1 Mohm leak that conducts in one input state.

| Figure | Hand value | Tolerance in the test |
|---|---|---|
| rise and fall delay | ln 2 times R times (load + 2 fF), R of the switch that drives the edge | 5 %, or one 4 ps time step, because an ideal switch flips at the first step past the midpoint |
| rise and fall transition | ln 4 times R times (load + 2 fF) | 3 %, or one step |
| rise energy | 2 fF times VDD squared, 2.88 fJ | 5 % |
| fall energy | nil | 1 % of 2.88 fJ |
| pin capacitance | 3 fF | 0.5 %, because the fall charge reads up to 0.4 % low with the time step |
| leakage | VDD squared over 1.01 Mohm in the state that closes the leak | exact to four digits |

The inverter and the buffer have opposite senses and opposite leaking states, so a swapped edge, sense or state fails a case. Copies of the characteriser with the edge names swapped, the sense swapped, the load not subtracted, the capacitance halved, the leakage of the states before and after an edge swapped, or the leakage labels inverted each failed at least one of these cases.

The characteriser also refuses, before any run, a netlist port that is neither a pin of the cell table nor a supply (it would be left floating), a function with operands side by side, and a corner name given twice.

For flip-flops the cell table check refuses an arc of an unknown type, a clock that is not an input, a state set from no input or from the clock, and a sequential arc in a combinational cell or the reverse. tests/char.test runs the control loop of the search in ngspice on a source whose level is the offset. Without a guess the edges lie inside the bracket, below it, above it and beside its far end. With a guess they lie inside the first bracket, on each of its ends, just past each end, far below and far above, and below the near end, and each case checks the entry and the number of trials. With a margin that grows with the offset the search reaches the same entries in fewer trials, and it ignores a margin that disagrees with the verdict and follows a skewed one only three times. For the pilot trials the source moves the edge they see. The counted search reaches the true edge when the pilots find it, when they miss by 1 ps or by 2 ps in either direction, and when they miss the bracket above or below, and it stops with the reader's message when its far end fails. The guess from the neighbours is checked at each kind of table position, with a neighbour missing and one not a number, and a guess outside the bracket starts just inside the nearer end. The test gives the reader brackets just past 1 ps wide, logs with a result missing or garbled, and fake results for every run of ep_jamb_dff, to see each constraint entry land at its own index point. For the pacing it checks the step of a ramp just inside and past 1 and 4 ps, the number of pulses just past a whole number, which runs are paced, and, in ngspice, that no step between the corners of a pacing train is longer than the step asked for. For the restart it lists the inner nodes of a small subcircuit and refuses an element whose nodes it does not know and one with too few nodes. In ngspice, on an RC chain, a setup and a hold trial at the limit restart and end within 0.01 ps of the same trial from 0, and a trial 1 ps past the limit runs from 0. The limit stops at the far end, and the snapshot 10 ps before the clock's midpoint. The decks restart the pilot trials from a snapshot at their step before them and the counted trials from one at the full step after them, and restart nothing without a guess at the largest step. The CK-to-Q and input decks save the output, every input, the supply and the load, and every vector their measures read is among them.

### Second opinion

char/crosscheck.tcl checks one setup, one hold and the CK-to-Q of the typical Liberty with its own decks on the same netlist. Each offset is a plain transient whose Q is written out by wrdata, and Tcl finds the crossings and decides pass or fail with the same definition. The offset is swept in 10 ps steps over -100 to 400 ps (setup) and -300 to 200 ps (hold), then in 1 ps steps over the 10 ps below the least passing step. The reference is the run at 1000 ps. tests/crosscheck.test checks its reading of the waveforms and its decision, with a CK-to-Q at and just past 1.10 times the reference.

It was run twice. The first run was on the schematic netlist of the run described under Results before the layout existed, the second on the extracted netlist, `tclsh char/crosscheck.tcl -netlist build/extracted/ep_jamb_dff.spice -lib lib/epochsync_typ_1p20V_25C.lib` on 2026-12-20 (123 transient analyses, 123 s).

| Figure | Point | Schematic: characteriser | Schematic: second opinion | Extracted: characteriser | Extracted: second opinion |
|---|---|---|---|---|---|
| setup, D rising | data and clock slew 18.6 ps, 1 fF | 139 ps | 140 ps | 155 ps | 156 ps |
| hold, D falling | data and clock slew 18.6 ps, 1 fF | -60 ps | -61 ps | -93 ps | -92 ps |
| CK to Q, rise | clock slew 96.6 ps, 6 fF | 193.1 ps | 193.1 ps | 233.0 ps | 233.0 ps |
| CK to Q, fall | clock slew 96.6 ps, 6 fF | 198.0 ps | 198.0 ps | 254.4 ps | 254.4 ps |

On the schematic the setup of D falling was 126 ps and the hold of D rising -68 ps at this point, so a swapped edge would have moved the comparison by 8 to 13 ps, a factor of 2 by 30 ps or more and a swapped sign of hold by 120 ps, all well beyond the 1 ps seen. On the extracted netlist the two hold edges differ by 1 ps (-92 and -93 ps), so the second run tells a swapped setup edge (163 ps against 155 ps) but not a swapped hold edge; the first run did.

## Verilog

char/verilog.tcl writes one model per cell from the committed typical Liberty. Each output is a continuous assignment of its Liberty function. Each arc gets a specify path whose rise and fall delays are the cell_rise and cell_fall entries at slew 96.6 ps and load 6 fF, both index points, so the value lies inside its table's range. Icarus applies the paths with `-gspecify`.

A flip-flop model stores D on the rising edge of CK and makes its state unknown when the notifier changes. Its path `(posedge CK => (Q +: D))` takes the CK-to-Q entries at the same point. `$setuphold` takes setup and hold at a data and clock slew of 329.4 ps, the middle index point of the constraint tables, each the greater of its rise and fall constraint, so each lies inside its tables' range. tests/verilog.test simulates the model with Icarus, which shows capture on the rising edge only and the CK-to-Q delays of the specify path. Icarus Verilog 13.0 compiles the timing check but does not run it, so a violation leaves the notifier untouched there (Known misses, verilog.test).

## Results

`make lib` at both corners is 10 ngspice runs with 150 transient analyses. On an 8-core machine it took 9 to 10 s of wall time and 40 s of CPU. With `-jobs 2` it took 25 s and wrote identical files.

The table below is part of the output of `tclsh char/kit_compare.tcl`, which reads the committed lib/ and the kit's sg13g2_stdcell Liberty of the same corner. The full output also holds both transitions and the slow corner.

| Cell | Pin | Table | Slew (ps) | Load (fF) | epochsync (ps) | kit (ps) | Ratio |
|---|---|---|---|---|---|---|---|
| ep_inv_x1 | A | cell_rise | 18.6 | 1.0 | 20.8 | 20.6 | 1.01 |
| ep_inv_x1 | A | cell_rise | 96.6 | 23.4 | 117.1 | 127.4 | 0.92 |
| ep_inv_x1 | A | cell_fall | 18.6 | 1.0 | 19.1 | 19.9 | 0.96 |
| ep_inv_x1 | A | cell_fall | 96.6 | 23.4 | 104.4 | 117.8 | 0.89 |
| ep_nand2_x1 | A | cell_rise | 18.6 | 1.0 | 36.3 | 22.7 | 1.60 |
| ep_nand2_x1 | A | cell_rise | 96.6 | 23.4 | 167.2 | 129.5 | 1.29 |
| ep_nand2_x1 | A | cell_fall | 18.6 | 1.0 | 32.8 | 30.1 | 1.09 |
| ep_nand2_x1 | A | cell_fall | 96.6 | 23.4 | 146.4 | 165.6 | 0.88 |
| ep_nand2_x1 | B | cell_rise | 18.6 | 1.0 | 30.4 | 26.5 | 1.15 |
| ep_nand2_x1 | B | cell_rise | 96.6 | 23.4 | 161.1 | 133.5 | 1.21 |
| ep_nand2_x1 | B | cell_fall | 18.6 | 1.0 | 27.9 | 35.1 | 0.80 |
| ep_nand2_x1 | B | cell_fall | 96.6 | 23.4 | 143.1 | 165.1 | 0.87 |

The delays of ep_inv_x1 are within 11 % of the kit's inverter at typ. ep_nand2_x1 falls up to 20 % faster than the kit's nand2 except from pin A at the lightest point (9 % slower), and rises 15 to 60 % slower, as its sizing chose (bench/sizing/results.md). Its rise from pin A is the slower of the two, because A drives the n device next to VSS, so the pull-up must also charge the node between the n devices.

ep_jamb_dff is characterised on the netlist that `signoff extract` writes from its layout. `make extract lib` for all four cells at both corners, on 2026-12-20 with eight workers on the 8-core machine while two other benches shared it, gave:

| Runs | Transient analyses | Wall time | CPU time |
|---|---|---|---|
| 96 | 1166 | 21 min 37 s | 97 min |

ep_jamb_dff takes 86 of the runs and nearly all of the time. The capacitance-only extraction of the first layout took 3 min 14 s alone on the machine.

The redrawn ep_jamb_dff (R3-1 of the design review) changed its own tables as below, by `tclsh char/lib_change.tcl` on lib/ of the previous commit against lib/ of the commit that redraws it. Both sides include the switch to resistance, which alone moves no timing figure by more than 2.7 % (Extraction with resistance).

| Kind | Largest change at typ | at slow | Where |
|---|---|---|---|
| delay | -3.1 % | -3.1 % | CK to Q fall at 1263 ps and 180 fF |
| transition | -12.0 % | -13.6 % | CK to Q rise at 1263 ps and 1 fF |
| setup and hold | +45.7 % (hold -151 to -82 ps) | +44.3 % (hold -226 to -126 ps) | hold, D rising, at a data slew of 18.6 ps and a clock slew of 1263 ps |
| internal energy | +37.6 % | +36.9 % | CK to Q rise at 96.6 ps and 6 fF |
| pin capacitance | +2.5 % | +2.6 % | D |
| leakage | +13.4 % | +12.9 % | wider pair and slave devices | Before the layout existed, the same cell was characterised once on a development netlist, the schematic with each M card rewritten as an X card and no wiring capacitance (MD5 of that schematic abbd56cf8f9ce64a87807185d5bcdc67), and a stand-in LEF of 13.44 by 5.04 um, in 86 runs with three workers (8 min 3 s, 1413 s of CPU). The first run of the second opinion is from that netlist. OpenSTA and Yosys read the Liberty files of the extracted run, in signoff's liberty check. The second opinion above compares both netlists at typ.

### Cost

The budget is 15 CPU-minutes for one flip-flop at both corners and 1 CPU-minute for one combinational cell. CPU time is user and system time including every ngspice run, as `/usr/bin/time -f "%U %S %e"` gives it. The characteriser prints the same figure beside its runs. Every run below read the same extracted netlists on the 8-core machine of the other results. The first row is the measurement the work started from, with eight workers while other benches ran. All other rows kept to four ngspice runs at once, by `-jobs 4` or by `taskset`.

| Cells, both corners | Code | Command | Runs | Transient analyses | CPU time | Wall time |
|---|---|---|---|---|---|---|
| ep_jamb_dff | committed | `tclsh char/characterise.tcl -cells ep_jamb_dff`, eight workers, other benches on the machine | 86 | 1016 | 4526 s | 766 s |
| ep_jamb_dff | committed | the same with `-jobs 4` | 86 | 1016 | 3822 s | 991 s |
| ep_jamb_dff | neighbour search | the same with `-jobs 4` | 86 | 673 | 2548 s | 735 s |
| ep_jamb_dff | pilot trials | the same with `-jobs 4`, output and run folders in a scratch folder | 86 | 876 | 2007 s | 532 s |
| ep_jamb_dff | pilot trials, measured again | `tclsh char/characterise.tcl -cells ep_jamb_dff -jobs 4 -runs SCRATCH/runs -out SCRATCH/lib` | 86 | 876 | 2147 s | 585 s |
| ep_jamb_dff | pilot trials | the same through a wrapper that calls char::main and records the CPU time of each ngspice run | 86 | 876 | 2273 s | 606 s |
| ep_jamb_dff | restart of the counted trials, alter | the same through that wrapper | 86 | 944 | 1643 s | 460 s |
| ep_jamb_dff | restart of the pilot trials as well, saved vectors cut in the CK-to-Q and input runs | the same through that wrapper | 86 | 976 | 1435 s | 382 s |
| ep_jamb_dff | the same (final) | the same command | 86 | 976 | 1590 s | 420 s |
| ep_jamb_dff | pilot trials | the same command from a copy of the committed scripts, straight after the row above | 86 | 876 | 1585 s | 416 s |
| ep_inv_x1 | committed | `tclsh char/characterise.tcl -cells ep_inv_x1 -jobs 4` | 4 | 50 | 16.2 s | 8.2 s |
| ep_inv_x1 | neighbour search | the same | 4 | 50 | 17.4 s | 8.7 s |
| ep_nand2_x1 | committed | `tclsh char/characterise.tcl -cells ep_nand2_x1 -jobs 4`, twice | 6 | 100 | 62.5 s, 64.2 s | 17.2 s, 17.0 s |
| ep_nand2_x1 | neighbour search | the same, twice | 6 | 100 | 59.9 s, 56.7 s | 17.5 s, 15.6 s |
| all four cells | neighbour search | `taskset -c 0-3 make views`, so that `nproc` gives four workers | 96 | 823 | 2789 s, of which the characteriser printed 2779 s | 807 s |
| all four cells | pilot trials | `taskset -c 0-3 make lib` | 96 | 1026 | 2092 s, of which the characteriser printed 2081 s | 555 s |

Other benches shared the machine during all of these runs, with a load average of 1 to 12. The combinational runs are unchanged and wrote the same files as the committed code, so their differences in CPU time come from the load. ep_nand2_x1 sits at its budget of one CPU-minute, as it did before. For ep_jamb_dff the search cut the constraint trials at both corners from 956 to 613. Pacing the fastest ramp cut the time points of the CK-to-Q run at the fastest clock slew from 96 338 to 31 495 per corner, and those of the input run from 47 211 to 36 764. KLU took 12 to 17 % off one constraint trial.

The pilot trials leave the code of the combinational cells untouched, so their rows stand. For ep_jamb_dff they cut the counted trials at both corners from 613 to 404, at the cost of 412 pilot trials, and the time points of the constraint runs from 1 079 884 to 782 237. The CK-to-Q and input runs keep their 445 134 time points, which are now 36 % of the total of 1 227 373. Every constraint entry came out the same as before.

The flip-flop stays over its budget, at 2.2 times it. We tried the following on this cell and dropped each.

- Steps of up to 20 ps outside a window around the clock edge, with the committed step inside it by pacing, took a third of the time points of a trial away. Three entries moved by 2 ps. They were the setup of D rising at typ with a data slew of 1263 ps and a clock slew of 329.4 ps, and the hold of D falling at slow with data slews of 329.4 and 1263 ps and the fastest clock. With a step of 4 ps inside the window the first entry of the setup of D rising at typ moved by 2 ps as well. Near the edge Q crosses 50 % within a picosecond or so of the check, so errors of the integration below a picosecond move the entry.
- Starting a trial from an operating point instead of the clock-in pulse moved the CK-to-Q near the edge by 1.4 ps, because the flop has not fully settled 0.6 ns after the clock-in. For the same reason, a CK-to-Q run started from its operating point moved the rise delay by up to 2.6 ps against D changing 1 ns before the edge.
- A pacing train costs about 2.4 time points per step it forces, because ngspice restarts at a tenth of the gap after each corner. Fine steps by pacing therefore pay only where less than about 40 % of a run needs them. In the CK-to-Q and input runs at typ we tried a largest step of 20 ps with 4 ps paced over each ramp and the 0.2 ns after it, and over a further 24 kohm times the load where Q switches. The time points fell by 47 % at the fastest clock slew and by 26 % in the input run, but rose by 5 % at the slowest clock slew, where the ramps themselves are 2.1 ns long. The CPU time did not fall with the points, as the steps that the error control sets take more Newton iterations than the steps at 4 ps.
- A clock-in window of the ramp plus 1 ns instead of the long window of a switching Q takes up to a third of the time points off a CK-to-Q run. At typ it moved no measure of the runs at the fastest and the slowest clock slew by more than 0.3 ps or 0.2 %. At slow Q had not settled at the end of that window at 64.8 fF (29.7 mV left), so the run failed its settle check.

What is left is spread over the whole cell. The CK-to-Q and input runs alone take about 730 s at the rate of the last run, most of the budget. A counted constraint trial at the fastest slews runs its whole timing at 1.24 ps, and an entry needs at least four counted trials with pilots, its far end for the reference and three more around the pilot entry.

The full library run changed the committed Liberty as below, by `tclsh char/lib_change.tcl` of the committed file against build/lib, which gives the largest relative change per cell and kind of figure. Only one constraint entry moved, the hold of D rising at the fastest slews at slow, by 1 ps, from a difference in the last digits of the linear solver at the edge. The flip-flop's other changes come from pacing at the fastest slew, and the combinational cells are unchanged to the last digit.

| Cell | Kind | Largest relative change at typ | at slow |
|---|---|---|---|
| ep_inv_x1 | every kind | none | none |
| ep_nand2_x1 | every kind | none | none |
| ep_jamb_dff | delay | +0.11 %, +0.22 ps (CK to Q fall, 18.6 ps, 1 fF) | +0.03 %, +0.10 ps (the same point) |
| ep_jamb_dff | transition | +0.74 %, +0.28 ps (CK to Q rise, 18.6 ps, 1 fF) | +0.29 %, +0.18 ps (the same point) |
| ep_jamb_dff | setup and hold | none | +0.75 %, +1 ps (hold of D rising, data and clock slew 18.6 ps) |
| ep_jamb_dff | internal energy | -0.23 % (D rising, 18.6 ps) | +0.17 % (CK rising, 18.6 ps) |
| ep_jamb_dff | pin capacitance and leakage | none | none |

With pilot trials, `make lib` wrote both Liberty files byte for byte equal to the ones in lib/ that the table above describes, so `tclsh char/lib_change.tcl` reports a change of 0 for every cell and kind, and lib/ and verilog/ stay as they are.

#### Restart from a snapshot

The flip-flop is still over its budget, at 1.8 to 1.9 times it. The last rows of the table above are the same command with the final and the committed code, one straight after the other, at 1590 s and 1585 s of CPU. On this machine, the same decks took 20 to 30 % more or less CPU from one run to the next while other benches came and went (the committed code took 2147, 2273 and 1585 s), so runs at different times cannot show the gain. We therefore ran the decks of those two runs again, in pairs, four ngspice runs at a time, alternating committed and final decks, with a wrapper that reads the CPU time of each ngspice child as the pool closes it.

| Runs | Count | Committed | Final |
|---|---|---|---|
| CK to Q | 10 | 581 s | 564 s |
| inputs | 2 | 134 s | 116 s |
| setup and hold | 72 | 1460 s | 1029 s |
| leakage | 2 | 4 s | 4 s |
| total | 86 | 2180 s | 1712 s |

The final code takes 21 % less CPU than the committed code under the same load, and 30 % less in the setup and hold runs. callgrind counted 32 % fewer instructions for one entry (setup of D rising at typ, both slews 329.4 ps). The time points of the whole run fell from 1 227 373 to 993 724, and in the setup and hold runs they split as below.

| Trials | Committed: trials, time points | Final: trials, time points |
|---|---|---|
| pilot trials | 412, 120 516 | 410, 92 118, and 32 snapshot runs of 4882 |
| far end of the counted search | 72, 142 840 | 72, 115 484 |
| other counted trials | 332, 518 881 | 330, 281 519, and 72 snapshot runs of 54 513 |

Of the 812 pilot and counted trials, 566 restarted. CPU falls less than the time points, because the part before D moves is the quiet part. In one counted trial of the setup of D rising at typ with both slews 18.6 ps (offset 155 ps), it took 655 of 1238 time points but 0.89 of 2.28 s of analysis time. A pilot trial at 10 ps took 185 time points and 0.4 s.

What we tried, and what came of it:

- Restart of the counted trials from a snapshot (Setup and hold) took the time points of the setup and hold runs from 782 237 to 572 979. Kept.
- alter in place of alterparam and reset saves about 0.18 s per trial, by the figure under Setup and hold. Kept.
- Restart of the pilot trials from a snapshot at the pilot step took a further 24 391 time points off. Kept.
- Saving only the measured vectors in the CK-to-Q and input runs took a point at 180 fF from 23.4, 22.4 and 25.4 s to 20.9, 20.9 and 15.6 s of CPU in three paired runs, with the same results to the last digit. callgrind counted 0.3 % fewer instructions on a shorter run, so the gain lies in memory traffic (55 MB against 18 MB). Kept. In a constraint run, two paired runs gave 4.3 and 6.0 s without against 5.7 and 4.5 s with, which is within the noise, and the snapshot needs every node, so the constraint decks save everything.
- Sharing the far-end trial between entries was dropped, because no two entries see the same reference. constraint_timing places the clock edge after the clock-in by an amount that depends on the data slew as well, and the flop has not settled by then (the first list above). Within one entry, the far end of a hold search restarts from the snapshot.
- Ending a failing trial early was not done. `stop when time > T` in ngspice inserts a breakpoint at T (83 against 79 time points on an RC test), which changes the steps before the decision. A condition on Q alone cannot tell the check time, because Q sits on the failing side from the start of every trial. An unconnected B source that steps at the check would serve as the gate, since it left Q and two inner nodes of a trial unchanged to 15 digits. The search path stays the same only if a trial also ends where its margin is unusable, with Q more than 80 % of half the swing on the failing side. In the one entry we probed (hold of D rising at slow, fastest slews) the margin changed by some 38 mV per ps near the edge, so a counted trial would have to lie some 12 ps or more below the edge to end early, and most counted trials lie closer. We did not implement it.

The CK-to-Q and input runs take 680 s of the 1712 s above, three quarters of the budget, and they have no common part to restart. Every point has its own load, and its window lengths differ from the clock-in on, while the first list above rules out coarser steps and shorter windows. The setup and hold runs would have to come down from 1029 s to about 220 s. Their far-end trials alone, which run in full for setup, hold a fifth of their time points.

Only the hold of D rising at the fastest slews at slow moved, by 1 ps, the entry that moved the other way when KLU replaced Sparse. `tclsh char/lib_change.tcl` of the committed Liberty, reduced to ep_jamb_dff, against the output of the final run gave:

| Cell | Kind | Largest relative change at typ | at slow |
|---|---|---|---|
| ep_jamb_dff | delay, transition, internal energy, pin capacitance, leakage | none | none |
| ep_jamb_dff | setup and hold | none | -0.75 %, -1 ps (hold of D rising, data and clock slew 18.6 ps, -0.132 to -0.133 ns) |

The typical file came out byte for byte equal to the committed one. `make views` on all four cells (96 runs, 1126 transient analyses, eight workers, 1936 s of CPU of which the characteriser printed 1928 s, 331 s in all, alone on the machine) wrote the same Liberty, so lib/ now holds that one entry at -0.133 ns, and verilog/ is unchanged.

## Not yet characterised

The minimum pulse width of CK is not characterised. Liberty exists only at the two locked corners. Lower supplies are reached through the spec rows, not through Liberty.
