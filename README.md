# invaric

invaric is a capacitance-to-period converter for a silicon/glass capacitive pressure sensor, an analog
IP at transistor level on SKY130 (sky130A). It turns a sensor capacitance of 10 to 100 pF into the
period of a square wave, T = K*(C + Cs) + tau_d with K = 1.2 us/pF, from 1.62 to 1.98 V and -20 to
85 C at about 10 uA. At start-up its calibration logic trims K against the sensor die's 10 pF reference.

Its technique is charge-balanced timing: a current Io always charges the timing node; when the sensed
pin reaches VH a latch switches a 2Io sink on beside it, so the node falls at the same rate to VL. The
window VH - VL is the reference current in a matched resistor, so T = 2*Rw*C/m with Io = m*Iref:
K = 2*Rw/m follows neither the supply nor Iref, and the 6-bit trim of m takes out Rw's spread.

```
 VDD ─┬──────────────┬───────────────────────────────────────────────┐
   ivr_ref        ivr_mirror ── io (Io, 6-bit trim) ── TN (+ Cint 2 pF) ── force gates ─┬─ SENS pin
   beta multiplier   │     └── isink (2Io, tracks Io) ── steering pair ── TN / dump     ├─ REF pin
   + start-up        │ vbp,vbpc                                                         └─ DUM pin
   │ vbp,vbpc,vbn  ivr_ladder ── vh, vl (4 pF MIM on each tap)     sense gates ── TS ──┐
   └── vbn ── ivr_comp hi (TS > vh) ── s ─┐                                             │
           └─ ivr_comp lo (vl > TS) ── r ─┴─ ivr_latch ── q/qb ── ivr_switch, OUT     <─┘
   ivr_cal (SystemVerilog): CLK 8 MHz, RST_N, OUT ──> trim lines, sel_sens/ref/dum, VALID, CAL_ERR
```

Pins: VDD VSS, SENS, REF, DUM (REF's pad and route without a capacitor), OUT, CLK (8 MHz; K after
calibration scales as 8 MHz / f_CLK, so its frequency error adds to K's), RST_N (from the system's
power-on reset, high only once VDD >= 1.62 V), VALID, CAL_ERR, TRIM[5:0] (read-back).

## Results

**View.** The core is drawn (docs/layout.md): ivr_comp, ivr_latch, ivr_switch and ivr_mirror are
simulated from their extracted netlists (Magic, C only, signoff's extraction of the GDS that each cell's placement script layout/CELL.py writes);
ivr_ref and ivr_ladder, not drawn yet, from their schematics; the calibration logic acts in ngspice
through Icarus. signoff calls such a figure "on the schematic" while any block of the bench is
undrawn. Every figure below names its run.

