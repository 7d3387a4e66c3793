* ivr_ref -- self-biased PTAT current reference for invaric (SKY130, sky130A)
*
* Core: weak/moderate-inversion beta multiplier on its own small node vbx.
*   P1c (48 x W=2 L=8) feeds M1 = the contract's vbn diode (nfet W=2 L=4 carrying Iref);
*   P2c (25 x W=2 L=8, diode at vbx) takes the M2 branch, Iref*25/48;
*   M2 = 4 units W=2 L=4 over Rref = 2 series units (~300 kOhm):
*   Iref = r*n*VT*ln(4*r)/Rref with r = 48/25, about 0.51 uA at 27 C tt (PTAT over a resistor
*   of TC about -2.5e-3/K: 0.44 uA at -20 C, 0.60 uA at 85 C).
*   Resistor unit: res_xhigh_po w=1.41 l=101.5 (~150 kOhm), the same unit as ivr_ladder's Rw
*   (2 units) and R_L (5 units); all 9 units sit interdigitated in one common-centroid array
*   with end dummies, so VH-VL = I*Rw tracks Rref over process and temperature.
* vbp: the contract's diode, 384 mirror units (pfet W=2 L=16, the per-unit current of a 96-unit
*   diode at Iref), carrying ~3.84*Iref from 4 Mv units (their drain at 0.19 V against M1's
*   0.63 V), outside the core loop. vbp's ~110 pF of mirror gates settle with the diode's gm: at
*   Iref (96 units) the time constant was ~7 us and the reference missed its 50 us start-up at ss
*   and ss_hot; four times the current gives four times the gm for ~1.5x the gate load
*   (docs/failures/ref-startup-slow.md).
* vbpc, vbnc: composite-diode cascode biases (see below).
* Supply current: Iref + 0.52*Iref + 3.84*Iref + 2*Iref/8 + start-up (~40 nA) = about 5.6*Iref,
*   2.9 uA at tt by these ratios (Iref is PTAT over a falling resistor).
*
* Ports: VDD VSS vbp vbpc vbn
.subckt ivr_ref VDD VSS vbp vbpc vbn

* ---- core: P1c:P2c = 48:25 (W=2 L=8 units; L=8 keeps CLM ~0.2 %/0.18 V, small gate area keeps
*      the core node vbx fast).
* Arrays of parallel units (m=N) share one mismatch draw; each also carries mult=N, which the kit's
* models use only in their mismatch terms (delvto ... /sqrt(l*w*mult), read in the model text), so
* that one draw has the spread of N independent units' sum: for an array's current, the only thing
* that reaches another block, the same distribution as N separate devices, at no extra simulation
* cost (review of the first cut, Q7).
XP1c vbn vbx VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 m=48 mult=48 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2c vbx vbx VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 m=25 mult=25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M1: the contract's vbn diode (W=2 L=4 carrying Iref)
XM1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M2: 4 units (the beta-multiplier ratio), each drawn on its own so each mismatches on its own
XM2_0 vbx vbn nr VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_1 vbx vbn nr VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_2 vbx vbn nr VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_3 vbx vbn nr VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Rref: 2 series units of the shared array (interdigitated with ivr_ladder's Rw and R_L)
XRref0 nr rr1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRref1 rr1 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5

* ---- vbp: the contract's diode (384 mirror units) fed by Mv, 4 M1 copies, under an NMOS cascode Mvc
*      (Mv's drain held at ~0.19 V whatever VDD does: the bare L=4 copy moved 6 %/V)
XP2 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 m=384 mult=384 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMv mvd vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvc vbp vbnc mvd VSS sky130_fd_pr__nfet_01v8 W=32 L=1 m=4 mult=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* NMOS cascode bias vbnc: core PMOS copy (6/48 of P1c, ~Iref/8) into a composite NMOS diode
*   (Nca long, in triode, under Ncb): vbnc ~0.70 V at tt
XPn vbnc vbx VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNca yc vbnc VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNcb vbnc vbnc yc VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- cascode bias vbpc: Iref/8 sink (W/L 1/16 against M1's 1/2) into a composite PMOS diode
*      (Pa in triode under Pb, common gate): mirror-unit source-drain ~180 mV tt
XNb vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPa x vbpc VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb vbpc vbpc x VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- start-up 1, core: Cdet holds d low at power-up -> st high -> Ms pulls vbx down; Pdet
*      (4 core units, ~Iref/12 wanted) then beats Ndet (8 series M2 units on nr, ~Iref/64):
*      d high, st low, Ms off. Running, the branch carries the Ndet current (~8 nA).
XPdet d vbx VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNd0 d vbn nd1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNd1 nd1 vbn nd2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNd2 nd2 vbn nd3 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNd3 nd3 vbn nd4 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNd4 nd4 vbn nd5 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNd5 nd5 vbn nd6 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNd6 nd6 vbn nd7 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNd7 nd7 vbn nr VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCdet d VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* inverters: L=2 devices limit the crossing current while d, d2 pass mid-rail
XPi st d VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNi st d VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs vbx st VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- start-up 2, vbp/vbpc: Cdet2 holds d2 low -> st2 high -> Mb pulls the ~110 pF vbp net down
*      (~12 uA) and Ms2 pulls vbpc down (cascodes fully on). When the vbp diode carries ~1/4 of
*      its final current, Pdet2 (24 mirror units, Iref/4 wanted) beats Ndet2 (16 series M1
*      units, ~Iref/16): d2 high, st2 low; Mv finishes the approach. Running: ~Iref/16 (~30 nA).
XPdet2 d2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 m=24 mult=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe0 d2 vbn ne1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe1 ne1 vbn ne2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe2 ne2 vbn ne3 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe3 ne3 vbn ne4 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe4 ne4 vbn ne5 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe5 ne5 vbn ne6 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe6 ne6 vbn ne7 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe7 ne7 vbn ne8 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe8 ne8 vbn ne9 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe9 ne9 vbn ne10 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe10 ne10 vbn ne11 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe11 ne11 vbn ne12 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe12 ne12 vbn ne13 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe13 ne13 vbn ne14 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe14 ne14 vbn ne15 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe15 ne15 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cdet2 (~20 fF MIM) and Cdet (~50 fF) hold d2, d low at power-up, before any current flows
XCdet2 d2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XPi2 st2 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNi2 st2 d2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Mb: W=0.84 L=8 pulls ~12 uA; the 4x vbp diode takes its undershoot back within a few us (half
* this pull, or a quarter, settled later: docs/failures/ref-startup-slow.md)
XMb vbp st2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs2 vbpc st2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- wire loads (schematic estimate; left out of LVS) ---
Cw_vbp vbp VSS 30f
Cw_vbpc vbpc VSS 20f
Cw_vbn vbn VSS 20f
Cw_vbx vbx VSS 10f
Cw_nr nr VSS 10f
.ends ivr_ref
