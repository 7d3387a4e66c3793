* refstart -- ivr_ref + ivr_ladder start-up: VDD ramps of 10 us and 1 ms from 0 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/ivr_ref.spice
.include cells/ivr_ladder.spice

* two identical copies in one transient: copy f ramps in 10 us, copy s in 1 ms (through 1 ohm)
Vsupf vsupf 0 PWL(0 0 10u {vdd})
Rsupf vsupf vddf 1
Vsups vsups 0 PWL(0 0 1m {vdd})
Rsups vsups vdds 1

Xreff vddf 0 vbpf vbpcf vbnf ivr_ref
Xladf vddf 0 vbpf vbpcf vhf vlf ivr_ladder
Xrefs vdds 0 vbps vbpcs vbns ivr_ref
Xlads vdds 0 vbps vbpcs vhs vls ivr_ladder

* loads as in refblk: mirror arrays of the other blocks (PMOS gates on VDD), comparator tails
Cvbpf vbpf vddf 50p
Cvbpcf vbpcf vddf 5p
Cvbnf vbnf 0 1p
Cvhf vhf 0 20f
Cvlf vlf 0 20f
Cvbps vbps vdds 50p
Cvbpcs vbpcs vdds 5p
Cvbns vbns 0 1p
Cvhs vhs 0 20f
Cvls vls 0 20f

.save v(vddf) v(vdds) v(vhf) v(vlf) v(vhs) v(vls)
.save @m.xreff.xm1.msky130_fd_pr__nfet_01v8[id] @m.xrefs.xm1.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 20n 1.4m
let irf = @m.xreff.xm1.msky130_fd_pr__nfet_01v8[id]
let irs = @m.xrefs.xm1.msky130_fd_pr__nfet_01v8[id]
* final values: mean over the last 50 us
meas tran irf_fin avg irf from=1.35m to=1.4m
meas tran vlf_fin avg v(vlf) from=1.35m to=1.4m
meas tran vhf_fin avg v(vhf) from=1.35m to=1.4m
meas tran irs_fin avg irs from=1.35m to=1.4m
meas tran vls_fin avg v(vls) from=1.35m to=1.4m
meas tran vhs_fin avg v(vhs) from=1.35m to=1.4m
meas tran vddf_fin avg v(vddf) from=1.35m to=1.4m
meas tran vdds_fin avg v(vdds) from=1.35m to=1.4m
* time of 90 % VDD: found from the waveforms (last time below 90 %)
let below_f = v(vddf) lt (0.9*vddf_fin)
let below_s = v(vdds) lt (0.9*vdds_fin)
let t90f = vecmax(time*below_f)
let t90s = vecmax(time*below_s)
* last time any of Iref, vl, vh sits outside +-1 % of its final value
let outf = (abs(irf/irf_fin - 1) gt 0.01) + (abs(v(vlf)/vlf_fin - 1) gt 0.01) + (abs(v(vhf)/vhf_fin - 1) gt 0.01)
let outs = (abs(irs/irs_fin - 1) gt 0.01) + (abs(v(vls)/vls_fin - 1) gt 0.01) + (abs(v(vhs)/vhs_fin - 1) gt 0.01)
let tlastf = vecmax(time*(outf gt 0))
let tlasts = vecmax(time*(outs gt 0))
let t_settle_fast_us = (tlastf - t90f)*1e6
let t_settle_slow_us = (tlasts - t90s)*1e6
* failure: still outside the band within 100 us of the end, or no current at all
if tlastf > 1.3m
  let t_settle_fast_us = 1e6
end
if irf_fin < 50n
  let t_settle_fast_us = 1e6
end
if tlasts > 1.3m
  let t_settle_slow_us = 1e6
end
if irs_fin < 50n
  let t_settle_slow_us = 1e6
end
let t_settle_us = t_settle_fast_us
if t_settle_slow_us > t_settle_fast_us
  let t_settle_us = t_settle_slow_us
end
let irf_ua = irf_fin*1e6
let irs_ua = irs_fin*1e6
let t90f_us = t90f*1e6
let t90s_us = t90s*1e6
echo "t_settle_us = $&t_settle_us"
echo "t_settle_fast_us = $&t_settle_fast_us"
echo "t_settle_slow_us = $&t_settle_slow_us"
echo "iref_fast_ua = $&irf_ua"
echo "iref_slow_ua = $&irs_ua"
echo "vl_fast_v = $&vlf_fin"
echo "vh_fast_v = $&vhf_fin"
echo "vl_slow_v = $&vls_fin"
echo "vh_slow_v = $&vhs_fin"
echo "t90_fast_us = $&t90f_us"
echo "t90_slow_us = $&t90s_us"
wrdata /tmp/helper_A/refstart_wave.txt irf v(vlf) v(vhf) v(vddf)
.endc
.end
