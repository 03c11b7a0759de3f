# ep_jamb_dff

ep_jamb_dff is the library's baseline synchroniser, a rising-edge D flip-flop whose master is the jamb latch of A Robust Synchronizer (Section 2). The schematic is cdl/ep_jamb_dff.cdl. It has 46 devices, every one a sg13_lv_nmos or sg13_lv_pmos of 0.13 um length.

## Circuit

While CK is low, the master is written. The set stacks pull A low when D is high, and the reset stacks pull B low when D is low. At the rising edge both stacks turn off and the cross-coupled pair regenerates from whatever imbalance it holds. While CK is high, the slave copies the master in both directions (SA = !B and SB = !A), and while CK is low, clocked keepers hold it. Q is an inverter of SA.

| Group | Devices | Width (um) | Gate |
|---|---|---|---|
| master clock inverter | MN0, MP0 | 0.80, 0.75 | CK, drives CKN |
| slave clock inverter | MN1, MP1 | 0.80, 0.75 | CK, drives CKS |
| pass gate, always on | MN2, MP2 | 0.50, 0.75 | VDD, VSS, drives CKD |
| data inverter | MN3, MP3 | 0.50, 0.75 | D, drives DN |
| set stacks, three in parallel | MN4 to MN9 | 0.80 each | CKN next to A, D next to VSS |
| reset stacks, three in parallel | MN10 to MN15 | 0.80 each | CKN next to B, DN next to VSS |
| master pair | MN16, MN16B, MN16C, MN17, MN17B, MN17C; MP16, MP17 | 0.80 per n finger, 1.50 per p device | cross-coupled A and B |
| slave stacks | MN18 to MN21; MP18 to MP21 | 0.40 n; 0.75 p on CKS, 0.45 p on A and B | CKD (n) or CKS (p) next to the node, B or A next to the rail |
| slave keepers | MN22 to MN25; MP22 to MP25 | 0.30 n, 0.60 p | CKS (n) or CKD (p) next to the node |
| output | MN26, MP26 | 0.80, 1.12 | SA |

The storage nodes are A and B in the master and SA and SB in the slave (char/cells.tcl, key `latches`).

### Clocking

Each edge of Q passes through three stages from CK. Q rises through the pass gate (CKD), the n stack that pulls SA low and the output p device. Q falls through the CKS inverter, the p stack that pulls SA high and the output n device. The pass gate is there only to give the n stacks a clock that is not inverted but is still one stage from CK. A slave clocked directly from CK would give two stages on one edge and three on the other.

CKN drives the six clock devices of the master stacks, 4.8 um of gate. The slave has its own inverter, CKS, so that the falling edge of Q does not wait for the heavily loaded CKN. The sizing bench runs the slave clocked by CKN as a rejected candidate.

The clock device of each master stack sits next to the storage node. While the master resolves, CK is high, those devices are off, and the inner stack node is cut off from A and B whatever the level of D, so it does not load one node more than the other.

### Sizing

The write of the master is a ratio fight. The set stack must pull A below the trip point of the pair while the pair's p device, whose gate B is still low, holds A up. The fight is hardest at 0.6 V. The stacks are three parallel pairs of 0.8 um fingers, because two pairs never write the master at tt, 27 C or at ss, -25 C.

The pair was sized for the time constant at the slow corner with the meta_jamb bench on the extracted layout (doc/meta.md), and the write at 0.6 V was then checked with the sizing bench. At the held metastable point of the slow corner (about 0.51 V on A and B at 1.08 V), the p devices give more of the pair's transconductance than the n devices, so widening p helps most. The p device of each inverter is 1.50 um, up from 1.20 um. On an intermediate layout, 1.80 um would have cut the slow-corner tau_ss by about another 6 %, but the master is then never written at 0.6 V. Each inverter has a third 0.8 um n finger (2.4 um in all), which adds transconductance without loading the write. The slave's stacks were resized in the same runs: their n devices are 0.40 um, their p devices on A and B 0.45 um and those on CKS 0.75 um. The smaller p devices on A and B take load off the master and bring the slave's input threshold nearer the pair's metastable level, so the slave drifts less while the master resolves, which had pulled tau0 on Q 18 % under tau1. The wider devices on CKD and CKS balance CK-to-Q.

These steps were taken on successive layouts with `signoff sim signoff/epochsync.toml meta_jamb` at the slow corner. Only the last layout is committed.

