# newt_xor2_1

newt_xor2_1 gives X = A ^ B and X_N = !(A ^ B) from one cell of drive strength 1. Both outputs come from DPL networks that `synth/` builds from the truth tables `0110` and `1001`. Each output has two NMOS and two PMOS pass devices, every minterm is covered once by an NMOS and once by a PMOS, and the networks are chosen so that A and B each reach one NMOS and one PMOS gate besides their own inverter. The cell stands in for sg13g2_xor2_1 and sg13g2_xnor2_1 together.

## Circuit

A and B are both pass variables, so each is inverted and buffered inside the cell, and the networks pass A_N, A_BUF, B_N and B_BUF. No input pin reaches a source or a drain. All twenty fingers are `sg13_lv_nmos` or `sg13_lv_pmos` with L = 0.13 um, and a device wider than the row holds, 0.74 um for NMOS and 1.12 um for PMOS, is drawn as equal fingers.

| Stage | NMOS (drain, gate, source) | NMOS width (um) | PMOS (drain, gate, source) | PMOS width (um) |
|---|---|---|---|---|
| A inverter | A_N, A, VSS | 1.48 in 2 fingers | A_N, A, VDD | 2.24 in 2 fingers |
| A_N inverter | A_BUF, A_N, VSS | 0.74 | A_BUF, A_N, VDD | 1.12 |
| B inverter | B_N, B, VSS | 1.48 in 2 fingers | B_N, B, VDD | 2.24 in 2 fingers |
| B_N inverter | B_BUF, B_N, VSS | 0.74 | B_BUF, B_N, VDD | 1.12 |
| X network | X, A, B_N and X, A_N, B_BUF | 0.74 each | X, B, A_BUF and X, B_N, A_N | 1.12 each |
| X_N network | X_N, B, A_BUF and X_N, B_N, A_N | 0.74 each | X_N, A, B_N and X_N, A_N, B_BUF | 1.12 each |

The committed schematic `newt_xor2_1.spice` is written by `cells/make_schematic.tcl` from `cell.tcl`, and LVS compares the layout with it. `cell.tcl` gives 0.74 um and 1.12 um for the cell and doubles both devices of the A and B inverters.

The widths come from the sizing study "Sizing newt_xor2_1", which `study/xor2_sizing.tcl` writes into `reports/`. It sets each sizing's schematic beside the kit's schematics of sg13g2_xor2_1 and sg13g2_xnor2_1 at the middle point of the tables at tt, an input slew of 0.3294 ns and 0.0648 pF on each output, in both side states, and keeps the slower side of every arc. Every sizing keeps the A chain like the B chain and the X network like the X_N network. The ratio below divides our delay by the kit's schematic delay of the same arc, and the estimated area counts poly columns. The figures are those of the committed report, which the study rebuilt byte for byte on the code of commit 0dbbbec.

| Sizing tried | Reason | Area (um2) | Worst arc against the kit's schematic |
|---|---|---|---|
| 1. every device single | the smallest cell | 18.14, estimated | B to X_N fall, 1.13 |
| 2. A_BUF and B_BUF inverters doubled | half of the strong output paths start at A_BUF or B_BUF | 21.77, estimated | B to X_N fall, 1.12 |
| 3. all eight pass devices doubled | every output edge runs through one pass device | 25.40, estimated | A to X fall, 1.05 |
| 4. A and B inverters doubled, the drawn sizing | A_N and B_N each drive a pass source, their buffer and two pass gates | 21.77 estimated, 25.40 drawn | A to X fall, 0.92 |
| 5. sizing 4 with single inverter PMOS | lighter pins | 21.77, estimated | A to X fall, 1.10 |
| 6. sizing 4 with single inverter NMOS | lighter pins | 21.77, estimated | B to X_N fall, 0.97 |
| 7. sizing 4 with the buffers of sizing 2 | more margin | 25.40, estimated | B to X_N fall, 0.86 |
| 8. sizing 4 with three inverter NMOS fingers | more margin on the falling arcs | 25.40, estimated | A to X fall, 0.92 |

