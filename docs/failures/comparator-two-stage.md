# A two-stage comparator missed the R6 delay bound by more than twice

Asked (review of the first cut, Q6): the specification names two-stage comparators; ivr_comp has three
gain stages and a current-starved inverter before its output inverter. Make it two gain stages, or keep
three only with a recorded two-stage attempt that shows what it missed.

Attempt (one, on a scratch copy of cells/ivr_comp.spice; the compcal bench, schematic, `signoff sim` at
tt): the lvt pair with its lvt mirror load, then the second gain stage (M6 over the replica-biased M7,
node y, with its clamp), then the current-starved inverter and the output inverter, as the review
describes. Stage 3 (M10, M9, M9C and its limiter) removed; the pair's inputs swapped inside the cell so
that out still rises when inp > inn; the starved inverter reads y, whose balance level (the n5 replica)
is the level its trip was made for.

| figure (compcal, tt) | three stages (as built) | two stages |
|---|---|---|
| t_d at the 2.3 pF ramp, hi / lo (ns) | 28.26 / 28.93 | 31.69 / 32.12 |
| t_d at the 12.3 pF ramp, hi / lo (ns) | 35.58 / 36.17 | 48.54 / 49.10 |
| dtd_r6_ns, 4 (t_d(12.3) - t_d(2.3)), limit 30 | 29.28 | 67.92 |
| offset hi / lo (mV) | 0.085 / 0.086 | 0.108 / 0.113 |
| input range at 1.30 V | met | met |

Cause: with two stages the node that drives the inverter (y) swings the whole way from its clamp to
the inverter's trip on the ramp's own overdrive, so its delay grows with the ramp's slowness; the third
stage's gain makes the last swing from a few mV of input. The delay difference between the calibration
ramps (R6) lands on K after calibration and the 10 ... 100 pF fit.

Decision: ivr_comp keeps three gain stages. comp_r6 (own row, 30 ns) is still missed at ss, ss_hot and
ff with three (33.04, 31.20, 36.92 ns, compcal, schematic) and stays pending.