| Step | tau at slow | tau mismatch | CK-to-Q mismatch |
|---|---|---|---|
| first layout, pair n 1.6 and p 1.2 um (previous commit) | 96.2 ps | 19.3 % | 5.6 % |
| new floorplan, gate columns and B's lane away from A, n 2.4 and p 1.5 um | 63.5 ps | 11.1 % | 18.2 % |
| slave n 0.40 um, slave p 0.45 um | 63.2 ps | 5.7 % | 19.6 % |
| slave p on CKS 0.60 um, resistance in the extraction | 63.6 ps | 5.0 % | 11.3 % |
| slave p on CKS 0.75 um, MN26 0.80 um (committed) | 63.6 ps | 4.7 % | 4.7 % |

The n devices of the two clock inverters are 0.8 um, as in the first layout, where raising them from 0.5 um brought Q's fall into line with its rise.

The sizing bench (bench/sizing/jamb.tcl) runs the schematic at both corners of the specification and at 0.6 V, and compares the drawn sizes with the earlier and rejected ones. Its results page gives the figures and names the run.

## Layout

The layout is drawn by layout/ep_jamb_dff.tcl on the fixed template, in poly and Metal1 only. It is 54 sites (25.92 um) wide, and signoff's lvs check gives an area of 130.64 um2, 2.5 times that of sg13g2_dfrbp_1 (52.62 um2), which has a reset and no guard rings. The master is built around the two storage nodes: each half holds the stacks that pull one node low and the inverter that drives that node, and the two halves face each other across a gap where the pair is cross-coupled. The slave's input devices stand right after the half that drives A. From left to right:

| Section | Devices | Notes |
|---|---|---|
| D | MN3, MP3 | the D pin on the gate, DN taken out to the right |
| reset half | MN10 to MN15, MN17, MN17B, MN17C, MP17 | one n strip: three reset stacks, then the three n fingers that drive B; MP17 as two 0.75 um fingers above the last two |
| gap | | A and B cross here, 2.54 um of A and B diffusion apart |
| set half | MN4 to MN9, MN16, MN16B, MN16C, MP16 | the mirror of the reset half, three set stacks and then the inverter that drives A |
| slave inputs | MN18 to MN21, MP18 to MP21 | the stack on B shares the set half's last VSS contact; the stack on A follows |
| keepers | MN22 to MN25, MP22 to MP25 | one strip per row |
| output | MN26, MP26 | MP26 as two 0.56 um fingers; the Q pin on the output contacts |
| clocks | MN2, MP2, then MN0, MP0, MN1, MP1 | the pass gate, then both inverters on one strip; the CK pin on the CKN inverter's gate |

Poly cannot cross the rings, so every net that joins the n and p rows uses a Metal1 column, and the nets that run along the cell use the horizontal lanes below. A Metal1 column crosses a poly lane freely.

| Lane | Layer, centre y (um) | Nets |
|---|---|---|
| under the slave's n fingers | poly bus, 0.47, and Metal1, 0.54 | CKD to the slave stacks' n clock gates; SA from the slave inputs to the keepers |
| n gate pads | poly, 1.53 | the gates on B in the set half and their slave input; the gates on A in the reset half, into the gap |
| between the inner strips | poly, 2.29 | B through the reset half into the gap; A from the gap through the set half to its slave input; CKS from the slave to the clocks |
| p gate pads | poly, 3.05 | the gates on A in the reset half, into the gap; the gates on B in the set half; SA from the keepers to the output |
| over the reset stacks | poly, 3.53 | DN |
| over the set stacks | poly, 3.53 and 4.01 | B, from the gap to the set half's p gates; D |
| over the slave's p fingers | Metal1, 4.11, and poly bus, 4.31 | SB from the slave input to the keepers; CKS to the slave stacks' p clock gates, then CKD to the keepers' p clock gates |
| over the reset half | poly, 4.46 | D, from the D inverter to the gap |
| under the VDD rail | Metal1, 4.45 | CKN, from the inverter to every stack |

Each node's drain contacts in its own half, and the drain of its inverter, are joined by the poly between the inner strips, so neither node runs along the rail or beside a clock lane. The cross-coupling uses the pad rows: the bridged n and p gates on A in the reset half run on into the gap and meet A's poly there, and the gates on B in the set half reach the gap over the set stacks on the 3.53 lane, 1.24 um from A's poly. In the gap, A climbs to its lane at x = 7.41 um and B at x = 6.77 um, 0.64 um apart. The Metal1 columns of each stack contact are offset 0.15 um away from the nearest CKN column.

A contact whose Metal1 passes a gate contact stands 0.34 um from that gate, and 0.255 um from a gate without one. Where a lane runs above a p row or below an n row, the supply contacts of that row go to a contact on the inner ntap or ptap strip instead of the rail. CKN under the VDD rail blocks every strap to the rail from the reset half to the clocks, so all of those p devices take VDD from the inner ntap strip, which reaches the rails through the ring's side segments and the straps of the D section.

