# A co-simulated calibration run hung at its start

Seen: in a clean-clone run of `.ci/run` (2026-12-25, 07:27), the kcal bench's calibration run at
ss_hot stopped with 1 s of CPU time and sat in a futex wait for 31 minutes, while the other seven
co-simulations of that run went on. It would have held CI until the bench's time-out. In 13 runs
of the whole or kcal calibration before it (signoff sim and a full signoff run), none hung.

Cause: not found. The hang is inside ngspice's d_cosim with Icarus (the ivlng shim runs the VVP
simulation on its own coroutine stack, handing control back and forth); the deck and the logic were the
same as in the runs that worked. A Verilator build of the same logic (vlnggen) was tried as a way
round it and gave no output changes in a 150 us test deck; that was not pursued further in the time.

Tried: a watchdog in the kcal command that started the calibration run in the background (sh -c
"... &") and killed and restarted a run still under 10 s of CPU after 120 s. In the next clean-clone
CI run, 9 of 10 such background starts stalled at ss, ss_hot and ff (1.3 to 2.2 s of CPU at 120 s),
while the four whole decks that signoff started beside them ran normally. A background start gives
ngspice /dev/null as its standard input, which may matter here; that was not tested apart. The
watchdog was taken out: kcal starts its calibration in the foreground again, as in the 12 of 13
runs that worked.

A third clean-clone run (08:25), with the foreground start, had two of its four kcal calibrations
stalled after 12 minutes (2 s of CPU each). That run shared the machine with leftovers of the two runs
before it (their kcal runs, started from a relative deck path, outlived the kill), so 14 simulations
ran on 8 cores: the stall looks more frequent under load.

Fix, partial (scripts/kcal.tcl): the watchdog is back, with ngspice started by Tcl itself (so its
standard input is a foreground run's), killed and restarted after 120 s with under 10 s of CPU, at most
3 attempts. Tested on a stand-in deck that sleeps and on a short d_cosim deck, not yet on a real stall.

Still open: the whole deck, which signoff starts itself, has no guard; the cause in the shim is not
found (next: a run under gdb when it stalls, or a Verilator build of the logic once its port order is
understood).
