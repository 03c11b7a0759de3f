# Sizing of ep_jamb_dff

ep_jamb_dff is a rising-edge D flip-flop whose master is a jamb latch. While CK is low, three parallel set stacks pull A low for a 1 and three reset stacks pull B low for a 0, against a cross-coupled pair. While CK is high, the slave (SA, SB) is written in both directions by n stacks clocked by CKD and p stacks clocked by CKS, and while CK is low it is held by clocked keepers. Q is an inverter of SA. The devices and their widths are listed in the design note for ep_jamb_dff (section Circuit).

The sizes were checked on the schematic with the testbench bench/sizing/jamb.tcl, before layout, and checked again after the n devices of the two clock inverters were raised from 0.5 to 0.8 um for the extracted layout (design note for ep_jamb_dff, section Sizing). Every figure here is schematic-level. The netlist carries no layout parasitics, and the junction areas are the model's defaults for one finger.

With these sizes the CK-to-Q mismatch is 3.0 % at typ and 5.5 % at the slow corner, against the limit of 15 % of the row jamb_ckq_match. At 0.6 V the flop captures 1, 0 and 1 with a period of 10 ns at tt and 27 C, 1000 ns at ss and -25 C, and 10 ns at ss and 125 C.

## Notes

- Three set and three reset stacks are needed at 0.6 V. With two, the master is never written at tt and 27 C or at ss and -25 C, because A stops at 0.40 V against the p device of the pair (a_after in the write runs of stacks_2). At ss and 125 C two stacks write in 26 ns, but the flop then needs a period of 100 ns.
- The slave p stacks stay at 0.60 um and are clocked by CKS. Q falls when SA is pulled up through the p stacks. At 0.45 um that edge is 27 ps slower at typ, and clocked by CKN, which also drives the six clock devices of the master, the p stacks open later and the fall is 28 ps slower. Both variants stay within 15 % on the schematic now that its fall is the faster edge, but the extracted layout makes the fall the slower edge (174.2 ps rise against 195.2 ps fall in the typical Liberty at 18.6 ps and 1 fF), and both variants would slow it further. Neither variant was run on the extracted netlist. Both are better balanced at 0.6 V, where no row limits the mismatch.
- With MP16 and MP17 at 1.60 um the master is still written, but in 18.7 ns at tt and 1714 ns at ss and -25 C, so the flop fails at the period of the drawn sizes at all three points.
- Regeneration is not measured here (the metastability bench measures it under the jamb_tau rows), and the figures of this bench alone give no reason to prefer 1.20 um to 0.80 um. At 0.80 um CK-to-Q at the corners moves by at most 1.7 ps, the writes at 0.6 V take 21 to 57 % of their time at 1.20 um, and the least period falls to 5 ns at tt and to 200 ns at ss and -25 C.
- At 0.6 V the period is set by the master write, not by CK-to-Q. At ss and -25 C, CK-to-Q is 9.1 ns while a write takes 415 ns from the D edge. At 500 ns the low phase of 250 ns is too short and Q misses, and at 1000 ns it captures. Because a period run gives the master D and DN settled before it opens, the low phase can be shorter than the write time (at tt, 10 ns works with a low phase of 5 ns).
- At 0.6 V the rising edge of Q, through the n stacks clocked by CKD, is the slow one, and the mismatch of the schematic is 34 to 40 %. The row jamb_ckq_match applies at the two locked corners only.

## Results

The tables are the output of `tclsh bench/sizing/jamb.tcl -jobs 8 -format markdown`, run on 2026-12-20 with the clock inverters' n devices at 0.8 um. Variant cdl is the schematic as drawn, and every other candidate changes it as its row says. CK-to-Q runs from CK at 50 % to Q at 50 %, and the mismatch is |rise - fall| over their mean.

### CK-to-Q at the corners, clock slew 96.6 ps, load 6 fF

