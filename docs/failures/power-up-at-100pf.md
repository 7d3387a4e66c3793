# Power-up to valid was 799 us at ss with 100 pF on SENS

Seen (budget review B2, review of the first cut Q9): the whole bench with 100 pF on SENS, every pin from
0 V (schematic, commit 09bb601): valid at 798.85 us at ss, 792.47 at ss_hot, 771.47 at tt, 723.1 at ff,
against the 800 us of model_valid_time, before extraction adds any capacitance. At ss: reset and the
100 us wait to 120 us; the first REF trial 99 us (REF from 0 V); six more trials of 78 to 80 us; SENS
89 us to its first edge.

Cause: each trial discarded a whole period after every channel switch (one REF and one DUM period,
26 us of its 80 at ss), so that the two counted periods started from a settled state. Every switch came
just after a rising OUT edge, so a pin was always parked near VH while discharging and always rejoined
at a rising edge: the first rising edge after a switch was the first one that followed a whole
discharge and charge at the pin's own slope.

Fix (rtl/ivr_cal.sv; the count of periods, two with the reference and two without, is unchanged): REF
is counted between falling OUT edges (VL crossings) and DUM between rising ones (VH crossings), each
switch just after the channel's last counted edge. A switch to REF then comes while the node is
discharging and REF's pin, parked near VL, takes the node to about VL + 50 mV: the first falling edge
comes about 1.5 us later, after a crossing at REF's own slope, and counting starts there. A switch to
DUM (just after a REF falling edge, charging) is the mirror image. An edge that a switch makes itself
(the node jumping through a threshold) falls inside the 1 us holdoff and is not counted. Code changes
come with the switch to REF; the sink's bias (ncp, about 0.7 us) settles before the first counted
discharge, half a REF period after the first counted edge.

Runs (whole bench, schematic, signoff sim on this change; the calibration's code is unchanged at both):

| corner, sensor | valid before (us) | valid after (us) | code | K, confirming trial (us/pF) |
|---|---|---|---|---|
| tt, 47 pF | 741.1 | 600.6 | 30 | 1.1934 (1.1940 before) |
| ss, 100 pF from 0 V | 798.85 | 661.2 | 45 | 1.1911 (1.1908 before, at 47 pF) |

An Icarus check of the changed logic against an ideal oscillator (not committed; the rtl bench is the
model issue's) picked the same code (54 for K 25 % high) with valid 92 us sooner.
