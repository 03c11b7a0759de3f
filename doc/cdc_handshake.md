# cdc_handshake

cdc_handshake is the block we place and route to prove that the library works in a real flow. It carries a 4-bit word from clk_a to clk_b with the four-phase request and acknowledge protocol of the full handshake in Quantitative Analysis of State-of-the-Art Synchronizers: Clock Domain Crossing Perspective (Section III.A). It is built only from ep_inv_x1, ep_nand2_x1, ep_jamb_dff and ep_tap. The RTL is block/cdc_handshake/rtl/cdc_handshake.v.

## Design

| Port | Clock | Direction | Function |
|---|---|---|---|
| clk_a, rst_a | | input | sender clock and synchronous reset, active high |
| send | clk_a | input | one-cycle pulse that offers data_in; ignored while busy |
| data_in[3:0] | clk_a | input | the word, taken when send is high and busy is low |
| busy | clk_a | output | high from the cycle after send until ack has dropped again |
| clk_b, rst_b | | input | receiver clock and synchronous reset, active high |
| valid | clk_b | output | high for one cycle with each word |
| data_out[3:0] | clk_b | output | the word, held until the next one |

A word is handled in four phases:

1. The sender takes the word into its holding register and raises req.
2. req crosses into clk_b through two flops. The receiver copies the held word into data_out, pulses valid and raises ack.
3. ack crosses back into clk_a through two flops and the sender drops req.
4. req low crosses into clk_b and ack drops. ack low crosses back into clk_a, and busy falls.

The held word is stable from the rising edge of req until ack has returned, so the receiver samples it without a synchroniser. The first flop of each synchroniser takes its D straight from the other domain and has no reset, so that no gate sits in the crossing path. The other flops reset synchronously, because ep_jamb_dff has no reset pin. Both resets must therefore be held for at least two cycles of both clocks. The design has no constants, because the library has no tie cells yet.

## Flow

`make block` runs the three steps below and writes build/block/. `make block-sim` runs the testbench.

| Step | Script | Output |
|---|---|---|
| synthesis, Yosys Tcl | block/cdc_handshake/synth.tcl | synth.v |
| place and route, OpenROAD Tcl | block/cdc_handshake/pnr.tcl | final.odb, final.def, final.v, summary.txt |
| GDS, Magic Tcl | block/cdc_handshake/gds.tcl | final.gds, and cdc_handshake.mag for HR.5 |

Synthesis reads the committed typical Liberty. Flops are mapped by dfflibmap. abc refuses a Liberty file whose only combinational cells are an inverter and a NAND ("Library with only 2 cell classes cannot be used"), so abc maps the logic onto generic NAND and NOT gates and block/cells_map.v replaces them by ep_nand2_x1 and ep_inv_x1.

Place and route reads the kit's technology LEF, our site LEF and the LEF that `make lef` has just written. The floorplan and grid are given below.

- The core is 14 rows of 150 sites (72.00 by 70.56 um) inside a die of 81.60 by 80.64 um. Alternate rows are flipped.
- Every layer from Metal1 to Metal5 gets tracks on x = 0.24 + 0.48 k and y = 0.21 + 0.42 k. The Metal2 tracks therefore run over the cells' pin bars, and the Metal1 tracks are those of the row template.
- ep_tap is placed at both ends of every row, and after routing it fills every gap (ep_fill does not exist yet).
- The power grid follows the Metal1 rails (0.48 um). Metal4 straps of 1.20 um run on a 24 um pitch, and Metal3 straps of 1.20 um on a 20.16 um pitch. Both are connected to the rails through Via1 to Via3, and to each other through Via3.
- Pins are on Metal2 and Metal3 at the die edge.
- Signals are routed on Metal2 to Metal5.

There is no clock tree, because the library has no buffer yet. clk_a and clk_b each drive their flops directly, and the flow times them as ideal clocks.

Magic reads the technology LEF, loads the cell layouts from build/mag, reads the DEF and writes final.gds. It then saves the block as cdc_handshake.mag, which `make hardening-block` reads for HR.5 (Row template, Hardening rules).

## Results

These figures are from `make block` and `make block-sim` in `.ci/run` on a fresh clone of the commit that added this note (build/block/summary.txt and build/block/sim.md). The HR.5 line is from the commit that added the check.

