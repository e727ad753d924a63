# Unmet list

One list of every figure not yet met, every lab, cell, row, fault and
check of the roadmap not yet built, and every listed miss. CI prints it
(`scripts/report.tcl`). It is empty only when all are built and met; no
release is cut while it holds a row. Each row: | item | kind | status and
reason |.

## Listed misses

A test case that fails stays in the tests, unchanged, as a listed miss: a
row of kind `listed miss` whose item names one test exactly, as
`tests/<level>/<file>.test <test name>` (no pattern), and whose last cell
gives its reason. `tests/all.tcl` still runs it. Its failure does not fail
the run: it is printed, with its reason, in the listed misses that CI
prints after this list (from `build/reports/misses.txt`), with the count of
listed tests. Any other failing test fails the run.

- On the list: a test fails and its fix is not in this change. Add its row
  with the reason (what fails: the rule, figure or cell, and why); never
  change the test or swap it for one that passes. A gate that fails one of
  the kit's known-good cells (`tests/*/known_good_*.test`) is a defect of
  the gate: its row names the rule and the cell.
- Off the list: when the run prints `PASSES NOW` for a listed test, remove
  its row, in the change that made it pass.
- A row naming a test file that does not exist, or a test that its file
  does not have, fails the run; so does a list that cannot be read (a row
  without three cells, an empty cell, a pattern, a kind other than
  `listed miss` that speaks of a miss, a test listed twice).

`tests/format/misses.test` shows each of these on a copy of the runner
with a planted test file and a planted list.

## The list

| item | kind | status and reason |
|---|---|---|
| Lab: static configuration latch with reset | milestone 1 lab | not built |
| Lab: Input-Low-Initializer (transmission gate plus discharge nfet) | milestone 1 lab | not built |
| Fault: the ILI discharge contact removed | milestone 1 fault | not built (needs the ILI lab) |
| Margin at -40/27/125 C over tt and ss for the latch and ILI labs | milestone 1 figures | not built (labs not built) |
| Liberty arcs from Dis and Ct for the latch and ILI labs | milestone 1 views | not built |
| Cell: regenerative initializer with a tristate inverter | milestone 2 cell | not built |
| Cell: polymorphic AO21-OA21 (transistor count against the CMOS pair) | milestone 2 cell | not built |
| Block: a chain of configuration latches driving the polymorphic gates, using every cell, routed on sky130hs | milestone 2 block | not built (the routed block, block/, uses the AND3-OR3, the threshold inverter and hs cells) |
| Cell: 4-input LUT mux tree of transmission gates | milestone 3 cell | not built |
| Cell: switch-box pass-gate cell controlled by a configuration bit | milestone 3 cell | not built |
| Cell: CBML gate whose output holds until the next evaluation | milestone 3 cell | not built |
| Tile: the 4-LUT and switch box as a tiny eFPGA tile | milestone 3 tile | not built |
| Drives: gravik__and3or3_1 has one drive (the _1 output inverter) | library | further drives not built |
| Liberty: internal power of the input pins (energy when an input switches and F does not) | view | not characterized; the Liberty has rise_power/fall_power on the arcs only |
| LEF: aggressor pins A, B, C, Ct usable by the router as written | view | the pins' PORT geometry is the whole met1/met2 finger comb; the block flow routes them through a routing abstract written at run time (gravik/block.tcl, routing_lef) |
| Victim margin at fanout 4 | figure (reported, no limit set) | -82 to -6 mV at every corner: one threshold inverter per victim |
| gravik__and3or3_1 area below its CMOS equivalent | figure (no limit set) | 36.76 um2 against 33.57 um2 for sky130_fd_sc_hs__and3_1 + or3_1 + mux2_1 (docs/reports/kit_comparison.md): the coupling field lies beside the devices, not over them |
| gravik__thinv_1 Y rise delay beside sky130_fd_sc_hs__inv_1 | figure (no limit set; short of the kit cell) | 124.0 ps at fanout 1 and 293.1 ps at fanout 4 against 62.1 and 107.7 ps (docs/reports/thinv_kit_comparison.md, run 2026-12-17 14:36 UTC): the weak pfet_01v8_hvt pull-up that sets the low trip |
| gravik__thinv_1 Y rise transition beside sky130_fd_sc_hs__inv_1 | figure (no limit set; short of the kit cell) | 105.5 ps at fanout 1 and 340.3 ps at fanout 4 against 51.2 and 108.1 ps (same run) |
| gravik__thinv_1 leakage with A=0 beside sky130_fd_sc_hs__inv_1 | figure (no limit set; short of the kit cell) | 7.455 pW against 7.236 pW (3 % more; same run); with A=1 it is 7.294 pW against 598.2 pW |
| gravik__and3or3_1 threshold inverter sizing | cell change (found, not made) | a pfet_01v8_hvt W of 0.44 um (0.84/0.44) gives about 109.9 mV least margin against 107.1 mV today, from DC sweeps on copies of its extracted netlists with the devices resized (not redrawn); the issue keeps the AND3-OR3 as it is |
| Abutment array: cells flipped left-right | check (not built) | scripts/abut.py places our cells unflipped (rows mirrored about x only); LEF SYMMETRY X Y lets a placer flip them left-right |
