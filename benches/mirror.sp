ivr_mirror bench: trimmed Io, 1:2 sink, DNL over 64 codes, output resistance, supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ivr_mirror.spice
* signoff sets the corner (models, .temp, vdd) and, in mismatch runs, the seed.
* Figures: io_na (code 29); m_min, m_max = I(0)/I(29), I(63)/I(29) (code 29 taken as m = 1);
* io_na_cNN, Io at every code; isink_ratio_cN = I(isink)/I(io) at code N, sink_err_pct = worst
* |ratio/2 - 1| of those three, sink_err_all_pct the same over all 64 codes; io_vdep_pct =
* change of io from 0.63 to 1.28 V (code 29; io_vdep63_pct at code 63); isink_vdep_pct = change of
* isink from 0.55 to 1.3 V; isink055_err(63)_pct = isink at 0.55 V against 0.9 V; idd_mirror_ua =
* the block's VDD-pin current (both arrays incl. dumped units), mean over codes; i_budget_ua = mean
* of Io + copy + 2Io, with the copy taken as I(isink)/2; idd_spread_pct flags a false operating
* point at any code; dnl_max_step and monotonic over the 64 codes.
.param vdd=1.8
* PTAT stand-in for ivr_ref: 0.5 uA at 27 C, proportional to absolute temperature (B sources read
* the deck's temperature, which signoff sets for each corner)

* ---- supplies: the bias stand-in has its own source so the block's current is measured alone
vdd  VDD  0 {vdd}
vddm VDDM 0 {vdd}

* ---- stand-in bias (bench only) ----
* vbp: ideal Iref into a diode of 96 mirror units' worth (96 x W=2 L=16, the contract's unit)
biref vbp 0 I=0.5u*(temper+273.15)/300.15
xpd vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 m=96 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbpc: Iref into a diode-connected weak PMOS (W=0.42 L=1.5): vbpc ~ VDD - 1.12 V at tt, which puts
* ~0.2 V across the mirror units under the cascodes (contract: >= 150 mV at tt)
bibc vbpc 0 I=0.5u*(temper+273.15)/300.15
xpc vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- outputs: io into a held timing-node voltage, isink from a held switch-node voltage ----
vio io 0 0.9
vsk isink 0 0.9

