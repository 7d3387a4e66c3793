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

Cause, probable: the kcal decks named the compiled logic by its absolute path in sim_args, while
signoff rewrites a plain deck's d_cosim sim_args to a link in the run folder (./cosimNNNN) -- and the
whole decks, started that way, never stalled in 16 runs. Why a long absolute path or a file shared by
concurrent runs stalls the shim was not found.

Fix (scripts/kcal.tcl): the calibration deck reaches the logic through its own link, ./cosim_cal, in
the run folder, as signoff does. In the next clean-clone run (08:42) all four kcal calibrations and all
four whole decks were past 3 minutes of CPU with none stalled; that run was stopped unfinished at the
session's end. The watchdog stays as a second guard: ngspice started by Tcl itself (a foreground run's
standard input), killed and restarted after 120 s with under 10 s of CPU, at most 3 attempts; tested
on a stand-in deck that sleeps and on a short d_cosim deck, not on a real stall.

Confirmed by the next complete CI run on a clean clone (commit 44494ef, 4134 s, on the CI machine):
the kcal bench printed its figures at all four corners and no run timed out. Whether the watchdog had
to restart a calibration there is not known: CI printed only the figures.

Since the corners issue the calibration runs in the whole bench (scripts/whole.tcl), with the code-29
runs started beside it. The watchdog there judges a stall against them: after 120 s, under 10 s of
CPU while one of them has had five times as much, so that a healthy run on a loaded machine (CI ran 36
ngspice runs on 8 cores, about a quarter of a core each) is not taken for a stall. Not tested on a
real stall.

## "time reversal in Icarus Shim VPI" (seen 2026-12-27, not a failure so far)

Every calibration deck prints a few lines `Error: time reversal (A->B) in Icarus Shim VPI!` on its
standard error: 2 in the whole bench's calibration at tt with the 30 ns largest step (at 384.895 and
639.645 us, each on a clock edge of the d_source, B 8 to 12 ns before A): ngspice rejected a time step
after the co-simulated logic had already run up to the clock edge, and the shim cannot take the logic
back. The logic then sees the analog OUT edge of that step no earlier than the clock edge, which can
move a count by one half-count at most. In the runs made (the calibration at tt with 30, 50 and 100 ns
largest steps, by hand on CI's deck, and at ss, ss_hot and ff with 50 ns) every trial's D, the code and
valid's time came out the same; the count of such lines grows with the step (2 at 30 ns, 9 and 11 in
two runs at 50 ns, 17 at 100 ns), which is one reason the calibration keeps 30 ns (docs/cpu-time.md,
levers). The bench does not fail on them: whole.tcl ends a calibration only on an ngspice ERROR line.
