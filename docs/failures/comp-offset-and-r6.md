# Comparator offset and R6: from the three-stage mirror comparator to resistor-loaded stages

Asked (design review T2, T3, T4, P2; the plan's section "After the drawn core", comparator): sigma(Vos)
<= 3.3 mV without capacitance on the high-impedance nodes, R6 <= 30 ns at every corner with margin for
the wiring still to come (about 20 ns with estimated wire loads), inside the power row.

**Where it started** (this tree before the change, schematic, `signoff sim signoff/ivr_comp.toml compcal
--schematic`, runs `base4`): comp_r6 27.48 (tt), 29.28 (ss), 28.88 (ss_hot), 35.96 ns (ff). The same
comparator with the wire-load estimate used below gives 65.4 / 74.5 / 69.8 / 65.8 ns (run `dev/v0_wl`),
the drawn cell's 64 to 74 ns: the estimate stands in for a drawing like the first one.

**Wire-load estimate of the design runs** (bench-side capacitors on the inner nets of all three
comparators of compcal, never in the cell): 3 fF to ground on every signal node, 1.5 fF between each
stage's output and the next stage's output of the opposite phase (the coupling that the next stage's
gain multiplies, as T1 found between y, z, z2 and out).

**Runs.** Scratch netlists and the compcal deck as signoff wrote it, run by ngspice by hand (one thread,
same options), in the comparator helper's run folder, `dev/<attempt>/<corner>`; R6 here is the old figure
(from the threshold), which equals the new one when the static offset is a few uV. Current: one
comparator at tt, inputs 0.1 V apart, from a transient (`dev/idd_*`).

| attempt | change | comp_r6 tt / ss / ss_hot / ff (ns) | with wire loads | uA (out low) | kept |
|---|---|---|---|---|---|
| 1 | a resistor-loaded preamplifier (lvt W=10 L=1, 2 x 600 kOhm) in front of the old comparator | 44.0 / 55.9 / 43.4 / 25.0 | | | no |
| 2 | two resistor-loaded stages in front of it | 35.8 / 39.8 / 30.8 / 26.7 | | | no |
| 3 | four stages (1 uA each) in front of it, its pair W=1 | 8.7 (tt) | | 7.8 | no: current |
| 4 | three stages, the old comparator replaced by a symmetric OTA and one inverter | -0.5 / 6.4 / 2.4 / -4.1 | 17.1 / 23.6 / 19.6 / 12.4 | 3.9 | no |
| 5 | four stages of 0.2 V drop, OTA, two inverters | 6.9 / 7.8 / - / 8.3 | 17.9 / 24.4 / - / 16.4 | 5.9 | no |
| 6 | four stages of 0.1 V drop (gain ~2.4 each) | -1.2 / 3.0 / 0.8 / -11.6 | 12.3 / 11.0 / 10.4 / 17.9 | 5.1 | no |
| 7 | attempt 6 with a replica stage after the OTA | 8.6 / 6.2 / - / 8.5 | 15.0 / 10.5 / - / 31.7 | 5.5 | no |
| 8 | attempt 7, y clamped and resting at 0 V | | 23.6 / 18.1 / - / 36.3 | 5.9 | no |
| 9 | six stages: S1 (1 uA) and five of 0.5 uA, OTA, replica stage, three inverters | 6.56 / 6.76 / 6.20 / 7.32 | 17.2 / 19.9 / 19.5 / 18.1 | 5.0 | **yes** |

Causes, in order:
- 1, 2: the preamplifier's outputs carried about 53 fF (the old pair's gates and the Miller charge of
  its node x, which swings 1 V), a 32 ns lag that itself depended on the slope (16 ns at the DUM ramp,
  24 at REF's); behind it the old first stage still slewed x 0.45 V from its clamp. Gain alone in front
  of a slewing node does not remove the slope term.
- 3: with enough resistor-loaded gain the old comparator switches on a step and R6 falls to 8.7 ns,
  but the old comparator's own 3.1 uA on top of 4 uA of stages is over the budget.
- 4: the symmetric OTA (pair into two pfet diodes, y between a copy of d1 and the n5 copy of d2) has no
  slewing node but y; one inverter after y gave a slow out edge and the latch moved 0.02 ns before out
  crossed VDD/2 at ff (latch_early = 1). Its systematic offset (-0.14 mV at ff) made R6 negative,
  which a lone maximum does not accept.
- 5: with wire loads R6 rose to 24.4 ns at ss. Split at ss: no loads 7.8, ground capacitors only 9.6,
  coupling only 20.5, both 24.4 ns (`dev/v7b_wlg`, `dev/v7b_wlc`): the 1.5 fF between successive stages,
  multiplied by the next stage's gain (~5.5), dominates.
- 6: lower gain a stage (0.1 V drop, ~2.4) cuts that Miller load (11.0 ns at ss with loads), but the gain
  before y fell to ~110 and the first inverter trips 0.3 V from y's balance level: systematic offset
  -0.11 mV at tt, -0.24 mV at ff (static DC sweeps, `dev/st_v9e_*`), seen as -12 ns of R6 at ff.
- 7: the replica stage z (pull-up: half copies of d1 and d2, whose sum is half the tail at any input;
  pull-down: a copy of the n5 diode at y) trips at y = n5: systematic offset 1 to 9 uV. With it the true
  slope term showed: 31.7 ns at ff with loads, from y integrating a ramp (the OTA's input still ramps,
  ~110 times the input, not a step) through the Miller load of y-z.
- 8: a clamp that keeps y near balance did not help (y then rests at 0 V, 0.45 V from n5, in the waiting
  state; 36.3 ns at ff).
- 9 (kept): more, cheaper stages: five of 0.5 uA with 400 kOhm (0.1 V drop) after S1 give ~600 before
  the OTA; the OTA switches on a step at both ramps (its part of the R6 difference is under 0.1 ns at ss
  with loads), and what is left is the lag of the stages in transition, about 1 ns each at ss
  (`dev/v12a_wl/ss`). Static offset under 3 uV at every corner.

Also tried on attempt 9 and not kept: S4 ... S6 pairs at W=0.5 (18.5 / 18.7 ns at ss / ff with loads,
against 19.9 / 18.1: within noise, more offset from S4), five stages in all (21.4 / 25.6 ns), the two
clamps removed (no change: 19.9 / 18.6 ns).

**Simulation cost.** The kit's res_xhigh_po is a behavioural body (voltage and substrate terms): the
kept comparator has 12 of them, 36 in compcal. compcal at tt took 47.0 CPU-s with them against 17.8
with plain resistors of the same values (a cost probe only, `dev/v12a_idealR`), and 54 CPU-s with the
static trip-point run of the new bench (signoff sim, machine under load); about 20 CPU-s before.

**Bench (T4).** compcal now counts each delay from the comparator's own static trip point. The slow
ramp's crossing holds its own lag (5 mV/us x ~30 ns = 0.15 mV here, 3.7 ns at the REF ramp, 12 ns of R6
if used as the trip point); a DC sweep was tried first and not kept: about 370 Newton iterations a point
(0.3 CPU-s a point; 27 CPU-s for 91 points), since every point crosses the high-gain chain. Kept: a
second 2 us run (alterparam and reset, same sample) holds each input 0.8 mV under its slow-ramp crossing
and approaches at 0.6 mV/us; the two crossings extrapolate to zero slope. At nominal the new dtd_r6_ns
is 6.56 / 6.52 / 6.12 / 7.40 ns against the old definition's 6.56 / 6.76 / 6.20 / 7.36 (run `cc2_4c`).