* ---- trim lines: ideal levels through 1 kOhm (the logic's output resistance); the code is set
* ---- with alter in the control block, one operating point per code
vt_seg0 t_seg0 0 0
vt_seg1 t_seg1 0 0
vt_seg2 t_seg2 0 0
vt_seg3 t_seg3 0 0
vt_seg4 t_seg4 0 0
vt_seg5 t_seg5 0 0
vt_seg6 t_seg6 0 0
vt_bin0 t_bin0 0 0
vt_bin1 t_bin1 0 0
vt_bin2 t_bin2 0 0
rt_seg0 t_seg0 seg0 1k
rt_seg1 t_seg1 seg1 1k
rt_seg2 t_seg2 seg2 1k
rt_seg3 t_seg3 seg3 1k
rt_seg4 t_seg4 seg4 1k
rt_seg5 t_seg5 seg5 1k
rt_seg6 t_seg6 seg6 1k
rt_bin0 t_bin0 bin0 1k
rt_bin1 t_bin1 bin1 1k
rt_bin2 t_bin2 bin2 1k

xm VDDM 0 vbp vbpc seg0 seg1 seg2 seg3 seg4 seg5 seg6 bin0 bin1 bin2 io isink ivr_mirror

.control
set num_threads=1
save i(vio) i(vsk) i(vddm) v(vbp) v(vbpc) v(vdd) v(xm.ma_on) v(xm.ca_on) v(xm.ma_s3) v(xm.ma_b0) v(xm.mb_on) v(xm.ncp) v(xm.nsi) v(xm.nsa)
* storage lives in the const plot (every op makes a new plot): allocate first, fill by index
let iio = vector(64)
let isk = vector(64)
let idd = vector(64)
* st: 0 io(0.63 V) c29, 1 io(1.28 V) c29, 2 isink(0.55 V) c29, 3 isink(1.3 V) c29,
*     4 io(0.63 V) c63, 5 io(1.28 V) c63, 6 isink(0.55 V) c63, 7 vdd
let st = vector(8)
* loop scalars, also made in const before the first op so that they outlive each op's plot
let vv = 0
let vvdd = 0
let c = 0
let hi = 0
let lo = 0
let b0 = 0
let b1 = 0
let b2 = 0
op
let st[7] = v(vdd)
let vvdd = st[7]
echo "op_code0: vbp = $&v(vbp) vbpc = $&v(vbpc) ma_on = $&v(xm.ma_on) ca_on = $&v(xm.ca_on) ncp = $&v(xm.ncp) nsi = $&v(xm.nsi) nsa = $&v(xm.nsa)"

* ---- all 64 codes, io and isink held at 0.9 V
let c = 0
while c < 64
  let hi = floor(c/8)
  let lo = c - 8*hi
  let b2 = floor(lo/4)
  let b1 = floor((lo - 4*b2)/2)
  let b0 = lo - 4*b2 - 2*b1
  foreach k 0 1 2 3 4 5 6
    let vv = 0
    if hi > $k
      let vv = vvdd
    end
    alter vt_seg$k dc = $&vv
  end
  let vv = b0*vvdd
  alter vt_bin0 dc = $&vv
  let vv = b1*vvdd
  alter vt_bin1 dc = $&vv
  let vv = b2*vvdd
  alter vt_bin2 dc = $&vv
  op
  let iio[c] = i(vio)
  let isk[c] = -i(vsk)
  let idd[c] = -i(vddm)
  if c = 29
    echo "op_code29: vbp = $&v(vbp) vbpc = $&v(vbpc) ma_on = $&v(xm.ma_on) ca_on = $&v(xm.ca_on) ma_s3 = $&v(xm.ma_s3) ma_b0 = $&v(xm.ma_b0) mb_on = $&v(xm.mb_on) ncp = $&v(xm.ncp) nsi = $&v(xm.nsi) nsa = $&v(xm.nsa)"
  end
  if c = 63
    echo "op_code63: ma_on = $&v(xm.ma_on) ca_on = $&v(xm.ca_on) ncp = $&v(xm.ncp) nsi = $&v(xm.nsi) nsa = $&v(xm.nsa)"
  end
  let c = c + 1
end

* ---- code 63 is set now: io at 0.63 / 1.28 V, isink at 0.55 V
alter vio dc = 0.63
op
let st[4] = i(vio)
alter vio dc = 1.28
op
let st[5] = i(vio)
alter vio dc = 0.9
alter vsk dc = 0.55
op
let st[6] = -i(vsk)
alter vsk dc = 0.9

* ---- code 29 again (seg0..seg2, bin2, bin0)
foreach k 3 4 5 6
  alter vt_seg$k dc = 0
end
alter vt_bin1 dc = 0
alter vio dc = 0.63
op
let st[0] = i(vio)
alter vio dc = 1.28
op
let st[1] = i(vio)
alter vio dc = 0.9
alter vsk dc = 0.55
op
let st[2] = -i(vsk)
alter vsk dc = 1.3
op
let st[3] = -i(vsk)
alter vsk dc = 0.9

* ---- figures
setplot const
let io_na = iio[29]*1e9
let iunit = iio[29]/96
let m_min = iio[0]/(96*iunit)
let m_max = iio[63]/(96*iunit)
let istep = (iio[63] - iio[0])/63
let dnl = vector(63)
let mono = 1
let c = 0
while c < 63
  let d = iio[c+1] - iio[c]
  let dnl[c] = abs(d/istep - 1)
  if d <= 0
    let mono = 0
  end
  let c = c + 1
end
let dnl_max_step = vecmax(dnl)
* the 2Io/Io ratio at every code, and Io at every code (what the model takes from this bench)
let rr = isk/iio
let sink_err_all_pct = 100*vecmax(abs(rr/2 - 1))
let c = 0
while c < 64
  let ion = iio[c]*1e9
  echo "io_na_c$&c = $&ion"
  let c = c + 1
end
let r0 = isk[0]/iio[0]
let r29 = isk[29]/iio[29]
let r63 = isk[63]/iio[63]
let sink_err_pct = 100*abs(r0/2 - 1)
if 100*abs(r29/2 - 1) > sink_err_pct
  let sink_err_pct = 100*abs(r29/2 - 1)
end
if 100*abs(r63/2 - 1) > sink_err_pct
  let sink_err_pct = 100*abs(r63/2 - 1)
end
let io_vdep_pct = 100*(st[1] - st[0])/iio[29]
let io_vdep63_pct = 100*(st[5] - st[4])/iio[63]
let isink_vdep_pct = 100*(st[3] - st[2])/isk[29]
let isink055_err_pct = 100*(st[2]/isk[29] - 1)
let isink055_err63_pct = 100*(st[6]/isk[63] - 1)
let idd_mirror_ua = mean(idd)*1e6
* sanity: a false operating point at any code shows up as a jump of the supply current
let idd_spread_pct = 100*(vecmax(idd) - vecmin(idd))/mean(idd)
let ibud = iio + 1.5*isk
let i_budget_ua = mean(ibud)*1e6

echo "io_na = $&io_na"
echo "m_min = $&m_min"
echo "m_max = $&m_max"
echo "isink_ratio_c0 = $&r0"
echo "isink_ratio_c29 = $&r29"
echo "isink_ratio_c63 = $&r63"
echo "sink_err_pct = $&sink_err_pct"
echo "sink_err_all_pct = $&sink_err_all_pct"
echo "io_vdep_pct = $&io_vdep_pct"
echo "io_vdep63_pct = $&io_vdep63_pct"
echo "isink_vdep_pct = $&isink_vdep_pct"
echo "isink055_err_pct = $&isink055_err_pct"
echo "isink055_err63_pct = $&isink055_err63_pct"
echo "idd_mirror_ua = $&idd_mirror_ua"
echo "i_budget_ua = $&i_budget_ua"
echo "idd_spread_pct = $&idd_spread_pct"
echo "dnl_max_step = $&dnl_max_step"
echo "monotonic = $&mono"
.endc
.end
