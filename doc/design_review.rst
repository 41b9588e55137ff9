Design review findings
======================

This table keeps the findings of "Design review of the architecture" and of "Cases from a second review of the plan" (issue 5, whose cases were found by reading the plan and have not been simulated), findings R3-1 and R3-2 of the review of the plan for the remaining cells, which the strike bench covers, and finding I27 of issue 27, with the test or run that covers each. The fix column names the section of the plan, "newt-tally architecture", that the fix belongs to, and a test or run of a part not built yet is named with its key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - Magic's device records hold only one corner of a channel and no taps, so distances taken from them pass real spacing and tap violations.
     - high
     - Distances come from the flattened layout's own tiles in the same Magic session, and the records only tell which device sits on which node (Template).
     - ``tests/hard.test`` runs the geometry tool, ``hard/``, on layouts drawn for it. In one, a wide channel's record corner lies 0.2 um from its tap while the tool reads its far edge at 2.700 um. The faults ``tap_distance`` and ``node_spacing`` in ``signoff/newt.toml`` are caught by the spec rows in every ``signoff run``.
   * - 2
     - Two adjacent DICE nodes flip together at far less charge than the same-level pairs, and spacing measured between channels hides drains that sit much closer.
     - high
     - Spacing covers every pair of a latch's four storage nodes and is measured between source/drain diffusions, with master and slave columns alternating (Template, Cell conventions). A two-node bench reports each pair's critical charge.
     - Spec row ``node_spacing`` through the hardening bench, ``benches/hardening.tcl``. ``tests/hard.test`` has two nodes 1.995 um apart whose channels are 2.065 um apart, m1 placed next to m4 setting the figure, and all twelve pairs of newt_dfrbp_1. The fault ``node_spacing`` places s3 of newt_dfrbp_1 1.490 um from s2 and is caught. The two-node bench, ``plan:bench:two_node``.
   * - 3
     - The kit's unhardened flip-flop already meets the tap distance rule, so the rule cannot tell a hardened cell from it.
     - low
     - None beyond stating its purpose. The rule is kept to catch a missing or shortened tap strip and devices placed away from it (Template).
     - Spec row ``tap_distance`` through the hardening bench, ``benches/hardening.tcl``, which reads 1.570 um at worst, in newt_xor2_1. The fault ``tap_distance`` cuts the ntap strip of newt_xor2_1 short so that a PMOS lies 2.860 um from it, and is caught.
   * - 4
     - A level-set hit latch that is cleared while HIT is still high sets again and counts one hit several times.
     - high
     - newt_hitlat_1 sets on the rising edge of HIT, and CLR is an asynchronous clear that wins (Cell conventions). Case R2-1 shows how the edge must be built.
     - The pixel block testbench, with HIT held for several clock periods and with HIT and CLR released together, ``plan:block:pixel``.
   * - 5
     - Choosing the strike polarity by the node's level drives an NMOS-only inner node far above the rail and reports a critical charge far too high.
     - high
     - The polarity follows the diffusion, and a struck node that leaves the rails by more than the stated margin is an error (Hardening analysis).
     - The pull-down stack as a case in the critical-charge tests, ``plan:study:critical_charge``.
   * - 6
     - A constraint whose correct result is an output that does not switch has no edge to push out, so its bisection finds nothing or returns the end of its bracket.
     - high
     - Two pass criteria, one where the output must switch and one where it must not, each with its own tests (Characterisation). Case R2-3 adds the final state to the first.
     - ``tests/flop.test``: a push-out just past and just inside 10 %, an output that never moves, a glitch of 0.121 V failing and of 0.119 V passing, a glitch on Q_N, and a search whose bracket never changes sign failing in both directions. Removal is searched with the must-not-switch criterion in ``char/flop.tcl``. The signoff arcs check at each constraint of newt_dfrbp_1.
   * - 7
     - The one planned block needs five cells that do not exist while only the central cells are drawn, so routing before drawing them deadlocks.
     - high
     - A central block of the four central cells is the routed block until the pixel block replaces it (Pixel block).
     - Signoff check ``routed`` on the central block, ``plan:block:central``.
   * - 8
     - A build that writes over the committed views lets a stale committed LEF pass CI.
     - high
     - The build writes only under ``build/``, signoff reads the committed views, and ``make views`` updates them on purpose (From truth table to signed-off views).
     - Signoff check ``rebuilt`` on the ``[[rebuilt]]`` pairs for schematics, LEF, Liberty, Verilog and the committed reports in ``signoff/newt.toml``.
   * - 9
     - The 2-core CI time came out over the 60-minute cap once characterisation and the critical-charge study were counted by the plan's own rules.
     - high
     - Budgets in core-minutes from measured costs, smaller tables, seeded bisections, and a run count per stage that stops the stage past its stated count (CI and budgets).
     - ``.ci/run`` prints the wall time and ngspice run count of each stage and the number of cores. It prints signoff's own ngspice runs as not counted, with a lower bound. A 2-core total over the cap becomes a pending row. The characterisation stage states its count as ``CHARACTERISE_RUNS`` in the ``Makefile``, and ``tests/char.test`` shows a count one short stopping it before any run. The clean-clone CI run given in the characterisation note, section Results, ran that stage with 142 runs of a stated 142 and gives its processor time for each cell and corner.
   * - 10
     - Pins sized for a 0.48 um track miss the router's vertical Metal2 tracks, which repeat every 0.42 um, in most placements.
     - medium
     - The template records both grids, and every signal pin is wide enough in Metal1 to hold a Via1 under a track at any offset (Template, Cell conventions).
     - ``tests/lef.test`` checks the pin rule on the LEF of every drawn cell with ``tech/pins.tcl``. The rule counts Metal1 only, so each cell note, section Layout, also gives where a Via1 can land clear of the cell's own Metal2 links. Detailed routing without pin-access errors comes with the central block, ``plan:block:central``.
   * - 11
     - Under the kit's start-up file ngspice runs multithreaded, and parallel workers then run several times slower than one.
     - medium
     - Each ngspice run gets a start-up file of its own that sets one thread (Characterisation).
     - ``newt::ngspice::run`` and ``newt::ngspice::run_batch`` write a ``.spiceinit`` with ``set num_threads=1`` into each run folder, and ``tests/synth.test`` checks the file and the thread count that ngspice reports. The characteriser runs every deck through ``run_batch``, eight at once on this machine's eight cores, in the clean-clone CI run given in the characterisation note, section Results.
   * - 12
     - A single strike does not flip a DICE latch even at zero node spacing, so the strike gate cannot see a spacing fault.
     - medium
     - Spacing is judged by its own geometric spec row, and the single-node gate stays for what it catches, a cut interlock (Hardening analysis).
     - Spec row ``node_spacing`` through the hardening bench, ``benches/hardening.tcl``. Spec row ``dice_upsets`` through the ``dice_strike`` bench, ``benches/dice_strike.tcl``, which counts no flip on newt_dfrbp_1 at tt or ss. The fault ``feedback_cut`` gates the NMOS keeper of s2 by VSS in the schematic and the layout together and is caught by that row (see the note "Hardening proofs").
   * - R2-1
     - A hit latch of one DICE stage is transparent while HIT is high, so a clear released during a long HIT pulse lets it set again and count one hit twice.
     - high
     - Build newt_hitlat_1 from a master and a slave DICE latch, both cleared by CLR, with all eight storage nodes labelled and reached by the strike and spacing benches. The plan's Template section still names the labels h1 to h4.
     - newt_hitlat_1, ``plan:cell:newt_hitlat_1``, with its rule listed as ``review2:hitlat_edge``. The pixel block testbench, ``plan:block:pixel``.
   * - R2-2
     - A strike gate that strikes each node in one direction never strikes a low node upward, which can be the worse case.
     - high
     - Strike every labelled node both upward and downward, and count a flip from either direction (Hardening analysis).
     - The ``dice_strike`` bench, ``benches/dice_strike.tcl``, strikes each of the eight nodes of newt_dfrbp_1 both ways in every case and counts a flip from either, at tt and ss.
   * - R2-3
     - A constraint search that accepts an on-time output edge passes pulse widths and hold times at which the DICE latch later restores the old value.
     - high
     - Where the output must switch, also require Q and Q_N to reach the correct final state after the latch has closed and recovered (Characterisation).
     - ``tests/flop.test``: an output that switches on time and then falls back fails, and so does Q on time with Q_N left between the rails. Every must-switch probe of newt_dfrbp_1, the pulse widths and hold included, is judged after its last edge.
   * - R3-1
     - A clamped DICE node already leaves its rail by about 1 V under a 100 to 200 fC strike, so an error limit of 1 V outside the rails turns every strike on it into an error.
     - high
     - The rail-excursion error sits at 2 V outside the rails (Hardening analysis).
     - ``tests/strike.test``: a node 1.999 V past either rail is no error and 2.001 V is, and the furthest excursion is found whichever rail comes first. On the extracted newt_dfrbp_1 the printed peaks of the struck nodes reach at most 0.98 V above VDD and 0.96 V below VSS, both at tt, and no run is an error.
   * - R3-2
     - A strike that feeds a latch's write path is captured only if it comes just before the closing edge, so mid-phase strikes alone report no flip.
     - high
     - Every sequential cell is struck mid-phase and at the closing edge less the master's setup time and the node's recovery time (Hardening analysis).
     - The ``dice_strike`` bench strikes at both times and also at the edge less the setup time alone, because the plan's time leaves the node recovered when the setup window opens. That third time found the first design of newt_dfrbp_1 losing its bit when a master node was struck before CLK fell. Its slave is now written through clocked C-elements of two master nodes, and no strike flips it (see the cell note, section Single-node strikes). ``tests/strike.test`` checks the three strike times.
   * - I27
     - Shared pass sources let one output's load move the other's delay, up to 91 % off the Liberty.
     - high
     - No output passes from another output's path (Cells).
     - ``tests/loads.test``, ``tests/cell.test`` cell-7.1, cell-7.3, cell-7.6.
   * - I28
     - Constraint probes started from reset left setup of D falling 4 to 11 ps short.
     - high
     - Probe from reset and from a cell long out of reset, and take the worse (Characterisation).
     - ``tests/char_check.test`` char-check-5.1 and 5.2.
   * - I29
     - Documents let a strike on CLK_N, a reset at fs with mismatch and corners other than tt and ss pass as covered.
     - medium
     - Statements name the nodes and corners they hold for (README, newt_dfrbp_1, Characterisation).
     - None, documents only.
