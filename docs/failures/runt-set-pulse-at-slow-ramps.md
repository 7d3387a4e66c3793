# OUT gives an extra edge now and then at slow ramps (100 pF)

Seen: in the kcal bench of `signoff run` (schematic), some fixed-code runs measured half the period:
T(100 pF) = 63.7 us at tt, code 29, and 63.2 us at ff, code 15 (about 126 us expected); T(22 pF) =
16.7 us at ss_hot. A probe run (tt, code 29, 100 pF, /tmp, s, r and OUT saved) showed, at one VH
crossing in four, the hi comparator's output s rising for 15 ns and falling back; OUT followed it up
and down, then rose again 0.55 us later with no full s pulse. Once, OUT rose with s never crossing
VDD/2. A runt on s left the latch half-flipped, and it settled the wrong way.

Cause (reading of the probe's waveforms, not yet shown by a bench of its own): at 4.7 mV/us the
comparator has only about 0.1 mV of overdrive when it trips, and whatever kicks the sensed node or the
vh tap back by more than that (its own input pair's kick-back on the 4 pF tap, the steering switch,
supply bounce) pulls s back before the latch has flipped.

Fix: not made yet. Ways: hysteresis in ivr_comp of a few mV (a fixed offset of the window, which
calibration takes out), or a latch that needs only a short set pulse to complete, with s and r
blanked for a few tens of ns after q changes. The rows it breaks stand in signoff/pending.
