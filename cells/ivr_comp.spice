* ivr_comp -- continuous-time comparator for the charge-balanced C-to-T converter
* Used twice: "hi" (inp = TS, inn = vh) and "lo" (inp = vl, inn = TS).
* out = VDD when inp > inn, 0 otherwise; rail-to-rail CMOS, drives the SR latch (~5 fF).
* No hysteresis is built in (no positive feedback anywhere).
*
* How it works (the attempts that led here: the failure note "Comparator offset and R6: from the three-stage mirror comparator to resistor-loaded stages"):
* - Six resistor-loaded differential stages (S1 ... S6), then a symmetric OTA with a replica stage,
*   then three inverters. A resistor-loaded stage has no slewing node: its outputs swing at most 2*I*R
*   and follow the input with a fixed lag R*C, the same at every ramp slope. The gain before the
*   first high-swing node (y) is about 8 * 2.4^5 ~ 600 (tt), so the OTA switches on a step at both
*   calibration ramps and the delay hardly depends on the slope (design review R6).
* - Offset (design review T3, P2): the mirror loads of the old first stage (10.6 of 11.7 mV sigma)
*   are gone; S1's loads are matched res_xhigh_po (1.2 % sigma between the two, ~0.45 mV input-referred),
*   its pair is lvt W=10 L=1 (10 um2, ~2.4 mV sigma). Every later stage's mismatch is divided by the
*   gain before it (S2 by ~8, S3 by ~19, the OTA by ~600).
* - Systematic offset below 0.02 mV at every corner: all stages are symmetric; y balances at the n5
*   diode's level by symmetry (XO5/XO7 copy XO6/XO8), and the replica stage z trips where its nfet,
*   a copy of XO8, carries the n5 current (XZ1 + XZ2 = half the OTA tail, whatever the input).
* - Headroom: S1's loads drop ~0.3 V (27 C), so its pair keeps Vds >= ~0.25 V at a 1.30 V input on
*   1.62 V at ss, 85 C (R5). S2 ... S6 drop ~0.1 V each (low gain per stage: the Miller load of the
*   wiring between successive stages' outputs stays small), so their common mode is near VDD - 0.1 V;
*   the OTA pair is regular-Vt so that it stays saturated under it.
* - Every bias is a copy of vbn (the contract's nfet W=2 L=4 diode at Iref = 0.5 uA PTAT).
* Current at 27 C tt (Iref = 0.5 uA): ~5.0 uA with out low (waiting), ~5.4 uA with out high:
* S1 1.0, S2 ... S6 0.5 each, OTA 0.5 tail + 0.5 in the n5 branch (out low) or the y and z
* branches (out high).
* Resistors: res_xhigh_po w=0.35; l=81 ~600 kOhm (S1), l=54 ~400 kOhm (S2 ... S6) at 27 C tt.
.subckt ivr_comp VDD VSS vbn inp inn out
* ---- S1: input stage, sized for offset; its lag (~10 ns) is the same at every slope ----
* tail: W=4 L=4 = 2 x the vbn diode -> 2*Iref = 1.0 uA
XT1  t1 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair: lvt W=10 L=1 (10 um2: 5.456/sqrt(10)*sqrt(2) = 2.4 mV sigma); W/L = 10 keeps the tail
* saturated at the lo comparator's 0.63 V input (ss, -20 C)
XA1  a1 inp t1 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB1  b1 inn t1 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* loads: ~600 kOhm each, 0.3 V drop at 27 C, gain ~8; kept at w=0.35 for their small capacitance
XRA1 VDD a1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=81
XRB1 VDD b1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=81
* ---- S2: 0.5 uA, ~400 kOhm loads (0.1 V drop, gain ~2.4); pair W=2 L=1 (its ~5.5 mV sigma / 8) ----
XT2  t2 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2  a2 b1 t2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2  b2 a1 t2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRA2 VDD a2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54
XRB2 VDD b2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54
* ---- S3 ... S6: as S2 with small pairs (W=1 L=0.5: little capacitance on the stage before) ----
XT3  t3 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3  a3 b2 t3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3  b3 a2 t3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRA3 VDD a3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54
XRB3 VDD b3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54
XT4  t4 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA4  a4 b3 t4 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4  b4 a3 t4 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRA4 VDD a4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54
XRB4 VDD b4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54
XT5  t5 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA5  a5 b4 t5 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB5  b5 a4 t5 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRA5 VDD a5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54
XRB5 VDD b5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54
XT6  t6 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA6  a6 b5 t6 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB6  b6 a5 t6 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRA6 VDD a6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54
XRB6 VDD b6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=54
* ---- OTA: pair into two pfet diodes (d1, d2: low impedance, no slewing), y = copy of d1 against
* ---- the n5 copy of d2: y rises when inp > inn and balances at n5; rests at 0 V while out is low ----
* tail Iref = 0.5 uA; pair regular-Vt (inputs near VDD - 0.1 V, drains at VDD - ~0.45 V)
XOT  to vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO1  d1 b6 to VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2  d2 a6 to VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet unit lvt W=1 L=0.5: diodes and their 1:1 copies (each copy's current is at most the tail's)
XO3  d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO4  d2 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO5  y  d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO6  n5 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet unit lvt W=0.5 L=0.5: n5 diode and its copy on y
XO8  n5 n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO7  y  n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* clamps: regular-Vt nfet diodes, off at the balance level (n5 ~0.45 V), stop y near 0.7 V when
* inp > inn; one on n5 as well, so that y and n5 stay each other's replica
XC1  y  y  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2  n5 n5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- replica stage: pull-up = half copies of d1 and d2 (their sum is half the tail at any input),
* ---- pull-down = a copy of XO8 at y: z trips at y = n5 (no systematic offset from the trip level) ----
XZ1  z  d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XZ2  z  d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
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
* wire loads: none here (no kit-free capacitor may sit in the cell for LVS); the design runs put
* estimates bench-side (same failure note: 3 fF to ground on every signal node,
* 1.5 fF between each stage output and the next stage's opposite-phase output)
.ends ivr_comp
