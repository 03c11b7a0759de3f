# Sizing of ep_inv_x1 and ep_nand2_x1

We sized the two x1 logic cells against the kit's sg13g2_inv_1 and sg13g2_nand2_1 with a short ngspice testbench. Every device is one finger of sg13_lv_nmos or sg13_lv_pmos at L = 0.13 um, and the layout allows an n finger of 0.30 to 0.80 um and a p finger of 0.30 to 1.26 um. All figures are schematic-level. The netlists carry no layout parasitics, and the junction areas are the model's defaults for one finger.

## Recommended sizes

| Cell | Wn (um) | Wp (um) | First schematic |
|---|---|---|---|
| ep_inv_x1 | 0.74 | 1.12 | 0.74, 1.12 |
| ep_nand2_x1 | 0.80 | 0.72 | 0.74, 1.12 |

The schematics in cdl/ and the layouts carry these sizes. The tables below come from the two runs made after the change (`tclsh bench/sizing/run.tcl -format markdown` and the same with `-edge light`), so the cdl rows are the recommended sizes. The first nand2 schematic had the kit cell's widths and gave exactly the kit rows.

- ep_inv_x1 keeps the kit's sizes (Wp/Wn = 1.5), which are the best centred of the pairs we swept. Its tpLH/tpHL stays within 0.88 to 1.09 over both input edges, both loads and all three points. Every other pair reaches at least 14 % imbalance somewhere in the same set, and the input edge alone moves the ratio by up to 18 % at typ.
- ep_nand2_x1 needs a much smaller p/n ratio, because the n pair is in series and the layout stops the n finger at 0.80 um. With 0.80/0.72 the delays are within 5 to 7 % of each other at typ for both edges, and at 0.6 V tpLH/tpHL is 0.74 to 0.96 instead of the kit's 0.50 to 0.78. The mean of tpLH and tpHL into 5 fF is within 2 % of the kit cell at the same stack position with the fo4 edge, and up to 6 % slower with the light edge.

The trade-off is in the pull-up. With the fo4 edge at typ, the recommended nand2 rises 13 to 17 % slower into 5 fF than the kit cell and its output rise slew at FO4 is 19 to 31 % longer, while it falls 12 to 13 % faster and presents about 17 % less input capacitance. Wp = 0.64 um has the smallest imbalance over all points (0.82 to 1.18) and is nearly balanced at 0.6 V, but it is 15 to 18 % off at typ with the light edge.

## Testbench

Each cell is placed in the same testbench as its kit counterpart. A 20 ps ramp passes through two kit sg13g2_inv_1 stages, and the second stage drives the cell's input through a 0 V source. In the default fo4 edge the second stage also drives three more copies of the cell, so the input edge is that of a kit inverter at fan-out four. The light edge leaves those copies out and gives the cell a sharper edge (about 20 ps at typ).

The output is loaded either by four copies of the same cell, switched on the same pin (FO4), or by a fixed 5 fF. For the nand2 the other input is tied to VDD, in the cell and in its loads. The input rises once and falls once, and every run checks that the output has settled within 5 % of each rail before the next edge.

| Point | Models | VDD (V) | T (C) | First edge (ns) |
|---|---|---|---|---|
| tt_1p20V_25C | mos_tt | 1.20 | 25 | 1 |
| ss_1p08V_125C | mos_ss | 1.08 | 125 | 1 |
| tt_0p60V_27C | mos_tt | 0.60 | 27 | 5 |

The window is five times the first edge, with the time step and the largest step at one thousandth of the first edge. The measured figures are:

- tpLH and tpHL from 50 % of the input to 50 % of the output,
- rise and fall as the 20 % to 80 % output slew,
- Cin as the charge through the input source over the whole rising and falling swing, averaged and divided by VDD. It contains the Miller charge of the gate-drain overlap.

The schematics are written with M cards, but the kit models are subcircuits, so the driver rewrites each device as an X card. Because the CDL gives no junction areas, the model computes them for one finger. With the same widths this gives exactly the kit cell's figures (the cdl and kit rows of the inverter agree to the last digit), so the explicit areas in the kit netlist and the model defaults are the same.

## Running it

