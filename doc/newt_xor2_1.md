# newt_xor2_1

newt_xor2_1 gives X = A ^ B and X_N = !(A ^ B) from one cell of drive strength 1. Two DPL networks, which `synth/` builds from the complements of the truth tables `0110` and `1001`, drive the pass nodes X_PASS and X_N_PASS, and an inverter drives each output from its pass node. Each network has two NMOS and two PMOS pass devices, every minterm is covered once by an NMOS and once by a PMOS, and the networks are chosen so that A and B each reach one NMOS and one PMOS gate besides their own inverter. The cell stands in for sg13g2_xor2_1 and sg13g2_xnor2_1 together.

## Circuit

A and B are both pass variables, so each is inverted and buffered inside the cell, and the networks pass A_N, A_BUF, B_N and B_BUF. No input pin reaches a source or a drain. Both networks pass the same four nets, so the output inverters keep each output's load off them, and neither output's delay depends on the other output's load. Both networks set `drive inverter` for this (see the note "Network synthesis", section Cells). All twenty devices are single fingers of `sg13_lv_nmos` or `sg13_lv_pmos` with L = 0.13 um.

| Stage | NMOS (drain, gate, source) | NMOS width (um) | PMOS (drain, gate, source) | PMOS width (um) |
|---|---|---|---|---|
| A inverter | A_N, A, VSS | 0.74 | A_N, A, VDD | 1.12 |
| A_N inverter | A_BUF, A_N, VSS | 0.74 | A_BUF, A_N, VDD | 1.12 |
| B inverter | B_N, B, VSS | 0.74 | B_N, B, VDD | 1.12 |
| B_N inverter | B_BUF, B_N, VSS | 0.74 | B_BUF, B_N, VDD | 1.12 |
| X_PASS network | X_PASS, A, B_BUF and X_PASS, A_N, B_N | 0.50 each | X_PASS, B_N, A_BUF and X_PASS, B, A_N | 0.74 each |
| X_N_PASS network | X_N_PASS, B_N, A_BUF and X_N_PASS, B, A_N | 0.50 each | X_N_PASS, A, B_BUF and X_N_PASS, A_N, B_N | 0.74 each |
| X inverter | X, X_PASS, VSS | 0.74 | X, X_PASS, VDD | 1.12 |
| X_N inverter | X_N, X_N_PASS, VSS | 0.74 | X_N, X_N_PASS, VDD | 1.12 |

The committed schematic `newt_xor2_1.spice` is written by `cells/make_schematic.tcl` from `cell.tcl`, and LVS compares the layout with it. `cell.tcl` gives 0.74 um and 1.12 um for the cell and narrows the pass devices of both networks to 0.50 um and 0.74 um.

The widths come from the sizing study "Sizing newt_xor2_1", which `study/xor2_sizing.tcl` writes into `reports/`. It sets each sizing's schematic beside the kit's schematics of sg13g2_xor2_1 and sg13g2_xnor2_1 at the middle point of the tables at tt, an input slew of 0.3294 ns and 0.0648 pF on each output, in both side states, and keeps the slower side of every arc. Every sizing keeps the A chain like the B chain and the X stage like the X_N stage. The ratio below divides our delay by the kit's schematic delay of the same arc, and the estimated area counts contacted poly columns and diffusion strips, a lower bound on the drawn area. The figures are those of the committed report.

| Sizing tried | Reason | Area (um2) | Worst arc against the kit's schematic |
|---|---|---|---|
| 1. every device 0.74 um NMOS and 1.12 um PMOS | the base widths | 21.77, estimated | B to X_N fall, 0.96 |
| 2. pass devices 0.50 um and 0.74 um, the drawn sizing | a pass network drives only its output inverter's gate, and narrow pass devices lighten A, A_N, B, B_N and the pass sources | 21.77 estimated, see Layout for the drawn area | B to X_N fall, 0.94 |
| 3. sizing 2 with the output inverters doubled | only the output inverters carry the load | 25.40, estimated | B to X_N fall, 0.83 |
| 4. sizing 2 with the A and B inverters doubled | A_N and B_N are the busiest nets | 27.22, estimated | B to X_N fall, 0.83 |
| 5. sizing 2 with the buffers doubled | A_BUF and B_BUF feed half of the pass paths | 27.22, estimated | B to X_N fall, 1.00 |
| 6. pass devices 0.36 um and 0.50 um | lighter input nets still | 21.77, estimated | B to X_N fall, 0.93 |

