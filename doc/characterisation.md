# Characterisation

Liberty for epochsync is made by our own characteriser, char/characterise.tcl, a tclsh program around ngspice. It reads the netlists that `signoff extract` writes (build/extracted/CELL.spice), because signoff re-simulates the same netlists, and writes one Liberty file per locked corner into build/lib. `make views` copies them to lib/, and the Verilog models are written from the committed lib/. The cell table char/cells.tcl gives each cell's pins, function, kind and arcs, and every tool that needs them reads it.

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

One ngspice run covers the whole grid of one arc in one side state at one corner, and a second run per cell and corner solves the leakage of every input state in one operating point. Each run has its own folder under build/char/CELL/CORNER, and the runs share the worker pool in tools/ngspice.tcl with the sizing bench, one thread each, as many at once as `nproc` gives. A run that fails, or a measure that is missing or not a number, stops `make lib` with the path of its deck.

At each grid point the related pin rises once and falls once, with the other inputs held in a side state in which the output follows it. The side states come from the function. Where an arc has more than one, each table entry is the greatest over them, so each figure belongs to the slowest state. The two x1 cells have one side state per arc.

| Setting | Value | Reason |
|---|---|---|
| integration | gear, reltol 1e-4 | |
| largest time step | ramp / 25, within 1 to 4 ps | a 20 ps step gave transitions 2.7 % long at 329.4 ps slew |
| window per edge | ramp + 1 ns + 100 kohm times the load | energy needs the output settled before the next edge |
| settled level | output within 0.2 % of VDD at the end of each window | an output that has not settled fails the run instead of skewing the energy |

The time-step figure comes from one grid point of the ep_nand2_x1 A to Y arc at typ (slew 329.4 ps, 6 fF). There, a run with a 40 times smaller step and reltol 1e-6 gave a rise transition of 115.4 ps. The 20 ps step gave 118.5 ps and the 4 ps step 115.5 ps.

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

## Verilog

char/verilog.tcl writes one model per cell from the committed typical Liberty. Each output is a continuous assignment of its Liberty function. Each arc gets a specify path whose rise and fall delays are the cell_rise and cell_fall entries at slew 96.6 ps and load 6 fF, both index points, so the value lies inside its table's range. Icarus applies the paths with `-gspecify`.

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

## Not yet characterised

Sequential arcs, setup, hold and the 3 by 3 constraint tables come with ep_jamb_dff. Liberty exists only at the two locked corners. Lower supplies are reached through the spec rows, not through Liberty.
