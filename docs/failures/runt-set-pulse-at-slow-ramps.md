# OUT gives an extra edge now and then at slow ramps (100 pF)

Seen: in the kcal bench of `signoff run` (schematic), some fixed-code runs measured half the period:
T(100 pF) = 63.7 us at tt, code 29, and 63.2 us at ff, code 15 (about 126 us expected); T(22 pF) =
16.7 us at ss_hot. A probe run (tt, code 29, 100 pF, /tmp, s, r and OUT saved) showed, at one VH
crossing in four, the hi comparator's output s rising for 15 ns and falling back; OUT followed it up
and down, then rose again 0.55 us later with no full s pulse. Once, OUT rose with s never crossing
VDD/2. A runt on s left the latch half-flipped, and it settled the wrong way.

Cause, from a second probe run (same deck, latch nodes saved): s rises over about 20 ns, because the
comparator has only about 0.2 mV of overdrive when it trips; the latch's nodes follow it (qi = s, qbi
falling) and q starts to turn the steering switch on before the latch has regenerated. The switch joins
the sink's drain, which sat at the dump node's lower voltage, to the timing node: charge sharing pulls
TS down by about 2 mV within 20 ns (TS - VH went from +0.24 to -1.76 mV), s falls back, and the latch
is left at qi = 0.86 V, qbi = 0.87 V, metastable, for about 0.5 us. The faster REF, DUM and 47 pF ramps
have more overdrive than the kick and were not seen to fail.

Fix: not made yet. Ways, for the next issue: let the latch regenerate before the switch moves (a real
delay of some tens of ns between the latch and the steering gates: a fixed offset of the period, which
calibration takes out); keep the sink's drain near the timing node's voltage while parked (a dump node
at the window's level); or a few mV of hysteresis in ivr_comp, larger than the kick. The rows it
breaks stand in signoff/pending.
