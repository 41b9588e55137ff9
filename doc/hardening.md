# Hardening proofs

Three locked rows of the specification judge how well a cell resists a particle strike. `tap_distance` keeps every MOS channel within 2.0 um of a tap of its own well, `node_spacing` keeps the source/drain diffusions of any two storage nodes of one DICE latch at least 2.0 um apart, and `dice_upsets` allows no single 100 fC strike on a storage node to flip the stored bit. The first two are geometry, measured by `hard/` on Magic's extraction of each layout. The third is a simulation of the extracted newt_dfrbp_1. Both run as benches inside `signoff run`, so the rows are judged at tt and ss with everything else.

## Geometry

`hard/hardening.tcl` starts Magic with the kit's magicrc for each layout and runs `hard/measure.tcl` in it. The Magic session loads the cell, flattens it, extracts the flat copy and saves it, and then reads the tiles of that copy and the device records of its `.ext` file. A device record holds only one corner point of its channel and no taps ("Design review of the architecture", finding 1), so the records serve to name the device on each channel and the nodes on its terminals. All distances come from the tiles.

| Quantity | Taken from |
|---|---|
| Channel of a device | the connected nmos or pmos tiles that hold the corner of its record. Every channel must match one record and every MOS record one channel |
| Taps of a channel | the ptap tiles (psubdiff and ptapdiff, with their contacts) outside any n-well for an NMOS, and the ntap tiles inside the PMOS's own n-well for a PMOS, as the template's `hardening` entry pairs them |
| Diffusion of a storage node | the ndiff, pdiff, ndiffc and pdiffc tiles of the net that Magic selects from the node's label with `select net`. A label on Metal1 selects on `allm1`, Metal1 and every contact and via that carries it, because a label often sits on a contact tile that holds no plain Metal1 |

Tap distance is the greatest distance from any point of any channel to the nearest of its taps. The distance to one tap is greatest at a corner of a box, so a branch and bound splits each channel rectangle until no unsplit box can hold a point farther than the best found, which places the figure within 0.05 nm even where the farthest point lies between two taps. A channel with no tap of its well in the cell is an error, not a figure.

Node spacing is the least edge-to-edge distance between the diffusions of two storage nodes of one latch, over all six pairs of the four nodes, because a strike on two adjacent nodes flips a DICE latch at about a third of the charge that the same-level pairs need ("Design review of the architecture", finding 2). The latches come from the template's `storage_labels`, grouped by their letter, m1 to m4 and s1 to s4. A storage node without a label, without a source/drain diffusion or without a device on it is an error. A cell without storage labels gives no spacing figure, and the report says so.

`tclsh hard/hardening.tcl CELL ...` measures listed cells of the library and `tclsh hard/hardening.tcl -layout FILE.mag -latches {{m1 m2 m3 m4}}` any layout. Each prints a line for each layout and then the two worst values with the device or the nodes that set them. `make hardening` measures every cell in `CELLS`.

## The hardening bench

signoff runs `benches/hardening.tcl` once for each corner. It measures the layout of every cell in the `[library]` list of `signoff/newt.toml` and prints `tap_distance_max_um`, the greatest over the cells, and `node_spacing_min_um`, the least over the cells that have storage nodes. With no storage node in the library it prints no spacing figure at all, so the row fails for want of a value and never reads 0.

signoff hands a command bench the extracted netlist of one cell and refuses figures from a bench that does not read it. The bench names newt_dfrbp_1 and uses its netlist as a check of the layout it measured. The netlist must hold as many MOS devices as Magic extracted from that layout, and every storage node must be a net of it.

## Results

From the `signoff run` of the clean-clone CI run given in the README, at both corners.

| Cell | Tap distance (um) | Set by | Node spacing (um) | Set by |
|---|---|---|---|---|
| newt_and2_1 | 1.450 | PMOS with gate B, to the ntap strip | none | no storage nodes |
| newt_xor2_1 | 1.450 | PMOS with gate X_PASS, to the ntap strip | none | no storage nodes |
| newt_mux2_1 | 1.570 | PMOS with gate A0, to the ntap strip | none | no storage nodes |
| newt_dfrbp_1 | 1.450 | PMOS with gate CLK, to the ntap strip | 2.080 | m1 to m3 |

The library's figures are therefore 1.570 um against at most 2.0 um and 2.080 um against at least 2.0 um. In newt_dfrbp_1 the pair m2 to m3 also sits at 2.080 um and m2 to m4 at 2.310 um, and the closest slave pairs, s2 to s4 and s3 to s4, at 2.720 um. As the design review's finding 3 notes, the tap rule does not tell a hardened cell from the kit's, which keeps its devices within about 1.6 um of a tap. It is there to catch a missing or shortened tap strip.

## The strike bench

signoff runs `benches/dice_strike.tcl` at each corner on the extracted newt_dfrbp_1 that it hands the bench. The bench strikes each of the eight storage nodes, m1 to m4 and s1 to s4, with the double-exponential pulse of "newt-tally architecture", section Hardening analysis: 100 fC, a rise time constant of 10 ps and a fall time constant of 100 ps, from an ngspice EXP source whose peak is 100 fC / 90 ps. Each node is struck upward and downward. With CLK low the master follows D and the slave holds, so all four pairs of master and slave bits are struck. With CLK high both latches hold one bit, so two states are struck. Each of these 96 strikes comes at three times.

