invaric compcal: each comparator with its latch at the calibration ramps: offset, R6 delay, input range
* Short enough for mismatch samples (the full five-slope table is benches/comp.sp, not run in CI). One
* hi comparator (inp = TS rising through vh, inn = vh) and one lo comparator (inp = vl, inn = TS falling
* through vl), each with its real next stage, the SR latch (on s, on r), the latch's outputs loaded by
* 30 fF as in the core. Each comparator sees, on the same devices, in turn:
*   0 ... 20 us  45 mV below its threshold until 2 us (the start pulse and the bias are over by then),
*                then a slow ramp through it, 5 mV/us to 45 mV above (wide enough for a mismatch
*                sample's offset: the drawn comparators gave -29 mV at 3 mV/us from 30 mV, which fired
*                during the start pulse): offset = inp - inn when its output crosses VDD/2 (its lag,
*                about 60 ns on the drawn comparator, adds about 0.3 mV at this slope)
*   21 us        back 0.3 V (the window), then the ramp of the DUM channel (2.3 pF at 0.5 uA, 0.217 V/us)
*   27 us        back 0.3 V, then the REF channel's ramp (12.3 pF, 0.041 V/us)
* Delay (design review R6, T4): from the input crossing the comparator's own static trip point (its
* threshold plus its static offset, found by this bench) to the output crossing VDD/2;
* dtd_r6_ns = 4 * (t_d(12.3 pF) - t_d(2.3 pF)), the worse of the two roles. A static offset is a window
* change that calibration takes out and the offset rows bound; counted from the threshold itself it
* would add Vos * (1/S_REF - 1/S_DUM), 79 ns of R6 per mV. That old figure (from the threshold) is
* printed beside it as dtd_r6_static_ns.
* Static trip point: the slow ramp's crossing holds the ramp's own lag (5 mV/us x t_d, ~0.1 to 0.3 mV,
* which at the REF ramp's 0.041 V/us is 3 to 7 ns of t_d). So a second, short run (2 us, after
* alterparam and reset, same mismatch sample) holds each input 0.8 mV under the slow ramp's crossing
* and then approaches it at 0.6 mV/us; the two crossings extrapolate to zero slope:
* vos = v(0.6) - (v(5) - v(0.6)) * 0.6 / (5 - 0.6) (printed as vos_hi_static_mv, vos_lo_static_mv).
* The thresholds and the
* bias stand-in follow the temperature as the PTAT reference makes them (vh = 1.05 V, vl = 0.75 V,
* 0.5 uA at 27 C, each times T / 300.15 K).
* Input range (design review R5), a third hi comparator with its latch: inn = 1.30 V, inp = 1.30 V
* -5 mV, +5 mV, -5 mV (1 ns edges, 3 us each): out low, high, low (inrange_ok = 1). A nominal test: in a
* mismatch sample whose offset passes 5 mV the output need not move, so its measures may fail there
* (the bench's may_fail) and inrange_ok reads 0.
* The latches start from a 1 us pulse (the hi and range latches reset, the lo latch set), so each one's
* first change after it is its comparator's doing. latch_early: latch outputs that changed before their
* comparator's output crossed VDD/2 (review Q1: every edge has its s or r pulse).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/ivr_comp.spice
.include cells/ivr_latch.spice

.param s23={0.5u/2.3p} s123={0.5u/12.3p} dwin=0.3 dov=0.1
.param t1=21u t2=27u
* final approach to the static trip point (the second run): off in the first run
.param ph2=0 f0h=0 f0l=0
* crossing times of the two calibration ramps
.param tx1={t1 + 0.1u + dwin/s23} tx2={t2 + 0.1u + dwin/s123}

VDD vdd 0 {vdd}
BVHT vhref 0 V=1.05*(temper+273.15)/300.15
BVLT vlref 0 V=0.75*(temper+273.15)/300.15

* ---- bias stand-in for ivr_ref: PTAT current into the contract's vbn diode (nfet W=2 L=4), one a comparator
.subckt vbnsrc vdd vss vbn
Bib vdd vbn I=0.5u*(temper+273.15)/300.15
XD vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vbnsrc

* ---- the latches' start pulse, through the driver's 1 kOhm
VRST rst0 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
RRST rst0 rst 1k

* ---- hi: TS = vh + offset ramp, then the two calibration ramps (relative to vh)
VH vh vhref 0
VTSH tsh vhref PWL(0 -45m 2u -45m 20u 45m {t1} 45m {t1+0.1u} {-dwin} {tx1} 0 {tx1+dov/s23} {dov}
+ {t2} {dov} {t2+0.1u} {-dwin} {tx2} 0 {tx2+dov/s123} {dov})
* the final approach (second run only, ph2 = 1): a step to f0h, then 0.9 mV up at 0.6 mV/us
VFH tshx tsh PWL(0 {ph2*f0h} 0.5u {ph2*f0h} 2u {ph2*(f0h+0.9m)})
XBH vdd 0 nbh vbnsrc
RTSH tshx tshi 1k
XCH vdd 0 nbh tshi vh s ivr_comp
XLH vdd 0 s rst qh qbh ivr_latch
CQH qh 0 30f
CQBH qbh 0 30f

* ---- lo: TS = vl - offset ramp, then the two ramps falling through vl
VL vl vlref 0
VTSL tsl vlref PWL(0 45m 2u 45m 20u -45m {t1} -45m {t1+0.1u} {dwin} {tx1} 0 {tx1+dov/s23} {-dov}
+ {t2} {-dov} {t2+0.1u} {dwin} {tx2} 0 {tx2+dov/s123} {-dov})
* the final approach (second run only): vl - TS steps to f0l - 45 mV, then 0.9 mV up at 0.6 mV/us
VFL tsl tslx PWL(0 {ph2*f0l} 0.5u {ph2*f0l} 2u {ph2*(f0l+0.9m)})
XBL vdd 0 nbl vbnsrc
RTSL tslx tslo 1k
XCL vdd 0 nbl vl tslo r ivr_comp
XLL vdd 0 rst r ql qbl ivr_latch
CQL ql 0 30f
CQBL qbl 0 30f

* ---- input range at 1.30 V
VRN rn 0 1.30
VRP rp 0 PWL(0 1.295 3u 1.295 3.001u 1.305 6u 1.305 6.001u 1.295)
XBR vdd 0 nbr vbnsrc
XCR vdd 0 nbr rp rn ro ivr_comp
XLR vdd 0 ro rst qr qbr ivr_latch
CQR qr 0 30f
CQBR qbr 0 30f

.save v(vdd) v(s) v(r) v(tshi) v(tslo) v(vh) v(vl) v(qh) v(ql) v(ro) v(qr)
.control
set num_threads=1
* 10 ns largest step in both runs: the delays are read from interpolated crossings of smooth edges,
* whose steps the step control sets, not the cap. On the six-stage comparator against 2 ns at the four
* corners and on five mismatch seeds (docs/cpu-time.md, levers of the comparator-current issue): dtd_r6_ns within 0.12 ns, the offsets within
* 0.0005 mV and the static trip points within 0.0002 mV, inrange_ok and latch_early unchanged, for a
* third of the CPU time; rechecked on the five-stage comparator at the four corners: dtd_r6_ns within
* 0.28 ns of 2 ns (ss), the static trip points within 0.0001 mV. (2 ns against 0.5 ns on the old
* comparator: every delay within 0.1 ns, docs/cpu-time.md.) The second run is about a tenth of the whole: 10 and 20 ns there saved nothing
* measurable on their own
tran 10n 37u 0 10n
let half = v(vdd)[0]/2
* ---- offset: input difference where the output crosses VDD/2 on the slow ramp
meas tran tos_h when v(s)=$&half rise=1
meas tran tos_l when v(r)=$&half rise=1
meas tran ofh find v(tshi) at=$&tos_h
meas tran ofl find v(tslo) at=$&tos_l
meas tran vhv find v(vh) at=$&tos_h
meas tran vlv find v(vl) at=$&tos_l
let offset_hi_mv = (ofh - vhv) * 1e3
let offset_lo_mv = (vlv - ofl) * 1e3
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_lo_mv = $&offset_lo_mv"
* ---- delays at the two ramps: input crossing (pin voltage against its threshold) to output at VDD/2
let t1v = 21.05e-6
let t2v = 27.05e-6
meas tran ih1 when v(tshi)=v(vh) rise=1 td=$&t1v
meas tran oh1 when v(s)=$&half rise=1 td=$&t1v
meas tran ih2 when v(tshi)=v(vh) rise=1 td=$&t2v
meas tran oh2 when v(s)=$&half rise=1 td=$&t2v
meas tran il1 when v(tslo)=v(vl) fall=1 td=$&t1v
meas tran ol1 when v(r)=$&half rise=1 td=$&t1v
meas tran il2 when v(tslo)=v(vl) fall=1 td=$&t2v
meas tran ol2 when v(r)=$&half rise=1 td=$&t2v
* the old figure: delays from the threshold itself (the static offset counted as delay)
let r6hs = 4 * ((oh2 - ih2) - (oh1 - ih1)) * 1e9
let r6ls = 4 * ((ol2 - il2) - (ol1 - il1)) * 1e9
let dtds = r6hs
if r6ls > r6hs
  let dtds = r6ls
end
echo "dtd_r6_static_ns = $&dtds"
* ---- input range at 1.30 V: low at 2.9 us, high at 5.9 us, low at 8.9 us
meas tran vr1 find v(ro) at=2.9u
meas tran vr2 find v(ro) at=5.9u
meas tran vr3 find v(ro) at=8.9u
let inr = 0
if vr1 < 0.2*v(vdd)[0]
  if vr2 > 0.8*v(vdd)[0]
    if vr3 < 0.2*v(vdd)[0]
      let inr = 1
    end
  end
end
echo "inrange_ok = $&inr"
* ---- the latches: each output's first change after the start pulse comes after its comparator's
* ---- first rise past VDD/2
let tro = -1
let tqr = -1
meas tran tqh when v(qh)=$&half rise=1 td=1.5u
meas tran tql when v(ql)=$&half fall=1 td=1.5u
meas tran tro when v(ro)=$&half rise=1 td=1.5u
meas tran tqr when v(qr)=$&half rise=1 td=1.5u
let early = (tqh lt tos_h) + (tql lt tos_l) + (tqr lt tro)
echo "latch_early = $&early"
* ---- static trip points: the second run, each input from 0.8 mV under its slow-ramp crossing
let v5h = ofh - vhv
let v5l = vlv - ofl
let f0hv = v5h + 45m - 0.8m
let f0lv = v5l + 45m - 0.8m
set v5hs = "$&v5h"
set v5ls = "$&v5l"
alterparam f0h = $&f0hv
alterparam f0l = $&f0lv
alterparam ph2 = 1
reset
tran 10n 2u 0 10n
let half2 = v(vdd)[0]/2
meas tran tsh2 when v(s)=$&half2 rise=1 td=0.5u
meas tran tsl2 when v(r)=$&half2 rise=1 td=0.5u
meas tran vsh find v(tshi) at=$&tsh2
meas tran vhh find v(vh) at=$&tsh2
meas tran vsl find v(tslo) at=$&tsl2
meas tran vll find v(vl) at=$&tsl2
let vah = vsh - vhh
let val = vll - vsl
let vosh = vah - ($v5hs - vah) * 0.6 / (5 - 0.6)
let vosl = val - ($v5ls - val) * 0.6 / (5 - 0.6)
let vos_hi_static_mv = vosh * 1e3
let vos_lo_static_mv = vosl * 1e3
echo "vos_hi_static_mv = $&vos_hi_static_mv"
echo "vos_lo_static_mv = $&vos_lo_static_mv"
set vhs = "$&vosh"
set vls = "$&vosl"
* ---- delays (R6, T4): from each input crossing its own static trip point, on the first run
setplot tran1
let dh = v(tshi) - v(vh)
let dl = v(vl) - v(tslo)
meas tran jh1 when dh=$vhs rise=1 td=$&t1v
meas tran jh2 when dh=$vhs rise=1 td=$&t2v
meas tran jl1 when dl=$vls rise=1 td=$&t1v
meas tran jl2 when dl=$vls rise=1 td=$&t2v
let td_hi_2p3_ns = (oh1 - jh1) * 1e9
let td_hi_12p3_ns = (oh2 - jh2) * 1e9
let td_lo_2p3_ns = (ol1 - jl1) * 1e9
let td_lo_12p3_ns = (ol2 - jl2) * 1e9
let r6h = 4 * (td_hi_12p3_ns - td_hi_2p3_ns)
let r6l = 4 * (td_lo_12p3_ns - td_lo_2p3_ns)
let dtd = r6h
if r6l > r6h
  let dtd = r6l
end
echo "td_hi_2p3_ns = $&td_hi_2p3_ns"
echo "td_hi_12p3_ns = $&td_hi_12p3_ns"
echo "td_lo_2p3_ns = $&td_lo_2p3_ns"
echo "td_lo_12p3_ns = $&td_lo_12p3_ns"
echo "dtd_r6_hi_ns = $&r6h"
echo "dtd_r6_lo_ns = $&r6l"
echo "dtd_r6_ns = $&dtd"
.endc
.end
