ivr_comp bench -- delay vs ramp slope (hi and lo roles), offset, input range, supply current, latch s=r=1
* signoff sets the corner (models, temperature, vdd). The thresholds and the bias stand-in follow
* the temperature as the PTAT reference makes them: vh = 1.05 V, vl = 0.75 V, ib = 0.5 uA at 27 C,
* each times T/300.15 K (B sources read the deck's temperature): 0.89/0.63 V at -20 C, 1.25/0.89 V
* at 85 C.
* Run from the repo root: ngspice -b benches/comp.sp  (one thread; ~30 min, because
* tmax = 0.25 ns is held over 71.5 us so that the delays resolve to ~0.1 ns)
* Stimulus: every ramp starts 0.3 V (the VH - VL window) from its threshold and
* crosses it at tx = 70 us, with slope S = 0.5 uA / C for C = 2.3 .. 105.6 pF.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/ivr_comp.spice
.include cells/ivr_latch.spice

* crossing time of every ramp, ramp start distance (VH - VL window), ramp overshoot
.param tx=70u dwin=0.3 dover=0.1
* ramp slopes S = 0.5 uA / C  (V/s)
.param s1={0.5u/2.3p} s2={0.5u/5.6p} s3={0.5u/12.3p} s4={0.5u/15.6p} s5={0.5u/105.6p}
* slow ramp for the systematic offset (0.5 mV/us, from 10 mV away)
.param sofs=500 dofs=0.01 tofs=40u

VDD vdd 0 {vdd}
VSS vss 0 0
* the thresholds at the deck's temperature: every threshold-relative source hangs on these
BVHT vhref 0 V=1.05*(temper+273.15)/300.15
BVLT vlref 0 V=0.75*(temper+273.15)/300.15

* ---- bias stand-in for ivr_ref: ideal PTAT current into an nfet_01v8 W=2 L=4 diode ----
* one diode per comparator so that no kick-back couples the instances
.subckt vbnsrc vdd vss vbn
Bib vdd vbn I=0.5u*(temper+273.15)/300.15
XD vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vbnsrc

* ---- one comparator with its load: latch (hi: on s, lo: on r), latch outputs 30 fF ----
.subckt hidut vdd vss inps inns out q
Xb vdd vss nb vbnsrc
Rp inps inp 1k
Rn inns inn 1k
Xc vdd vss nb inp inn out ivr_comp
Xl vdd vss out vss q qb ivr_latch
Cq q vss 30f
Cqb qb vss 30f
.ends hidut
.subckt lodut vdd vss inps inns out q
Xb vdd vss nb vbnsrc
Rp inps inp 1k
Rn inns inn 1k
Xc vdd vss nb inp inn out ivr_comp
Xl vdd vss vss out q qb ivr_latch
Cq q vss 30f
Cqb qb vss 30f
.ends lodut

* ---- hi role: inp = TS rising through vh, inn = vh ----
Vhn hn vhref 0
Vh1 hp1 vhref PWL(0 {-dwin} {tx-dwin/s1} {-dwin} {tx} 0 {tx+dover/s1} {dover})
Vh2 hp2 vhref PWL(0 {-dwin} {tx-dwin/s2} {-dwin} {tx} 0 {tx+dover/s2} {dover})
Vh3 hp3 vhref PWL(0 {-dwin} {tx-dwin/s3} {-dwin} {tx} 0 {tx+dover/s3} {dover})
Vh4 hp4 vhref PWL(0 {-dwin} {tx-dwin/s4} {-dwin} {tx} 0 {tx+dover/s4} {dover})
Vh5 hp5 vhref PWL(0 {-dwin} {tx-dwin/s5} {-dwin} {tx} 0 {tx+dover/s5} {dover})
Xh1 vdd vss hp1 hn ho1 hq1 hidut
Xh2 vdd vss hp2 hn ho2 hq2 hidut
Xh3 vdd vss hp3 hn ho3 hq3 hidut
Xh4 vdd vss hp4 hn ho4 hq4 hidut
Xh5 vdd vss hp5 hn ho5 hq5 hidut

* ---- lo role: inp = vl, inn = TS falling through vl ----
Vlp lp vlref 0
Vl1 ln1 vlref PWL(0 {dwin} {tx-dwin/s1} {dwin} {tx} 0 {tx+dover/s1} {-dover})
Vl2 ln2 vlref PWL(0 {dwin} {tx-dwin/s2} {dwin} {tx} 0 {tx+dover/s2} {-dover})
Vl3 ln3 vlref PWL(0 {dwin} {tx-dwin/s3} {dwin} {tx} 0 {tx+dover/s3} {-dover})
Vl4 ln4 vlref PWL(0 {dwin} {tx-dwin/s4} {dwin} {tx} 0 {tx+dover/s4} {-dover})
Vl5 ln5 vlref PWL(0 {dwin} {tx-dwin/s5} {dwin} {tx} 0 {tx+dover/s5} {-dover})
Xl1 vdd vss lp ln1 lo1 lq1 lodut
Xl2 vdd vss lp ln2 lo2 lq2 lodut
Xl3 vdd vss lp ln3 lo3 lq3 lodut
Xl4 vdd vss lp ln4 lo4 lq4 lodut
Xl5 vdd vss lp ln5 lo5 lq5 lodut

* ---- systematic offset: slow ramps (0.5 mV/us, +-10 mV, through the threshold at 40 us) ----
Vho hpo vhref PWL(0 {-dofs} {tofs-dofs/sofs} {-dofs} {tofs+dofs/sofs} {dofs})
Xho vdd vss hpo hn hoo hqo hidut
Vlo lno vlref PWL(0 {dofs} {tofs-dofs/sofs} {dofs} {tofs+dofs/sofs} {-dofs})
Xlo vdd vss lp lno loo lqo lodut

* ---- static supply current: one comparator alone on its own supply, inputs 0.1 V apart ----
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
Vsa1 sa1 vhref {-0.1}
Vsb1 sb1 vhref {0.1}
Xba vdd vss nba vbnsrc
Xbb vdd vss nbb vbnsrc
Xsa vdda vss nba sa1 hn sao ivr_comp
Xsb vddb vss nbb sb1 hn sbo ivr_comp
Csa sao vss 5f
Csb sbo vss 5f

* ---- tail headroom: lo comparator with both inputs at vl (inn 1 mV above) ----
Vtn tn vlref {1m}
Xbt vdd vss nbt vbnsrc
Xst vdd vss nbt lp tn sto ivr_comp
Cst sto vss 5f

* ---- input range: hi comparator at inn = 1.30 V, inp = 1.30 V -/+ 5 mV (1 ns edges) ----
Vrn rn 0 1.30
Vrp rp 0 PWL(0 1.295 10u 1.295 10.001u 1.305 20u 1.305 20.001u 1.295)
Xr vdd vss rp rn ro rq hidut

* ---- latch alone: s = r = 1 at start-up, then the sequence r off, s off, r on/off, s on ----
* drivers: ideal pulses through 1 kOhm, 1 ns edges
Vls ls0 0 PWL(0 {vdd} 2u {vdd} 2.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0)
Vlr lr0 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd} 3.5u {vdd} 3.501u 0)
Rls ls0 ls 1k
Rlr lr0 lr 1k
Xlt vdd vss ls lr ltq ltqb ivr_latch
Cltq ltq vss 30f
Cltqb ltqb vss 30f

