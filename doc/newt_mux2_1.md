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

The cell is not drawn yet, so it has no layout, LEF, extracted netlist or pins, and whether its wiring fits in those thirteen sites is shown only once it is drawn.
