# newt_mux2_1

newt_mux2_1 gives X = S ? A1 : A0 from one cell of drive strength 1. X comes from a DVL network that `synth/` builds from the truth table `00110101` over the inputs S, A0 and A1. Every minterm is covered by a pass cube, so the network is two transmission pairs into X, one passing A0 while S is low and one passing A1 while S is high. Both halves of each pair stay, and X swings from rail to rail in every state.

## Circuit

A0 and A1 are pass variables, so the cell buffers each of them twice and the pairs pass the buffered copies. S only reaches gates, so it needs one inverter for its complement. All fourteen devices are `sg13_lv_nmos` or `sg13_lv_pmos` with L = 0.13 um. A device wider than the row holds, 0.74 um for NMOS and 1.12 um for PMOS, is drawn as equal fingers.

| Stage | NMOS (drain, gate, source) | NMOS width (um) | PMOS (drain, gate, source) | PMOS width (um) |
|---|---|---|---|---|
| A0 inverter | A0_N, A0, VSS | 0.74 | A0_N, A0, VDD | 1.12 |
| A0_N inverter | A0_BUF, A0_N, VSS | 0.74 | A0_BUF, A0_N, VDD | 1.68 in 2 fingers |
| A1 inverter | A1_N, A1, VSS | 0.74 | A1_N, A1, VDD | 1.12 |
| A1_N inverter | A1_BUF, A1_N, VSS | 0.74 | A1_BUF, A1_N, VDD | 1.68 in 2 fingers |
| S inverter | S_N, S, VSS | 0.74 | S_N, S, VDD | 1.12 |
| Transmission pairs | X, S_N, A0_BUF and X, S, A1_BUF | 1.48 in 2 fingers each | X, S, A0_BUF and X, S_N, A1_BUF | 1.12 each |

`cell.tcl` gives 0.74 um and 1.12 um for the cell and overrides them per stage, where a stage is named by the net it drives. The transmission pairs are one stage, X.

The widths come from a sizing study on schematics, "Sizing newt_mux2_1", which `study/mux2_sizing.tcl` writes into `reports/`. Its aim is that no arc of X is slower than sg13g2_mux2_1 at the middle point of the tables at tt, an input slew of 0.3294 ns and a load of 0.0648 pF, with our schematic set beside the kit's. Each arc is the slower of its side states: A0 with A1 low and high, A1 with A0 low and high, and S with A0 and A1 unequal both ways. X moves through a buffer inverter and a transmission pair in series, where the kit's cell drives X from one inverter, so the single-finger cell is 17 to 18 % behind the kit on A0 and A1 to X rising. Doubling both buffer inverters brings every arc level with the kit, with A1 to X rising at 1.00. The sizing described instead doubles the pass NMOS, so that X falls through two NMOS fingers beside the pass PMOS, and splits each buffer PMOS into two fingers of 0.84 um, which lifts the buffer's pull-up without loading A0_N and A1_N as much as 2.24 um would. Its worst arc is A0 to X falling, at 0.96 of the kit.

| Sizing tried | Area (um2) | Worst arc against the kit's schematic |
|---|---|---|
| 1. every device single | 18.14, estimated | A1 to X rise, 1.18 |
| 2. both buffer inverters doubled | 23.59, estimated | A1 to X rise, 1.00 |
| 3. pass NMOS doubled, buffer PMOS in two fingers of 0.84 um, described | 23.59, estimated | A0 to X fall, 0.96 |

These are the figures of the study's run at commit 5759334.

The estimate counts contacted poly columns of 0.51 um, the gate, one contact and 0.11 um on either side of it, and one more such pitch for the ends of the row. A row is one diffusion strip only where its fingers form a single path from drain to source, and each further strip costs one column. The inverters of A0, A1 and S each end a path at their output, so even the single-finger rows need two strips: seven fingers and one break make eight columns, which fit the kit's ten sites. A second finger on a buffer or on a pass device makes its node end a path as well, so either doubled sizing needs three strips a row: nine fingers and two breaks make eleven columns, 6.12 um, which is thirteen sites. The estimate assumes that the gates of the two rows can be lined up. For the sizing described they can, without splitting a poly column, in this order of eleven columns:

