# newt-tally

newt-tally is a small standard-cell library for IHP SG13G2 that carries the counter and hit logic of a hybrid pixel detector readout. Its combinational cells are pass-transistor gates in the DVL and DPL styles, synthesised from truth tables by our Tcl scripts. Its storage cells keep every bit in a DICE latch of four interlocked nodes, so that a particle strike on one storage node cannot flip the bit. The internal clock nets are not hardened, and a strike on CLK_N while CLK is low can flip it. Each cell's layout is a Magic file on the kit's row grid, so that it abuts the kit's own cells, and its cell note says how the layout was made.

Four cells are drawn so far: newt_and2_1, a DVL AND with its NAND, newt_xor2_1, a DPL XOR with its XNOR, newt_mux2_1, a DVL multiplexer, and newt_dfrbp_1, a D flip-flop with an asynchronous reset whose master and slave are DICE latches, the slave written through C-elements of two master nodes. Each has a cell note in `doc/`. The synthesis scripts build DVL, DPL, static CMOS and CPL networks for any function of two or three inputs, and a sweep in ngspice checks them over every such function (see the note "Network synthesis" in `doc/`). Our characteriser writes the Liberty at the tt and ss corners, the only ones that the library covers, from the extracted netlists, with CLK to Q, setup, hold, recovery, removal and pulse widths for the flip-flop, and the Verilog models with specify delays and timing checks come from the tt Liberty (see the note "Characterisation" in `doc/`). The hardening rules of the specification run inside signoff: `hard/` measures tap distance and node spacing on Magic's extraction of every cell, and a strike bench hits each storage node of newt_dfrbp_1 with 100 fC (see the note "Hardening proofs" in `doc/`). Every other part of the plan is listed in `signoff/pending` until it is built.

## Building and testing

Two commands build and check the library from a clean clone.

```
make
make test
```

