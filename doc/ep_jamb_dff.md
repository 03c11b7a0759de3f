# ep_jamb_dff

ep_jamb_dff is the library's baseline synchroniser, a rising-edge D flip-flop whose master is the jamb latch of A Robust Synchronizer (Section 2). The schematic is cdl/ep_jamb_dff.cdl. It has 44 devices, every one a sg13_lv_nmos or sg13_lv_pmos of 0.13 um length.

## Circuit

While CK is low, the master is written. The set stacks pull A low when D is high, and the reset stacks pull B low when D is low. At the rising edge both stacks turn off and the cross-coupled pair regenerates from whatever imbalance it holds. While CK is high, the slave copies the master in both directions (SA = !B and SB = !A), and while CK is low, clocked keepers hold it. Q is an inverter of SA.

| Group | Devices | Width (um) | Gate |
|---|---|---|---|
| master clock inverter | MN0, MP0 | 0.50, 0.75 | CK, drives CKN |
| slave clock inverter | MN1, MP1 | 0.50, 0.75 | CK, drives CKS |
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

The write of the master is a ratio fight. The set stack must pull A below the trip point of the pair while the pair's p device, whose gate B is still low, holds A up. The fight is hardest at 0.6 V. The stacks are three parallel pairs of 0.8 um fingers, because two pairs never write the master at tt, 27 C or at ss, -25 C. The pair p device is 1.2 um. A p device of 0.8 um gives the same CK-to-Q at both corners and writes faster at 0.6 V, and one of 1.6 um writes far more slowly. The 1.2 um device was kept for the transconductance it adds while the pair resolves, which the sizing bench does not measure. The meta_jamb bench of a later step measures the time constant, and the p width is to be revisited with it.

The sizing bench (bench/sizing/jamb.tcl) runs the schematic at both corners of the specification and at 0.6 V, and compares the chosen sizes with these rejected ones. Its results page gives the figures and names the run.

## Layout plan

The layout is not drawn yet. A first floorplan on the fixed template, with Metal1 and poly only, gave the following constraints for the next attempt.

- The n region holds 29 gates at about 0.5 um pitch, so the cell is near 40 sites wide. The p region holds only 15, which leaves it free above most of the master for routing.
- A gate contact sits in line above its n finger. The Metal1 of a neighbouring A or B contact can only pass it when the contact lies 0.34 um from the gate centre, not 0.255 um.
- Five horizontal tracks can be crossed by Metal1 verticals: poly at y = 2.29 um between the inner ring strips, poly at 3.15, 3.63 and 4.11 um in the free p region, and Metal1 at 4.45 um above every vertical. Over the master stacks, CKN, D, DN, A and CK need all five.
- Where the pair devices stand with their p devices above them, only the 2.29 um poly, the 4.11 um poly and the 4.45 um Metal1 stay free, so at most three nets (A, B and CK) may cross the pair. CKN must therefore be generated next to the stacks, and CKS and CKD next to the slave, with CK carried across.
- In the slave, each row holds both slave clocks, and the cross-coupled keepers need one crossing between SA and SB. A poly bus below the 0.3 um n fingers and one above the 0.6 um p fingers can each carry one clock, which leaves the 2.29 um poly for the SA and SB crossing. B and A must then enter the slave at its ends without using that poly.
