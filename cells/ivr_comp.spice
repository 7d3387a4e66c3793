* ivr_comp -- continuous-time comparator for the charge-balanced C-to-T converter
* Used twice: "hi" (inp = TS, inn = vh) and "lo" (inp = vl, inn = TS).
* out = VDD when inp > inn, 0 otherwise (rail-to-rail CMOS, drives ~5 fF).
* Stage 1: nfet_01v8_lvt pair, pfet_01v8_lvt mirror load (lvt on both sides so
*          the input range reaches 1.30 V at 1.62 V / 85 C and the tail keeps
*          >= 0.1 V at 0.63 V / -20 C).
* Stage 2: pfet_01v8_lvt common source with an nfet current-sink load.
* Stage 3: three static inverters (gain near the trip point, sharp edges).
* Bias: vbn from ivr_ref (nfet_01v8 W=2 L=4 diode at Iref); tails W = 2k, L = 4.
.subckt ivr_comp VDD VSS vbn inp inn out
* ---- stage 1 ----
* tail: W=4 L=4 -> k=2 -> 2*Iref = 1.0 uA at 27 C
XMT  tail vbn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: W/L = 10 keeps Vgs ~0.5 V at -20 C (weak inversion at 0.5 uA each)
XM1  d1 inp tail VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2  x  inn tail VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* mirror load: small area keeps node x small; lvt keeps Vsg low (headroom at 1.62 V)
XM3  d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4  x  d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- stage 2 ----
* common source: 2x M4 -> 1.0 uA at balance, equal to the sink (no systematic offset)
XM6A y  x  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6B y  x  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink: W=4 L=4 -> 2*Iref = 1.0 uA; long L for high stage-2 gain
XM7  y  vbn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- stage 3: inverters ----
* first inverter minimum size: least load on y
XM8  z1 y VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9  z1 y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 z2 z1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM11 z2 z1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 out z2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM13 out z2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- wire loads (schematic estimate; left out of LVS) ---
CW1 tail VSS 1f
CW2 d1   VSS 1f
CW3 x    VSS 1f
CW4 y    VSS 1f
CW5 z1   VSS 1f
CW6 z2   VSS 1f
.ends ivr_comp