Every sizing is ahead of the kit's schematics on every arc, sizing 5 only just. Sizings 3 and 4 gain about a tenth but cost two or three sites. Sizing 6 is 1 % ahead of sizing 2 at the same area; we kept sizing 2, the widths that the layout was drawn for.

The study also builds the DVL form of the same description, which `synth/` makes as the transmission-gate XOR, again with an inverter on each output. There A only feeds its inverter and passes through the networks, while B and B_N gate all eight pass devices. The study counts the gates on each pin, the pin's own inverter included.

| Form | Devices | Worst arc against the kit's schematic | A gates (NMOS, PMOS) | A gate width (um) | B gates (NMOS, PMOS) | B gate width (um) |
|---|---|---|---|---|---|---|
| DPL, sizing 2 | 20 | B to X_N fall, 0.94 | 2, 2 | 3.10 | 2, 2 | 3.10 |
| DVL, sizing 2 | 18 | A to X fall, 0.96 | 1, 1 | 1.86 | 3, 3 | 4.34 |

The study favours DPL. The DVL form saves two devices, but it loads B with 2.33 times the gate width of A, while the plan asks for pin loads within 10 % of each other.

The balanced pin loads start in the networks. A gates the pass column that passes B_BUF to both pass nodes, and B the column that passes A_N, so each pin drives one pass NMOS of 0.50 um and one pass PMOS of 0.74 um besides its own inverter, 3.10 um of gate in all. In the netlist that `signoff extract` writes for this layout, the capacitors on A add up to 1.20 fF and those on B to 0.90 fF, because the A pin runs 2.53 um from the A inverter to the A pass column, where B's pass gate and its inverter meet on one poly bar.

## Layout

The cell is fifteen sites wide, 7.20 um by 3.78 um, or 27.22 um2 against 29.03 um2 for sg13g2_xor2_1 and sg13g2_xnor2_1 together. Ten poly columns sit 0.51 um apart on three diffusion strips with a break of one column between neighbouring strips, and each strip shares its source and drain diffusions between neighbours. The rails, the continuous tap strips, NWell and pSD follow `tech/template.tcl`, pSD is drawn as a mask-hint property of the layout, and the outermost diffusions keep 0.15 um from the cell's sides.

| Strip | Columns from the left | Diffusions from the left, NMOS row | PMOS row where it differs |
|---|---|---|---|
| first | X_PASS (the X inverter), A (the A inverter) | X, VSS, A_N | VDD for VSS |
| second | A_N (pass), A (pass), B_N (the B_N inverter), A_N (the A_N inverter), B_N (pass), B (pass) | B_N, X_PASS, B_BUF, VSS, A_BUF, X_N_PASS, A_N | X_N_PASS and X_PASS swapped, VDD for VSS |
| third | B (the B inverter), X_N_PASS (the X_N inverter) | B_N, VSS, X_N | VDD for VSS |

The order of the columns came from a search over orders of the devices with breaks, in scratch scripts that are not in the repository. With this order four nets, A_N, B_N, X_PASS and X_N_PASS, cross the middle of the cell between the rows, where every order in a single strip puts six nets side by side at some point. The outputs sit at the two edges, so no wire crosses the X and X_N straps. The supply gap of the first strip is one site wider than it needs to be. That moves the A_N link to the right and leaves the A pin room for a router's Via1, and it is why the cell takes fifteen sites where fourteen would pass every check. The B pass PMOS and the B_N pass PMOS of the second strip sit on the bottom of the PMOS row instead of hanging from its top, which leaves room above them for the B pin's pad. A poly bar joins the B pass gate to the B inverter's gate across the second break.

