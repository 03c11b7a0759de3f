# ep_jamb_dff

ep_jamb_dff is the library's baseline synchroniser, a rising-edge D flip-flop whose master is the jamb latch of A Robust Synchronizer (Section 2). The schematic is cdl/ep_jamb_dff.cdl. It has 44 devices, every one a sg13_lv_nmos or sg13_lv_pmos of 0.13 um length.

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
| master pair | MN16, MN16B, MN17, MN17B; MP16, MP17 | 0.80 per n finger, 1.20 per p | cross-coupled A and B |
| slave stacks | MN18 to MN21; MP18 to MP21 | 0.30 n, 0.60 p | CKD (n) or CKS (p) next to the node, B or A next to the rail |
| slave keepers | MN22 to MN25; MP22 to MP25 | 0.30 n, 0.60 p | CKS (n) or CKD (p) next to the node |
| output | MN26, MP26 | 0.74, 1.12 | SA |

The storage nodes are A and B in the master and SA and SB in the slave (char/cells.tcl, key `latches`).

### Clocking

Each edge of Q passes through three stages from CK. Q rises through the pass gate (CKD), the n stack that pulls SA low and the output p device. Q falls through the CKS inverter, the p stack that pulls SA high and the output n device. The pass gate is there only to give the n stacks a clock that is not inverted but is still one stage from CK. A slave clocked directly from CK would give two stages on one edge and three on the other.

CKN drives the six clock devices of the master stacks, 4.8 um of gate. The slave has its own inverter, CKS, so that the falling edge of Q does not wait for the heavily loaded CKN. The sizing bench runs the slave clocked by CKN as a rejected candidate.

The clock device of each master stack sits next to the storage node. While the master resolves, CK is high, those devices are off, and the inner stack node is cut off from A and B whatever the level of D, so it does not load one node more than the other.

### Sizing

The write of the master is a ratio fight. The set stack must pull A below the trip point of the pair while the pair's p device, whose gate B is still low, holds A up. The fight is hardest at 0.6 V. The stacks are three parallel pairs of 0.8 um fingers, because two pairs never write the master at tt, 27 C or at ss, -25 C. The pair p device is 1.2 um. A p device of 0.8 um gives the same CK-to-Q at both corners and writes faster at 0.6 V, and one of 1.6 um writes far more slowly. The 1.2 um device was kept for the transconductance it adds while the pair resolves, which the sizing bench does not measure. The meta_jamb bench now measures the time constant (doc/meta.md), and the p width is to be revisited with it when A and B are shortened.

The n devices of the two clock inverters were 0.5 um on the schematic. In the first characterisation of the extracted layout, the CKS net carried 4.3 fF of wiring, and Q fell 37 ps later than it rose at the first grid point of the typical Liberty (174.1 ps against 211.2 ps at 18.6 ps and 1 fF), a mismatch of 19 %. Both n devices are 0.8 um now, and the committed typical Liberty gives 174.2 ps against 195.2 ps there, 11 %. In scratch runs on the extracted netlist, raising MN1 alone gave nearly all of that gain, but the two devices share one strip, so MN0 was raised with it.

The sizing bench (bench/sizing/jamb.tcl) runs the schematic at both corners of the specification and at 0.6 V, and compares the chosen sizes with these rejected ones. Its results page gives the figures and names the run.

## Layout

The layout is drawn by layout/ep_jamb_dff.tcl on the fixed template, in poly and Metal1 only. It is 50 sites (24.00 um) wide, and signoff's lvs check gives an area of 120.96 um2, 2.3 times that of sg13g2_dfrbp_1 (52.62 um2), which has a reset and no guard rings. The sections run from left to right:

