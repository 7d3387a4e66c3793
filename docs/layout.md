# The drawn core

ivr_comp, ivr_latch, ivr_switch and ivr_mirror are each drawn by their own placement script,
`layout/CELL.py` (klayout.db, helpers in layout/lib.py, run by `make layout` with $PYTHON_EXE), into
build/gds/CELL.gds: every device at a written coordinate, every net on a written path; nothing reads a
netlist, and LVS compares the GDS with cells/CELL.spice. GDS is never committed; the pictures below are
rendered from the scripts' GDS by `make png` (layout/png.py, KLayout without a window). ivr_ref and
ivr_ladder are not drawn yet: every bench simulates them from their schematics.

Until the comparator issue one general script, layout/draw.py, read the four netlists, placed their
devices in rows and routed every net on channel tracks and metal-3 spines (design review T1); it is
gone. What it gave, against the placement scripts (signoff's figures; the extracted wiring is signoff's
CELL.wiring_fF; draw.py's from the clean-clone CI runs on 9166336 and 0caa17b and from signoff extract
of its GDS, the scripts' from `signoff run signoff/CELL.toml` on the helpers' trees and on this one):

| cell | draw.py: size (um), area (um2), wiring (fF) | script: size (um), area (um2), wiring (fF) | own row, script (tt / ss / ss_hot / ff) |
|---|---|---|---|
| ivr_latch | 12.9 x 18.9, 243, 34 | 12.2 x 8.0, 97.8, 23.2 | latch_sr 0 errors at all four |
| ivr_switch | 35.8 x 65.2, 2,333, 208 | 31.8 x 44.1, 1,402.8, 160.9 | switch_charge 2.93 / 5.34 / 7.08 / 0.80 fC |
| ivr_mirror | 388.1 x 220.7, 85,667, 5,898 | 225.5 x 136.5, 30,792, 5,758 | mirror_monotonic 1 at all four |
| ivr_comp | 49.6 x 38.2, 1,898, 115 (the old three-stage comparator) | 57.3 x 131.0, 7,505, 113.5 (the five-stage comparator at 2.8 uA; the six-stage one: 58.3 x 102.0, 5,946, 118.0) | comp_r6 9.96 / 12.96 / 12.16 / 10.36 ns (six stages: 8.56 / 8.96 / 8.72 / 12.20) |

Every cell: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen) and C
extraction pass in its own configuration (signoff/CELL.toml). The planted layout fault latch_contact
(tests/faults/latch_missing_contact.patch, now a patch of layout/ivr_latch.py that draws XP2's gate
contact without its licon) is caught by LVS.

## Pictures (from build/gds by make png)

ivr_comp: ![ivr_comp](layout-ivr_comp.png)

ivr_latch: ![ivr_latch](layout-ivr_latch.png)

ivr_switch: ![ivr_switch](layout-ivr_switch.png)

ivr_mirror: ![ivr_mirror](layout-ivr_mirror.png)

## ivr_latch and ivr_switch: one placement script each (design review T1, T5)

`layout/ivr_latch.py` and `layout/ivr_switch.py` each draw their cell at written coordinates, every net
on a written path, and read no netlist (LVS compares the GDS with cells/CELL.spice).

- **ivr_latch** (12.2 x 8.0 um): one gate column a net, left to right r, qbi (NOR A), s, qi (NOR B),
  qi (a = not qi), a (q driver), a (c), c (qb driver); the nfets in a p+ ring, the pfets in an n-well
  with its n+ ring, each gate on one metal-2 vertical from the nfet's gate contact up to the pfet's,
  each stage's output on its own vertical 0.6 um right of it. Two metal-1 tracks between the rings carry
  qi, a and c forward and qbi back. The sources drop onto a metal-1 rail inside each ring that meets the
  ring only at its left end, where the supply port is: the ring is the tie, with its own strap.
- **ivr_switch** (31.8 x 44.1 um): nfets in a p+ ring, pfets in an n-well with its n+ ring, every gate
  contacted on the outer side of its row (q, qb and the selects there), so that the analog channel
  between the rings holds only tn's and ts's metal-1 tracks. Each transmission gate's n and p halves
  share their columns (force and steering: pin or isink outside, tn or dump in the centre; sense: pin
  outside, ts in the centre), so tn, ts, each pin, isink and dump cross the channel on one metal-2
  vertical. SENS, REF and DUM are the same block 6.0 um apart (select inverter, force gate, sense gate),
  and the tn and ts tracks extend so that each channel's risers cross them alike (R4). The steering
  pair and the dump diode sit at the left; Cint (31.5 x 31.5 um) above the rows, its top plate on tn by
  one riser and a via stack 1.25 um clear of the bottom plate's metal 3, its bottom plate on VSS by its
  metal-2 strip down the left edge to the p+ ring.

