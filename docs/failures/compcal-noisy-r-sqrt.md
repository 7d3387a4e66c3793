# compcal under invaric.toml: "out of range for sqrt" in res_xhigh_po voids every run

**Seen.** With the comparator drawn by its placement script, `signoff sim signoff/invaric.toml compcal
--corner tt,ss,ss_hot,ff --samples 0` printed, at every corner, ngspice errors such as
"Error: -16518.1 out of range for sqrt, in line b.xcr.x83.x0.brbody_1", and signoff counted no value
for comp_r6, comp_inrange or comp_latch_early ("not measured"). The 30-seed run (`--samples 30`) gave
the same errors in its first samples. The same deck, on the same extracted netlists, run by
`signoff run signoff/ivr_comp.toml` printed no error, and its figures are the same to the last digit
(dtd_r6_ns 8.88 / 9.44 / 9.08 / 12.40 ns, inrange_ok 1, latch_early 0 at tt, ss, ss_hot, ff).

**Cause (as far as found).** The only difference between the two runs is `set enable_noisy_r` in
invaric.toml's [spice] init (design review R9: poly resistors noisy in .noise). With it, ngspice builds
the kit's res_xhigh_po body (a resistor whose value is an expression of its own voltage, with a square
root) as a behavioural source, and during the dynamic gmin stepping of the operating point that
expression is evaluated with node voltages far from any solution; the error is printed there, and
the stepping then completes. Not the drawing: the schematic comparator gives the same errors under
invaric.toml (an operating point of the compcal deck with cells/ivr_comp.spice in place of the
extracted cell: "b.xcl.xra6.brbody_1"; and the design's own 30-seed schematic run on invaric.toml,
whose rows were all "not measured" for the same message). Merging the extracted load strips back into
one resistor per load does not remove it either. The stretch jitter row's "out of range for sqrt" at
ss is likely the same.

**Workaround used.** The 30-seed figures of the drawn comparator were taken from the very decks that
signoff wrote for `--samples 30` (seed N for sample N, mismatch switch on), run by ngspice by hand
with the run folder's init minus `enable_noisy_r` (three at a time, one thread each).

**Fix.** invaric.toml's [spice] init no longer sets `enable_noisy_r`; the jitter bench, the one bench
that runs .noise, sets it for its own run (scripts/jitter.tcl gives its ngspice a start-up file of its
own: signoff's and that line). The jitter bench at ss still voids with this message: its operating
point meets the same behavioural bodies with noisy resistors on.

**Second finding: the drawn loads' series strips under mismatch.** In those hand runs (no noisy
resistors), 8 of the first 15 seeds still print an error at an operating point, in a load strip's body:
seven "Error: 3.4e+163, 2 out of range for ^" (the body's voltage term overflowing), six of them in a
strip of S6's loads whose two ends are both inner series nodes, and one "0, -inf out of range for -"; the runs go on and give figures, but signoff would void such a sample. An operating point
of the same decks, seeds 11, 12, 13, 20, 21, 22: one error each with the extracted loads as drawn
(three or six strips in series), none with each load's strips merged back into one resistor of the same
length, none with the schematic comparator. The inner nodes between strips, reached only through two
130 kOhm bodies, are where the gmin stepping diverges. Fix: one straight strip a load (81 um for S1
side by side with dummies, 54 um for S2 ... S6), no inner series node (docs/failures/
comp-resistor-strips-sim-cost.md: the strips also made every bench 2 to 3 times slower).
