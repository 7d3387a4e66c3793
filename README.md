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

Schematic view (no layout is drawn yet), every analog block as transistors, the calibration logic
acting in ngspice through Icarus. Each figure names the run that made it.

"CI" below is `.ci/run` on a clean clone of commit ff4eb17 beside a copy of shared/ (empty HOME, this
machine, 2026-12-25; `signoff run signoff/invaric.toml` as `make test` runs it): SIGNOFF OPEN, every
failed item on the pending list, "21 passed, 0 failed", 57 minutes of wall time with one more long
ngspice run (`make ramp1ms`) beside it. The clean-clone run of f0bd64d before it (44 minutes) gave the
same figure for every row it measured; it failed on the compcal bench's mismatch samples, mended in
b2258ae. The planted start-up fault (tests/faults/startup_gate_wrong_node.patch, on the 10 us ramp's
row) was caught in both (faults: 1 of 1).

| row | figure | limit | tt | ss | ss_hot | ff | status |
|---|---|---|---|---|---|---|---|
| function_tt, function | whole.k_us_per_pf (confirming trial) | 1.176 ... 1.224 us/pF | 1.1934 | 1.1911 | 1.1882 | 1.1930 | met (CI) |
| k_cal | whole.k_cal_us_per_pf (10 ... 100 pF fit at the picked code) | 1.176 ... 1.224 us/pF | 1.1892 | 1.1861 | 1.1840 | 1.1884 | met (CI) |
| linearity | whole.lin_pct_fs | <= 0.25 % | 0.013 | 0.027 | 0.014 | 0.012 | met (CI) |
| offset | whole.t0_us | <= 10 us | 7.02 | 7.21 | 7.03 | 6.76 | met (CI) |
| valid_time_tr (own, B2) | whole.t_valid_us, 100 pF on SENS from 0 V | <= 720 us | 631.1 | 661.2 | 657.5 | 595.0 | met (CI); model_valid_time (800 us, on the model) is not built yet |
| (whole, printed) | code; t_sens_us, first SENS period after valid at 100 pF (R11) | | 30; 125.98 | 45; 125.87 | 45; 125.47 | 16; 125.65 | (CI) |
| k_pretrim (stretch) | whole.k_pretrim_us_per_pf (code 29) | 1.176 ... 1.224 | 1.2017 | 1.3837 | 1.3814 | 1.0265 | printed, gates nothing: Rw's spread, which the trim takes out (CI) |
| k_supply | ksupply.k_change_pct (code 29) | <= 0.3 % | 0.009 | 0.031 | 0.002 | 0.100 | met (CI) |
| (ksupply, printed) | force_drop_mv at 1.62 V (R1) | | 1.06 | 0.88 | 1.26 | 1.22 | left out of K by the sense gates (CI) |
| power | power.p_uw (47 pF, 1.8 V, 27 C) | <= 36 uW | 21.35 | | | | met (CI) |
| ref_startup | refstart.t_settle_us, worse of 10 us and 1 ms ramps, mirror and comparators as loads | <= 50 us | 27.2 | 40.4 | 42.3 | 19.8 | met (CI) |
| ref_startup_fast (own, B5) | the 10 us ramp alone | <= 50 us | 25.0 | 33.8 | 42.3 | 19.8 | met (CI) |
| whole_unpulsed, ksupply_unpulsed, power_unpulsed, comp_latch_early (own, Q1) | OUT edges without their s or r pulse | 0 | 0 | 0 | 0 | 0 | met (CI) |
| comp_r6 (own, R6) | compcal.dtd_r6_ns | <= 30 ns | 29.28 | 33.04 | 31.20 | 36.92 | pending: four recorded attempts (CI) |
| comp_inrange (own, R5) | compcal.inrange_ok | = 1 | 1 | 1 | 1 | 1 | met (row at ss_hot) (CI) |
| mirror_dnl, mirror_monotonic (own, R3) | mirror.dnl_max_step; monotonic | <= 0.35; 1 | 0.010; 1 | 0.015; 1 | 0.007; 1 | 0.009; 1 | met (CI) |
| mirror_dnl_mm, mirror_monotonic_mm (own) | 30 seeds at tt | <= 0.35; 1 | 0.057 ... 0.246; all 1 | | | | met (CI) |
| ref_window_mm (own) | refblk.vwin_mv, 30 seeds at tt | 270 ... 330 mV | 267.4 ... 312.8 | | | | pending: 2 of 30 under (CI) |
| comp_offset_hi_mm, comp_offset_lo_mm (own) | compcal offsets, 30 seeds at tt | +-10 mV | -19.1 ... +21.1; -13.4 ... +19.0 | | | | pending: 8 of 30 outside each (CI) |
| comp_r6_mm (own) | compcal.dtd_r6_ns, 30 seeds at tt | <= 30 ns | -853 ... +1699 | | | | pending: the offsets' Vos / S (CI) |
| jitter (stretch) | jitter.sigma_ns, from .noise | <= 100 ns | 665 | (675, voided) | 768 | 700 | missed, gates nothing; at ss ngspice reports a sqrt error (pending) (CI) |

Not built yet, and so in signoff/pending: the model, agree, rtl and flow rows, the drawn core, three of
the four planted faults, and the datasheet.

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

`.ci/run` installs what it uses and calls `make test`. Other targets: `make cal` (the whole bench as
CI runs it, 100 pF on SENS from 0 V, at CORNER), `make ramp1ms` (a 1 ms supply ramp, design review
R7), `make ktemp` (K against temperature after one calibration, review Q5); `make layout`,
`make model` and `make datasheet` are not built yet and say so.

## Sign-off

The project needs `signoff`, its sign-off command: it runs the benches at the locked corners and holds
each figure to the specification. Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints; the
project ends SIGNOFF OPEN until the model, the logic's bench and flow and the drawn core are built.

## Repository

cells/ (one hand-written SPICE subcircuit a block) · rtl/ (ivr_cal.sv, and the d_cosim wrapper) ·
benches/ (ngspice decks: compcal, mirror, refblk, jitter, comp; inc/ holds the core's surroundings that
the command benches share) · scripts/ (Tcl: the command benches whole, ksupply, power, refstart and
ktemp; runs.tcl, what they share; period.tcl, fit.tcl and calfig.tcl, the measurements) · tests/
(tcltest; cases/ written here; faults/, planted bugs) · signoff/ (invaric.toml, the locked limits
files, pending) · docs/ (review.md, the review table; cpu-time.md; temperature.md; failures/, one
note per design failure) · Makefile · .ci/run.
