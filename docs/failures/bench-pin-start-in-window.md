# A fixed-code run's sensor pin started inside the window: the latch's state left to chance

Seen (the comparator issue, while measuring CI-time levers on the ksupply bench, ngspice through
`signoff sim signoff/invaric.toml ksupply` at the four corners, the drawn latch and switch of that
day): to shorten the 100 pF runs, the sensor pin's start (fixed.inc's `.ic`) was raised from 0.7 V to
just under VH (1.07 V at 85 C). At ss_hot one run of six (1.80 V, 100 pF) then had an OUT edge with no
set pulse at 0.3 ns: with the pin inside the window neither comparator holds the latch, and `.ic
v(out)=0` fixes OUT but not the latch's own state, which the operating point may leave either way.
The ksupply_unpulsed row caught it.

Second try: `.ic` on the latch's state nodes too (qi = 0, qbi = VDD). At ss (VH 0.85 V) every 10 pF run
(whose first set comes before 8 us) then had an OUT fall with no reset pulse 5 ns after the run
resumed at 8 us: the record shows qi and qbi pulled back to their `.ic` values within 1 ns of the
resume, with s and r both low. The row caught it again.

Fix: neither kept; the pin starts at 0.7 V as before (the runs' periods with the raised start were
within 0.0015 % of the 0.7 V start's, at 15 to 25 % less CPU for the 100 pF runs: not worth a latch
state that the bench does not set). Note that 0.7 V is inside the window at ss too (VL 0.61 V at
-20 C); no run has shown an uncaused edge there, and the unpulsed rows of the whole, ksupply and power
benches would show one.