The wiring runs on seven Metal1 levels at y = 0.63, 1.04, 1.44, 1.925, 2.33, 2.74 and 3.15 um. Gate pads of the full-width columns fit only on the two levels in the middle. A_N runs on the upper gate level from the A inverter to the B pass column's source, B_N on the NMOS track and then the lower gate level from the second strip's left end to the B inverter, X_PASS on the level over the PMOS diffusions from the X inverter to the second strip, and X_N_PASS on the NMOS track from the second strip to the X_N inverter. The two pass nodes cross once, where X_N_PASS takes a Metal2 link down over the X_PASS track at the second strip's supply column.

Eight vertical Metal2 links, 0.20 um wide, take nets across the tracks where Metal1 cannot. The LEF lists them as Metal2 obstructions.

| x (um) | Net | From y (um) to y (um) | Joins |
|---|---|---|---|
| 1.80 | A_N | 0.485 to 3.295 | the A inverter's drains and the A_N track |
| 2.31 | B_N | 0.895 to 3.295 | the A_N pass column's PMOS source to the B_N track |
| 2.82 | X_PASS | 0.485 to 2.475 | the X_PASS NMOS drain to the X_PASS track |
| 3.33 | B_BUF | 0.485 to 3.295 | the B_N inverter's NMOS and PMOS drains |
| 3.84 | X_N_PASS | 0.895 to 2.885 | the X_N_PASS PMOS drain to the X_N_PASS track |
| 4.35 | A_BUF | 0.485 to 2.885 | the A_N inverter's NMOS and PMOS drains |
| 5.37 | A_N | 0.485 to 2.070 | the B pass column's NMOS source to the A_N track |
| 5.88 | B_N | 0.485 to 2.475 | the B inverter's NMOS and PMOS drains and the B_N track |

By a scratch script on the LEF, each signal pin keeps a stretch where a Via1 centre lies 0.41 um or more from every link, 0.73 um on A, 1.315 um on B, 1.07 um on X and 0.685 um on X_N. Each is longer than the 0.42 um Metal2 track pitch, so a vertical track can land on it at any offset. Whether the router reaches the pins from the tracks is shown only once the central block is routed.

Magic prints "Mask-hint property number of values is not divisible by four" twice when it reads this layout, as it does for newt_and2_1.

### How the layout was made

`cells/newt_xor2_1/draw_layout.tcl` writes the layout on the drawing primitives of `tech/draw.tcl`, which the generators of newt_and2_1 and newt_dfrbp_1 use too. It states the strips, gates, contacts, wires and pins by their coordinates and runs in well under a second. `make views` writes `newt_xor2_1.mag` again, and signoff's `rebuilt` check compares it with the committed file.

## Pins

Every signal pin has one Metal1 rectangle, 0.21 um high, which holds a Via1 with its enclosure. X and X_N also take in the Metal1 strap that joins their NMOS and PMOS drains at the cell's edge.

| Pin | Direction | x (um) | y (um) | Length along x (um) |
|---|---|---|---|---|
| A | input | 0.560 to 3.090 | 1.335 to 1.545 | 2.530 |
| B | input | 4.730 to 6.080 | 3.045 to 3.255 | 1.350 |
| X | output | 0.220 to 1.470 | 2.635 to 2.845 | 1.250 |
| X_N | output | 6.210 to 6.980 | 2.635 to 2.845 | 0.770 |
| VDD | power | rail | 3.560 to 4.000 | |
| VSS | ground | rail | -0.220 to 0.220 | |

## Timing and power against the kit

Our figures come from the Liberty that `char/characterise.tcl` writes from the extracted netlist, and the kit's from its own Liberty of the same corner, both at input slew 0.3294 ns and 0.0648 pF. `study/kit_compare.tcl` reads them into the report "Our cells beside the kit's" in `reports/`, which gives the slews as well. Each arc has a side state for the other input low and one for it high, and each column gives the slower of the two on each output edge, for our cell and the kit's alike. Delays are in ps.

