# Gravik specification

The project's limits. Every value that the code uses is a row below whose
first column names it as `section.key` of `gravik/config.tcl`;
`tests/format/spec.test` reads these rows and fails on any value that differs
from the code's, and on any row or configuration value that has no partner.
An issue or a person does not set a limit: this file does.

## Template

The cells abut the kit's high-speed cells (sky130_fd_sc_hs, as the OpenROAD
platform files under `$FLOW_HOME/platforms/sky130hs` give them).

| key | value | unit | meaning |
|---|---|---|---|
| `template.row_height` | 3.33 | um | row height, the hs LEF's site `unit` |
| `template.site` | unit | - | placement site |
| `template.site_width` | 0.48 | um | site width; every cell's width is a multiple |
| `template.met1_pitch` | 0.37 | um | met1 track pitch |
| `template.li1_track_x_offset` | 0.24 | um | first vertical li1 pin track |
| `template.li1_track_x_pitch` | 0.48 | um | vertical li1 pin track pitch |
| `template.li1_track_y_offset` | 0.185 | um | first horizontal li1 pin track |
| `template.li1_track_y_pitch` | 0.37 | um | horizontal li1 pin track pitch |
| `template.vgnd_met1` | -0.245 0.245 | um | VGND met1 rail, y from-to |
| `template.vpwr_met1` | 3.085 3.575 | um | VPWR met1 rail, y from-to |
| `template.vgnd_li1` | -0.085 0.085 | um | VGND li1 rail |
| `template.vpwr_li1` | 3.245 3.415 | um | VPWR li1 rail |
| `template.nwell_y` | 1.66 3.52 | um | nwell, y from-to |
| `template.nwell_x_overhang` | 0.19 | um | nwell past each side of the cell |
| `template.nsdm_y` | -0.19 1.66 | um | n+ implant, y from-to, over the cell's width (x 0 to W) as the hs cells draw it |
| `template.psdm_y` | 1.66 3.52 | um | p+ implant, y from-to, likewise |
| `template.tap_cell` | sky130_fd_sc_hs__tapvpwrvgnd_1 | - | well tap used in rows and tests |
| `template.fill_cells` | sky130_fd_sc_hs__fill_1 sky130_fd_sc_hs__fill_2 sky130_fd_sc_hs__fill_4 sky130_fd_sc_hs__fill_8 | - | fill cells |
| `template.tie_cell` | sky130_fd_sc_hs__conb_1 | - | tie cell |

A pin's access point is a point of the li1 track grid above where the pin's
li1 covers a 0.17 um square centred on the point and no other net's met1 or
met2 comes within 0.17/2 + 0.06 + 0.14 = 0.285 um of it (an mcon, its met1
enclosure and the met1 spacing).

## Devices

| key | value | unit | meaning |
|---|---|---|---|
| `devices` | nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_hvt | - | the only devices a cell may use (sky130_fd_pr__ prefix) |

## Cell descriptions

Each lab folder holds its cell's description, `labs/<lab>/cell.tcl` (the
keys are listed in `gravik/cells.tcl`): name, kind, CI group, pins with
direction and use, port order, function, Verilog model expression, the
stimulus protocol, the Liberty arcs with the stimulus each needs, the
fixed faults, and for a crosstalk cell its victim net, weights and k. The
sign-off steps under `gravik/` read the descriptions and name no cell and
no pin list of their own (`tests/format/cells.test` greps for them). A
cell's port order, weights and targets are rows below, under the cell's
name; `tests/format/spec.test` compares them with the descriptions.

CI checks the cells in groups, in this order: `central` (the crosstalk
cells and the threshold inverter that every crosstalk gate contains, with
the routed block), `sequential` (cells with state and their Liberty arcs),
`other`. A group runs only after the groups before it passed; a group not
run is printed as not run.

## Pin order

| key | value | unit | meaning |
|---|---|---|---|
| `ports.gravik__and3or3_1` | A B C Ct Dis VGND VNB VPB VPWR F | - | .subckt port order: inputs, the kit's power pins, output |
| `ports.gravik__thinv_1` | A VGND VNB VPB VPWR Y | - | .subckt port order of the threshold inverter |

## Corners and RC styles

