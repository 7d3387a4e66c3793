# The drawn comparator is two to four times slower than its schematic

**Seen.** The first drawing of ivr_comp (layout/draw.py on commit 9dd2b4a: every net's metal-2 track
in its row's channel, 0.5 um track pitch, every spine left of the rows, the supplies on tracks like any
net) extracted with 16.0 fF on x, 17.1 on d1, 16.8 on y, 25.8 on z and 23.0 on z2, where the schematic's
wire-load estimate had 1 or 2 fF each. compcal at tt on the extracted comparators and latches
(`signoff sim signoff/invaric.toml compcal --corner tt`): t_d 112.2 ns at the DUM ramp and 133.9 ns at
REF's, comp_r6 87.36 ns (29.28 on the schematic).

**Cause.** Routing capacitance on the three stages' high-impedance nodes, each charged by about 0.5 uA.
Read by taking the extracted wiring capacitors of some nets out of a scratch copy of that run's netlist
(same deck, ngspice by hand):

| capacitors taken out | t_d DUM / REF (ns) | comp_r6 (ns) |
|---|---|---|
| none (as extracted) | 112.2 / 133.9 | 87.36 |
| all of ivr_comp's | 23.4 / 31.1 | 30.84 |
| on x and d1 | 79.5 / 97.5 | 71.84 |
| on y and n5 | 92.3 / 102.4 | 41.04 |
| on z, z2, zl, out | 60.7 / 76.0 | 62.32 |
| on vp, s5, s6, s10, tail | 96.9 / 118.4 | 86.16 |

Where the capacitance sat: tracks that ran the length of the row (z's track in the top row reached
M11 past the 18 limiter fingers, 36 um), spines that all stood left of the rows (every inter-row net
crossed to x < 0 and back), and long metal-1 columns side by side at 0.14 um to reach the supply tracks
at the top of each channel.

**Fix (kept).** In the script: each spine stands at the middle of its own terminals; 0.4 um between
tracks; the row's inner nets on the tracks nearest the devices; each row's supply on a metal-1 rail
under the row, so supply columns no longer run up through the channel. For ivr_comp, the rows are
ordered stage 1's nfets, the pfets that read d1 and x (loads, clamps, M5, M6, M10), stages 2 and 3's
nfets under their pfets with the limiters' bias nfet, and then the inverters' pfets, bias diode and
limiters. Extracted: x 9.0, d1 10.6, y 7.7, n5 6.9, z 8.8, z2 6.6, out 5.1 fF. compcal on the
extracted cells (signoff/ivr_comp.toml in the clean-clone CI run on commit 9166336): t_d 60.2 / 76.3
ns at tt, comp_r6 64.44 (tt), 73.96 (ss), 72.20 (ss_hot), 64.32 ns (ff); offsets 0.34 to 0.55 mV; input
range and latch order held. On an intermediate layout of this step (the same but for the order of the
top two rows; 63.8 ns at tt), taking capacitors out again: all of them, 30.8 ns; x and d1, 54.4; y and
n5, 37.4; z to out, 43.2; the supplies' (VSS, VDD), 63.6 (no change). Two more tries did not help and
were not kept: the sensitive nodes on the lowest tracks in every row (y 7.6 fF, d1 14.3: worse), and
the stage-2/3 nfets moved under their pfets alone (y 7.3 to 7.7 fF).

**Left.** comp_r6 stays pending with these figures (own row, also in signoff/ivr_comp.toml). y and n5
carry most of what moves the delay between the ramps. Next steps, not tried: the two stage-2 devices
(M6 on x, M7 on n5) and stage 3's (M9, M10) as neighbours in one n/p row pair sharing a channel, so
that y and z need no spine; a diffusion shared between fingers of one net, which halves their drain
area; or more stage current, inside the comparator's 3 uA budget.
