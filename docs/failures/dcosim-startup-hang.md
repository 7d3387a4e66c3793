# A co-simulated calibration run hung at its start

Seen: in a clean-clone run of `.ci/run` (2026-12-25, 07:27), the kcal bench's calibration run at
ss_hot stopped with 1 s of CPU time and sat in a futex wait for 31 minutes, while the other seven
co-simulations of that run went on. It would have held CI until the bench's time-out. In 13 runs
of the whole or kcal calibration before it (signoff sim and a full signoff run), none hung.

Cause: not found. The hang is inside ngspice's d_cosim with Icarus (the ivlng shim runs the VVP
simulation on its own coroutine stack, handing control back and forth); the deck and the logic were the
same as in the runs that worked. A Verilator build of the same logic (vlnggen) was tried as a way
round it and gave no output changes in a 150 us test deck; that was not pursued further in the time.

Fix, partial: the kcal command runs its calibration under a watchdog (scripts/kcal.tcl): still under 10
s of CPU after 120 s counts as this hang, and the run is killed and started again, at most 3 attempts,
each printed. The whole bench is a plain deck that signoff runs itself, so it has no such guard yet: a
hang there still costs a run. Still open.
