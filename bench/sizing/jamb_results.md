# Sizing of ep_jamb_dff

ep_jamb_dff is a rising-edge D flip-flop whose master is a jamb latch. While CK is low, three parallel set stacks pull A low for a 1 and three reset stacks pull B low for a 0, against a cross-coupled pair. While CK is high, the slave (SA, SB) is written in both directions by n stacks clocked by CKD and p stacks clocked by CKS, and while CK is low it is held by clocked keepers. Q is an inverter of SA. The devices and their widths are listed in the design note for ep_jamb_dff (section Circuit).

This bench checks the sizes on the schematic. Every figure here is schematic-level: the netlist carries no layout parasitics, and the junction areas are the model's defaults for one finger. The pair and the slave stacks were sized for the metastability time constant with the meta bench on the extracted layout, which this bench does not measure (design note, section Sizing). This run checks that the write still succeeds at 0.6 V with those sizes, and shows what each earlier or rejected size would change.

With the drawn sizes the schematic's CK-to-Q mismatch is 14.4 % at typ and 14.7 % at the slow corner, against the limit of 15 % of the row jamb_ckq_match, which applies to the extracted layout (9.4 % and 4.7 % there, doc/meta.md). At 0.6 V the flop captures 1, 0 and 1 with a period of 50 ns at tt and 27 C, 2000 ns at ss and -25 C, and 20 ns at ss and 125 C.

## Notes

- The master write is a ratio fight between the set or reset stacks and the p device of the pair, hardest at 0.6 V. The p devices are 1.50 um, up from 1.20 um, for the time constant at the slow corner. The write at 0.6 V now takes 13.5 ns at tt and 946 ns at ss and -25 C, about twice as long as at 1.20 um (pair_p120), so the least periods there double to 50 ns and 2000 ns. At 1.80 um (pair_p180) the master is never written at those points, so the p device stops at 1.50 um.
- Three set and three reset stacks are still needed. With two (stacks_2) the master is never written at 0.6 V.
- The third n finger of each pair inverter (MN16C, MN17C) adds transconductance for the time constant, and the write is 5 to 8 % slower than without it (pair_n160).
- The slave stacks set both the CK-to-Q balance and how far the slave drifts while the master is metastable. The n stacks on CKD are 0.40 um, up from 0.30 um, and the p devices on A and B 0.45 um, down from 0.60 um, which centres the slave's input threshold nearer the pair's metastable level. The p devices on CKS are 0.75 um to keep Q's fall as fast as its rise. On the schematic the 0.30 um n stacks (slave_n030) or the 0.60 um p devices on A and B (slave_p060) balance CK-to-Q better than the drawn sizes, but the extracted layout, where CKD carries a long bus, balances with the drawn ones.
- At 0.6 V the period is set by the master write, not by CK-to-Q. At ss and -25 C, CK-to-Q is 7.1 ns while a write takes 946 ns from the D edge. Because a period run gives the master D and DN settled before it opens, the low phase can be shorter than the write time.
- The row jamb_ckq_match applies at the two locked corners only. At 0.6 V the drawn sizes give 0.3 to 4.5 %.

## Results

The tables are the output of `tclsh bench/sizing/jamb.tcl -jobs 3 -format markdown` on the schematic of the commit that adds this page, run on 2026-12-20 from a copy of the bench whose run folder was moved out of build/, so that it could run beside `make lib`. Variant cdl is the schematic as drawn, and every other candidate changes it as its row says. CK-to-Q runs from CK at 50 % to Q at 50 %, and the mismatch is |rise - fall| over their mean.

### CK-to-Q at the corners, clock slew 96.6 ps, load 6 fF

| candidate | change | typ_1p20V_25C rise ps | fall ps | mismatch % | slow_1p08V_125C rise ps | fall ps | mismatch % |
|---|---|---|---|---|---|---|---|
| cdl | as drawn | 173.4 | 200.2 | 14.4 | 261.4 | 302.8 | 14.7 |
| pair_p120 | MP16, MP17 at 1.20 um | 173.6 | 200.3 | 14.3 | 261.9 | 303.0 | 14.5 |
| pair_p180 | MP16, MP17 at 1.80 um | 173.2 | 200.2 | 14.4 | 261.0 | 302.7 | 14.8 |
| pair_n160 | without MN16C, MN17C | 173.4 | 200.1 | 14.3 | 261.4 | 302.5 | 14.6 |
| stacks_2 | without MN8, MN9, MN14, MN15 | 172.9 | 200.3 | 14.7 | 260.4 | 302.8 | 15.0 |
| slave_n030 | MN18, MN19, MN20, MN21 at 0.30 um | 193.6 | 198.1 | 2.3 | 298.6 | 299.3 | 0.2 |
| slave_p060 | MP19, MP21 at 0.60 um | 174.4 | 182.5 | 4.5 | 263.8 | 273.8 | 3.7 |
| slave_p_ckn | MP18, MP20 gated by CKN | 174.4 | 227.1 | 26.2 | 261.8 | 336.9 | 25.1 |

In the tables at 0.6 V, the least period is the shortest period of the list from which every longer one works. The column headed with a period tells whether the candidate works at the least period of the schematic, and rise, fall and mismatch are CK-to-Q at that period. The write times run from D at 50 % with CK low to the crossing of A and B. A write that has not finished within half the longest period of the list is shown as over that time.

### tt_0p60V_27C (mos_tt, 0.60 V, 27 C), periods 5, 10, 20, 50, 100 ns