| Strike time | Why |
|---|---|
| the middle of the phase | the plan's first time |
| the closing edge less the setup time and the node's recovery time | the plan's second time, so that a disturbed node that feeds a write path is captured. The recovery time is the struck node's own, from its mid-phase strike |
| the closing edge less the setup time | the plan's second time leaves the struck node back within 10 % of VDD just as the setup window opens, so a strike still in progress at the capture needs this third time |

The setup time is the Liberty's for D to the rising CLK at the middle table point of that corner, the longer of its rise and fall values. Each case takes four clock phases of 3 ns. It writes both latches from D, strikes, and reads the cell after the next clock edge, so no case carries into the next. The inputs ramp at the first constraint slew of the table, 31 ps between the thresholds.

A strike flips the bit when the cell holds a wrong bit once the strike has passed. After the next clock edge both latches hold the master's bit, so Q, Q_N and all eight storage nodes are read there. Strikes in the middle of the phase and at the plan's edge time leave the node its recovery time before the phase ends, so Q, Q_N and the four nodes of the struck latch are also read at the end of that phase. A reading on the far side of VDD/2 from its written level is wrong. A struck node more than 2 V outside the rails is an error, not a figure, because it means the junctions that clamp a real node are missing from the netlist (design review R3-1).

The bench puts 12 strikes into one transient, 26 decks a corner, which it runs one per core that it is given, and it stops past that count. signoff gives each bench one core, so the decks of a corner run one after another. Twelve strikes in one transient cost about 0.7 s of processor time a strike, against 1.25 s for a deck of one strike, on the first twelve mid-phase strikes of the first design at tt. Every strike prints a line with its peak and recovery time or the readings that failed, and the bench then prints `flips`.

On newt_dfrbp_1 the bench counts no flip at tt or ss. The cell note of newt_dfrbp_1, section Single-node strikes, gives its figures, and how the first design failed the bench and was changed. In the clean-clone CI run given in the README it took 449.7 s of wall time and 422.3 s of processor time at tt, and 451.5 s and 424.5 s at ss.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each must turn a passing spec row into a failing one. The figures below are from the `signoff run` of the clean-clone CI run given in the README.

| Fault | What the patch does | Caught by | Figure under the fault |
|---|---|---|---|
| `node_spacing` | the layout generator of newt_dfrbp_1 places the m4 column as if the spacing rule were 1.9 um, with the same nets and two more routing grid columns after m4 | `spec:node_spacing` | 1.900 um, m2 to m4 |
| `tap_distance` | the layout generator of newt_xor2_1 ends the ntap strip at x = 3.84 um and leaves out its contacts to the right | `spec:tap_distance` | 3.2155 um, the PMOS of the X_N inverter |
| `feedback_cut` | the NMOS keeper that pulls s2 down is gated by VSS in place of s3, in the schematic and in the layout generator together | `spec:dice_upsets` | 9 flips at tt and 8 at ss |

The faulted layouts still match their schematics, since signoff extracts them for the spec rows. All three are written by `tests/faults/layout_fault.sh` from a patch of the cell's sources, `tests/faults/NAME.source`. It runs the patched generator and adds the layout that it writes to the fault's patch, so that signoff does not run the generator, which for newt_dfrbp_1 routes the cell again. The router left nets open with m4 any closer to m2, at the strip spacing and with the rule at 1.6 um and 1.8 um, and the extra grid columns let it finish at 1.9 um. Their LEF is left as committed, because only the spec row judges the faults.

## Tests

`tests/hard.test` runs the tool on small layouts drawn for it in `tests/cases/hard_*.mag`.

| Case | Expected |
|---|---|
| a channel edge 1.995 um and 2.005 um above a tap strip | 1.995 um and 2.005 um |
| a channel corner 1.2 um by 1.605 um from the end of a short tap | 2.004 um, the hand calculation |
| a wide channel whose record corner lies 0.2 um from the tap | 2.700 um, its far edge |
| two devices at 1.45 um and 1.75 um, the farther one first and then second | 1.750 um, the device with gate `far` both times |
| a PMOS with a near n-tap in another n-well | 1.575 um, to the tap in its own well |
| node diffusions 1.995 um and 2.005 um apart, with channels 2.065 um apart in the first | 1.995 um and 2.005 um |
| pairs at 2.1 um and 2.2 um, in both orders | 2.100 um and the closer pair |
| m1 placed next to m4 | 1.900 um, m1 to m4 |
| storage labels on Metal1 over diffusion contacts | 1.995 um, as without the contacts |
| no tap, a garbled rect, a missing file, a missing storage label | an error |
| newt_dfrbp_1 | all twelve pairs of both latches and 74 devices |

The bench's own inputs have tests too: the cell list from a configuration, the netlist check with a device too many and a storage net missing, and a library without storage nodes, which prints no spacing figure.