.save v(ho1) v(ho2) v(ho3) v(ho4) v(ho5) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5)
.save v(hoo) v(loo) v(ro) v(hq1) v(lq1) v(ltq) v(ltqb) v(xst.tail)
.save v(xh1.inp) v(xh1.inn) v(xh2.inp) v(xh3.inp) v(xh4.inp) v(xh5.inp) v(xho.inp) v(xho.inn)
.save v(xl1.inp) v(xl1.inn) v(xl2.inn) v(xl3.inn) v(xl4.inn) v(xl5.inn) v(xlo.inp) v(xlo.inn)
.save i(vdda) i(vddb) v(vdd) v(sao) v(sbo)

.control
set num_threads=1
op
let half = v(vdd)/2
echo "op_vdd_v = $&v(vdd)"
echo "op_tail_v = $&v(xst.tail)"
echo "op_out_hi_static_v = $&v(sbo)"
echo "op_out_lo_static_v = $&v(sao)"
tran 0.1n 71.5u 0 0.25n
let half = v(vdd)[0]/2
let txx = 70e-6
let tst = 60e-6
* ---- delays: input pin crossing the threshold (pin inn), out crossing VDD/2 ----
foreach nm tih1 tih2 tih3 tih4 tih5 toh1 toh2 toh3 toh4 toh5 til1 til2 til3 til4 til5 tol1 tol2 tol3 tol4 tol5
  let $nm = -1
