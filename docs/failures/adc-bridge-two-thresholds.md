# The logic counted its wait 4.5 % short in ngspice

Seen: in a d_cosim run of ivr_cal (Icarus) the 800-cycle wait ended at 97.6 us after rst_n instead of
the 102.2 us that the same logic takes in Icarus alone.

Cause: the adc_bridge in front of the logic had in_low = 0.6 V and in_high = 1.2 V. Between the two
the bridge gives an unknown level, and a 0 -> X -> 1 edge is two rising edges for Verilog: some clock
edges were counted twice.

Fix: every adc_bridge in the benches has one threshold, in_low = in_high = VDD/2
(benches/inc/calib.inc). The wait then ends at 102.13 us, as in Icarus.