The driver needs PDK_ROOT and ngspice (45 was used). It runs on the worker pool of tools/ngspice.tcl, which writes into every run folder a .spiceinit that loads the kit's OSDI models by absolute path, and runs one thread per ngspice run, with up to `nproc` runs in parallel. After the pool was moved there, the fo4 run was repeated and gave the same tables and cross-check. Run folders are build/sizing/edge_fo4/NAME and build/sizing/edge_light/NAME, each with its deck.sp and ngspice.log. A failed run, an ngspice error line, a missing measurement or an output that does not settle stops the driver with the deck's path. The driver exits with 1 when a gated Liberty figure is more than 30 % off.

```
tclsh bench/sizing/run.tcl                    # fo4 edge, plain-text tables
tclsh bench/sizing/run.tcl -format markdown   # fo4 edge, the tables of this note
tclsh bench/sizing/run.tcl -edge light        # light edge
tclsh tests/sizing.test                        # tcltest cases of the driver
```

Each invocation makes 134 runs (the candidate equal to the schematic is run once, as cdl) and takes about one minute on 8 cores.

## Balance

Each cell of the table gives tpLH/tpHL at the FO4 load, then at 5 fF. The typ and 0.6 V columns are shown for both input edges.

| cell | pin | variant | typ, FO4 edge | typ, light edge | ss, FO4 edge | 0.6 V, FO4 edge | 0.6 V, light edge |
|---|---|---|---|---|---|---|---|
| ep_inv_x1 | A | cdl | 0.92 / 0.88 | 1.09 / 1.01 | 0.93 / 0.90 | 1.02 / 1.01 | 0.96 / 0.94 |
| ep_inv_x1 | A | n074_p089 | 1.03 / 0.98 | 1.28 / 1.20 | 1.03 / 0.99 | 1.10 / 1.08 | 1.12 / 1.08 |
| ep_inv_x1 | A | n074_p100 | 0.97 / 0.92 | 1.18 / 1.10 | 0.98 / 0.94 | 1.05 / 1.04 | 1.03 / 1.01 |
| ep_inv_x1 | A | n074_p118 | 0.90 / 0.85 | 1.05 / 0.98 | 0.91 / 0.88 | 1.00 / 0.99 | 0.93 / 0.91 |
| ep_inv_x1 | A | n074_p126 | 0.88 / 0.83 | 1.01 / 0.93 | 0.89 / 0.85 | 0.98 / 0.98 | 0.90 / 0.88 |
| ep_inv_x1 | A | n064_p109 | 0.88 / 0.84 | 1.01 / 0.94 | 0.89 / 0.85 | 0.96 / 0.95 | 0.88 / 0.86 |
| ep_inv_x1 | A | n080_p126 | 0.90 / 0.86 | 1.06 / 0.98 | 0.92 / 0.88 | 1.01 / 1.00 | 0.95 / 0.93 |
| ep_inv_x1 | A | kit | 0.92 / 0.88 | 1.09 / 1.01 | 0.93 / 0.90 | 1.02 / 1.01 | 0.96 / 0.94 |
| ep_nand2_x1 | A | cdl | 0.95 / 0.96 | 1.05 / 1.07 | 0.94 / 0.95 | 0.80 / 0.82 | 0.74 / 0.77 |
| ep_nand2_x1 | A | n080_p064 | 1.03 / 1.04 | 1.15 / 1.18 | 1.01 / 1.03 | 0.85 / 0.87 | 0.82 / 0.84 |
| ep_nand2_x1 | A | n080_p080 | 0.90 / 0.90 | 0.96 / 0.98 | 0.88 / 0.89 | 0.76 / 0.78 | 0.68 / 0.70 |
| ep_nand2_x1 | A | n080_p096 | 0.81 / 0.81 | 0.84 / 0.84 | 0.80 / 0.81 | 0.70 / 0.73 | 0.60 / 0.62 |
| ep_nand2_x1 | A | n080_p112 | 0.75 / 0.75 | 0.75 / 0.75 | 0.74 / 0.75 | 0.66 / 0.69 | 0.54 / 0.56 |
| ep_nand2_x1 | A | n074_p089 | 0.81 / 0.81 | 0.83 / 0.84 | 0.79 / 0.80 | 0.69 / 0.71 | 0.59 / 0.61 |
| ep_nand2_x1 | A | kit | 0.72 / 0.74 | 0.71 / 0.72 | 0.73 / 0.75 | 0.74 / 0.78 | 0.54 / 0.56 |
| ep_nand2_x1 | B | cdl | 0.95 / 0.96 | 1.05 / 1.07 | 0.95 / 0.97 | 0.94 / 0.96 | 0.80 / 0.82 |
| ep_nand2_x1 | B | n080_p064 | 1.01 / 1.03 | 1.16 / 1.18 | 1.02 / 1.04 | 0.99 / 1.02 | 0.88 / 0.90 |
| ep_nand2_x1 | B | n080_p080 | 0.90 / 0.91 | 0.97 / 0.98 | 0.90 / 0.92 | 0.89 / 0.92 | 0.74 / 0.76 |
| ep_nand2_x1 | B | n080_p096 | 0.82 / 0.83 | 0.85 / 0.85 | 0.82 / 0.84 | 0.83 / 0.87 | 0.64 / 0.67 |
| ep_nand2_x1 | B | n080_p112 | 0.76 / 0.77 | 0.75 / 0.76 | 0.77 / 0.78 | 0.78 / 0.83 | 0.58 / 0.61 |
| ep_nand2_x1 | B | n074_p089 | 0.81 / 0.82 | 0.84 / 0.85 | 0.82 / 0.83 | 0.81 / 0.84 | 0.63 / 0.65 |
| ep_nand2_x1 | B | kit | 0.72 / 0.72 | 0.70 / 0.70 | 0.71 / 0.71 | 0.63 / 0.66 | 0.50 / 0.52 |

