# The calibration logic (rtl/ivr_cal.sv)

How ivr_cal calibrates the converter at start-up. The source's lines carry short notes; this page is
the whole sequence. Ports and parameters are listed in the module's header.

## Sequence

After reset it holds the Io trim at its top code (fastest charge of a discharged pin) with SENS
selected, waits WAIT_CYC cycles (800 at 8 MHz, 100 us: the reference's 50 us twice, the ladder taps'
60 us), then trims Io by 6-bit successive approximation. Each trial at a code selects REF and counts
two periods, then selects DUM and counts two: D = REF - DUM in half-counts of the clock (both clock
edges count), which is K * 10 pF. A bit stays set while D > TARGET - H. A confirming trial at the
chosen code follows; then SENS is selected again, one OUT rising edge is awaited, the clock is gated
and valid rises.

## Which edges are counted

Budget review B2 (power-up at 100 pF): every switch comes just after a counted edge. REF is counted
between OUT falling edges (VL crossings) and left just after one, so its pin is parked near VL while
charging; DUM is counted between rising edges (VH crossings) and left just after one, parked near VH
while discharging. A switch to REF comes just after a DUM rising edge: the timing node is discharging,
REF's pin takes it to about VL + 50 mV, and the first falling edge follows in about 1.5 us; that VL
crossing is reached at REF's own slope, so the two periods counted from it are whole ones. A switch to
DUM (just after a REF falling edge, charging) is the mirror image. Each channel so waits about 1.5 us
for its first counted edge, where a whole period was discarded before (docs/failures/power-up-at-100pf.md);
the count of periods is the specification's (two and two). An edge that a switch itself makes (the node
jumping through a threshold) comes within the holdoff (HOLDOFF_CYC) and is not counted. Code changes
come with the switch to REF: the sink's bias (ncp, about 0.7 us) has settled long before the first
counted discharge, half a REF period after the first counted edge.

## Flags

cal_err rises when the confirming trial is off TARGET by more than 2 % (ERR_TOL) or its DUM count is
under a quarter of its REF count (DUM open), or when an OUT edge does not come within TIMEOUT_CYC
cycles during a trial or after SENS is selected again (open or shorted REF, DUM or SENS, no
oscillation). A missing edge in the very first wait for an edge restarts the wait (the supply or the
reference may not have been ready, design review R7), RETRIES times at most; then it is cal_err too
(REF shorted, OUT stuck). Either way the clock stops: no hang. The rtl bench (model/tb_rtl.sv) holds
each of these cases.
