* ivr_switch: steering of the 2Io sink, and the three pin channels with force and sense gates.
*
* q = 1 (discharge): the sink's drain isink is joined to the timing node tn, so tn falls at
*   (2Io - Io)/C while Io keeps charging it; q = 0: isink is joined to the dump node instead, an lvt
*   PMOS diode from VDD that holds it near VH (0.95 V at tt), so the sink never stops, its cascode
*   never collapses, and isink barely moves when it rejoins tn. Both steering gates are
*   transmission gates driven by q and qb from the latch: around mid-rail both conduct a little
*   (make before break).
* Channels SENS, REF, DUM: each has a force gate tn-pin (carries the current) and a sense gate
*   pin-ts (carries none: the comparators' gates only), one-hot by sel_*. The force gate's
*   on-resistance is outside the sensed loop, so it leaves no term in K (design review R1). The three
*   channels are identical, side by side, so REF and DUM differ only by what is outside their pins (R4).
*   DUM is brought out to its own pin, with REF's pad and route but no capacitor: with - without is the
*   10 pF alone, REF's pin stray cancelling DUM's (second review, case 1).
* Cint: 2 pF of kit MIM on tn bounds the ramp to about 0.1 V/us with DUM selected, keeping the
*   comparator overshoot small.
* Ports: VDD VSS q qb isink tn ts sel_sens sel_ref sel_dum sens ref dum
.subckt ivr_switch VDD VSS q qb isink tn ts sel_sens sel_ref sel_dum sens ref dum
* --- gates: lvt transmission gates, N W=2 L=0.35 with P W=4 L=0.35. With regular-Vt devices (first cut:
* --- W=1 L=0.5) both halves were nearly off at mid-rail on 1.62 V, cold: Ron 1.4 MOhm, 0.7 V of drop at
* --- 0.5 uA (docs/failures/switch-ron-midrail.md). These stay under 5 kOhm from 0.63 to 1.25 V at every
* --- corner; off leakage with 0.3 V across is under 1 pA at ff 85 C (DC check, tt/ss/ff).
* --- steering pair
XMSN isink q tn VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP isink qb tn VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN isink qb dump VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP isink q dump VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- dump load: lvt PMOS diode at 2Io = 1 uA, W/L = 1/4: it holds the parked sink's drain at 0.95 V
* --- (tt, 27 C, 1.8 V; 0.87 V ss, 1.03 V ff; 0.90 V at -20 C, 1.01 V at 85 C, DC runs of the diode
* --- alone), near VH, so isink moves little when it joins tn at the VH crossing. The first cut's
* --- regular-Vt diode held it at 0.50 V: the jump of isink's capacitance (the sink's cascode) took
* --- 0.17 pC from tn at each VH crossing, 1.6 mV on a 100 pF sensor.
XMDL dump dump VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- channel SENS: force gate as the steering pair; sense gate lvt N W=0.84 P W=1.68 L=0.35 (it carries
* --- no current: only the comparators' gates and its own junctions load it)
XISB sel_sens selb_sens VDD VSS ivr_switch_inv
XFSN tn sel_sens sens VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFSP tn selb_sens sens VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSSN ts sel_sens sens VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSSP ts selb_sens sens VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
* --- channel REF (same devices, same orientation)
XIRB sel_ref selb_ref VDD VSS ivr_switch_inv
XFRN tn sel_ref ref VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFRP tn selb_ref ref VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRN ts sel_ref ref VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSRP ts selb_ref ref VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
* --- channel DUM (same devices, same orientation)
XIDB sel_dum selb_dum VDD VSS ivr_switch_inv
XFDN tn sel_dum dum VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFDP tn selb_dum dum VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSDN ts sel_dum dum VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSDP ts selb_dum dum VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
* --- Cint: 31.5 x 31.5 um of MIM, 2.0 pF (2 fF/um2); top plate (c0) on tn
XCINT tn VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
* wire loads: none here; the drawn cell's extraction (build/gds, make layout) gives them
.ends ivr_switch

* Local gate-drive inverter for a channel select (minimum-size: it drives two small gates).
.subckt ivr_switch_inv a y VDD VSS
XP y a VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN y a VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ivr_switch_inv
