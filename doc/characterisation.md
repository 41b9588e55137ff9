# Characterisation

`char/characterise.tcl` writes the Liberty of every listed cell at the two corners of the specification. It reads each cell's description (`cells/CELL/cell.tcl`) for its ports and truth tables, simulates the netlist that `signoff extract` writes (`build/extracted/CELL.spice`) in ngspice, and writes `build/lib/newt_tt_1p20V_25C.lib` and `build/lib/newt_ss_1p08V_125C.lib`. `verilog/make_verilog.tcl` then writes `build/verilog/newt.v` from the tt Liberty. `make lib` runs both, and `make views` copies the results over `lib/` and `verilog/newt.v`.

## Corners

The corners are read from the locked specification, `spec/newt.limits.toml`, and each is simulated with the kit's MOS models of its process, named by path under `$PDK_ROOT/ihp-sg13g2`.

| Corner | Models | VDD | Temperature | Liberty | Kit Liberty read for the header |
|---|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C | `newt_tt_1p20V_25C.lib` | `sg13g2_stdcell_typ_1p20V_25C.lib` |
| ss | mos_ss | 1.08 V | 125 C | `newt_ss_1p08V_125C.lib` | `sg13g2_stdcell_slow_1p08V_125C.lib` |

The cells are characterised and checked at these two corners only. No other supply, temperature or process corner is covered, and the cells can be slower elsewhere, for example the reset of newt_dfrbp_1 when cold.

The header copies the units, the delay and slew thresholds, `default_max_transition`, the nominal values and the operating conditions from the kit's Liberty of the same corner. The characteriser stops if that file's nominal voltage or temperature differs from the corner. Delays run from the input's 50 % crossing to the output's, and slews between the 20 % and 80 % crossings, both as the kit's file gives them.

## Tables

Every delay, slew and energy table is 5 by 5. The input slews are 0.0186, 0.0966, 0.3294, 1.263 and 2.5074 ns and the loads 0.001, 0.0234, 0.0648, 0.18 and 0.3 pF. Each point must be one of the kit's own index points, so that every one of our entries has a kit value beside it, and a point outside the kit's range is refused.

The input is a straight ramp whose time between the slew thresholds is the table's slew, so it runs from rail to rail in the slew divided by 0.6. Every output of the cell carries the point's load at the same time. The tables hold for another load on the other output only where no output's delay depends on it. All three two-output cells keep their outputs apart in this way (see the note "Network synthesis", section Cells), and `tests/loads.test` checks each of them.

## Arcs and side states

An arc is an output, an input and a state of the other inputs in which an edge of the input moves the output. Each such state is simulated with a rising and a falling input, and the rising and falling output tables come from the edges that make them.

| States that move the output | Timing groups written |
|---|---|
| one | one unconditional group |
| several | a group with `when` and `sdf_cond` for each state, and an unconditional group that holds, at every point, the delay of the slowest state there and that state's slew |

The timing sense comes from the truth table. An arc whose states all follow the input is positive unate, one whose states all invert it is negative unate, and any other is non-unate. Each arc of newt_and2_1 has one state. Each arc of newt_xor2_1 has two, one of each sense, so its unconditional groups are non-unate. The S arc of newt_mux2_1 is non-unate in the same way, and its A0 and A1 arcs are positive unate in both states of the other data input.

## Energy, capacitance and leakage

| Figure | How it is measured |
|---|---|
| Internal energy of an edge that moves outputs | the energy VDD gives from the start of the run to its end, less the leakage of the state before the input's 50 % crossing and of the state after it, less C V2 for each output that the edge raises |
| Internal energy of an edge that moves no output | the same, on the input pin with a `when` for the state, by input slew alone |
| Pin capacitance | the charge that the input's source gives over one edge, divided by VDD, at the first table point, in every state of the other inputs, taken from the delay and no-output decks |
| Leakage | an operating point in every input state, counting the power of VDD and of every input source |

A cell with two outputs that one edge moves, such as newt_and2_1, carries the edge's whole energy on its first output only, so that a power tool counts each edge once. The pin's `capacitance` is the mean of all its states and edges, and its rise and fall ranges give the least and greatest state. `cell_leakage_power` is the mean of the input states.

## Runs

