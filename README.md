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

RESULTS_TABLE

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