end
let tdh1 = -1
let tdh2 = -1
let tdh3 = -1
let tdh4 = -1
let tdh5 = -1
let tdl1 = -1
let tdl2 = -1
let tdl3 = -1
let tdl4 = -1
let tdl5 = -1
meas tran tih1 when v(xh1.inp)=v(xh1.inn) cross=last
meas tran toh1 when v(ho1)=$&half rise=1 td=$&tst
meas tran tih2 when v(xh2.inp)=v(xh1.inn) cross=last
meas tran toh2 when v(ho2)=$&half rise=1 td=$&tst
meas tran tih3 when v(xh3.inp)=v(xh1.inn) cross=last
meas tran toh3 when v(ho3)=$&half rise=1 td=$&tst
meas tran tih4 when v(xh4.inp)=v(xh1.inn) cross=last
meas tran toh4 when v(ho4)=$&half rise=1 td=$&tst
meas tran tih5 when v(xh5.inp)=v(xh1.inn) cross=last
meas tran toh5 when v(ho5)=$&half rise=1 td=$&tst
meas tran til1 when v(xl1.inn)=v(xl1.inp) cross=last
meas tran tol1 when v(lo1)=$&half rise=1 td=$&tst
meas tran til2 when v(xl2.inn)=v(xl1.inp) cross=last
meas tran tol2 when v(lo2)=$&half rise=1 td=$&tst
meas tran til3 when v(xl3.inn)=v(xl1.inp) cross=last
meas tran tol3 when v(lo3)=$&half rise=1 td=$&tst
meas tran til4 when v(xl4.inn)=v(xl1.inp) cross=last
meas tran tol4 when v(lo4)=$&half rise=1 td=$&tst
meas tran til5 when v(xl5.inn)=v(xl1.inp) cross=last
meas tran tol5 when v(lo5)=$&half rise=1 td=$&tst
let tdh1 = (toh1 - tih1)*1e9
let tdh2 = (toh2 - tih2)*1e9
let tdh3 = (toh3 - tih3)*1e9
let tdh4 = (toh4 - tih4)*1e9
let tdh5 = (toh5 - tih5)*1e9
let tdl1 = (tol1 - til1)*1e9
let tdl2 = (tol2 - til2)*1e9
let tdl3 = (tol3 - til3)*1e9
let tdl4 = (tol4 - til4)*1e9
let tdl5 = (tol5 - til5)*1e9
echo "td_hi_2p3_ns = $&tdh1"
echo "td_hi_5p6_ns = $&tdh2"
echo "td_hi_12p3_ns = $&tdh3"
echo "td_hi_15p6_ns = $&tdh4"
echo "td_hi_105p6_ns = $&tdh5"
echo "td_lo_2p3_ns = $&tdl1"
echo "td_lo_5p6_ns = $&tdl2"
echo "td_lo_12p3_ns = $&tdl3"
echo "td_lo_15p6_ns = $&tdl4"
echo "td_lo_105p6_ns = $&tdl5"
let r6h = 4*(tdh3 - tdh1)
let r6l = 4*(tdl3 - tdl1)
let dtd = r6h
if r6l > r6h
  let dtd = r6l
