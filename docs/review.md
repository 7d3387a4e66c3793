# invaric review table

One line for each finding of the design review of the plan (R1 to R11), then the cases of the second
review of the plan (S1 to S3), then the review of the first cut (Q1 to Q9; Q4 belongs to the model
issue) and the budget review (B1, B2, B5; B3 and B4 belong to the drawn core and the model). Each line gives the failing case, the bench or test that shows it
handled, and its status. "Schematic" figures come from the benches named, run with `signoff sim` or
`signoff run` on the schematic netlists; "extracted" ones from the same benches since the core was drawn
(ivr_comp, ivr_latch, ivr_switch and ivr_mirror simulated from their extracted netlists, ivr_ref and
ivr_ladder still from their schematics: docs/layout.md). Where a line quotes a figure it names the run;
runs at other corners than those named were not made for that line. The lines D1 to D3 are the
drawn core's, L1 the logic bench's.

| finding | failing case | bench or test | status |
|---|---|---|---|
| R1 force and sense | pin gate Ron between the comparators and the capacitor: K ~ 2Rw/m - 4Ron, supply-dependent | ivr_switch: a force gate tn-pin and a sense gate pin-ts for each channel. ksupply prints `force_drop_mv_*` (the Ron drop a tn-sensing comparator would take out of the window) and `force_window_pct_*` beside `k_change_pct` | built: force_drop_mv_162 = 1.05 (tt), 0.87 (ss), 1.28 (ss_hot), 1.22 mV (ff), and k_change_pct 0.127, 0.194, 0.087, 0.020 % (limit 0.3), schematic, signoff sim of ksupply on commit c516854; the first cut's regular-Vt gates had 153 mV (docs/failures/switch-ron-midrail.md) |
| R2 trim range | Rw's temperature coefficient needs m = 0.74 ... 1.29 in silicon; 5 bits saturate | ivr_mirror: 6-bit trim, m = (67 + code)/96; the mirror bench prints m_min 0.6977, m_max 1.3545 (tt, schematic) | built; k_silicon_us_per_pf waits for the model bench (pending: model) |
| R3 DNL at the MSB | binary MSB transition DNL stretches the search bracket | ivr_mirror: 7 thermometer segments of 8 units + 3 binary bits, unit W=2 L=16 (32 um2), each unit its own device; the mirror bench prints dnl_max_step and monotonic over all 64 codes: 0.0102, 1 at tt (nominal); 0.05 to 0.14 over tt_mm seeds 1 to 8 (helper's scratch runs of the same bench) | built; the model's 30 mismatch samples are pending (model) |
| R4 REF-side capacitance | the on gate's channel, junction and route counted as reference | ivr_switch: DUM channel identical to REF's; kcal at each corner | built; kcal: K 1.1902 (tt), 1.1879 (ss), 1.1883 (ss_hot), 1.1894 us/pF (ff), linearity 0.036 to 0.135 %, schematic, signoff sim on commit c516854 (the extra OUT edges were the simulator's time steps: docs/failures/runt-set-pulse-at-slow-ramps.md); on the drawn switch (extracted, the clean-clone CI run on commit 0caa17b): K after calibration 1.1842 to 1.1893 us/pF at the four corners, linearity 0.020 to 0.040 % |
| R5 hi comparator input range | at ss_hot TS at 1.25 V + overshoot leaves the lvt pair's range | ivr_comp: pfet_01v8_lvt loads; the comp bench prints inrange_ok at ss_hot | own row comp_inrange (ss_hot): inrange_ok = 1 at ss_hot, ss and ff, schematic, signoff sim of benches/comp.sp on commits 0eb4105 and c516854 (the comparator is unchanged between them); 1 at tt in the helper's run |
| R6 delay between calibration ramps | t_d(12.3 pF) - t_d(2.3 pF) moves the calibrated slope | the comp bench prints td at the 2.3, 5.6, 12.3, 15.6, 105.6 pF ramps and dtd_r6_ns = 4 (t_d(12.3) - t_d(2.3)); own row comp_r6 <= 30 ns | open: 32.2 (ss), 30.36 (ss_hot), 36.84 ns (ff), schematic, signoff sim; 28.7 at tt in the helper's run; pending. The effect it guards is inside K: kcal's K is 1.1879 to 1.1902 us/pF at the four corners (signoff sim on commit c516854). Since the corners issue: the compcal bench (each comparator with its latch), 29.28 (tt), 33.04 (ss), 31.20 (ss_hot), 36.92 ns (ff), CI run on f0bd64d; four attempts recorded in docs/failures/comp-r6-attempts.md, none kept; K after calibration is met at every corner. On the drawn comparators and latches (extracted): 64.4 (tt), 74.0 (ss), 72.2 (ss_hot), 64.3 ns (ff) in the clean-clone CI run on commit 9166336, the routing capacitance of the drawn comparator about doubling its delay (docs/failures/comp-routing-capacitance.md); K after calibration still met at every corner |
| R7 wait from a good supply | rst_n on an RC with a 1 ms ramp; a time-out latched | ivr_cal: rst_n is the system's power-on reset; a missing first edge restarts the wait. `make ramp1ms` runs the whole bench with a 1 ms ramp and rst_n 10 us after VDD reaches 1.62 V | built: `make ramp1ms` ran to the end at tt: valid = 1, cal_err = 0, code 30, K 1.1939 us/pF from the confirming trial, t_valid_us 752.85 (valid after VDD reaches 90 %), first SENS period after valid 62.98 us at 47 pF (schematic, signoff sim on commit c516854, 57 CPU-minutes); the 10 us ramp's whole bench at tt on the same tree gave code 30, K 1.1941, t_valid_us 744.6. With the corners issue's logic (REF counted on falling edges) and 100 pF on SENS from 0 V: `make ramp1ms` at tt (signoff sim on commit b2258ae's tree, schematic, 30.8 CPU-minutes of calibration) ran to the end: valid = 1, cal_err = 0, code 30, K 1.1934 us/pF, valid 666.1 us after VDD reached 90 %, k_cal 1.1892, no OUT edge without its pulse; a first try stopped at signoff's 60-minute limit while CI shared the machine, and the whole bench now has 90 |
| R8 ladder tap noise | ~1.8 mV rms on 50 fF taps | ivr_ladder: 45 x 45 um MIM (~4.1 pF) on each tap; the jitter bench prints the ladder's share | built; the jitter bench prints the ladder's share: 18 % (tt) of sigma_v^2 for the vh tap, 0.77 mV rms; jitter 665 ns at tt against the stretch 100 ns (CI run on commit a016d35, with the ladder at 2 Iref into half the resistance; 16 %, 0.69 mV and 630 ns with the first cut's ladder, signoff run on commit 0515e4a) |
| R9 poly resistors silent in .noise | the jitter estimate leaves out the ladder and Rref | `set enable_noisy_r` in signoff/invaric.toml [spice] init; the jitter bench prints a non-zero ladder share | built: the tap contributions are non-zero (0.48 to 0.89 mV rms over the corners, CI run on commit a016d35) |
| R10 planted trim fault that cannot fail | an MSB array one unit short moves the code, not K | [[fault]] mirror_segments_one_line (tests/faults/mirror_segments_one_line.patch): segment s3's switches on trim line seg2, which the calibrated code at tt (30) uses; aimed at the model's own row model_dnl | built: on the fault's copy at tt the model's Io table gives dnl_max_step 8.01 (0.35 allowed) and the calibration on the model ends in cal_err, no K (`signoff sim ... model --corner tt --samples 0` on a patched copy of this tree, layout rebuilt and extracted); the CI run named in the README runs the entry at every corner |
| R11 SENS unchecked at the end | SENS at 0 V gives a long first period; a shorted SENS stops OUT with no flag | ivr_cal: SENS selected through reset and the wait (at the top code), one OUT edge awaited after SENS is reselected (time-out: cal_err); the whole bench prints t_sens_us, the first SENS period after valid | built; the rtl bench's cases out_low, out_high and sens_short end in cal_err (they hung with OUT stuck before the repair in docs/failures/logic-hang-and-open-dum.md) |
| S1 REF pin stray | REF's 3.3 pF of pin stray counted as reference (K 25 % low at D = 384) | DUM is brought out to its own pin `dum` with REF's pad and route and no capacitor; every bench puts 3.3 pF on SENS, REF and DUM | fixed: whole and kcal calibrate with the stray on REF and DUM |
| S2 power-up with a 100 pF sensor from 0 V | the first SENS edge takes 222 to 286 us before the first trial | ivr_cal holds code 63 (fastest charge) through reset and the wait, and starts the REF trial at once: the R7 edge check is REF's first edge, so a discharged sensor no longer delays the search | logic fixed; the model bench calibrates with 100 pF on SENS from 0 V and prints t_valid_us: 682.1 (tt), 719.2 (ss), 726.8 (ss_hot), 622.5 us (ff) against 800 (model; `signoff sim ... model --samples 0` at each corner on the tree of this line's commit, the drawn cells extracted) |
| S3 search threshold h | h = 3 is off-centre at low codes: 2.15 % bound at m = 0.70 | ivr_cal: H = 4. Bracket (counting error +-2 half-counts, step with DNL 0.35): h = 4 gives -1.56 % ... +1.48 % at m = 0.70 and -1.56 % ... +0.65 % at m = 1.15, so its worst case over m = 0.70 ... 1.35 is 1.56 % against 1.75 % for h = 3; at ngspice's corners alone (m 0.85 ... 1.15) h = 4's low side, -1.56 %, is wider than h = 3's -1.30 %: the case's claim that the corners' bound also improves does not hold | fixed (H = 4); the model's 30-sample run will show the spread (pending) |
| Q1 latch sets with no set pulse | ngspice's default chgtol (1e-14 C) skips the latch's regeneration: OUT edges with no s or r pulse | `[spice] options = "chgtol=1e-16 trtol=1 method=gear"` for every run; the whole, ksupply and power benches print `unpulsed_edges` (scripts/period.tcl `unpulsed`, tcltest cases) and compcal `latch_early`, each an own row at 0 (whole_unpulsed, ksupply_unpulsed, power_unpulsed, comp_latch_early) | fixed: 0 in the whole bench at tt (47 pF) and ss (100 pF), ksupply's 1.98 V / 100 pF run needed gear (6 edges with chgtol and trtol alone), schematic, signoff sim on this tree; levers measured in docs/failures/runt-set-pulse-at-slow-ramps.md. With the drawn core the tt calibration counted two power-up edges (a reset under the final VDD/2 while VDD ramped, and s and r released together; clean-clone CI on commit 9166336): the count now takes half of the moment's VDD and a pulse still high, with two more tcltest cases (the same note) |
| Q2 reference start-up loads | refstart hung stand-in capacitors on vbp and vbpc, and wrote to a /tmp path | scripts/refstart.tcl: ivr_ref and ivr_ladder loaded by ivr_mirror at code 63 and both comparators on vbn; the 10 us and 1 ms ramps as two runs side by side (the slow one at a 0.5 us largest step); ref_startup the worse, own row ref_startup_fast (10 us ramp alone) that the start-up fault now aims at | built: 42.27 us fast, 9.35 us slow at ss_hot (schematic, signoff sim); no /tmp path |
| Q3 measurement code without tests | the fit and the confirming trial's reading had no tests | scripts/fit.tcl (fit::line); tests/period.test: a known line, the worst residual first and last with unequal bumps in both orders, a sign flip, too few points, a garbled and a zero period; calfig on two records of tests/cases (REF on falling edges, DUM on rising; one edge without its pulse) | built: 20 tcltest cases pass |
| Q4 jitter estimate | the jitter bench integrates each comparator's input-referred noise to 100 MHz, counting noise above its bandwidth | benches/jitter.sp: each comparator's output noise over its gain at 1 kHz; the reference's current noise counted once, in the taps (an upper bound: it moves Io in step with the window) | built: sigma 1006 (tt), 897 (ss_hot), 660 ns rms (ff), against 1327, 1451, 893 from the input-referred totals (extracted, `signoff sim ... jitter` at each corner on the tree of this line's commit; ss void, as before); still over the stretch row's 100 ns (pending: stretch-jitter) |
| Q5 temperature after calibration | ngspice drops res_xhigh_po's temperature coefficient; K = 2 Rw / m follows Rw | the ktemp bench (`make ktemp`, scripts/ktemp.tcl): a stand-in resistor with the kit text's body coefficient, tc1 = -1.47e-3 - 5e-7 rs = -2.47e-3/K at rs = 2000, tc2 = 2.7e-6, in the run folder only; K at code 30 at 27, 85 and -20 C | built: K 1.1897 at 27 C, 1.0302 at 85 C (-13.4 %), 1.3361 at -20 C (+12.3 %), -0.245 %/K, 2 % within 8.2 K (schematic, signoff sim at tt on commit 27fd183); the review's -7.6 % at 85 C used tc1 = -1.47e-3 without the kit's rs term. docs/temperature.md; the model bench prints the same from the model (k_85c_us_per_pf, k_m20c_us_per_pf, and before trim k29_85c_us_per_pf, k29_m20c_us_per_pf): at tt 1.0382 and 1.3456 from 1.1991 (model, `tclsh scripts/model.tcl` by hand on the tree of this line's commit at tt) |
| Q6 comparator stages | ivr_comp has three gain stages where the specification asks for two | a two-stage attempt (the pair, one more gain stage, the starved inverter, the output inverter) on the compcal bench | decided: three stages kept; the two-stage attempt gave dtd_r6 67.92 ns against 29.28 with three (limit 30), offset and input range met (compcal at tt, schematic, signoff sim); docs/failures/comparator-two-stage.md |
| Q7 mismatch where m= shares a draw | the ladder's 192-unit array, the reference's P1c, P2c, P2, Mv arrays were one unit's draw each | each m=N array also carries mult=N, which the kit's models use only in their mismatch terms (/sqrt(l w mult)): one draw with the spread of N units' sum, for an array's current the same distribution as N separate devices; cells/ivr_ref.spice says why | built; the refblk mismatch run (30 seeds, tt) shows the ladder's current spread at 4.0 % sigma, from the single vbn diode M1 against its copy Mv that sets vbp's current (ref_window_mm, pending) |
| Q8 README | the README said where signoff comes from | README: signoff is the project's sign-off command | fixed |
| Q9 power-up at 100 pF | valid at 798.85 us at ss with 100 pF from 0 V | the whole bench calibrates with 100 pF on SENS from 0 V (its default); ivr_cal counts REF between falling and DUM between rising OUT edges, so no whole period is discarded after a switch; own row valid_time_tr <= 720 us | fixed: 661.2 us at ss (100 pF from 0 V), 600.6 us at tt (47 pF), codes unchanged (schematic, signoff sim); docs/failures/power-up-at-100pf.md |
| B1 CI's time | the calibration co-simulation with an analog 8 MHz PULSE clock took about 37 CPU-minutes a corner | the clock is a d_source on the logic's side (scripts/whole.tcl writes its stimulus); the code-29 runs start beside the calibration, the picked code's six at valid; every fixed-code run stops at its fifth rising edge; ksupply's six runs side by side; compcal (under a CPU-minute) carries the comparator rows in place of the 30-minute comp bench; with the drawn core, the fixed-code runs start from the operating point and measure one period after 8 us with a 50 ns largest step, and compcal steps at 2 ns (each measured at the four corners) | built: `.ci/run` on a clean clone of f0bd64d took 44 minutes on 8 cores (schematic); with the drawn core, 64 minutes on 0caa17b, then 14.4 minutes on 90902cb with the levers: the whole bench 11.5 to 12.5 CPU-minutes a corner under CI's load, its chain at tt 8.0 (calibration) + 0.7 (100 pF) CPU-minutes; docs/cpu-time.md |
| B2 power-up at 100 pF | as Q9 | as Q9 | as Q9 |
| B5 refstart's loads and its fault | real loads make the two-copy deck heavy, and the fault reruns it | two runs side by side; the fault aims at ref_startup_fast (the 10 us ramp alone, 70 CPU-s at ss_hot) | built |
| B3 the mirror fault and the extracted mirror | a patch to the mirror's schematic alone moves nothing once the mirror is drawn | the layout script draws the mirror from cells/ivr_mirror.spice, so the patch to that file changes the schematic and the drawn cell alike; its [[fault]] rebuilds by `make layout` (build) and is aimed at the model's own row model_dnl at every corner, without samples | built: as R10 |
| B4 two landings | the corners work and the drawing did not fit one stop | parts 1 to 4 landed in the previous stop with CI green; the drawn core is the second landing | done: this landing |
| D1 the core drawn | K, linearity and offset bind on extracted transistors | layout/draw.py (klayout.db) draws ivr_comp, ivr_latch, ivr_switch and ivr_mirror from their schematics: rows, taps, supply rails, a channel router correct by construction; matching as the issue asks (docs/layout.md). Each cell's configuration runs DRC, LVS, extraction and one row; invaric.toml simulates the extracted cells | built: DRC, LVS and extraction pass for all four; latch_sr 0 errors, switch_charge at most 8.6 fC, mirror_monotonic 1 at the four corners; function, k_cal, linearity, offset, k_supply, power and ref_startup met at the four corners with the drawn cells extracted (clean-clone CI runs on commits 9166336 and 0caa17b; figures in the README) |
| D2 the drawn comparator's routing capacitance | 5 to 25 fF on nodes the schematic estimated at 1 to 2 fF | first drawing t_d 112 ns and comp_r6 87.4 ns at tt; the sensitivity of each node read by taking its extracted capacitors out of a scratch copy of the netlist | improved, not closed: rails, spines at their terminals, wider track pitch and rows ordered by stage gave 60.2 ns and 64.4 ns at tt; comp_r6 pending (docs/failures/comp-routing-capacitance.md) |
| D3 the planted layout fault | a missing contact in the latch | tests/faults/latch_missing_contact.patch leaves out the licon of XP2's gate; [[fault]] latch_contact in signoff/ivr_latch.toml, build = "make layout", fails = "lvs" | caught by LVS (clean-clone CI runs on commits 9166336 and 0caa17b: faults 1 of 1) |
| L1 the logic's bad pins | REF shorted or OUT stuck: the R7 wait restarted for ever (a hang); DUM open: valid with K about 25 % low | the rtl bench (model/tb_rtl.sv, scripts/rtl.tcl): 17 cases around the model, each ending valid with K within 2 % or cal_err; ivr_cal's R7 wait restarts at most 3 times, and its confirming trial checks DUM's count against REF's | fixed: 0 of 17 cases fail, reset_x 0 (`signoff sim signoff/invaric.toml rtl` on this tree); the planted search fault fails 9; docs/failures/logic-hang-and-open-dum.md |

Review of the drawn core (T1 to T8) and of the plan beyond the specification (P1 to P5): the lines of
the comparator issue. "CI" below is the clean-clone run of that issue (commit 0e02e84);
"schematic" figures are the comparator helper's `signoff sim ... compcal --schematic` runs (runs
cc2_4c and mm2, docs/failures/comp-offset-and-r6.md). T6, T7, P1, P3, P4, P5 belong to the next
two issues.

