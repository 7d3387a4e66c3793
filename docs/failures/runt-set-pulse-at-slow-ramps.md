# OUT gives an extra edge now and then at slow ramps (100 pF)

Seen: in the kcal bench of `signoff run` (schematic), some fixed-code runs measured half the period:
T(100 pF) = 63.7 us at tt, code 29, and 63.2 us at ff, code 15 (about 126 us expected); T(22 pF) =
16.7 us at ss_hot. A probe run (tt, code 29, 100 pF, s, r and OUT saved) showed, at one VH crossing in
four, the hi comparator's output s rising and falling back, and OUT rising again 0.55 us later with no
full s pulse; once OUT rose with s never crossing VDD/2.

First reading (wrong): a runt on s, from the timing node being pulled down when the steering switch
joins the sink to it, leaves the latch half-flipped.

Cause, from probe runs of the same deck (tt, code 29, 100 pF, 400 us, each edge checked for an s or r
edge before it):
- **The simulator, first.** The benches ran with ngspice's default time-step control (trtol = 7) and a
  20 ns output step. Across the latch's regeneration (well under 1 ns) it accepted steps of 10 to
  17 ns, and the latch came out in either state. The same deck with the step held to 1 ns (13 CPU-min)
  gave no extra edge and no edge without its s or r; the latch set within 2 ns of s, before the switch
  moved. With trtol = 1, the runs that had failed (tt code 29 at 100 pF, ff code 15 at 100 pF) gave
  126.78 and 125.87 us, against 126.8 us from the 1 ns run.
- **A real kick, second.** The dump node's regular-Vt PMOS diode held the parked sink's drain at
  0.50 V, not near the window as its comment said; joining it to the timing node at VH took about
  0.17 pC (tn fell 50 mV, the 100 pF pin 1.6 mV). The latch had already set, so this cost no edge, but
  it shifted each period by about 0.3 us and depends on VDD.

Fix:
- Every bench that runs the latch (benches/inc/calib.inc, benches/inc/fixed.inc) sets
  `.option trtol=1`.
- ivr_switch's dump diode is now a pfet_01v8_lvt W=1 L=4, which holds the parked drain at 0.95 V at
  tt (0.87 V ss, 1.03 V ff): tn now dips about 5 mV at VH, not 50 mV.

Left open then: even with trtol = 1, a few edges per run came a few ns before their s or r edge (the
latch's state settled by Newton at a large step, ahead of the input). These move an edge by ns in a
period of 127 us, and the periods agree with the 1 ns run to 0.03 %. A 1 ns step everywhere would cost
about 20 times the run time.

## Second round (review of the first cut, Q1): the charge tolerance

- **Seen** (review Q1, a fixed-code run at tt, code 30, 47 pF with every edge saved): at 3 of 4 VH
  crossings OUT rose while s never passed 0.15 V. ngspice's default charge tolerance (chgtol =
  1e-14 C) is more than the charge on the latch's fF nodes, so the step control never looked at them;
  with `chgtol=1e-16` every edge had its full s or r pulse.
- **Measured here** on the whole bench's code-29 deck at tt, 10 pF (four periods, each OUT edge
  checked for a rising crossing of s or r past VDD/2 since the edge before it, scripts/period.tcl
  `unpulsed`): chgtol = 1e-16 alone, 6 edges without their pulse (one 7 ns step carried r's rise, the
  flip and OUT's fall); with method = gear, 8; with trtol = 1 as well, 0 (10,164 points against
  8,639, 18 % more); gear with trtol = 1, 0. The last period: 19.1488 us with trtol = 1, 19.1487 with
  gear as well, 19.1281 without trtol (0.11 % short).
- **Then, at 1.98 V and 100 pF** (ksupply's code-29 run at tt, chgtol and trtol set): 6 falling OUT
  edges before their r. A probe of the same deck (160 us, the latch's inner nodes saved) showed one
  at 90.49 us: the latch flipped inside one 4.8 ns step while s was at 7 mV, OUT overshot to 2.08 V,
  and s crossed VDD/2 3 ns later. Levers on that deck: trap with a 5 ns largest step, still one such
  edge; trap with xmu = 0.2, none, but the first VL crossing moved by 156 ns; gear, none, for 4 %
  more points, its edges within 37 ns of the 5 ns trap run over 90 us and its half period within
  0.01 %.
- **Fix**: `chgtol=1e-16 trtol=1 method=gear` in signoff/invaric.toml's `[spice] options`, so every
  simulation has all three (the calibration deck's XSPICE devices make ngspice use trtol = 1 anyway).
  The whole, ksupply and power benches print `unpulsed_edges`, the count over all their runs, and the
  compcal bench `latch_early`: each an own row at 0.

**The count itself, at power-up** (the drawn core's issue, clean-clone CI run on commit 9166336): the
whole bench at tt printed unpulsed_edges = 1. Read from its calibration record: at 8.27 us, with VDD
still ramping at 1.48 V, both comparators' outputs rose as their bias came up, r to 0.86 V, and OUT
fell: a reset, but r stayed under the fixed threshold of the final VDD/2 (0.90 V). Counted against half
of VDD at that moment it is pulsed; a second case followed in the same record and at ss and ss_hot:
s and r high together from power-up (r dominant, OUT low), released together, OUT rose, which a count
of rising crossings of s since the last OUT edge could not see, s having risen with VDD. Fix (a
measurement fix; the circuit did what its specification says: s and r high together give charge):
`period::unpulsed` asks for s (r) above the threshold at some sample since the last OUT edge, not for
a rising crossing, and calfig counts against half of the moment's VDD from VDD at half its final
value (below that the logic has no levels, and near 0 V the differences are the solver's noise).
Two tcltest cases guard it (unpulsed-startup, unpulsed-stale); on that run's four calibration records
the count is then 0, and the fixed-code records stay at 0.
