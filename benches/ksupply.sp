invaric ksupply: K at code 29 from 10 and 100 pF at 1.62, 1.80 and 1.98 V, at the corner's process and temperature
* k_change_pct = (max - min) / K(1.80 V) over the three supplies. Also printed: K at each supply, and
* the force gate's drop (design review R1): the mean of |v(tn) - v(sens)| over a period (Ron * Io,
* with the sign of the current), which a comparator sensing tn instead of the pin would see added at
* each end of the window (force_window_pct: twice the drop against the window); with force and sense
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
* scalars are kept in shell variables: each tran makes a new plot, which hides the last one's vectors
foreach tag 162 180 198
  let vsv = $tag / 100
  alterparam vdd = $&vsv
  let half = vsv / 2
  alterparam csens = 10p
  reset
  tran 20n 200u
  meas tran a3 when v(out)=$&half rise=3
  meas tran a5 when v(out)=$&half rise=5
  let dtn = abs(v(xcore.tn) - v(sens))
  meas tran dabs avg dtn from=$&a3 to=$&a5
  meas tran vwh avg v(xcore.vh) from=$&a3 to=$&a5
  meas tran vwl avg v(xcore.vl) from=$&a3 to=$&a5
  let t10 = (a5 - a3) / 2
  let drop = dabs * 1000
  let wpct = 2 * drop / 1000 / (vwh - vwl) * 100
  set t10v = "$&t10"
  set dropv = "$&drop"
  set wpctv = "$&wpct"
  alterparam csens = 100p
  reset
  tran 20n 900u
  meas tran b3 when v(out)=$&half rise=3
  meas tran b5 when v(out)=$&half rise=5
  let t100 = (b5 - b3) / 2
  let k = (t100 - $t10v) / 90e-12 * 1e-6
  set kv$tag = "$&k"
  echo "k_us_per_pf_$tag = $&k"
  echo "force_drop_mv_$tag = $dropv"
  echo "force_window_pct_$tag = $wpctv"
end
let klo = $kv162
let kmid = $kv180
let khi = $kv198
let kmax = klo
let kmin = klo
if kmid > kmax
  let kmax = kmid
end
if khi > kmax
  let kmax = khi
end
if kmid < kmin
  let kmin = kmid
end
if khi < kmin
  let kmin = khi
end
let chg = (kmax - kmin) / kmid * 100
echo "k_change_pct = $&chg"
.endc
.end
