# newt_and2_1

newt_and2_1 gives X = A & B and X_N = !(A & B) from one cell of drive strength 1. Both outputs come from DVL networks that `synth/` builds from the truth tables `0001` and `1110` with the `largest` cover. The AND keeps two NMOS branches to VSS and only the PMOS half of its pass pair, and the NAND keeps two PMOS branches to VDD and only the NMOS half of its pass pair. These are the faster halves of "Differential and pass-transistor CMOS logic for high performance systems", Section 3.3, with three NMOS and three PMOS in all.

## Circuit

A is a pass variable of the AND, so the cell buffers it twice, to A_N and A_BUF, and the AND passes A_BUF. The NAND passes its own inverted copy of A, A_N_X_N, which a fourth inverter makes from A. B only reaches gates, so it needs one inverter for its complement. All fourteen devices are `sg13_lv_nmos` or `sg13_lv_pmos` with L = 0.13 um. A device wider than the row holds, 0.74 um for NMOS and 1.12 um for PMOS, is drawn as equal fingers.

The NAND has a source of its own so that the X_N load stays off A_N, which gates the pull-down of X and drives A_BUF. Neither output's delay then depends on the other output's load, which the Liberty assumes when it loads both outputs alike.

| Stage | NMOS (drain, gate, source) | NMOS width (um) | PMOS (drain, gate, source) | PMOS width (um) |
|---|---|---|---|---|
| A inverter | XN0 (A_N, A, VSS) | 1.48 in 2 fingers | XP0 (A_N, A, VDD) | 1.12 |
| A_N inverter | XN1 (A_BUF, A_N, VSS) | 0.74 | XP1 (A_BUF, A_N, VDD) | 2.24 in 2 fingers |
| B inverter | XN2 (B_N, B, VSS) | 0.74 | XP2 (B_N, B, VDD) | 1.12 |
| A_N_X_N inverter | XN3 (A_N_X_N, A, VSS) | 0.74 | XP3 (A_N_X_N, A, VDD) | 0.74 |
| AND network | XN4 (X, A_N, VSS) and XN5 (X, B_N, VSS) | 0.74 each | XP4 (X, B_N, A_BUF) | 2.24 in 2 fingers |
| NAND network | XN6 (X_N, B, A_N_X_N) | 0.74 | XP5 (X_N, A, VDD) and XP6 (X_N, B, VDD) | 1.12 each |

The committed schematic `newt_and2_1.spice` is written by `cells/make_schematic.tcl` from `cell.tcl`, and LVS compares the layout with it. `cell.tcl` gives 0.74 um and 1.12 um for the cell and overrides them per stage, where a stage is named by the net it drives.

The widths come from the sizing study "Sizing newt_and2_1". Its aim is that no arc of X is slower than sg13g2_and2_1 and no arc of X_N slower than sg13g2_nand2_1 at the middle point of the tables at tt, an input slew of 0.3294 ns and a load of 0.0648 pF on each output. It sets the schematic of each sizing beside the kit's schematics, and the ratio below divides our delay by the kit's schematic delay of the same arc. The figures come from the section Sizings of the committed report, which every CI run writes again and signoff's rebuilt check compares byte for byte.

X rises through XP1 and the pass PMOS XP4 in series, so both take two fingers. A_N gates XN1, the wide XP1 and XN4, and X rises only once XN0 has pulled it down, so XN0 takes two fingers as well. XN6 passes only a low from A_N_X_N while XP5 and XP6 pull X_N up, so XP3 is narrowed to 0.74 um, which takes gate width off A.

| Sizing tried | Widths that differ (um) | Estimated area (um2) | Worst arc against the kit's schematic |
|---|---|---|---|
| 1. every device single | none | 18.14 | A to X rise, 1.59 |
| 2. XP1 and XP4 doubled | XP1 2.24, XP4 2.24 | 21.77 | A to X rise, 1.05 |
| 3. sizing 2 with XP3 narrowed | XP1 2.24, XP3 0.74, XP4 2.24 | 21.77 | A to X rise, 1.05 |
| 4. sizing 3 with XN0 doubled, the drawn sizing | XN0 1.48, XP1 2.24, XP3 0.74, XP4 2.24 | 21.77 | A to X_N fall, 1.01 |
| 5. sizing 4 with XN0 in three fingers | XN0 2.22, XP1 2.24, XP3 0.74, XP4 2.24 | 21.77 | A to X_N fall, 1.01 |
| 6. sizing 4 with XN3 doubled | XN0 1.48, XP1 2.24, XN3 1.48, XP3 0.74, XP4 2.24 | 21.77 | B to X_N rise, 0.99 |
| 7. sizing 4 with XN6 doubled | XN0 1.48, XP1 2.24, XP3 0.74, XP4 2.24, XN6 1.48 | 21.77 | B to X_N rise, 0.99 |

