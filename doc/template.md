# Row template

Every epochsync cell sits on one site, ep_site, 0.48 um wide and 5.04 um tall (twelve Metal1 tracks of 0.42 um), CLASS CORE with SYMMETRY X Y. Cell widths are whole sites. Alternate rows are flipped, so neighbouring rows share a rail and the outer ring strip under it. The template carries its own guard rings, which is why it is taller than the kit's 3.78 um row.

The numbers below were fixed after ep_inv_x1 passed the kit's DRC between two ep_tap cells and the abutment check in every flip (`make test`, signoff items drc and abutment). They are the values in layout/lib.tcl.

## Rails and rings

| Item | y range (um) | x range (um) | Contacts |
|---|---|---|---|
| VSS rail, Metal1 | -0.24 to 0.24 | 0 to W | |
| outer ptap strip | -0.18 to 0.18 | -0.125 to W + 0.125 | one per site, centred at x = 0.24 + 0.48 k, y = 0 |
| n-channel fingers | 0.51 to 1.31 at most | 0.335 to W - 0.335 | |
| inner ptap strip | 1.75 to 2.05 | -0.125 to W + 0.125 | at the ends of supply straps only |
| NWell | 2.29 to 5.46 | -0.365 to W + 0.365 | |
| inner ntap strip | 2.53 to 2.83 | -0.125 to W + 0.125 | at the ends of supply straps only |
| p-channel fingers | 3.27 at least to 4.53 | 0.335 to W - 0.335 | |
| outer ntap strip | 4.86 to 5.22 | -0.125 to W + 0.125 | one per site, centred at x = 0.24 + 0.48 k, y = 5.04 |
| VDD rail, Metal1 | 4.80 to 5.28 | 0 to W | |
| side segments, ptap and ntap | join the outer and inner strip of each ring | -0.125 to 0.125 and W - 0.125 to W + 0.125 | none |

W is the cell width. Rings are drawn as Magic's ptapdiff and ntapdiff, so extraction ties them to VSS and VDD. Outer strips, side segments and NWell are centred on the cell boundary and drawn identically at both edges, so abutting cells draw the same shapes in every flip and the rings merge. In a one-site cell (ep_tap) the two side segments of a ring merge into one column 0.73 um wide.

The inner strips are contacted only where a Metal1 strap from the rail ends on them (x = 0.24 in the logic cells, also x = 2.16 on the ntap strip of ep_nand2_x1, and the whole column of ep_tap). Elsewhere Metal1 crosses the inner strips, and they are tied to the outer strips through the side segments. A contact with an isolated Metal1 island would not lower the ring's resistance, so none is drawn.

## Side segments are 0.25 um wide

The plan allowed an uncontacted side segment of 0.15 um, which would let ep_inv_x1 fit in three sites. Magic writes pSD 0.03 um around a ptap and keeps it 0.03 um clear of an ntap, so a 0.15 um ptap segment gives a pSD bar 0.21 um wide, and a 0.15 um ntap segment leaves a pSD notch of 0.21 um between the p regions of two abutting cells. Both break the kit's 0.31 um rules. The experiment is kept as tests/cases/template_side_0p15.patch. Applied with `patch -p1` to a copy of the project, with the cell list cut to ep_inv_x1 and ep_tap, `make layout` and `signoff run signoff/epochsync.toml --only drc` failed with pSD.a at the right side segment of ep_inv_x1 and four pSD.b notches. At 0.25 um the pSD bar is exactly 0.31 um wide and the notch exactly 0.31 um, and every diffusion stays 0.335 um from the cell edge (0.18 um from the ring's pSD for pSD.d, and 0.18 um inside the p-region pSD for pSD.c). ep_inv_x1 therefore takes four sites.

## pSD and NWell as written to GDS

These shapes were read from the GDS that `signoff extract` writes for ep_inv_x1, with `$PYTHON_EXE layout/gds_shapes.py build/extracted/ep_inv_x1.gds ep_inv_x1`.

| Shape | Extent (um) | Source |
|---|---|---|
| pSD ring frame | x -0.155 to W + 0.155, y -0.21 to 2.08, with a hole x 0.155 to W - 0.155, y 0.21 to 1.72 | ptap ring grown by 0.03 |
| pSD p region | the p diffusion grown by 0.18, and by 0.30 beyond each gate end (x 0.155 to 1.325, y 3.11 to 4.83 for ep_inv_x1) | pdiff and pmos |
| no pSD | over the ntap ring and 0.03 around it | Magic's cut around ntap |
| NWell | x -0.365 to W + 0.365, y 2.29 to 5.46 | drawn |

The p-region pSD is not a full-width band. It stops 0.03 um from each ntap side segment, so two abutting cells leave an expected gap of 0.31 um at every boundary, which is the pSD.b minimum. The n gates sit 0.30 um from the ring's pSD at y = 0.21 (pSD.j). The NWell extends 0.42 um past the top edge, where it merges with the NWell of the flipped row above.

