# The reference settles too slowly at ss and ss_hot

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

Attempt 1 halves the taps' time constant (ss_hot 40 us), but the faster taps now follow vbp's
undershoot after the start-up pull-down: vh overshoots to 1.16 V at tt (final 1.02 V) and settles
later. None of the attempts is better at every corner, so the circuit stays as built and the row
stays in signoff/pending with these figures.

Analysis: vbp carries about 90 pF of mirror gates (some 480 units of 32 um2 on it: the vbp diode, the
ladder, the start-up detector and both trimmed arrays) and settles with its diode's gm, about
Iref / (n VT) = 14 uS at tt: a time constant near 7 us, so 1 % of the mirror current takes about 35 us
after the core runs, before the ladder's own time constant is added. Within this budget vbp's node
must be lighter (fewer or smaller units on it) or driven harder than one diode at Iref.

Next: a vbp start-up that lands without undershoot (a pull-down released by the ladder's own current
rather than by a fixed fraction of the vbp diode current), then the 2 Iref ladder.
