* ivr_ladder -- threshold ladder for invaric (SKY130, sky130A)
*
* Cascoded PMOS copy of Iref (96 mirror units W=2 L=16 at vbp, cascode 12 x W=4 L=1 at vbpc =
* W/L 1/2 per unit as the contract's rule; the same device as the 8-unit cascodes elsewhere so
* that ivr_ref's vbpc suits both) into Rw + R_L in series to VSS:
*   vh = I*(Rw + R_L) ~ 1.02 V, vl = I*R_L ~ 0.73 V at 27 C tt (I = vbp diode current ~0.49 uA),
*   window I*Rw ~ 0.29 V; 0.85/1.19 V at 85 C, 0.61/0.86 V at -20 C.
* Resistors: the shared res_xhigh_po unit (w=1.41 l=101.5, ~150 kOhm), Rw = 4 units,
* R_L = 10 units, interdigitated with ivr_ref's two Rref units in one array (common centroid,
* dummies at the ends), so VH-VL = Iref*Rw tracks Rref over process and temperature.
* Each tap decoupled by a 45 x 45 um MIM (~4.1 pF) to VSS.
* Supply current: one vbp-diode current (~0.49 uA at tt).
*
* Ports: VDD VSS vbp vbpc vh vl
.subckt ivr_ladder VDD VSS vbp vbpc vh vl
* mirror: 96 units (Iref); m= shares one mismatch draw across the array
XPm sm vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 m=96 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode: 12 x (W=4 L=1) = W/L 48 = 1/2 per mirror unit
XPc vh vbpc sm VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Rw: 4 series units between vh and vl
XRw1 vh w1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRw2 w1 w2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRw3 w2 w3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRw4 w3 vl VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
* R_L: 10 series units from vl to VSS
XRl1 vl l1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRl2 l1 l2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRl3 l2 l3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRl4 l3 l4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRl5 l4 l5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRl6 l5 l6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRl7 l6 l7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRl8 l7 l8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRl9 l8 l9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
XRl10 l9 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.5
* tap decoupling, >= 4 pF each
XCh vh VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCl vl VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* --- wire loads (schematic estimate; left out of LVS) ---
Cw_vh vh VSS 50f
Cw_vl vl VSS 50f
Cw_sm sm VSS 10f
.ends ivr_ladder
