# newt_dfrbp_1

newt_dfrbp_1 is a D flip-flop of drive strength 1 with an asynchronous active-low reset. Q takes D on the rising edge of CLK, Q_N is its inverse, and RESET_B low clears Q to 0 at once, whatever CLK does, at the tt and ss corners. It replaces the kit's sg13g2_dfrbp_1, which keeps one copy of each bit. Both of its latches are DICE latches of four interlocked storage nodes, so that a strike on one node is restored by the other three.

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, rising edge |
| D | input | data |
| RESET_B | input | clear, active low |
| Q | output | stored bit |
| Q_N | output | inverse of the stored bit |
| VDD, VSS | power, ground | rails |

## Circuit

The cell is described gate by gate in `cells/newt_dfrbp_1/cell.tcl`, and `cells/make_schematic.tcl` writes its 74 devices, 35 `sg13_lv_nmos` and 39 `sg13_lv_pmos`, all with L = 0.13 um and one finger each.

| Stage | Nets | NMOS width (um) | PMOS width (um) |
|---|---|---|---|
| Clock inverters | CLK to CLK_N, CLK_N to CLK_B | 0.74 | 1.12 |
| Data NAND | D and RESET_B to DB, series node DB_s | 0.6 | 0.6 |
| Data inverter | DB to D_P | 0.5 | 0.74 |
| Master latch | m1 to m4 | 0.3 | 0.3 |
| Master write | clocked inverters DB to m1 and m3, D_P to m2 and m4 | 0.5 | 0.74 |
| Master reset | pull-ups on m2 and m4, gated by RESET_B | | 0.6 |
| Slave latch | s1 to s4 | 0.3 | 0.3 |
| Slave write | clocked C-elements, m2 and m4 to s1, m3 and m1 to s2, m4 and m2 to s3, m1 and m3 to s4 | 0.6 | 0.84 |
| Slave reset | pull-ups on s2 and s4, gated by RESET_B | | 0.6 |
| Output inverters | s2 to Q, s1 to Q_N | 0.74 | 1.12 |

In each latch node i is pulled up by a PMOS gated by node i-1 and pulled down by an NMOS gated by node i+1, counting round the four. The nodes of one latch alternate, so m1 and m3 hold one level and m2 and m4 the other. A disturbed node turns on one wrong device in each of its two neighbours, and each neighbour is still held by its other device, so the three undisturbed nodes pull the disturbed one back.

Each master node has its own clocked inverter. Its clock devices sit next to the node and its data devices at the rails. The master's clocked inverters are on while CLK is low, with the NMOS clock device gated by CLK_N and the PMOS one by CLK_B. A clocked inverter drives a node without joining it to anything else, where a pass pair would join m1 and m3 through DB, and m2 and m4 through D_P, while the master is open, so that a strike on one node would reach the other node of its level. This differs from "newt-tally architecture", section Cell conventions, which writes each latch through clocked pass pairs.

Each slave node has a clocked C-element, on while CLK is high. Its clock devices sit next to the node, and below them two data devices in series to each rail, gated by the two master nodes that hold the level the node inverts. It drives the node only while both master nodes agree, and otherwise leaves the node to its keepers. The first design wrote each slave node from one master node, and the strike bench found it losing its bit. A strike on a master node at 0 while CLK is high turns on the NMOS keeper of the node before it and pulls that node low too, so that two adjacent master nodes are wrong for a few hundred ps. The open slave copied both, and when CLK fell within that time it closed on two wrong adjacent nodes and flipped (see Single-node strikes). With two inputs to each writer, one wrong master node only turns writers off, and two adjacent ones are of different levels, so no slave writer sees both of its inputs wrong.

## Operation

While CLK is low the master follows D. DB is the NAND of D and RESET_B, so with RESET_B high m1 and m3 take D and m2 and m4 take its inverse. The slave's clocked inverters are off and its latch holds. When CLK rises, the master's writers turn off and the master holds the value that D had, and the slave's writers copy the master, s1 from m2 and m4 and so on, so that s1 and s3 take the stored bit. Q is the inverse of s2 and Q_N the inverse of s1.