| candidate | change | typ_1p20V_25C rise ps | fall ps | mismatch % | slow_1p08V_125C rise ps | fall ps | mismatch % |
|---|---|---|---|---|---|---|---|
| cdl | as drawn | 192.8 | 187.0 | 3.0 | 297.3 | 281.5 | 5.5 |
| pair_p080 | MP16, MP17 at 0.80 um | 193.5 | 187.1 | 3.4 | 299.0 | 281.6 | 6.0 |
| pair_p160 | MP16, MP17 at 1.60 um | 192.4 | 187.0 | 2.9 | 296.6 | 281.3 | 5.3 |
| stacks_2 | without MN8, MN9, MN14, MN15 | 192.1 | 187.1 | 2.6 | 296.1 | 281.6 | 5.0 |
| slave_p045 | MP18, MP19, MP20, MP21 at 0.45 um | 190.8 | 213.9 | 11.4 | 294.0 | 325.7 | 10.2 |
| slave_p_ckn | MP18, MP20 gated by CKN | 193.2 | 214.7 | 10.6 | 297.3 | 316.8 | 6.4 |

In the tables at 0.6 V, the least period is the shortest period of the list from which every longer one works. The column headed with a period tells whether the candidate works at the least period of the schematic, and rise, fall and mismatch are CK-to-Q at that period. The write times run from D at 50 % with CK low to the crossing of A and B. A write that has not finished within half the longest period of the list is shown as over that time.

### tt_0p60V_27C (mos_tt, 0.60 V, 27 C), periods 5, 10, 20, 50, 100 ns

| candidate | least period ns | at 10 ns | rise ns | fall ns | mismatch % | write rise ns | write fall ns |
|---|---|---|---|---|---|---|---|
| cdl | 10 | works | 2.42 | 1.68 | 36.2 | 6.62 | 5.72 |
| pair_p080 | 5 | works | 2.20 | 1.66 | 27.7 | 2.60 | 2.20 |
| pair_p160 | 50 | fails | - | - | - | 18.72 | 18.73 |
| stacks_2 | none up to 100 | fails | - | - | - | over 50 | over 50 |
| slave_p045 | 10 | works | 2.36 | 2.03 | 15.2 | 6.59 | 5.71 |
| slave_p_ckn | 10 | works | 2.42 | 1.97 | 20.2 | 6.57 | 5.68 |

### ss_0p60V_m25C (mos_ss, 0.60 V, -25 C), periods 200, 500, 1000, 2000, 5000 ns

| candidate | least period ns | at 1000 ns | rise ns | fall ns | mismatch % | write rise ns | write fall ns |
|---|---|---|---|---|---|---|---|
| cdl | 1000 | works | 9.13 | 6.07 | 40.2 | 415.12 | 406.63 |
| pair_p080 | 200 | works | 9.21 | 6.11 | 40.6 | 212.11 | 87.06 |
| pair_p160 | 5000 | fails | - | - | - | 1714.45 | 1713.87 |
| stacks_2 | none up to 5000 | fails | - | - | - | over 2500 | over 2500 |
| slave_p045 | 1000 | works | 8.96 | 7.81 | 13.7 | 412.91 | 404.78 |
| slave_p_ckn | 1000 | works | 9.12 | 6.95 | 26.9 | 414.95 | 406.24 |

### ss_0p60V_125C (mos_ss, 0.60 V, 125 C), periods 5, 10, 20, 50, 100 ns

| candidate | least period ns | at 10 ns | rise ns | fall ns | mismatch % | write rise ns | write fall ns |
|---|---|---|---|---|---|---|---|
| cdl | 10 | works | 2.63 | 1.86 | 34.4 | 4.22 | 3.85 |
| pair_p080 | 5 | works | 2.65 | 1.86 | 35.0 | 2.21 | 2.20 |
| pair_p160 | 20 | fails | - | - | - | 8.73 | 8.75 |
| stacks_2 | 100 | fails | - | - | - | 25.75 | 25.98 |
| slave_p045 | 10 | works | 2.56 | 2.27 | 12.0 | 4.19 | 3.83 |
| slave_p_ckn | 10 | works | 2.63 | 2.13 | 21.0 | 4.19 | 3.84 |

