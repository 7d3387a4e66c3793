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
names the run that made it; "CI" is `signoff run signoff/invaric.toml` as `make test` runs it, whose
figures are in build/signoff/invaric/report.json. Rows not met stand in signoff/pending.

Run: `signoff run signoff/invaric.toml` on commit 0515e4a (schematic, 2026-12-25), the same
configuration that CI runs; the function rows are the whole circuit with its logic acting in ngspice.

| row | figure | limit | tt | ss | ss_hot | ff | status |
|---|---|---|---|---|---|---|---|
| function_tt, function | whole.k_us_per_pf | 1.176 ... 1.224 us/pF | 1.1927 | 1.1910 | 1.1987 | 1.1990 | met |
| (whole, printed) | t_valid_us; code | | 724.5; 30 | 724.8; 45 | 726.6; 44 | 706.2; 15 | |
| (whole, printed) | t_sens_us, first SENS period after valid at 47 pF (R11) | | 62.50 | 62.44 | 62.85 | 62.61 | |
| k_cal | kcal.k_us_per_pf | 1.176 ... 1.224 us/pF | 1.1904 | 1.1881 | 1.2834 | 0.5863 | pending: extra OUT edge at slow ramps |
| linearity | kcal.lin_pct_fs | <= 0.25 % | 0.041 | 0.048 | 8.30 | 37.80 | pending: the same |
| offset | kcal.t0_us | <= 10 us | 6.23 | 6.29 | 5.89 | 6.14 | met |
| (goal) | kcal.k_pretrim_us_per_pf | reported | 0.501 | 1.3855 | 1.3855 | 1.0210 | tt's is a glitched period |
| k_supply | ksupply.k_change_pct | <= 0.3 % | 140 | 99 | 141 | 0.123 | pending: the same edge in the 1.80 V, 100 pF runs |
| power | power.p_uw | <= 36 uW | 17.83 | | | | met |
| ref_startup | refstart.t_settle_us | <= 50 us | 41.9 | 58.8 | 89.6 | 31.7 | pending at ss, ss_hot |
| jitter (stretch) | jitter.sigma_ns | <= 100 ns | 630 | 647 | 731 | 654 | missed, gates nothing |
| (ksupply, printed) | K at 1.62 / 1.98 V, code 29 (us/pF) | | 1.2036 / 1.2021 | 1.3855 / 1.3840 | 1.3855 / 1.3837 | 1.0223 / 1.0210 | the clean runs: 0.11 to 0.14 % apart |
| (ksupply, printed) | force_drop_mv at 1.62 V (R1) | | 1.08 | 0.89 | 1.31 | 1.27 | left out of K by the sense gates |
| mirror_dnl, mirror_monotonic, comp_r6, comp_inrange | own rows (R3, R5, R6) | | | | | | added after this run: CI's first figures |
| model rows, logic bench, flow | | | | | | | not built yet (pending) |

Known design failure: at slow ramps (100 pF) the hi comparator's set pulse is sometimes a runt that
leaves the latch half-flipped, and OUT gives an extra edge (docs/failures/runt-set-pulse-at-slow-ramps.md).
The calibration runs on the faster REF and DUM ramps: in this run it ended valid, with no cal_err,
at every corner in both the whole and the kcal bench.

Known problem of the benches, fixed but not yet confirmed by a complete CI run: kcal's co-simulated
calibration could stall at its start inside ngspice's d_cosim with Icarus; it now reaches the logic
through a link in its run folder, as signoff does for decks, under a watchdog
(docs/failures/dcosim-startup-hang.md).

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