The drawn sizing is ahead of the kit's schematics on every arc but the two to X_N falling, where it is 1 % behind sg13g2_nand2_1, 418.2 ps against 414.1 ps from A and 413.9 ps against 410.8 ps from B. The kit's Liberty gives 455.5 ps and 438.2 ps for those arcs, so against it they stand at 0.92 and 0.94. X_N falls through XN3 and XN6 in series, where the kit's NAND falls through two NMOS of the same width, and from A it waits for the A_N_X_N inverter as well. Doubling either device, as sizings 6 and 7 do, puts every arc ahead at the same estimated area, for 0.74 um more gate on A or on B. A third finger on XN0, sizing 5, speeds A to X rising, slows A to X falling and leaves the worst arc as it is.

The estimate counts ten sites for the fourteen devices in single fingers and one site more for each finger beyond one on the busier row. The drawn sizing's twelve sites, 21.77 um2, which the report reads from the LEF, agree with its estimate.

## Layout

The cell is twelve sites wide, 5.76 um by 3.78 um, or 21.77 um2. Ten poly columns sit 0.51 um apart. From the left they carry B, A_N, B_N, B_N on the PMOS side only, A_N, A on the NMOS side only, A, A on the PMOS side only, B and A. The rails, the continuous tap strips, NWell and pSD follow `tech/template.tcl`, and pSD is drawn as a mask-hint property of the layout.

| Strip | Columns | Diffusions from the left |
|---|---|---|
| NMOS, first | 1 to 3 | B_N, VSS, X, VSS |
| NMOS, second | 5 to 7 | A_BUF, VSS, A_N, VSS |
| NMOS, third | 9 and 10 | X_N, A_N_X_N, VSS |
| PMOS, first | 1 to 5 | B_N, VDD, A_BUF, X, A_BUF, VDD |
| PMOS, second | 7 to 10 | A_N, VDD, X_N, VDD, A_N_X_N |

The PMOS row needs two strips. A_N, A_N_X_N and B_N each have one PMOS drain, so in the PMOS row they are ends of a strip, and four such ends need two strips. The two strips of nine PMOS gates need 5.40 um of diffusion with their contacts and the space between them, more than the 4.98 um that eleven sites leave inside the 0.15 um margins at the sides, so the cell takes twelve. Poly bars join the fourth column to the third and the sixth and eighth to the seventh.

Two vertical Metal2 links, 0.20 um wide, cross the wiring where Metal1 cannot. Both cross the A_N wire, which runs on a gate track from the second column to the fifth.

| Net | x (um) | y (um) | Joins | In the LEF |
|---|---|---|---|---|
| X | 1.76 to 1.96 | 0.905 to 3.295 | the X pin on the NMOS row to the X drain of the pass PMOS | pin X |
| A_BUF | 2.27 to 2.47 | 0.485 to 2.475 | the A_N inverter's NMOS drain to the A_BUF drains of the PMOS row | obstruction |

Each signal pin keeps a stretch of at least 0.645 um where a Via1 centre lies 0.41 um or more from both links, longer than the 0.42 um Metal2 track pitch, so a vertical track can land on it at any offset. Whether the router reaches the pins from the tracks is shown only once the central block is routed.

Magic prints "Mask-hint property number of values is not divisible by four" twice when it reads this layout.

### How the layout was made

`cells/newt_and2_1/draw_layout.tcl` writes the layout. It states the strips, gates, contacts, wires and pins by their coordinates on the drawing primitives of `tech/draw.tcl`, which the generator of newt_dfrbp_1 uses too, and it runs in well under a second. The placement of the columns was chosen by a search over orders of the devices in scratch scripts that are not in the repository. `make views` writes `newt_and2_1.mag` again, and signoff's `rebuilt` check compares it with the committed file.

## Pins

Every signal pin is one Metal1 rectangle, 0.21 um high, which holds a Via1 with its enclosure.