## Testbench

The flop is driven straight from ideal sources. CK and D are straight ramps of 161 ps from rail to rail, which is 96.6 ps from 20 to 80 %, the clock slew at which the Verilog models take their delays. Q is loaded by 6 fF.

| Point | Models | VDD (V) | T (C) | Periods (ns) |
|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 | 25 | 4 |
| slow_1p08V_125C | mos_ss | 1.08 | 125 | 4 |
| tt_0p60V_27C | mos_tt | 0.60 | 27 | 5, 10, 20, 50, 100 |
| ss_0p60V_m25C | mos_ss | 0.60 | -25 | 200, 500, 1000, 2000, 5000 |
| ss_0p60V_125C | mos_ss | 0.60 | 125 | 5, 10, 20, 50, 100 |

The two corners and the mismatch limit are read from the locked limits (the [[corner]] tables and the row jamb_ckq_match). The 0.6 V points and the period lists are the bench's own and not rows of the specification.

The clock rises half a period into the run and every period after, with a duty cycle of 50 %. D takes its next value a quarter period after each rising edge, while the master is closed, so the master has the low phase to write and the slave the high phase. At the corners the flop clocks 0, 1 and 0 with a period of 4 ns, and rise and fall are taken at the second and third edges. At 0.6 V it clocks 0, 1, 0 and 1 at each period of the list, and the tables give rise and fall from the second and third edges at the least period of the schematic. A run captures when Q is within 10 % of VDD from the expected rail where the next clock ramp begins, after every edge. The operating point is held at the master state of the first value with .ic on A and B, because where a stack is too weak to write the master, a half-written state also solves.

Each write run holds CK low and makes one D edge, from a master that holds the opposite value. The run checks A and B at the edge and at the end of the window, and the write time counts only where they have changed over.

Integration is gear with reltol 1e-4. The largest time step is 4 ps at the corners, the period over 2000 in a period run and the window over 25000 in a write run. A run with every step four times smaller (`-refine 4`, on the same day, 1265 s, with the clock inverters' n devices still at 0.5 um) gave the same least periods and the same outcome at every period. It moved the corner delays by at most 0.1 ps, the 0.6 V delays and write times by at most 0.9 % and the 0.6 V mismatch by at most 0.3 points. It was not repeated for the present sizes.

## Running it

The bench needs PDK_ROOT and ngspice (45 was used), and runs on the worker pool of tools/ngspice.tcl with one thread per run and 3 runs at a time unless `-jobs` says otherwise.

```
tclsh bench/sizing/jamb.tcl                    # plain-text tables
tclsh bench/sizing/jamb.tcl -format markdown   # the tables of this note
tclsh bench/sizing/jamb.tcl -refine 4          # every largest time step divided by 4
tclsh tests/sizing.test                         # tcltest cases, with one short ngspice run
```

Each invocation makes 138 runs, 23 for each of the six candidates (two at the corners, five periods and two write runs at each 0.6 V point). The run of the tables took 145 s of wall time and 14 min of CPU time with 8 runs at a time. Run folders are build/sizing/jamb/CANDIDATE-POINT-RUN, each with its deck.sp and ngspice.log.

A run that fails, an ngspice error line, a missing measurement or one that is not a number stops the bench with the deck's path. A CK-to-Q or write measure that finds no crossing is accepted only where Q, or A and B, did not reach their rails, and then counts as no capture or as a write over the window. The bench exits with 1 and names the cause when the schematic misses the mismatch limit or its Q misses a rail at either corner, when no period of the list works at a 0.6 V point, or when its master is not written within the window. The other candidates are reported and not gated.

## Not measured here

The metastability time constant, setup and hold, and the figures of the extracted layout are not measured by this bench. The characteriser gives the extracted figures. Tau comes from the metastability bench under the jamb_tau rows, and setup and hold from the characteriser.