| Column | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Gate | A0 | A0_N | A0_N | A1 | S | A1_N | A1_N | S | S_N | S_N | S |
| NMOS | XN0 | XN1 | | XN2 | XN4 | | XN3 | XN6 | XN5 | XN5 | XN6 |
| PMOS | XP0 | XP1 | XP1 | XP2 | | XP3 | XP3 | XP4 | | XP6 | XP5 |

Each row breaks its diffusion where the other row has a column of its own, at columns 3 and 6 for the NMOS and 5 and 9 for the PMOS, so the breaks cost no further column. Meeting every arc therefore costs three sites over the kit's cell, 23.59 um2 against 18.144 um2, or 5.44 um2 (30 %) more.

The drawn cell keeps that order and fits in the thirteen sites, as Layout describes.

## Layout

The cell is thirteen sites wide, 6.24 um by 3.78 um, or 23.59 um2 against 18.144 um2 for sg13g2_mux2_1. The eleven poly columns sit 0.51 um apart in the order of the column table above, from x = 0.57 um to 5.67 um, on three diffusion strips in each row. The rails, the continuous tap strips, NWell and pSD follow `tech/template.tcl`, pSD is drawn as a mask-hint property of the layout, and the outermost diffusions keep 0.165 um from the cell's sides.

| Row | Columns | Diffusions from the left |
|---|---|---|
| NMOS | 1, 2 | A0_N, VSS, A0_BUF |
| NMOS | 4, 5 | A1_N, VSS, S_N |
| NMOS | 7 to 11 | VSS, A1_BUF, X, A0_BUF, X, A1_BUF |
| PMOS | 1 to 4 | A0_N, VDD, A0_BUF, VDD, A1_N |
| PMOS | 6 to 8 | VDD, A1_BUF, VDD, S_N |
| PMOS | 10, 11 | A1_BUF, X, A0_BUF |

Columns 3 and 6 carry no NMOS and columns 5 and 9 no PMOS, so their poly ends in the gap between the rows. A poly bar on the lower gate track joins the two A0_N columns 2 and 3, and bars on the upper gate track join the A1_N columns 6 and 7 and the S_N columns 9 and 10. The four fingers of the buffer PMOS are 0.84 um wide. Under them the PMOS diffusion is cut back from below to y = 2.34 um and keeps its top at 3.18 um, where the VDD contacts sit. Beside the 1.12 um gates of the A0, A1 and S inverters the diffusion keeps its full width for 0.23 um before it steps, so no gate edge meets a step.

The wiring runs on seven Metal1 levels. From the bottom they are the VSS contacts and the Metal2 landings at y = 0.63 um, a track over the NMOS diffusions at 1.07 um, two gate tracks at 1.44 um and 1.83 um, two tracks over the PMOS diffusions at 2.21 um and 2.58 um, and the VDD contacts and Metal2 landings at 3.03 um. The S pin is centred 0.02 um above the lower gate track, and the upper gate track sits 0.39 um above the lower one, so that the S pin keeps its full 0.21 um height between the A0_BUF landing on the NMOS track and the wires on the upper gate track.

The inputs take the gate tracks. A0 has its pin and its poly contact on the upper gate track over columns 1 and 2, and A1 has them on the lower gate track over columns 3 and 4. S runs along the lower gate track from column 5 to column 11 with contacts on columns 5, 8 and 11, and that whole run is its pin. A0_N leaves its NMOS drain at the left edge on the NMOS track and climbs to the lower gate track, which takes it under the A0 pin to the contact of column 2.