| candidate | least period ns | at 50 ns | rise ns | fall ns | mismatch % | write rise ns | write fall ns |
|---|---|---|---|---|---|---|---|
| cdl | 50 | works | 1.84 | 1.83 | 0.3 | 13.52 | 13.69 |
| pair_p120 | 20 | works | 1.84 | 1.83 | 0.5 | 6.84 | 6.58 |
| pair_p180 | none up to 100 | fails | - | - | - | over 50 | over 50 |
| pair_n160 | 50 | works | 1.84 | 1.83 | 0.5 | 12.87 | 12.78 |
| stacks_2 | none up to 100 | fails | - | - | - | over 50 | over 50 |
| slave_n030 | 50 | works | 2.20 | 1.81 | 19.2 | 13.49 | 13.65 |
| slave_p060 | 50 | works | 1.86 | 1.60 | 15.2 | 13.60 | 13.76 |
| slave_p_ckn | 50 | works | 1.84 | 2.07 | 11.4 | 13.50 | 13.66 |

### ss_0p60V_m25C (mos_ss, 0.60 V, -25 C), periods 200, 500, 1000, 2000, 5000 ns

| candidate | least period ns | at 2000 ns | rise ns | fall ns | mismatch % | write rise ns | write fall ns |
|---|---|---|---|---|---|---|---|
| cdl | 2000 | works | 7.13 | 7.02 | 1.6 | 945.80 | 945.73 |
| pair_p120 | 1000 | works | 7.15 | 7.02 | 1.8 | 431.29 | 428.03 |
| pair_p180 | none up to 5000 | fails | - | - | - | over 2500 | over 2500 |
| pair_n160 | 2000 | works | 7.12 | 7.00 | 1.6 | 877.03 | 875.74 |
| stacks_2 | none up to 5000 | fails | - | - | - | over 2500 | over 2500 |
| slave_n030 | 2000 | works | 9.11 | 6.95 | 26.9 | 943.94 | 943.88 |
| slave_p060 | 2000 | works | 7.28 | 5.85 | 21.9 | 949.51 | 949.43 |
| slave_p_ckn | 2000 | works | 7.17 | 7.92 | 9.9 | 945.68 | 945.63 |

### ss_0p60V_125C (mos_ss, 0.60 V, 125 C), periods 5, 10, 20, 50, 100 ns

| candidate | least period ns | at 20 ns | rise ns | fall ns | mismatch % | write rise ns | write fall ns |
|---|---|---|---|---|---|---|---|
| cdl | 20 | works | 2.15 | 2.06 | 4.5 | 7.34 | 7.53 |
| pair_p120 | 10 | works | 2.16 | 2.06 | 4.6 | 4.42 | 4.41 |
| pair_p180 | 100 | fails | - | - | - | 33.84 | 34.17 |
| pair_n160 | 20 | works | 2.15 | 2.05 | 4.6 | 6.99 | 6.92 |
| stacks_2 | none up to 100 | fails | - | - | - | over 50 | over 50 |
| slave_n030 | 20 | works | 2.64 | 2.03 | 25.9 | 7.31 | 7.51 |
| slave_p060 | 20 | works | 2.18 | 1.79 | 19.6 | 7.38 | 7.58 |
| slave_p_ckn | 20 | works | 2.15 | 2.31 | 7.3 | 7.32 | 7.52 |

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

Integration is gear with reltol 1e-4. The largest time step is 4 ps at the corners, the period over 2000 in a period run and the window over 25000 in a write run. A run with every step four times smaller (`-refine 4`, on the same day, 1265 s, with the clock inverters' n devices still at 0.5 um) gave the same least periods and the same outcome at every period. It moved the corner delays by at most 0.1 ps, the 0.6 V delays and write times by at most 0.9 % and the 0.6 V mismatch by at most 0.3 points. It was not repeated for the present sizes, which come from the layout rework of R3-1.

## Running it

The bench needs PDK_ROOT and ngspice (45 was used), and runs on the worker pool of tools/ngspice.tcl with one thread per run and 3 runs at a time unless `-jobs` says otherwise.

```
tclsh bench/sizing/jamb.tcl                    # plain-text tables
tclsh bench/sizing/jamb.tcl -format markdown   # the tables of this note
tclsh bench/sizing/jamb.tcl -refine 4          # every largest time step divided by 4
tclsh tests/sizing.test                         # tcltest cases, with one short ngspice run
```

Each invocation makes 184 runs, 23 for each of the eight candidates (two at the corners, five periods and two write runs at each 0.6 V point). The run of the tables took 1569 s of wall time with 3 runs at a time, sharing the machine with `make lib` and the meta bench. Run folders are build/sizing/jamb/CANDIDATE-POINT-RUN, each with its deck.sp and ngspice.log.

A run that fails, an ngspice error line, a missing measurement or one that is not a number stops the bench with the deck's path. A CK-to-Q or write measure that finds no crossing is accepted only where Q, or A and B, did not reach their rails, and then counts as no capture or as a write over the window. The bench exits with 1 and names the cause when the schematic misses the mismatch limit or its Q misses a rail at either corner, when no period of the list works at a 0.6 V point, or when its master is not written within the window. The other candidates are reported and not gated.

## Not measured here

The metastability time constant, setup and hold, and the figures of the extracted layout are not measured by this bench. The characteriser gives the extracted figures. Tau comes from the metastability bench under the jamb_tau rows, and setup and hold from the characteriser.