| key | value | unit | meaning |
|---|---|---|---|
| `margin.vdd` | 1.80 | V | supply for the margin |
| `margin.processes` | tt ss | - | process corners of the margin |
| `margin.temperatures` | -40 27 125 | C | temperatures of the margin |
| `margin.rc_styles` | nom hrhc lrlc | - | RC styles of the margin: all three at every corner |
| `rc_styles.nom` | ngspice() | - | Magic extraction style, nominal |
| `rc_styles.hrhc` | ngspice(hrhc) | - | high-C |
| `rc_styles.lrlc` | ngspice(lrlc) | - | low-C |
| `liberty.corners.tt_027C_1v80` | process tt temp 27 vdd 1.80 rc nom | - | Liberty and function corner, paired with the nominal RC style |
| `liberty.corners.ss_125C_1v60` | process ss temp 125 vdd 1.60 rc hrhc | - | Liberty and function corner, paired with the high-C style |
| `block.corners` | tt_027C_1v80 nom ss_125C_1v60 hrhc | - | corner and RC-style pairs of the block's timing |

## Victim margin

For a gate with margin function CT_M(k Cc) (the AND3-OR3 gate: k = 3) and
aggressor weights w_p:

- V(S) = (sum of Cc_p over the pins p of S) / (Cint + CL) * VDD;
- V(k) is the least V(S) over the sets S of weight k (they must turn the gate
  on), V(k-1) the greatest over the sets of weight k-1 (they must not);
- margin = min(V(k) - Vtrip, Vtrip - V(k-1)).

Cc_p is read per aggressor pin from Magic's extraction with parasitics (the
sum of the capacitors between the pin and Vi). Cint is the total effective
capacitance on Vi: the charge into Vi while a source drives it from 0 to
Vtrip, with every aggressor and Dis at 0 V, divided by Vtrip, simulated on
the extracted netlist. Vtrip is the DC input of the extracted threshold
inverter at which FI crosses VDD/2, at the same corner. CL is the victim's
extra load: 0 at fanout 1, and (fanout - 1) times the threshold inverter's
input capacitance (its gate charge from 0 to Vtrip with its load stage,
divided by Vtrip) at fanout 4.

| key | value | unit | meaning |
|---|---|---|---|
| `margin.limit_mv` | 100.0 | mV | least margin at the judged fanout over every process, temperature and RC style |
| `margin.fanouts` | 1 4 | - | fanouts in the margin table |
| `margin.judged_fanout` | 1 | - | the fanout the limit applies to; fanout 4 is reported as the victim's sensitivity to load |
| `margin.formula_vs_transient_mv` | 60.0 | mV | the formula's V(k) and V(k-1) agree with the transient's peak victim levels within this |
| `margin.settled_beyond_trip_mv` | 50.0 | mV | the settled victim level after the threshold inverter switches stays at least this beyond the trip |

The transient tolerance covers what the formula leaves out: the charge that
Dis injects into Vi as it falls (tens of mV below ground) and the device
capacitance's dependence on voltage.

## Coupling against the field solve

Every figure of a crosstalk cell rests on the coupling that Magic extracts
between facing fingers. The coupling check (`gravik/coupling.tcl`) compares
it with a two-dimensional field solve of the fingers' cross-section, and
`scripts/setup.sh` runs it: a Magic whose extraction fails it fails setup,
which names the Magic version it found.

The field solver (`scripts/field2d.py`, Python with NumPy and SciPy) uses
finite differences on a graded rectilinear grid: a potential at each node,
a permittivity in each grid cell, the five-point finite-volume stencil;
conductors are nodes held at a fixed potential, the substrate is a grounded
plane, and the domain's other edges carry no flux. The charge on each
conductor (the net flux out of its nodes) with each conductor in turn at
1 V gives the capacitance matrix per unit length.

The stack. Each metal level's bottom and thickness are read from the
height line of its Magic type in the kit's Magic technology file
(`field.metals`). The dielectrics, their permittivities and the conformal
films are those of the sky130A process stack that KLayout-PEX 0.6.12 ships
(its sky130A technology, section process_stack), written here once. A
planar dielectric fills from one plane to another (`ground`: the grounded
plane; a metal level: that level's bottom; `top`: the domain's top): the
dielectric laid after a metal level fills the gaps between its shapes. A
conformal film lies around each shape of the metal (or film) it is on:
`over` thick on the shape's top, `side` on its sides, and `no_metal` on
the plane the metal stands on, away from the metal. The stack's films of
the MiM capacitor metals (capild3, capild4) are not written here: no
fixture draws a MiM capacitor.

