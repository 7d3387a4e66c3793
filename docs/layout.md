# The drawn core

ivr_comp, ivr_latch, ivr_switch and ivr_mirror are drawn by one script, `layout/draw.py` (klayout.db,
run by `make layout` with $PYTHON_EXE), into build/gds/CELL.gds. GDS is never committed; the pictures
below are rendered from the script's GDS by `make png` (layout/png.py, KLayout without a window).
ivr_ref and ivr_ladder are not drawn yet: every bench simulates them from their schematics.

## How the script draws

- **Devices from the schematic.** The script reads each cell's own netlist (cells/CELL.spice, local
  subcircuits flattened), so the layout and the schematic cannot drift apart in devices or nets; a
  device the rows leave out, or place twice, stops the script. Wide devices are split into equal
  fingers (LVS merges them back); an m=N array is drawn as its N units.
- **One finger, one diffusion island.** Source contacts on the left, drain contacts on the right, the
  gate contacted on a poly pad above the diffusion, each on its own metal-1 column. The diffusion
  beside the gate is 0.30 um, or 0.47 um at L = 0.15 um, where three columns need the room.
- **Rows.** Each row holds one device type: nfets on the substrate with p+ taps, pfets in an n-well with
  n+ taps, a tap at each end and at least every 12 um. Under each row a metal-1 rail carries the row's
  own supply (VSS under nfets, VDD under pfets); every terminal on that supply drops onto it.
- **Channel router, correct by construction.** Every other terminal rises on its metal-1 column into
  the channel above its row, where each net of the row has one horizontal metal-2 track; a via1 joins a
  column to its own net's track only. The row's inner nets take the tracks nearest the devices. A net
  found in more than one row has a vertical metal-3 spine, placed at the middle of its terminals on the
  nearest free slot, joined by via2 to its track (or rail) in each row. Metal 1 runs only vertically in
  the channels and metal 2 only horizontally, so two nets meet only through a via the script placed
  for one net.
- **Ports** are labelled on their metal-2 track (pin and text on 69/16, text on 69/5), or on their
  metal-1 rail where they have no track; inner nets carry a text label, so that the extracted netlist
  keeps the schematic's names (the sink's nsa and nsb are alike to LVS without them).

## Matching

| cell | structure | as drawn |
|---|---|---|
| ivr_comp | input pair | M1 and M2 in two fingers each, A B B A, between two dummy fingers of the pair's size (lvt nfet, all terminals on VSS) |
| ivr_comp | the pair's loads | M3 and M4 in two fingers each, A B B A between two dummies (lvt pfet, on VDD), in the row above the pair |
| ivr_mirror | the 2 x 130 units | A and B interleaved unit by unit, group after group (on, s0 ... s6, b2, b1, b0), ten pairs a row, a dummy unit (W=2 L=16, on VDD) at each end of all 13 rows |
| ivr_mirror | cascodes, steering switches | A and B alternating; the always-on cascodes in 10 fingers each |
| ivr_mirror | NMOS 1:2 sink | bottom units a, in, b side by side between two dummies (W=4 L=16, on VSS); the wide tops in 20 fingers each, interleaved a, in, b |
| ivr_switch | the three pin channels | select inverter, force gate and sense gate of SENS, REF and DUM: the same devices in the same order and orientation, side by side in each row; Cint (2 pF of kit MIM, 31.5 x 31.5 um) above the rows |

## Checks (signoff, each cell's own configuration signoff/CELL.toml)

DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen) and C extraction pass for
all four cells (`signoff run signoff/CELL.toml --only drc,lvs,pex` on this tree, and the clean-clone CI
runs on commits 9166336 and 0caa17b). Sizes from the GDS:

| cell | devices (extracted, dummies included) | width x height (um) | area (signoff, um2) | extracted wiring (fF, signoff) |
|---|---|---|---|---|
| ivr_latch | 16 | 12.9 x 18.9 | 243 | 34 |
| ivr_comp | 49 | 49.6 x 38.2 | 1,898 | 115 |
| ivr_switch | 24 | 35.8 x 65.2 | 2,333 | 208 |
| ivr_mirror | 459 | 388.1 x 220.7 | 85,667 | 5,898 |

The planted layout fault `latch_contact` (tests/faults/latch_missing_contact.patch: the licon of the q
driver's PMOS gate left out) is caught by LVS (`signoff run signoff/ivr_latch.toml`, faults: 1 of 1).

## Extracted capacitance on the nodes that matter (fF, sum of each net's extracted capacitors)

| cell | net | extracted | schematic's wire-load estimate (removed) |
|---|---|---|---|
| ivr_comp | d1, x (stage 1) | 10.6, 9.0 | 2, 1 |
| ivr_comp | n5, y (stage 2) | 6.9, 7.7 | 1, 1 |
| ivr_comp | z, z2, out | 8.8, 6.6, 5.1 | 1, 1, (5 in the core) |
| ivr_mirror | io, isink, vbp, vbpc | 47.2, 7.7, 25.2, 119.1 | 100, 50, 100, 100 |
| ivr_switch | tn, ts | 17.1, 15.0 | 30, 15 |
| ivr_latch | qi, qbi | 6.5, 7.2 | 2, 2 |

The comparator's nodes carry five to ten times the estimate, and its delay follows: on the compcal
bench, drawn, t_d at the DUM and REF ramps is 60.2 / 76.3 ns at tt (about 23 / 31 ns with the wiring
capacitors taken out of the netlist), and comp_r6 is 64.4 (tt), 74.0 (ss), 72.2 (ss_hot) and 64.3 ns
(ff) against 30 (signoff/ivr_comp.toml in the clean-clone CI run on commit 9166336). How the first
drawing's 112 ns came down, and what is left: docs/failures/comp-routing-capacitance.md.

## Pictures (from build/gds by make png)

ivr_comp: ![ivr_comp](layout-ivr_comp.png)

ivr_latch: ![ivr_latch](layout-ivr_latch.png)

ivr_switch: ![ivr_switch](layout-ivr_switch.png)

ivr_mirror: ![ivr_mirror](layout-ivr_mirror.png)
