# Lab: a polymorphic AND3-OR3 crosstalk gate in SKY130

You draw one standard cell, `gravik__and3or3_1`, as a Magic Tcl script, and
the checker builds it, extracts it and grades it. Start from
`labs/and3or3/stub.tcl`, which draws the row template and the power pins.

## The cell

- Pins: inputs `A B C Ct Dis`, output `F`, power `VPWR VGND VPB VNB`.
  The extracted `.subckt` port order is `A B C Ct Dis VGND VNB VPB VPWR F`
  (ports 1 to 10, as the stub numbers them).
- Function: `F = !Dis & (Ct ? A|B|C : A&B&C)`. The inputs are low while
  `Dis` is high, and rise at most once per evaluation.
- Row: height 3.33 um, site `unit` 0.48 um wide; the cell abuts the
  `sky130_fd_sc_hs` cells (same rails, wells and implant edges).
- The schematic LVS compares against is `labs/and3or3/gravik__and3or3_1.spice`:
  five transistors, and the coupling drawn in metal.

## The circuit

The gate is the AND3-OR3 gate of section III ("Cross-talk polymorphic
logic gates", Fig. 4(ii)) of the paper *Crosstalk based Fine-Grained
Reconfiguration Techniques for Polymorphic Circuits*: the aggressor lines
A, B and C are coupled to the victim net Vi with one unit of coupling
capacitance each, and the control aggressor Ct with two units. A discharge
nfet, gated by Dis, holds Vi at VGND between evaluations. When the inputs
rise, each one couples charge into the floating Vi; a threshold inverter
reads Vi into FI, and an output inverter drives F.

The dissertation *CROSSTALK COMPUTING: CIRCUIT TECHNIQUES, IMPLEMENTATION,
AND POTENTIAL APPLICATIONS* explains why this works. Chapter 8 ("Crosstalk
polymorphic circuits", section 8.1) writes the victim voltage as
V_Vi = (Cc / CT) VDD (m + w_Ct L_Ct): with Ct low, the gate switches only
when m reaches k = 3 (AND3, margin function CT_M(3 Cc)); with Ct high, the
two units of Ct leave k − w_Ct = 1, so any one input switches it (OR3,
CT_M(1 Cc)). Section 10.2 ("PVT variation analysis") shows that a 3-input
gate's victim has four levels about 300 mV apart, so about 150 mV of noise
margin. Process and temperature shift the inverter's trip point, and the
gate works only while that margin is larger than the shift. Section 10.2.3
adds that higher-threshold devices make the trip point less sensitive.

## The margin

The checker computes the margin from your extracted cell with parasitics,
as `docs/specification.md` ("Victim margin") defines it:

    V(m)   = m · Cc / (Cint + CL) · VDD
    margin = min(V(3) − Vtrip, Vtrip − V(2))

Cc is the coupling capacitance from one aggressor pin to Vi, read from the
extraction. With unequal couplings, V(3) is the least V over the input
sets of weight 3 (A B C, A Ct, B Ct, C Ct), which must switch the gate.
V(2) is the greatest over the sets of weight 2 (A B, A C, B C, Ct), which
must not. Cint is all the capacitance on Vi: wiring, the discharge drain,
the inverter's gate. CL is the extra load: 0 at fanout 1. Vtrip is the
threshold inverter's trip point from the extracted netlist. The margin must
be at least 100 mV at fanout 1 for every process (tt, ss), temperature
(−40, 27, 125 °C) and RC style (nom, hrhc, lrlc).

Two things follow. First, the ratio Cc / (Cint + CL) sets where V(2) and
V(3) fall: more coupling raises both, and a larger Vi node lowers both.
Second, Vtrip must lie between them. The reference cell gets a low trip
point from an `nfet_01v8_lvt` (W 0.84) against a `pfet_01v8_hvt` (W 0.42).

How far to trust Cc: Magic computes the coupling between facing fingers
from a per-layer sidewall model, and extractors disagree on it by a factor
of 2. The project checks Magic against a two-dimensional field solve of
finger arrays like yours (`docs/specification.md`, "Coupling against the
field solve"; setup fails on a Magic that is off by more than 15 %). For
stacked met1+met2 fingers at 0.14 um spacing the solve gives about 10 %
more coupling than Magic 8.3.629 (249.3 against 226.5 aF per um in the
CI run of commit 92d74d9 on 2026-12-17). The margin table in CI shows
the reference's margin at the field-solved coupling beside the judged
rows; your grade uses Magic's numbers.

## Drawing rules of the lab

- Units: write every coordinate in um. The driver sets `units microns` and
  `snap internal` before your script runs. The stub's helper `r layer x1 y1
  x2 y2` writes the coordinates with the suffix `um`
  (`box values 0.24um ...`).
- Your script runs in the checker's **sandbox**: a Tcl safe interpreter
  with only Magic's `box` (as `box values x1 y1 x2 y2`), `paint`, `erase`,
  `label`, `port` (`make`, `class`, `use`, `shape`, `index`) and `property`
  (`FIXED_BBOX`, `MASKHINTS_*`, `LEFclass`, `LEFsite`, `LEFsymmetry`).
  The Tcl commands you may use are `set expr if for foreach while proc
  return break continue list lindex llength lappend lrange linsert lreplace
  lreverse lassign lset lsort lsearch concat join split append unset incr
  global upvar error format string dict` and `puts` (text only). Any other
  command is refused: `exec`, `open`, `source`, `load`, `interp`, `rename`,
  `namespace`, `info`, `uplevel`, `save`, `gds`, `quit` and the rest. So
  are `dict for`, `string match` or `lsearch` with more than two `*`,
  `lsearch -regexp`, and `format` widths over 999. Options of `lsearch`
  and `string is` must be written out in full (`-exact`, not `-ex`).
- The run is limited by a count of commands, with every loop iteration
  counted. An endless loop, or a recursion over 200 levels deep, stops the
  script with a message that gives its line.
- Magic prints a layer name it does not know and then goes on, so a typo
  in a layer name is not an error. The rebuild criterion lists the layers
  your cell lacks.

## What the checker grades

| criterion | points | what passes |
|---|---|---|
| sandbox | 5 | the script runs to its end in the sandbox, within the count, with no refused command |
| rebuild | 5 | the cell is saved with its layers (wells, diffusion, the four device types, poly, contacts, li1, mcon, met1) and the ports A B C Ct Dis F VPWR VGND VPB VNB, and its boundary (FIXED_BBOX) |
| drc_magic | 10 | Magic `drc(full)`: no error, next to taps and next to `sky130_fd_sc_hs` cells |
| drc_klayout | 10 | KLayout `sky130A_mr.drc` (feol, beol, offgrid): no error |
| lvs | 10 | netgen LVS against the schematic, with the port order |
| weights | 10 | coupling weights A:B:C:Ct = 1:1:1:2, each within 5 % at every RC style |
| margin | 20 | the margin above, ≥ 100 mV at every corner and RC style |
| function | 10 | the 16 (Ct, A, B, C) cases at both Liberty corners equal the Verilog model |
| lef_access | 10 | every signal pin has an access point on the li1 tracks (x = 0.24 + 0.48 i, y = 0.185 + 0.37 j) that no other net's metal covers |
| uniqueness | 10 | the layout is identical to no kit cell (XOR) |

A criterion that cannot run scores 0, and its miss says why (`could not
run: ...`). The criteria after rebuild are graded only when rebuild has
full marks: an empty row is DRC clean, so on an incomplete cell they still
run and report, but score 0.

## Running the checker

    tclsh labs/and3or3/check.tcl my_cell.tcl
    tclsh labs/and3or3/check.tcl my_cell.tcl -out build/lab/mine -report mine.txt
    tclsh labs/and3or3/check.tcl my_cell.tcl -only {sandbox rebuild lvs}

The checker prints a score per criterion, the total and the list of
misses. Its files go to `build/lab/and3or3/<script name>/`, or to the
folder `-out` names:

- `cell/`: your cell, `.mag` and `.gds`, and `sandbox.log` with Magic's
  messages;
- `extract/`: the extracted netlists;
- one folder for each gate's reports.

`-only` runs only the criteria it names. The others score 0 and are listed
as not run.

The checker exits with 0 whenever it ran, misses or not. It exits with 2
only when it could not run itself: bad arguments, no gravik package, or no
Magic.