The inverter outputs of A1 and S are each closed off by the NMOS track above their NMOS drains, so each leaves by a Metal2 link from the VSS contact level to the lower PMOS track. A1_N runs there to its PMOS drain and steps down onto the upper gate track to the contact of column 6. S_N does the same from its PMOS drain to the contact of column 9.

The pass pairs cross in the third strips. In the NMOS row the two A1_BUF sources lie at both ends with the A0_BUF drain between the S_N fingers, while in the PMOS row A1_BUF lies left of X and A0_BUF right of it. A0_BUF runs on the NMOS track from the first strip to its pass drain at x = 4.905 um, where a link lifts it over the S pin and the A1_BUF track to the VDD contact level, which takes it to its PMOS source at the right edge. A1_BUF runs on the upper PMOS track from its PMOS drain at x = 3.375 um to the right edge, and two links bring it down to its NMOS drain and to the outer NMOS pass source. X joins its two NMOS drains on the VSS contact level, which is its pin, and a link lifts it to its PMOS drain.

Eight vertical Metal2 links, 0.20 um wide and 1.80 um to 2.25 um long, take nets across the tracks where Metal1 cannot. The LEF lists the link of X as part of its pin and the other seven as Metal2 obstructions.

| x (um) | Net | From y (um) to y (um) | Joins | In the LEF |
|---|---|---|---|---|
| 0.315 | A0_N | 0.925 to 2.725 | the A0 inverter's NMOS drain to its PMOS drain, past the A0 pin | obstruction |
| 1.335 | A0_BUF | 0.485 to 2.725 | the A0_N inverter's NMOS drain to its PMOS drain | obstruction |
| 1.845 | A1_N | 0.485 to 2.355 | the A1 inverter's NMOS drain to the lower PMOS track | obstruction |
| 2.865 | S_N | 0.485 to 2.355 | the S inverter's NMOS drain to the lower PMOS track | obstruction |
| 3.885 | A1_BUF | 0.485 to 2.725 | the A1_N inverter's NMOS drain to the upper PMOS track | obstruction |
| 4.905 | A0_BUF | 0.925 to 3.175 | the NMOS track at the drain between the S_N pass fingers to the VDD contact level | obstruction |
| 5.415 | X | 0.485 to 2.355 | the X pin to the PMOS drain of X | pin X |
| 5.925 | A1_BUF | 0.485 to 2.725 | the outer NMOS pass source to the upper PMOS track | obstruction |

Five of the links cross input pins, one over A1 and four over S, and two more pass close to the ends of A0, so a router has little room on the inputs. A Via1 on a pin needs its centre 0.41 um or more from every link of another net, and such centres exist only from x = 0.725 um to 0.925 um on A0 and from 3.275 um to 3.475 um and 4.295 um to 4.495 um on S. On A1 there are none, because the A1_N link at x = 1.845 um runs through the middle of the pin. A router reaches X on its own link. Until the wiring around A1 changes, a router cannot land a Via1 on A1, and A0 and S take a Via1 only where a Metal2 track happens to fall inside those stretches, which are narrower than the 0.42 um track pitch.

Magic prints "Mask-hint property number of values is not divisible by four" twice when it reads this layout, as it does for newt_and2_1.

## Pins

Every signal pin is one Metal1 rectangle, 0.21 um high, which holds a Via1 with its enclosure.

| Pin | Direction | x (um) | y (um) | Length along x (um) |
|---|---|---|---|---|
| A0 | input | 0.440 to 1.210 | 1.705 to 1.915 | 0.770 |
| A1 | input | 1.460 to 2.230 | 1.335 to 1.545 | 0.770 |
| S | input | 2.480 to 5.800 | 1.355 to 1.565 | 3.320 |
| X | output | 4.265 to 5.560 | 0.525 to 0.735 | 1.295 |
| VDD | power | rail | 3.560 to 4.000 | |
| VSS | ground | rail | -0.220 to 0.220 | |

## Timing and power against the kit

