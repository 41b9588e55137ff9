# newt_and2_1

newt_and2_1 gives X = A & B and X_N = !(A & B) from one cell of drive strength 1. Both outputs come from DVL networks that `synth/` builds from the truth tables `0001` and `1110` with the `largest` cover. The AND keeps two NMOS branches to VSS and only the PMOS half of its pass pair, and the NAND keeps two PMOS branches to VDD and only the NMOS half of its pass pair. These are the faster halves of "Differential and pass-transistor CMOS logic for high performance systems", Section 3.3, with three NMOS and three PMOS in all.

## Circuit

A is a pass variable, so the cell buffers it twice and the networks pass the buffered copies. B only reaches gates, so it needs one inverter for its complement. All twelve devices are `sg13_lv_nmos` at 0.74 um or `sg13_lv_pmos` at 1.12 um, with L = 0.13 um.

| Stage | NMOS (drain, gate, source) | PMOS (drain, gate, source) |
|---|---|---|
| A inverter | A_N, A, VSS | A_N, A, VDD |
| A_N inverter | A_BUF, A_N, VSS | A_BUF, A_N, VDD |
| B inverter | B_N, B, VSS | B_N, B, VDD |
| AND network | X, A_N, VSS and X, B_N, VSS | X, B_N, A_BUF |
| NAND network | X_N, B, A_N | X_N, A, VDD and X_N, B, VDD |

The committed schematic `newt_and2_1.spice` is written by `cells/make_schematic.tcl` from `cell.tcl`, and LVS compares the layout with it.

## Layout

The cell is nine sites wide, 4.32 um by 3.78 um. Seven poly columns carry, from the left, A, a split column with B on the NMOS side and A on the PMOS side, B on the PMOS side only, B, A_N on the NMOS side only, B_N and A_N. The rails, the continuous tap strips, NWell and pSD follow `tech/template.tcl`. pSD is drawn as a mask-hint property of the layout.

The gate band between the diffusions holds only three Metal1 tracks. Where the NMOS and PMOS drains of a node would block a track that another net needs, they are joined by a short vertical Metal2 link instead: X, X_N, B_N and A_BUF, the last two with one short horizontal jog. A_N runs in Metal1 along the left edge and the lowest band track. The LEF lists the links as Metal2 obstructions. Whether they cost the router pin access is shown only once the central block is routed.

Magic prints "Mask-hint property number of values is not divisible by four" twice when it reads this layout, and again on a copy that Magic itself saved. The GDS it writes has both pSD rectangles at the template's edges, which `tests/template.test` reads back.

## Pins

Every signal pin is one Metal1 rectangle, 0.22 um high, which holds a Via1 with its enclosure.

| Pin | Direction | x (um) | y (um) | Length along x (um) |
|---|---|---|---|---|
| A | input | 0.430 to 1.140 | 2.300 to 2.520 | 0.710 |
| B | input | 0.900 to 1.785 | 1.860 to 2.080 | 0.885 |
| X | output | 2.400 to 3.450 | 2.300 to 2.520 | 1.050 |
| X_N | output | 1.320 to 2.100 | 2.300 to 2.520 | 0.780 |
| VDD | power | rail | 3.560 to 4.000 | |
| VSS | ground | rail | -0.220 to 0.220 | |

## Figures

`make` on a clean clone gives an area of 16.33 um2, the same as sg13g2_and2_1 and sg13g2_nand2_1 together (9.07 + 7.26 um2), and 5.78 fF of wiring capacitance in the extracted netlist. Both figures come from `signoff run signoff/newt.toml` and agree with `cells/summary.tcl`. In the same run lock, drc, abutment, lvs, pex, lef, original and rebuilt pass. Logic, liberty and arcs wait for the Liberty files, and routed waits for the central block, as `signoff/pending` lists.
