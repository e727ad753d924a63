# Kit comparison: gravik__and3or3_1 and its CMOS equivalent

CMOS equivalent: sky130_fd_sc_hs__and3_1 + sky130_fd_sc_hs__or3_1 + sky130_fd_sc_hs__mux2_1
(F = Ct ? or3 : and3), extracted from the hs GDS with Magic (gravik/extract.tcl,
RC style nom) into build/liberty/kit; our cell extracted the same way from
labs/and3or3/reference.tcl.

Run: 2026-12-17 14:49 UTC, command `tclsh scripts/kit_compare.tcl`. Every ngspice figure below comes from that one
run: one deck with both circuits, SKY130 tt models, 27 C,
VDD 1.80 V, the bench of the Liberty characterization
(gravik/liberty.tcl: Dis falls, the side inputs rise, then the related pin; Dis rises at
5.0 ns, the inputs fall at 5.6 ns; a 7.0 ns cycle),
related input transition 0.1 ns (20-80 %), load 0.005 pF. The kit's Liberty is not used.

## Size

From the extracted netlists (transistors) and the LEF SIZE (area); not ngspice figures.

| circuit | transistors | area (um2) |
| --- | --- | --- |
| ours | 5 | 36.76 |
| kit | 28 | 33.57 |

## Delay (ngspice)

Rise: related pin 50 % to F 50 %. Reset fall: ours from Dis rising, the kit (which
has no Dis) from the inputs falling, to F 50 %.

| case | related | side inputs high | ours rise (ps) | kit rise (ps) | ours/kit | ours reset fall (ps) | kit reset fall (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A_or | A | Ct | 248.9 | 200.7 | 1.24 | 207.9 | 171.6 |
| A_and | A | B C | 249.2 | 200.9 | 1.24 | 207.9 | 208.0 |
| Ct | Ct | A | 272.9 | 109.7 | 2.49 | 207.9 | 171.6 |

## Energy per evaluation (ngspice)

One evaluation cycle of the bench (7.0 ns): supply (VPWR) energy and the energy
the ideal input drivers deliver (A B C Ct Dis), in fJ. The static power of the
evaluated state is included for the time the bench holds it; it is listed apart.

| case | ours supply (fJ) | ours inputs (fJ) | ours total (fJ) | kit supply (fJ) | kit inputs (fJ) | kit total (fJ) | ours/kit total | ours static (nW) | kit static (nW) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| A_or | 66.31 | 6.23 | 72.54 | 108.85 | 1.81 | 110.66 | 0.66 | 8868.7 | 104.4 |
| A_and | 66.34 | 6.22 | 72.56 | 117.75 | 4.48 | 122.23 | 0.59 | 8877.6 | 70.6 |
| Ct | 64.63 | 6.24 | 70.86 | 106.74 | 2.17 | 108.90 | 0.65 | 8868.7 | 83.6 |

