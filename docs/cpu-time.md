# CPU time of CI's run

## The run of commit c476d63 (the comparator-current issue)

`.ci/run` on a clean clone of commit c476d63 beside a copy of shared/, with an empty HOME, CI=true and
no standard input, on this machine (8 cores, nothing else running: the helpers had ended),
2026-12-27, under `/usr/bin/time -v`: **1219 s (20.3 minutes)** of wall time, green ("31 passed, 0
failed"), user 8606 s and system 178 s, **146.4 CPU-minutes**, 720 % of a core on average. Both bars
of the issue are met: 30 minutes on 8 cores (the specification's aim) and 180 CPU-minutes, which at
half the CPU time plus the tail puts a 2-core run near 80 minutes, inside 100 (the 2-core run of the
same commit, below: 80.5 minutes). signoff's spec check of invaric.toml took 1151 s and its fault check 40 s; the
cell configurations, one after another on one job each beside it, passed in 91 s (ivr_comp's spec),
88 s (ivr_mirror's spec, 57 s of DRC), 26 s (ivr_switch's) and 8 s (ivr_latch's, alone, first).

**Repeated on the final tree.** `.ci/run` on a clean clone of commit ca5a6f5 (the docs from these runs
and a layout-script refactor with the same GDS; the same conditions, 8 cores): 1356 s (22.6 minutes),
user 9801 s and system 184 s, 166.4 CPU-minutes, green ("31 passed, 0 failed"): inside both bars; the
spread between the two runs of the same benches is 11 % in CPU time.

**Two more runs, over the CPU bar.** `.ci/run` on a clean clone of commit 78f6c0f (since ca5a6f5 only
documents and bench comments changed; the same conditions, 8 cores, 2026-12-27): 1675 s (27.9 minutes),
user 12140 s and system 205 s, **205.8 CPU-minutes**, green ("31 passed, 0 failed"); the figures of
invaric.toml read for this (k_cal and k_supply at the four corners, power) equal c476d63's run's;
signoff's spec check of invaric.toml took 1589 s (1151 s in c476d63's run). Then on a clean clone of
commit 9093310 (documents and signoff/pending changed since 78f6c0f; the same conditions): 1751 s (29.2
minutes), user 12781 s and system 199 s, **216.3 CPU-minutes**, green ("31 passed, 0 failed"), the spec
check 1663 s, and all 295 figures of invaric.toml's values.csv equal to those of 78f6c0f's run. Both are
inside the 30 minutes, the second by 49 s, and over the 180 CPU-minutes. The same benches have now taken
146.4, 166.4, 205.8 and 216.3 CPU-minutes; the cause of the spread was not looked into (pending:
ci-cpu).

**On 2 cores.** The same commit's `.ci/run` on a clean clone pinned to two cores (`taskset -c 0,1`,
beside a copy of shared/, empty HOME, CI=true, the other six cores idle but for the docs being written),
2026-12-27, under `/usr/bin/time -v`: **4829 s (80.5 minutes)**, green ("31 passed, 0 failed"), user
9387 s and system 169 s, **159.3 CPU-minutes** (197 % of a core): inside the 100 minutes that the
issue asks of a 2-core machine and CI's 120. make test took two slots and ran invaric.toml at -j 2;
signoff's spec check of invaric.toml took 4715 s and its fault check 79 s, the cell configurations
(one after another at -j 1 beside it) 159 s (ivr_comp's spec), 191 s (ivr_mirror's), 53 s
(ivr_switch's) and 15 s (ivr_latch's). Every one of invaric.toml's 295 figures (values.csv) equals the
8-core run's. The 9 % more CPU than on 8 cores is the runs sharing two cores with signoff's decks and
the cell chain (three ngspice on two cores while the cell configurations ran, in the run's first
minutes; two at the later looks).

What changed against the run of 0e02e84 (51.2 minutes, 360.6 CPU-minutes):
- **One limit for both launchers** (design review W4, W5; scripts/slot.sh, docs/benches.md): every
  ngspice run of a command bench, the fault copies' too, holds one of 8 run slots (a kernel lock held
  by the ngspice process itself), and signoff's pools are set by `-j` (invaric.toml at 8, the cell
  configurations one after another at 1). At most 8 slot runs and signoff's own deck runs beside them:
  9 ngspice seen at the third minute, 8 (all slot runs) at the tenth, against up to 40 before. Each run
  then goes at about its speed alone: the calibrations took 551 to 621 CPU-s (1141 to 1181 in the run of
  0e02e84, 594.5 in a bench run beside two others this morning).