| Section | Devices | Notes |
|---|---|---|
| D | MN3, MP3 | the D pin on the gate, DN taken out to the right |
| stacks | MN4 to MN15 | one n strip, reset stacks on the left and set stacks on the right, sharing a VSS contact |
| pair | MN16, MN16B, MN17, MN17B, MP16, MP17 | each p device drawn as two 0.6 um fingers |
| clocks | MN0, MP0, MN1, MP1, MN2, MP2 | the CK pin on the CKS inverter's gate |
| slave | MN18 to MN25, MP18 to MP25 | two halves with a gap between them |
| output | MN26, MP26 | the Q pin beside the output contacts |

Poly cannot cross the rings, so every net that joins the n and p rows, or runs along the cell, uses a Metal1 column and one of the horizontal tracks below. A Metal1 column crosses any poly track freely and lands on its own with a contact.

| Track | Layer, centre y (um) | Nets |
|---|---|---|
| under the slave's n fingers | poly bus, 0.57, and Metal1, 0.54 | CKD to the slave's n clock gates; SA from the slave to the output |
| between the inner strips | poly, 2.29 | B from the reset stacks to the slave; CKS within the slave |
| over the stacks | poly, 3.05, 3.53 and 4.01 | D, DN and CKN |
| over the pair | poly, 4.31, 0.16 high | CKN, above the 0.6 um p fingers |
| over the slave's p fingers | poly bus, 4.31, and Metal1, 4.11 | CKD to the slave's p clock gates; CKS from the clocks, then SB |
| under the VDD rail | Metal1, 4.45 | A from the set stacks to the slave |

In the slave, each column carries the same data net in both rows and two different clocks, which is why the clock gates go to buses above and below the fingers rather than to contacts. The two CKD buses meet through one Metal1 column in the gap between the halves.

A contact whose Metal1 passes a gate contact stands 0.34 um from that gate instead of 0.255 um. Where a Metal1 track runs above a p row or below an n row, the supply contacts of that row go the other way, to a contact on the inner ntap or ptap strip: the pair, the clocks and the slave take VDD from the inner ntap strip, and the slave's middle and right VSS contacts and the output's take it from the inner ptap strip. The pass gate's n gate is tied to the inner ntap strip and its p gate to the inner ptap strip in the same way. Those strips reach the rails through the ring's side segments and the straps of the D section. Signoff's pex extracts capacitance only, so the resistance of that path is not in the characterised figures.

Magic writes nBuLay under the whole NWell, and the kit's rule NBL.e keeps n diffusion on another net 1.0 um from it. The kit's deck treats a diffusion strip as one net across its gates, so every strip with a supply contact is joined to VDD, the nBuLay's net, and the first drawing failed NBL.e only at the pass gate's strip, which holds CK and CKD alone and stood 0.98 um from the NWell edge. That strip now ends at y = 1.29 um instead of 1.31 um. The other strips still stand 0.98 um from the NWell edge and pass only through that joining.

`make hardening` measured these spacings between storage nodes (build/hardening/spacing.tsv, run on 2026-12-20):

| Pair | Spacing (um) | Where |
|---|---|---|
| A/B | 1.010 | the pair's n strip, between its two inverters |
| SA/SB | 2.750 | the slave's n and p strips |

By the generator's coordinates, the A and B diffusions of the stacks stand 1.6 um apart.

The set stacks stand next to the pair, so that A and B run about equally far: A on Metal1 from the set stacks to the slave's last column, and B on 0.16 um poly from the reset stacks to the slave's first column. In the extracted netlist (`signoff extract`, 2026-12-20) the wiring adds 8.9 fF to A and 5.4 fF to B, of which 3.4 fF of A's is to VDD, mostly along the rail. Before the stacks were swapped and the poly narrowed, A carried 10.7 fF and B 4.8 fF. This capacitance adds to the time constant of the pair. The meta_jamb bench puts the wiring at 10.1 fF of A's 21.7 fF and 6.6 fF of B's 17.4 fF at the held point at typ, each with the A to B coupling counted twice, and measures tau at 50.7 ps at typ and 96.2 ps at slow, over the 65 ps row (doc/meta.md, Results).
