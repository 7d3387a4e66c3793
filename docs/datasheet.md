# invaric datasheet

Capacitance-to-period converter for a capacitive pressure sensor, SKY130 (sky130A), with start-up
calibration against the sensor die's 10 pF reference. Analog core at transistor level; calibration
logic in synthesisable SystemVerilog (rtl/ivr_cal.sv).

**Where the figures come from.** "CI" is the clean-clone run of `.ci/run` on commit 35600a5
(2026-12-26, this machine, 8 cores), whose records drew the curves (`make datasheet`:
scripts/datasheet.py, which names each picture's bench and view in its title). Views: *extracted* = the four drawn cells
(ivr_comp, ivr_latch, ivr_switch, ivr_mirror) simulated from their extracted netlists, ivr_ref and
ivr_ladder from their schematics, the logic co-simulated in Icarus; *model* = the real-number model
(model/ivr_model.sv) with parameters from block runs at the same corner; *schematic* = every block from
its schematic. The corners are the lock's: tt (1.80 V, 27 C), ss (1.62 V, -20 C), ss_hot (1.62 V,
85 C), ff (1.98 V, 85 C); process corners of the kit's models.

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 ... 1.98 V | one supply for the core and the logic |
| SENS | analog | 0.6 ... 1.3 V swing | the sensor (10 ... 100 pF to VSS); 3.3 pF of pad and route assumed |
| REF | analog | as SENS | the sensor die's 10 pF reference |
| DUM | analog | as SENS | REF's pad and route with no capacitor: its stray cancels REF's |
| OUT | out | CMOS, VDD | period T = K (C + Cs) + t0 terms; high while the node discharges |
| CLK | in | CMOS | 8 MHz calibration clock; gated off inside once calibration ends |
| RST_N | in | CMOS | from the system's power-on reset, high only once VDD >= 1.62 V; a low pulse calibrates again |
| VALID | out | CMOS | high once calibrated and SENS has given one OUT edge |
| CAL_ERR | out | CMOS | high when calibration failed (see below); VALID stays low |
| TRIM[5:0] | out | CMOS | the trim code in use (read-back) |

## Operating range

Supply 1.62 to 1.98 V; -20 to 85 C; sensor 10 to 100 pF. Supply power at 1.8 V, 27 C, 47 pF, clock
stopped: **21.56 uW** (11.98 uA; power bench, extracted, CI), limit 36 uW.

## Transfer after calibration (extracted, CI)

The calibration picks a trim code at power-up; then, at that code:

| corner | code | K, best fit 10 ... 100 pF (us/pF) | linearity (% of T(100 pF)) | T with the pin stray only, t0 (us) | T(100 pF) (us) |
|---|---|---|---|---|---|
| tt | 30 | 1.1893 | 0.023 | 7.315 | 126.32 |
| ss | 45 | 1.1866 | 0.036 | 7.503 | 126.25 |
| ss_hot | 45 | 1.1842 | 0.025 | 7.321 | 125.82 |
| ff | 16 | 1.1881 | 0.020 | 7.078 | 125.97 |

Limits: K 1.176 ... 1.224 us/pF (1.2 within 2 %), linearity 0.25 %, t0 10 us.

![T(C)](datasheet-transfer.png)

**K before trim and after calibration.** At code 29 (m = 1), before trim, K is 1.2018 (tt), 1.3838 (ss),
1.3812 (ss_hot) and 1.0266 us/pF (ff): the window resistor's spread (whole bench, extracted, CI). The
calibration takes it out: K from the confirming trial 1.1969, 1.1950, 1.1921, 1.1961 us/pF.

**K against supply** (code 29, before trim; ksupply bench, extracted, CI): the change over 1.62,
1.80 and 1.98 V is 0.011 % (tt), 0.032 % (ss), 0.002 % (ss_hot), 0.101 % (ff); limit 0.3 %.

![K against supply](datasheet-ksupply.png)

## Power-up to VALID