Sizing 4 is the smallest with every arc ahead of the kit. Sizing 6 meets the goal as well and would lighten A and B by 0.74 um of gate each, but it keeps only 3 % in hand on B to X_N falling, and the wiring of the drawn cell slows every arc a little.

The study also builds the DVL form of the same description, which `synth/` makes as the transmission-gate XOR. There A only feeds its inverter and passes through the networks, while B and B_N gate all eight pass devices. The study counts the gates on each pin, the pin's own inverter included.

| Form | Poly columns | Worst arc against the kit's schematic | A gates (NMOS, PMOS) | A gate width (um) | B gates (NMOS, PMOS) | B gate width (um) |
|---|---|---|---|---|---|---|
| DPL, sizing 4 | 10 | A to X fall, 0.92 | 2, 2 | 5.58 | 2, 2 | 5.58 |
| DVL, sizing 4 | 9 | A to X fall, 1.20 | 1, 1 | 3.72 | 3, 3 | 7.44 |

The study favours DPL. The DVL form saves one poly column, but it is 20 % slower than the kit on A to X falling and loads B with twice the gate width of A, while the plan asks for pin loads within 10 % of each other.

The balanced pin loads start in the networks. A gates the pass column that carries X from B_N and X_N from B_N, and B gates the column that carries X and X_N from A_BUF, so each pin drives one pass NMOS and one pass PMOS of the same widths besides its own inverter. The layout then draws the A chain at the left edge and the B chain at the right edge as near mirror images, and each inverter lies 1.02 um from its pass column. A reaches that column by its poly bar and B by its own pin, which runs from the pass column to the B inverter's poly bar. In the netlist that `signoff extract` wrote for the layout of commit 4d5f6ec, A carries 1.03 fF of wiring and B 1.22 fF, beside 5.58 um of gate on each.

## Layout

The cell is fourteen sites wide, 6.72 um by 3.78 um, or 25.40 um2 against 29.03 um2 for sg13g2_xor2_1 and sg13g2_xnor2_1 together. Ten poly columns sit 0.51 um apart on three diffusion strips, and each strip shares its source and drain diffusions between neighbours. The rails, the continuous tap strips, NWell and pSD follow `tech/template.tcl`, pSD is drawn as a mask-hint property of the layout, and the outermost diffusions keep 0.15 um from the cell's sides.

| Strip | Columns from the left | Diffusions from the left, NMOS row | PMOS row where it differs |
|---|---|---|---|
| first | A, A (the A inverter) | A_N, VSS, A_N | VDD for VSS |
| second | A (pass), A_N (pass), B_N (the B_N inverter) | B_N, X, B_BUF, VSS | X_N for X, VDD for VSS |
| third | B_N (pass), B (pass), A_N (the A_N inverter), B, B (the B inverter) | A_N, X_N, A_BUF, VSS, B_N, VSS | X for X_N, VDD for VSS |

The A inverter keeps its drains at both ends of the first strip, so that A_N sits at the left edge, where one Metal1 strip joins its NMOS and PMOS drains. One poly bar joins the three A columns across the first break, and A needs only one poly contact. A second poly bar joins the two B_N columns across the second break, and the two B columns of the inverter share a third.

The wiring runs on seven Metal1 levels. From the bottom they are the VSS contacts and the Metal2 landings at y = 0.63 um, a track over the top of the NMOS diffusions at 1.07 um, two gate tracks at 1.44 um and 1.81 um, two tracks over the PMOS diffusions at 2.21 um and 2.60 um, and the VDD contacts and Metal2 landings at 3.03 um. B_N runs on the NMOS track from the source of the A pass column to the B inverter's NMOS drain and on to the right edge, where it turns up to that inverter's PMOS drain. A_N runs on the upper gate track from the left edge to its two gate contacts. The A and B pins lie on the lower gate track, and B_N steps up from its NMOS track to a contact on its poly bar at the end of the second strip.