## Figures with the fo4 input edge

Variant cdl is the schematic as drawn, and nXXX_pYYY is Wn = 0.XX um and Wp = Y.YY um. The kit rows use the kit netlist with its own pin order. Times are in ps, Cin in fF.

### ep_inv_x1 pin A, tt_1p20V_25C

| variant | Wn um | Wp um | Cin fF | FO4 tpLH ps | FO4 tpHL ps | FO4 LH/HL | FO4 rise ps | FO4 fall ps | 5fF tpLH ps | 5fF tpHL ps | 5fF LH/HL | 5fF rise ps | 5fF fall ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cdl | 0.74 | 1.12 | 3.75 | 73.7 | 79.9 | 0.92 | 89.1 | 75.6 | 54.4 | 62.1 | 0.88 | 39.6 | 40.0 |
| n074_p089 | 0.74 | 0.89 | 3.32 | 74.0 | 72.1 | 1.03 | 95.1 | 67.1 | 56.7 | 58.0 | 0.98 | 42.2 | 36.9 |
| n074_p100 | 0.74 | 1.00 | 3.52 | 73.6 | 75.8 | 0.97 | 91.8 | 71.3 | 55.4 | 60.0 | 0.92 | 40.6 | 38.4 |
| n074_p118 | 0.74 | 1.18 | 3.86 | 73.9 | 82.0 | 0.90 | 88.1 | 77.7 | 54.0 | 63.2 | 0.85 | 39.2 | 40.8 |
| n074_p126 | 0.74 | 1.26 | 4.01 | 74.2 | 84.7 | 0.88 | 86.9 | 80.5 | 53.6 | 64.6 | 0.83 | 38.9 | 41.9 |
| n064_p109 | 0.64 | 1.09 | 3.47 | 70.0 | 79.6 | 0.88 | 85.1 | 78.6 | 52.9 | 63.3 | 0.84 | 38.5 | 40.6 |
| n080_p126 | 0.80 | 1.26 | 4.15 | 76.3 | 84.4 | 0.90 | 89.4 | 78.4 | 54.5 | 63.7 | 0.86 | 39.7 | 41.5 |
| kit | 0.74 | 1.12 | 3.75 | 73.7 | 79.9 | 0.92 | 89.1 | 75.6 | 54.4 | 62.1 | 0.88 | 39.6 | 40.0 |

### ep_inv_x1 pin A, ss_1p08V_125C

