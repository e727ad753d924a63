# Gravik

An open teaching library of crosstalk-computing standard cells for SKY130,
as graded Tcl layout labs: the polymorphic AND3-OR3 crosstalk gate
(`labs/and3or3`) and the low-trip threshold inverter that every crosstalk
gate reads its victim with (`labs/thinv`). Each lab ships a reference cell written as a Magic
Tcl script that paints and labels every shape, a stub for the student, and a
Tcl checker that grades a result. The cells abut the kit's high-speed cells
(sky130_fd_sc_hs) on 3.33 um rows and 0.48 um sites.

The physics that plain tools miss: a crosstalk gate computes in drawn metal.
Aggressor lines couple into a floating victim net Vi, and a threshold
inverter reads it. Netgen sees the coupling fingers as wires, so every check
reads the coupling from Magic's extraction with parasitics and recomputes
V(m) = m Cc/(Cint + CL) VDD against the simulated trip point
(docs/specification.md, "Victim margin").

## On a fresh machine

The main job (builds every cell from source and grades each lab's
reference with its checker):

    bash scripts/setup.sh && tclsh scripts/build.tcl && tclsh labs/and3or3/check.tcl labs/and3or3/reference.tcl && tclsh labs/thinv/check.tcl labs/thinv/reference.tcl

The tests (the command that `.ci/run` calls):

    bash scripts/setup.sh && tclsh tests/all.tcl

