* fixed.inc: ivr_core converting at a fixed trim code, with no logic: the trim and select lines are held
* by stand-ins for the logic's output drivers (1 kOhm, following VDD), SENS selected.
* Included by the whole bench's fixed-code decks and the ksupply, power and ktemp benches. Parameters it
* needs: vdd, code (0..63), csens (sensor). The sensor pin carries 3.3 pF of pin stray; REF and DUM carry theirs.
* The run starts from the operating point at VDD (no supply ramp: power-up and the reference's start-up
* are the whole bench's calibration run and the refstart bench), with the sensor pin at 0.7 V, below the
* window, and OUT low. Measured on the drawn core at all four corners (docs/cpu-time.md): every period
* after the first 8 us is within 0.002 % of the settled period, which the 80 us wait after a supply ramp
* did not always reach (0.012 % short at ss_hot, 0 pF).
* time-step control: chgtol = 1e-16 from signoff/invaric.toml [spice] options (review Q1)
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)}
.param hi3={floor(code/8)}
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
CDEC vdd 0 100n
CSENS sens 0 {csens}
CSSTR sens 0 3.3p
CREF ref 0 10p
CRSTR ref 0 3.3p
CDSTR dum 0 3.3p
XCORE vdd 0 sens ref dum out seg0 seg1 seg2 seg3 seg4 seg5 seg6 bin0 bin1 bin2 sel_sens sel_ref sel_dum
+ ivr_core
COUT out 0 20f
* ---- the logic's output levels, following VDD, through the drivers' 1 kOhm
ES0 as0 0 vdd 0 {hi3 > 0 ? 1 : 0}
ES1 as1 0 vdd 0 {hi3 > 1 ? 1 : 0}
ES2 as2 0 vdd 0 {hi3 > 2 ? 1 : 0}
ES3 as3 0 vdd 0 {hi3 > 3 ? 1 : 0}
ES4 as4 0 vdd 0 {hi3 > 4 ? 1 : 0}
ES5 as5 0 vdd 0 {hi3 > 5 ? 1 : 0}
ES6 as6 0 vdd 0 {hi3 > 6 ? 1 : 0}
EB0 ab0 0 vdd 0 {b0}
EB1 ab1 0 vdd 0 {b1}
EB2 ab2 0 vdd 0 {b2}
ESS asens 0 vdd 0 1
ESR aref 0 vdd 0 0
ESD adum 0 vdd 0 0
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
* the operating point with the sensor pin below the window (it charges to VH first) and the latch reset
.ic v(sens)=0.7 v(out)=0
