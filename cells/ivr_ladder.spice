* ivr_ladder -- threshold ladder for invaric (SKY130, sky130A)
*
* Cascoded PMOS copy of 2*Iref (192 mirror units W=2 L=16 at vbp, cascode 24 x W=4 L=1 at vbpc =
* W/L 1/2 per unit as the contract's rule; the same device as the 8-unit cascodes elsewhere so
* that ivr_ref's vbpc suits both) into Rw + R_L in series to VSS:
*   vh = I*(Rw + R_L) ~ 1.02 V, vl = I*R_L ~ 0.73 V at 27 C tt (I = 2*Iref,
*   ~0.98 uA), window I*Rw ~ 0.29 V; 0.85/1.19 V at 85 C, 0.61/0.86 V at -20 C.
* Twice the first cut's current into half its resistance: the same taps and the same K (K = 2 Rw I /
* Io per pF), with half the taps' time constant against their 4 pF (ref_startup: at Iref into
* 4 + 10 units the taps alone took ~14 us per time constant; docs/failures/ref-startup-slow.md).
* Resistors: the shared res_xhigh_po unit (w=1.41 l=101.5, ~150 kOhm), Rw = 2 units,
* R_L = 5 units, interdigitated with ivr_ref's two Rref units in one array (common centroid,
* dummies at the ends), so VH-VL = I*Rw tracks Rref over process and temperature.
* Each tap decoupled by a 45 x 45 um MIM (~4.1 pF) to VSS.
* Supply current: 2*Iref, ~0.98 uA at tt.
* Ports: VDD VSS vbp vbpc vh vl
.subckt ivr_ladder VDD VSS vbp vbpc vh vl
* mirror: 192 units (2*Iref), against the Io array's units in K (K = 2 Rw I / Io); mult=192 gives the
* array's one mismatch draw the spread of 192 units' sum (see ivr_ref)
XPm sm vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 m=192 mult=192 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode: 24 x (W=4 L=1) = W/L 96 = 1/2 per mirror unit
XPc vh vbpc sm VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Rw: 2 series units between vh and vl
XRw1 vh w1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRw2 w1 vl VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
* R_L: 5 series units from vl to VSS
XRl1 vl l1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRl2 l1 l2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRl3 l2 l3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRl4 l3 l4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRl5 l4 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
* tap decoupling, >= 4 pF each
XCh vh VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCl vl VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* --- wire loads (schematic estimate; left out of LVS) ---
Cw_vh vh VSS 50f
Cw_vl vl VSS 50f
Cw_sm sm VSS 10f
.ends ivr_ladder