- **The calibrations first**: each took its slot 31 to 34 s into the signoff runs (right after the
  tcltest suites and ivr_latch's configuration), with priority over every other waiting run.
- **The comparator at 2.8 uA** (part 1): five stages, 12 kit resistors a comparator in place of 14;
  a 100 pF fixed-code deck 39.8 against 47.5 CPU-s alone, compcal 51.7 against 58.6 (the comparator
  helper's runs, docs/failures/comp-3ua.md).
- **The benches' own levers**, each measured on its figures before it was taken (the section "Levers
  of the comparator-current issue" below): refstart's fast ramp 200 ns over 120 us, the model's block
  decks (tdslope 50 ns, tnode 50 ns over 9.5 us, swq's edges earlier, refblk 200 ns over 150 us),
  compcal 10 ns in both of its runs.

CPU-minutes of the command benches as they print them (`cpu_s_NAME`, summed over corners and samples)
in this run: whole 58.5 (calibrations 620.9 / 610.6 / 550.7 / 611.8 CPU-s at tt / ss / ss_hot / ff),
model 23.0 (4 corners and 30 samples), ksupply 14.4, refstart 4.8, agree 4.4, jitter 1.2, modeltable
0.9, power 0.5: 107.7. The remaining 38.7 of the 146.4 are the plain decks (compcal's 38 runs, mirror's
38, refblk's 30, swq, latchsr), signoff's DRC, LVS and extractions, the flow, the rtl bench and the
fault check.

**Budget per bench at one run a core** (design review W1; the cost helper's table below counted 138.4
before this run, without DRC, LVS and extraction): whole 58.5, model 23.0 (its nominal runs' refstart
fast ramp apart, about 1.3), compcal about 13, mirror about 12, ksupply 14.4, refstart 4.8, agree 4.4,
flow about 4.4, modeltable and the mirror fault 2.5, the rest (refblk, swq, power, jitter, rtl,
latchsr) about 3: about 140 CPU-minutes of benches, and 146.4 for the whole CI run, under the 170 that
the review asked before a bar is claimed.

**The longest chain**: the whole bench's calibration at tt took its slot 31 s after the tcltest
suites ended and ended 679 s after them (620.9 CPU-s), its 100 pF run at 807 s (50.3 CPU-s); the four
chains were done 13.5 minutes into the signoff runs. The tail is now the flow bench: signoff started
it 846 s in, behind the other benches of invaric.toml, and its single-core ORFS run ended at 1178 s,
the last of the spec check. Starting it first would take about 5 minutes off the wall time (not done:
the bars are met).

## Levers of the comparator-current issue, each bench alone (design review W1)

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

### refstart (scripts/refstart.tcl)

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

### The model bench's block runs (benches/mirror, refblk, tdslope, swq, tnode)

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

### compcal (benches/compcal.sp)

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

On the new comparator (five stages, the comparator issue's part 1), checked after the merge by
`signoff sim signoff/ivr_comp.toml compcal` at the four corners (run compcal10, main worker) against the
comparator helper's 2 ns run drawn1_4c: dtd_r6_ns 9.88 / 12.68 / 12.04 / 10.32 against 9.96 / 12.96 /
12.16 / 10.36 ns (the most, 0.28 ns at ss, inside the 0.3 ns tolerance), static trip points within
0.0001 mV, inrange_ok 1 and latch_early 0 at every corner; the 30 samples in CI gave offsets and
comp_r6_mm within 0.001 mV and 0.20 ns, sample by sample, of the helper's 2 ns run drawn1_mm (-6.093 ... 5.18 and
-6.248 ... 8.168 mV; 8.24 ... 19.00 against 8.36 ... 19.04 ns).

Runs: base-compcal-4c, base-compcal-mm (before, signoff), lev-compcal (by hand), new-compcal-4c,
new-compcal-mm (after, signoff: the same figures as the variant by hand), new-ivrcomp-4c
(signoff/ivr_comp.toml's comp_r6 on its extracted cells: 8.56 / 8.96 / 8.76 / 12.20 ns, met).

### mirror.sp and refblk.sp as benches

mirror's 30 samples (and its four corners, and ivr_mirror.toml's four) run the same deck as the model's
mirror run: 18.9 CPU-s a run (the mean of six one-core runs of the same deck, 13.9 to 23.5), unchanged (above). refblk's 30 samples run the model's refblk deck:
7.7 CPU-s before, 1.0 after (1.6 by hand); vwin_mv of seeds 1 to 5 unchanged to 0.001 mV
(303.766, 287.690, 289.583, 267.778, 285.152).

### power: each block's current (design review V1)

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

### Budget: CPU-minutes that CI would spend at one run a core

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

### One more corner (ss_hot, the slowest start-up and the highest VH)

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

## The run of commit 0e02e84 (the comparator issue)

`.ci/run` on a clean clone of commit 0e02e84 beside a copy of shared/, with an empty HOME, on this
machine (8 cores; beside it for its first minutes the comparator layout helper's model and compcal runs
on up to three cores), 2026-12-26, under `/usr/bin/time -v`: **3071 s (51.2 minutes)** of wall time,
green ("27 passed, 0 failed"); user 21412 s and system 226 s, **360.6 CPU-minutes** in all, 704 % of
a core on average. signoff's spec check of invaric.toml took 2800 s and its fault check 256 s; the four
cell configurations passed beside it. **Both of the issue's time bars are missed:** 51.2 minutes against
45 on 8 cores, and 360.6 CPU-minutes is at least three hours on 2 cores against 100 minutes (pending
rows ci-8core and ci-2core). No 2-core run of this tree was made.

CPU-minutes as the command benches print them (`cpu_s_NAME`, summed over the bench's corners and
samples), under this run's load: whole 114.6 (each calibration 1141 to 1181 CPU-s; the chain), model
60.5 (four corners and 30 samples), refstart 32.6 (its runs carry the comparators as loads), ksupply
25.3, agree 12.3, modeltable 1.6, power 1.1, jitter 1.1. The deck benches (compcal's 34 runs, mirror's
34, refblk's 30, swq, latchsr) print no CPU time: the rest of the 360.6, about 110, is theirs,
signoff's extractions and checks, the flow and the faults.

What made it heavier than the run of 35600a5 (27.7 minutes, about 170 CPU-minutes): the new comparator
(docs/failures/comp-offset-and-r6.md) has twelve kit res_xhigh_po loads, each a behavioural body with
voltage-dependent terms; every deck that holds the two comparators (the whole core's, tdslope, swq,
tnode, refstart's loads, compcal's three) solves them. Measured on the same 100 pF fixed-code deck at
tt: 83.9 CPU-s with the new comparator's schematic against 65.9 with the old (27 % more); the first
drawing's load strips (44 instances a comparator) made it 2 to 3 times (docs/failures/
comp-resistor-strips-sim-cost.md), which the redraw took back. compcal itself went from about 20 to
about 54 CPU-s a run (the resistors, and T4's second run for the static trip point).

Levers taken in this issue, each measured before it was relied on (the table at the end): tdslope,
tnode and swq's largest steps, tnode without its second mirror, the mirror fault on a one-block-run
bench (modeltable), KLU for the fixed-code and calibration decks, at most as many ngspice a command
bench as it has cores. Not taken: the fixed-code runs' pin started near VH (a latch state left to
chance). Left for the next issue: the comparator's simulation cost itself (fewer or cheaper load
resistors, or a bench-side equivalent that no bench may use), the whole bench's calibrations (the
chain), refstart's comparators as loads.

The longest chain: the whole bench at ss, its calibration (1180.5 CPU-s under the load) and then its
100 pF run (90.4): about 21 CPU-minutes, which took about 40 minutes of wall time inside the 51.

## The run of commit 35600a5 (the model issue's last)

`.ci/run` on a clean clone of commit 35600a5 beside a copy of shared/, with an empty HOME, on this
machine (8 cores, nothing else running), 2026-12-26: **1662 s (27.7 minutes)**, green ("27 passed,
0 failed"): signoff's spec check of invaric.toml 1482 s, its fault check 173 s (three faults). The
flow now at 25 % utilisation took 265 s of wall time (775 s in the run of ac1067b). CPU-minutes as the
command benches print them, under CI's load: model 58.3 (30 samples and four corners), whole 54.9
(calibrations 8.7 to 9.3 each), ksupply 15.3, refstart 10.7, agree 9.8, power 0.5. The chain: the
whole bench at tt, calibration 555.7 CPU-s then its 100 pF run 49.2 s, 10.1 CPU-minutes, which ended
about 20 minutes into the run (the calibrations ran at about 45 % of a core beside the model's
samples); signoff started the flow after it, and the fault checks (3 minutes) came last. On 2 cores
the run's work, about 170 CPU-minutes, would take about 90 minutes: inside CI's 120, not inside 45.

Repeated on commit e1542e1 (README, datasheet and comments changed, two names in tb_rtl.sv): 1655 s,
green, every figure of values.csv identical to the run of 35600a5.
Repeated on commit 687dc49 (the agree bench without the reference's start-up run): 1644 s, green,
every figure of values.csv identical.

## With the model, the logic's bench and the flow (the clean-clone CI run on commit ac1067b)

`.ci/run` on a clean clone of commit ac1067b beside a copy of shared/, with an empty HOME, on this
machine (8 cores; beside it, for its last 10 minutes, two runs of the flow by hand, one core each),
2026-12-26: **2095 s (34.9 minutes)**, green ("27 passed, 0 failed"): signoff's spec check of
invaric.toml 1915 s, its fault check 174 s (three faults). Within the model issue's 50 minutes and the
corners issue's 45.

New work against the run of 90902cb (14.4 minutes), in CPU-minutes as the command benches print them
under CI's load: the model bench 56.9 (30 mismatch samples at tt of about 1.75 each, its five block
runs side by side; four corners of about 1.7 each, plus the reference's start-up run, whose ngspice is
a grandchild and not counted, about 1.3 each), the agree bench 9.6 (four corners), the rtl bench under
a minute, and the flow bench 775 s of wall time on one core (its detailed routing: below). The
transistor benches as before: whole 52.4 (calibrations 8.0 to 9.1 each, the chain's first link), ksupply
14.5, refstart 10.5, power 0.5.

**What set the time.** Not the whole bench's chain this time (its calibrations ended by about 20
minutes, each at about 45 % of a core while the model's samples ran beside them) but the flow: signoff
started it about 18 minutes into the run, and its detailed router then spent 13 minutes on its last 4
violations (docs/failures/flow-routing.md). The flow's configuration is now 25 % utilisation (routed by
hand in 273 s beside CI's run); the run of 35600a5, above, took 265 s for it.

## With the levers of 2026-12-26 (the clean-clone CI run on commit 90902cb)

`.ci/run` on a clean clone of commit 90902cb beside a copy of shared/, with an empty HOME, on this
machine (8 cores, nothing else running), 2026-12-26: **866 s (14.4 minutes)** of wall time, green
("27 passed, 0 failed"): signoff's spec check of invaric.toml 789 s, its fault check 70 s; the four
cell configurations beside it (ivr_comp's spec 106 s, ivr_mirror's 165 s, ivr_switch's 60 s;
ivr_latch first and alone, 4 s). The run of 0caa17b, before these levers, took 3818 s.

What changed (each lever measured before it was relied on, in the table at the end): the fixed-code
runs start from the operating point at VDD and measure one period after 8 us (in place of a supply
ramp and 80 us of settling), with a 50 ns largest step (10 ns before); compcal's largest step is 2 ns
(0.5 before). Every figure of the run equals the run of 0caa17b's to the digits the README prints,
except where the fixed-code periods moved by 0.001 to 0.004 %: lin_pct_fs 0.0226 / 0.0364 / 0.0246 /
0.020 % (tt / ss / ss_hot / ff; 0.023 / 0.040 / 0.027 / 0.020 before), t0 7.3154 / 7.503 / 7.3212 /
7.0778 us, k_change_pct 0.0106 / 0.0323 / 0.0022 / 0.1009 %, and compcal's R6 figure, 64.16 / 73.76 /
72.16 / 64.44 ns (64.44 / 73.96 / 72.20 / 64.32 before). Codes, valid times, K and the mismatch rows'
figures are unchanged.

CPU-minutes per run as the command benches print them (`cpu_s_NAME`, read from /proc), under CI's load:

| bench | run | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|
| whole | cal (calibration from power-up, 100 pF on SENS, to one SENS period after valid; 30 ns largest step) | 8.0 | 7.8 | 7.8 | 7.3 |
| whole | c000, c010, c022 (picked code; 8 us from the operating point, 50 ns step) | 1.3 | 1.5 | 1.3 | 1.2 |
| whole | c047, c068, c100 (picked code) | 1.9 | 1.8 | 2.1 | 1.9 |
| whole | pre010, pre100 (code 29) | 1.2 | 1.4 | 1.3 | 1.1 |
| whole | all | 12.4 | 12.5 | 12.4 | 11.5 |
| ksupply | six runs (code 29, 1.62 / 1.80 / 1.98 V, 10 and 100 pF) | 3.6 | 4.2 | 3.9 | 3.3 |
| refstart | fast and slow ramps | 1.6 | 1.6 | 1.5 | 1.4 |
| refstart | fast ramp alone (ref_startup_fast) | 1.3 | 1.3 | 1.2 | 1.4 |
| power | p047 | 0.4 | | | |

The command benches sum to 75.6 CPU-minutes, and the planted start-up fault reruns the fast ramp at
each corner (about 5 more). signoff prints no CPU time for the deck benches; the sum of their runs'
wall times under the load bounds it from above: compcal 11.5 minutes for its 34 runs in invaric.toml
(30 samples and four corners) and 7.0 for its four in ivr_comp.toml, mirror 6.1 and 6.1, refblk 8.6
(30 samples), swq 3.8, jitter and latchsr under a quarter each: at most 43. In all about 100 to 125
CPU-minutes; on 2 cores the same work would take about an hour, inside CI's 120 minutes.

The longest chain: the whole bench at tt, its calibration (480.9 CPU-s under the load) and then its
100 pF run (43.8): 8.7 CPU-minutes, which took about 12 minutes of wall time inside the 14.4, while
40 ngspice runs shared the cores in the run's first minutes (whole's and ksupply's runs at four
corners, the cell configurations' decks) and 8 to 12 later.

## With the drawn core, before the levers of 2026-12-26 (the clean-clone CI run on commit 0caa17b)

`.ci/run` on a clean clone of commit 0caa17b beside a copy of shared/, with an empty HOME, on this
machine (8 cores; beside it only the last two runs of a compcal check in its first minutes), 2026-12-26: 3818 s (64 minutes) of wall time, green ("27
passed, 0 failed"): signoff's spec check of invaric.toml 3648 s, its fault check 156 s; the four cell
configurations ran beside it (ivr_comp's spec 731 s, ivr_mirror's 439 s, ivr_switch's 124 s; ivr_latch
first and alone, under a minute). **This misses the corners issue's 45 minutes.** The run before it
(commit 9166336, the same levers) took 3874 s and failed on two measurement faults, mended in 0caa17b
(the Q1 count at power-up, compcal's offset ramp).

CPU-minutes per run as the command benches print them (`cpu_s_NAME`, read from /proc), under CI's load:

| bench | run | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|
| whole | cal (calibration from power-up, 100 pF on SENS, to one SENS period after valid; 30 ns largest step) | 16.7 | 16.8 | 14.0 | 15.0 |
| whole | c000, c010, c022 (picked code) | 15.1 | 14.0 | 12.7 | 13.6 |
| whole | c047, c068, c100 (picked code) | 19.1 | 17.8 | 16.7 | 16.8 |
| whole | pre010, pre100 (code 29) | 9.8 | 11.2 | 11.0 | 9.6 |
| whole | all | 60.8 | 59.7 | 54.3 | 54.8 |
| ksupply | six runs (code 29, 1.62 / 1.80 / 1.98 V, 10 and 100 pF) | 29.7 | 33.3 | 33.8 | 28.5 |
| refstart | fast and slow ramps | 3.8 | 3.4 | 3.2 | 2.9 |
| refstart | fast ramp alone (ref_startup_fast) | 2.5 | 2.7 | 2.6 | 2.7 |
| power | p047 | 4.4 | | | |

In all about 230 CPU-minutes for whole and 125 for ksupply; with compcal's 30 mismatch samples (each
about 2 CPU-minutes under the load), the other deck benches, the four cell configurations and the
faults, about 490 CPU-minutes of user time (`time` of the run: 487.5). 490 over 64 minutes is 7.7 cores
busy on average: the run is bound by its work, not by a chain.

**Why it grew.** The extracted cells slow every deck somewhat, but most of the growth is contention:
the same calibration deck took 7.2 CPU-minutes alone (docs below, the 30 ns lever) and 14.0 to 16.8
under CI's load, where up to 40 ngspice runs share the 8 cores (the four whole and four ksupply command
benches start 3 and 6 runs each at once, beside signoff's own pool). Each run holds about 0.5 GB, and
their working sets evict each other from the cores' caches.

The longest chain: the whole bench at ss, its calibration (16.8 CPU-minutes under the load) then its
100 pF run (6.7): 23.5 CPU-minutes, which took about 45 minutes of wall time at the load's speed.

Contention, measured after the run (a 40 us fixed-code deck of the drawn core at ss_hot, code 45,
10 pF, run by hand): alone 53.7 CPU-s; 8 copies at once, 56.2 CPU-s each on average (1.05 times),
all done in 70 s; 24 copies at once, 73.1 CPU-s each (1.36 times), done in 225 s. So 24 runs on 8
cores give about 5.7 solo-speed cores' worth of work, 8 runs about 6.1; the calibration deck (with its
Icarus co-simulation) lost more under CI's load than this deck does.

**What would bring it under 45 minutes (not done in this stop):** fewer runs at once, so that each
runs near its solo speed: a cap on the command benches' own runs (ksupply's six and whole's picked-code
six started two or three at a time, the calibration first), measured on a whole CI run before it is
relied on. By the measurement above a cap alone would win back a fraction, not the whole 19 minutes: at
solo speed the work is about 280 CPU-minutes, 35 minutes on 8 busy cores, so the work itself must
shrink too (the compcal mismatch samples, about 2 CPU-minutes each, are the largest part left to
look at).

## With the schematic (the corners issue, the run of commit f0bd64d)

From the run named below: each ngspice run's CPU seconds as the command benches print them
(`cpu_s_NAME`, read from /proc while the run lives, so up to a second short), and signoff's own
figures for the deck benches. CPU-minutes; one ngspice thread a run.

Run: `.ci/run` on a clean clone of commit f0bd64d beside a copy of shared/, with an empty HOME, on this
machine (8 cores), 2026-12-25: 44 minutes of wall time (signoff's spec check 2600 s, its fault check
70 s), with one more ngspice run of `make ramp1ms` beside it for most of that time. Its verdict was
SIGNOFF FAIL on the mismatch rows of compcal, whose samples the input-range measure voided (mended in
b2258ae). The clean-clone run of ff4eb17 (green, SIGNOFF OPEN) took 57 minutes with `make ramp1ms`
beside it for all of its length: signoff's spec check 3328 s, its fault check 86 s. The command benches' figures are CPU
seconds; for the deck benches signoff prints none, so the table gives each run's wall time under CI's
load (36 runs at once on 8 cores at its peak), which bounds its CPU time from above.

| bench | run | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|
| whole | cal (calibration from power-up, 100 pF on SENS, on to one SENS period after valid) | 13.2 | 13.7 | 13.4 | 11.8 |
| whole | c000, c010, c022 (picked code) | 8.8 | 8.9 | 8.7 | 8.3 |
| whole | c047, c068, c100 (picked code) | 13.4 | 12.3 | 12.8 | 12.4 |
| whole | pre010, pre100 (code 29) | 7.8 | 8.4 | 8.6 | 7.5 |
| whole | all | 43.2 | 43.3 | 43.5 | 39.9 |
| ksupply | six runs (code 29, 1.62 / 1.80 / 1.98 V, 10 and 100 pF) | 23.6 | 26.1 | 26.4 | 22.4 |
| refstart | fast and slow ramps | 1.5 | 1.4 | 1.1 | 1.2 |
| refstart | fast ramp alone (ref_startup_fast; the fault reruns it) | 1.0 | 1.2 | 1.1 | 1.3 |
| power | p047 | 2.4 | | | |
| compcal | one run (wall under load) | 0.8 | 0.8 | 0.8 | 0.7 |
| compcal | 30 mismatch samples at tt (wall under load, summed) | 62 | | | |
| mirror | one run (wall under load) | 0.2 | 0.2 | 0.5 | 0.2 |
| mirror | 30 mismatch samples at tt (wall under load, summed) | 6.0 | | | |
| refblk | 30 mismatch samples at tt (wall under load, summed) | 11.0 | | | |
| jitter | one run (.noise, wall) | 0.05 | 0.02 | 0.03 | 0.03 |

In all about 170 CPU-minutes for whole, 98 for ksupply, 11 for refstart and its fault, and at most 85
for the deck benches: about 365 at most, 45 minutes on 8 cores if every core is busy throughout, and the
run took 44. On 2 cores the same work would take about three hours, past CI's 120 minutes: a machine
of 2 cores needs the whole bench's fixed-code runs cut first (the code-29 pair duplicates ksupply's
1.80 V pair at tt; 80 us of settling is more than the 0 to 22 pF runs need).

## The longest chain (the schematic, the run of f0bd64d)

The whole bench at ss: the calibration from power-up with 100 pF on SENS (823.5 CPU-s, 13.7
CPU-minutes: valid at 661.2 us of simulated time, then one SENS period of 125.9 us), then the picked
code's 100 pF run, started at valid (286.9 CPU-s, 4.8 minutes): 18.5 CPU-minutes end to end. Under CI's
load the four calibrations had all reached valid about 32 minutes into the run, and their 100 pF runs
were still going 7 minutes later: the chain took nearly the whole 44 minutes. With a free core for each
of its two runs it would take the 18.5.

## Levers, each measured before it was relied on

| lever | measured on | result |
|---|---|---|
| the bench clock as a d_source on the logic's side, in place of an analog 8 MHz PULSE | a fixed-code deck (review of the first cut, part 4 of the corners issue) | 152 s against 685 s for the same period (62.9775 against 62.9776 us) |
| largest step 10 ns | the same deck, 2.5 to 120 ns (part 4 of the corners issue) | 10 ns within 0.0003 % of 2.5 ns; 30 ns moves the period 0.027 % |
| chgtol 1e-16, trtol 1, gear | the whole bench's code-29 decks at tt (10 pF) and 1.98 V / 100 pF (docs/failures/runt-set-pulse-at-slow-ramps.md) | no OUT edge without its pulse; 18 % (trtol) and 4 % (gear) more points; periods within 0.01 % |
| two periods after 80 us, stopped at the third edge, in place of five edges from the start | 100 pF, code 30, tt (this repository's tree of 2026-12-25) | first period after 80 us 125.98234 us, the next two 125.98253 and 125.98254 (0.00015 %); 212 CPU-s against about 300 |
| one period after 80 us, stopped at the second rising edge, in place of two (the drawn core's issue) | the drawn core, code 45, ss_hot (the slowest reference start-up), every period from power-up to 200 us (0 and 10 pF) and 400 us (100 pF), ngspice by hand on CI's deck | the first period after 80 us against the settled one: -0.0153 % at 0 pF (the mean of two, -0.011 %), -0.0077 % at 10 pF, -0.0005 % at 100 pF; power at tt 21.5567 uW against 21.5568 with two. 80 us of settling is not cut: at 0 pF the period starting at 50 us is still 0.37 % short |
| the calibration deck's largest step 30 ns (the fixed-code runs keep 10 ns) | the drawn core at tt, CI's calibration deck (100 pF on SENS from 0 V), 10, 20 and 30 ns, ngspice by hand | code 30, valid at 651.65 us and no uncaused edge at all three; confirming trial's K 1.19708 / 1.19709 / 1.19707 us/pF, REF and DUM periods within 0.0006 %; 8.1 CPU-minutes at 20 ns and 7.2 at 30, each run alone (10 ns: 20.2 under the load of eleven other runs, not timed alone) |
| compcal (0.5 ns step over 37 us, two comparators) in place of comp (0.25 ns over 71.5 us, twelve) for the comparator rows | tt: dtd_r6 29.28 against 28.72 ns on the old bench; 33.04 / 31.20 / 36.92 at ss / ss_hot / ff against 32.2 / 30.36 / 36.84 | under a CPU-minute against about 30 |
| the fixed-code runs from the operating point at VDD (no supply ramp; `.ic` sensor pin 0.7 V, OUT low) and one period after 8 us, in place of a 5 us supply ramp and 80 us of settling (the CI-time part of the corners issue) | the drawn core, code 29, 0, 10 and 100 pF, all four corners, 10 ns largest step, three periods (two at 100 pF) after the start, ngspice by hand on decks written by scripts/runs.tcl (8 to 12 runs at once on the 8 cores) | from the operating point, every period after 8 us within 0.002 % of the settled period (the power-up runs' last periods); the first period at 0 pF, which ends before 8 us, 0.003 to 0.019 % long; the power-up runs' own first period after 80 us was up to 0.012 % short (ss_hot, 0 pF). CPU per run: 36 to 46 s against 142 to 194 at 0 pF, 58 to 77 against 125 to 158 at 10 pF, 172 to 227 against 206 to 275 at 100 pF; no uncaused edge in any |
| the fixed-code runs' largest step 50 ns in place of 10 ns | the operating-point decks above at 10, 20 and 50 ns at all four corners, and 100 ns at tt | 50 ns: every period within 0.004 % of its 10 ns figure (the most at 0 pF, ss; at most 0.0007 % at 10 and 100 pF), K at code 29, tt, 1.201752 against 1.201759 us/pF; 20 ns within 0.001 %, 100 ns within 0.002 % at tt; no uncaused edge in any. CPU at 50 ns: 24 to 31 s (0 pF), 26 to 33 (10 pF), 43 to 52 (100 pF) |
| compcal's largest step 2 ns in place of 0.5 ns | the nominal compcal deck on the drawn comparators and latches at tt and ss_hot, ngspice by hand, 0.5, 2 and 5 ns | 2 ns: every delay within 0.1 ns (tt) and 0.05 ns (ss_hot), dtd_r6 64.16 against 64.44 ns (tt) and 72.16 against 72.20 (ss_hot), offsets within 0.001 mV, inrange_ok 1 and latch_early 0 as before; 22.6 CPU-s against 84.8 at tt, 19.1 at ss_hot. 5 ns moves dtd_r6 by 0.5 ns (tt 63.92, ss_hot 71.84), not taken |
| both fixed-code levers together on the whole bench | `signoff sim signoff/invaric.toml whole --corner ss_hot` on this tree | the same code (45), valid time (668.1 us), confirming-trial K (1.1921) as CI's run of 0caa17b; k_cal 1.1842 (1.1842), lin_pct_fs 0.0246 (0.027), t0 7.3212 (7.32); each fixed-code run 14 to 33 CPU-s against 10 to 17 CPU-minutes under CI's load; the calibration 351.5 CPU-s |
| both on the ksupply bench | `signoff sim signoff/invaric.toml ksupply --corner ss` on this tree | k_change_pct 0.0323 % (CI's run of 0caa17b: 0.034), K at 1.80 V 1.3835, no uncaused edge; 22 to 30 CPU-s a run |
| tdslope's largest step 10 ns in place of 2 ns (the comparator issue) | the model bench's tdslope deck at tt (the old comparator, drawn), ngspice by hand, 2, 5 and 10 ns | every delay within 0.13 ns of its 2 ns figure, offsets within 0.002 mV; 13.0 CPU-s against 40.6 |
| tnode's largest step 20 ns in place of 5 ns, and no second mirror (If from the mirror run's Io at code 29) | the model bench's tnode deck at tt, 5, 20 and 50 ns by hand; the model bench at tt with and without the second mirror | cs_pf, csdis_pf within 0.007 %; the second mirror's Io equalled mirror.sp's to 0.01 nA (495.02 nA); 63.4 CPU-s with the mirror at 5 ns, 26.0 without, about 14 at 20 ns; the model's K (1.19912) and valid time unchanged |
| swq's largest step 1 ns in place of 0.2 ns | the model bench's swq deck at tt by hand, 0.2, 0.5 and 1 ns | q_on, q_off within 0.0006 fC; 4.2 CPU-s against 12.8 |
| model_dnl on its own bench (modeltable: the model's Io table from the mirror's run alone) | `signoff sim signoff/invaric.toml modeltable --corner tt` | the same dnl_max_step (0.0102) as the model bench; 21 CPU-s, where the planted mirror fault reran the whole model bench (about 5.4 CPU-minutes) at each corner |
| a command bench runs at most as many ngspice at once as its cores (affinity; signoff sets OMP_NUM_THREADS=1, which nproc would follow) | ksupply at tt under `taskset -c 0,1` | two runs at a time, k_change_pct 0.0102 % as with six at once |
| the fixed-code runs' sensor pin started just under VH (not taken) | ksupply at the four corners, 0.7 V against the raised start | periods within 0.0015 %, 15 to 25 % less CPU for the 100 pF runs, but one run of 24 set its latch at 0.3 ns with no pulse (the pin inside the window leaves the latch's state to the operating point; docs/failures/bench-pin-start-in-window.md) |
| KLU in place of Sparse 1.3 for the fixed-code decks and the calibration deck | a 100 pF run at tt (old and new comparator), 10 pF at 1.62 V and 100 pF at 1.80 V at ss, ss_hot, ff, by hand on ksupply's decks; the calibration deck's first 150 us at tt | the same period to 1e-6 us at tt; within 0.013 % at the other corners (the most at ss, 10 pF), no uncaused edge; the calibration's OUT edges within 2 ps; 12 to 35 % less CPU. Not taken for every deck: refblk took over 12 CPU-minutes with KLU (15 s without), and .noise refuses it |
| the calibration deck's largest step 50 ns (and 100 ns) in place of 30 ns (not taken) | CI's calibration deck at tt (whole bench run of ad64894), by hand, 30 and 50 ns side by side, 50 and 100 ns side by side; the whole bench at ss, ss_hot and ff with 50 ns | every trial's D the same, code 30, valid 630.5965 / 630.5966 us, K 1.192263 / 1.192277 us/pF, t_sens to 0.01 ns, no uncaused edge; at ss, ss_hot, ff every figure of the whole bench equal to CI's of 0e02e84 at its printed digits. 562.8 against 516.0 CPU-s (-8 %; 388.7 at 50 ns against 363.0 at 100 ns). Not taken: the d_cosim shim's "time reversal" lines grow with the step (2 at 30 ns, 9 and 11 at 50, 17 at 100; docs/failures/dcosim-startup-hang.md), for 8 % |
| run slots in place of each bench's own cap (make test: 8 slots, invaric.toml at -j 8, the cell configurations in sequence at -j 1) | the whole bench at tt with 3 slots (the same figures as CI's run of 0e02e84), ksupply at tt with 2; tests/slots.test (one a slot, priority, a slot freed by kill -9, a count of three); CI on c476d63 | 8 to 9 ngspice at once in CI where 40 ran before; the calibrations 551 to 621 CPU-s against 1141 to 1181 |