Each cell and corner takes one deck per input slew for every input and side state that moves an output, with the five loads and both edges as ten transients. It also takes one deck for each input and state that moves no output, holding every slew at the first load, and one for leakage. Pin capacitance needs no deck of its own, because the first table point of these decks covers every input, side state and edge. The Makefile states the stage's count, `CHARACTERISE_RUNS`, and the characteriser refuses the whole plan before any deck runs if it would pass it.

| Cell | Units that move the output | Units that move none | Decks a corner |
|---|---|---|---|
| newt_and2_1 | A with B high, B with A high | A with B low, B with A low | 13 |
| newt_xor2_1 | A and B, each with the other input low and high | none | 21 |
| newt_mux2_1 | A0 with S low and A1 with S high, each in both states of the other data input, and S with A0 and A1 unequal both ways | A0 with S high, A1 with S low and S with A0 and A1 equal, two states each | 37 |

Every deck runs in its own folder, `build/char/CORNER/CELL/DECK`, with its own `.spiceinit` that sets one thread. Decks run one per core, or as many at once as `NEWT_JOBS` gives, and every deck of a cell and corner goes into one batch. ngspice writes each transient's waveform with `wrdata`, and the characteriser takes crossings, slews and integrals from the simulator's own time points by linear interpolation.

A transient lasts 0.1 ns before the ramp, the ramp itself, and then 0.5 ns plus 40 ns per pF of load at tt or 80 ns per pF at ss. A run whose output is not within 2 % of VDD of its final rail by then is refused as too short, and so is one whose output did not start at the other rail. The solver uses Gear integration with `reltol=1e-4` and `trtol=1`, and a step of at most a hundredth of the transient.

## Flip-flops

A cell whose description has a `flop` entry, newt_dfrbp_1 so far, is characterised by `char/flop.tcl` and `char/flop_runs.tcl` and written by `char/flop_liberty.tcl`. Its Liberty follows the kit's sg13g2_dfrbp_1: an `ff` group clocked on CLK with D as its next state and RESET_B low as its clear, Q as the state and Q_N as its inverse.

| Group | Pin | Timing type | Tables |
|---|---|---|---|
| CLK to Q and Q_N | Q, Q_N | rising_edge, non_unate | cell_rise, rise_transition, cell_fall, fall_transition, 5 by 5 |
| RESET_B to Q | Q | clear, positive_unate | cell_fall, fall_transition, 5 by 5 |
| RESET_B to Q_N | Q_N | preset, negative_unate | cell_rise, rise_transition, 5 by 5 |
| setup and hold | D | setup_rising, hold_rising | rise_constraint and fall_constraint, 3 by 3 |
| recovery and removal | RESET_B | recovery_rising, removal_rising | rise_constraint, 3 by 3 |
| pulse width | CLK | min_pulse_width | rise_constraint for the high pulse, fall_constraint for the low one, 3 points |
| pulse width | RESET_B | min_pulse_width | fall_constraint for the low pulse, 3 points |

Constraint tables are indexed by the constrained pin's transition and then the related pin's, each at 0.0186, 0.51636 and 2.5074 ns, three of the kit's four constraint points. Delays and slews keep the 5 by 5 index of the combinational cells.

### Runs

Every flip-flop run starts from a known state. RESET_B is low at the operating point and rises at 0.1 ns, and constraint probes also run from a second start, described under Constraints. Where the run needs a stored 1, CLK rises at 0.6 ns with D high and falls again at 1.5 ns. D moves to the level that the run needs at 1.6 ns, and the measured edges start at 2.8 ns. The fall of CLK, the move of D and the measured edges come later by 20 ns per pF of load at tt and 35 ns per pF at ss, so that the outputs have settled under a large load. A run ends 1.0 ns (tt) or 1.5 ns (ss) after its last edge, plus the same time per pF.

| Deck | Runs in it | Measures |
|---|---|---|
| one per CLK slew | capture of 1 and of 0 at each load | CLK to Q and Q_N, their energy, CLK's capacitance |
| one per RESET_B slew | Q cleared with each of the four levels of CLK and D at each load | RESET_B to Q and Q_N, the slowest of the four at every point, and their energy |
| CLK, D with CLK low, D with CLK high, RESET_B | a rising and a falling edge that moves no output at each slew | the energy of those edges and the pins' capacitance |
| leakage | one operating point of twelve copies of the cell | leakage in each state |

