# The comparator at 3 uA: halving the stages' current with their loads doubled R6 and t_d

Asked (issue "The comparator at the specification's current", part 1; design review finding V1): each
comparator at most 3.0 uA at tt (1.8 V, 27 C), out low and out high, from a transient, with comp_r6
<= 30 ns drawn at four corners, t_d <= 100 ns at the 100 pF ramp, comp_inrange, the offsets under
mismatch within +-10 mV and comp_r6_mm <= 30 ns in every one of the 30 seeds, comp_latch_early = 0.

**Where it started** (the six-stage comparator of the note "Comparator offset and R6: from the
three-stage mirror comparator to resistor-loaded stages", drawn with one strip a load): 4.97 uA out
low, 5.37 uA out high on the schematic, 4.85 / 5.25 uA extracted (run `idd/before_*`). By branch (op,
tt): S1 1.12 uA (W=4 L=4 in the schematic; 1.03 uA drawn as two W=2 fingers), S2 ... S6 0.515 uA each,
the OTA tail 0.51 uA, and the OTA's L=0.5 pfet copies carry 1.4 to 1.5 times their diode's current at
their larger drain voltage: 0.75 uA in the n5 branch out low, 0.72 uA (y, against its clamp) plus 0.43
uA (replica pull-up) out high.

**Runs.** Design runs on scratch netlists made from the drawn comparator's extracted netlist (its
wiring capacitors kept, device sizes and strip lengths edited), compcal as signoff wrote it at each
corner, ngspice by hand (one thread, same options), in the helper's run folder `h-comp/dev/<attempt>`.
"Layout-emulated" below means the extracted couplings between a stage's two outputs times 0.3, y to
VSS times 0.4, y to n5 times 0.5 (what the redrawing was to give; it gave 0.8 to 0.9 fF of the
former 1.4 to 1.5 between a stage's outputs and 3.45 fF on y against 4.82). Per-stage delays: the
balance crossings of each stage's outputs at both calibration ramps (`h-comp/dev/brk`); gains: ac
runs at balance (`h-comp/dev/ac`). t_d at 100 pF is read from compcal's slow ramp, which runs at the
100 pF slope (5 mV/us): (offset on the ramp - static offset) / 5 mV/us, the worse role. Current: one
comparator at tt from a transient, inputs 0.1 V apart, vbn from the PTAT stand-in diode, its latch on
the other supply (`h-comp/idd/<attempt>`). Currents in Iref units are copies of the W=2 L=4 diode.

| attempt | change | comp_r6 tt / ss / ff (ns) | t_d 100 pF at ss (ns) | uA low / high | kept |
|---|---|---|---|---|---|
| start | six stages, drawn | 8.56 / 8.96 / 12.20 | 64.5 | 4.85 / 5.25 | |
| x1 | S2 ... S6 at 0.43 Iref, loads 2.3 times longer (124 um) | 18.96 / 22.64 / 16.96 | 99.2 | (~3.8, estimated) | no |
| x2 | x1, each stage's output-to-output coupling times 0.2 | 15.96 / 19.20 / 14.52 | 87.5 | | no |
| p3 | S1 1 Iref, S2, S3 0.43, S4 ... S6 0.72 Iref; OTA tail 0.43 Iref, its pfets L=2 (copies 1:1) | 8.40 / 12.28 / 8.52 | 136.2 | | no |
| p3a, p3l1 | p3 with the OTA pfets at L=0.5, L=1 | t_d at 2.3 pF at tt 80.2, 92.9 (47.6 before) | | | no |
| ea | six stages, S2 ... S6 0.55 Iref (96 um); OTA tail 0.55, copies W=0.7 | 13.96 / 15.88 / 16.08 | 116.8 | 2.54 / 2.71 | no |
| eb | five stages, S2 ... S5 0.72 Iref (88 um, 0.12 V drop); OTA as ea | 12.12 / 13.28 / 16.88 | 106.7 | 2.61 / 2.77 | no |
| b1 | eb layout-emulated, OTA tail 0.72, replica pull-up W=0.42 L=1 | 11.44 / 11.84 / 16.44 | 85.5 | 2.78 / 2.80 | no |
| b3 | b1, S2's pair W=1 L=1, S3 ... S5 and OTA pairs W=0.5 L=0.5 | 10.76 / 9.16 / 18.24 | 80.5 | 2.78 / 2.79 | no |
| c1, c7, d2 | b3 with the OTA pair W=2; the copies W=1; the n5 nfets W=1 | ff 18.56, 17.00, 18.00 | | | no |
| c6 | b3 without the two clamps | 10.84 / 9.44 / 17.08 | 76.3 | | no |
| d1 | c6 with every load 110 um (S2 ... S5: 0.15 V drop, gain ~3.1) | 8.52 / 10.12 / 10.52 | 74.1 | 2.78 / 2.42 | step to f1 |
| d1raw | d1 with the old layout's capacitances | 10.60 / 12.76 / 12.28 | 88.8 | | |
| e1 | d1, S2's pair W=2 L=1 and S3's W=1 L=0.5 | 9.88 / 12.84 / 10.52 | 80.2 (raw 94.8) | | no |
| f1 | d1, S2's pair W=2 L=1 (the offset of S2 as before) | 9.28 / 11.72 / 10.40 | 78.9 (raw 93.6) | 2.78 / 2.42 | **yes** |
| drawn | f1 drawn (layout/ivr_comp.py), extracted | 9.96 / 12.96 / 10.36 | 84.6 | 2.78 / 2.42 | |

Causes and fixes, in order:
- x1, x2 (the review's physics: currents down, loads up in proportion): each stage's gain stays, but
  its lag R*C grows as 1/I, and R6 is not free of it. R6 comes from the stages whose input is neither
  a slow ramp (delay R*C) nor a step (R*C*ln 2) at the calibration ramps: between the two ramps'
  slopes (a factor 5.3) the pattern moves by ln 5.3 / ln g stages, so R6 ~ 4 * 0.31 * R*C * ln 5.3 /
  ln g, about 2 R*C / ln g: 7.8 ns for 3.3 ns and g = 2.4, as measured (the per-stage delays of
  `brk/e0_ss`: S4, S5, S6 give 1.8, 2.8, 2.6 ns). Doubling R*C doubled R6 (x1: S2 ... S5 gave 2.6 to
  6.8 ns each at ss) and added 35 ns of t_d at ss. Fix: less capacitance on the late stages, and the
  current spent on fewer stages rather than spread over six.
- p3, p3a, p3l1: 1:1 copies in the OTA by longer pfets (L=2 or 1) put four to eight times the gate
  capacitance on d1 and d2 at half the current: the OTA alone took 55 ns (L=2), 40 ns (L=1) of t_d
  at tt against 15. Fix: the copies W=0.7 against diodes of W=1 at L=0.5, which at their larger drain
  voltage carry about the diode's current (0.39 against 0.37 uA).
- ea, eb: at a fixed current, fewer stages give more current a stage and so a shorter R*C (R6 ~
  drop * C / (I ln g) at each stage's own current: the optimum drop at a fixed current a stage is
  ~e * n * VT, 0.1 V, but at a fixed total current it is higher): five stages beat six at the same
  current (eb against ea), but t_d at ss still passed 100 ns.
- b1, b3, c-series: the OTA's y and z nodes then made R6 at ff (b3: y 12.0 and z 3.7 ns of 18.2, from
  `brk/b3_ff`): at ff the gain before the OTA was ~170 (ac: 5.1 * 2.4^4), so at the slow REF ramp a5 -
  b5 still ramped through the OTA's input range (145 mV at the crossing, 6 mV/ns, `brk/wf`), and y
  integrated a ramping current. Neither a wider OTA pair (c1) nor larger copies (c7) nor larger n5
  nfets (d2) changed it. Removing the clamps (c6) took their capacitance off y and n5 and, with y
  then resting at VDD while out is high, the y branch's current off the out-high state.
- d1 (kept with f1): the loads of S2 ... S5 lengthened from 88 to 110 um (0.15 V drop, gain ~3.1 a
  stage): 440 before the OTA at ff on the drawn cell (ac at balance: 5.2 * 3.2 * 3.0^3; 620 at tt), and R6 at ff fell from 17.1 to 10.5 ns; t_d at ss fell too, the
  OTA switching sooner. Every load is now 110 um, S1's too (cell 131 um tall).
- e1: S3's pair at W=1 L=0.5 (for a smaller offset of S3) cost 1.7 ns of R6 at ss and 14 ns of t_d at
  ss with the old layout's capacitances: kept at W=0.5 L=0.5 (its 15 mV sigma divided by ~17).

Where R6 now comes from (drawn cell, tt, balance crossings at both ramps, `brk/drawn1_tt`): S4 3.1 and
S5 4.1 ns of the 4 * difference, S1 1.1 (its static offset met as delay), the rest under 1 ns each;
t_d at the 2.3 pF ramp 61 ns, of which S1 19.7, S2 7.4, S3 ... S5 4.3 to 5.4, OTA d2 5.5, y 8.6, z 4.4.

**Layout** (layout/ivr_comp.py redrawn for the new sizes, runs `lay1`, `lay2`): the first drawing put
z's and d2's metal-3 risers, and n5's and z's via pads, under 0.3 um apart (m3.2 in both DRC decks):
fixed by moving XZ3 0.3 um right and jogging n5 0.7 um left on metal 2 before its riser. Each stage's
output lines on levels 0.7 to 0.9 um apart (0.5 before) took the coupling between a stage's outputs
from 1.05 to 0.84 fF (extraction of variants, `h-comp/lt`); spreading the load strips further (4.4
against 3 um pitch) gave 0.05 fF less and more to the same-phase neighbour, not kept.

**Before and after** (drawn cell in every row but the current's schematic twin):

| figure | before (six stages) | after (five stages) | runs |
|---|---|---|---|
| current out low / out high, tt, transient, extracted | 4.85 / 5.25 uA | 2.78 / 2.42 uA | idd/before_drawn, idd/after_drawn |
| the same on the schematic | 4.97 / 5.37 uA | 2.78 / 2.42 uA | idd/before_sch, idd/after_sch |
| comp_r6 tt / ss / ss_hot / ff | 8.56 / 8.96 / 8.72 / 12.20 ns | 9.96 / 12.96 / 12.16 / 10.36 ns | before_compcal_4c, drawn1_4c |
| t_d at the 100 pF ramp (compcal's slow ramp) | 56.8 / 64.5 / 57.5 / 51.6 ns | 68.4 / 84.6 / 75.0 / 57.6 ns | the same |
| offsets under mismatch, 30 seeds, tt: hi / lo | -8.04 ... 5.86 / -4.67 ... 6.65 mV | -6.09 ... 5.18 / -6.25 ... 8.17 mV (sd 3.2, 3.0) | layout.md's runs; drawn1_mm |
| comp_r6_mm | 5.6 ... 14.96 ns | 8.36 ... 19.04 ns | the same |
| comp_inrange (ss_hot), comp_latch_early | 1, 0 | 1, 0 at all four | before_compcal_4c, drawn1_4c, drawn1_mm |
| compcal at tt, CPU-s (by hand, back to back, load ~3 on 8 cores) | 58.6 (50.3 in an earlier run) | 51.7 | cpu/cc_before, cpu/cc_after |
| 100 pF fixed-code deck of the core at tt (ksupply's s180_100.sp), CPU-s | 47.5 (49.8 earlier) | 39.8 | cpu/ks_before, cpu/ks_after |
| res_xhigh_po in the extracted comparator | 14 (12 loads, 2 dummies) | 12 (10 loads, 2 dummies) | |

On the schematic the mismatch run (`sch1_mm`, 30 seeds) gave offsets -6.17 ... 5.73 mV (hi) and
-5.61 ... 5.74 mV (lo), sd 2.67 and 2.65 mV (2.64 before), comp_r6_mm 5.56 ... 11.68 ns, comp_r6 7.04
to 8.60 ns at the four corners. The lo offset's margin drawn is 1.8 mV in the worst seed: S1's pair
(2.4 mV sigma) still dominates, S2 and S3 add about 1.0 and 0.8 mV sigma after S1's gain of 5.6
(against 0.7 and 0.6 mV before).

Other rows that hold the comparators, at tt only, on this tree (drawn core; ivr_ref and ivr_ladder are
schematics there): whole bench (`after_whole_tt`): function 1.1917 us/pF, k_cal 1.18681 (1.1870 in
the last CI run), linearity 0.0128 % of T(100 pF), offset 7.12 us, valid_time_tr 632.3 us (630.6),
0 unpulsed edges, code 30; model bench without samples (`after_model_tt`): model_valid_time 672.1 us
(671.2), model_k_1pct 1.19713 us/pF (1.1972), cpu_s tdslope 23, swq 8, tnode 8 (28.4, 10.5, 9.6 in
the last measure); power (`after_power_tt`): 20.41 uW (27.96 in CI), 0 unpulsed edges; ksupply
(`after_ksupply_tt`): k_change_pct 0.0114 %, 0 unpulsed edges. All met.

Not run: benches/comp.sp's five-slope table (t_d at 100 pF above is from compcal's slow ramp);
ss, ss_hot and ff of the benches that hold the whole core; the model bench's 30 samples; agree,
refstart and jitter (jitter stays voided as in signoff/pending).