"CI" is `.ci/run` on a clean clone of commit c476d63 beside a copy of shared/ (empty HOME, CI=true,
this machine with nothing else running, 2026-12-27; `make test`, which runs the tcltest suites and
`signoff run` on signoff/invaric.toml and on the four drawn cells' configurations): SIGNOFF OPEN for
invaric.toml (every failed item on the pending list: ref_window_mm), SIGNOFF PASS for ivr_comp.toml,
ivr_latch.toml, ivr_switch.toml and ivr_mirror.toml, the planted faults caught (in invaric.toml the
reference start-up, the search's sign and the mirror's segments, 3 of 3; the latch contact in
ivr_latch.toml), "31 passed, 0 failed", exit 0, in **1219 s (20.3 minutes)** of wall time on 8 cores
and **146.4 CPU-minutes** (user and system under /usr/bin/time): inside the specification's 30 minutes
and the 180 CPU-minutes that fit 100 minutes on 2 cores; the same clone pinned to 2 cores (`taskset -c
0,1`) took 4829 s (80.5 minutes) and 159.3 CPU-minutes, green, with the same figures (docs/cpu-time.md: the run slots that bound
every simulation at once, the calibrations first, each bench's levers, the budget per bench). Later
commits change docs and the shape of layout/ivr_comp.py's code, not its GDS (KLayout's LayoutDiff). Two later clean-clone runs of the same benches (commits 78f6c0f and 9093310) were green in 1675 and 1751 s but took 205.8 and 216.3 CPU-minutes, over the 180 (pending: ci-cpu). The datasheet (docs/datasheet.md) collects the figures with their curves.

| row | figure | limit | tt | ss | ss_hot | ff | status |
|---|---|---|---|---|---|---|---|
| function_tt, function | whole.k_us_per_pf (confirming trial) | 1.176 ... 1.224 us/pF | 1.1917 | 1.1878 | 1.1971 | 1.1943 | met (CI) |
| k_cal | whole.k_cal_us_per_pf (10 ... 100 pF fit at the picked code) | 1.176 ... 1.224 us/pF | 1.1868 | 1.1828 | 1.1926 | 1.1892 | met (CI) |
| linearity | whole.lin_pct_fs | <= 0.25 % | 0.013 | 0.016 | 0.015 | 0.010 | met (CI) |
| offset | whole.t0_us | <= 10 us | 7.12 | 7.33 | 7.24 | 6.87 | met (CI) |
| valid_time_tr (own, B2) | whole.t_valid_us, 100 pF on SENS from 0 V | <= 720 us | 632.3 | 661.8 | 661.2 | 599.3 | met (CI) |
| (whole, printed) | code; t_sens_us, first SENS period after valid at 100 pF (R11) | | 30; 125.86 | 45; 125.66 | 44; 126.55 | 16; 125.85 | (CI) |
| (whole, printed, T8) | bend_k_pct, the confirming trial's K over k_cal less one; bend_t0_us, T(0 pF) less the fit's intercept | | 0.411 %; -0.066 us | 0.422; -0.069 | 0.379; -0.066 | 0.429; -0.065 | (CI); 0.444 / 0.462 / 0.403 / 0.465 % with the six-stage comparator (CI of 0e02e84); 0.641 / 0.710 / 0.669 / 0.671 before the comparator issue (whole bench on the tree of 4fd3452) |
| k_pretrim (stretch) | whole.k_pretrim_us_per_pf (code 29) | 1.176 ... 1.224 | 1.1993 | 1.3798 | 1.3789 | 1.0270 | printed, gates nothing: Rw's spread, which the trim takes out (CI) |
| k_supply | ksupply.k_change_pct (code 29) | <= 0.3 % | 0.011 | 0.024 | 0.005 | 0.110 | met (CI) |
| (ksupply, printed) | force_drop_mv at 1.62 V (R1) | | 1.12 | 0.99 | 1.33 | 1.26 | left out of K by the sense gates (CI) |
| power | power.p_uw (47 pF, 1.8 V, 27 C) | <= 36 uW | 20.41 | | | | met (CI); 27.96 with the six-stage comparator, 21.56 with the three-stage one |
| ref_startup | refstart.t_settle_us, worse of 10 us and 1 ms ramps, mirror and comparators as loads | <= 50 us | 28.1 | 41.1 | 42.8 | 20.8 | met (CI) |
| ref_startup_fast (own, B5) | the 10 us ramp alone | <= 50 us | 26.4 | 35.6 | 42.8 | 20.8 | met (CI) |
| whole_unpulsed, ksupply_unpulsed, power_unpulsed, comp_latch_early (own, Q1) | OUT edges without their s or r pulse | 0 | 0 | 0 | 0 | 0 | met (CI) |
| model_k_mismatch | model.k_us_per_pf, 30 seeds at tt (model, its block runs under mismatch) | 1.176 ... 1.224 us/pF | 1.186 ... 1.202 | | | | met (CI) |
| model_k_1pct (stretch) | model.k_us_per_pf (model) | 1.188 ... 1.212 us/pF | 1.1971 | 1.1910 | 1.1881 | 1.1916 | met, gates nothing (CI); ss_hot 0.0001 inside |
| model_valid_time | model.t_valid_us, 100 pF on SENS from 0 V, the reference's start-up from refstart (model) | <= 800 us | 671.8 | 708.7 | 717.2 | 611.8 | met (CI) |
| model_agreement | agree.dt_pct: model against ivr_core at 47 pF, code 29 (extracted) | <= 1 % | 0.17 | 0.04 | 0.07 | 0.95 | met (CI); 0.97 at ff with the six-stage comparator: little margin left there (the next issue, V4) |
| model_dnl (own, R10, B3) | modeltable.dnl_max_step, the model's Io table (the mirror-segments fault's row) | <= 0.35 | 0.0045 | 0.0061 | 0.0033 | 0.0040 | met (CI) |
| logic_bench, logic_reset | rtl.failures over 17 cases around the model; rtl.reset_x (Icarus) | 0; 0 | 0; 0 | | | | met (CI) |
| comp_r6 (own, R6) | compcal.dtd_r6_ns, drawn comparators and latches | <= 30 ns | 9.88 | 12.68 | 12.04 | 10.32 | met (CI); 8.56 / 8.96 / 8.72 / 12.20 with the six-stage comparator |
| comp_inrange (own, R5) | compcal.inrange_ok | = 1 | 1 | 1 | 1 | 1 | met (row at ss_hot) (CI) |
| mirror_dnl, mirror_monotonic (own, R3) | mirror.dnl_max_step; monotonic, drawn mirror | <= 0.35; 1 | 0.0044; 1 | 0.0061; 1 | 0.0032; 1 | 0.0038; 1 | met (CI) |
| mirror_dnl_mm, mirror_monotonic_mm (own) | 30 seeds at tt, drawn mirror | <= 0.35; 1 | 0.060 ... 0.210; all 1 | | | | met (CI) |
| ref_window_mm (own) | refblk.vwin_mv, 30 seeds at tt (schematic blocks) | 270 ... 330 mV | 267.8 ... 312.5 | | | | pending: ivr_ref's sizing, the issue "The reference's noise and spread" (CI) |
| comp_offset_hi_mm, comp_offset_lo_mm (own) | compcal offsets, 30 seeds at tt, drawn comparators | +-10 mV | -6.09 ... +5.18; -6.25 ... +8.17 | | | | met (CI); -8.04 ... +5.86 and -4.67 ... +6.65 with the six-stage comparator |
| comp_r6_mm (own, T4) | compcal.dtd_r6_ns from each sample's own static trip point, 30 seeds at tt | <= 30 ns | 8.24 ... 19.00 | | | | met (CI); 5.6 ... 14.96 with the six-stage comparator |
| jitter (stretch) | jitter.sigma_ns, from .noise | <= 100 ns | (void) | (void) | (void) | (void) | not measured, gates nothing: every run voided by "out of range for sqrt" (noisy kit resistors with the comparators' loads), and the bench's estimate does not describe the resistor-loaded comparator; to be rebuilt (design review T6, the issue "The reference's noise and spread") (CI) |

The calibration logic through the kit's stock OpenROAD flow (flow bench: scripts/flow.tcl drives ORFS
on rtl/ivr_cal.sv for sky130hd at 8 MHz with flow/ivr_cal/config.mk, the clock gate mapped to the kit's
sky130_fd_sc_hd__dlclkp_1; flow/sta.tcl times the routed block with its extracted parasitics at the
ss 100 C 1.60 V and ff -40 C 1.95 V Liberty with a 5 % derate). Figures from CI (25 % utilisation),
the routed layout; picture docs/flow-ivr_cal.png (`make flow flowpng`, the same figures). CI's run of
ac1067b, at 35 % utilisation, gave 37.57 and 0.095 ns, 0 violations and 18,209 um2, its router taking
13 minutes (docs/failures/flow-routing.md):