| variant | Wn um | Wp um | Cin fF | FO4 tpLH ps | FO4 tpHL ps | FO4 LH/HL | FO4 rise ps | FO4 fall ps | 5fF tpLH ps | 5fF tpHL ps | 5fF LH/HL | 5fF rise ps | 5fF fall ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cdl | 0.74 | 1.12 | 3.56 | 115.1 | 123.3 | 0.93 | 133.5 | 117.4 | 88.1 | 98.2 | 0.90 | 61.8 | 62.9 |
| n074_p089 | 0.74 | 0.89 | 3.15 | 114.8 | 111.3 | 1.03 | 142.1 | 103.1 | 91.2 | 91.8 | 0.99 | 65.7 | 58.3 |
| n074_p100 | 0.74 | 1.00 | 3.34 | 114.6 | 117.0 | 0.98 | 137.3 | 110.3 | 89.4 | 94.9 | 0.94 | 63.3 | 60.5 |
| n074_p118 | 0.74 | 1.18 | 3.66 | 115.6 | 126.5 | 0.91 | 132.1 | 120.9 | 87.6 | 99.9 | 0.88 | 61.3 | 64.2 |
| n074_p126 | 0.74 | 1.26 | 3.81 | 116.3 | 130.7 | 0.89 | 130.5 | 125.3 | 87.1 | 102.0 | 0.85 | 60.9 | 65.8 |
| n064_p109 | 0.64 | 1.09 | 3.29 | 109.2 | 123.2 | 0.89 | 127.6 | 122.8 | 85.6 | 100.3 | 0.85 | 60.0 | 64.3 |
| n080_p126 | 0.80 | 1.26 | 3.93 | 119.5 | 130.0 | 0.92 | 134.1 | 121.6 | 88.6 | 100.6 | 0.88 | 62.1 | 65.1 |
| kit | 0.74 | 1.12 | 3.56 | 115.1 | 123.3 | 0.93 | 133.5 | 117.4 | 88.1 | 98.2 | 0.90 | 61.8 | 62.9 |

### ep_inv_x1 pin A, tt_0p60V_27C

| variant | Wn um | Wp um | Cin fF | FO4 tpLH ps | FO4 tpHL ps | FO4 LH/HL | FO4 rise ps | FO4 fall ps | 5fF tpLH ps | 5fF tpHL ps | 5fF LH/HL | 5fF rise ps | 5fF fall ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cdl | 0.74 | 1.12 | 3.38 | 825.0 | 810.6 | 1.02 | 453.1 | 606.0 | 714.5 | 710.4 | 1.01 | 369.9 | 386.2 |
| n074_p089 | 0.74 | 0.89 | 2.99 | 802.2 | 731.5 | 1.10 | 527.8 | 462.2 | 711.3 | 659.6 | 1.08 | 383.1 | 357.9 |
| n074_p100 | 0.74 | 1.00 | 3.18 | 811.2 | 769.4 | 1.05 | 482.6 | 525.3 | 710.7 | 684.0 | 1.04 | 373.9 | 371.4 |
| n074_p118 | 0.74 | 1.18 | 3.49 | 833.0 | 831.3 | 1.00 | 443.2 | 649.0 | 717.5 | 723.5 | 0.99 | 369.5 | 393.7 |
| n074_p126 | 0.74 | 1.26 | 3.62 | 844.6 | 858.8 | 0.98 | 433.4 | 706.6 | 722.5 | 740.9 | 0.98 | 370.3 | 403.6 |
| n064_p109 | 0.64 | 1.09 | 3.13 | 780.0 | 808.3 | 0.96 | 411.1 | 706.8 | 686.1 | 718.6 | 0.95 | 355.1 | 403.8 |
| n080_p126 | 0.80 | 1.26 | 3.74 | 868.0 | 855.4 | 1.01 | 459.4 | 641.1 | 737.9 | 734.6 | 1.00 | 379.4 | 395.1 |
| kit | 0.74 | 1.12 | 3.38 | 825.0 | 810.6 | 1.02 | 453.1 | 606.0 | 714.5 | 710.4 | 1.01 | 369.9 | 386.2 |

### ep_nand2_x1 pin A, tt_1p20V_25C