`make` builds every view of every listed cell under `build/` and ends with `signoff run signoff/newt.toml`. Only a last line of `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, which also holds a row for each part of the plan that is not built yet.

`make test` builds the views and the Liberty first, because one test compares the Liberty with a hand-written deck. It then runs the tcltest suite (`tclsh tests/all.tcl`) and ends with a line "N passed, M failed". It includes the generator sweep, which simulates every 2-input and 3-input network in ngspice, writes `build/reports/generator_sweep.txt` and prints its run count, its processor time and every miss. A failing test whose row stands in `signoff/pending` is a listed miss and does not fail the run, and a listed test that passes does. `make test TESTS=tests/synth.test` runs one file.

| Target | What it does |
|---|---|
| `all` (default) | `views-build`, `lib`, `reports`, the cell summary (`cells/summary.tcl`: size, transistor fingers and wiring capacitance from the extracted netlist), then `signoff run signoff/newt.toml` |
| `test` | the tcltest suite |
| `views-build` | schematics, the layouts that scripts write, GDS, LEF and extracted netlists under `build/` |
| `lib` | the Liberty at both corners (`char/characterise.tcl`) and the Verilog models (`verilog/make_verilog.tcl`), under `build/` |
| `reports` | the paper's example (`study/paper_example.tcl`), the generator sweep report, the comparison with the kit's cells (`study/kit_compare.tcl`) and the sizing studies of newt_and2_1, newt_xor2_1 and newt_mux2_1 (`study/and2_sizing.tcl`, `study/xor2_sizing.tcl`, `study/mux2_sizing.tcl`), under `build/reports/`; after `make test` the sweep report is already current |
| `hardening` | the tap distance and node spacing of every cell, measured by `hard/` on Magic's extraction (see the note "Hardening proofs" in `doc/`), under `build/hard/` |
| `views` | copies the built schematics, written layouts, LEF, Liberty, Verilog and reports over the committed ones |
| `clean` | removes `build/` |

The list of cells is the `CELLS` line at the top of the `Makefile`. Only `make views` writes over committed files. Every other target writes under `build/`.

Batches of decks, such as the sweep's, run one ngspice per core, or as many at once as `NEWT_JOBS` gives. Every ngspice run appends a line to the file named by `NEWT_RUN_LOG`. The `Makefile` gives each stage its own log in `build/runs/` and empties it when the stage starts. CI (`.ci/run`) installs what it needs, builds the views (`make views-build`), characterises (`make lib`), runs `make test` and then `make`, prints the pending list, and prints the wall time and ngspice run count of each stage with the number of cores.

## CI

`.ci/run` runs the stages below in this order and prints each one's wall time, the processor time of its finished children in core-minutes, and its ngspice run count. The figures are from a clean-clone run of commit a479bf4 on this machine's 8 cores, with an empty HOME. Signoff's own ngspice runs are not counted. The signoff row gives only ours, the 18, 18 and 20 runs of the sizing studies of newt_and2_1, newt_xor2_1 and newt_mux2_1 that `make` writes reports from, and the 104 runs of the strike bench, 26 a corner in the run itself and again in the copy of the `feedback_cut` fault.

| Stage | Command | ngspice runs | Wall on 8 cores | Core-minutes |
|---|---|---|---|---|
| install | checks and apt-get | none | 0.5 s | 0.00 |
| views | `make views-build` | 0 | 227.9 s | 3.78 |
| char | `make lib` | 893, of a stated 893 | 813.6 s | 74.13 |
| test | `make test` | 60 | 222.4 s | 6.21 |
| signoff | `make` | 160 of ours | 1068.7 s | 44.19 |
| total | | | 2333.3 s | 128.33 |

The views stage is mostly the layout generator of newt_dfrbp_1, which runs on one core. signoff gives each of its benches one core, so the strike bench runs its decks of one corner one after another, about 450 s a corner, and does so again for the `feedback_cut` fault. On 2 cores the run would take at least half of its 128.33 core-minutes, 64.2 minutes, which is past the hour that CI is allowed, so CI needs more cores than that. The processor times also vary with the machine. The fixed decks of newt_dfrbp_1 at tt took 540.8 core-seconds in this run and 261.0 in the clean-clone run of commit c600b38, with the same decks.

Characterisation runs one batch for each cell and corner, and then the constraint searches of newt_dfrbp_1 at both corners, and prints the processor time that the ngspice runs of each took. In the same run they took 72.77 core-minutes in all, 94 % of it for newt_dfrbp_1.

| Cell | Corner | ngspice runs | Core-minutes |
|---|---|---|---|
| newt_and2_1 | tt | 13 | 0.39 |
| newt_xor2_1 | tt | 21 | 0.83 |
| newt_mux2_1 | tt | 37 | 1.04 |
| newt_dfrbp_1 | tt | 15 | 9.01 |
| newt_and2_1 | ss | 13 | 0.35 |
| newt_xor2_1 | ss | 21 | 0.83 |
| newt_mux2_1 | ss | 37 | 1.06 |
| newt_dfrbp_1 | ss | 15 | 8.76 |
| newt_dfrbp_1 constraints | tt and ss | 721 | 50.50 |

## Tools

The project needs the tools below. `PDK_ROOT`, `FLOW_HOME` and `PYTHON_EXE` must be set in the environment.

| Tool | Used for |
|---|---|
| `signoff` | judges the built views against the kit's DRC and LVS and the specification, and extracts the netlists that we simulate |
| Magic, with the kit's magicrc | hand layout, GDS, LEF and the hardening geometry |
| netgen | LVS, run by `signoff` |
| ngspice | network simulation in the tests, characterisation and benches |
| KLayout, with the `klayout` module in `$PYTHON_EXE` | reading the kit's cells (`tech/read_kit.py`) and the kit's DRC deck |
| OpenROAD-flow-scripts in `$FLOW_HOME` | placing and routing the blocks |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | devices, models, tech files and the reference cells |
| tclsh 8.6 with tcltest and tcllib | synthesis, build scripts and tests |
| Icarus Verilog | the block testbenches |

Every tool that the plan names is available on the build machine, so no substitute is used. CI installs tclsh, tcllib, make, git, rsync and python3 with apt where they are missing. The EDA tools and the kit come with the machine, and CI stops with a message naming any that is absent.

## Updating the committed views

Each cell's schematic (`cells/CELL/CELL.spice`) and LEF (`lef/CELL.lef`) are committed, and so are the two Liberty files in `lib/`, the Verilog models `verilog/newt.v` and the six reports in `reports/`. The layouts of newt_and2_1, newt_xor2_1 and newt_dfrbp_1 are written by `cells/CELL/draw_layout.tcl`, and each `.mag` file is committed beside its script as a view of it. The `.mag` file of newt_mux2_1 is itself the source of its layout. `signoff` checks that each equals the one just built, with Liberty figures allowed to differ by 1 % or 0.5 ps. After a change to a cell description, the synthesis scripts, a layout or the characteriser, run `make test` and `make views`, look at the difference and commit it with the change. A view or report that was not updated fails the `rebuilt` check.

## Repository layout

| Folder | Contents |
|---|---|
| `.ci/` | the CI script |
| `benches/` | our own signoff benches behind the hardening rows of the specification: `hardening.tcl` for tap distance and node spacing, `dice_strike.tcl` for strikes on the storage nodes of newt_dfrbp_1 |
| `cells/` | the schematic writer and one folder per cell with its description, layout and schematic, and for newt_dfrbp_1 the script that writes its layout |
| `char/` | the ngspice runner, which counts runs, gives each run one thread and runs batches one per core, the characteriser with its flip-flop runs and constraint searches, and the Liberty reader |
| `doc/` | the design review table, the cell notes and the notes on network synthesis, characterisation and the hardening proofs |
| `hard/` | the hardening geometry tool, which measures tap distance and node spacing in Magic |
| `lef/` | committed LEF views |
| `lib/` | committed Liberty at tt and ss |
| `magic/` | Magic batch scripts for GDS and LEF |
| `reports/` | committed reports, each generated, with its generator named on its first line |
| `signoff/` | the signoff configuration and the pending list |
| `spec/` | the specification's locked limits, `newt.limits.toml` |
| `study/` | the paper's example, mapped in three forms, the sizing study of each cell, their shared bench, and the comparison of our cells with the kit's |
| `synth/` | the network synthesis package and the generator sweep |
| `tech/` | the row template, the kit reader and the pin check |
| `tests/` | tcltest files and the runner, with our own inputs in `cases/`, files taken from elsewhere in `fixtures/` and the faults that signoff plants in `faults/` |
| `verilog/` | the Verilog models, `newt.v`, and their generator |
