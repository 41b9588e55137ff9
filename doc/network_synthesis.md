# Network synthesis

`synth/` turns a truth table of two or three inputs into a transistor network in one of four styles. Every combinational cell takes its schematic from it, through its cell description and `cells/make_schematic.tcl`. The method is the Karnaugh-map synthesis of "A general method in synthesis of pass-transistor circuits", Section 3.

## Networks

A network is a list of branches between the output node and a source. The source is VSS, VDD or one input literal (A, A_N, B, and so on). A branch is a series of stages, and a stage holds one device per gate literal, in parallel. Most branches have one device per stage. Parallel stages appear where the split cover shares a device and in static CMOS.

Every network is built by `newt::synth::network`, which checks each input vector before the network is returned. It refuses a network that leaves the output floating, drives opposite values onto it, drives a level that the table does not give, or drives a level only through the device that passes it weakly. A DPL network must also conduct through an NMOS and a PMOS branch on every vector. A CPL network drives the complement of the table onto its pass node, and weak levels there are allowed.

| Style | Call | Structure |
|---|---|---|
| DVL | `build TABLE -style dvl -cover largest\|split` | NMOS stacks to VSS for 0-cubes, PMOS stacks to VDD for 1-cubes, and NMOS and PMOS pass stacks for cubes on which the function equals a literal |
| DPL | `build TABLE -style dpl` | an NMOS pass cover and a PMOS pass cover of every vector, all sources input literals |
| Static CMOS | `build TABLE -style cmos` | NMOS stacks for the smallest sum of products of the complement, with the dual series-parallel PMOS pull-up, or the mirror image where it is smaller |
| CPL | `build TABLE -style cpl` | an NMOS pass network for the complement, followed by an output inverter |

## DVL covers

Both covers follow the three rules of Section 3.3 of the paper. Cubes may overlap only where they drive the same value, because a cube becomes a candidate only where the function is constant on it or equals one literal on it. A pass pair keeps one half only where a constant branch also drives, on every vector of the cube, the level that the remaining half passes weakly.

The `largest` cover uses only the largest cube of each kind and searches them exhaustively for the fewest transistors, then the fewest source terminations on input signals. Remaining ties go to the lowest branch list read as text, so the result does not depend on search order.

The `split` cover decomposes the map on one variable. A half on which the function is constant becomes one device to its rail, a half that equals a literal becomes a pass pair gated by the variable, and any other half is the `largest` cover of its two-input function with the variable's device added at the output end of each branch. One-stage branches of one type and source in a half share that device, and a branch that both halves hold needs no qualifying device. The variable with the cheapest result wins.

## DPL and CPL

DPL chooses its NMOS and its PMOS cover among the cheapest covers of pass cubes, each sourced from an input literal that equals the function on the cube. Of those pairs, the one with the most even input load wins. The load measure is the spread of gate terminals over the literals plus the spread of source terminals, after Section 3.1.1 of the paper. The DPL XOR2 comes out with one gate and one source on each of A, A_N, B and B_N. CPL takes the cheapest single NMOS cover of the complement.

A cell with DPL outputs weighs every pair of cheapest covers of each output together, up to 4,096 combinations, and keeps the one whose pass gates spread most evenly over its input pins. NMOS and PMOS gates are counted apart, and each pin's own inverter counts as one of each, since a pin's load is what its driver sees. Ties keep the most even literal load. The two networks of newt_xor2_1 come out so that A and B each drive one NMOS and one PMOS pass gate besides their inverter, where the lone DPL XOR2 and XNOR2 would give A two PMOS gates and B two NMOS gates.

## Cells

A cell description, `cells/CELL/cell.tcl`, gives the cell's ports and, for each output, the style, truth table and inputs of its network. An input that a network passes is buffered by two inverters, PIN to PIN_N to PIN_BUF, so that the pin drives gates only, and an input whose complement only gates a device gets the first inverter alone.

An output's load reaches every net that its network passes from. Two network options keep that load off another output's path, and `tests/cell.test` checks both two-output cells for a shared source.

