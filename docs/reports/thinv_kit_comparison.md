# Kit comparison: gravik__thinv_1 beside sky130_fd_sc_hs__inv_1

gravik__thinv_1, the low-trip threshold inverter of the second lab, built from
labs/thinv/reference.tcl (gravik/template.tcl) and extracted by Magic (gravik/extract.tcl,
RC style nom); sky130_fd_sc_hs__inv_1 extracted from the hs GDS the same way. Both
netlists run through the same ngspice benches (scripts/kit_compare_thinv.tcl;
one thread a run, at most two runs at once). The kit's Liberty is not used.

Run: 2026-12-17 14:36 UTC, command `tclsh scripts/kit_compare_thinv.tcl`. Every figure below comes from that one run.

Bench: SKY130 models of gravik/sim.tcl. Trip: DC sweep of A, the A level where Y
crosses VDD/2, VDD 1.80 V, at the margin's processes
(tt, ss) and temperatures (-40, 27, 125 C), Y loaded
by one extracted sky130_fd_sc_hs__inv_1. The other figures at tt_027C_1v80 (tt, 27 C,
VDD 1.80 V): A rises at 1.0 ns and falls at 4.0 ns, a linear ramp of 0.1 ns
from 20.0 to 80.0 % of VDD, Y loaded by 1 or 4 extracted sky130_fd_sc_hs__inv_1 inputs whose outputs are
loaded by nothing (the loads have their own supply). Delays: A 50 % to Y 50 %;
transitions: Y between 20.0 and 80.0 % of VDD.

## Size

Transistors from the extracted netlists; width and area from the source named in the
last column; sites of 0.48 um. Not ngspice figures.

| cell | transistors | width (um) | sites | area (um2) | area from |
| --- | --- | --- | --- | --- | --- |
| gravik__thinv_1 | 2 | 0.96 | 2 | 3.1968 | LEF SIZE (views/lef/gravik__thinv_1.lef) |
| sky130_fd_sc_hs__inv_1 | 2 | 1.44 | 3 | 4.7952 | hs LEF SIZE |

## Trip point (ngspice, DC)

A level (mV) where Y crosses VDD/2; RC style nom. Spread = greatest - least over the six corners.

| corner | gravik__thinv_1 (mV) | sky130_fd_sc_hs__inv_1 (mV) | gravik__thinv_1 - sky130_fd_sc_hs__inv_1 (mV) |
| --- | --- | --- | --- |
| tt -40 C | 682.5 | 763.1 | -80.6 |
| tt 27 C | 681.7 | 787.1 | -105.3 |
| tt 125 C | 685.4 | 828.5 | -143.1 |
| ss -40 C | 691.2 | 780.1 | -88.9 |
| ss 27 C | 695.0 | 805.8 | -110.9 |
| ss 125 C | 697.9 | 848.3 | -150.5 |
| greatest | 697.9 | 848.3 | -150.5 |
| least | 681.7 | 763.1 | -81.4 |
| spread (greatest - least) | 16.1 | 85.2 | -69.1 |

## Timing (ngspice, tt_027C_1v80)

Y rise delay: A falling 50 % to Y rising 50 %; Y fall delay: A rising 50 % to Y falling 50 %.

| figure | gravik__thinv_1 (ps) | sky130_fd_sc_hs__inv_1 (ps) | gravik__thinv_1 / sky130_fd_sc_hs__inv_1 |
| --- | --- | --- | --- |
| Y rise delay, fanout 1 | 124.0 | 62.1 | 1.997 |
| Y fall delay, fanout 1 | 25.4 | 30.9 | 0.823 |
| Y rise transition, fanout 1 | 105.5 | 51.2 | 2.061 |
| Y fall transition, fanout 1 | 29.4 | 30.8 | 0.954 |
| Y rise delay, fanout 4 | 293.1 | 107.7 | 2.723 |
| Y fall delay, fanout 4 | 56.7 | 61.2 | 0.926 |
| Y rise transition, fanout 4 | 340.3 | 108.1 | 3.149 |
| Y fall transition, fanout 4 | 53.1 | 54.3 | 0.977 |

