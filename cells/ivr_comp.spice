* ivr_comp -- continuous-time comparator for the charge-balanced C-to-T converter
* Used twice: "hi" (inp = TS, inn = vh) and "lo" (inp = vl, inn = TS).
* out = VDD when inp > inn, 0 otherwise; rail-to-rail CMOS, drives the SR latch (~5 fF).
* No hysteresis is built in (no positive feedback anywhere).
*
* How it works (the attempts that led here: the failure notes "Comparator offset and R6: from the
* three-stage mirror comparator to resistor-loaded stages" and "The comparator at 3 uA"):
* - Five resistor-loaded differential stages (S1 ... S5), then a symmetric OTA, a replica stage and
*   three inverters. A resistor-loaded stage has no slewing node: its outputs swing at most 2*I*R and
*   follow the input with a fixed lag R*C, the same at every ramp slope. R6 comes from the stages whose
*   input is neither a slow ramp (lag R*C) nor a step (R*C*ln 2) at the calibration ramps: about
*   2 * R*C / ln(gain a stage) in all, so the late stages keep a short R*C: less current paid by less
*   capacitance (small pairs, no clamps) and by fewer stages, not more. Gain before the first
*   slewing node (y), ac at balance on the extracted cell: 5.6 (S1) * 3.5 (S2) * 3.2^3 = 620 at tt, 440 at ff, 690 at ss;
*   enough for the OTA to switch on a step at both calibration ramps at every corner (design review R6).
* - Offset (design review T3, P2): S1's loads are matched res_xhigh_po (one strip each, 110 um,
*   ~1 % sigma between the two, ~0.4 mV input-referred), its pair is lvt W=10 L=1 (10 um2, ~2.4 mV
*   sigma); S2's pair (W=2 L=1, ~5.5 mV) is divided by S1's gain (5.6), S3's (W=0.5 L=0.5, ~15 mV) by ~20.
* - Systematic offset below 0.02 mV at every corner (drawn, static: 6 to 16 uV): the stages are symmetric; y balances at the n5
*   diode's level by symmetry (XO5/XO7 copy XO6/XO8), and the replica stage z trips near y = n5.
* - Headroom (op, schematic, inputs equal): S1's loads drop ~0.22 V at 27 C tt, 0.29 V at ss, 85 C, where
*   a 1.30 V input on 1.62 V leaves S1's pair 0.51 V of Vds (a1 1.33 V, t1 0.81 V: R5); at the lo
*   comparator's 0.63 V input (ss, -20 C) S1's tail keeps 0.17 V. S2 ... S5 drop ~0.15 V each, so
*   their common mode is near VDD - 0.15 V (their pairs keep ~0.6 V); the OTA pair is regular-Vt so
*   that it stays saturated under it (0.58 V of Vds at ss, 85 C).
* - Every bias is a copy of vbn (the contract's nfet W=2 L=4 diode at Iref = 0.5 uA PTAT). Fractions
*   by width at L=4 (op at 0.7 V drain, against the W=2 L=4 diode, tt / ss / ss_hot / ff):
*   W=1.2: 0.55 / 0.52 / 0.53 / 0.57 Iref; W=1.5: 0.72 / 0.70 / 0.71 / 0.74 Iref.
* Current at 27 C tt (Iref = 0.5 uA), from a transient (inputs 0.1 V apart, vbn from the PTAT stand-in):
* 2.78 uA out low, 2.42 uA out high, schematic and extracted alike (runs idd/after_sch, idd/after_drawn
* of the 3 uA issue; 4.97 / 5.37 uA before). By branch (op, tt): S1 0.54 uA (two tail fingers W=1.2),
* S2 ... S5 0.37 uA each (W=1.5), OTA tail 0.37 uA, plus out low the n5 branch (0.39 uA) or out high
* the replica's pull-up (0.04 uA; y then rests at VDD, so its branch carries nothing).
* Resistors: res_xhigh_po w=0.35, every load l=110 (~0.81 MOhm at 27 C tt): 10 loads (and S1's two
* dummy strips in the layout).
.subckt ivr_comp VDD VSS vbn inp inn out
* ---- S1: input stage, sized for offset; its lag (~20 ns drawn, tt) is the same at every slope ----
* tail: two fingers W=1.2 L=4 (as drawn): 2 x 0.55 Iref = 1.1 Iref ~ 0.55 uA
XT1A t1 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XT1B t1 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
* pair: lvt W=10 L=1 (10 um2: 5.456/sqrt(10)*sqrt(2) = 2.4 mV sigma); W/L = 10 keeps the tail
* saturated at the lo comparator's 0.63 V input (ss, -20 C)
XA1  a1 inp t1 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB1  b1 inn t1 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* loads: ~0.81 MOhm each, ~0.22 V drop at 27 C, gain 5.6
XRA1 VDD a1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=110
XRB1 VDD b1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=110
* ---- S2: 0.72 Iref (W=1.5 L=4), 0.81 MOhm loads (0.15 V drop, gain 3.5; S3 ... S5 3.2);
* ---- pair W=2 L=1 (its ~5.5 mV sigma / 5.6) ----
XT2  t2 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XA2  a2 b1 t2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2  b2 a1 t2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRA2 VDD a2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=110
XRB2 VDD b2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=110
* ---- S3 ... S5: as S2 with small pairs (W=0.5 L=0.5: little capacitance on the stage before, whose
* ---- lag sets R6) ----
XT3  t3 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XA3  a3 b2 t3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3  b3 a2 t3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRA3 VDD a3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=110
XRB3 VDD b3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=110
XT4  t4 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XA4  a4 b3 t4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB4  b4 a3 t4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRA4 VDD a4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=110
XRB4 VDD b4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=110
XT5  t5 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XA5  a5 b4 t5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB5  b5 a4 t5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRA5 VDD a5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=110
XRB5 VDD b5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=110
* ---- OTA: pair into two pfet diodes (d1, d2: low impedance, no slewing), y = copy of d1 against
* ---- the n5 copy of d2: y rises when inp > inn and balances at n5; rests at 0 V while out is low ----
* tail 0.72 Iref (W=1.5 L=4); pair regular-Vt (inputs near VDD - 0.15 V, drains at VDD - ~0.45 V)
XOT  to vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XO1  d1 b5 to VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO2  d2 a5 to VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pfet diodes lvt W=1 L=0.5; their copies W=0.7: at the copies' larger drain voltage (channel-length
* modulation at L=0.5) they carry about the diode's current, no more
XO3  d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO4  d2 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO5  y  d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XO6  n5 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.7 L=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
* nfet unit lvt W=0.5 L=0.5: n5 diode and its copy on y (no clamps: y rests at VDD while out is high,
* which takes its branch's current away, and the clamps' capacitance slowed y)
XO8  n5 n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO7  y  n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- replica stage: pull-up = weak copies of d1 and d2 (W=0.42 L=1: their sum is a fixed part of the
* ---- tail at any input), pull-down = a copy of XO8 at y: z trips near y = n5 ----
XZ1  z  d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZ2  z  d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZ3  z  y  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- three inverters: z falls when inp > inn; sharp edges for the latch (its NOR trips below
* ---- VDD/2, so a slow out would let the latch move before out crossed VDD/2) ----
XI1  z1 z  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2  z1 z  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3  z2 z1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4  z2 z1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter: rail-to-rail into ~5 fF (latch NOR input + wire)
XI5  out z2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI6  out z2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ivr_comp