| row | figure | limit | value | status |
|---|---|---|---|---|
| flow_setup | flow.setup_slack_ns, worse of slow (37.84) and fast (37.58) | >= 0 ns | 37.58 | met (CI) |
| flow_hold | flow.hold_slack_ns, worse of slow (0.80) and fast (0.095) | >= 0 ns | 0.095 | met (CI) |
| flow_violations | flow.violations: detailed-routing DRC (0) and antenna (0) | 0 | 0 | met (CI) |
| (printed) | instances of the routed block (fill and taps included); core area | | 3702; 25985 um2 | |

The drawn cells' own configurations (extracted, four corners; the same CI run):

| configuration | DRC, LVS, extraction | row | figure | limit | tt | ss | ss_hot | ff | verdict |
|---|---|---|---|---|---|---|---|---|---|
| signoff/ivr_latch.toml | pass | latch_sr (latchsr bench: set and reset pulses, loaded by ivr_switch) | sr_errors | 0 | 0 | 0 | 0 | 0 | SIGNOFF PASS; planted fault latch_contact caught by LVS |
| signoff/ivr_switch.toml | pass | switch_charge (swq bench: one steering edge into the timing node held at VH, ts loaded by both comparators) | max of q_on, q_off (fC) | <= 100 | 2.9 | 5.3 | 7.1 | 0.8 | SIGNOFF PASS |
| signoff/ivr_mirror.toml | pass | mirror_monotonic (mirror bench, 64 codes) | monotonic | 1 | 1 | 1 | 1 | 1 | SIGNOFF PASS |
| signoff/ivr_comp.toml | pass | comp_r6 (compcal bench) | dtd_r6_ns | <= 30 | 9.88 | 12.68 | 12.04 | 10.32 | SIGNOFF PASS |