| Figure | Value |
|---|---|
| logic cells | 64: 15 ep_jamb_dff, 34 ep_nand2_x1, 15 ep_inv_x1 |
| ep_tap | 28 at the row ends, 1092 in the gaps |
| core area | 5080.32 um2 |
| cell area | 2370.82 um2, of which the flops take 1814.40 um2 |
| utilisation | 46.7 % |
| routing | 0 violations after detailed routing, 0 antenna violations |
| HR.5, `make hardening-block` | 28 outer strips of 14 rows unbroken from end cap to end cap |
| worst slack, typical Liberty, ideal clocks | 4.955 ns setup and 0.424 ns hold |
| flow wall time | 14 s for `make block`, with `make lef` |

ep_jamb_dff was later redrawn at 54 sites instead of 50 (design note for ep_jamb_dff, Layout). `make block` on the commit of that change placed the same 64 cells at a utilisation of 49.5 % with 1032 gap taps, routed with 0 violations and 0 antenna violations, and gave worst slacks of 4.967 ns setup and 0.425 ns hold. The rest of this section describes the earlier figures.

The slack is set by block/cdc_handshake/cdc_handshake.sdc, which gives the testbench's periods, 2 ns of input and output delay, and no timed path between the clocks. The worst setup path runs from rst_b through an inverter, a NAND and an inverter to a clk_b flop. Without wires OpenSTA gives 7.3 - 2.0 - 0.145 (gates) - 0.169 (setup) = 4.986 ns on that path, and the stage delays and setup time it lists add up to that figure. The wires of the global route take 31 ps more. The worst hold path, 0.388 ns without wires, is a clk_a flop through a NAND and an inverter into another clk_a flop (0.285 ns of CK-to-Q and gates against a hold time of -0.103 ns).

signoff's routed check passes on this block. It found every row cell as now drawn, 826 devices matched in LVS, and the kit's KLayout DRC found no violation. signoff notes that it does not check the block's timing, antennas or density there. The antenna and slack figures above come from our own flow (check_antennas and OpenSTA with wires from the global route), and the metal density of the block is not checked.

## Testbench

block/cdc_handshake/tb/cdc_handshake_tb.v drives random words at random gaps from fixed seeds. It also sends stray pulses while busy is high, with new data, which the sender must ignore. It checks that every word arrives exactly once and in order, that busy rises after each send, and that no valid comes with no word outstanding. It counts each latency in rising edges of a clock after the clk_a edge that takes the word: to the clk_b edge that raises valid (in both clocks), and to the clk_a edge where busy falls. block/simulate.tcl runs it with Icarus Verilog on the RTL and on the routed netlist (build/block/final.v with the models in verilog/), reads the verdict and the latencies, and fails on a FAIL line, a missing or unknown line, or a word count that does not match.

| Netlist | Seed | clk_a (ns) | clk_b (ns) | send to valid, clk_a cycles | send to valid, clk_b cycles | send to busy low, clk_a cycles |
|---|---|---|---|---|---|---|
| rtl | 1 | 10.000 | 7.300 | 1 to 2, mean 1.34 | 3 to 3, mean 3.00 | 7 to 9, mean 7.68 |
| rtl | 2 | 7.300 | 10.000 | 2 to 4, mean 2.91 | 3 to 3, mean 3.00 | 10 to 12, mean 10.79 |
| rtl | 3 | 10.000 | 31.700 | 6 to 9, mean 7.29 | 3 to 3, mean 3.00 | 17 to 20, mean 18.75 |
| routed | 1 | 10.000 | 7.300 | 1 to 2, mean 1.30 | 3 to 4, mean 3.03 | 7 to 9, mean 7.82 |
| routed | 2 | 7.300 | 10.000 | 2 to 4, mean 2.97 | 3 to 4, mean 3.03 | 10 to 13, mean 11.07 |

Each run sends 300 words. In the RTL a word always takes 3 clk_b edges to reach valid, one for each synchroniser flop and one for valid itself. In the routed netlist it sometimes takes 4, when a clk_b edge comes less than the flop's clock-to-Q delay after the clk_a edge that raises req. At equal periods of 10 ns, with clk_b rising 1.67 ns before clk_a, the handshake takes 2 clk_a and 3 clk_b edges to valid and 9 clk_a edges until busy falls. These values follow from counting edges through the four phases above, and tests/block.test holds the RTL to them.

The testbench has limits that a reader of these figures should know:

- Icarus Verilog parses $setuphold but runs no timing check, so a synchroniser flop that samples a changing input takes either value and is never metastable or unknown. The testbench shows that the protocol works, and nothing about the synchronisers' MTBF.
- A synchroniser with one flop instead of two passes it, because in zero-delay logic one flop is enough. tests/block.test finds that case (tests/faults/handshake_stage.patch) only by the latency, which drops from 3 to 2 clk_b cycles.
- The routed netlist runs with the specify delays of the models, which are fixed at one slew and load, and without the wires' delay.
