# Lab: a low-trip threshold inverter in SKY130

You draw one standard cell, `gravik__thinv_1`, as a Magic Tcl script, and
the checker builds it, extracts it and grades it. Start from
`labs/thinv/stub.tcl`, which draws the row template and the power pins.

## The cell

- Pins: input `A`, output `Y`, power `VPWR VGND VPB VNB`.
  The extracted `.subckt` port order is `A VGND VNB VPB VPWR Y`
  (ports 1 to 6, as the stub numbers them: `A` 1, the power pins 2 to 5,
  `Y` 6).
- Function: `Y = !A`.
- Devices: one `nfet_01v8_lvt` (Magic type `nfetlvt` on `ndiff`) pulls `Y`
  down, one `pfet_01v8_hvt` (Magic type `pfethvt` on `pdiff`) pulls it up.
  No other device.
- Row: height 3.33 um, site `unit` 0.48 um wide; the cell abuts the
  `sky130_fd_sc_hs` cells (same rails, wells and implant edges). The
  target width is two sites (0.96 um); the kit's `sky130_fd_sc_hs__inv_1`
  takes three.
- The schematic LVS compares against is `labs/thinv/gravik__thinv_1.spice`:
  `nfet_01v8_lvt` W 0.77 L 0.15 and `pfet_01v8_hvt` W 0.42 L 0.15.

## What the cell is for

A crosstalk gate has no pull-up or pull-down network: its inputs (the
aggressors) couple charge into a floating victim net, and an inverter
reads the victim. The dissertation *CROSSTALK COMPUTING: CIRCUIT
TECHNIQUES, IMPLEMENTATION, AND POTENTIAL APPLICATIONS* calls that
inverter the gate's threshold function (section 4.1): the victim is read as
1 above the inverter's trip point and as 0 below it. This cell is that
inverter, on its own.

The victim of the AND3-OR3 gate of the first lab rises to about V(k) =
0.8 V when the gate must switch, and to about V(k-1) = 0.55 V when it must
not (k = 3: three units of coupling). Both are under VDD/2 = 0.9 V, so
an inverter balanced for VDD/2 would never see the victim switch; even the
kit's `sky130_fd_sc_hs__inv_1`, whose lvt nfet pulls its trip down to
0.76..0.85 V, sits right on V(k). The trip point has to sit low, in the
middle of the window between V(k-1) and V(k). *Designing Crosstalk Circuits at 7nm*
(section II) makes the same point: a low switching threshold is the key
parameter of the inverter in a crosstalk gate.

A strong pull-down and a weak pull-up lower the trip: a low-threshold
nfet, wide, against a high-threshold pfet at its least width. *CROSSTALK
COMPUTING: CIRCUIT TECHNIQUES, IMPLEMENTATION, AND POTENTIAL APPLICATIONS*,
section 10.2 ("PVT variation analysis"), shows what goes wrong: the
trip point moves with process and temperature, and the gate works only
while the window is wider than that movement; higher-threshold devices
make the trip less sensitive. The window moves too: V(k) and V(k-1) depend
on the extraction's RC style (nom, hrhc, lrlc) and, a little, on
temperature. So the cell's trip must sit in the middle of the window at
every corner, not only at tt and 27 °C.

## The margin

The checker extracts your cell and simulates its DC trip Vtrip: the input
`A` at which `Y` crosses VDD/2, VDD = 1.8 V. It compares that trip with
the victim levels of the AND3-OR3 lab's reference cell, at the same
process, temperature and RC style, as `docs/specification.md`
("Threshold inverter", "Victim margin") defines them:

    margin = min(V(k) − Vtrip, Vtrip − V(k-1))

V(k) and V(k-1) come from the reference's margin table at fanout 1. The
margin must be at least 100 mV for every process (tt, ss), temperature
(−40, 27, 125 °C) and RC style (nom, hrhc, lrlc): 18 rows.

The window is about 0.54..0.58 V (V(k-1)) to 0.80..0.86 V (V(k)); its
middle is at 0.67..0.69 V with the nominal extraction and at 0.71..0.72 V
with lrlc. The two rows that bind are V(k) at nom (the lowest V(k)) and
V(k-1) at lrlc (the highest V(k-1)): the best trip at each corner is halfway
between those two, about 0.685..0.70 V, and no trip does better than about
119 mV. The reference sizing reaches about 110 mV: its trip is 0.682..0.685
V at tt and 0.691..0.698 V at ss.

Two things follow. First, the ratio of the nfet's strength to the pfet's
sets the trip: a wider nfet lowers it, a wider pfet raises it. Second,
the trip's drift with temperature matters as much as its value: the
window drifts down as it gets hot, so a trip that rises with temperature
loses margin at one end. A longer gate changes the drift: a longer pfet
makes it worse, and no gate longer than 0.16 um did better in the sweeps
behind the reference; a longer gate also widens the diffusion past what
two sites hold.

## The template

The stub draws it; keep it as it is (widen `W` in whole sites only if
you must).

