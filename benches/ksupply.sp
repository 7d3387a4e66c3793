invaric ksupply: K at code 29 from 10 and 100 pF at 1.62, 1.80 and 1.98 V, at the corner's process and temperature
* k_change_pct = (max - min) / K(1.80 V) over the three supplies. Also printed: K at each supply, and
* the force gate's drop (design review R1): half the peak-to-peak of v(tn) - v(sens) over a period,
* which a comparator sensing tn instead of the pin would take out of the window; with force and sense
* it leaves no term in K.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ivr_ref.spice
.include cells/ivr_ladder.spice
.include cells/ivr_mirror.spice
.include cells/ivr_comp.spice
.include cells/ivr_latch.spice
.include cells/ivr_switch.spice
.include $ROOT/cells/ivr_core.spice
.include $ROOT/benches/inc/fixed.inc
.param vdd=1.8
.param code=29
.param csens=10p
.param tramp=5u
.tran 20n 200u
.control
set num_threads=1
save out vdd sens xcore.tn xcore.vh xcore.vl
let kv = vector(3)
let idx = 0
foreach vs 1.62 1.80 1.98
  alterparam vdd = $vs
  let half = $vs / 2
  alterparam csens = 10p
  reset
  tran 20n 200u
  meas tran a3 when v(out)=$&half rise=3
  meas tran a5 when v(out)=$&half rise=5
  let t10 = (a5 - a3) / 2
  meas tran dmax max v(xcore.tn,sens) from=$&a3 to=$&a5
  meas tran dmin min v(xcore.tn,sens) from=$&a3 to=$&a5
  meas tran vwh avg v(xcore.vh) from=$&a3 to=$&a5
  meas tran vwl avg v(xcore.vl) from=$&a3 to=$&a5
  alterparam csens = 100p
  reset
  tran 20n 900u
  meas tran b3 when v(out)=$&half rise=3
  meas tran b5 when v(out)=$&half rise=5
  let t100 = (b5 - b3) / 2
  let k = (t100 - t10) / 90e-12 * 1e-6
  let kv[idx] = k
  let drop = (dmax - dmin) / 2 * 1000
  let wpct = 2 * drop / 1000 / (vwh - vwl) * 100
  let vtag = $vs * 100
  echo "k_us_per_pf_$&vtag = $&k"
  echo "force_drop_mv_$&vtag = $&drop"
  echo "force_window_pct_$&vtag = $&wpct"
  let idx = idx + 1
end
let kmax = maximum(kv)
let kmin = minimum(kv)
let chg = (kmax - kmin) / kv[1] * 100
echo "k_change_pct = $&chg"
.endc
.end
