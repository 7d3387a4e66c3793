# CPU time of CI's run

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

## The longest chain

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
