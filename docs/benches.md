# The command benches

What the Tcl command benches of signoff/invaric.toml run and print. Each runs in $SIGNOFF_DIR with
$SIGNOFF_HEADER (models, corner, options) and $SIGNOFF_NETLIST (the leaf cells), its ngspice runs side
by side on one thread each (scripts/runs.tcl), and exits non-zero when a simulation or a measurement
fails. The plain decks of benches/ say what they measure in their own opening lines.

**Run slots** (design review W4, W5). Every ngspice run of a command bench starts at once and waits in
scripts/slot.sh until it holds one of the machine's run slots, then becomes ngspice by exec: the slot is
an exclusive lock (flock) on a file of the slot folder, held on a descriptor of the ngspice process
itself, so the kernel frees it however the run ends, and no parent (no bench's tclsh) holds one while
it waits. make test sets the folder and the count for its whole run (INVARIC_SLOTS = build/slots,
INVARIC_SLOTS_N = the cores), so that every command bench of invaric.toml and of its fault copies shares
one pool; signoff's own runs (the plain decks, DRC, LVS, extraction) are bounded by its `-j` (make test
runs invaric.toml at one job a core and the drawn cells' configurations one after another at one job
each, beside it). By hand the folder is the tree's build/slots and the count the cores of the process
(2 under `taskset -c 0,1`). The whole bench's calibration asks with priority: while it waits, no run of
normal priority takes a slot. A bench that exits kills its runs, waiting or running. Each run writes
NAME.slot (slot and time) when it takes its slot.

## whole (scripts/whole.tcl)

The whole circuit calibrates itself once with its logic acting (ivr_core with ivr_cal in Icarus by
d_cosim, from power-up, the sensor from 0 V), runs on until one whole SENS period after valid, and then
the transfer is measured at the code it picked.

1. cal: calibration from power-up (benches/inc/calib.inc), stopped one OUT rising edge after the edge
   that raised valid.
   It asks for its run slot with priority, ahead of every other waiting run: it is the chain's first
   link. Its stall watchdog (a d_cosim start-up hang, docs/failures/dcosim-startup-hang.md) judges
   the run by its own progress from the moment it holds its slot: 120 s in the slot with under 10 s
   of CPU ends the attempt and starts it again, at most three attempts.
2. pre010, pre100: code 29 (m = 1) with 10 and 100 pF, started beside the calibration.
3. cNNN: the picked code with 0, 10, 22, 47, 68 and 100 pF, started together once valid has risen (the
   calibration run writes its code at that moment and goes on to its SENS period).

Each fixed-code run starts from the operating point (benches/inc/fixed.inc), measures one period
between the first two rising OUT edges after 8 us, and stops at the second.

Prints (name = value):
- valid, cal_err, code, t_valid_us (from VDD reaching 90 %), k_us_per_pf (the confirming trial's
  periods, (T_REF - T_DUM) / 10 pF), t_ref_us, t_dum_us, t_sens_us (the first SENS period after valid,
  design review R11), k_sens_us_per_pf;
- k_cal_us_per_pf, lin_pct_fs, t0_us: the best-fit slope over 10 ... 100 pF at the picked code, its
  worst residual against T(100 pF), the period with the pin stray only; t_NNNpf_us, the periods;
- bend_k_pct and bend_t0_us (design review T8, the small-C bend): the confirming trial's K over
  k_cal_us_per_pf, less one, in %, and T(0 pF) less the fit's intercept;
- k_pretrim_us_per_pf: (T(100 pF) - T(10 pF)) / 90 pF at code 29;
- unpulsed_edges: OUT edges with no s or r pulse past VDD/2 before them, over every run (review Q1);
- cpu_s_NAME: each run's CPU seconds (for docs/cpu-time.md).

Progress: lines beginning "whole:" say what starts and ends: each calibration trial's D against its
target, as the co-simulation wrapper (rtl/ivr_cal_cosim.sv) writes them into cal_progress.txt, valid
and its code, and each run's end with its CPU time. `make sim` prints them while the bench runs.

Parameters (SIGNOFF_<NAME>, as `signoff sim ... --at csens=47p` sets them): csens (default 100p), tramp
(VDD ramp, 10u), trst (rst_n after VDD reaches 1.62 V, 10u), tstop (bound on the calibration run,
tramp + 1.5 ms).
