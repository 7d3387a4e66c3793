* calib.inc: the whole circuit as it calibrates itself: supply ramp, rst_n from a delayed supply-good,
* 8 MHz clock, sensor and reference pins, ivr_core, and ivr_cal in Icarus by d_cosim.
* Included by the whole bench's calibration deck (scripts/whole.tcl), which also writes the clock's
* stimulus clk.txt into the run folder. Parameters it needs: vdd, csens (sensor), tramp (VDD ramp),
* trst (rst_n after VDD is good). Every pin starts at 0 V.
* time-step control: chgtol = 1e-16 from signoff/invaric.toml [spice] options (review Q1)
* ---- supply: a ramp to {vdd} through the source's 0.5 Ohm, decoupled on the board
VSUP vsup 0 pwl(0 0 {tramp} {vdd})
RSUP vsup vdd 0.5
CDEC vdd 0 100n
* ---- rst_n from the system's power-on reset: high {trst} after VDD reaches 1.62 V (R7), through the
* ---- reset driver's 1 kOhm, 5 ns edge
.param tgood={tramp*1.62/vdd}
VRST rsts 0 pwl(0 0 {tgood+trst} 0 {tgood+trst+5n} {vdd})
RRST rsts rst_n 1k
CRST rst_n 0 20f
* ---- 8 MHz clock: a digital source straight into the logic, which is digital (co-simulated). No analog
* ---- node sees the clock, so its 16 edges a microsecond cost the analog solver no breakpoints (budget
* ---- review B1: as an analog PULSE through 50 Ohm they made the calibration about six times slower)
ACLK [dclk] ivr_clk
.model ivr_clk d_source(input_file="clk.txt")
* ---- the sensor and the reference: bench capacitors with 3.3 pF of pin stray on each pin; DUM has
* ---- REF's pad and route (second review, case 1), so its stray is REF's
CSENS sens 0 {csens}
CSSTR sens 0 3.3p
CREF ref 0 10p
CRSTR ref 0 3.3p
CDSTR dum 0 3.3p
* ---- the core; OUT is loaded with its route and the logic's synchroniser input
XCORE vdd 0 sens ref dum out seg0 seg1 seg2 seg3 seg4 seg5 seg6 bin0 bin1 bin2 sel_sens sel_ref sel_dum
+ ivr_core
COUT out 0 20f
* ---- csens, in pF, as a node voltage for the post script (a record of the parameter, not a circuit)
VCPAR cpar 0 {csens*1e12}
* ---- the calibration logic in Icarus (model ivr_cal: d_cosim, defined by the including deck with the
* ---- absolute path of build/rtl/ivr_cal_cosim.vvp); a single threshold at VDD/2 (two would pass X edges)
.model ivr_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model ivr_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
AIN [rst_n out] [drst dout] ivr_adc
ACAL [dclk drst dout] [ds6 ds5 ds4 ds3 ds2 ds1 ds0 db2 db1 db0 dt5 dt4 dt3 dt2 dt1 dt0 dsens dref ddum
+ dvalid derr] ivr_cal
AOUT [ds6 ds5 ds4 ds3 ds2 ds1 ds0 db2 db1 db0 dt5 dt4 dt3 dt2 dt1 dt0 dsens dref ddum dvalid derr]
+ [as6 as5 as4 as3 as2 as1 as0 ab2 ab1 ab0 t5 t4 t3 t2 t1 t0 asens aref adum valid cal_err] ivr_dac
* ---- the logic's output drivers: 1 kOhm into each line's gate load
RS0 as0 seg0 1k
RS1 as1 seg1 1k
RS2 as2 seg2 1k
RS3 as3 seg3 1k
RS4 as4 seg4 1k
RS5 as5 seg5 1k
RS6 as6 seg6 1k
RB0 ab0 bin0 1k
RB1 ab1 bin1 1k
RB2 ab2 bin2 1k
RSS asens sel_sens 1k
RSR aref sel_ref 1k
RSD adum sel_dum 1k