While RESET_B is low, the pull-ups hold m2, m4, s2 and s4 high, which is the state of a stored 0 in both latches, and DB is high, so the master's writers also write 0 while CLK is low. Two nodes of one level are enough to set a DICE latch. Q therefore falls and stays low with CLK either low or high, and the flip-flop holds 0 when RESET_B rises. At the fs corner with device mismatch the reset pull-ups can lose to the keepers of the latch that is closed, which then stays between the rails, so RESET_B low fails to clear Q there.

## Layout

The cell is 72 sites wide, 34.56 um by 3.78 um, or 130.64 um2 against 52.62 um2 for sg13g2_dfrbp_1. That is 2.48 times the kit's cell, over the goal of 2.0 times, and it stands in `signoff/pending`. The rails, the continuous tap strips, NWell and pSD follow `tech/template.tcl` as in the other cells.

From the left the cell holds the two clock inverters with the CLK pin, the NAND and the D_P inverter with the D and RESET_B pins, the master latch in the column order m1 m3 m2 m4, the slave latch in the order s2 s4 s3 s1, and the two output inverters with the Q and Q_N pins. Each storage node has one column of its own. From the left a column holds its writer's data gate, the clock gate next to the node, the node's NMOS and PMOS contacts joined by a vertical Metal1 strap, and the keeper. A slave column stacks a second data gate left of the first, in series with it in both rows, so that the column's writer is a C-element of two master nodes. The second gate has its own pad, left of the gate. The columns of m2, m4, s2 and s4 add the reset PMOS on the right with a second contact of the node. The clock and keeper gates of a column are split between the NMOS and PMOS rows, because the two rows take different nets there.

The order m1 m3 m2 m4 keeps the ring and data wires to five tracks at any cut of the master half. In the slave half every master node gates two columns, and the order s2 s4 s3 s1 does the same for the ring and the master nodes. With the slave columns in the order s1 s2 s3 s4 the C-elements did not route, and the router also needs one more grid column between two slave columns.

| Hardening rule | Limit | Designed to |
|---|---|---|
| Least distance between the source and drain diffusions of two storage nodes of one latch | 2.0 um | 2.080 um, m1 to m3 and m2 to m3 |
| Greatest distance from a point of a MOS channel to a tap of its well | 2.0 um | 1.450 um, a clock inverter's PMOS to the ntap strip |

Both figures are measured by `hard/` on Magic's extraction of the cell, and the specification rows `node_spacing` and `tap_distance` judge them inside `signoff run` (see the note "Hardening proofs"). The columns of the master are held apart by filler. The slave columns are wider and have the extra grid column between them, so their nodes stand 2.72 um apart or more, s2 to s4 and s3 to s4 being the closest. Columns of the two latches interleaved, as "newt-tally architecture", section Cell conventions, plans, did not route with the first design's slave in the two widths tried, 29.28 um and 29.76 um. The goal of 27.84 um would need narrower columns or another way to feed the clocks.

Up to eight nets pass over the Metal1 strap of a storage column, and only Metal2 and Metal3 can cross it. Every routed net uses Metal2, in 1023 rectangles with 67 Via1 cuts. CLK_N and CLK_B alone may also use Metal3, with 21 Via2 cuts, so that both clocks reach all eight columns. In the LEF the Metal3 is 48 obstruction rectangles of 7.68 um2 in all, between x = 4.56 um and 31.00 um, so the block router loses those Metal3 tracks over the cell. Magic writes a pin's whole net into its LEF port, so the RESET_B pin also lists the reset gate pads and its Metal2 spine. The spine leaves the pin along y = 0.745 um to 0.945 um and reaches the four reset pads along y = 0.29 um to 0.49 um, from x = 6.61 um to 24.85 um.

| Net | Wiring capacitance (fF) |
|---|---|
| CLK_N | 14.01 |
| CLK_B | 12.09 |
| m2 | 11.81 |
| m4 | 11.79 |
| RESET_B | 7.99 |
| m1 | 7.68 |
| m3 | 7.60 |
| s1 to s4 | 3.98 to 7.01 |

