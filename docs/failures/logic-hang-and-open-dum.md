# The logic hung on a dead REF or a stuck OUT, and calibrated with DUM open

**Found by** the rtl bench (model/tb_rtl.sv around the model, scripts/rtl.tcl), its first run on
2026-12-26 with the typical corner's model parameters: 5 of its 17 cases failed.

- **ref_short, out_low, out_high: a hang.** With REF shorted to ground, or OUT stuck low or high from the
  start, no OUT edge ever comes. The first wait for an edge (design review R7: the supply or the
  reference may not have been ready) went back to the 100 us wait after each 256 us time-out, and did so
  for ever: neither valid nor cal_err after 3 ms.
- **dum_open: valid with the wrong K.** With nothing on DUM (its pad and route open, so its 3.3 pF stray
  gone), REF minus DUM is K times 13.3 pF, not 10 pF; the search settled at code 62 (m 1.33 times what
  it should be, inside the trim range) and the confirming trial, measured the same wrong way, passed:
  valid, with K about 25 % low.
- **clock_stop: cal_err where the case asked for valid.** The clock stopped for 200 us inside a trial;
  the trial it cut counted wrong, the search went astray and the confirming trial raised cal_err. That is
  a clear flag, which the logic cannot do better without a clock; the case was too strict, and now takes
  either valid with K right or cal_err.

**Fix** (rtl/ivr_cal.sv): the first wait for an edge restarts at most RETRIES = 3 times, then raises
cal_err; the confirming trial also raises cal_err when DUM's count is under a quarter of REF's (about
1 : 2.75 normally, 1 : 6.5 with DUM open, 1 : 1 with REF open). After it, the rtl bench gave 0 failures
of 17 cases (`signoff sim signoff/invaric.toml rtl` on this tree), and the planted search fault
(tests/faults/search_wrong_sign.patch) made 9 of them fail. Neither change touches a path that a good
calibration takes; the whole bench's transistor runs of the same tree show it (the CI run named in the
README).
