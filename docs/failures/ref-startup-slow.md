# The reference settled too slowly at ss and ss_hot

Seen: ref_startup (settled within 1 % after VDD reaches 90 %, limit 50 us) missed at ss (58.8 us, the
1 ms ramp) and ss_hot (89.6 us, the 10 us ramp) in the first full signoff run (schematic); met at tt
(41.9 us) and ff (31.7 us).

Cause, from a probe of ivr_ref with ivr_ladder at ss_hot, 10 us ramp (Iref, vbp, vbpc, vh, vl saved):
the core is running by 10 us and Iref is within 1 % by 25 us, but vbp is pulled from VDD to its value
only by about 25 us (the vbp start-up branch), so the ladder's current starts late; the taps then
settle with the ladder's own time constant, about 14 us (1.5 MOhm of R_L and 600 kOhm of Rw against
the two 4 pF tap capacitors that design review R8 asks for), until 81 us. With the 1 ms ramp at ss
(-20 C), the outputs still move by more than 1 % while VDD climbs its last 10 %.

Attempts (probe runs of benches/refstart.sp with the cells swapped in, signoff's headers; worst of the
two ramps, us):

| attempt | tt | ss | ss_hot | ff |
|---|---|---|---|---|
| as built | 41.9 | 58.8 | 89.6 | 31.7 |
| 1: ladder at 2 Iref into half the resistance (192 mirror units, Rw 2 units, R_L 5 units; K unchanged) | 61.3 | 79.3 | 40.1 | 44.6 |
| 2: as built, without the vbpc pull-down at start-up (Ms2) | 122.4 | 174.1 | 140.3 | 82.2 |
| 3: attempt 1 with the vbp pull-down Mb at L = 16, 12 (L = 8 built) | 52.6, 59.6 | 75.1, 79.1 | 77.6, 64.3 | 32.5, 40.0 |
| 4: attempt 1 with the vbp diode at 4 Iref (384 units, 4 Mv units) | 38.8 | 53.1 | 54.9 | 28.7 |
| 4a: attempt 4 with Mb at L = 16 | 47.9 | 65.6 | 62.4 | 34.7 |
| 4b: attempt 4 with Mb at W = 0.84 (twice the pull) | 29.5 | 43.1 | 45.4 | 19.6 |
| 4b as built now, `signoff sim` of refstart on the commit that made the fix | 29.24 | 42.84 | 45.34 | 19.68 |

Attempt 1 halves the taps' time constant (ss_hot 40 us), but the faster taps then follow vbp's
undershoot after the start-up pull-down: vh overshoots to 1.16 V at tt (final 1.02 V) and settles
later. Attempts 2 and 3 do not help.

Analysis: vbp carries about 90 pF of mirror gates (some 480 units of 32 um2 on it: the vbp diode, the
ladder, the start-up detector and both trimmed arrays) and settles with its diode's gm, about
Iref / (n VT) = 14 uS at tt: a time constant near 7 us, so 1 % of the mirror current takes about 35 us
after the core runs, before the ladder's own time constant is added. Within this budget vbp's node
must be lighter (fewer or smaller units on it) or driven harder than one diode at Iref.

Fix (attempt 4b, analysis below): vbp's diode carries 4 Iref through 384 units (the same current
per unit, so every mirror is unchanged), which gives vbp four times the gm for about 1.5 times the
gate load; the ladder carries 2 Iref into Rw = 2 and R_L = 5 units (the same taps and the same K,
half the taps' time constant); the start-up pull-down Mb is twice as strong, the stronger diode
taking its undershoot back. Cost: the reference and ladder draw about 2 uA more; power 21.35 uW at
tt (limit 36; signoff sim of power on the same tree). ref_startup is met at every corner, worst
45.3 us at ss_hot (10 us ramp), and the planted start-up fault can now be judged by signoff.