These are the capacitances from each net to every other net, the rails included, in `build/extracted/newt_dfrbp_1.spice` from `signoff extract`, summed by a scratch script. The clock nets and the master nodes, each of which now gates two slave columns, carry the most.

## Pins

| Pin | Direction | Metal1 x (um) | Metal1 y (um) | Length along x (um) |
|---|---|---|---|---|
| CLK | input | 0.250 to 0.960 | 1.535 to 1.745 | 0.710 |
| D | input | 3.010 to 3.720 | 1.720 to 1.930 | 0.710 |
| RESET_B | input | 2.550 to 3.260 | 1.310 to 1.520 | 0.710 |
| Q | output | 32.165 to 32.875 | 0.900 to 1.110 | 0.710 |
| Q_N | output | 33.225 to 33.935 | 0.900 to 1.110 | 0.710 |
| VDD | power | rail | 3.560 to 4.000 | |
| VSS | ground | rail | -0.220 to 0.220 | |

No Metal2 or Metal3 lies over a pin or within 0.3 um of one. The nearest Metal2 is RESET_B's own, 0.32 um below its pin, and the nearest Metal3 is 0.85 um from D.

### How the layout was made

`cells/newt_dfrbp_1/draw_layout.tcl` writes the layout. It places every device from a few named dimensions, the row template's edges, the contacted and series gate pitches and the widths of the table in Circuit, and wires the nets with its own router on a grid of Metal1, Metal2 and Metal3 points. `newt_dfrbp_1.mag` is its output, committed beside it as a view. `make views-build` runs the script again into `build/layout/`, and signoff's `rebuilt` check finds the two equal, so a change is made in the script and never in Magic. The script writes a fixed timestamp, 0, so that its output is the same on every run, and it records itself in the layout's `generator` property, because a Magic file must begin with the word `magic` and cannot name its generator on its first line.

A run of the script takes about 140 s, against about 20 s for the first design, and almost all of it is routing. The router retries its negotiation with other cost growths until every net is routed.

## Timing and power against the kit

Our figures come from the Liberty that `char/characterise.tcl` writes from the extracted netlist, and the kit's from its own Liberty of the same corner. Delays are read at an input slew of 0.3294 ns and 0.0648 pF, and constraints at 0.51636 ns on both pins, points that both tables hold. `study/kit_compare.tcl` reads them into the report "Our cells beside the kit's" in `reports/`, which also gives the slews, the tables over every point and the ss figures in full. The figures below are those of the committed report. Delays and constraints are in ps.

| Arc | Edge | tt | Kit at tt | Ratio | ss | Kit at ss | Ratio |
|---|---|---|---|---|---|---|---|
| CLK to Q | rise | 712.2 | 465.2 | 1.53 | 1065.8 | 696.7 | 1.53 |
| CLK to Q | fall | 726.7 | 415.4 | 1.75 | 1098.7 | 638.3 | 1.72 |
| CLK to Q_N | rise | 717.7 | 435.2 | 1.65 | 1077.2 | 654.9 | 1.64 |
| CLK to Q_N | fall | 727.2 | 441.1 | 1.65 | 1098.7 | 667.0 | 1.65 |
| RESET_B to Q | fall | 1129.0 | 521.8 | 2.16 | 1570.8 | 780.1 | 2.01 |
| RESET_B to Q_N | rise | 1204.1 | 539.6 | 2.23 | 1684.7 | 793.5 | 2.12 |

| Constraint | Edge | tt | Kit at tt | ss | Kit at ss |
|---|---|---|---|---|---|
| setup of D | rise | 303.1 | 185.9 | 475.0 | 285.2 |
| setup of D | fall | 323.4 | 170.6 | 485.9 | 236.8 |
| hold of D | rise | -251.6 | -137.5 | -362.5 | -191.0 |
| hold of D | fall | -264.8 | -94.2 | -357.8 | -101.9 |
| recovery of RESET_B | rise | 295.3 | 191.0 | 468.8 | 292.8 |
| removal of RESET_B | rise | -271.9 | -178.3 | -420.3 | -267.4 |
| CLK high | | 489.1 | 852.1 | 650.0 | 852.1 |
| CLK low | | 478.1 | 852.1 | 650.0 | 852.1 |
| RESET_B low | | 1310.9 | 852.1 | 1592.2 | 852.1 |