end
echo "dtd_r6_hi_ns = $&r6h"
echo "dtd_r6_lo_ns = $&r6l"
echo "dtd_r6_ns = $&dtd"
* ---- no second toggle: every out stays above VDD/2 from 20 ns after its first rise to the
* end of the run (a minimum over that span: no measure here is expected to find nothing). The
* first rise is taken after tst for the ramp outputs, after 25 us for the slow offset ramps. ----
let nbad = 0
let tend = 71.5e-6 - 1e-9
foreach n ho1 ho2 ho3 ho4 ho5 lo1 lo2 lo3 lo4 lo5
  meas tran tr$n when v($n)=$&half rise=1 td=$&tst
end
foreach n hoo loo
  meas tran tr$n when v($n)=$&half rise=1 td=25u
end
foreach n ho1 ho2 ho3 ho4 ho5 lo1 lo2 lo3 lo4 lo5 hoo loo
  let tf = tr$n + 20e-9
  meas tran vm$n min v($n) from=$&tf to=$&tend
  if vm$n < half
    let nbad = nbad + 1
  end
end
let tgok = 0
if nbad = 0
  let tgok = 1
end
echo "single_toggle_nbad = $&nbad"
echo "single_toggle_ok = $&tgok"
* ---- systematic offset from the slow ramps: inp - inn at out = VDD/2 (first rises trhoo, trloo above) ----
meas tran vofh find v(xho.inp) at=trhoo
meas tran vofhn find v(xho.inn) at=trhoo
meas tran vofl find v(xlo.inn) at=trloo
meas tran vofln find v(xlo.inp) at=trloo
let ofsh = (vofh - vofhn)*1e3
let ofsl = (vofln - vofl)*1e3
echo "offset_mv = $&ofsh"
echo "offset_lo_mv = $&ofsl"
* ---- static supply current of one comparator (inputs 0.1 V apart, both states) ----
meas tran ia avg i(vdda) from=50u to=60u
meas tran ib2 avg i(vddb) from=50u to=60u
let idda = -ia*1e6
let iddb = -ib2*1e6
let idd = idda
if iddb > idda
  let idd = iddb
end
echo "idd_comp_outlo_ua = $&idda"
echo "idd_comp_outhi_ua = $&iddb"
echo "idd_comp_ua = $&idd"
* ---- tail headroom at inputs = vl ----
meas tran vtl find v(xst.tail) at=50u
let vdst = vtl*1e3
echo "vds_tail_mv = $&vdst"
* ---- input range at 1.30 V: out high at inp = 1.305, low at 1.295 ----
meas tran vr1 find v(ro) at=9.9u
meas tran vr2 find v(ro) at=19.9u
meas tran vr3 find v(ro) at=29.9u
let inr = 0
if vr1 < 0.2*v(vdd)[0]
  if vr2 > 0.8*v(vdd)[0]
    if vr3 < 0.2*v(vdd)[0]
      let inr = 1
    end
  end
end
echo "inrange_ok = $&inr"
* ---- latch: s = r = 1 gives q = 0, qb = 1; then set / hold / reset / hold / set ----
meas tran lq0 find v(ltq) at=0.9u
meas tran lqb0 find v(ltqb) at=0.9u
meas tran lq1 find v(ltq) at=1.9u
meas tran lq2 find v(ltq) at=2.9u
meas tran lq3 find v(ltq) at=3.4u
meas tran lq4 find v(ltq) at=3.9u
meas tran lq5 find v(ltq) at=4.9u
meas tran lq6 find v(ltq) at=5.9u
echo "latch_sr11_q_v = $&lq0"
echo "latch_sr11_qb_v = $&lqb0"
let lok = 0
let hv = 0.9*v(vdd)[0]
let lv = 0.1*v(vdd)[0]
if lq0 < lv
 if lqb0 > hv
  if lq1 > hv
   if lq2 > hv
    if lq3 < lv
     if lq4 < lv
      if lq5 > hv
       if lq6 > hv
        let lok = 1
       end
      end
     end
    end
   end
  end
 end
end
echo "latch_ok = $&lok"
.endc
.end
