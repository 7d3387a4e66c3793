* ivr_comp -- continuous-time comparator for the charge-balanced C-to-T converter
* Used twice: "hi" (inp = TS, inn = vh) and "lo" (inp = vl, inn = TS).
* out = VDD when inp > inn, 0 otherwise; rail-to-rail CMOS, drives ~5 fF.
* No hysteresis (none built in; none seen in the bench).
*
* Idea: three gain stages that are each a replica of one current, so that the
* trip point of every stage sits exactly at the balance point of the stage
* before it (systematic offset ~0 at all corners, no tuning of ratios), and
* every high-gain node has a weak diode clamp of a higher-Vt flavour, so that
* far from the threshold no node is parked at a rail: the nodes stay within
* ~0.1-0.15 V of balance and need little charge to cross -> the delay hardly
* depends on the ramp slope (R6).
*   stage 1: nfet_01v8_lvt pair, pfet_01v8_lvt mirror d1 -> x (high gain node x)
*   stage 2: pfet x -> y, pulled down by a mirror of d1 (via replica M5 -> n5)
*   stage 3: nfet y -> z, pulled up by a copy of the d1 current (M10)
*   then a current-starved inverter whose trip (~n5 level) matches z's
*   balance point, and an output inverter.
* Each clamp pair is symmetric (one on the diode side, one on the gain side),
* so the clamps lower the gain (~13 in stage 1) but do not shift the balance.
* Current (27 C tt): tail 1.5 uA always; + ~0.75 uA in the replica branch when
* inp > inn; ~1.5 uA with out low, ~2.3 uA with out high (see benches/comp.sp).
.subckt ivr_comp VDD VSS vbn inp inn out
* ---- stage 1 ----
* tail: L=4, W=6 -> k=3 -> 3*Iref = 1.5 uA at 27 C (contract: W = 2k)
XMT  tail vbn VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* input pair: lvt, W/L = 10: Vgs ~0.5 V at -20 C leaves the tail >= 0.1 V at 0.63 V in;
* L=0.5 keeps the x node small
XM1  d1 inp tail VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2  x  inn tail VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* PMOS unit W=1 L=0.5 lvt (low Vsg: headroom for 1.30 V input at 1.62 V): diode and mirror
XM3  d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4  x  d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamps: regular-Vt diodes, ~20x weaker than the lvt unit at balance; the one on x
* keeps x within ~0.1 V below balance when inp << inn; the one on d1 keeps symmetry
XMC1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2 x  x  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- replica branch: copy of the d1 current into an NMOS diode (sets n5) ----
XM5  n5 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS unit W=0.5 L=0.5 lvt: small gates on y; diode + clamp copy as on y
XM8  n5 n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC3 n5 n5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- stage 2: y balances exactly at y = n5 when x = d1 (M6 = M5, M7 = M8) ----
XM6  y  x  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7  y  n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* clamp: keeps y within ~0.15 V above balance when inp << inn
XMC4 y  y  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- stage 3: z balances at y = n5 (M9 + M9C = copy of M8 + MC3, M10 = copy of M5) ----
XM10 z  d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9  z  y  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9C z  y  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- current-starved inverter: strong NMOS, pull-up limited by a W=0.42 L=16 PMOS,
* so its trip sits near an NMOS Vgs (~ the n5 level): z's own balance point; this
* removes the offset an ordinary VDD/2 inverter would leave (~0.5 mV at ff) ----
XM11L zl VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 z2 z  zl  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 z2 z  VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- output inverter: rail-to-rail, ~5 fF load (latch NOR input + wire) ----
XM13 out z2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM14 out z2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- wire loads (schematic estimate; left out of LVS) ---
CW1 tail VSS 1f
CW2 d1   VSS 1f
CW3 x    VSS 1f
CW4 n5   VSS 1f
CW5 y    VSS 1f
CW6 z    VSS 1f
CW7 zl   VSS 1f
CW8 z2   VSS 1f
.ends ivr_comp