| Figure | tt | Kit at tt | ss | Kit at ss |
|---|---|---|---|---|
| Area (um2) | 130.64 | 52.62 | 130.64 | 52.62 |
| Capacitance of CLK (fF) | 3.29 | 2.80 | 3.17 | 2.61 |
| Capacitance of D (fF) | 2.51 | 1.55 | 2.43 | 1.46 |
| Capacitance of RESET_B (fF) | 12.51 | 5.13 | 12.31 | 4.78 |
| Energy of a clock that captures a new value (fJ) | 129.19 | 164.71 | 102.57 | 131.71 |
| Energy of a clock that holds the value (fJ) | 65.96 | 21.44 | 53.04 | 16.68 |

The issue set two bars, and the cell misses both. It is 2.48 times the kit's area against at most 2.0, and CLK to Q is 1.53 to 1.75 times the kit's at tt and 1.53 to 1.72 at ss against at most 1.3. Both stand in `signoff/pending`. The C-element writers made the clock and reset arcs slower than those of the first design, which took 604 ps from CLK to Q rising and 967 ps from RESET_B to Q at tt. Each slave writer is now a stack of three devices in each row, at the widths of the two-high clocked inverter it replaced. This is the price of the hardening fix described in Circuit.

Over every point of the tables at tt the clock arcs are 1.20 to 2.89 times the kit's, furthest behind with the lightest load, where the cell's own wiring counts most. The reset arcs are the furthest behind, at 2.16 and 2.23 times at the middle point. Over every point RESET_B to Q reaches 3.33 times with the slowest RESET_B edge, because the reset PMOS turns on only as RESET_B nears the low rail, and RESET_B to Q_N reaches 4.07 times with the fastest edge and the lightest load. In both the reset then flips each latch through its 0.3 um keepers. Each clock net also carries 12 to 14 fF of wiring and each master node 7.6 to 11.8 fF (see Layout). Wider slave writers and clock inverters, narrower columns with shorter wires, or an inverted reset net with NMOS pull-downs on the other two nodes of each latch would each shorten these arcs, at some area.

Hold is longer than the kit's in the sense that helps, more negative at every point but two for D rising at tt and one at ss, and removal at six of the nine points. Where they fall short of the kit's at tt, hold is at most 39.2 ps and removal 54.8 ps less negative. The clock's pulse widths are 0.56 and 0.57 times the kit's single figure at tt and 0.76 times at ss, while RESET_B must stay low 1.54 times as long at tt. Setup of D falling is longer than the kit's at every point, and setup of D rising and recovery at all but two and three of the nine, by up to 207.3 ps at tt and 304.4 ps at ss. A capturing clock edge costs less than the kit's at 20 of the 25 points, and 0.78 times at the middle point, but a clock that only holds the value costs 3.08 times the kit's at tt and 3.18 at ss, because both clock nets and all sixteen clock gates swing on every edge. RESET_B loads 12.51 fF, 2.4 times the kit's, most of it the wiring that takes it to the four reset PMOS.

## Characterisation

The cell's Liberty groups, runs and the two pass criteria of its constraints are described in the note "Characterisation". In the clean-clone CI run of commit a479bf4 on 8 cores, the cell took 15 fixed decks a corner, 540.8 core-seconds at tt and 525.3 at ss, and its constraint searches took 721 decks over both corners in 49 rounds, 3030.2 core-seconds and 535.5 s of wall time. The searches gave 1,970 verdicts, 134 of them on a passing end run from the reset start, and `build/char/CORNER/newt_dfrbp_1/constraints/searches.txt` keeps each one.

