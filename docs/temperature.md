# K after calibration against temperature

For the datasheet (review of the first cut, Q5). Figures from the ktemp bench (`make ktemp`,
scripts/ktemp.tcl), schematic, `signoff sim` at tt on commit 27fd183 (`make ktemp`).

K = 2 Rw / m: the window resistor sets K, and the start-up calibration picks m at the temperature it
runs at. Rw is res_xhigh_po, whose body the kit's model text gives a temperature coefficient

    .model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25

that is tc1 = -2.47e-3/K at the nominal sheet resistance (2000 ohm/sq). ngspice drops it (the tool
notes: a unit reads 149.97 kOhm at 27 C and at 85 C), so no corner run shows it. The ktemp bench puts
it back with a stand-in, in its run folder only: copies of ivr_ref, ivr_ladder and ivr_core whose
resistor units are a plain resistor of 149.97 kOhm at 27 C scaled by the kit's tc1 and tc2, so that
it equals the kit at 27 C. It then measures K from 10 and 100 pF at the code that calibration picks at
tt, 27 C (code 30, whole bench):

| temperature | K (us/pF) | against 27 C |
|---|---|---|
| -20 C | 1.3361 | +12.3 % |
| 27 C | 1.1897 | |
| 85 C | 1.0302 | -13.4 % |

The mean slope over -20 ... 85 C is -0.2449 %/K: one calibration holds K within 2 % only within about
8 K of the temperature it ran at. (Review Q5 quoted -7.6 % at 85 C from a stand-in with tc1 =
-1.47e-3, the model text's first term alone.)

What to do about it: calibrate again at the working temperature by pulsing RST_N (power-up to valid:
under 720 us on transistors at every corner, whole bench), or use the ratiometric mode that later work
adds (SENS, REF and DUM in turn, C = 10 pF (T_S - T_D) / (T_R - T_D)), which takes K out of the
result. The trim range covers the calibration at any temperature in the range: the silicon extremes
need m = 0.74 ... 1.29 (design review R2), and m(code) spans 0.698 ... 1.354.

Not run: the same bench at the ss and ff process corners (the stand-in's 27 C value is tt's unit), and
the heads' own coefficient (about 70 ohm of each unit's 150 kOhm).