Our figures come from the Liberty that `char/characterise.tcl` writes from the extracted netlist, and the kit's from its own Liberty of the same corner, both at input slew 0.3294 ns and 0.0648 pF. `study/kit_compare.tcl` reads them into the report "Our cells beside the kit's" in `reports/`, which gives the slews as well. A0 to X exists only with S low and A1 to X only with S high, each in both states of the other data input, and S to X exists only with A0 and A1 unequal, rising with A1 high and falling with A0 high. Each column gives the slowest of those states on each output edge, for our cell and the kit's alike. Delays are in ps.

| Arc | Edge | tt | Kit at tt | ss | Kit at ss |
|---|---|---|---|---|---|
| A0 to X | rise | 334.8 | 359.1 | 512.3 | 534.2 |
| A0 to X | fall | 347.0 | 369.7 | 540.1 | 551.8 |
| A1 to X | rise | 341.1 | 358.8 | 520.0 | 534.7 |
| A1 to X | fall | 347.1 | 370.0 | 538.0 | 552.5 |
| S to X | rise | 343.9 | 383.8 | 485.0 | 583.7 |
| S to X | fall | 310.7 | 384.4 | 471.9 | 593.3 |

Every arc is ahead of sg13g2_mux2_1 at both corners. The closest is A1 to X rising at tt, at 0.95, and A0 to X falling at ss, at 0.98. X leaves the transmission pair with a slower edge than the kit's output inverter gives, 411 ps against 273 ps from 20 to 80 % on A0 to X rising at tt, so the next stage sees a slower input than behind the kit's cell.

| Figure | newt_mux2_1 at tt | Kit at tt | newt_mux2_1 at ss | Kit at ss |
|---|---|---|---|---|
| Area (um2) | 23.59 | 18.14 | 23.59 | 18.14 |
| Capacitance of A0 (fF) | 3.32 | 2.78 | 3.20 | 2.59 |
| Capacitance of A1 (fF) | 3.26 | 2.88 | 3.14 | 2.70 |
| Capacitance of S (fF) | 7.21 | 5.05 | 6.99 | 4.64 |
| Energy of a rising and a falling A0 (fJ) | 25.65 | 17.96 | 20.07 | 13.25 |
| Energy of a rising and a falling A1 (fJ) | 24.62 | 17.98 | 19.24 | 13.29 |
| Energy of a rising and a falling S (fJ) | 22.32 | 19.22 | 16.42 | 15.71 |

The energy is that of the costliest side state of each input. The cell pays for its speed in area, input load and energy, where it does not meet our aim of beating the kit's cell. S gates both transmission pairs and its own inverter, 4.46 um of gate against the kit's 3.13 um, and each data input drives its inverter, 1.86 um of gate against 1.74 um, whose output carries a two-finger buffer PMOS. `signoff/pending` keeps the row `goal:newt_mux2_1:area_energy`, and the row `review:newt_mux2_1:pin_access` for the pin access that Layout describes.

## Figures

In a clean-clone CI run of commit bc0fd37, `signoff run signoff/newt.toml` passed drc, abutment, lvs, pex, lef, original, rebuilt, logic, liberty and arcs for newt_mux2_1 at tt and ss. It gave an area of 23.59 um2, 5.44 um2 more than sg13g2_mux2_1, and `cells/summary.tcl` gave 8.01 fF of wiring capacitance in the extracted netlist. In the same run `tests/char_check.test` measured S to X with A0 low and A1 high on both edges with a hand-written deck, within 2 % of the Liberty, and signoff caught the fault `mux_select_swap`, a patch under `tests/faults/` that swaps the S and A0 labels in the layout and the schematic together. In the patched copy netgen still matched the layout to the schematic, by its log, and logic failed on newt_mux2_1 at tt, where X differed from the Liberty's function in 7 of 28 steps. Lock reads N/A in a clone outside the project's folder and passes in it. Routed waits for the central block, as `signoff/pending` lists.