With 100 pF on SENS and every pin from 0 V, a 10 us supply ramp and RST_N 10 us after VDD reaches
1.62 V: VALID rises 642.0 (tt), 671.3 (ss), 668.1 (ss_hot) and 605.0 us (ff) after VDD reaches 90 %
(whole bench, extracted, CI; the project's own bound 720 us). On the model, with the reference's
start-up taken from the transistor run: 682.1 (tt), 719.2 (ss), 726.8 (ss_hot) and 622.5 us (ff)
(model bench, model, CI; limit 800 us). The model reaches VALID 2.9 to 8.8 % later than the transistors.

The sequence: SENS selected at the top code through reset and a 100 us wait (the reference settles in
under 43 us at every corner, refstart bench, extracted, CI); then six search trials and a confirming
one, each two REF periods and two DUM periods; then SENS again, one OUT edge awaited, the clock gated
and VALID raised.

![power-up](datasheet-powerup.png)

## Temperature after one calibration

K = 2 Rw / m follows the window resistor, whose temperature coefficient ngspice drops: with the kit
text's coefficient put back by a stand-in (ktemp bench, schematic, `make ktemp` on commit 27fd183), K
after a calibration at 27 C is 1.3361 at -20 C (+12.3 %) and 1.0302 us/pF at 85 C (-13.4 %): about
-0.245 %/K, so K holds 2 % only within about 8 K of the calibration's temperature. **Pulse RST_N to
calibrate again** at the working temperature (power-up to VALID as above, under 720 us), or compute C
ratiometrically from the three channels. docs/temperature.md has the run. The model's own figures for
this (review Q5) are not built yet (signoff/pending: model-q5).

## Mismatch

K after calibration on the model under fixed-seed mismatch of its block runs (30 samples at tt, model
bench, model, CI): 30 samples from 1.1809 to 1.1988 us/pF, all inside the limits 1.176 ... 1.224
(10 of the 30 under 1.188, the 1 % stretch bound). On transistors the comparators' offsets under
mismatch span -28.8 ... +22.3 mV (hi) and -20.8 ... +28.0 mV (lo) (compcal, extracted, CI; the own
rows of +-10 mV are pending), which move the window; the calibration takes that out with K.

![mismatch](datasheet-mismatch.png)

## Jitter

Period jitter at 100 pF, an **estimate from .noise** (not a transient noise run): 1006 (tt), 897
(ss_hot) and 660 ns rms (ff) (jitter bench, extracted, CI); at ss ngspice's noise analysis reports a sqrt error and the figure is void. Each comparator
counts as its output noise over its gain (review Q4; the input-referred totals gave 1327, 1451 and
893 ns); the ladder taps carry half or more of it, integrated from 1 kHz, which overstates a
period-to-period figure. The specification's stretch figure is 100 ns.

## CAL_ERR: its causes

Calibration ends in CAL_ERR, never a hang (the logic's bench, rtl bench around the model, CI: 17
cases, 0 failures):
- no OUT edge for 256 us during a trial or after SENS is selected again (DUM or SENS shorted), or
  after three waits for the very first edge (REF shorted, OUT stuck high or low, no reference);
- the confirming trial more than 2 % off its target (REF open, the trim range unable to reach K, or a
  trial cut by a stopped clock);
- the confirming trial's DUM count under a quarter of its REF count (DUM open).
Which of these each bad pin gave is the rtl bench's record (model). An open SENS calibrates normally
(VALID) and then gives the period t0, below any sensor's (model).

## Area

The drawn core's cells: ivr_mirror 85,667 um2, ivr_switch 2,333, two ivr_comp 3,796, ivr_latch 243
(docs/layout.md); ivr_ref and ivr_ladder are not drawn. The calibration logic routed by the kit's
OpenROAD flow at 25 % utilisation: 25,985 um2 of core (flow bench, CI; docs/flow-ivr_cal.png), setup slack 37.58 ns and hold slack 0.095 ns at the slow and fast
corners with a 5 % derate, no routing or antenna violation.
