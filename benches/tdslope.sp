invaric tdslope: each comparator with its latch at three ramp slopes, for the model's t_d(S) and offsets
* The model bench's block run for the comparators (scripts/model.tcl; no row of its own). As compcal: one
* hi comparator (inp = TS rising through vh, inn = vh) and one lo comparator (inp = vl, inn = TS falling
* through vl), the bias stand-in and thresholds following the temperature as the PTAT reference makes
* them. Each latch is loaded by its real next stage, an ivr_switch whose steering pair it drives (the
* sink a 1 uA source, the timing node held at 0.9 V). Each comparator sees, in turn:
*   0 ... 20 us  45 mV below its threshold until 2 us, then 5 mV/us to 45 mV above: the offset, as in
*                compcal (input difference where the comparator's output crosses VDD/2)
*   then three ramps, each after 1 us at 0.3 V below (the window) and a step to 60 mV below, rising
*   through the threshold at 107.1, 32.05 and 3.788 mV/us: 0.6 uA into 5.6 pF (DUM's 3.3 pF stray and
*   the switch's 2.3), 0.5 uA into 15.6 pF (REF), 0.4 uA into 105.6 pF (a 100 pF sensor)
* A pulse before each ramp resets the hi latch (sets the lo one), so that each crossing moves it.
* Delay: from the input crossing its threshold tap to the latch's output crossing VDD/2 (hi: q rises; lo:
* q falls), i.e. to the OUT edge; it holds the comparator's offset too, as Vos / S (negative where the
* offset leads), which the model takes from it (it interpolates t_d in 1/S). Prints offset_hi_mv, offset_lo_mv, s1..s3_v_per_s (the three slopes),
* td_hi_1..3_ns, td_lo_1..3_ns.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/ivr_comp.spice
.include cells/ivr_latch.spice
.include cells/ivr_switch.spice

* the slopes, fixed at every temperature (the model interpolates between them and clamps beyond), span
* the core's from DUM at 85 C (Io 1.19 times 0.5 uA) to 100 pF at -20 C (0.84 times)
.param sa={0.6u/5.6p} sb={0.5u/15.6p} sc={0.4u/105.6p} d0=0.06 dov=0.06 dwin=0.3
.param t1=21u t2=25u t3=31u
* crossing times of the three ramps
.param tx1={t1 + 1.1u + d0/sa} tx2={t2 + 1.1u + d0/sb} tx3={t3 + 1.1u + d0/sc}

VDD vdd 0 {vdd}
BVHT vhref 0 V=1.05*(temper+273.15)/300.15
BVLT vlref 0 V=0.75*(temper+273.15)/300.15

.subckt vbnsrc vdd vss vbn
Bib vdd vbn I=0.5u*(temper+273.15)/300.15
XD vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vbnsrc

* ---- the latches' pulses (hi reset, lo set), through the driver's 1 kOhm: at the start and in each
* ---- ramp's 0.3 V dip
VRST rst0 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 {t1+0.3u} 0 {t1+0.301u} {vdd} {t1+0.6u} {vdd} {t1+0.601u} 0
+ {t2+0.3u} 0 {t2+0.301u} {vdd} {t2+0.6u} {vdd} {t2+0.601u} 0
+ {t3+0.3u} 0 {t3+0.301u} {vdd} {t3+0.6u} {vdd} {t3+0.601u} 0)
RRST rst0 rst 1k

* ---- hi: TS = vh + the offset ramp, then the three ramps (relative to vh)
VH vh vhref 0
VTSH tsh vhref PWL(0 -45m 2u -45m 20u 45m {t1} 45m {t1+0.1u} {-dwin} {t1+1u} {-dwin} {t1+1.1u} {-d0}
+ {tx1} 0 {tx1+dov/sa} {dov} {t2} {dov} {t2+0.1u} {-dwin} {t2+1u} {-dwin} {t2+1.1u} {-d0}
+ {tx2} 0 {tx2+dov/sb} {dov} {t3} {dov} {t3+0.1u} {-dwin} {t3+1u} {-dwin} {t3+1.1u} {-d0}
+ {tx3} 0 {tx3+dov/sc} {dov})
XBH vdd 0 nbh vbnsrc
RTSH tsh tshi 1k
XCH vdd 0 nbh tshi vh s ivr_comp
XLH vdd 0 s rst qh qbh ivr_latch
ISKH iskh 0 1u
VTNH tnh 0 0.9
XSWH vdd 0 qh qbh iskh tnh tsxh 0 0 0 snh rnh dnh ivr_switch