X and X_N cross between the second and third strips. X's NMOS drain and X_N's PMOS drain share the gap between the pass columns of the second strip, and X's PMOS drain and X_N's NMOS drain share the gap in the third. X_N runs on the lower PMOS track from near the left edge, past its PMOS drain, to the third strip, where a Metal2 link takes it down to its NMOS drain. X runs on the upper PMOS track from its PMOS drain to the right, and a Metal2 link lifts it from its NMOS drain over the X_N bar to its own. So the two cross once, with one link each and no poly.

Six vertical Metal2 links, 0.20 um wide and 1.87 um to 2.69 um long, take nets across the tracks where Metal1 cannot. The LEF lists the links of X and X_N as part of their pins and the other four as Metal2 obstructions.

| x (um) | Net | From y (um) to y (um) | Joins | In the LEF |
|---|---|---|---|---|
| 1.83 | B_N | 0.925 to 3.175 | the NMOS and PMOS sources of the A pass column, over the A_N gate track and the X_N bar | obstruction |
| 2.34 | X | 0.485 to 2.745 | the X NMOS drain to the X bar | pin X |
| 2.85 | B_BUF | 0.485 to 3.175 | the B_N inverter's NMOS and PMOS drains | obstruction |
| 3.87 | A_N | 0.485 to 3.175 | the B_N pass column's sources to the A_N gate track | obstruction |
| 4.38 | X_N | 0.485 to 2.355 | the X_N NMOS drain to the X_N bar | pin X_N |
| 4.89 | A_BUF | 0.485 to 3.175 | the A_N inverter's NMOS and PMOS drains | obstruction |

The links pass over the middle of the X and X_N pins. Each signal pin still keeps a stretch of at least 0.54 um, longer than the 0.42 um track pitch, where the centre of a Via1 lies 0.41 um or more from every link, so a vertical Metal2 track can land on it at any offset. A and X_N find theirs over the same x range near the left edge, and B and X near the right edge. Whether the router reaches all four from the tracks there is shown only once the central block is routed.

Magic prints "Mask-hint property number of values is not divisible by four" twice when it reads this layout, as it does for newt_and2_1.

### How the layout was made

The placement of the columns and strips was chosen directly, with no placement program. Planning and routing scripts, some of which searched with the z3 solver, then wrote the coordinates of every shape into the `.mag` file, and Magic loaded the file and saved it. Those scripts were never committed and are not on this machine, so they cannot be run again. The layout came in with commit 4d5f6ec and has not changed since. From that commit on, `newt_xor2_1.mag` is the source of the layout, and any change to it is made in Magic. The file's timestamp line, 1797716288, is the same as in `newt_and2_1.mag`. Magic saved this file unchanged and so kept the line that the scripts wrote, which therefore does not date this layout. The note "newt_and2_1", section Layout, gives Magic's rule for the timestamp.

## Pins

Every signal pin is one Metal1 rectangle, 0.21 um high, which holds a Via1 with its enclosure.

| Pin | Direction | x (um) | y (um) | Length along x (um) |
|---|---|---|---|---|
| A | input | 0.730 to 1.575 | 1.335 to 1.545 | 0.845 |
| B | input | 4.505 to 5.990 | 1.335 to 1.545 | 1.485 |
| X | output | 2.195 to 6.245 | 2.495 to 2.705 | 4.050 |
| X_N | output | 0.730 to 4.525 | 2.105 to 2.315 | 3.795 |
| VDD | power | rail | 3.560 to 4.000 | |
| VSS | ground | rail | -0.220 to 0.220 | |

## Timing and power against the kit

Our figures come from the Liberty that `char/characterise.tcl` writes from the extracted netlist, and the kit's from its own Liberty of the same corner, both at input slew 0.3294 ns and 0.0648 pF. `study/kit_compare.tcl` reads them into the report "Our cells beside the kit's" in `reports/`, which gives the slews as well. Each arc has a side state for the other input low and one for it high, and each column gives the slower of the two on each output edge, for our cell and the kit's alike. Delays are in ps.