| key | value | unit | meaning |
|---|---|---|---|
| `field.metals` | poly allpoly li1 allli met1 allm1 met2 allm2 met3 allm3 met4 allm4 met5 allm5 | - | each metal level and the Magic type whose height line gives it |
| `field.ground_z` | 0.0 | um | the grounded plane: the wells' surface of Magic's height lines |
| `field.planar.fox` | 4.632 ground poly | k, from, to | field oxide |
| `field.planar.psg` | 3.9 poly li1 | k, from, to | PSG |
| `field.planar.nild2` | 4.05 li1 met1 | k, from, to | NILD2, around li1 and up to met1 |
| `field.planar.nild3` | 4.5 met1 met2 | k, from, to | NILD3, between the met1 shapes and up to met2 |
| `field.planar.nild4` | 4.2 met2 met3 | k, from, to | NILD4 |
| `field.planar.nild5` | 4.1 met3 met4 | k, from, to | NILD5 |
| `field.planar.nild6` | 4.0 met4 met5 | k, from, to | NILD6 |
| `field.planar.air` | 2.94 met5 top | k, from, to | the stack's top layer, named air there |
| `field.conformal.iox` | 3.9 poly 0 0.006 0 | k, on, over, side, no_metal (um) | poly's oxide |
| `field.conformal.spnit` | 7.5 iox 0.121 0.0431 0 | k, on, over, side, no_metal | poly's nitride spacer, over iox |
| `field.conformal.lint` | 7.3 li1 0.075 0.075 0.075 | k, on, over, side, no_metal | li1's nitride |
| `field.conformal.nild3c` | 3.5 met1 0 0.03 0 | k, on, over, side, no_metal | met1's sidewall film |
| `field.conformal.nild4c` | 3.5 met2 0 0.03 0 | k, on, over, side, no_metal | met2's sidewall film |
| `field.conformal.topox` | 3.9 met5 0.09 0.07 0 | k, on, over, side, no_metal | met5's oxide |
| `field.conformal.topnit` | 7.5 topox 0.54 0.3777 0.4223 | k, on, over, side, no_metal | the top nitride, over topox |
| `field.domain_um` | 30 30 | um | half-width and height of the solved domain |
| `field.h_um` | 0.01 | um | grid spacing near the conductors |
| `field.grade` | 0.25 | - | growth of the spacing per um of distance from the conductors |
| `field.refine` | 8 | - | the spacing falls to h / refine at a conductor's edges |
| `field.analytic_tolerance_pct` | 0.5 | % | the solver against three analytic cases at this grid: parallel plates with two dielectrics in series, a coaxial line, coplanar strips of no thickness |
| `field.convergence_pct` | 0.2 | % | the met1 fixture's coupling at h and at h/2 agrees within this |

The fixtures (`tests/cases/coupling/fixtures.tcl`) are finger arrays of the
kinds and spacings the cells draw: li1 (0.17 um wide at 0.17 um), met1
(0.14 at 0.14) and stacked met1+met2 (0.14 at 0.14, the AND3-OR3's
coupling field), five fingers each. Each is drawn in Magic at two lengths
and extracted at every RC style by the cells' own extraction; the coupling
per um of facing edge is the middle finger's coupling to its neighbour at
the longer length less that at the shorter, over the difference of the
lengths, so that the finger ends drop out.

| key | value | unit | meaning |
|---|---|---|---|
| `coupling.lengths_um` | 10 20 | um | the two finger lengths of each fixture |
| `coupling.tolerance_pct` | 15.0 | % | Magic's coupling per um of each fixture at every RC style within this of the field solve; half or double the solved value fails |

The difference that remains. The check compares the long straight part of
parallel fingers in two dimensions: it leaves out the finger ends, bends,
buses and pads (three-dimensional fields, which neither the fixtures'
difference nor the 2D solve holds), the coupling to fingers beyond the
nearest, and any variation of the dielectrics (the solve is at the stack's
nominal values; Magic's high-C and low-C styles are compared with the same
nominal solve). In the CI run of commit 92d74d9 on 2026-12-17 on this
machine (Magic 8.3.629, `tests/extract/coupling.test`), Magic's nominal style was 9.6 % low on the
met1 array, 9.2 % low on the stacked array and 5.6 % high on li1; its
high-C style up to 11.5 % high; and its low-C style gave more coupling
than the nominal on both metal fixtures, so the RC styles do not bracket
the sidewall coupling, and no order of them is judged.

The margin table of each crosstalk cell gains rows at the field-solved
coupling (rc `field`): each nominal row with every aggressor's Cc
multiplied by the field solve over Magic's nominal coupling of the
fixture of the cell's finger kind (its description's `fingers`), Cint
raised by the coupling added, and the formula recomputed. They are
reported, not judged: the fixture's factor is applied to all of the cell's
coupling, its fingers' ends, buses and pads included, which the 2D solve
does not hold.

