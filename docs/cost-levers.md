# Cost levers of the benches at one run a core (design review W1)

Each bench's CPU seconds a run, measured with one ngspice of this worker at a time and the figures that
a lever could move, before and after (the issue "The comparator at the specification's current, and
CI within 30 minutes", part 2). To be merged into docs/cpu-time.md.

**How measured.** On this machine (8 cores), 2026-12-27, on the tree of commit 11a7919 (before) and
this branch (after). "Alone" is one ngspice of this worker at a time: either `taskset -c N signoff sim
signoff/invaric.toml BENCH --corner tt -j 1` (one core, so that a command bench's runs go one after the
other and print their `cpu_s_NAME`), or `/usr/bin/time ngspice -b` by hand on the deck that signoff
wrote into its run folder, with signoff's own `.spiceinit` of that run (SPICE_USERINIT_DIR; without it
ngspice leaves out `ngbehavior=hsa` and `numdgt=10`, and the records differ in their last digits).
Other workers' runs used the other cores throughout: a load average of 1.8 to 4 on the 8 cores. Under
that load the same deck's CPU time spread widely between runs: the fast refstart deck took 76, 93, 100
and 118 CPU-s in four runs alone, and compcal's nominal deck 54.7, 61.0 and 64.0. So a time is given
with its repeats, and the number of time points (deterministic) beside it where the lever is a step.
The figure checks at the other corners and on mismatch seeds ran two at a time (this worker's
allowance); their CPU times are not used for the budget. Run folders are named in each table, all
in this worker's run folder. Every figure here is from the schematic of ivr_ref and ivr_ladder and the
extracted drawn cells, as signoff's runs say ("on the schematic" while any block is undrawn).

## refstart (scripts/refstart.tcl)

The reference's start-up, loaded by the mirror and both comparators on vbn (unchanged). Figures:
t_settle of each ramp and the finals (Iref, Io, vl, vh) at the four corners. Tolerance: t_settle
within 0.5 us; the finals within the digits the bench prints (0.1 nA, 0.1 mV).

Fast ramp (10 us), tt alone, and t_settle_fast_us at tt / ss / ss_hot / ff:

| largest step, record | CPU-s alone (tt) | points (tt) | t_settle_fast_us | taken |
|---|---|---|---|---|
| 20 ns, 250 us (before) | 92.9 (signoff, one core); 76.2, 118.1, 100.0 (by hand) | 13261 | 26.819 / 36.011 / 43.085 / 20.950 | |
| 50 ns, 250 us | 36.3 | 5913 | 26.822 / - / - / - | |
| 100 ns, 250 us | 27.8 | 3531 | 26.749 / - / - / - | |
| 200 ns, 250 us | 23.9 | 2376 | 26.823 / 35.829 / 43.046 / 20.803 | |
| 20 ns, 120 us | 51.6 | 6761 | 26.819 / 36.011 / 43.065 / 20.950 | |
| 50 ns, 120 us | 49.1 | 3313 | 26.822 / - / - / - | |
| 100 ns, 120 us | 26.6 | 2231 | 26.749 / 35.940 / 43.040 / 20.968 | |
| **200 ns, 120 us** | **19.7 (by hand); 20 (signoff, one core)** | 1726 | **26.823 / 35.829 / 43.046 / 20.803** (signoff) | yes: at most -0.18 us (ss) |
| 20 ns, 250 us, two vectors saved in place of five | 104.4 | 13261 | (not measurable: Io and Iref are what the test reads) | no |

The finals with 200 ns and 120 us: Iref and Io unchanged to 0.01 nA at the four corners, vl and vh
within 0.02 mV (ss_hot: 0.84047 against 0.84049 V, 1.17656 against 1.17658; the taps still creep that
much after 100 us), the printed finals (0.1 mV) unchanged. 120 us leaves room to read a settling time
up to about 70 us (VDD at 90 % by 9 us, the test needs 40 us after the last excursion and a 20 us
mean), beyond the row's 50 us; a longer one reads 1e6 us as before, which fails the row the same way.
Saving fewer nodes: the deck already saves only the five vectors the test reads (VDD, both taps, Io,
Iref); two alone saved no time beyond the spread (104 against 76 to 118 CPU-s). Not taken.

