invaric power: supply power at 47 pF, code 29, calibration clock stopped, from a transient
* Average current from VDD's source over two whole periods (rising OUT edge 3 to 5), times VDD. The
* logic's clock is stopped, so the logic draws only leakage, which this deck leaves out (the logic is
* not in it); the trim and select lines are held by stand-ins for its output drivers.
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
.param csens=47p
.param tramp=5u
.tran 20n 500u
.control
set num_threads=1
save out vdd @vsup[i]
run
let half = vdd[length(vdd) - 1] / 2
meas tran e3 when v(out)=$&half rise=3
meas tran e5 when v(out)=$&half rise=5
meas tran iavg avg @vsup[i] from=$&e3 to=$&e5
meas tran vavg avg v(vdd) from=$&e3 to=$&e5
let p = -iavg * vavg * 1e6
let idd = -iavg * 1e6
let tp = (e5 - e3) / 2 * 1e6
echo "idd_ua = $&idd"
echo "t_period_us = $&tp"
echo "p_uw = $&p"
.endc
.end
