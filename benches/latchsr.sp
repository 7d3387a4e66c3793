invaric latchsr: the SR latch alone, set and reset by pulses, loaded by its real next stage (ivr_switch)
* s and r come from the comparators' output inverters: 0.5 ns edges, 20 ns pulses. After a start reset
* (r), six set / reset cycles 200 ns apart, then s and r high together (r dominant: q must stay low).
* Every q edge must lie in a pulse window (from the pulse's rise to 25 ns after its fall), and q must
* hold its level between windows (review Q1: no edge without its set or reset pulse).
* Figures: sr_errors = q changes outside the windows + windows that did not leave the intended state
* (+ q not low while both are high);
* t_sq_ns, t_rq_ns = s rise (r rise) past VDD/2 to q past VDD/2, at 300 ns (400 ns); qb_ok = 1 where qb is
* the inverse of q after each window.
* Load: q and qb drive ivr_switch's steering gates (q also goes to the logic, whose input has no analog
* load); the switch's timing node sits on a 10 pF pin (REF selected), its sink side on 1 uA.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/ivr_latch.spice
.include cells/ivr_switch.spice

VDD vdd 0 {vdd}
.param e=0.5n w=20n
* r pulses at 200, 400 ... 1400 ns and s pulses at 300 ... 1300 ns; r also at 0 (start), both at 1500 ns
VS s 0 PWL(0 0
+ 300n 0 {300n+e} {vdd} {320n} {vdd} {320n+e} 0
+ 500n 0 {500n+e} {vdd} {520n} {vdd} {520n+e} 0
+ 700n 0 {700n+e} {vdd} {720n} {vdd} {720n+e} 0
+ 900n 0 {900n+e} {vdd} {920n} {vdd} {920n+e} 0
+ 1100n 0 {1100n+e} {vdd} {1120n} {vdd} {1120n+e} 0
+ 1300n 0 {1300n+e} {vdd} {1320n} {vdd} {1320n+e} 0
+ 1500n 0 {1500n+e} {vdd} {1520n} {vdd} {1520n+e} 0)
VR r 0 PWL(0 {vdd} 20n {vdd} {20n+e} 0
+ 400n 0 {400n+e} {vdd} {420n} {vdd} {420n+e} 0
+ 600n 0 {600n+e} {vdd} {620n} {vdd} {620n+e} 0
+ 800n 0 {800n+e} {vdd} {820n} {vdd} {820n+e} 0
+ 1000n 0 {1000n+e} {vdd} {1020n} {vdd} {1020n+e} 0
+ 1200n 0 {1200n+e} {vdd} {1220n} {vdd} {1220n+e} 0
+ 1400n 0 {1400n+e} {vdd} {1420n} {vdd} {1420n+e} 0
+ 1500n 0 {1500n+e} {vdd} {1520n} {vdd} {1520n+e} 0)

XL vdd 0 s r q qb ivr_latch
* the real next stage: the switch, REF selected, its timing node on a 10 pF pin
XSW vdd 0 q qb isink tn ts 0 vdd 0 sens ref dum ivr_switch
IIO vdd tn 0.5u
ISK isink 0 1u
CREF ref 0 10p
CSENS sens 0 10p
.ic v(tn)=0.9 v(ref)=0.9 v(ts)=0.9 v(sens)=0.9 v(dum)=0.9

.save v(vdd) v(s) v(r) v(q) v(qb)
.control
set num_threads=1
tran 0.1n 1.7u 0 0.1n
let half = v(vdd)[0]/2
let hi = 0.9*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let err = 0
let qbok = 1
* windows: a pulse at t = 0 (reset), 200 ns ... 1500 ns; q must hold from t + 45 ns to t + 95 ns
let k = 0
* window k: k = 0 at 0 (reset), else at 100 ns + 100 ns k (k = 1 ... 14); q ends high after the s
* pulses (k even, 2 ... 12), low after the r pulses; k = 14: low while s and r are both high (from 8 ns
* after their rise to 1 ns before their fall). Their release together is a race, whose outcome no check reads.
while k lt 15
  let t0 = 100e-9 + 100e-9*k + 45e-9
  let t1 = t0 + 50e-9
  let wantk = 0
  if k eq 0
    let t0 = 45e-9
    let t1 = 195e-9
  end
  if k eq 14
    let t0 = 1508e-9
    let t1 = 1519e-9
  end
  if k % 2 eq 0
    if k ge 2
      if k le 12
        let wantk = 1
      end
    end
  end
  meas tran qmx max v(q) from=$&t0 to=$&t1
  meas tran qmn min v(q) from=$&t0 to=$&t1
  meas tran qbm find v(qb) at=$&t0
  if qmx - qmn gt lo
    let err = err + 1
  end
  if wantk eq 1
    if qmn lt hi
      let err = err + 1
    end
    if qbm gt lo
      let qbok = 0
    end
  else
    if qmx gt lo
      let err = err + 1
    end
    if qbm lt hi
      let qbok = 0
    end
  end
  let k = k + 1
end
meas tran tsq trig v(s) val=$&half rise=1 td=290n targ v(q) val=$&half rise=1 td=290n
meas tran trq trig v(r) val=$&half rise=1 td=390n targ v(q) val=$&half fall=1 td=390n
let t_sq_ns = tsq*1e9
let t_rq_ns = trq*1e9
echo "sr_errors = $&err"
echo "qb_ok = $&qbok"
echo "t_sq_ns = $&t_sq_ns"
echo "t_rq_ns = $&t_rq_ns"
.endc
.end
