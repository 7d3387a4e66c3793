# R6: the comparator's delay difference between the calibration ramps stays over 30 ns at ss, ss_hot, ff

Row comp_r6 (own, design review R6): 4 (t_d(12.3 pF ramp) - t_d(2.3 pF ramp)) <= 30 ns, the worse of the
hi and lo roles, each comparator with its latch (compcal bench, schematic, `signoff sim`, chgtol, trtol
and gear set). As built: 29.28 (tt), 33.04 (ss), 31.20 (ss_hot), 36.92 ns (ff).

Reading of the delays: at every corner they fit t_d(S) = a + b / sqrt(S) + Vos / S, with S the ramp's
slope (0.217 V/us for the DUM ramp, 0.041 V/us for REF's). a cancels in REF - DUM; Vos / S (the static
offset, met as a delay) is proportional to C and so is a change of K that calibration measures and
takes out; b / sqrt(S), the first stage's charge of its output node x, is what moves K between the
calibration ramps and the 10 ... 100 pF fit. The row's figure holds all three; at ff the offset
(+0.047 mV) gives about 3.7 ns of the 36.92.

Attempts (scratch copies of cells/ivr_comp.spice, compcal at ff, the worst corner; recorded here,
not kept):

| attempt | change | dtd_r6_ns at ff | offset hi (mV) | kept |
|---|---|---|---|---|
| as built | | 36.92 | +0.047 | |
| 1 (review Q6) | two gain stages | 67.92 at tt (29.28 as built) | +0.108 at tt | no: docs/failures/comparator-two-stage.md |
| 2 (A) | stage-2 pair M5, M6 at half width (less gate and Miller load on x) | -14.32 | -0.617 | no: the figure falls only through the offset's Vos / S (-15.2 ns on the REF ramp); without it the slope part is 34.8 ns against 33.0 as built |
| 3 (B) | tail at 1.5 times (W=6 L=4): 1.5 uA in the pair | 32.96 | +0.021 | no: still over 30, and 0.5 uA over the comparator's about 3 uA |
| 4 (C) | input pair at half width (less drain capacitance on x) | 38.48 | +0.045 | no: worse |

What it means for the binding rows: K after calibration (k_cal, whole bench), which carries the effect
R6 guards, is met at every corner run (1.1893 at tt, 1.1862 us/pF at ss, schematic).

Left: the row stays pending with its figures. A next attempt would lower x's swing itself (its clamp
rests about 0.4 V from balance) without loading x at balance, or give the pair more current within the
power row's margin (21.35 uW against 36) if the architecture's 3 uA budget for the comparator is
revised by the specification's owner.

**Follow-up.** The three-stage mirror comparator was replaced (resistor-loaded stages, a symmetric OTA
and a replica stage): comp_r6 6.56 / 6.76 / 6.20 / 7.36 ns on the schematic, 17 to 20 ns with estimated
wire loads; attempts and figures in the note "Comparator offset and R6: from the three-stage mirror
comparator to resistor-loaded stages".
The resistor-loaded comparator at the specification's current (five stages, 2.8 uA): the note "The
comparator at 3 uA" (docs/failures/comp-3ua.md).