| variant | Wn um | Wp um | Cin fF | FO4 tpLH ps | FO4 tpHL ps | FO4 LH/HL | FO4 rise ps | FO4 fall ps | 5fF tpLH ps | 5fF tpHL ps | 5fF LH/HL | 5fF rise ps | 5fF fall ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cdl | 0.80 | 0.72 | 3.04 | 84.6 | 88.6 | 0.95 | 117.2 | 71.5 | 68.1 | 70.7 | 0.96 | 55.9 | 43.1 |
| n080_p064 | 0.80 | 0.64 | 2.89 | 87.5 | 85.2 | 1.03 | 123.9 | 65.9 | 71.8 | 68.9 | 1.04 | 60.3 | 42.0 |
| n080_p080 | 0.80 | 0.80 | 3.19 | 82.5 | 91.9 | 0.90 | 111.8 | 77.7 | 65.4 | 72.3 | 0.90 | 52.5 | 44.1 |
| n080_p096 | 0.80 | 0.96 | 3.48 | 80.0 | 98.6 | 0.81 | 103.2 | 92.5 | 61.6 | 75.6 | 0.81 | 48.0 | 46.2 |
| n080_p112 | 0.80 | 1.12 | 3.78 | 79.0 | 105.3 | 0.75 | 95.4 | 106.9 | 59.3 | 78.9 | 0.75 | 45.3 | 48.3 |
| n074_p089 | 0.74 | 0.89 | 3.23 | 78.1 | 96.8 | 0.81 | 101.9 | 92.6 | 61.6 | 75.9 | 0.81 | 48.8 | 47.5 |
| kit | 0.74 | 1.12 | 3.75 | 75.8 | 104.7 | 0.72 | 96.0 | 126.6 | 56.6 | 77.0 | 0.74 | 42.7 | 58.2 |

### ep_nand2_x1 pin A, ss_1p08V_125C

| variant | Wn um | Wp um | Cin fF | FO4 tpLH ps | FO4 tpHL ps | FO4 LH/HL | FO4 rise ps | FO4 fall ps | 5fF tpLH ps | 5fF tpHL ps | 5fF LH/HL | 5fF rise ps | 5fF fall ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cdl | 0.80 | 0.72 | 2.87 | 130.5 | 139.0 | 0.94 | 171.4 | 107.6 | 108.3 | 113.6 | 0.95 | 86.4 | 69.3 |
| n080_p064 | 0.80 | 0.64 | 2.73 | 134.9 | 133.7 | 1.01 | 182.8 | 99.6 | 114.0 | 110.9 | 1.03 | 93.3 | 67.7 |
| n080_p080 | 0.80 | 0.80 | 3.01 | 127.4 | 144.3 | 0.88 | 160.8 | 116.2 | 104.1 | 116.4 | 0.89 | 81.2 | 71.0 |
| n080_p096 | 0.80 | 0.96 | 3.30 | 124.0 | 154.8 | 0.80 | 141.8 | 136.5 | 98.5 | 121.7 | 0.81 | 74.3 | 74.3 |
| n080_p112 | 0.80 | 1.12 | 3.58 | 122.8 | 165.2 | 0.74 | 129.4 | 160.5 | 95.1 | 126.9 | 0.75 | 70.1 | 77.7 |
| n074_p089 | 0.74 | 0.89 | 3.05 | 121.0 | 152.2 | 0.79 | 139.1 | 137.1 | 98.2 | 122.3 | 0.80 | 75.5 | 76.8 |
| kit | 0.74 | 1.12 | 3.56 | 118.6 | 161.6 | 0.73 | 134.6 | 198.0 | 91.4 | 122.2 | 0.75 | 66.9 | 92.8 |

### ep_nand2_x1 pin A, tt_0p60V_27C

| variant | Wn um | Wp um | Cin fF | FO4 tpLH ps | FO4 tpHL ps | FO4 LH/HL | FO4 rise ps | FO4 fall ps | 5fF tpLH ps | 5fF tpHL ps | 5fF LH/HL | 5fF rise ps | 5fF fall ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cdl | 0.80 | 0.72 | 2.67 | 825.1 | 1033.2 | 0.80 | 586.9 | 695.0 | 731.7 | 893.2 | 0.82 | 454.2 | 521.3 |
| n080_p064 | 0.80 | 0.64 | 2.54 | 843.0 | 992.3 | 0.85 | 632.7 | 651.5 | 757.5 | 870.2 | 0.87 | 489.6 | 508.9 |
| n080_p080 | 0.80 | 0.80 | 2.81 | 815.3 | 1074.0 | 0.76 | 554.5 | 740.4 | 714.8 | 916.1 | 0.78 | 429.2 | 533.8 |
| n080_p096 | 0.80 | 0.96 | 3.08 | 811.2 | 1155.5 | 0.70 | 514.1 | 838.1 | 697.6 | 961.2 | 0.73 | 399.1 | 558.9 |
| n080_p112 | 0.80 | 1.12 | 3.36 | 819.8 | 1236.7 | 0.66 | 492.8 | 948.3 | 693.4 | 1005.8 | 0.69 | 384.9 | 584.2 |
| n074_p089 | 0.74 | 0.89 | 2.85 | 785.8 | 1140.3 | 0.69 | 506.7 | 848.7 | 687.4 | 966.9 | 0.71 | 403.4 | 588.2 |
| kit | 0.74 | 1.12 | 3.38 | 842.2 | 1136.8 | 0.74 | 471.5 | 1387.6 | 720.1 | 920.5 | 0.78 | 408.9 | 670.2 |