## Gate contacts

Each gate has its own poly pad of 0.30 by 0.30 um with one contact, placed in line with the finger on the side that faces the middle of the cell: above an n finger and below a p finger, 0.07 um from the diffusion. No poly crosses a ring, so the n and p gates of an input are separate poly shapes joined by the input's Metal1 bar.

The plan put the contact beside the finger. Beside the finger, a pad takes about 0.44 um of cell width next to the diffusion. In line, it uses height between the finger and the inner strip, which the template has to spare, and the input's pin bar runs straight over both pads. We drew only the in-line form. It needs 0.44 um between the diffusion and the inner strip, so a single finger is at most 0.80 um (n) or 1.26 um (p), and larger devices use more fingers.

## Pins and Metal1

| Item | Value |
|---|---|
| Signal pins | vertical Metal1 bars 0.22 um wide, centred on x = 0.24 + 0.48 k, the Metal2 track grid of the block |
| Pin bar width | 0.22 um, so a Via1 (0.19 um) lands with its 0.01 um enclosure |
| Signal Metal1 to side edge | at least 0.09 um, so two abutting cells keep 0.18 um |
| Signal Metal1 to rail | at least 0.22 um, because the rails are wider than 0.3 um (M1.e) |
| Metal2 and above | not used in any cell |

## Hardening rules

These are our own rules. `make hardening` checks them with hardening/check.tcl on every cell in build/mag, and prints the rule, cell and place of each failure.

| Rule | Statement |
|---|---|
| HR.1 | Each ring is one connected piece of tap diffusion that encloses every device of its type in the cell. |
| HR.2 | Each outer strip has a contact at every site position (x = 0.24 + 0.48 k). |
| HR.3 | In every latch, each diffusion of one storage node is at least 1.0 um, edge to edge, from each diffusion of the other storage node. |
| HR.4 | Every storage and filter node is labelled on Metal1 in the cell. |
| HR.5 | In the routed block, the outer ptap and ntap strips of every row run unbroken from one end cap to the other. |

`make hardening-block` checks HR.5 on the routed block cdc_handshake. It reads the rows and the placed cells from the DEF, and the geometry from the block as Magic saves it after reading that DEF (build/block/cdc_handshake.mag), flattened. Each row must begin and end with ep_tap. Along the centre line of each outer strip, the ptap or ntap diffusion and its contacts must cover the row from the left edge of its first end cap to the right edge of its last, with no gap of even one internal unit (5 nm). A strip that two rows share is whole when either row's cells cover it. Strips overhang each cell by 0.125 um, so two cells up to 0.250 um apart still join their strips, and a gap of one empty site leaves 0.230 um of each strip open.

The storage node pairs and filter nodes of a cell are read from the `latches` and `filters` keys of its entry in the cell table, char/cells.tcl (another table file can be named in CELL_TABLE). A cell without a `latches` key holds no latch, so HR.3 and HR.4 do not apply, and its PASS line says so. A cell that is not in the table fails both rules, and so does an entry whose `latches` is not a list of node pairs.

HR.4 fails a node that has no label, a label on another layer than Metal1, or a Metal1 label that lies on no Metal1 shape. HR.3 starts from each node's Metal1 labels and follows Magic's connectivity. The diffusion of that net is kept, which includes the area of every diffusion contact but not the channel of a transistor. The least distance between a piece of one node's diffusion and a piece of the other's is measured edge to edge, the diagonal included, on Magic's internal grid without rounding, and is printed rounded down to the nanometre. Exactly 1.000 um passes. A pair is not measured, and fails, when either node fails HR.4, when the two nodes are one net, or when a node has no diffusion.

`make hardening` also writes build/hardening/spacing.tsv, the path given in SPACING_REPORT. It is tab-separated, with a header line and then one line per cell and node pair in the order of CELLS and of the table. A cell without a latch writes no line, a pair that could not be measured (also in a cell that could not be read) is failed, and a run that stops early leaves no report.

| Column | Contents |
|---|---|
| cell | cell name |
| pair | node pair as in the table (A/B) |
| spacing_um | least spacing in um, or - when the pair could not be measured |
| limit_um | 1.000 |
| verdict | pass or fail |

## Cells on the template

| Cell | Sites | Area (um2) | Kit cell | Kit area (um2) |
|---|---|---|---|---|
| ep_inv_x1 | 4 | 9.68 | sg13g2_inv_1 | 5.44 |
| ep_nand2_x1 | 5 | 12.10 | sg13g2_nand2_1 | 7.26 |
| ep_tap | 1 | 2.42 | | |
| ep_jamb_dff | 54 | 130.64 | sg13g2_dfrbp_1 | 52.62 |

The areas are signoff's lvs figures. The rings and the taller row cost about 1.7 times the kit's area for the small gates. ep_jamb_dff pays 2.5 times, because Metal1 is its only routing layer, several of its sections keep free lanes over their devices, and its storage nodes are kept short at the cost of width (doc/ep_jamb_dff.md).
