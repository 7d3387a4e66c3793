# invaric datasheet

Capacitance-to-period converter for a capacitive pressure sensor, SKY130 (sky130A), with start-up
calibration against the sensor die's 10 pF reference. Analog core at transistor level; calibration
logic in synthesisable SystemVerilog (rtl/ivr_cal.sv).

**Where the figures come from.** "CI" is the clean-clone run of `.ci/run` on commit c476d63
(2026-12-27, this machine, 8 cores), whose records drew the curves (`make datasheet`:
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
| CLK | in | CMOS | 8 MHz calibration clock; gated off inside once calibration ends. K after calibration scales as 8 MHz / f_CLK, so CLK's frequency error adds to K's (the K figures here are for exactly 8 MHz) |
| RST_N | in | CMOS | from the system's power-on reset, high only once VDD >= 1.62 V; a low pulse calibrates again |
| VALID | out | CMOS | high once calibrated and SENS has given one OUT edge |
| CAL_ERR | out | CMOS | high when calibration failed (see below); VALID stays low |
| TRIM[5:0] | out | CMOS | the trim code in use (read-back) |

## Operating range

Supply 1.62 to 1.98 V; -20 to 85 C; sensor 10 to 100 pF. Supply power at 1.8 V, 27 C, 47 pF, clock
stopped: **20.41 uW** (11.34 uA; power bench, extracted, CI), limit 36 uW. By block (the same run,
each block's supply through a 0 V source), uA:

| ivr_comp (hi) | ivr_comp (lo) | ivr_ref | ivr_mirror | ivr_ladder | ivr_switch | ivr_latch | total |
|---|---|---|---|---|---|---|---|
| 2.83 | 2.83 | 2.90 | 1.31 | 0.97 | 0.49 | 0.004 | 11.34 |

Before the comparator-current issue the comparators took 4.93 and 4.92 uA and the converter 15.53 uA
(27.96 uW; README, "The comparator").

## Transfer after calibration (extracted, CI)

The calibration picks a trim code at power-up; then, at that code:

| corner | code | K, best fit 10 ... 100 pF (us/pF) | linearity (% of T(100 pF)) | T with the pin stray only, t0 (us) | T(100 pF) (us) |
|---|---|---|---|---|---|
| tt | 30 | 1.1868 | 0.013 | 7.125 | 125.86 |
| ss | 45 | 1.1828 | 0.016 | 7.330 | 125.66 |
| ss_hot | 44 | 1.1926 | 0.015 | 7.237 | 126.55 |
| ff | 16 | 1.1892 | 0.010 | 6.873 | 125.85 |

Limits: K 1.176 ... 1.224 us/pF (1.2 within 2 %), linearity 0.25 %, t0 10 us.

![T(C)](datasheet-transfer.png)

**K before trim and after calibration.** At code 29 (m = 1), before trim, K is 1.1993 (tt), 1.3798 (ss),
1.3789 (ss_hot) and 1.0270 us/pF (ff): the window resistor's spread (whole bench, extracted, CI). The
calibration takes it out: K from the confirming trial 1.1917, 1.1878, 1.1971, 1.1943 us/pF.

**The small-C bend** (design review T8; whole bench, extracted, CI): the calibration measures K
between DUM (3.3 pF) and REF (13.3 pF), and below 10 pF the transfer bends, so the confirming trial's K
sits above the 10 ... 100 pF fit by 0.411 (tt), 0.422 (ss), 0.379 (ss_hot) and 0.429 % (ff), and T(0 pF)
under the fit's intercept by 0.066, 0.069, 0.066 and 0.065 us. With the six-stage comparator (CI of
0e02e84): 0.444, 0.462, 0.403, 0.465 %. Before the comparator issue (the old
comparator and cells, the whole bench on the tree of commit 4fd3452): 0.641, 0.710, 0.669, 0.671 % and
0.100, 0.126, 0.108, 0.099 us. K after calibration sits that much under the confirming trial's.

**K against supply** (code 29, before trim; ksupply bench, extracted, CI): the change over 1.62,
1.80 and 1.98 V is 0.011 % (tt), 0.024 % (ss), 0.005 % (ss_hot), 0.110 % (ff); limit 0.3 %.

![K against supply](datasheet-ksupply.png)

## Power-up to VALID

With 100 pF on SENS and every pin from 0 V, a 10 us supply ramp and RST_N 10 us after VDD reaches
1.62 V: VALID rises 632.3 (tt), 661.8 (ss), 661.2 (ss_hot) and 599.3 us (ff) after VDD reaches 90 %
(whole bench, extracted, CI; the project's own bound 720 us). On the model, with the reference's
start-up taken from the transistor run: 671.8 (tt), 708.7 (ss), 717.2 (ss_hot) and 611.8 us (ff)
(model bench, model, CI; limit 800 us). The model reaches VALID 2.1 to 8.5 % later than the transistors.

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
ratiometrically from the three channels. docs/temperature.md has the run. The model prints the same
figures (review Q5): after a calibration at 27 C, K is 1.0365 us/pF at 85 C and 1.3434 at -20 C (model
bench at tt, model, CI).

## Mismatch

K after calibration on the model under fixed-seed mismatch of its block runs (30 samples at tt, model
bench, model, CI): 30 samples from 1.186 to 1.202 us/pF, all inside the limits 1.176 ... 1.224. On
transistors the comparators' offsets under mismatch span -6.09 ... +5.18 mV (hi) and -6.25 ... +8.17
mV (lo) (compcal, extracted, CI; +-10 mV, met), which move the window; the calibration takes that out
with K. With the six-stage comparator they spanned -8.04 ... +5.86 and -4.67 ... +6.65 mV; before the
comparator issue -28.8 ... +28.0 mV.

![mismatch](datasheet-mismatch.png)

## Jitter

**Not measured for this comparator.** The jitter bench's runs (an estimate from .noise) were voided at
every corner in CI: with the noisy kit resistors that only this bench sets, the comparator's loads
fail ngspice's operating point ("out of range for sqrt"), and the bench's method (each comparator's
output noise over its gain at 1 kHz) does not describe the resistor-loaded comparator. With the old
comparator it gave 1006 ns rms at tt, and a first-order analysis of the period about 590 ns (design
review T6). The bench is to be rebuilt; the specification's stretch figure is 100 ns.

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

The drawn core's cells: ivr_mirror 30,792 um2, ivr_switch 1,403, two ivr_comp 15,010 (7,505 each), ivr_latch 98
(docs/layout.md); ivr_ref and ivr_ladder are not drawn. The calibration logic routed by the kit's
OpenROAD flow at 25 % utilisation: 25,985 um2 of core (flow bench, CI; docs/flow-ivr_cal.png), setup slack 37.58 ns and hold slack 0.095 ns at the slow and fast
corners with a 5 % derate, no routing or antenna violation.