A flip-flop's stack nodes charge through off devices for hundreds of ns after an edge, and its slave latch can settle at its metastable point in an operating point at ss when nothing writes it. The leakage deck therefore holds the storage nodes and outputs of each copy in their state with initial conditions, solves the operating point, releases them for 20 ps and reads the supply current. Each copy's Q must then be within 10 % of VDD of its state. The states are those of the kit's cell: four in reset and the eight combinations of CLK, D and Q out of it.

The energy of an edge counts from the start of its ramp, where the supply must draw less than 1 uA, the same as at the end of the run. It is the supply's charge times VDD, less the leakage before and after the input's 50 % crossing and the charge of a load that the edge raises. The energy of a capturing clock edge goes to Q's internal power related to CLK, and that of a clearing RESET_B edge to Q's internal power related to RESET_B.

### Constraints and their pass criteria

Each constraint is the least time between the 50 % crossings of the constrained and the related pin at which a probe passes. A probe passes by one of two criteria, depending on what the cell must do (findings 6 and R2-3 of "Design review of the architecture").

| Criterion | Passes when |
|---|---|
| must switch | Q crosses VDD/2 toward the captured value no more than 10 % later after the related edge than in a run with the constraint relaxed, and Q and Q_N then end within 10 % of VDD of their rails |
| must not switch | neither Q nor Q_N moves more than 10 % of VDD from its rail from the first probe edge on, and both end on the right rails |

| Constraint | State before the probe | Probe | Criterion |
|---|---|---|---|
| setup, D rising or falling | Q at the other value, CLK low | D moves the given time before CLK rises | must switch |
| hold, D rising or falling | Q opposite the old D, CLK low | D moves the given time after CLK rises, so the old D must be captured | must switch |
| recovery | in reset, D high | RESET_B rises the given time before CLK | must switch, to 1 |
| removal | in reset, D high | RESET_B rises the given time after CLK | must not switch |
| CLK high | Q low, D high | a high CLK pulse of the given width | must switch, to 1, after CLK falls |
| CLK low | Q low, CLK high, D high | a low CLK pulse of the given width | must switch, to 1, on the closing edge |
| RESET_B low | Q high, D high, CLK low and CLK high | a low RESET_B pulse of the given width | must switch, to 0, after RESET_B rises; the later of the two clock levels |

The probe's load is 1 fF on Q and Q_N. A pulse narrower than its own ramp is cut off where its two ramps meet, so that its 50 % crossings still lie the given width apart.

A constraint must hold from two starts, which then take the same preparing edges.

| Start | RESET_B | Stored state at the operating point |
|---|---|---|
| use | high from the operating point on, falling at 0.1 ns where the table above says "in reset" | the probe's starting value, or 1 before a reset, held on the eight storage nodes and on Q and Q_N by initial conditions while the operating point solves every other node |
| reset | low at the operating point, rising at 0.1 ns, or held low where the table above says "in reset" | 0, set by the reset |

The use start is a cell that has been out of reset for long, whose stack nodes have settled through off devices, which takes them hundreds of ns after a reset. The reset start is a cell just out of reset. A late fall of D is captured more slowly from the use start, and some recovery, setup of D rising and RESET_B pulse probes at ss fail from the reset start alone (see Results), so neither start can stand for the other.

A search runs its probes from the use start. Once its bracket closes, its passing end runs from the reset start too, and becomes the constraint only if it passes there. Where it fails, it counts as a failure, and every later step of that table point runs its probes from both starts, a probe passing only where it passes from both. Each start is judged against a relaxed run from the same start.

The search of each table point assumes that every time longer than the constraint passes. One step runs three probes in one deck for each of its starts, with a start's relaxed run beside them the first time that start runs at the point. While it has no failing and passing probe yet it reaches 1, 2, 4 and 8 steps further out, up to 6 ns either way, and a pulse width halves toward zero instead of reaching below it. Once it has both, each step divides the bracket into four, and the constraint is the passing end of the first bracket that is no wider than 5 ps and no wider than three quarters of what the specification's rule of 5 % or 2 ps allows there. Near zero that is 1.5 ps. A pass below the highest failure is not taken. A search that passes or fails at every time up to 6 ns, or that has not closed after eight steps, stops the characteriser with every probe it tried. Points are searched row by row. The first point of a kind starts from a fixed guess with a half width of 0.1 ns. A row's first point starts from the row above with 0.1 ns, the first row's other points from the point before with 0.05 ns, and every other point from the point before plus the step that the row above took between the same columns, with 25 ps. All searches of both corners run as chains side by side, one step of each chain to a batch, and `build/char/CORNER/CELL/constraints/searches.txt` keeps every probe's verdict.