## Coupling weights

| key | value | unit | meaning |
|---|---|---|---|
| `weights.gravik__and3or3_1` | A 1 B 1 C 1 Ct 2 k 3 | - | aggressor weights and the margin function's order |
| `weights.tolerance_pct` | 5.0 | % | each pin's Cc within this of weight x unit, the unit being the mean of Cc_p / w_p |

## Threshold inverter

The threshold-inverter lab (`gravik__thinv_1`) is judged by its trip point
against the victim levels of the AND3-OR3 reference at the same process,
temperature and RC style: margin = min(V(k) - Vtrip, Vtrip - V(k-1)), its
own DC trip (the input at which Y crosses VDD/2) in place of the gate's,
against `margin.limit_mv` at `margin.judged_fanout` over every RC style.
It is measured beside the kit's `sky130_fd_sc_hs__inv_1`
(`docs/reports/thinv_kit_comparison.md`); its targets there:

| key | value | unit | meaning |
|---|---|---|---|
| `targets.gravik__thinv_1` | trip_spread_vs_kit 1.0 sites_max 2 | - | trip spread (greatest minus least trip over tt/ss x -40/27/125 C) at most this times inv_1's; width at most this many sites (inv_1 has 3) |

Every other figure of the comparison is stated as it comes out.

## Liberty

| key | value | unit | meaning |
|---|---|---|---|
| `liberty.slew_lower_pct` | 20.0 | % | lower slew threshold, rise and fall |
| `liberty.slew_upper_pct` | 80.0 | % | upper slew threshold |
| `liberty.delay_pct` | 50.0 | % | delay threshold, input and output |
| `liberty.index_1_ns` | 0.02 0.1 0.4 | ns | input transition index |
| `liberty.index_2_pf` | 0.001 0.005 0.02 | pF | output load index |
| `liberty.regen_rel_pct` | 1.0 | % | regeneration: a committed figure within this or |
| `liberty.regen_abs_ps` | 0.5 | ps | this (whichever is larger) of the regenerated one |
| `liberty.resim_rel_pct` | 5.0 | % | re-simulation by a separately written bench: within this or |
| `liberty.resim_abs_ps` | 2.0 | ps | this, whichever is larger |

## Function

The function gate samples the cell's output in every case (every
combination of the description's case pins: the 16 (Ct, A, B, C) cases of
the AND3-OR3, the two levels of A of the threshold inverter) and in the
rest state (Dis high for a crosstalk cell; every input low otherwise), on
the extracted netlist at both Liberty corners, against the description's
function and the Verilog model.

| key | value | unit | meaning |
|---|---|---|---|
| `function.low_pct` | 30.0 | % of VDD | the output below this reads 0 |
| `function.high_pct` | 70.0 | % of VDD | the output above this reads 1; between the two it is undecided, a failure |
| `function.load_ff` | 5.0 | fF | load on the output in the function bench |

## Lab sandbox

| key | value | unit | meaning |
|---|---|---|---|
| `lab.command_limit` | 1000000 | commands | a submission may run this many Tcl commands, loop iterations counted (the AND3-OR3 reference uses 2,764) |
| `lab.recursion_limit` | 200 | levels | nesting depth of the sandbox |

## LVS

| key | value | unit | meaning |
|---|---|---|---|
| `lvs.w_tolerance_pct` | 1.0 | % | device W tolerance (the kit's netgen setup: tolerance w 0.01) |
| `lvs.l_tolerance_pct` | 1.0 | % | device L tolerance (l 0.01) |

## Block

| key | value | unit | meaning |
|---|---|---|---|
| `block.clock_period_ns` | 10.0 | ns | virtual clock period of the block's SDC |
| `block.input_delay_ns` | 1.0 | ns | input delay on every input |
| `block.output_delay_ns` | 1.0 | ns | output delay on every output |
| `block.derate_early` | 0.95 | - | set_timing_derate -early |
| `block.derate_late` | 1.05 | - | set_timing_derate -late |
| `block.max_transition_ns` | 1.5 | ns | set_max_transition on the design |
| `block.max_capacitance_pf` | 0.1 | pF | set_max_capacitance on the design |

## CI

A CI run (`bash .ci/run` on a fresh clone, with an empty `HOME`) finishes
within 60 minutes on the project's machine; README.md gives the measured
time and the run that gave it. This is measured, never a timed test.
