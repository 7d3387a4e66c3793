invaric swq: charge that the switch's steering edges move into the timing node
* The timing node is held at VH by a voltage source whose current is integrated over each edge. The
* 2Io sink (1 uA) hangs on isink; q rises at 0.2 us (sink joins the timing node: the VH crossing; the
* run starts from the operating point) and falls 2 us later (sink parked on the dump diode: the VL side), with the latch's 0.2 ns edges, qb the inverse.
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

.param t1=0.2u t2=2.2u e=0.2n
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
* docs/cpu-time.md); 2 ns moved q_off by 0.04 fC, not taken. Stopped 0.55 us after the second edge
* (2.75 us in place of 4: the edges at 0.2 and 2.2 us in place of 1 and 3 gave the same charges to
* 0.00001 fC; 1 us between them moved q_off by 0.011 fC: docs/cpu-time.md, levers of the comparator-current issue)
tran 1n 2.75u 0 1n
* i(VTN): current from tnh into tn, i.e. what the node gives to the switch
let tw = 0.5u
meas tran ion find i(VTN) at=0.7u
meas tran ioff find i(VTN) at=2.7u
meas tran qa integ i(VTN) from=0.195u to=0.7u
meas tran qb integ i(VTN) from=2.195u to=2.7u
* charge into the node (positive: the node gains) beyond the steady currents
let q_on_fc = -(qa - ion*(0.7u - 0.195u))*1e15
let q_off_fc = -(qb - ioff*(2.7u - 2.195u))*1e15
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