Layout pictures (rendered from the scripts' GDS by `make png`): docs/layout-ivr_comp.png,
docs/layout-ivr_latch.png, docs/layout-ivr_switch.png, docs/layout-ivr_mirror.png; sizes, matching
and extracted capacitances in docs/layout.md.

**The comparator** (cells/ivr_comp.spice; the comparator-current issue, docs/failures/comp-3ua.md):
five resistor-loaded differential stages, a symmetric OTA, a replica stage and three inverters, every
bias from vbn, every load one straight 110 um res_xhigh_po strip (12 kit resistors a cell with S1's two
dummies, 14 before). It takes **2.78 uA** with its output low (where both comparators sit almost all
the time) and 2.42 uA with it high, against 4.85 / 5.25 uA for the six-stage comparator before it (one
comparator at tt from a transient, extracted; the comparator helper's runs `idd/after_drawn`,
`idd/before_drawn`). Halving the stages' currents with their loads doubled, as first planned, doubled
R6 and took t_d at the 100 pF ramp to 99 ns at ss: R6 comes from the late stages' R*C, so those stages
got smaller pairs and shorter strips than proportion, one stage fewer, S1 at 1.1 Iref and the rest at
0.72 Iref; the OTA's copies now carry their diode's current and its clamps are gone. Gain before the
first slewing node 620 at tt (440 at ff, 690 at ss, ac at balance, extracted). Paid: R6 9.9 to 12.7 ns
drawn (8.6 to 12.2 before), t_d at the 100 pF ramp 58 to 85 ns (from compcal's slow ramp; 100 allowed),
the cell 57.3 x 131.0 um (58.3 x 102.0). Bought: 4.2 uA off the converter, and a 100 pF fixed-code deck
16 % cheaper (39.8 against 47.5 CPU-s alone).

**Current by block** (the power bench's one run, which now prints each block's current through a 0 V
source in its supply: tt, 1.8 V, 27 C, 47 pF, code 29, clock stopped, one whole period; before: the
cost helper's run on commit 11a7919; after: CI on c476d63; uA):

| block | before | after |
|---|---|---|
| ivr_comp (hi) | 4.93 | 2.83 |
| ivr_comp (lo) | 4.92 | 2.83 |
| ivr_ref | 2.90 | 2.90 |
| ivr_mirror | 1.31 | 1.31 |
| ivr_ladder | 0.97 | 0.97 |
| ivr_switch | 0.49 | 0.49 |
| ivr_latch | 0.004 | 0.004 |
| converter (p_uw / 1.8 V) | 15.53 (27.96 uW) | 11.34 (20.41 uW) |

The comparators in the core read 2.83 uA against 2.78 in the comparator's own transient: the latch's
input and the switching over each period. The plan's 11.7 uA after the comparators is met; the
specification's "about 10 uA" waits for ivr_ref's start-up state (design review W3).

Every row of the lock now has its bench and runs; signoff/pending lists the rows that miss. ivr_ref and ivr_ladder are
outside the drawn core that the specification names.

Design failures met, each with its note in docs/failures/:
- **OUT edges without their cause.** ngspice's default time-step control stepped over the latch's
  regeneration and placed OUT edges with no set or reset pulse before them. Every run now has
  chgtol = 1e-16, trtol = 1 and gear integration (levers measured in the note), and the benches that
  run the latch count such edges in an own row at 0 (runt-set-pulse-at-slow-ramps.md).
- **Power-up at 100 pF.** Valid came at 798.85 us at ss with 100 pF from 0 V. The logic now counts REF
  between falling OUT edges and DUM between rising ones, so no whole period is discarded after a
  switch: 661.2 us at ss (power-up-at-100pf.md).
- **The two-stage comparator** that the specification names missed the R6 delay bound by more than
  twice (67.9 ns against 29.3 with three stages at tt, comparator-two-stage.md); the three-stage
  comparator then missed R6 drawn (64 to 74 ns: routing capacitance on its slewing nodes,
  comp-routing-capacitance.md) and its offsets under mismatch (12 and 10 of 30 seeds outside
  +-10 mV). Replaced in the comparator issue by six resistor-loaded stages, a symmetric OTA, a replica
  stage and three inverters, after eight attempts that did not work (comp-offset-and-r6.md).
- **The drawn comparator's load resistors in short strips.** Each strip is its own kit res_xhigh_po in
  the extracted netlist (44 a comparator against 12): every bench holding the comparators ran 2 to 3
  times slower, and some mismatch samples' operating points failed at the inner series nodes. Each
  load is now one straight strip (comp-resistor-strips-sim-cost.md, compcal-noisy-r-sqrt.md).
- **Noisy resistors voided runs.** `set enable_noisy_r` in every run made the kit resistors' noise
  term fail ("out of range for sqrt") in the operating point's first Newton steps, which voids a run:
  every compcal run with the new comparator, and the jitter bench at ss before it. Only the jitter
  bench, which runs .noise, sets it now (compcal-noisy-r-sqrt.md).
- **A fixed-code run's pin started inside the window** (a CI-time lever that was not taken): the
  latch's state was left to the operating point, and one run of 24 set it with no pulse
  (bench-pin-start-in-window.md).
- **The Q1 count at power-up.** With the drawn core, the calibration record at tt showed a reset
  while VDD was still ramping (r at 0.86 V, under the final VDD/2) and a release of s and r together:
  both counted as uncaused. The count now asks for the pulse against half of the moment's VDD and
  accepts a pulse that is still high (runt-set-pulse-at-slow-ramps.md).
- **The comparator at 3 uA.** Halving the six stages' currents with their loads doubled doubled R6
  (19 to 23 ns) and took t_d at the 100 pF ramp to 99 ns at ss: R6 comes from the late stages' R*C.
  Five stages with small late pairs and S1 at 1.1 Iref met every comparator row at 2.78 uA
  (comp-3ua.md).
- Earlier: slow reference start-up at ss and ss_hot (ref-startup-slow.md), a co-simulation stall at
  the calibration's start (dcosim-startup-hang.md), the first cut's switch on-resistance
  (switch-ron-midrail.md) and others in docs/failures/.

After one calibration K follows the window resistor's temperature coefficient, which ngspice drops:
with the kit's coefficient put back, -0.245 %/K, so 2 % holds within about 8 K of the calibration's
temperature; pulse RST_N to calibrate again (docs/temperature.md).

## Set-up

Two commands on a fresh machine of this kind (the kit under $PDK_ROOT, ngspice, Icarus Verilog and
signoff installed), from the repository's root:

    make sim                    # the main job: at tt, 47 pF (CORNER=ss C=100p for others): the whole
                                # circuit calibrates itself, then converts C; it prints each
                                # calibration trial and each run as they end (about ten minutes)
    make test                   # what CI runs: builds, tcltest, signoff run; ends 'N passed, N failed'

`.ci/run` installs what it uses and calls `make test`. Other targets: `make layout` (the drawn core's
GDS into build/gds, one placement script a cell, which `make sim` and `make test` build first), `make png` (the layout pictures in
docs/), `make cal` (the whole bench as CI runs it, 100 pF on SENS from 0 V, at CORNER), `make ramp1ms`
(a 1 ms supply ramp, design review R7), `make ktemp` (K against temperature after one calibration,
review Q5), `make model` (the model bench at CORNER), `make params` (its parameters at the four
corners for the rtl bench, into tests/cases/), `make logic` (the rtl bench), `make datasheet` (the
datasheet's curves from the last `make test`'s records; it installs matplotlib into build/pylib). The layout script needs a
Python with KLayout's module (klayout.db): $PYTHON_EXE where set, else python3.

## Sign-off

The project needs `signoff`, its sign-off command: it runs the benches at the locked corners and holds
each figure to the specification. Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints; the
project ends SIGNOFF OPEN until the pending rows are met. Each drawn cell has its own configuration (signoff/ivr_comp.toml, ivr_latch.toml,
ivr_switch.toml, ivr_mirror.toml): DRC, LVS, extraction and one row of its own on a short bench.

## Repository

cells/ (one hand-written SPICE subcircuit a block) · layout/ (one placement script a drawn cell, CELL.py; lib.py, their drawing
helpers; png.py, the pictures) · rtl/ (ivr_cal.sv, and the d_cosim wrapper) · model/ (ivr_model.sv, the real-number model of the core;
tb_model.sv, the model bench's top; tb_rtl.sv, the logic's self-checking bench) · flow/ (ivr_cal's ORFS configuration and SDC; sta.tcl, the routed block's timing) ·
benches/ (ngspice decks: compcal, mirror, refblk, jitter, comp, and the drawn cells' latchsr and swq;
the model's block decks tdslope and tnode;
inc/ holds the core's surroundings that
the command benches share) · scripts/ (Tcl: the command benches whole, ksupply, power, refstart,
ktemp, flow, model, modeltable, agree, jitter and rtl, described in docs/benches.md; runs.tcl, what they
share; slot.sh, the run slots that every command bench's ngspice run holds; period.tcl, fit.tcl and calfig.tcl, the measurements; follow.sh, make sim's progress) · tests/
(tcltest: period.test, the measurements; slots.test, the run slots; cases/ written here; faults/,
planted bugs) · signoff/ (invaric.toml, the drawn cells'
configurations, the locked limits files, pending) · docs/ (datasheet.md and its curves; review.md, the review table; layout.md and
the layout pictures; logic.md, the calibration logic; benches.md; cpu-time.md; temperature.md; failures/, one note per design
failure) · Makefile · .ci/run.