### ep_nand2_x1 pin B, tt_1p20V_25C

| variant | Wn um | Wp um | Cin fF | FO4 tpLH ps | FO4 tpHL ps | FO4 LH/HL | FO4 rise ps | FO4 fall ps | 5fF tpLH ps | 5fF tpHL ps | 5fF LH/HL | 5fF rise ps | 5fF fall ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cdl | 0.80 | 0.72 | 3.13 | 80.8 | 85.3 | 0.95 | 113.9 | 98.0 | 64.0 | 66.8 | 0.96 | 50.5 | 49.9 |
| n080_p064 | 0.80 | 0.64 | 2.98 | 82.8 | 81.7 | 1.01 | 119.5 | 92.3 | 66.7 | 65.0 | 1.03 | 53.7 | 48.6 |
| n080_p080 | 0.80 | 0.80 | 3.28 | 79.5 | 88.8 | 0.90 | 109.6 | 103.2 | 62.0 | 68.5 | 0.91 | 48.1 | 51.2 |
| n080_p096 | 0.80 | 0.96 | 3.58 | 78.2 | 96.0 | 0.82 | 103.5 | 112.7 | 59.3 | 71.8 | 0.83 | 45.0 | 53.7 |
| n080_p112 | 0.80 | 1.12 | 3.88 | 78.0 | 103.1 | 0.76 | 99.3 | 121.9 | 57.6 | 75.1 | 0.77 | 43.4 | 56.3 |
| n074_p089 | 0.74 | 0.89 | 3.32 | 76.2 | 93.9 | 0.81 | 102.5 | 112.5 | 59.2 | 72.0 | 0.82 | 45.4 | 54.4 |
| kit | 0.74 | 1.12 | 3.66 | 76.7 | 107.0 | 0.72 | 89.5 | 113.2 | 58.1 | 80.7 | 0.72 | 44.5 | 50.6 |

### ep_nand2_x1 pin B, ss_1p08V_125C

| variant | Wn um | Wp um | Cin fF | FO4 tpLH ps | FO4 tpHL ps | FO4 LH/HL | FO4 rise ps | FO4 fall ps | 5fF tpLH ps | 5fF tpHL ps | 5fF LH/HL | 5fF rise ps | 5fF fall ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cdl | 0.80 | 0.72 | 2.97 | 125.3 | 131.4 | 0.95 | 170.8 | 149.6 | 102.5 | 105.6 | 0.97 | 79.1 | 79.3 |
| n080_p064 | 0.80 | 0.64 | 2.83 | 128.2 | 125.9 | 1.02 | 179.3 | 138.2 | 106.6 | 102.9 | 1.04 | 84.3 | 77.2 |
| n080_p080 | 0.80 | 0.80 | 3.12 | 123.5 | 136.8 | 0.90 | 164.2 | 159.0 | 99.4 | 108.3 | 0.92 | 75.4 | 81.3 |
| n080_p096 | 0.80 | 0.96 | 3.40 | 121.9 | 147.8 | 0.82 | 154.3 | 175.2 | 95.4 | 113.6 | 0.84 | 70.6 | 85.4 |
| n080_p112 | 0.80 | 1.12 | 3.68 | 121.9 | 158.8 | 0.77 | 145.5 | 190.0 | 93.0 | 118.8 | 0.78 | 68.0 | 89.4 |
| n074_p089 | 0.74 | 0.89 | 3.15 | 118.5 | 144.9 | 0.82 | 152.7 | 175.2 | 95.1 | 114.2 | 0.83 | 71.1 | 86.8 |
| kit | 0.74 | 1.12 | 3.46 | 119.3 | 168.2 | 0.71 | 121.9 | 173.3 | 93.1 | 130.2 | 0.71 | 68.9 | 81.8 |

### ep_nand2_x1 pin B, tt_0p60V_27C

