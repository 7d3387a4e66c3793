invaric jitter: period jitter at 100 pF, an estimate from .noise (ngspice has no periodic noise analysis)
* ivr_ref biases ivr_ladder and the two comparators as in ivr_core. Contributors, each integrated over
* 1 kHz ... 100 MHz: the ladder taps' noise (v(vh), v(vl); poly resistors make noise only with
* `set enable_noisy_r`, design review R9, which scripts/jitter.tcl sets for this run) and each comparator's
* input-referred noise, with the comparator held at its threshold by a DC-only feedback (an inductor
* from out to the sensed input, that input AC-grounded: bench elements, not part of the IP).
* Estimate (architecture.md, budgets): sigma_T = sqrt(6) * sigma_v / S, S = Io / C at 100 pF
* (0.5 uA / 105.6 pF = 4.73 mV/us), sigma_v^2 = the mean over the two thresholds of tap^2 + comp^2.
* Each comparator's share (review Q4): its output noise integrated over the band, divided by its gain
* at 1 kHz (where the feedback is open: the inductor's 6 GOhm against the capacitor's 160 Ohm), i.e.
* its input noise weighted by its own response. The input-referred total (inoise_total) that the first
* estimate used grows as the gain falls above the comparator's bandwidth and counts noise that never
* reaches its decision; it is printed as comp_hi_in_uv, comp_lo_in_uv and sigma_in_ns, for the record.
* The reference's current noise is counted once, fully, in the taps (v(vh), v(vl) carry Iref's noise
* times the ladder's resistors); it moves Io in step with the window, and the two cancel in
* T = 2 C Vwin / Io at low frequency (K = 2 Rw / m has no Iref in it), so counting it in the taps
* alone bounds its share from above.
* Printed: each contributor in uV rms and its share of sigma_v^2 in %, the gains, and sigma_ns.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ivr_ref.spice
.include cells/ivr_ladder.spice
.include cells/ivr_comp.spice
.param vdd=1.8
VDD vdd 0 {vdd}
XREF vdd 0 vbp vbpc vbn ivr_ref
XLAD vdd 0 vbp vbpc vh vl ivr_ladder
* hi comparator: threshold vh; the feedback node fbh stands for TS
VINH vh inph dc 0 ac 1
XCHI vdd 0 vbn inph fbh outh ivr_comp
LFBH outh fbh 1e6
CFBH fbh 0 1u
* lo comparator: threshold vl; inp = vl, inn = the feedback node fbl (TS)
VINL vl inpl dc 0 ac 1
XCLO vdd 0 vbn inpl fbl outl ivr_comp
LFBL outl fbl 1e6
CFBL fbl 0 1u
* the latch's inputs on the comparator outputs (a NOR input each: ~2 fF) and the wires
COH outh 0 5f
COL outl 0 5f
.control
set num_threads=1
op
let vhv = v(vh)
let vlv = v(vl)
echo "vh_v = $&vhv"
echo "vl_v = $&vlv"
* a reference that failed to start gives a false, quiet operating point: refuse it
if vhv < 0.4
  echo "jitter: the reference did not start (vh = $&vhv V): no estimate"
  quit 1
end
noise v(vh) VINH dec 20 1k 100meg
noise v(vl) VINH dec 20 1k 100meg
noise v(outh) VINH dec 20 1k 100meg
noise v(outl) VINL dec 20 1k 100meg
* each noise analysis makes two plots, its spectrum and its totals: noise2, 4, 6, 8 hold the totals
setplot const
let nvh = noise2.onoise_total
let nvl = noise4.onoise_total
* each comparator's gain at 1 kHz: its output noise over its input-referred noise there
let gh = noise5.onoise_spectrum[0] / noise5.inoise_spectrum[0]
let gl = noise7.onoise_spectrum[0] / noise7.inoise_spectrum[0]
let nch = noise6.onoise_total / gh
let ncl = noise8.onoise_total / gl
let nchi = noise6.inoise_total
let ncli = noise8.inoise_total
let sv2 = (nvh^2 + nch^2 + nvl^2 + ncl^2) / 2
let sv2i = (nvh^2 + nchi^2 + nvl^2 + ncli^2) / 2
let s = 0.5e-6 / 105.6e-12
let sigma = sqrt(6) * sqrt(sv2) / s * 1e9
let sigmai = sqrt(6) * sqrt(sv2i) / s * 1e9
let uchi = nchi * 1e6
let ucli = ncli * 1e6
echo "gain_hi = $&gh"
echo "gain_lo = $&gl"
echo "comp_hi_in_uv = $&uchi"
echo "comp_lo_in_uv = $&ucli"
echo "sigma_in_ns = $&sigmai"
let uvh = nvh * 1e6
let uvl = nvl * 1e6
let uch = nch * 1e6
let ucl = ncl * 1e6
let ph = nvh^2 / 2 / sv2 * 100
let pl = nvl^2 / 2 / sv2 * 100
let pch = nch^2 / 2 / sv2 * 100
let pcl = ncl^2 / 2 / sv2 * 100
echo "tap_vh_uv = $&uvh"
echo "tap_vl_uv = $&uvl"
echo "comp_hi_uv = $&uch"
echo "comp_lo_uv = $&ucl"
echo "share_tap_vh_pct = $&ph"
echo "share_tap_vl_pct = $&pl"
echo "share_comp_hi_pct = $&pch"
echo "share_comp_lo_pct = $&pcl"
echo "sigma_ns = $&sigma"
.endc
.end