| Check | What it shows for this cell |
|---|---|
| `tests/flop.test` | both pass criteria on made-up waveforms, the searches on a made-up threshold, the width that closes them and the check of their passing end from the second start, the input edges and both starts of each constraint kind, the storage levels of each leakage state and a made-up clock edge worked by hand |
| `tests/char_check.test` | a hand-written deck, `tests/cases/dff_setup_deck.sp`, finds the setup of D rising at tt with D's slew 2.5074 ns and CLK's 0.0186 ns by its own bisection, and agrees with the Liberty's 721.9 ps within the test's 10 ps in the CI run of a479bf4, and a second, `tests/cases/dff_setup_fall_deck.sp`, holds RESET_B high from the operating point on and judges the setup of D falling at the Liberty's value, with D's slew 0.0186 ns and CLK's 2.5074 ns, at tt and ss |
| `tests/dice.test` | RESET_B settles all eight storage nodes of the extracted cell, and Q and Q_N, to a stored 0 from either stored value and either clock level, at tt and at ss, and the slave keeps it after the release |
| `tests/cell.test` | the gate-level description, its 74 devices and its checks |
| signoff `logic`, `liberty`, `arcs` | 8 logic, 11 Liberty and 64 arc items of this cell over both corners, every constraint among them worked at its table value and disturbed 30 % short of it |

## Single-node strikes

The spec row `dice_upsets` allows no flip under a single strike of 100 fC on a storage node. The bench strikes the storage nodes only. A strike on CLK_N while CLK is low opens the slave and can flip the bit. The row's bench, described in the note "Hardening proofs", strikes each of the eight storage nodes of the extracted cell upward and downward, in every state of both clock phases, in the middle of the phase, at the closing edge less the setup time and the node's recovery time, and at the closing edge less the setup time alone. signoff runs it at tt and ss.

| Strike time | Strikes a corner | Flips at tt | Flips at ss |
|---|---|---|---|
| Middle of the phase | 96 | 0 | 0 |
| Edge less setup and recovery | 96 | 0 | 0 |
| Edge less setup | 96 | 0 | 0 |

In the `signoff run` of the clean-clone CI run of commit a479bf4, the struck nodes peak at most 0.98 V above VDD at tt and 0.87 V at ss, and at most 0.96 V below VSS, inside the 2 V limit that marks a node without its junctions. The slowest return to within 10 % of VDD after a mid-phase strike is 837 ps at tt and 1,175 ps at ss, m4 struck downward with CLK high. At the plan's edge time no struck node is further than 0.13 V from its level at tt, or 0.26 V at ss, when the setup window opens. A strike at the edge less the setup time is still flowing when the phase ends, and each such strike left the cell with the right bit after the next edge.

The first design wrote each slave node through a clocked inverter from one master node, and failed this bench. On its extracted netlist the bench found four strikes at each corner after which Q was wrong for a whole phase, each a master node at 0 struck upward while CLK was high, at the edge less the setup time before CLK fell. In that deck at ss, run again with a 5 ps step, m1 was struck 428 ps before CLK fell and peaked at 1.94 V, m4 dropped from 1.08 V to 0.10 V, and when CLK started to fall s3 stood at 1.05 V and s4 at -0.02 V, both wrong. The slave closed on them, and Q stayed at 1.08 V, where 0 was written, until the next rising edge. Wider master PMOS keepers did not cure it. With the four widened from 0.3 um to 0.4, 0.45, 0.5 and 0.6 um in that netlist, scratch runs at tt still found three to five such flips, the upward strikes giving way to downward ones as the PMOS grew. The C-element writers of Circuit were then simulated on the schematic, where the bench found no flip at tt or ss, and drawn.

The bench's first reading of the end of the phase also counted, for strikes at the edge less the setup time, nodes and outputs that the pulse was still pushing when the phase ended. On the first design those were 43 strikes at tt and 38 at ss with the right bit after the edge. Such a reading is of the pulse and not of the stored bit, so those strikes are now read after the next edge only, where all eight nodes as well as Q and Q_N count.
