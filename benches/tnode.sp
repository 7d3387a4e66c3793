invaric tnode: the timing node's own capacitance Cs and its leakage If, for the model
* The model bench's block run for the timing node (scripts/model.tcl; no row of its own). ivr_mirror at
* code 29 charges tn, biased by mirror.sp's PTAT stand-in (0.5 uA at 27 C, times T / 300.15 K);
* ivr_switch with q low (the sink parked on its dump diode, the 2Io sink a stand-in source) and REF
* selected, whose pin carries nothing of its own (no capacitor, no pad stray): everything the node moves
* besides the pin is on it, Cint, the gates' and the mirror's junctions, the two comparators on ts (their
* real loads, biased by the compcal stand-in), the core's wire estimates on tn and ts. A source holds tn:
* at 0.9 V for 1.5 us (the run starts from the operating point), then a ramp of 0.05 V/us to 1.0 V, held;
* at 4.5 us q rises (the sink joins the node, as while OUT is high), held at 1.0 V to 7.5 us (3 us after
* the edge: 1 us gave csdis 1.5 % high), then a ramp of -0.05 V/us back to 0.9 V. Its current
* is Io - If at 0.9 V (the net charging current the node would get) and the node's capacitance times the
* slope on top during each ramp:
*   cs_pf     = the charging phase's: (held current - current during the ramp) / slope
*   csdis_pf  = the discharging phase's, the sink's drain (isink) now on the node too
*   inet_na   = the current at 0.9 V (Io - If)
* The model bench takes If as the mirror block run's Io at code 29 (mirror.sp: the same bias stand-in,
* io held at the same 0.9 V) less inet_na. A second mirror here, its io into a source, gave the same Io
* as mirror.sp to 0.01 nA at tt (495.02 nA both, If under 10 pA), and this run took 63.4 CPU-s with it
* against 26.0 without (the model bench at tt on the drawn mirror, the same figures); in a mismatch
* sample either way compares two draws of the mirror.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/ivr_mirror.spice
.include cells/ivr_switch.spice
.include cells/ivr_comp.spice

VDD vdd 0 {vdd}
* ---- mirror.sp's bias stand-in: Iref into a diode of 96 mirror units, vbpc from a weak PMOS diode
biref vbp 0 I=0.5u*(temper+273.15)/300.15
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=16 m=96 ad=0.58 as=0.58 pd=4.58 ps=4.58
bibc vbpc 0 I=0.5u*(temper+273.15)/300.15
xpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- code 29: segments 0..2 and bins 0 and 2 high, through the logic's 1 kOhm
ETH th 0 vdd 0 1
RS0 th seg0 1k
RS1 th seg1 1k
RS2 th seg2 1k
RB0 th bin0 1k
RB2 th bin2 1k
RS3 seg3 0 1k
RS4 seg4 0 1k
RS5 seg5 0 1k
RS6 seg6 0 1k
RB1 bin1 0 1k
* the node's mirror: io onto tn; isink held near where the sink's switch holds it
XM vdd 0 vbp vbpc seg0 seg1 seg2 seg3 seg4 seg5 seg6 bin0 bin1 bin2 tn isk ivr_mirror
* ---- the switch: q low until 4.5 us, then high (5 ns edges, through the latch's drive as 1 kOhm); REF
* ---- selected, its pin bare
VQ q0 0 PWL(0 0 4.5u 0 4.505u {vdd})
VQB qb0 0 PWL(0 {vdd} 4.5u {vdd} 4.505u 0)
RQ q0 q 1k
RQB qb0 qb 1k
ESR sr 0 vdd 0 1
RSR sr selr 1k
RSS sels 0 1k
RSD seld 0 1k
XSW vdd 0 q qb isk tn ts sels selr seld pins pinr pind ivr_switch
CWTN tn 0 40f
CWTS ts 0 20f
CWIS isk 0 20f
* ---- the comparators on ts, each on its tap (ideal PTAT taps), biased by the compcal stand-in
BVH vh 0 V=1.05*(temper+273.15)/300.15
BVL vl 0 V=0.75*(temper+273.15)/300.15
.subckt vbnsrc vdd vss vbn
Bib vdd vbn I=0.5u*(temper+273.15)/300.15
XD vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vbnsrc
XB vdd 0 nb vbnsrc
XCH vdd 0 nb ts vh s ivr_comp
XCL vdd 0 nb vl ts r ivr_comp
* ---- the source on tn
VTN tn 0 PWL(0 0.9 1.5u 0.9 3.5u 1.0 7.5u 1.0 9.5u 0.9)
.save i(VTN) v(tn) v(pinr)
.control
set num_threads=1
* 50 ns largest step over 9.5 us (20 ns over 12 us before, its first hold 2.5 us longer): cs_pf within
* 0.01 %, csdis_pf within 0.05 % of the old deck's figures at the four corners and on five seeds,
* inet_na unchanged, for 4.7 CPU-s against 8.7 at tt (docs/cpu-time.md, levers of the comparator-current issue; 20 ns was within 0.007 % of
* 5 ns, docs/cpu-time.md)
tran 50n 9.5u 0 50n
* the current that the source takes from tn (positive: the node gives it): -i(VTN) is what flows in
meas tran ihold avg i(VTN) from=1u to=1.5u
meas tran iramp avg i(VTN) from=2.5u to=3.5u
meas tran ihold2 avg i(VTN) from=6.5u to=7.5u
meas tran iramp2 avg i(VTN) from=8.5u to=9.5u
let cs_pf = (-(iramp - ihold)) / 0.05e6 * 1e12
let csdis_pf = (iramp2 - ihold2) / 0.05e6 * 1e12
echo "csdis_pf = $&csdis_pf"
let inet_na = ihold * 1e9
echo "cs_pf = $&cs_pf"
echo "inet_na = $&inet_na"
.endc
.end