Slow ramp (1 ms), and t_settle_slow_us at tt / ss / ss_hot / ff:

| largest step, record | CPU-s alone (tt) | points (tt) | t_settle_slow_us | taken |
|---|---|---|---|---|
| 0.5 us, 1.25 ms (before) | 31 (signoff, one core); 38.3 (by hand) | 2895 | 28.004 / 41.145 / 10.069 / 13.345 | |
| 1 us, 1.25 ms | 24.0 | 1689 | 27.981 / 40.896 / 9.180 / 12.779 | no: -0.89 us at ss_hot, -0.57 at ff |
| 2 us, 1.25 ms | 19.5 | 1128 | 26.747 / - / - / - | no: -1.26 us at tt |
| **0.5 us, 1.1 ms** | **33.1 (by hand); 26 (signoff, one core)** | 2595 | **28.004 / 41.145 / 10.069 / 13.345** (signoff) | yes: unchanged, finals unchanged |

The planted start-up fault (Ms's gate on d: the reference never starts) with the new decks: 1e6 us at
all four corners in both rows (runs new-refstart-fault, new-refstart-fault-c3), the fast ramp 7 to 11
CPU-s (two at a time); the old fast deck with the fault took 76.5 CPU-s alone at tt (by hand).

Runs: base-refstart-tt, base-refstart-c3 (before, signoff), lev-refstart (the variants by hand),
new-refstart-tt, new-refstart-c3 (after, signoff).

## The model bench's block runs (benches/mirror, refblk, tdslope, swq, tnode)

Figures: every parameter the model takes (params.txt) and the figures the bench prints, at the four
corners and on five mismatch seeds at tt. Tolerances: k_us_per_pf and t_valid_us within 0.01 %; vh,
vl within 0.02 mV; the delays within 0.1 ns; the offsets within 0.01 mV; cs and csdis within 0.1 %
(a Cs error adds to the period's offset and cancels in K: 0.1 % of 2.5 pF is 3 ns of a 125 us period);
q_on, q_off within 0.005 fC; Io at every code and the sink's ratios unchanged to the printed digits.

CPU-s a run, alone at tt (signoff on one core: the mean of the nominal run and two mismatch samples,
runs base-model-tt and new-model-tt; by hand on the nominal deck in brackets):

| block run | before: step, length | CPU-s before | after: step, length | CPU-s after | figures, after against before (4 corners, 5 seeds) |
|---|---|---|---|---|---|
| mirror (64 operating points and 7 more) | no transient | 21.2 (16.3, 14.7) | unchanged | 16.7 (the same deck: the spread) | unchanged |
| refblk | 20 ns, 300 us | 7.7 (8.8) | 200 ns, 150 us | 1.0 (1.6) | vh within 0.01 mV (ss_hot), vl unchanged, vwin_mv of the five samples unchanged (267.778 ... 303.766); by hand at tt every printed figure unchanged at 6 digits |
| tdslope | 10 ns, 64 us | 25.7 (21.0) | 50 ns, 64 us | 13.0 (14.3) | every delay within 0.02 ns, offsets unchanged (0.001 mV) |
| swq | 1 ns, 4 us (edges at 1 and 3 us) | 6.3 (7.2) | 1 ns, 2.75 us (edges at 0.2 and 2.2 us) | 4.3 (6.2) | q_on, q_off unchanged at four corners, in the model's runs and in signoff/ivr_switch.toml's (runs base-ivrswitch-4c, new-ivrswitch-4c: switch_charge 7.08139 fC at ss_hot both) |
| tnode | 20 ns, 12 us | 10.7 (8.7) | 50 ns, 9.5 us (first hold 1.5 us in place of 4) | 3.3 (4.7) | cs_pf within 0.009 %, csdis_pf within 0.045 % (ss_hot), inet_na and If unchanged |
| a sample's five | | 71.6 | | 38.3 | k_us_per_pf within 0.0034 % (ss_hot 1.18811 against 1.18815; unchanged on the five seeds), t_valid_us unchanged at the four corners |

Levers measured and not taken (each by hand on the nominal deck at tt):
- tdslope 20 ns: 16.3 CPU-s, the same figures as 50 ns; 50 ns is taken.
- tnode 100 ns: 4.7 CPU-s, csdis_pf +0.044 % at tt; 50 ns is enough.
- tnode with the discharging phase shortened too (q's edge 1 us before the hold's average, in place of
  2): csdis_pf 1.5 % high (2.8277 against 2.7870 pF). tnode needs the 2 us after q's edge; its first
  hold (4 us before) does not: the run starts from the operating point, and 1.5 us gave the same cs.
- swq 2 ns: q_off -2.982 against -2.943 fC (0.04 fC), 4.0 CPU-s; 5 ns: q_on 0.017 fC lower, 2.5 CPU-s.
  Not taken. swq with 1 us between the edges (in place of 2): q_off 0.011 fC higher. Not taken. swq
  needs the 2 us between its edges; its first microsecond (the operating point is already still) it
  does not.
- mirror: no step or length to move. One DC sweep of a code source (the trim lines as functions of
  it) in place of 64 operating points gave every figure within 2e-4 (relative; the 64 Io unchanged at
  6 digits, dnl_max_step 0.00437588 against 0.00437581) for 12.8 CPU-s against 14.7: within the spread
  of repeats, so not taken; each code's point needs gmin stepping about one time in five either way.
  KLU: 10.8 CPU-s, but the DC-sweep variant with KLU took 64 CPU-s (43 gmin steppings): not taken.

The model's own calibration in Icarus and its two fixed-code periods take 0.1 CPU-s a run (vvp by
hand on new-model-tt's parameters); not counted.

Runs: base-model-tt (before, one core), base-model-all (before: four corners, five samples at each
corner, and refblk's), lev-model/tt (the variants by hand), new-model-4c, new-model-mm (after: four
corners; five samples at tt with refblk's), new-model-tt (after, one core).

## compcal (benches/compcal.sp)

Figures: dtd_r6_ns, offset_hi_mv, offset_lo_mv, vos_hi_static_mv, vos_lo_static_mv, inrange_ok,
latch_early, at the four corners and on five mismatch seeds at tt. Tolerances: dtd_r6_ns within
0.3 ns, offsets within 0.01 mV, inrange_ok and latch_early unchanged.

| variant | CPU-s alone, tt nominal | tt sample 1 | figures against 2 ns (4 corners, 5 seeds) | taken |
|---|---|---|---|---|
| both runs 2 ns (before) | 54.7, 61.0, 64.0 | 53.8 | | |
| the first run alone (the second cut off) | 50.7 | 49.4 | | (the second run: about 4 CPU-s, 7 %, nominal and in the sample) |
| the second run 10 ns | 52.7 | 64.2 | unchanged at tt and sample 1 | no: nothing to gain on its own |
| the second run 20 ns | 56.2 | 61.1 | unchanged at tt and sample 1 | no: nothing to gain on its own |
| both runs 5 ns | 26.9 | 29.9 | dtd_r6 within 0.12 ns, offsets within 0.0005 mV, static trip points within 0.0001 mV, inrange_ok 1, latch_early 0 | |
| **both runs 10 ns** | **19.6, 21.4** | (17.9 to 21.2, two at a time) | **dtd_r6 within 0.12 ns (tt_sample_2: 7.96 against 8.08), offsets within 0.0005 mV, static trip points within 0.00012 mV, inrange_ok 1 and latch_early 0 everywhere** | yes |

dtd_r6_ns with 10 ns against 2 ns: tt 8.56 / 8.56, ss 8.96 / 8.96, ss_hot 8.72 / 8.76, ff 12.20 /
12.20; samples 1 to 5: 9.60 / 9.56, 8.08 / 7.96, 7.52 / 7.48, 6.40 / 6.44, 12.96 / 12.88. On the old
three-stage comparator 5 ns had moved dtd_r6 by 0.5 ns (docs/cpu-time.md); the six-stage comparator's
edges are steep and the step control resolves them at any cap tried here.

Runs: base-compcal-4c, base-compcal-mm (before, signoff), lev-compcal (by hand), new-compcal-4c,
new-compcal-mm (after, signoff: the same figures as the variant by hand), new-ivrcomp-4c
(signoff/ivr_comp.toml's comp_r6 on its extracted cells: 8.56 / 8.96 / 8.76 / 12.20 ns, met).

## mirror.sp and refblk.sp as benches

mirror's 30 samples (and its four corners, and ivr_mirror.toml's four) run the same deck as the model's
mirror run: 18.9 CPU-s a run (the mean of six one-core runs of the same deck, 13.9 to 23.5), unchanged (above). refblk's 30 samples run the model's refblk deck:
7.7 CPU-s before, 1.0 after (1.6 by hand); vwin_mv of seeds 1 to 5 unchanged to 0.001 mV
(303.766, 287.690, 289.583, 267.778, 285.152).

## power: each block's current (design review V1)

scripts/power.tcl writes ivr_core_iv into its run folder: cells/ivr_core.spice's text with each leaf's
VDD pin on its own node behind a 0 V source, the leaves and their order unchanged, and averages each
source's current over the same whole period as the total. From its one run (`signoff sim
signoff/invaric.toml power --corner tt`, run new-power-tt; schematic of ivr_ref and ivr_ladder, the
other blocks extracted): tt, 1.8 V, 27 C, 47 pF, code 29, clock stopped.

| block | i_ua_BLOCK |
|---|---|
| ivr_comp (hi) | 4.9337 |
| ivr_comp (lo) | 4.9247 |
| ivr_ref | 2.9032 |
| ivr_mirror | 1.3132 |
| ivr_ladder | 0.9690 |
| ivr_switch | 0.4854 |
| ivr_latch | 0.0044 |
| sum (i_ua_blocks) | 15.5337 |
| idd_ua (the supply) | 15.5337 |

p_uw 27.9605 with the split core and 27.9605 with ivr_core itself (run base-power-tt, the script of
11a7919): unchanged to 2e-6 (tolerance 0.01 %). CPU 23 against 28 CPU-s (one core each: within the
spread).

## Budget: CPU-minutes that CI would spend at one run a core

Runs counted from signoff/invaric.toml, its limits and the four cell configurations: whole, ksupply,
agree, model's nominal runs and modeltable at four corners; power at tt; refstart at four corners for
ref_startup (fast and slow) and again for ref_startup_fast (fast); the model's nominal runs each start
refstart's fast ramp; the start-up fault reruns the fast ramp at four corners, the mirror fault
modeltable at four; compcal at four corners and 30 samples, and at four in ivr_comp.toml; mirror at
four corners and 30 samples, and at four in ivr_mirror.toml; refblk 30 samples; swq at four corners
in ivr_switch.toml. A corner's run is taken at its tt figure (the other corners were within the spread
where measured). Benches this worker did not measure alone are marked, with their source.

| bench | runs counted | CPU-s a run before | after | CPU-minutes before | after | source |
|---|---|---|---|---|---|---|
| whole | 4 corners x (calibration + 8 fixed-code runs); a run here is a corner | 850.7 | 850.7 | 56.7 | 56.7 | not this worker's: the main worker's runs of today (whole_tt, whole50_3c; its own runs side by side, not alone): 862.8 / 854.3 / 876.3 / 809.6 CPU-s a corner; unchanged here |
| ksupply | 4 corners x 6 fixed-code runs | 195.8 | 195.8 | 13.1 | 13.1 | not this worker's: the main worker's run ks_slots at tt (two at a time); unchanged here |
| power | tt x 1 | 28.0 | 23.0 | 0.5 | 0.4 | alone |
| refstart, ref_startup | 4 corners x (fast + slow) | 131.8 | 50.0 | 8.8 | 3.3 | alone: fast 96.8 (mean of 92.9, 76.2, 118.1, 100.0) -> 20; slow 35 (31, 38.3) -> 30 (26, 33.1) |
| refstart, ref_startup_fast | 4 corners x fast | 96.8 | 20.0 | 6.5 | 1.3 | alone |
| refstart in model's nominal runs | 4 corners x fast | 96.8 | 20.0 | 6.5 | 1.3 | alone |
| refstart, start-up fault | 4 corners x fast (never starts) | 76.5 | 9.0 | 5.1 | 0.6 | 76.5 alone; 9 beside one other run |
| model, nominal blocks | 4 corners x 5 block runs | 69.3 | 40.5 | 4.6 | 2.7 | alone, the mean of three runs a block (mirror 18.9 both: every one-core mirror run of the unchanged deck) |
| model, mismatch | 30 samples x 5 block runs | 69.3 | 40.5 | 34.6 | 20.2 | as above |
| agree | 4 corners x (5 block runs + tr047) | 94.3 | 65.5 | 6.3 | 4.4 | block runs as the model's; tr047 taken as power's 47 pF run (25) |
| modeltable + mirror fault | 8 x mirror | 18.9 | 18.9 | 2.5 | 2.5 | alone |
| mirror | 4 corners + 30 samples + ivr_mirror.toml's 4 | 18.9 | 18.9 | 12.0 | 12.0 | alone (the model's mirror deck) |
| refblk | 30 samples | 7.7 | 1.3 | 3.9 | 0.7 | alone (1.0 signoff, 1.6 by hand) |
| compcal | 4 corners + 30 samples + ivr_comp.toml's 4 | 58.4 | 20.5 | 37.0 | 13.0 | alone: 54.7, 61.0, 64.0, 53.8 (sample 1) -> 19.6, 21.4 |
| swq | ivr_switch.toml's 4 corners | 6.3 | 4.3 | 0.4 | 0.3 | alone |
| flow | | | | 4.4 | 4.4 | 265 s of wall time on one core (run of 35600a5, docs/cpu-time.md); not measured here |
| rtl, latchsr, jitter | | | | 1.5 | 1.5 | under a minute, under a quarter minute a run, a few seconds a run (docs/cpu-time.md); not measured here |
| **sum** | | | | **204.2** | **138.4** | without DRC, LVS, extraction of the four cells and the mirror fault's layout build (not measured) |

So at one run a core the benches come to about 204 CPU-minutes before and 138 after: under the
review's 170, counted before any bar is claimed. That is not a CI run: CI ran 329 to 361 CPU-minutes
for the tree before (docs/cpu-time.md) with up to 40 ngspice on the 8 cores, where each run is slower
than alone, and it adds signoff's DRC, LVS and extraction and the mirror fault's layout build, which
are not counted here. The whole bench (57 of the 138, the main worker's runs, not alone) and ksupply
(13) are another worker's; of this worker's benches what is left is the model's 34 sample and corner
runs (23, half of it the mirror's 64 operating points), mirror.sp's 38 runs (12), compcal's 38 (13).
No row, corner, sample count or fault was dropped, no limit touched, and every bench keeps its real
loads (refstart's comparators on vbn, the comparators on tdslope's, tnode's and swq's nodes).

## One more corner (ss_hot, the slowest start-up and the highest VH)

Each deck alone by hand on the decks that signoff wrote at ss_hot (runs lev-refstart/ss_hot-solo,
lev-compcal/ss_hot-solo, lev-model/ss_hot-solo), before and after, CPU-s:

| run | before | after | the figure at ss_hot, before and after |
|---|---|---|---|
| refstart fast ramp | 87.3 (13119 points) | 25.0 (1589) | t_settle_fast_us 43.085, 43.046 |
| refstart slow ramp | 23.4 (2796) | 20.3 (2496) | t_settle_slow_us 10.069, 10.069 |
| compcal, nominal | 47.6 | 15.7 | dtd_r6_ns 8.72, 8.76 |
| model: refblk | 6.4 | 1.0 | vh_v 1.17658, 1.17657 |
| model: tdslope | 19.9 | 11.6 | delays within 0.01 ns |
| model: swq | 5.9 | 4.2 | q_on, q_off unchanged |
| model: tnode | 6.5 | 4.6 | csdis_pf 3.1106, 3.1120 |

The same proportions as at tt: the budget above takes every corner at its tt figure.
