# The drawn comparator's load resistors in short strips: every bench 2 to 3 times slower

Seen (the comparator issue, the first drawing of the six-stage comparator, layout/ivr_comp.py as merged
from its helper's branch): each load resistor was drawn as straight strips in series (S1's two
600 kOhm loads as six strips of 13.5 um each, interleaved A B B A, each of S2 ... S6's loads as three
of 18 um). Extraction reports each strip as its own res_xhigh_po (signoff's LVS merges them, so LVS
passes): 44 instances in each comparator where the schematic has 12, with 264 extracted coupling
capacitors. The kit's res_xhigh_po is a behavioural body with voltage-dependent terms, and the
benches that hold the comparators slowed accordingly (ngspice by hand, same machine load):

| run (tt) | schematic comparator | drawn, strips in series |
|---|---|---|
| tdslope (model bench's block run, two comparators with latch and switch) | 20.8 CPU-s | 51.9 CPU-s |
| the calibration deck's first 150 us (KLU) | 93.9 (the old three-stage comparator, drawn) | 161.5 |

and `signoff sim signoff/invaric.toml model --corner tt --samples 0` on that tree gave cpu_s_tdslope
125.4, cpu_s_swq 32.5 (12.0 and 3.0 with the old comparator, under less load): with 30 mismatch samples
the model bench alone would have taken about two CPU-hours.

Cause: a drawing choice (short strips for a compact cell and a common-centroid S1), multiplied by the
kit resistor's cost per instance.

Fix: each load drawn as one straight strip of its full length (12 instances and 2 dummies, as the
schematic), the cell 58.3 x 102.0 um where it was 58.3 x 39.0. The model bench at tt without samples,
nothing else running (the redraw's helper, `signoff sim signoff/invaric.toml model --corner tt
--samples 0 -j 1` on both drawings): cpu_s_tdslope 28.4, swq 10.5, tnode 9.6 against 73.1, 23.2, 23.1
with the strips in series, model_valid_time and model_k_1pct identical; comp_r6 drawn 8.56 / 8.96 /
8.72 / 12.20 ns (8.88 / 9.44 / 9.08 / 12.40 before); no operating-point error in the 30 mismatch
samples of compcal (docs/layout.md, the ivr_comp section).
