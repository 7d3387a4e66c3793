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

"CI" is `.ci/run` on a clean clone of commit 35600a5 beside a copy of shared/ (empty HOME, this
machine, 2026-12-26; `make test`, which runs `signoff run` on signoff/invaric.toml and on the four drawn
cells' configurations): SIGNOFF OPEN for invaric.toml and ivr_comp.toml (every failed item on the pending list), SIGNOFF PASS for
ivr_latch.toml, ivr_switch.toml and ivr_mirror.toml, the planted faults caught (in invaric.toml the
reference start-up, the search's sign and the mirror's segments, 3 of 3; the latch contact in
ivr_latch.toml), "27 passed, 0 failed", exit 0, in 1662 s (27.7 minutes) of wall time on 8 cores
(docs/cpu-time.md); repeated on e1542e1 in 1655 s with every figure identical. The transistor figures
are the same as the runs of 90902cb and ac1067b before it.
The datasheet (docs/datasheet.md) collects them with their curves.

| row | figure | limit | tt | ss | ss_hot | ff | status |
|---|---|---|---|---|---|---|---|
| function_tt, function | whole.k_us_per_pf (confirming trial) | 1.176 ... 1.224 us/pF | 1.1969 | 1.1950 | 1.1921 | 1.1961 | met (CI) |
| k_cal | whole.k_cal_us_per_pf (10 ... 100 pF fit at the picked code) | 1.176 ... 1.224 us/pF | 1.1893 | 1.1866 | 1.1842 | 1.1881 | met (CI) |
| linearity | whole.lin_pct_fs | <= 0.25 % | 0.023 | 0.036 | 0.025 | 0.020 | met (CI) |
| offset | whole.t0_us | <= 10 us | 7.32 | 7.50 | 7.32 | 7.08 | met (CI) |
| valid_time_tr (own, B2) | whole.t_valid_us, 100 pF on SENS from 0 V | <= 720 us | 642.0 | 671.3 | 668.1 | 605.0 | met (CI) |
| (whole, printed) | code; t_sens_us, first SENS period after valid at 100 pF (R11) | | 30; 126.32 | 45; 126.25 | 45; 125.82 | 16; 125.97 | (CI) |
| k_pretrim (stretch) | whole.k_pretrim_us_per_pf (code 29) | 1.176 ... 1.224 | 1.2018 | 1.3838 | 1.3812 | 1.0266 | printed, gates nothing: Rw's spread, which the trim takes out (CI) |
| k_supply | ksupply.k_change_pct (code 29) | <= 0.3 % | 0.011 | 0.032 | 0.002 | 0.101 | met (CI) |
| (ksupply, printed) | force_drop_mv at 1.62 V (R1) | | 1.05 | 0.88 | 1.25 | 1.21 | left out of K by the sense gates (CI) |
| power | power.p_uw (47 pF, 1.8 V, 27 C) | <= 36 uW | 21.56 | | | | met (CI) |
| ref_startup | refstart.t_settle_us, worse of 10 us and 1 ms ramps, mirror and comparators as loads | <= 50 us | 26.8 | 36.9 | 42.7 | 20.8 | met (CI) |
| ref_startup_fast (own, B5) | the 10 us ramp alone | <= 50 us | 26.8 | 36.0 | 42.7 | 20.8 | met (CI) |
| whole_unpulsed, ksupply_unpulsed, power_unpulsed, comp_latch_early (own, Q1) | OUT edges without their s or r pulse | 0 | 0 | 0 | 0 | 0 | met (CI) |
| model_k_mismatch | model.k_us_per_pf, 30 seeds at tt (model, its block runs under mismatch) | 1.176 ... 1.224 us/pF | 1.1809 ... 1.1988 | | | | met (CI) |
| model_k_1pct (stretch) | model.k_us_per_pf (model) | 1.188 ... 1.212 us/pF | 1.1991 | 1.1942 | 1.1897 | 1.1926 | met, gates nothing (CI) |
| model_valid_time | model.t_valid_us, 100 pF on SENS from 0 V, the reference's start-up from refstart (model) | <= 800 us | 682.1 | 719.2 | 726.8 | 622.5 | met (CI) |
| model_agreement | agree.dt_pct: model against ivr_core at 47 pF, code 29 (extracted) | <= 1 % | 0.15 | 0.07 | 0.21 | 0.75 | met (CI) |
| model_dnl (own, R10, B3) | model.dnl_max_step, the model's Io table (the mirror-segments fault's row) | <= 0.35 | 0.010 | 0.015 | 0.007 | 0.009 | met (CI) |
| logic_bench, logic_reset | rtl.failures over 17 cases around the model (corners, trim ends, open and shorted pins, OUT stuck, clock stop, reset, 1 ms ramp); rtl.reset_x (Icarus) | 0; 0 | 0; 0 | | | | met (CI) |
| comp_r6 (own, R6) | compcal.dtd_r6_ns, drawn comparators and latches | <= 30 ns | 64.16 | 73.76 | 72.16 | 64.44 | pending: routing capacitance of the drawn comparator (CI) |
| comp_inrange (own, R5) | compcal.inrange_ok | = 1 | 1 | 1 | 1 | 1 | met (row at ss_hot) (CI) |
| mirror_dnl, mirror_monotonic (own, R3) | mirror.dnl_max_step; monotonic, drawn mirror | <= 0.35; 1 | 0.010; 1 | 0.015; 1 | 0.007; 1 | 0.009; 1 | met (CI) |
| mirror_dnl_mm, mirror_monotonic_mm (own) | 30 seeds at tt, drawn mirror | <= 0.35; 1 | 0.050 ... 0.243; all 1 | | | | met (CI) |
| ref_window_mm (own) | refblk.vwin_mv, 30 seeds at tt (schematic blocks) | 270 ... 330 mV | 267.4 ... 312.8 | | | | pending: 2 of 30 under (CI) |
| comp_offset_hi_mm, comp_offset_lo_mm (own) | compcal offsets, 30 seeds at tt, drawn comparators | +-10 mV | -28.8 ... +22.3 (12 outside); -20.8 ... +28.0 (10 outside) | | | | pending (CI) |
| comp_r6_mm (own) | compcal.dtd_r6_ns, 30 seeds at tt | <= 30 ns | -1648 ... +2259 (21 over) | | | | pending: the offsets' Vos / S (CI) |
| jitter (stretch) | jitter.sigma_ns, from .noise, comparators by output noise over gain (Q4) | <= 100 ns | 1006 | (void) | 897 | 660 | missed, gates nothing; at ss ngspice reports a sqrt error (pending) (CI) |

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
| signoff/ivr_switch.toml | pass | switch_charge (swq bench: one steering edge into the timing node held at VH, ts loaded by both comparators) | max of q_on, q_off (fC) | <= 100 | 3.5 | 5.3 | 8.6 | 2.5 | SIGNOFF PASS |
| signoff/ivr_mirror.toml | pass | mirror_monotonic (mirror bench, 64 codes) | monotonic | 1 | 1 | 1 | 1 | 1 | SIGNOFF PASS |
| signoff/ivr_comp.toml | pass | comp_r6 (compcal bench) | dtd_r6_ns | <= 30 | 64.16 | 73.76 | 72.16 | 64.44 | SIGNOFF OPEN (comp_r6 pending) |