## Input capacitance (ngspice, tt_027C_1v80)

Charge the A source delivers during its edge (from the edge's start to 0.5 ns after its end) / VDD,
Y loaded at fanout 1.

| edge | gravik__thinv_1 (fF) | sky130_fd_sc_hs__inv_1 (fF) | gravik__thinv_1 / sky130_fd_sc_hs__inv_1 |
| --- | --- | --- | --- |
| A rising | 1.9383 | 2.9158 | 0.665 |
| A falling | 1.9383 | 2.9160 | 0.665 |

## Leakage (ngspice, DC, tt_027C_1v80)

VPWR power with A held (the DC operating point: the average of a constant), Y loaded at fanout 1.

| state | gravik__thinv_1 (pW) | sky130_fd_sc_hs__inv_1 (pW) | gravik__thinv_1 / sky130_fd_sc_hs__inv_1 |
| --- | --- | --- | --- |
| A=0 (Y=1) | 7.455 | 7.236 | 1.030 |
| A=1 (Y=0) | 7.294 | 598.2 | 0.012 |

## Energy (ngspice, tt_027C_1v80)

VPWR energy over one full input cycle (A rises and falls, 0.5 to 7.0 ns), Y loaded at fanout 1.
The static energy (each state's leakage power x the time the window holds it, split at A's 50 %
crossings) is subtracted from the per-cycle figure and listed apart.

| figure | gravik__thinv_1 (fJ) | sky130_fd_sc_hs__inv_1 (fJ) | gravik__thinv_1 / sky130_fd_sc_hs__inv_1 |
| --- | --- | --- | --- |
| supply energy of the window | 13.5298 | 16.0658 | 0.842 |
| static part (subtracted) | 4.797e-05 | 1.820e-03 | 0.026 |
| energy per rise+fall of A | 13.5298 | 16.0640 | 0.842 |

## Beside sky130_fd_sc_hs__inv_1

Lower is better for every figure below (a smaller trip spread, delay, transition, input
capacitance, leakage, energy, area, site count, transistor count).

- better than sky130_fd_sc_hs__inv_1: Y fall delay at fanout 1 (25.4 ps against 30.9 ps); Y fall transition at fanout 1 (29.4 ps against 30.8 ps); Y fall delay at fanout 4 (56.7 ps against 61.2 ps); Y fall transition at fanout 4 (53.1 ps against 54.3 ps); input capacitance, A rising (1.9383 fF against 2.9158 fF); input capacitance, A falling (1.9383 fF against 2.9160 fF); leakage, A=1 (Y=0) (7.294 pW against 598.2 pW); energy per rise+fall (13.5298 fJ against 16.0640 fJ); area (3.1968 um2 against 4.7952 um2); width (2 sites against 3 sites); trip spread over the six corners (16.1 mV against 85.2 mV).
- worse than sky130_fd_sc_hs__inv_1: Y rise delay at fanout 1 (124.0 ps against 62.1 ps); Y rise transition at fanout 1 (105.5 ps against 51.2 ps); Y rise delay at fanout 4 (293.1 ps against 107.7 ps); Y rise transition at fanout 4 (340.3 ps against 108.1 ps); leakage, A=0 (Y=1) (7.455 pW against 7.236 pW).
- the same as sky130_fd_sc_hs__inv_1: transistors (2 against 2).
- trip point (not better or worse by itself): gravik__thinv_1 trips between 681.7 and 697.9 mV,
  sky130_fd_sc_hs__inv_1 between 763.1 and 848.3 mV.

## Targets of the specification

| target | gravik__thinv_1 | sky130_fd_sc_hs__inv_1 | met |
| --- | --- | --- | --- |
| trip spread over the six corners no larger than sky130_fd_sc_hs__inv_1's (mV) | 16.1 | 85.2 | yes |
| fewer sites than sky130_fd_sc_hs__inv_1's | 2 | 3 | yes |