The pass gate's n diffusion holds CK and CKD alone, so it ends at y = 1.29 um and keeps 1.0 um from the NWell's nBuLay (NBL.e), as before.

`make hardening` measured these spacings between storage nodes (build/hardening/spacing.tsv):

| Pair | Spacing (um) | Where |
|---|---|---|
| A/B | 2.540 | the set half's first A contact and the reset half's last B contact, across the gap |
| SA/SB | 1.345 | SA of the stack on B and SB of the stack on A |

### Storage nodes

The meta_jamb bench splits the capacitance of A and B at the held metastable point (doc/meta.md, Small-signal estimate). The wiring share is summed from the capacitors of the extracted netlist, with the coupling between A and B counted twice as it acts while the pair resolves; the device share is the rest. These figures come from `signoff run signoff/epochsync.toml` on the commit that adds this layout (build/signoff/epochsync/spec/meta_jamb).

| Node | typ total | wiring | devices | slow total | wiring | devices |
|---|---|---|---|---|---|---|
| A | 18.70 fF | 4.42 fF | 14.28 fF | 17.80 fF | 4.42 fF | 13.38 fF |
| B | 18.66 fF | 4.49 fF | 14.18 fF | 17.88 fF | 4.49 fF | 13.39 fF |

The wiring capacitors of the extracted netlist, by the net at their other end:

| Net | on A (fF) | on B (fF) |
|---|---|---|
| VSS | 1.26 | 0.97 |
| VDD and the NWell | 1.05 | 1.44 |
| the other storage node | 0.60 | 0.60 |
| CKN | 0.37 | 0.42 |
| D and DN | 0.31 | 0.34 |
| the slave and its clocks | 0.21 | 0.12 |
| inner nodes of the stacks | 0.02 | 0.02 |
| total | 3.82 | 3.89 |

Most of the wiring is the substrate and well capacitance of the poly lanes and Metal1 columns that join each node's three n contacts, its p contact and the gates it drives. The first drawing carried 8.9 fF on A and 5.4 fF on B, with 1.2 fF between them. The coupling that remains between A and B lies mostly inside the two inverters of the pair, where each node's drain and its lane run between the gate bridges of the other node.

## Figures

The time constants, the node wiring and CK-to-Q at 2 fF are from meta_jamb in `signoff run signoff/epochsync.toml` on the commit that adds this layout. The pin capacitances, CK-to-Q at 1 fF, setup, hold and energy are read from the committed Liberty (lib/, `make lib` on the same commit), at a CK and D slew of 18.6 ps and, for energy, 96.6 ps. The kit's sg13g2_dfrbp_1, which also has a reset, is read from the kit's Liberty of the same corner at the same index points. Setup and hold are the greater of the rising and falling constraint.

| Figure | ep_jamb_dff typ | sg13g2_dfrbp_1 typ | ep_jamb_dff slow | sg13g2_dfrbp_1 slow |
|---|---|---|---|---|
| width | 54 sites, 25.92 um (130.64 um2) | 13.92 um on a 3.78 um row (52.62 um2) | | |
| tau1 and tau0 | 34.1 and 32.4 ps | | 63.6 and 60.7 ps | |
| wiring on A and on B, coupling counted twice | 4.42 and 4.49 fF | | 4.42 and 4.49 fF | |
| CK pin capacitance | 14.9 fF | 2.8 fF | 14.7 fF | 2.6 fF |
| D pin capacitance | 9.0 fF | 1.5 fF | 8.7 fF | 1.5 fF |
| CK-to-Q rise and fall, 2 fF, meta_jamb | 186.4 and 204.8 ps | | 309.8 and 324.8 ps | |
| CK-to-Q rise and fall, 1 fF, Liberty | 179.8 and 197.8 ps | 189.9 and 172.3 ps | 299.0 and 313.7 ps | 293.4 and 269.9 ps |
| setup | 145 ps | 115 ps | 245 ps | 188 ps |
| hold | -80 ps | -32 ps | -133 ps | -46 ps |
| energy per clock cycle, D steady (CK rise plus fall) | 33.1 fJ | 31.1 fJ | 27.3 fJ | 25.9 fJ |

CK carries 14.9 fF against the kit flop's 2.8 fF, about the same as the first layout (14.8 fF). Besides the gates of the two clock inverters, CK drives the slave's clock CKD directly through the pass gate, and CKD alone carries 3.4 fF of wiring and 2.0 um of gate. The floorplan did not shorten CKD, because the slave's clocks must reach both the slave inputs beside the master and the keepers, so the CK pin did not get smaller. D carries the six stack gates of the master and the data inverter.