| Pin | Direction | x (um) | y (um) | Length along x (um) |
|---|---|---|---|---|
| A | input | 4.140 to 5.140 | 1.335 to 1.545 | 1.000 |
| B | input | 0.620 to 4.860 | 2.640 to 2.850 | 4.240 |
| X | output | 0.590 to 1.965 | 0.945 to 1.155 | 1.375 |
| X_N | output | 3.700 to 4.560 | 0.945 to 1.155 | 0.860 |
| VDD | power | rail | 3.560 to 4.000 | |
| VSS | ground | rail | -0.220 to 0.220 | |

## Timing and power against the kit

Our figures come from the Liberty that `char/characterise.tcl` writes from the extracted netlist, and the kit's from its own Liberty of the same corner, both at input slew 0.3294 ns and 0.0648 pF. `study/kit_compare.tcl` reads them into the report "Our cells beside the kit's" in `reports/`, which gives the slews as well. Delays are in ps.

| Arc | Edge | tt | Kit at tt | ss | Kit at ss |
|---|---|---|---|---|---|
| A to X | rise | 309.1 | 338.0 | 469.0 | 505.8 |
| A to X | fall | 265.9 | 295.7 | 390.1 | 450.8 |
| B to X | rise | 317.6 | 342.0 | 474.7 | 515.0 |
| B to X | fall | 288.4 | 309.9 | 439.0 | 468.0 |
| A to X_N | rise | 285.7 | 365.4 | 381.8 | 491.6 |
| A to X_N | fall | 415.4 | 455.5 | 615.0 | 650.1 |
| B to X_N | rise | 334.1 | 369.8 | 449.7 | 497.5 |
| B to X_N | fall | 413.1 | 438.2 | 602.0 | 643.7 |

Every arc is ahead of the kit's cell at both corners. The closest is B to X_N falling at tt, at 0.94 of sg13g2_nand2_1, and A to X_N falling at ss, at 0.95. The kit's X is set beside sg13g2_and2_1 and X_N beside sg13g2_nand2_1.

Over every point of the 5 by 5 tables the cell is not ahead everywhere. The report gives, for each arc and edge, the share of points where ours is no slower and the least and greatest ratio. At tt B to X falling and B to X_N rising are ahead at all 25 points, and A to X_N falling at only 14. The greatest ratio is 1.60, on A to X_N falling at an input slew of 2.5074 ns and 0.001 pF, and at ss 1.50 on the same arc and point. The energy of A is 1.75 to 2.33 times the kit's over every point at tt, and that of B 1.07 to 1.34 times.

The cell pays for this in area, input load and energy, where it does not meet our aim of beating the kit's two cells together.

| Figure at tt | newt_and2_1 | sg13g2_and2_1 and sg13g2_nand2_1 |
|---|---|---|
| Area (um2) | 21.77 | 16.33 |
| Capacitance of A (fF) | 8.79 | 5.43 |
| Capacitance of B (fF) | 7.02 | 5.51 |
| Energy of a rising and a falling A that move the outputs (fJ) | 34.86 | 16.97 |
| Energy of a rising and a falling B that move the outputs (fJ) | 22.93 | 20.02 |

A drives its own inverter, with two NMOS fingers, the inverter of A_N_X_N and the pull-up XP5 of X_N, which is where both the load and the energy go. The energy of an input edge that moves no output, A with B low or B with A low, is in the Liberty as well, on the input pin, and the kit's Liberty has no such table to set beside it. `signoff/pending` keeps the row `goal:newt_and2_1:area_energy` for the area, capacitance and energy.

Each output's delay keeps to its own table whatever the other output carries. `tests/loads.test` loads one output with 0.001 pF and the other with 0.3 pF, each way round, at an input slew of 0.3294 ns, and every delay of the cell lies within 5 % or 2 ps of the table at tt and ss.

## Figures

In the clean-clone CI run of commit 401895f, `signoff run signoff/newt.toml` passed drc, abutment, lvs, pex, lef, original, rebuilt, logic, liberty and arcs for newt_and2_1 at tt and ss. It gave an area of 21.77 um2, 5.44 um2 more than sg13g2_and2_1 and sg13g2_nand2_1 together (9.07 + 7.26 um2), and `cells/summary.tcl` gave 6.18 fF of wiring capacitance in the extracted netlist. Routed waits for the central block, as `signoff/pending` lists.