Constraint probes take ngspice's default `reltol=1e-3`, which halves their time, because a probe is judged by a 10 % margin and not read to 5 %. Every other run keeps `reltol=1e-4`.

## Verilog

`verilog/make_verilog.tcl` writes one module per Liberty cell. The function of each output becomes a continuous assignment, and each timing group becomes a specify path with the Liberty's `cell_rise` and `cell_fall` at the middle table point, input slew 0.3294 ns and load 0.0648 pF. A group with `when` becomes a path under `if`, and the unconditional group beside it a path under `ifnone`.

A cell with one `ff` group, clocked on the rising edge of an input pin, with an input pin as its next state and an inverted input pin as its clear, is written in the form of the kit's sg13g2_dfrbp_1. Its state is the primitive `newt_dff_clear`, written once at the head of the file, which takes D on the rising clock, holds 0 while the clear is active and becomes unknown whenever the notifier changes. Each output is the state or its inverse. A rising_edge arc becomes a path from the rising clock with `cell_rise` and `cell_fall`, and a clear or preset arc becomes a path from the falling clear pin with its one table. The constraints become the timing checks below, each read at the middle constraint point, where both the constrained and the related pin have a transition of 0.51636 ns.

| Liberty timing group | Tables | Verilog check |
|---|---|---|
| setup_rising and hold_rising on D, related to CLK | rise_constraint for D rising, fall_constraint for D falling | `$setuphold` on posedge D and on negedge D |
| recovery_rising and removal_rising on RESET_B, related to CLK | rise_constraint | `$recrem` of posedge RESET_B against posedge CLK |
| min_pulse_width on CLK | rise_constraint for the high pulse, fall_constraint for the low one | `$width` on posedge CLK and on negedge CLK |
| min_pulse_width on RESET_B | fall_constraint for the low pulse | `$width` on negedge RESET_B |

Hold and removal may be negative, but a setup and hold or recovery and removal window must be wider than zero, and a pulse width must be more than zero. Any other sequential group, ff attribute, timing_type or table, and any missing one, stops the generator with the cell, the pin and the line.

The state reads the delayed copies of CLK, D and RESET_B that `$setuphold` and `$recrem` make, as the kit's models do, so that a simulator with negative timing checks samples them where the cell does. Icarus 13 runs no timing check. It warns for each one, makes the delayed signals plain copies and never moves the notifier, so the flip-flop takes the D that it sees at the clock edge and a setup or hold violation shows nowhere in an Icarus run. newt_dfrbp_1 is written in this form, and `tests/cases/verilog_flop.lib` tests it.

## Checks