| variant | Wn um | Wp um | Cin fF | FO4 tpLH ps | FO4 tpHL ps | FO4 LH/HL | FO4 rise ps | FO4 fall ps | 5fF tpLH ps | 5fF tpHL ps | 5fF LH/HL | 5fF rise ps | 5fF fall ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cdl | 0.80 | 0.72 | 2.82 | 854.2 | 913.1 | 0.94 | 579.7 | 794.8 | 760.2 | 788.0 | 0.96 | 464.1 | 562.7 |
| n080_p064 | 0.80 | 0.64 | 2.69 | 865.3 | 874.1 | 0.99 | 633.7 | 723.1 | 779.7 | 767.0 | 1.02 | 491.8 | 548.6 |
| n080_p080 | 0.80 | 0.80 | 2.96 | 849.8 | 952.2 | 0.89 | 545.5 | 875.3 | 748.0 | 808.9 | 0.92 | 445.4 | 576.7 |
| n080_p096 | 0.80 | 0.96 | 3.23 | 853.4 | 1030.4 | 0.83 | 506.9 | 1060.8 | 736.8 | 850.4 | 0.87 | 424.8 | 604.8 |
| n080_p112 | 0.80 | 1.12 | 3.50 | 867.0 | 1108.5 | 0.78 | 488.9 | 1260.3 | 735.9 | 891.3 | 0.83 | 417.4 | 632.7 |
| n074_p089 | 0.74 | 0.89 | 2.99 | 823.0 | 1016.9 | 0.81 | 497.0 | 1074.3 | 722.9 | 858.3 | 0.84 | 422.9 | 628.0 |
| kit | 0.74 | 1.12 | 3.25 | 797.7 | 1264.6 | 0.63 | 475.8 | 1030.8 | 679.5 | 1034.2 | 0.66 | 379.5 | 626.7 |

## Liberty cross-check

The kit cells were also driven straight from a linear ramp at an index point of the kit tables (input slew 96.6 ps from 20 % to 80 %, load 23.4 fF) at tt, 1.20 V, 25 C, and compared with sg13g2_stdcell_typ_1p20V_25C.lib at that point. These two runs are part of every invocation, and the table below is the end of its output.

### Liberty cross-check at input slew 96.6 ps, load 23.4 fF

| cell | figure | simulated | Liberty | difference | status |
|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_rise ps | 115.9 | 127.4 | -9% | within |
| sg13g2_inv_1 | cell_fall ps | 103.6 | 117.9 | -12% | within |
| sg13g2_inv_1 | rise_transition ps | 101.1 | 110.2 | -8% | within |
| sg13g2_inv_1 | fall_transition ps | 76.0 | 88.9 | -15% | within |
| sg13g2_inv_1 | capacitance fF | 3.75 | 2.87 | +31% | not gated |
| sg13g2_nand2_1 | cell_rise ps | 118.7 | 129.5 | -8% | within |
| sg13g2_nand2_1 | cell_fall ps | 152.3 | 165.6 | -8% | within |
| sg13g2_nand2_1 | rise_transition ps | 104.2 | 111.8 | -7% | within |
| sg13g2_nand2_1 | fall_transition ps | 140.7 | 146.4 | -4% | within |
| sg13g2_nand2_1 | capacitance fF | 3.75 | 2.89 | +30% | not gated |

The delays and slews agree within 15 % and are gated at 30 %. Our simulation is 4 to 15 % faster than the tables. The capacitance is not gated. Our figure counts all the charge of the swing, Miller charge included, and is about 30 % above the Liberty pin capacitance for both cells. Variants are compared with each other by the same method, so the ranking does not depend on this.

## Notes

- In ep_nand2_x1, input A drives the n device next to VSS and B the one next to the output. The kit cell has them the other way round, so our pin A matches the kit's pin B figure for figure. The input next to the output is the faster one for a falling output.
- The inverter's rise-to-fall ratio depends on the input edge as much as on its sizes. A kit inverter at fan-out four rises more slowly than it falls (78 ps against 59 ps at typ), which slows tpHL of the next stage, and with the light edge the same cell shows tpLH/tpHL of 1.09 instead of 0.92.
- At 0.6 V the series n pair is the weak side of every nand2 variant we ran except Wp = 0.64 um. A wider n finger than 0.80 um, or a second finger, would be needed to balance it without weakening the pull-up.
- The figures will move once the cells are extracted. The drawn nand2 has 0.79 um of diffusion between its two gates, where the one-finger defaults count 0.34 um on each side, and the wiring adds to every node.