| Arc | Edge | tt | Kit at tt | ss | Kit at ss |
|---|---|---|---|---|---|
| A to X | rise | 407.9 | 550.4 | 583.8 | 823.9 |
| A to X | fall | 395.2 | 450.6 | 593.7 | 662.8 |
| B to X | rise | 391.1 | 540.9 | 572.8 | 807.9 |
| B to X | fall | 372.6 | 467.3 | 546.7 | 668.7 |
| A to X_N | rise | 426.1 | 544.3 | 640.0 | 797.9 |
| A to X_N | fall | 372.3 | 455.5 | 544.5 | 673.5 |
| B to X_N | rise | 414.1 | 563.2 | 595.8 | 804.6 |
| B to X_N | fall | 363.0 | 447.0 | 529.5 | 658.1 |

Every arc is ahead of the kit's cells at both corners. The closest is A to X falling, at 0.88 of sg13g2_xor2_1 at tt and 0.90 at ss. X is set beside sg13g2_xor2_1 and X_N beside sg13g2_xnor2_1.

The tables hold only while X and X_N carry similar loads. Both networks pass from A_N, A_BUF, B_N and B_BUF, so each output's load also slows the drivers of the other output. With one output at 0.001 pF and the other at 0.3 pF, `tests/loads.test` finds 26 of the cell's 64 cases at tt and ss off the table by more than 5 % and 2 ps, the worst B to X_N falling with A high at 250.6 ps against 131.3 ps at tt. `signoff/pending` keeps the case until the outputs are kept apart.

Over every point of the 5 by 5 tables, which the report gives for each arc and edge, five of the eight arcs at tt are ahead of the kit at all 25 points. The other three fall behind at two or three points each, furthest at the slowest input slew, 2.5074 ns, with the lightest load, where the greatest ratio is 1.19 on B to X_N rising at tt and 1.16 at ss. The energy of A is 1.36 to 1.71 times the kit's over every point at tt, and that of B 1.29 to 1.63 times.

| Figure | newt_xor2_1 at tt | Kit at tt | newt_xor2_1 at ss | Kit at ss |
|---|---|---|---|---|
| Area (um2) | 25.40 | 29.03 | 25.40 | 29.03 |
| Capacitance of A (fF) | 8.55 | 11.37 | 8.25 | 10.51 |
| Capacitance of B (fF) | 8.71 | 10.22 | 8.40 | 9.63 |
| Energy of a rising and a falling A (fJ) | 43.75 | 31.06 | 34.43 | 24.36 |
| Energy of a rising and a falling B (fJ) | 39.93 | 28.82 | 31.21 | 22.33 |

The area and both input loads beat the kit's two cells together. B loads 1.8 % more than A at tt and 1.9 % more at ss, well within the 10 % that the plan allows between them. The energy is the costlier side state of each input, on our X and on each of the kit's outputs, and it does not meet our aim. Besides both outputs, an input edge of our cell switches that input's doubled inverter and its buffer, and the pass sources that they feed. `signoff/pending` keeps the row `goal:newt_xor2_1:energy`.

## Figures

In a clean-clone CI run of commit 41bd992, `signoff run signoff/newt.toml` passed drc, abutment, lvs, pex, lef, original, rebuilt, logic, liberty and arcs for newt_xor2_1 at tt and ss. It gave an area of 25.40 um2, 3.63 um2 less than sg13g2_xor2_1 and sg13g2_xnor2_1 together (14.52 + 14.52 um2), and `cells/summary.tcl` gave 9.36 fF of wiring capacitance in the extracted netlist. `tests/char_check.test` measured the rising capacitance of A and B with a hand-written deck in the same run, within 2 % of the Liberty. Lock reads N/A in a clone outside the project's folder and passes in it. Routed waits for the central block, as `signoff/pending` lists.
