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

First cut, schematic view (no layout is drawn yet), every analog block as transistors. Each figure
names the run that made it. "CI" is `signoff run signoff/invaric.toml` as `make test` runs it; its
figures are in build/signoff/invaric/report.json. Rows not met stand in signoff/pending.

Run: `.ci/run` on a clean clone of commit a016d35 (`signoff run signoff/invaric.toml`, schematic,
2026-12-25, on this machine), the configuration that CI runs. It took 7156 s of wall time because it
shared the cores with the CI run of the commit before (87c53ed, 4760 s) for most of it. The function
rows come from the whole circuit with its logic acting in ngspice. The same run judged the planted
fault tests/faults/startup_gate_wrong_node.patch as caught (faults: 1 of 1).

| row | figure | limit | tt | ss | ss_hot | ff | status |
|---|---|---|---|---|---|---|---|
| function_tt, function | whole.k_us_per_pf | 1.176 ... 1.224 us/pF | 1.1940 | 1.1908 | 1.1995 | 1.1928 | met |
| (whole, printed) | t_valid_us; code |  | 741.1; 30 | 752.3; 45 | 746.6; 44 | 701.5; 16 |  |
| (whole, printed) | t_sens_us, first SENS period after valid at 47 pF (R11) |  | 62.96 | 63.04 | 63.29 | 62.68 |  |
| k_cal | kcal.k_us_per_pf | 1.176 ... 1.224 us/pF | 1.1892 | 1.1862 | 1.1951 | 1.1888 | met |
| linearity | kcal.lin_pct_fs | <= 0.25 % | 0.020 | 0.039 | 0.039 | 0.019 | met |
| offset | kcal.t0_us | <= 10 us | 6.91 | 7.10 | 6.80 | 6.66 | met |
| (goal) | kcal.k_pretrim_us_per_pf (code 29) | reported | 1.2017 | 1.3837 | 1.3816 | 1.0268 | printed by kcal; signoff's goal check does not see it (pending, tool:) |
| k_supply | ksupply.k_change_pct | <= 0.3 % | 0.016 | 0.046 | 0.007 | 0.100 | met |
| power | power.p_uw | <= 36 uW | 21.35 |  |  |  | met (tt only, as the row states) |
| ref_startup | refstart.t_settle_us | <= 50 us | 29.2 | 42.8 | 45.3 | 19.7 | met |
| jitter (stretch) | jitter.sigma_ns | <= 100 ns | 665 | 675 | 768 | 700 | missed, gates nothing (stretch row; pending) |
| (ksupply, printed) | K at 1.62 / 1.98 V, code 29 (us/pF) |  | 1.2018 / 1.2016 | 1.3837 / 1.3830 | 1.3816 / 1.3816 | 1.0257 / 1.0268 |  |
| (ksupply, printed) | force_drop_mv at 1.62 V (R1) |  | 1.06 | 0.88 | 1.26 | 1.22 | left out of K by the sense gates |
| comp_r6 (own, R6) | comp.dtd_r6_ns | <= 30 ns | 28.7 | 32.2 | 30.4 | 36.8 | pending: missed at ss, ss_hot, ff |
| comp_inrange (own, R5) | comp.inrange_ok | = 1 | 1 | 1 | 1 | 1 | met (row at ss_hot; printed at every corner) |
| mirror_dnl (own, R3) | mirror.dnl_max_step | <= 0.35 | 0.0102 | 0.0149 | 0.0070 | 0.0088 | met |
| mirror_monotonic (own, R3) | mirror.monotonic | = 1 | 1 | 1 | 1 | 1 | met |

The model, agree, rtl and flow rows and the drawn core are not built yet (signoff/pending).

Design failures met, each with its note in docs/failures/:
- **Extra OUT edges at slow ramps.** These halved some 100 pF periods and broke k_cal, linearity and
  k_supply at several corners. They came from ngspice's default time-step control stepping over the
  latch's regeneration; the benches that run the latch now set trtol = 1. The same probes showed a
  real kick from the parked sink at 0.50 V, and the dump diode now holds it near VH
  (runt-set-pulse-at-slow-ramps.md).
- **Slow reference start-up at ss and ss_hot.** vbp's diode now carries 4 Iref, and the ladder
  carries 2 Iref into half the resistance (ref-startup-slow.md).
- **A co-simulation stall at kcal's start.** kcal now reaches the logic through a link in its run
  folder (dcosim-startup-hang.md).

## Set-up

Two commands on a fresh machine of this kind (the kit under $PDK_ROOT, ngspice, Icarus Verilog and
signoff installed), from the repository's root:

    make sim CORNER=tt C=47p    # the main job: the whole circuit calibrates itself, then converts C
    make test                   # what CI runs: builds, tcltest, signoff run; ends 'N passed, N failed'

`.ci/run` installs what it uses and calls `make test`. Other targets: `make cal` (the kcal bench at
CORNER), `make ramp1ms` (the whole circuit with a 1 ms supply ramp, design review R7); `make layout`,
`make model` and `make datasheet` are not built yet and say so.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace: it runs the benches at the locked
corners and holds each figure to the specification. Its last line is the verdict: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI
prints; this first cut ends SIGNOFF OPEN.

## Repository

cells/ (one hand-written SPICE subcircuit a block) · rtl/ (ivr_cal.sv, and the d_cosim wrapper) ·
benches/ (ngspice decks; inc/ holds the parts that the whole, kcal, ksupply and power benches share) ·
scripts/ (Tcl: period.tcl, the whole bench's post script, the kcal command) · tests/ (tcltest;
cases/ written here) · signoff/ (invaric.toml, the locked invaric.limits.toml, pending) · docs/
(review.md, the review table; failures/, one note per design failure) · Makefile · .ci/run.