| Check | What it shows |
|---|---|
| `tests/char.test` | crossings and 20 to 80 % slews on hand-made waveforms, the slowest side state in both orders, table points just past the kit's first and last, missing, truncated and garbled waveforms and ngspice output, a run with no crossing or too short a window, a made-up run's delay, slew, energy and charge worked by hand, and the stated run count stopping the stage |
| `tests/char_check.test` | three hand-written decks that ngspice measures itself, each within 2 % of the Liberty: A to X rising, A to X_N falling and A's rising capacitance of newt_and2_1 (`tests/cases/and2_second_deck.sp`), S to X of newt_mux2_1 on both edges with A0 low and A1 high (`tests/cases/mux2_select_deck.sp`), and the rising capacitance of A and of B of newt_xor2_1 (`tests/cases/xor2_capacitance_deck.sp`). A fourth deck searches the setup of D rising of newt_dfrbp_1 by its own bisection in ngspice's control language, with D's slew 2.5074 ns and CLK's 0.0186 ns, and must agree with the Liberty within 10 ps (`tests/cases/dff_setup_deck.sp`). A fifth deck runs newt_dfrbp_1 with RESET_B high from the operating point on, as in a cell long out of reset, and judges the setup of D falling at the Liberty's value with the must-switch criterion, at D slew 0.0186 ns and CLK slew 2.5074 ns, at tt and ss (`tests/cases/dff_setup_fall_deck.sp`) |
| `tests/flop.test` | the must-switch criterion with a push-out just past and just inside its limit, an output that falls back, Q_N left between the rails and an output that never moves; the must-not-switch criterion with glitches of 0.121 V and 0.119 V on Q and on Q_N; searches on a made-up threshold in both directions, toward a floor of zero and with a pass below a failure; a bracket that never changes sign failing both ways; brackets just inside and just past the width that closes a search, where 5 ps, 5 % and 2 ps each set it; the input edges of every constraint kind; RESET_B and the initial conditions of both starts, an unknown start, and a deck that refuses runs with different initial conditions; a probe that fails from either start alone, with the verdicts in either order, and a missing, doubled or stray verdict; searches on a made-up threshold for each start, with either start's the higher, and the check of a closed search refusing any value but its passing end; the leakage states and their checks; a made-up clock edge worked by hand and a supply that is not quiet |
| `tests/loads.test` | each output of newt_and2_1 and newt_xor2_1, and CLK to Q and Q_N of newt_dfrbp_1, against its Liberty table at its own load, with that output at the table's first load and the other at its last and the other way round, at the middle input slew, for every input and side state that moves it, at tt and ss, under the rule of 5 % or 2 ps, and prints each cell's case nearest the rule. Its own cases put delays just inside and just past both limits, pick the worst in either order, and fail on a missing crossing, an output off its rail and a cell that the Liberty lacks |
| `tests/dice.test` | the reset of newt_dfrbp_1 from either stored value and either clock level, read on all eight storage nodes of the extracted netlist at tt and ss |
| `tests/liberty.test` | the Liberty reader on the kit's own file and on broken cases |
| `tests/verilog.test` | the Verilog written from case Liberty files, its delays and limits against their tables, every refusal, and Icarus runs of the functions and of the flip-flop, which clocks in 1 and 0, clears at once with CLK high and low, and goes unknown when its notifier moves (`tests/cases/verilog_flop_bench.v`) |
| signoff `logic`, `liberty`, `arcs` | the cell in ngspice against the Liberty and the Verilog, OpenSTA and Yosys reading the files, and every table checked by signoff's own runs |

## Results

In the clean-clone CI run of commit a479bf4 on 8 cores, the characterisation stage ran 893 ngspice runs of a stated 893 in 813.6 s, which includes reading the kit's Liberty of each corner.

| Cell | Core-seconds at tt | Core-seconds at ss |
|---|---|---|
| newt_and2_1 | 23.4 | 21.1 |
| newt_xor2_1 | 50.0 | 49.5 |
| newt_mux2_1 | 62.5 | 63.3 |
| newt_dfrbp_1, fixed decks | 540.8 | 525.3 |

The constraint searches of newt_dfrbp_1 took 721 decks over both corners in 49 rounds, 3030.2 core-seconds and 535.5 s of wall time. Of the 132 table points, 4 at ss had a passing end that failed from the reset start, at two points of recovery, one of setup of D rising and one of the RESET_B pulse with CLK low, and were searched on from both starts. In the CI run of commit 34dbdb2, where every probe ran from both starts and the searches took 1162 decks, 59 probes failed from the use start alone, 46 of them setup of D falling, and 4 from the reset start alone, at the same points. Both runs wrote the same Liberty.

In the run of a479bf4 signoff passed logic (29 items), liberty (52) and arcs (652) for the four cells at both corners, and rebuilt found the committed Liberty and Verilog equal to the ones just built. Each cell note, section Timing and power against the kit, sets the cell's arcs beside the kit's.

## Limits

Pin capacitance is taken at the first table point only. A flip-flop's hold is searched from Q opposite the old D, with the must-switch criterion. The other start, Q already at the old D, would be judged by the must-not-switch criterion and is not searched, so a glitch that only that start shows would be missed. Removal is the one constraint judged by the must-not-switch criterion. Constraints are found on the passing side, to 5 ps or to three quarters of the rule of 5 % or 2 ps where that is less, at a load of 1 fF, with the solver's default `reltol`, and each search assumes that every longer time passes. Constraints hold from the two starts only. A cell that left reset a few tens of ns before the probe, or whose stack nodes were last charged by other data, is not simulated. The reset arcs take the slowest of the four levels of CLK and D at every point; an earlier version of the characteriser simulated D high only, and signoff's arcs check found RESET_B to Q 7 % slower with D low and CLK high.
