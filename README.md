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

Pins: VDD VSS, SENS, REF, DUM (REF's pad and route without a capacitor), OUT, CLK (8 MHz), RST_N (from
the system's power-on reset, high only once VDD >= 1.62 V), VALID, CAL_ERR, TRIM[5:0] (read-back).

## Results

**View.** The core is drawn (docs/layout.md): ivr_comp, ivr_latch, ivr_switch and ivr_mirror are
simulated from their extracted netlists (Magic, C only, signoff's extraction of the GDS that each cell's placement script layout/CELL.py writes);
ivr_ref and ivr_ladder, not drawn yet, from their schematics; the calibration logic acts in ngspice
through Icarus. signoff calls such a figure "on the schematic" while any block of the bench is
undrawn. Every figure below names its run.

"CI" is `.ci/run` on a clean clone of commit 0e02e84 beside a copy of shared/ (empty HOME, this
machine, 2026-12-26; `make test`, which runs `signoff run` on signoff/invaric.toml and on the four drawn
cells' configurations): SIGNOFF OPEN for invaric.toml (every failed item on the pending list), SIGNOFF
PASS for ivr_comp.toml, ivr_latch.toml, ivr_switch.toml and ivr_mirror.toml, the planted faults caught
(in invaric.toml the reference start-up, the search's sign and the mirror's segments, 3 of 3; the
latch contact in ivr_latch.toml), "27 passed, 0 failed", exit 0, in 3071 s (51.2 minutes) of wall time on 8 cores and 360.6 CPU-minutes, with about three
cores' worth of the comparator helpers' runs beside it in its first minutes (docs/cpu-time.md). Later
commits change comments, docs and the shape of the layout scripts' code, not their GDS (compared by
KLayout's LayoutDiff) nor any bench. The datasheet (docs/datasheet.md) collects the figures with their
curves. CI's time is over its budget: 51.2 minutes on 8 cores against 45, and 360.6 CPU-minutes, at
least three hours on 2 cores against 100 minutes: the new comparator's kit poly resistors slowed every
bench that holds the comparators (pending rows ci-8core and ci-2core; the levers taken and measured in
docs/cpu-time.md).

| row | figure | limit | tt | ss | ss_hot | ff | status |
|---|---|---|---|---|---|---|---|
| function_tt, function | whole.k_us_per_pf (confirming trial) | 1.176 ... 1.224 us/pF | 1.1923 | 1.1886 | 1.1975 | 1.1948 | met (CI) |
| k_cal | whole.k_cal_us_per_pf (10 ... 100 pF fit at the picked code) | 1.176 ... 1.224 us/pF | 1.1870 | 1.1831 | 1.1927 | 1.1893 | met (CI) |
| linearity | whole.lin_pct_fs | <= 0.25 % | 0.016 | 0.023 | 0.018 | 0.012 | met (CI) |
| offset | whole.t0_us | <= 10 us | 7.08 | 7.25 | 7.17 | 6.85 | met (CI) |
| valid_time_tr (own, B2) | whole.t_valid_us, 100 pF on SENS from 0 V | <= 720 us | 630.6 | 658.2 | 659.5 | 599.2 | met (CI) |
| (whole, printed) | code; t_sens_us, first SENS period after valid at 100 pF (R11) | | 30; 125.84 | 45; 125.62 | 44; 126.50 | 16; 125.84 | (CI) |
| (whole, printed, T8) | bend_k_pct, the confirming trial's K over k_cal less one; bend_t0_us, T(0 pF) less the fit's intercept | | 0.444 %; -0.075 us | 0.462; -0.082 | 0.403; -0.074 | 0.465; -0.073 | (CI); before this issue 0.641; -0.100 / 0.710; -0.126 / 0.669; -0.108 / 0.671; -0.099 (old comparator and cells, whole bench on the tree of 4fd3452) |
| k_pretrim (stretch) | whole.k_pretrim_us_per_pf (code 29) | 1.176 ... 1.224 | 1.1995 | 1.3802 | 1.3791 | 1.0271 | printed, gates nothing: Rw's spread, which the trim takes out (CI) |
| k_supply | ksupply.k_change_pct (code 29) | <= 0.3 % | 0.012 | 0.026 | 0.004 | 0.110 | met (CI) |
| (ksupply, printed) | force_drop_mv at 1.62 V (R1) | | 1.12 | 0.99 | 1.33 | 1.26 | left out of K by the sense gates (CI) |
| power | power.p_uw (47 pF, 1.8 V, 27 C) | <= 36 uW | 27.96 | | | | met (CI); 21.56 with the old comparator |
| ref_startup | refstart.t_settle_us, worse of 10 us and 1 ms ramps, mirror and comparators as loads | <= 50 us | 28.0 | 41.1 | 43.1 | 21.0 | met (CI) |
| ref_startup_fast (own, B5) | the 10 us ramp alone | <= 50 us | 26.8 | 36.0 | 43.1 | 21.0 | met (CI) |
| whole_unpulsed, ksupply_unpulsed, power_unpulsed, comp_latch_early (own, Q1) | OUT edges without their s or r pulse | 0 | 0 | 0 | 0 | 0 | met (CI) |
| model_k_mismatch | model.k_us_per_pf, 30 seeds at tt (model, its block runs under mismatch) | 1.176 ... 1.224 us/pF | 1.189 ... 1.203 | | | | met (CI) |
| model_k_1pct (stretch) | model.k_us_per_pf (model) | 1.188 ... 1.212 us/pF | 1.1972 | 1.1910 | 1.1882 | 1.1916 | met, gates nothing (CI) |
| model_valid_time | model.t_valid_us, 100 pF on SENS from 0 V, the reference's start-up from refstart (model) | <= 800 us | 671.2 | 707.1 | 715.8 | 611.6 | met (CI) |
| model_agreement | agree.dt_pct: model against ivr_core at 47 pF, code 29 (extracted) | <= 1 % | 0.21 | 0.10 | 0.04 | 0.97 | met (CI); 0.75 at ff with the old comparator: little margin left there |
| model_dnl (own, R10, B3) | modeltable.dnl_max_step, the model's Io table (the mirror-segments fault's row) | <= 0.35 | 0.0045 | 0.0061 | 0.0033 | 0.0040 | met (CI) |
| logic_bench, logic_reset | rtl.failures over 17 cases around the model; rtl.reset_x (Icarus) | 0; 0 | 0; 0 | | | | met (CI) |
| comp_r6 (own, R6) | compcal.dtd_r6_ns, drawn comparators and latches | <= 30 ns | 8.56 | 8.96 | 8.72 | 12.20 | met (CI); 64.16 / 73.76 / 72.16 / 64.44 before this issue |
| comp_inrange (own, R5) | compcal.inrange_ok | = 1 | 1 | 1 | 1 | 1 | met (row at ss_hot) (CI) |
| mirror_dnl, mirror_monotonic (own, R3) | mirror.dnl_max_step; monotonic, drawn mirror | <= 0.35; 1 | 0.0044; 1 | 0.0061; 1 | 0.0032; 1 | 0.0038; 1 | met (CI) |
| mirror_dnl_mm, mirror_monotonic_mm (own) | 30 seeds at tt, drawn mirror | <= 0.35; 1 | 0.060 ... 0.210; all 1 | | | | met (CI) |
| ref_window_mm (own) | refblk.vwin_mv, 30 seeds at tt (schematic blocks) | 270 ... 330 mV | 267.8 ... 312.5 | | | | pending: ivr_ref's sizing, the next issue (CI) |
| comp_offset_hi_mm, comp_offset_lo_mm (own) | compcal offsets, 30 seeds at tt, drawn comparators | +-10 mV | -8.04 ... +5.86; -4.67 ... +6.65 | | | | met (CI); 12 and 10 of 30 outside before |
| comp_r6_mm (own, T4) | compcal.dtd_r6_ns from each sample's own static trip point, 30 seeds at tt | <= 30 ns | 5.6 ... 14.96 | | | | met (CI); the old figure (dtd_r6_static_ns, from the threshold) spans -296.9 ... +518.6 ns |
| jitter (stretch) | jitter.sigma_ns, from .noise | <= 100 ns | (void) | (void) | (void) | (void) | not measured, gates nothing: every run voided by "out of range for sqrt" (noisy kit resistors with the new comparator's loads), and the bench's estimate does not describe the new comparator; to be rebuilt (design review T6, the next issue) (CI) |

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
| signoff/ivr_comp.toml | pass | comp_r6 (compcal bench) | dtd_r6_ns | <= 30 | 8.56 | 8.96 | 8.72 | 12.20 | SIGNOFF PASS |

Layout pictures (rendered from the scripts' GDS by `make png`): docs/layout-ivr_comp.png,
docs/layout-ivr_latch.png, docs/layout-ivr_switch.png, docs/layout-ivr_mirror.png; sizes, matching
and extracted capacitances in docs/layout.md.

**The comparator** (cells/ivr_comp.spice, the comparator issue): six resistor-loaded differential
stages, a symmetric OTA, a replica stage and three inverters, every bias from vbn. It takes 4.97 uA
with its output low (where both comparators sit almost all the time) and 5.37 uA with it high, against
3.14 and 1.98 uA for the three-stage comparator before it (one comparator at tt, from a transient; the
comparator helper's runs, schematic). What the current bought: the input stage keeps the old first
stage's 1 uA and takes the offset (its matched res_xhigh_po loads leave 0.45 mV of the old loads'
10.6 mV sigma); the five further stages (2.5 uA) give a gain of about 600 before the first slewing
node, so the OTA switches on a step at both calibration ramps and R6 falls from 27 to 36 ns to 6 to
7 ns (schematic); the sixth stage alone (+0.5 uA) took R6 with estimated wiring from 25.6 to 18.1 ns at
ff; the OTA and the replica stage (1.0 uA) replace the old stages 2 and 3, their limiters and bias
(2.1 uA). Together about +3.7 uA for the two comparators: the power row's 21.56 uW became 27.96 uW
(CI), against 36.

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
share; period.tcl, fit.tcl and calfig.tcl, the measurements; follow.sh, make sim's progress) · tests/
(tcltest; cases/ written here; faults/, planted bugs) · signoff/ (invaric.toml, the drawn cells'
configurations, the locked limits files, pending) · docs/ (datasheet.md and its curves; review.md, the review table; layout.md and
the layout pictures; logic.md, the calibration logic; benches.md; cpu-time.md; temperature.md; failures/, one note per design
failure) · Makefile · .ci/run.