Layout pictures (rendered from the script's GDS by `make png`): docs/layout-ivr_comp.png,
docs/layout-ivr_latch.png, docs/layout-ivr_switch.png, docs/layout-ivr_mirror.png; sizes, matching
and extracted capacitances in docs/layout.md.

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
  twice (67.9 ns against 29.3 with three stages at tt); ivr_comp keeps three stages
  (comparator-two-stage.md). R6 itself is still missed at ss, ss_hot and ff after three more attempts
  (comp-r6-attempts.md).
- **The drawn comparator is slower than its schematic.** The first drawing put 16 to 26 fF of routing
  on the comparator's high-impedance nodes, where the schematic estimated 1 to 2: t_d 112 ns and R6
  87 ns at tt. Supply rails under the rows, spines at their terminals and rows ordered by stage about
  halved it (60 ns, R6 64 ns); R6 stays pending (comp-routing-capacitance.md).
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
                                # circuit calibrates itself, then converts C
    make test                   # what CI runs: builds, tcltest, signoff run; ends 'N passed, N failed'

`.ci/run` installs what it uses and calls `make test`. Other targets: `make layout` (the drawn core's
GDS into build/gds, which `make sim` and `make test` build first), `make png` (the layout pictures in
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
ktemp, flow, model, agree and rtl; runs.tcl, what they share; period.tcl, fit.tcl and calfig.tcl, the measurements) · tests/
(tcltest; cases/ written here; faults/, planted bugs) · signoff/ (invaric.toml, the drawn cells'
configurations, the locked limits files, pending) · docs/ (datasheet.md and its curves; review.md, the review table; layout.md and
the layout pictures; cpu-time.md; temperature.md; failures/, one note per design failure) · Makefile · .ci/run.