| finding | failing case | bench or test | status |
|---|---|---|---|
| T1 the layout script was a general router | draw.py placed rows and routed every net: y-z, z-z2, out-z2 coupled 1.2 to 1.5 fF across inverting stages, R6 64 ns | one placement script a cell, layout/ivr_latch.py, ivr_switch.py, ivr_mirror.py, ivr_comp.py (lib.py draws one device, contact, tap, ring, via, MIM or resistor at given coordinates); nothing reads a netlist; draw.py removed; DRC, LVS and extraction in each cell's configuration | built: the four configurations pass DRC, LVS and extraction (CI); the comparator's opposite-phase couplings between successive stages at most 0.22 fF (docs/layout.md) |
| T2 R6 is not a layout problem alone | with every wiring capacitor removed the old drawn cell still gave 30.56 ns at tt | ivr_comp redesigned: six resistor-loaded stages (no slewing node before the OTA), a symmetric OTA, a replica stage and three inverters; nine attempts in docs/failures/comp-offset-and-r6.md; compcal at the four corners | met: schematic 6.56 / 6.52 / 6.12 / 7.40 ns (tt / ss / ss_hot / ff); drawn, straight load strips, 8.56 ... 12.2 ns (the redraw's compcal at four corners); CI: 8.56 / 8.96 / 8.72 / 12.20 ns (64.16 / 73.76 / 72.16 / 64.44 before). Current 4.97 uA per comparator with out low (3.14 before); power 27.96 uW at tt (the power bench on this tree; 21.56 before) |
| T3 the offset is set by sizing | sigma 11.7 mV, 12 and 10 of 30 seeds outside +-10 mV | S1's loads are matched res_xhigh_po (0.45 mV of the old 10.6), its pair lvt W=10 L=1; each later stage's share divided by the gain before it | met: schematic -6.02 ... +4.34 / -7.17 ... +4.61 mV (hi / lo, 30 seeds, none outside); drawn with straight strips -8.04 ... +5.86 / -4.67 ... +6.65 mV (the redraw's run); CI: -8.04 ... +5.86 / -4.67 ... +6.65 mV, none outside (12 and 10 of 30 outside before) |
| T4 comp_r6_mm counted the static offset as delay | Vos / S, 490 ns for 20 mV at the REF ramp | compcal measures each sample's delays from its own static trip point (a second 2 us run approaching the slow ramp's crossing at 0.6 mV/us, the two crossings extrapolated to zero slope); the old figure printed as dtd_r6_static_ns; the limit unchanged | met: at nominal the two figures within 0.25 ns (schematic); 30 seeds drawn 5.6 ... 14.96 ns (the redraw's run); CI: 5.6 ... 14.96 ns (the old figure -296.9 ... +518.6 ns) |
| T5 no guard rings | pair and loads on in-row taps; the inverters on the gain stages' rails | every script: nfets in p+ rings with their own strap to VSS, pfets in n-wells with n+ rings to VDD; the comparator's S1 in its own ring, its inverters in their own rings and rails; the mirror's n-well with six tap strips (Magic's latch-up rule) | built (DRC, LVS in CI) |
| T8 the transfer bends below 10 pF | the DUM-to-REF secant 0.6 % above the 10 ... 100 pF fit | the whole bench prints bend_k_pct (the confirming trial's K over k_cal, less one) and bend_t0_us (T(0 pF) less the fit's intercept) at every corner | printed. Before (the old comparator and draw.py's cells; whole at tt with 47 pF by make sim, at ss, ss_hot, ff with 100 pF, on the tree of commit 4fd3452): 0.641 / 0.710 / 0.669 / 0.671 % and -0.100 / -0.126 / -0.108 / -0.099 us. After (CI): 0.444 / 0.462 / 0.403 / 0.465 % and -0.075 / -0.082 / -0.074 / -0.073 us; K after calibration 1.1870 / 1.1831 / 1.1927 / 1.1893 us/pF |
| P2 offset bought with area undoes R6 | 12.6 times the area extrapolated to 162 ns drawn | no area on high-impedance nodes: the offset from S1's resistor loads and a 10 um2 pair, R6 from gain before the first slewing node; offset and R6 shown together on the schematic before drawing (T2, T3) | met (T2, T3) |

Review of the redesigned comparator (V1 to V4) and of the plan's next section (W1 to W5): the lines
of the comparator-current issue (V1, V2, W1, W4, W5). "CI" below is the clean-clone run of commit
c476d63 named in the README (1219 s, 146.4 CPU-minutes, 31 passed); V3, V4 and W2 belong to the next
issue ("K centred on the fit"), W3 to the reference's issue.

| finding | failing case | bench or test | status |
|---|---|---|---|
| V1 the comparators take two thirds of the current | tt, 1.8 V, 47 pF: each comparator 4.93 uA, the converter 15.53 uA against "about 3 uA each" and "about 10 uA" | cells/ivr_comp.spice: five resistor-loaded stages (one 110 um strip a load), S1 at 1.1 Iref and S2 ... S5, the OTA tail at 0.72 Iref, small late pairs, the OTA's copies at their diode's current, no clamps (docs/failures/comp-3ua.md, with the attempts that did not work); layout/ivr_comp.py redrawn; the power bench prints each block's current through a 0 V source in its supply | met: 2.78 uA out low, 2.42 out high, one comparator at tt from a transient (extracted; the comparator helper's run idd/after_drawn); in the core 2.83 and 2.83 uA of 11.34 (power bench, CI; 20.41 uW); comp_r6 9.88 / 12.68 / 12.04 / 10.32 ns drawn in both configurations, offsets -6.09 ... +5.18 / -6.25 ... +8.17 mV and comp_r6_mm 8.24 ... 19.00 ns over 30 seeds, comp_inrange 1, comp_latch_early 0, every other row as before (CI) |
| V2 CI's time | the clean-clone run of 11a7919: 45.9 minutes on 8 cores, 329 CPU-minutes; up to 21 ngspice on 8 cores, the calibration 763 CPU-s alone and about 1000 in CI | run slots (W4, W5), the calibrations first, the comparator's 12 kit resistors in place of 14, each bench's own levers measured on its figures (docs/cpu-time.md) | met: 1219 s (20.3 minutes) on 8 cores and 146.4 CPU-minutes (CI); the calibrations 551 to 621 CPU-s. On 2 cores (taskset -c 0,1, a clean clone of the same commit): 4829 s (80.5 minutes), 159.3 CPU-minutes, green, every figure the same (docs/cpu-time.md) |
| W1 the CPU budget did not follow from the levers | 190 CPU-minutes planned where contention and the resistors alone left 230 to 260 | a budget per bench at one run a core, each lever measured alone before it was taken (docs/cpu-time.md, "Levers of the comparator-current issue": refstart 26.8 to 6.6 CPU-minutes, the model's samples 39.2 to 22.9, compcal 37.0 to 13.0, refblk 3.9 to 0.7; the calibration's 50 ns step measured and not taken) | met: about 138 CPU-minutes of benches counted before the run (the cost helper's table), 146.4 for the whole CI run |
| W4 a run limit that sees only the benches' own runs | make test's first minutes: four calibrations under the limit, signoff's pools for the four cell configurations and invaric.toml's decks beside them | one pool of run slots for every command bench and fault copy (INVARIC_SLOTS, one a core, set by make test); signoff's pools by `-j`: invaric.toml at one job a core, the cell configurations one after another at one job each; no stand-in for any tool that signoff runs | met: 8 to 9 ngspice at once in CI (seen at its third and tenth minutes) where 40 ran before; tests/slots.test (one run a slot, a count of three) |
| W5 slots that leak or deadlock, and a watchdog without its yardstick | a slot kept as a file leaks on a kill of the process group; a tclsh holding a slot while its ngspice waits deadlocks on 2 cores; the stall watchdog compared a calibration with the code-29 runs beside it | scripts/slot.sh: a slot is an flock held on a descriptor of the ngspice process itself (the shell that waits becomes ngspice by exec); no parent holds one; a bench that exits kills its runs; the calibration asks with priority; whole.tcl's watchdog: 120 s in its slot with under 10 s of CPU, counted from NAME.slot | met: tests/slots.test (a run killed with kill -9 in its slot frees it at once; a priority run goes before a waiting normal one); the calibrations took their slots 31 to 34 s into the signoff runs (CI); no stall seen, so the watchdog's restart was not exercised on a real stall |
