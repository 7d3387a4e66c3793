* ivr_comp -- continuous-time comparator for the charge-balanced C-to-T converter
* Used twice: "hi" (inp = TS, inn = vh) and "lo" (inp = vl, inn = TS).
* out = VDD when inp > inn, 0 otherwise; rail-to-rail CMOS, drives ~5 fF.
* No hysteresis is built in, and the bench shows none (one toggle per crossing).
*
* How it works:
* - Three gain stages. Each one is a replica of the same current, so each stage
*   trips exactly at the balance point of the stage before it. The systematic
*   offset is below 0.03 mV at every corner, with no ratio to tune.
* - Every high-gain node has a weak diode clamp of a higher-Vt flavour. Far from
*   the threshold, no node is parked at a rail (at tt rest: x ~0.4 V below its
*   1.43 V balance, y ~0.17 V above), so less charge is needed to cross and the
*   delay changes less with the ramp slope (R6).
*   stage 1: nfet_01v8_lvt pair, pfet_01v8_lvt mirror d1 -> x (high-gain node x)
*   replica: M5 copies the d1 current into the nfet diode n5
*   stage 2: pfet x -> y, pulled down by the n5 mirror (y balances at n5)
*   stage 3: nfet y -> z, pulled up by a copy of the d1 current (M10)
*   then a current-starved inverter whose trip (~ an nfet Vgs ~ n5) matches
*   z's balance, and an output inverter.
* - Each clamp pair is symmetric: one clamp on the diode side, one on the gain
*   side. The clamps lower the gain but do not shift the balance point.
* - Series limiters: a 6-unit pfet in the source of each of M5, M6 and M10, gated
*   by vp (one unit at Iref/2). Far from the threshold the stage-2 current is
*   capped at ~1.5 uA; without them M6 would dump ~10 uA into the y clamp.
* Current at 27 C tt: ~3.1 uA with out low (waiting), ~2.0 uA with out high.
.subckt ivr_comp VDD VSS vbn inp inn out
* ---- stage 1 ----
* tail: L=4, W=4 -> k=2 -> 2*Iref = 1.0 uA at 27 C (contract: W = 2k)
XMT  tail vbn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: lvt, W/L = 10, so Vgs ~0.5 V at -20 C and the tail keeps >= 0.1 V
* at a 0.63 V input; L=0.5 keeps node x small
XM1  d1 inp tail VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2  x  inn tail VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pfet unit: W=1 L=0.5 lvt, for low Vsg (headroom for a 1.30 V input at 1.62 V)
XM3  d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4  x  d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamps: regular-Vt pfet diodes, much weaker than the lvt unit at balance; the one
* on x stops x falling to the tail when inp << inn (x rests ~1.04 V at tt);
* the one on d1 keeps the symmetry
XMC1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2 x  x  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- limiter bias: Iref/2 (nfet W=1 L=4, k=0.5) into one pfet unit -> vp ----
XMB  vp vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP vp vp  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* limiters: 6 units at vp -> cap ~6*Iref/2 = 1.5 uA; in triode (tens of mV) near
* balance. All three are identical, so they do not shift the balance. Their
* matching is not critical (small Vsd), so one array each: m=6 mult=6 (mult: see ivr_ref).
XL5  s5  vp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6
XL6  s6  vp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6
XL10 s10 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6
* ---- replica branch: copy of the d1 current into an nfet diode (sets n5) ----
XM5  n5 d1 s5 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet unit: W=0.5 L=0.5 lvt (small gates on y); diode + clamp, as on y
XM8  n5 n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC3 n5 n5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- stage 2: y balances at y = n5 when x = d1 (M6 = M5, M7 = M8) ----
XM6  y  x  s6 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7  y  n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* clamp: keeps y ~0.17 V above balance when inp << inn (instead of at VDD)
XMC4 y  y  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- stage 3: z balances at y = n5 (M9 + M9C = copy of M8 + MC3, M10 = copy of M5) ----
XM10 z  d1 s10 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9  z  y  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9C z  y  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- current-starved inverter: strong nfet; the pull-up is limited by a W=0.42
* L=16 pfet, so the trip sits near an nfet Vgs (z's balance level). A plain
* VDD/2 inverter here would leave ~0.5 mV of offset at ff. ----
XM11L zl VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 z2 z  zl  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 z2 z  VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- output inverter: rail-to-rail into ~5 fF (latch NOR input + wire) ----
XM13 out z2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM14 out z2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire loads: none here; the drawn cell's extraction (build/gds, make layout) gives them
.ends ivr_comp