- Boundary `0 0 0.96 3.33` (property `FIXED_BBOX`); the width stays a
  whole number of 0.48 um sites.
- n-well y 1.66..3.52, 0.19 um past both side edges; p-well y 0..1.66.
- Implant edges as the hs cells draw them: `MASKHINTS_NSDM` y −0.19..1.66,
  `MASKHINTS_PSDM` y 1.66..3.52, over the cell's width.
- A nitride poly cut band, `MASKHINTS_NPC` y 1.23..1.70 over the cell's
  width, as the hs cells draw it. Magic draws npc 0.1 um around every poly
  contact, and two npc shapes must be 0.27 um apart or merged: put the
  gate's poly contact inside the band, and keep the diffusion contacts
  0.09 um away from it.
- Rails: met1 VGND y −0.245..0.245 and VPWR y 3.085..3.575, li1 0.17 um
  (y −0.085..0.085 and 3.245..3.415), an mcon on every site centre
  (x = 0.24 + 0.48 i) at y 0 and 3.33.
- Power pins as the kit's cells have them: `VGND` and `VPWR` on met1,
  `VNB` on pwell, `VPB` on nwell.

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

## Fitting two sites

The checker places your cell beside itself, mirrored, beside the hs cells,
their tap cell and the AND3-OR3 reference, so the edges matter more than
the inside:

- One column fits in 0.96 um: source contact, gate, drain contact. The
  diffusion is 0.68 um wide (0.04 um past each contact, contacts 0.055 um
  from the gate), and must stay at least 0.135 um inside each side edge:
  diffusions in two cells must be 0.27 um apart. The hs cells and the
  AND3-OR3 reference keep theirs 0.135 um from their edges, and the
  checker places your cell beside both.
- Magic grows the lvtn and hvtp implants 0.18 um around the lvt and hvt
  gates. Two lvtn (or two hvtp) shapes must be 0.38 um apart or merged,
  and an lvt gate and an hvt gate 0.74 um apart. The hs cells' lvtn starts
  0.19 um inside their edges: keep your gates 0.37 um from the side edges,
  start the nfet's gate at y 0.37 or higher (the row below is mirrored
  about VGND), end the pfet's gate at y 2.96 or lower (the row above is
  mirrored about VPWR), and keep the nfet's top and the pfet's bottom
  0.74 um apart.
- The pins: the only li1 tracks in two sites are x 0.24 and x 0.72. A tap
  cell's li1 runs along its edges below y 1.105 and above y 2.205, so your
  li1 stays 0.17 um inside the side edges there; a pin pad may reach its
  track (0.155 um from the edge) between the two.

## What the checker grades

Points are set per criterion; the checker prints them.

- **sandbox**: the script runs to its end in the sandbox, within the
  count, with no refused command.
- **rebuild**: the cell is saved with its layers (wells, diffusion, the
  `nfetlvt` and `pfethvt` devices, poly, contacts, li1, mcon, met1), the
  ports `A Y VPWR VGND VPB VNB` and its boundary (`FIXED_BBOX`).
- **drc_magic**: Magic `drc(full)`, no error, next to taps and next to
  `sky130_fd_sc_hs` cells and the library's other cells.
- **drc_klayout**: KLayout `sky130A_mr.drc` (feol, beol, offgrid), no
  error, in the same arrangements.
- **lvs**: netgen LVS against the schematic, with the port order, and
  only the two allowed devices.
- **function**: `Y` at both levels of `A`, at both Liberty corners
  (tt 27 °C 1.8 V and ss 125 °C 1.6 V), equals the Verilog model.
- **margin**: the trip margin above, at least 100 mV in all 18 rows.
- **lef_access**: `A` and `Y` each have an access point on the li1 tracks
  (x = 0.24 + 0.48 i, y = 0.185 + 0.37 j): the pin's li1 covers the 0.17 um
  square on the point, and no other net's met1 or met2 comes within
  0.285 um of it.
- **uniqueness**: the layout is identical to no kit cell (XOR),
  `sky130_fd_sc_hs__inv_1` in particular.

A criterion that cannot run scores 0, and its miss says why (`could not
run: ...`). The criteria after rebuild are graded only when rebuild has
full marks: an empty row is DRC clean, so on an incomplete cell they still
run and report, but score 0.

## Running the checker

    tclsh labs/thinv/check.tcl SUBMISSION.tcl ?-out DIR? ?-report FILE?

for example

    tclsh labs/thinv/check.tcl my_thinv.tcl
    tclsh labs/thinv/check.tcl my_thinv.tcl -out build/lab/mine -report mine.txt

The checker prints a score per criterion, the total and the list of
misses. Its files go to `build/lab/thinv/<script name>/`, or to the
folder `-out` names:

- `cell/`: your cell, `.mag` and `.gds`, and `sandbox.log` with Magic's
  messages;
- `extract/`: the extracted netlists;
- one folder for each gate's reports.

The checker exits with 0 whenever it ran, misses or not. It exits with 2
only when it could not run itself: bad arguments, no gravik package, or no
Magic.
