invaric swq: charge that the switch's steering edges move into the timing node
* The timing node is held at VH by a voltage source whose current is integrated over each edge. The
* 2Io sink (1 uA) hangs on isink; q rises at 1 us (sink joins the timing node: the VH crossing) and falls
* at 3 us (sink parked on the dump diode: the VL side), with the latch's 0.2 ns edges, qb the inverse.
* REF is selected with its 10 pF pin. ts drives its real next stage: the two comparators (hi: inp = ts,
* lo: inn = ts), biased by the bias stand-in of the compcal bench.
* Figures (charge into the timing node, fC; the sink's steady 1 uA taken out): q_on_fc over 0.5 us from
* q's rise, q_off_fc from q's fall, q_edge_max_fc = the larger magnitude, i_after_ua = the sink's
* current from the node 0.5 us after q rises (1 uA expected).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/ivr_switch.spice
.include cells/ivr_comp.spice

VDD vdd 0 {vdd}
BVH vh 0 V=1.05*(temper+273.15)/300.15
BVL vl 0 V=0.75*(temper+273.15)/300.15
.subckt vbnsrc vdd vss vbn
Bib vdd vbn I=0.5u*(temper+273.15)/300.15
XD vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vbnsrc
XB vdd 0 vbn vbnsrc

.param t1=1u t2=3u e=0.2n
VQ q 0 PWL(0 0 {t1} 0 {t1+e} {vdd} {t2} {vdd} {t2+e} 0)
VQB qb 0 PWL(0 {vdd} {t1} {vdd} {t1+e} 0 {t2} 0 {t2+e} {vdd})
* the timing node held at VH; its source's current is what the switch takes from the node
BTN tnh 0 V=1.05*(temper+273.15)/300.15
VTN tnh tn 0
XSW vdd 0 q qb isink tn ts 0 vdd 0 sens ref dum ivr_switch
ISK isink 0 1u
CREF ref 0 10p
CSENS sens 0 10p
CDUM dum 0 1p
XCH vdd 0 vbn ts vh s ivr_comp
XCL vdd 0 vbn vl ts r ivr_comp

.save v(q) i(VTN) v(isink)
.control
set num_threads=1
* 1 ns largest step: q_on and q_off within 0.0006 fC of their 0.2 ns figures at tt (3.4699 and -3.1678
* against 3.4703 and -3.1673 fC), for 4.2 CPU-s against 12.8 (ngspice by hand on the model bench's deck;
* docs/cpu-time.md)
tran 1n 4u 0 1n
* i(VTN): current from tnh into tn, i.e. what the node gives to the switch
let tw = 0.5u
meas tran ion find i(VTN) at=1.5u
meas tran ioff find i(VTN) at=3.5u
meas tran qa integ i(VTN) from=0.995u to=1.5u
meas tran qb integ i(VTN) from=2.995u to=3.5u
* charge into the node (positive: the node gains) beyond the steady currents
let q_on_fc = -(qa - ion*(1.5u - 0.995u))*1e15
let q_off_fc = -(qb - ioff*(3.5u - 2.995u))*1e15
let q_edge_max_fc = abs(q_on_fc)
if abs(q_off_fc) gt q_edge_max_fc
  let q_edge_max_fc = abs(q_off_fc)
end
let i_after_ua = ion*1e6
echo "q_on_fc = $&q_on_fc"
echo "q_off_fc = $&q_off_fc"
echo "q_edge_max_fc = $&q_edge_max_fc"
echo "i_after_ua = $&i_after_ua"
.endc
.end