Checks: `signoff run signoff/ivr_latch.toml` and `signoff run signoff/ivr_switch.toml` both end SIGNOFF
PASS (DRC in KLayout and Magic, LVS, extraction, their rows at tt, ss, ss_hot, ff); the planted fault
latch_contact, now a patch of ivr_latch.py that draws XP2's gate contact without its licon, is caught
by LVS (a's net splits: XP2's gate alone).

| cell | area (signoff, um2) draw.py / script | row (tt, ss, ss_hot, ff) draw.py | script |
|---|---|---|---|
| ivr_latch | 242.7 / 97.8 | latch_sr 0 errors; t_sq 0.68, 1.07, 1.00, 0.49 ns | 0 errors; t_sq 0.52, 0.82, 0.77, 0.37 ns |
| ivr_switch | 2332.7 / 1402.8 | q_on 3.47, 2.30, -8.61, 2.53 fC; q_off -3.17, -5.26, -1.00, 0.02 fC | q_on 2.01, 2.08, -7.08, 0.48 fC; q_off -2.93, -5.34, -0.46, 0.80 fC |

Extracted wiring (signoff's CELL.wiring_fF): ivr_latch 34 fF with draw.py, 23.2 now; ivr_switch 208 and 160.9 fF.
switch_charge (the larger edge): 3.47, 5.26, 8.61, 2.53 fC with draw.py's switch, 2.93, 5.34, 7.08, 0.80
fC with the script's. The latch's t_sq is the s-to-q delay at 300 ns on its bench (t_rq 0.41 to 0.34 ns
at tt).

Extracted capacitance (fF, sum of each net's extracted capacitors, `signoff extract`; tn includes its
93 to 98 fF to VSS, most of which is Cint's own plate: the MIM alone, drawn by lib.mim, extracts 86 fF
to VSS and 5 fF to the substrate):

| cell | net | draw.py | script | the script's largest couplings |
|---|---|---|---|---|
| ivr_switch | tn | 114.8 (17.1 without tn-VSS) | 103.2 (10.0 without tn-VSS) | ts 1.56, VDD 1.42, isink 1.09, each pin 1.09 |
| ivr_switch | ts | 15.0 | 7.4 | VDD 1.92, tn 1.56, VSS 0.79, each pin 0.62 |
| ivr_switch | isink, dump | 11.4, 9.6 | 4.8, 3.4 | each other 1.23 |
| ivr_switch | q, qb | 7.3, 7.0 | 4.0, 3.5 | each other 1.13 |
| ivr_switch | sens, ref, dum | 11.5, 11.3, 10.7 | 4.32, 4.32, 4.28 | tn 1.09, ts 0.62 each |
| ivr_latch | qi, qbi | 6.5, 7.2 | 4.6, 3.6 | each other 1.37 |
| ivr_latch | q, qb | 3.9, 4.0 | 1.8, 1.6 | q-a 0.76, qb-c 0.46 |

Coupling of the digital nets (q, qb, sel_*, selb_*) into tn: 7.4 fF with draw.py, 2.4 fF now; into
ts: 6.8 and 1.2 fF.

The pictures above (layout-ivr_latch.png, layout-ivr_switch.png) are rendered from these scripts' GDS.

## ivr_mirror: its own placement script (design review T1)

`layout/ivr_mirror.py` draws the trimmed mirror in 225.5 x 136.5 um (30,792 um2; draw.py's was 85,667).

- **Unit array.** 33 rows of four A|B pairs of W=2 L=16 units (the two units of a pair share their VDD
  source), a dummy unit at both ends of every row and a dummy row at the bottom and the top. Within each
  group A and B alternate A B B A along the rows, so that half of A's units sit left of their B twin and
  half right (interleaving by pairs, not unit by unit).
- **Groups.** Each thermometer segment fills two whole rows at equal distance above and below the middle
  row, so every segment is centred on the array; the binary groups sit in the three middle rows, b1's
  two pairs point-symmetric about the centre (b0, one pair, cannot be centred).
- **Cascodes and switches** in slices on the rows' grid: array B's in the lower half, A's in the upper,
  so that io and the sink's copy (ncp) never run side by side; the trim lines and their inverters at the
  far left, the VSS spine between them and the switches, io on the switches' other side.
- **Wells and rings.** The pfets in an n-well with an n+ ring to VDD and six n+ tap strips across it
  (Magic's latch-up rule: docs/failures/mirror-latchup-taps.md); the sink's nfets and the inverters' in
  p+ rings to VSS.
- **Planted fault.** tests/faults/mirror_segments_one_line.patch changes the schematic (segment s3's
  switch gates on seg2's lines) and the one line of ivr_mirror.py that wires s3's slices alike, so LVS
  still matches and the model's Io table skips a segment (design review B3).

Figures (the helper's runs on its tree, `signoff run signoff/ivr_mirror.toml` and `signoff sim
signoff/invaric.toml mirror`, extracted): mirror_monotonic 1 at all four corners; nominal DNL 0.0044 /
0.0061 / 0.0032 / 0.0038 step (draw.py's mirror: 0.010 / 0.015 / 0.007 / 0.009); 30 seeds at tt 0.060 to
0.210 step (0.050 to 0.243), all monotonic.

Extracted capacitance (fF: the sum of every extracted capacitor on the net, and in brackets its part to
VDD and VSS; `signoff extract` of each GDS):

| net | draw.py | script |
|---|---|---|
| io | 75.8 (29.6) | 13.2 (3.9) |
| isink | 119.6 (20.9) | 45.5 (1.3), of which 32.9 to ncp: the tops' drain columns beside their ncp gates (draw.py's: 26.5) |
| vbp | 1659 (1183) | 1461 (1097) |
| vbpc | 187.0 (67.9) | 53.0 (22.5) |
| ncp | 194.6 (64.7) | 131.3 (44.3) |
| nsi, nsa, nsb | 83.6, 82.2, 79.9 | 24.4, 23.4, 23.3 |

io no longer couples to the trim lines: its largest coupling is 3.0 fF to vbpc, where draw.py's had
about 3 fF to each seg_b line.

## ivr_comp: its own placement script (design review T1, T5)

`layout/ivr_comp.py` draws the five-stage comparator (cells/ivr_comp.spice, 2.78 uA out low and 2.42 uA
out high at tt: docs/failures/comp-3ua.md) in 57.3 x 131.0 um (7,505 um2, signoff's figure; 113.5 fF of
extracted wiring in all; run `signoff_full` of the 3 uA issue). The signal runs left to right; the cell
is tall because each load resistor is one straight strip of its full length (110 um, every load):

- **Stages in columns.** Each gain stage is one column, 6 um apart: its tail (L=4, gate bar below, on
  one vbn line), its pair above it (every pair's top at the same height, gate contacts above), its two
  loads above the p+ ring, the output at the strip's bottom head and VDD at its top. Each output rises
  from its pair's outer column on metal 3 to its load's bottom head, and meets on the way its own
  metal-2 line to the next stage's gates, 6 um to the right. The pairs alternate A|B and B|A, so that
  each stage's left output drives the next stage's left gate and no lines cross.
- **A grounded line between successive stages.** Stages 1, 3, 5 put their outputs on two metal-2
  levels (y 10.1, 11.0), stages 2, 4 on two levels above (12.4, 13.1), and a VSS line runs between the
  two pairs of levels over the whole chain (11.9). Over each pair, where the lines coming in and the
  lines going out overlap, the VSS line stands between them: no output runs beside the next stage's
  output of the opposite phase. A stage's own two lines are 0.7 to 0.9 um apart: their coupling
  counts twice in the difference that the next stage amplifies, and the late stages' lag sets R6.
- **S1.** Its own p+ ring, strapped to VSS at its own corner. Pair XA1/XB1: one diffusion of four
  fingers W=5 L=1, A B B A (inp on the outer gates, on a poly bar above inn's contacts), a shorted lvt
  dummy of the same size on each side; tail two fingers W=1.2 L=4. Loads XRA1/XRB1: one strip of
  res_xhigh_po w=0.35 and 110 um each, side by side in the order A B (with one strip a load, A B B A is
  not possible), between two dummy strips of the same length whose four heads are all on VDD (the
  bottom ones on a VDD line under the heads, the top ones on the rail), 2.5 um centre to centre.
  XRB1 stands over the pair's middle column, so b1 rises straight; a1 jogs in from the pair's left
  column.
- **S2 ... S5.** One strip of 110 um a load, 1.5 um left and right of the pair's middle: a 3 um pitch
  across the row, so that each strip's neighbours are its stage's other output and, across columns,
  an output of the same phase; no dummies. The outputs jog outwards to the bottom heads. The VDD rail
  runs straight over every top head (y 130.7), then down to the OTA's n+ ring.
- **OTA and replica stage.** XO2/XO1 are the sixth column (XO2, gate a5, on the left, so d2 leaves on
  the left); their pfets (XO5, XO3, XZ1|XZ2, XO4, XO6: each its own diffusion, since the copies are
  W=0.7 against the diodes' W=1) stand in an n-well with its n+ ring to VDD above the p+ ring, their
  nfets (XO8|XO7, XZ3) right of the pair. y, n5 and z meet in a channel of metal-2 tracks between the
  two rings, with a VSS track between y and z; n5 jogs 0.7 um left on metal 2 before its riser so
  that its via clears z's.
- **Inverters.** XI1 ... XI6 in their own p+ ring and n-well ring with their own source rails, like
  ivr_latch; each ring joins the supply at one point. Gate columns 2 um apart.
- **Resistor.** lib.res_xhpo draws one straight res_xhigh_po of w = 0.35 um as the kit's device
  generator draws it (poly, the body marker 66/13, the 0.19 x 2.0 um contact slots, li, mcons, metal 1;
  npc, psdm and urpm around it). Each load is one such strip, so the extracted comparator holds the
  schematic's 10 res_xhigh_po (l = 110) plus S1's 2 dummies, 12 in all (14 for the six-stage
  comparator). Drawn as strips in series, each strip would be a kit instance of its own and every
  bench that holds the comparators would run 2 to 3 times slower (docs/failures/comp-resistor-strips-sim-cost.md).

Checks (the 3 uA issue's runs, extracted comparator and latch): `signoff run signoff/ivr_comp.toml`
ends SIGNOFF PASS (DRC in KLayout and Magic, LVS: 49 devices match, extraction, comp_r6 at the four
corners: run `signoff_full`). `signoff sim signoff/ivr_comp.toml compcal` at tt, ss, ss_hot, ff (run
`drawn1_4c`): comp_r6 9.96 / 12.96 / 12.16 / 10.36 ns (7.04 / 8.60 / 8.08 / 7.60 ns on the schematic,
run `sch1_mm`); inrange_ok 1 and latch_early 0 at all four; offsets on the slow ramp 0.29 to 0.44 mV,
static ones 6 to 16 uV; t_d at the 100 pF ramp, from that ramp (5 mV/us), 68.4 / 84.6 / 75.0 / 57.6 ns
against 100. Under mismatch (`signoff sim signoff/invaric.toml compcal --samples 30`, run
`drawn1_mm`): offsets -6.09 ... 5.18 mV (hi) and -6.25 ... 8.17 mV (lo) against +-10, comp_r6 8.36 ...
19.04 ns against 30, in all 30 samples. Simulation cost at tt, by hand with nothing else of the
helper's running (runs `cpu/*`): compcal 51.7 CPU-s (58.6 for the six-stage cell, back to back), the
100 pF fixed-code deck of the core (ksupply's s180_100.sp) 39.8 CPU-s (47.5).

Extracted capacitance of the high-impedance nodes (fF): the sum of each net's extracted capacitors
(`signoff extract signoff/ivr_comp.toml ivr_comp`, run `lay2`) and its largest couplings; the
six-stage cell's in brackets:

| net | extracted | largest couplings |
|---|---|---|
| a1, b1 | 7.02, 4.89 (7.80, 5.84) | to VSS 3.38, 1.97; a1-b1 1.01 (1.70); inp 1.00, inn 0.64 |
| a2, b2 | 3.69, 4.08 (3.97, 4.36) | VSS 1.94, 2.41; a2-b2 0.90 (1.35); a2-a3 0.40 (same phase) |
| a3, b3 | 3.01, 3.05 (3.60, 3.72) | VSS 1.47, 1.65; a3-b3 0.84 (1.40); b3-b4 0.33 (same phase) |
| a4, b4 | 3.48, 3.71 (3.83, 4.05) | VSS 1.87, 2.06; a4-b4 1.01 (1.48); a4-a5 0.39 (same phase) |
| a5, b5 | 3.01, 3.07 | VSS 1.47, 1.75; a5-b5 0.84; b5-d2 0.21 |
| d1, d2 | 3.59, 4.22 (3.63, 3.75) | VDD 1.50, 1.54; d1-d2 0.52; d1-y 0.48 |
| y, n5 | 3.45, 3.36 (4.82, 3.10) | y to VSS 1.86 (2.58); n5-z 0.57; y-d1 0.48 |
| z | 4.36 (4.42) | VSS 1.66, VDD 0.90, n5 0.57, z1 0.40 |
| z1, z2 | 2.18, 2.18 | z1-z2 0.42, z2-out 0.37 |

Between successive stages' outputs of opposite phase (a_k with b_k+1, b_k with a_k+1) no coupling above
0.21 fF is extracted (a1-b2). The largest left are between the two outputs of one stage (0.84 to 1.01
fF; 1.01 on a1-b1, whose strips are side by side as the matching asks).

Picture: ![ivr_comp](layout-ivr_comp.png) (above).