| Arc | Edge | tt | Kit at tt | ss | Kit at ss |
|---|---|---|---|---|---|
| A to X | rise | 409.4 | 550.4 | 611.0 | 823.9 |
| A to X | fall | 408.5 | 450.6 | 606.4 | 662.8 |
| B to X | rise | 422.9 | 540.9 | 622.4 | 807.9 |
| B to X | fall | 377.0 | 467.3 | 574.9 | 668.7 |
| A to X_N | rise | 419.8 | 544.3 | 612.9 | 797.9 |
| A to X_N | fall | 368.7 | 455.5 | 562.2 | 673.5 |
| B to X_N | rise | 402.7 | 563.2 | 601.3 | 804.6 |
| B to X_N | fall | 413.6 | 447.0 | 609.8 | 658.1 |

Every arc is ahead of the kit's cells at both corners. The closest is B to X_N falling, at 0.93 of sg13g2_xnor2_1 at tt and at ss. X is set beside sg13g2_xor2_1 and X_N beside sg13g2_xnor2_1.

Each output's load reaches only its own inverter, so each table holds whatever load the other output carries. With one output at 0.001 pF and the other at 0.3 pF, each way round, `tests/loads.test` finds every one of the cell's 64 cases at tt and ss within 5 % or 2 ps of the table at the output's own load. The case nearest the rule is A falling to X falling with B low at tt, X at 0.001 pF and X_N at 0.3 pF, 245.1 ps simulated against 244.4 ps in the table.

Over every point of the 5 by 5 tables, which the report gives for each arc and edge, each arc is ahead of the kit at 15 to 20 of the 25 points. The points behind lie at the lighter loads, where the output inverter's own delay is a larger share of the arc than in the kit's single stage, and the greatest ratio is 1.86 on B to X_N falling at 0.0186 ns and 0.001 pF at tt, and 1.93 on the same arc at ss. The energy of A is 1.47 to 1.86 times the kit's over every point at tt, and that of B 1.40 to 2.10 times.

| Figure | newt_xor2_1 at tt | Kit at tt | newt_xor2_1 at ss | Kit at ss |
|---|---|---|---|---|
| Area (um2) | 27.22 | 29.03 | 27.22 | 29.03 |
| Capacitance of A (fF) | 5.34 | 11.37 | 5.18 | 10.51 |
| Capacitance of B (fF) | 4.83 | 10.22 | 4.66 | 9.63 |
| Energy of a rising and a falling A (fJ) | 52.63 | 31.06 | 41.76 | 24.36 |
| Energy of a rising and a falling B (fJ) | 51.34 | 28.82 | 40.69 | 22.33 |

The area and both input loads beat the kit's two cells together, and each input loads less than half of the kit's. A loads 0.51 fF more than B at tt, 11 % of B's load, and 0.52 fF more at ss. Both carry 3.10 um of gate, so the difference lies in the wiring and in the nets that each pin's pass column joins. The energy is the costlier side state of each input, on our X and on each of the kit's outputs, and it does not meet our aim. Besides both outputs, an input edge of our cell switches that input's inverter and buffer, the pass sources that they feed, both pass nodes and both output inverters. `signoff/pending` keeps the row `goal:newt_xor2_1:energy`.

## Figures

The `signoff run signoff/newt.toml` of the change that brought in this layout passed drc, abutment, lvs, pex, lef, original, rebuilt, logic, liberty and arcs for newt_xor2_1 at tt and ss. It gave an area of 27.22 um2, 1.81 um2 less than sg13g2_xor2_1 and sg13g2_xnor2_1 together (14.52 + 14.52 um2), and a tap distance of 1.450 um, and `cells/summary.tcl` gave 10.83 fF of wiring capacitance in the extracted netlist. In the `make test` run of the same change, `tests/char_check.test` measured the rising capacitance of A and B with a hand-written deck within 2 % of the Liberty, and `tests/loads.test` gave the figures under Timing. Routed waits for the central block, as `signoff/pending` lists.