**Under mismatch** (`signoff sim signoff/invaric.toml compcal --schematic --samples 30`, run `mm2`,
figures read from each sample's log): offset hi -6.02 ... +4.34 mV (sd 2.64), lo -7.17 ... +4.61 mV
(sd 2.67), none outside +-10 mV; dtd_r6_ns 5.36 ... 14.16 ns (the old figure, dtd_r6_static_ns,
-284 ... +362 ns); latch_early 0 in every sample.

**The kit resistor's noise term voided every run under invaric.toml** (fixed: invaric.toml no longer
sets `enable_noisy_r`; only the jitter bench does, for its own run: docs/failures/compcal-noisy-r-sqrt.md).
invaric.toml set `enable_noisy_r`. With it, the first Newton attempt of the operating point drives the lo comparator's
S6 loads past about 500 V, where the xhigh_po body factor 1 - bp2 + bp2*sqrt(1 + (bq2*|V|*Efac)^2)
turns negative, and the noise term of the resistor takes the square root of a negative resistance:
ngspice prints three "out of range for sqrt" errors, gmin stepping then converges and the run completes
with the same figures as without the option, but signoff voids it (every row of `mm2` reads "not
measured"; signoff/ivr_comp.toml, which does not set the option, runs clean). Tried on the operating
point alone (`dev/nz`): no clamps, resistors at w=0.69, an lvt OTA pair, each load split into two halves
in series, `noopiter`, `itl1=500`: 2 or 3 errors each; `gminsteps=20`: 355.

**Layout budget** (ss, the worst corner with the estimate; the kept comparator with the estimate, plus
10 fF to ground on one node group in all three comparators of compcal, runs `dev/s_*`; R6 with the
estimate 19.9 ns, t_d at the 100 pF ramp, from the slow ramp's lag, 88 ns against its 100 ns bound):

| nodes (+10 fF each) | R6 (ns) | t_d at 100 pF (ns) |
|---|---|---|
| a1, b1 | 21.0 | 94.5 |
| a2, b2 | 21.4 | 92.6 |
| a3, b3 / a4, b4 | 22.1 / 22.1 | 92.6 / 92.6 |
| a5, b5 / a6, b6 | 20.9 / 19.8 | 92.5 / 92.7 |
| d1, d2 / n5 | 19.2 / 20.0 | 93.0 / 88.9 |
| y / z / z1, z2 | 19.8 / 19.9 / 19.9 | 99.6 / 91.8 / 89.2 |
| coupling 3 fF instead of 1.5 between opposite-phase successive outputs | 30.8 | 122.7 |

R6 reaches 30 ns (linear in these runs) at about 97 fF on a1/b1, 68 on a2/b2, 48 on a3/b3 and a4/b4,
103 on a5/b5; the OTA's nodes hardly move it. t_d at the 100 pF ramp binds first: about 0.45 ns per fF
on any stage output, 1.1 ns per fF on y, 12 ns of margin in all. The coupling between a stage's
output and the next stage's opposite-phase output (a_k with b_k+1, b_k with a_k+1, b6 with d1, a6
with d2, and y with z) is what the drawing must keep under about 1.5 fF each: shield them.

**Follow-up.** The six-stage comparator took 4.97 / 5.37 uA (out low / high); it was brought to 2.78 /
2.42 uA with five stages, every load 110 um, small late pairs and no clamps: attempts, causes and the
before-and-after table in the note "The comparator at 3 uA" (docs/failures/comp-3ua.md).