* ---- lo: TS = vl - the offset ramp, then the three ramps falling through vl
VL vl vlref 0
VTSL tsl vlref PWL(0 45m 2u 45m 20u -45m {t1} -45m {t1+0.1u} {dwin} {t1+1u} {dwin} {t1+1.1u} {d0}
+ {tx1} 0 {tx1+dov/sa} {-dov} {t2} {-dov} {t2+0.1u} {dwin} {t2+1u} {dwin} {t2+1.1u} {d0}
+ {tx2} 0 {tx2+dov/sb} {-dov} {t3} {-dov} {t3+0.1u} {dwin} {t3+1u} {dwin} {t3+1.1u} {d0}
+ {tx3} 0 {tx3+dov/sc} {-dov})
XBL vdd 0 nbl vbnsrc
RTSL tsl tslo 1k
XCL vdd 0 nbl vl tslo r ivr_comp
XLL vdd 0 rst r ql qbl ivr_latch
ISKL iskl 0 1u
VTNL tnl 0 0.9
XSWL vdd 0 ql qbl iskl tnl tsxl 0 0 0 snl rnl dnl ivr_switch

.save v(vdd) v(s) v(r) v(tshi) v(tslo) v(vh) v(vl) v(qh) v(ql)
.control
set num_threads=1
* 50 ns largest step: the comparators' edges are set by the step control, not by the cap. On the six-stage
* comparator at tt every delay and offset as at 10 ns to the printed digits (0.01 ns, 0.001 mV), for
* 14 CPU-s against 21 (docs/cpu-time.md, levers of the comparator-current issue; 10 ns held the old comparator's delays within 0.13 ns of
* 2 ns, docs/cpu-time.md); the model takes t_d in 1/S, where 0.13 ns is 1e-6 of a 100 pF period. Stopped at
* the end of the slowest ramp (63.7 us: 60 mV past the threshold, room for a mismatch sample's offset of
* up to 45 mV at 3.8 mV/us)
tran 50n 64u 0 50n
let half = v(vdd)[0]/2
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
let s1 = 0.6e-6 / 5.6e-12
let s2 = 0.5e-6 / 15.6e-12
let s3 = 0.4e-6 / 105.6e-12
echo "s1_v_per_s = $&s1"
echo "s2_v_per_s = $&s2"
echo "s3_v_per_s = $&s3"
* each ramp: from its 60 mV step on (1.1 us after its start)
let ta = 22.1e-6
let tb = 26.1e-6
let tc = 32.1e-6
meas tran ih1 when v(tshi)=v(vh) rise=1 td=$&ta
meas tran oh1 when v(qh)=$&half rise=1 td=$&ta
meas tran ih2 when v(tshi)=v(vh) rise=1 td=$&tb
meas tran oh2 when v(qh)=$&half rise=1 td=$&tb
meas tran ih3 when v(tshi)=v(vh) rise=1 td=$&tc
meas tran oh3 when v(qh)=$&half rise=1 td=$&tc
meas tran il1 when v(tslo)=v(vl) fall=1 td=$&ta
meas tran ol1 when v(ql)=$&half fall=1 td=$&ta
meas tran il2 when v(tslo)=v(vl) fall=1 td=$&tb
meas tran ol2 when v(ql)=$&half fall=1 td=$&tb
meas tran il3 when v(tslo)=v(vl) fall=1 td=$&tc
meas tran ol3 when v(ql)=$&half fall=1 td=$&tc
let td_hi_1_ns = (oh1 - ih1) * 1e9
let td_hi_2_ns = (oh2 - ih2) * 1e9
let td_hi_3_ns = (oh3 - ih3) * 1e9
let td_lo_1_ns = (ol1 - il1) * 1e9
let td_lo_2_ns = (ol2 - il2) * 1e9
let td_lo_3_ns = (ol3 - il3) * 1e9
echo "td_hi_1_ns = $&td_hi_1_ns"
echo "td_hi_2_ns = $&td_hi_2_ns"
echo "td_hi_3_ns = $&td_hi_3_ns"
echo "td_lo_1_ns = $&td_lo_1_ns"
echo "td_lo_2_ns = $&td_lo_2_ns"
echo "td_lo_3_ns = $&td_lo_3_ns"
.endc
.end