`tests/all.tcl` builds the cells, then checks them in CI groups, in order:
`central` (the crosstalk cells, the threshold inverter and the routed
block), `sequential`, `other` (`docs/specification.md`, "Cell
descriptions"). A group runs only after the groups before it passed; a
group that did not run is printed as not run. Within a group it runs the
levels format, drc, lvs, extract, cells, lab and block in order (`tclsh
tests/all.tcl lvs` runs one level) and ends with the line 'N passed, N
failed'. A test file run by hand checks every cell, or those named in
`GRAVIK_CELLS` (`GRAVIK_CELLS=gravik__thinv_1 tclsh tests/lvs/lvs.test`);
`tests/all.tcl` clears that variable. Every test runs; a
failing test that `docs/unmet.md` lists as a listed miss (one test named
exactly, with its reason) is printed and does not count as a failure, and
a listed test that passes is reported so that its row is removed
(`docs/unmet.md`, "Listed misses"). `bash .ci/run` runs the same and prints
the reports: the gate results, the margin table, the fault table, the
block's DRC and LVS, the known-good table, the lab score, the unmet list
and the listed misses with this run's result for each.

## Known-good controls

The gates also run on cells whose sign-off is known: the kit's
sky130_fd_sc_hd inv_1, nand2_1, dlxtp_1 (a latch) and mux2_1
(`tests/cases/known_good/controls.tcl`), each copied from the kit's GDS:
both DRC tools beside the hd taps and in a two-row array
(`tests/drc/known_good_drc.test`), Magic's extraction for LVS and at the
three RC styles (`tests/extract/known_good_extract.test`), and LVS against
the kit's CDL (`tests/lvs/known_good_lvs.test`). Every gate must pass them;
one that fails a kit cell is a defect of the gate, and stands on the unmet
list with the rule and the cell until it is mended. Two such defects were
found by these controls and mended in the gates, not in the controls:

- the LVS verdict took any device outside the specification's list for a
  missing cell, so the kit's latch (special_nfet_01v8) failed. The verdict
  now accepts the devices that the kit's netgen setup lists, and the LVS
  gate judges the devices a cell may use as a term of its own (for our
  cells the specification's list, as before; for the kit's cells the kit
  setup's);
- a GDS carries no port order, so Magic's extraction of a kit cell gave
  its ports in label order and the port-order term failed. A cell that
  comes only as GDS now takes its port order from its CDL through Magic's
  `readspice` before extraction; our cells' scripts write their labels in
  the specification's order, as before.

The CDL names devices by their short model names; the LVS gate reads it
through `::gravik::lvs::kit_schematic`, which writes each M line as an X
line of the kit's device with its W and L. The gate still fails each
control with one device W just past the tolerance and with two ports
swapped in its CDL's .subckt line.

The machine needs the EDA tools of this project's machine image on PATH
(Magic, netgen, KLayout with its Python module in `$PYTHON_EXE`, ngspice,
Icarus Verilog, OpenROAD and OpenSTA, Yosys), the sky130A kit in
`$PDK_ROOT` and OpenROAD-flow-scripts in `$FLOW_HOME`; `scripts/setup.sh`
installs the Debian packages it uses (tcl, patch, make, and python3-numpy
and python3-scipy for the field solver) and fails, naming it, when a tool
is missing. It then runs the coupling check and fails when this machine's
Magic fails it.

## The coupling check

Every margin, weight and verdict of a crosstalk cell rests on the sidewall
coupling that Magic extracts between facing fingers, and extractors
disagree on it by a factor of 2. `scripts/setup.sh` runs
`scripts/coupling_check.tcl`: finger arrays of the kinds the cells draw
(li1, met1, stacked met1+met2; `tests/cases/coupling/fixtures.tcl`) are
extracted by Magic at the three RC styles and compared, per um of facing
edge, with a two-dimensional field solve of their cross-section
(`scripts/field2d.py`; the stack from the kit's Magic technology file and
the specification). Each must lie within 15 % of the solve; a Magic that
reads half or double fails setup, which names its version
(docs/specification.md, "Coupling against the field solve"). CI prints
the table, and each crosstalk cell's margin table gains rows at the
field-solved coupling, reported beside the judged rows.

Figures from the CI run of commit 92d74d9 on 2026-12-17 on this machine
(tests/extract/coupling.test, Magic 8.3.629), aF per um of facing edge:

| fixture | field solve | Magic nominal | high-C | low-C |
|---|---|---|---|---|
| li1, 0.17 at 0.17 um | 77.9 | 82.3 | 84.4 | 78.5 |
| met1, 0.14 at 0.14 um | 124.8 | 112.8 | 134.3 | 127.1 |
| met1+met2 stacked, 0.14 at 0.14 um | 249.3 | 226.5 | 277.9 | 261.5 |

## Layout of the repository

- `labs/<lab>/`: one lab per folder: `cell.tcl` (the cell's description:
  pins, ports, kind, function, protocol, Liberty arcs, faults; read by
  every sign-off step), `reference.tcl` (the reference cell), `stub.tcl`,
  `check.tcl` (the lab's criteria and points), the separately written
  schematic, the Verilog model and the handout. `labs/and3or3/`: the
  polymorphic AND3-OR3 gate gravik__and3or3_1; `labs/thinv/`: the
  threshold inverter gravik__thinv_1.
- `gravik/`: one Tcl package, one file per sign-off step (config, cells,
  template, drc, lvs, extract, coupling, margin, sim, function, liberty,
  lef, xor, block, sandbox, signoff, spec, unmet), and the checker frame every lab
  shares (`checker.tcl`). No file there names a cell or a cell's pins.
- `views/`: committed LEF and Liberty.
- `block/`: the routed sky130hs block's sources.
- `tests/`: tcltest files by level; `tests/cases/` holds test inputs the
  project writes, among them the fixed fault list as deliberate-test-bug
  patches (`tests/cases/faults/`), the coupling fixtures and the field
  solver's analytic cases (`tests/cases/coupling/`, `tests/cases/field/`), the kit cells of the known-good
  controls (`tests/cases/known_good/`) and the planted test files of the
  listed-miss test (`tests/cases/misses/`).
- `docs/specification.md`: the project's limits; `docs/unmet.md`: the
  unmet list, with the listed misses and how a case gets on and off it.

## The cell gravik__and3or3_1

Pins A, B, C (coupling weight 1), Ct (weight 2), Dis, F; F = !Dis & (Ct ?
A|B|C : A&B&C) under the protocol that inputs are low while Dis is high and
rise at most once per evaluation. 11.04 x 3.33 um (23 sites, 36.8 um2):
a field of 26 stacked met1+met2 fingers at 0.28 um pitch beside a
2.88 um device column (discharge nfet, nfet_01v8_lvt/pfet_01v8_hvt threshold
inverter, output inverter). The kit's CMOS equivalent
(and3_1 + or3_1 + mux2_1) is 33.57 um2: this cell is larger, because its
coupling field does not lie over the transistors.

Figures from the run of 2026-12-17 (`tclsh tests/extract/margin.test` on
this machine): Cc per unit 2.14 fF (nominal), 2.63 fF (high-C),
2.46 fF (low-C); least victim margin at fanout 1 over tt/ss x -40/27/125 C x
the three RC styles 107.1 mV (low-C, tt, -40 C, V(k-1) side), against the
specification's 100 mV. At fanout 4 the margin is negative at every corner
(-82 to -6 mV): the victim drives one threshold inverter. At the
field-solved coupling (Cc x 1.1008, the stacked fixture's field solve over
Magic's nominal value) the least margin at fanout 1 is 123.7 mV (tt,
-40 C; CI run of commit 92d74d9), a row reported, not judged.

## The cell gravik__thinv_1

The threshold inverter of the second lab: pin A in, Y = !A out, one
nfet_01v8_lvt (W 0.77 um) against one pfet_01v8_hvt (W 0.42 um), L
0.15 um, for a low trip point. 0.96 x 3.33 um (2 sites, 3.20 um2); the
kit's sky130_fd_sc_hs__inv_1 takes 3 sites (4.80 um2). It is judged by its
trip against the AND3-OR3 reference's victim levels at the same process,
temperature and RC style (docs/specification.md, "Threshold inverter").

Figures from the run of 2026-12-17 (`tclsh tests/all.tcl format drc lvs
extract cells lab` on this machine, tests/extract/margin.test): trip
0.682-0.698 V over tt/ss x -40/27/125 C; least margin at fanout 1
110.5 mV (low-C, tt, -40 C, V(k-1) side), against the specification's
100 mV and the AND3-OR3's own 107.1 mV. Beside inv_1
(docs/reports/thinv_kit_comparison.md, run 2026-12-17 14:36 UTC): trip
spread over the six corners 16.1 mV against 85.2 mV; input capacitance
1.94 fF against 2.92 fF; Y fall delay 25.4 ps against 30.9 ps at fanout 1,
but Y rise delay 124.0 ps against 62.1 ps (the weak hvt pull-up; on the
unmet list).

## CI time

Measured with `bash .ci/run` on a fresh clone, `HOME` set to an empty
folder, both cells in the run:

- 1516 s on 8 cores, commit f004614 on 2026-12-17 (677 passed, 0 failed).
  `tests/all.tcl` prints each test file's wall time; the longest in that
  run: faults.test 275 s, lab.test 157 s, margin.test 146 s, block.test
  138 s, garbled.test 119 s, liberty.test 89 s, drc_tools.test 83 s. The
  coupling check takes about 30 s in setup (24 Magic runs and three field
  solves) and the field solver's tests 14 s;
- in an earlier session on 2026-12-17: 796 s on 8 cores (commit c65faa2)
  and 956 s held to 2 cores by `taskset -c 0,1` (commit d5f0b5a), 622
  passed each; the runs that closed that session took 965 s (commit
  e981899, in this folder) and 1532 s (the same commit, in the stop's own
  run), so the same commit's time differs by half between runs on this
  machine. The test files run one after another; the one run held to 2
  cores (956 s) took a fifth longer than the one on 8 (796 s).

The specification's bound for a CI run is 60 minutes.