| Option | Circuit | Used by |
|---|---|---|
| `sources own` | Where the path of another output uses one of the network's sources, as a gate, as a source or as the input of a buffer, the output passes its own copy, SOURCE_OUTPUT, made by an inverter of its own. | the NAND of newt_and2_1, which passes A_N_X_N |
| `drive inverter` | The network builds the complement of its table on the pass node OUTPUT_PASS, and an inverter drives the output from that node. The output's load then meets only that inverter. | both networks of newt_xor2_1 |

The second option suits networks that pass the same sources, such as the two DPL networks of newt_xor2_1. Copies of all four of their sources would take eight more inverters, where the output inverters take two.

## Complementarity and duality

`complement NET` gives the network of the complementary function and `dual NET` that of the dual function. Complementarity inverts the pass signals, and a rail counts as one. Duality inverts the gate signals, and in DVL and static CMOS it also swaps the rails. Those two styles drive each level through the device that passes it strongly, so there both operations also exchange NMOS and PMOS devices. A PMOS with inverted gates conducts on the same vectors as the NMOS it replaces, so each branch conducts where it did and drives its new level strongly. The complement of the DVL AND2 is then exactly the DVL NAND2 that synthesis builds, and its dual is exactly the DVL OR2. DPL and CPL keep their device types, as in the paper.

## Generator sweep

`tests/sweep.test` builds every 2-input table in DVL (both covers), DPL, static CMOS and CPL, with the complement and the dual of each of those networks. It also builds all 256 3-input tables in both DVL covers and both rails of DPL. Each network drives 5 fF in ngspice at tt, from ideal sources for every literal, and the vectors follow one another at 1 ns. A vector passes when the output is within 10 % of VDD of the correct rail 100 ps before the next step. The specification asks that at least 95 % of the 3-input networks pass on every vector.

Identical circuits, such as a table for which both DVL covers give the same network, are simulated once. The networks go into decks of 32, one ngspice process per deck, and the decks run in parallel, one per core.

| Figure | Value |
|---|---|
| Networks (2-input and 3-input) | 240 and 1,024 |
| Distinct circuits simulated | 788 |
| ngspice runs | 25 |
| 2-input networks passing | 240 of 240 |
| 3-input networks passing | 1,024 of 1,024 (100 %) |
| ngspice processor time | 63 to 76 core-seconds |
| Building the networks in Tcl | 4 to 7 s |

The counts and pass rates come from `reports/generator_sweep.txt`, which the sweep writes. The times come from the `make test` runs of this change on an 8-core machine. Its five clean-clone CI runs took 63.0 to 73.5 core-seconds in ngspice and 13.9 to 17.5 s in all. The sweep prints its own figures and every miss in the test log.

One network is read a second way. `tests/cases/paper_example_split.sp` holds the split DVL network of the paper's example, written by hand, with each input vector in its own copy tied to the rails and its output started at the wrong rail. Its eight levels agree with the sweep's within 60 mV, a margin that a threshold drop or a swapped rail would exceed. A lone NMOS half and a network with swapped rails are also run through the sweep's own deck and judge, and both show as misses.

## The paper's example

Section 4 and Table 1 of the paper map F = B'C + ABC' as static CMOS and in two DVL covers. `study/paper_example.tcl` builds the same three forms and writes `reports/paper_example.md` with our figures beside the paper's. It gates nothing.

Static CMOS and the split cover match the paper in transistors, terminations and output load (10 and 7 transistors). The largest-cube cover matches the paper's 8 transistors, but it reaches them with 3 source terminations and 5 devices on the output, where the paper gives 6 and 6. Our search weighs terminations after transistors, and it finds a cover of the same size that keeps one half of each pass pair, with constant branches driving the levels that those halves pass weakly. The paper gives 9 input signals for each realisation. Our networks use 5 or 6 distinct literals, and we could not tell from the text what the paper's figure counts, since its Fig. 14 was lost in the extraction we have.
