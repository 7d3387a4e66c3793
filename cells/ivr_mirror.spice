* ivr_mirror -- trimmed cascoded PMOS current mirror with a cascoded 1:2 NMOS sink (invaric, SKY130)
*
* io    : sources Io = m(code)*Iref, m = (67 + code)/96, code = 8*#seg + 4*bin2 + 2*bin1 + bin0
*         (seg0..seg6 thermometer: seg_k = 1 when code[5:3] > k). 1 unit = Iref/96.
* isink : sinks 2*Io (current into the pin) for V(isink) >= ~0.5 V.
* Two identical arrays of 130 separate W=2 L=16 units (67 always on + 7x8 segments + 4+2+1 binary),
* one device each so that every unit draws its own mismatch; array A feeds io, array B feeds the
* diode of the NMOS 1:2 sink, so 2Io tracks Io at every code. Layout (layout/ivr_mirror.py): A and B
* units interleaved A B B A along each row; every group's rows centred on the array's middle row.
* A unit group that is trimmed off is steered (behind its cascode) to VSS through a PMOS whose
* gate is at 0 V: the cascode drain then sits at one |Vgs| with body effect (~1 V), inside the io range,
* so the cascode and its units stay saturated and the current through vbp never changes.
* Trim lines are 0/VDD from logic; one local inverter per line makes the complement.
*
* Ports: VDD VSS vbp vbpc seg0 seg1 seg2 seg3 seg4 seg5 seg6 bin0 bin1 bin2 io isink
.subckt ivr_mirror VDD VSS vbp vbpc seg0 seg1 seg2 seg3 seg4 seg5 seg6 bin0 bin1 bin2 io isink

* --- local inverters: trim line -> complement (drives the io-side switches, active low) ---
* no static current; L=0.5 (not 0.15) cuts the leakage at ff 85 C; the lines change rarely
XINVP_seg0 seg0_b seg0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_seg0 seg0_b seg0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP_seg1 seg1_b seg1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_seg1 seg1_b seg1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP_seg2 seg2_b seg2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_seg2 seg2_b seg2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP_seg3 seg3_b seg3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_seg3 seg3_b seg3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP_seg4 seg4_b seg4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_seg4 seg4_b seg4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP_seg5 seg5_b seg5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_seg5 seg5_b seg5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP_seg6 seg6_b seg6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_seg6 seg6_b seg6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP_bin0 bin0_b bin0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_bin0 bin0_b bin0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP_bin1 bin1_b bin1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_bin1 bin1_b bin1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP_bin2 bin2_b bin2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN_bin2 bin2_b bin2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ================= array A: Io out of pin io =================
* group on: 67 units always on
XUA_on_0 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUA_on_1 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_2 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_3 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_4 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_5 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_6 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_7 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_8 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_9 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_10 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_11 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_12 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_13 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_14 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_15 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_16 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_17 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_18 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_19 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_20 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_21 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_22 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_23 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_24 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_25 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_26 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_27 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_28 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_29 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_30 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_31 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_32 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_33 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_34 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_35 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_36 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_37 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_38 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_39 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_40 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_41 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_42 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_43 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_44 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_45 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_46 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_47 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_48 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_49 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_50 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_51 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_52 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_53 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_54 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_55 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_56 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_57 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_58 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_59 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_60 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_61 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_62 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_63 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_64 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_65 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_on_66 mA_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCA_on cA_on vbpc mA_on VDD sky130_fd_pr__pfet_01v8 W=33.5 L=1 ad=9.715 as=9.715 pd=67.58 ps=67.58 ; cascode W/L = 1/2 per unit (67 units): same current density in every group, so all unit drains sit at one voltage
XSA_on_o io VSS cA_on VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; always-on switch (gate at VSS): same small drop as the steered groups
* group s0: 8 units steered by seg0
XUA_s0_0 mA_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUA_s0_1 mA_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s0_2 mA_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s0_3 mA_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s0_4 mA_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s0_5 mA_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s0_6 mA_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s0_7 mA_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCA_s0 cA_s0 vbpc mA_s0 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode W/L = 1/2 per unit (8 units): same current density in every group, so all unit drains sit at one voltage
XSA_s0_o io seg0_b cA_s0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when seg0=1 (gate low)
XSA_s0_d VSS seg0 cA_s0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when seg0=0: source settles ~1 V (|Vgs| with body effect)
* group s1: 8 units steered by seg1
XUA_s1_0 mA_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUA_s1_1 mA_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s1_2 mA_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s1_3 mA_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s1_4 mA_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s1_5 mA_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s1_6 mA_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s1_7 mA_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCA_s1 cA_s1 vbpc mA_s1 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode W/L = 1/2 per unit (8 units): same current density in every group, so all unit drains sit at one voltage
XSA_s1_o io seg1_b cA_s1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when seg1=1 (gate low)
XSA_s1_d VSS seg1 cA_s1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when seg1=0: source settles ~1 V (|Vgs| with body effect)
* group s2: 8 units steered by seg2
XUA_s2_0 mA_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUA_s2_1 mA_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s2_2 mA_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s2_3 mA_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s2_4 mA_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s2_5 mA_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s2_6 mA_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s2_7 mA_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCA_s2 cA_s2 vbpc mA_s2 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode W/L = 1/2 per unit (8 units): same current density in every group, so all unit drains sit at one voltage
XSA_s2_o io seg2_b cA_s2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when seg2=1 (gate low)
XSA_s2_d VSS seg2 cA_s2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when seg2=0: source settles ~1 V (|Vgs| with body effect)
* group s3: 8 units steered by seg3
XUA_s3_0 mA_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUA_s3_1 mA_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s3_2 mA_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s3_3 mA_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s3_4 mA_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s3_5 mA_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s3_6 mA_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s3_7 mA_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCA_s3 cA_s3 vbpc mA_s3 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode W/L = 1/2 per unit (8 units): same current density in every group, so all unit drains sit at one voltage
XSA_s3_o io seg3_b cA_s3 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when seg3=1 (gate low)
XSA_s3_d VSS seg3 cA_s3 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when seg3=0: source settles ~1 V (|Vgs| with body effect)
* group s4: 8 units steered by seg4
XUA_s4_0 mA_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUA_s4_1 mA_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s4_2 mA_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s4_3 mA_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s4_4 mA_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s4_5 mA_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s4_6 mA_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s4_7 mA_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCA_s4 cA_s4 vbpc mA_s4 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode W/L = 1/2 per unit (8 units): same current density in every group, so all unit drains sit at one voltage
XSA_s4_o io seg4_b cA_s4 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when seg4=1 (gate low)
XSA_s4_d VSS seg4 cA_s4 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when seg4=0: source settles ~1 V (|Vgs| with body effect)
* group s5: 8 units steered by seg5
XUA_s5_0 mA_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUA_s5_1 mA_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s5_2 mA_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s5_3 mA_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s5_4 mA_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s5_5 mA_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s5_6 mA_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s5_7 mA_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCA_s5 cA_s5 vbpc mA_s5 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode W/L = 1/2 per unit (8 units): same current density in every group, so all unit drains sit at one voltage
XSA_s5_o io seg5_b cA_s5 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when seg5=1 (gate low)
XSA_s5_d VSS seg5 cA_s5 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when seg5=0: source settles ~1 V (|Vgs| with body effect)
* group s6: 8 units steered by seg6
XUA_s6_0 mA_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUA_s6_1 mA_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s6_2 mA_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s6_3 mA_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s6_4 mA_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s6_5 mA_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s6_6 mA_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_s6_7 mA_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCA_s6 cA_s6 vbpc mA_s6 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode W/L = 1/2 per unit (8 units): same current density in every group, so all unit drains sit at one voltage
XSA_s6_o io seg6_b cA_s6 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when seg6=1 (gate low)
XSA_s6_d VSS seg6 cA_s6 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when seg6=0: source settles ~1 V (|Vgs| with body effect)
* group b2: 4 units steered by bin2
XUA_b2_0 mA_b2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUA_b2_1 mA_b2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_b2_2 mA_b2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA_b2_3 mA_b2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCA_b2 cA_b2 vbpc mA_b2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode W/L = 1/2 per unit (4 units): same current density in every group, so all unit drains sit at one voltage
XSA_b2_o io bin2_b cA_b2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when bin2=1 (gate low)
XSA_b2_d VSS bin2 cA_b2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when bin2=0: source settles ~1 V (|Vgs| with body effect)
* group b1: 2 units steered by bin1
XUA_b1_0 mA_b1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUA_b1_1 mA_b1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCA_b1 cA_b1 vbpc mA_b1 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode W/L = 1/2 per unit (2 units): same current density in every group, so all unit drains sit at one voltage
XSA_b1_o io bin1_b cA_b1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when bin1=1 (gate low)
XSA_b1_d VSS bin1 cA_b1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when bin1=0: source settles ~1 V (|Vgs| with body effect)
* group b0: 1 unit steered by bin0
XUA_b0_0 mA_b0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XCA_b0 cA_b0 vbpc mA_b0 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode W/L = 1/2 per unit (1 unit): same current density in every group, so all unit drains sit at one voltage
XSA_b0_o io bin0_b cA_b0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when bin0=1 (gate low)
XSA_b0_d VSS bin0 cA_b0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when bin0=0: source settles ~1 V (|Vgs| with body effect)

* ================= array B: copy of Io into the NMOS sink diode (node ncp) =================
* group on: 67 units always on
XUB_on_0 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUB_on_1 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_2 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_3 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_4 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_5 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_6 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_7 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_8 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_9 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_10 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_11 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_12 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_13 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_14 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_15 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_16 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_17 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_18 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_19 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_20 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_21 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_22 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_23 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_24 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_25 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_26 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_27 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_28 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_29 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_30 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_31 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_32 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_33 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_34 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_35 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_36 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_37 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_38 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_39 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_40 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_41 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_42 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_43 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_44 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_45 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_46 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_47 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_48 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_49 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_50 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_51 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_52 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_53 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_54 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_55 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_56 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_57 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_58 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_59 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_60 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_61 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_62 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_63 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_64 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_65 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_on_66 mB_on vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB_on cB_on vbpc mB_on VDD sky130_fd_pr__pfet_01v8 W=33.5 L=1 ad=9.715 as=9.715 pd=67.58 ps=67.58 ; cascode W/L = 1/2 per unit (67 units): same current density in every group, so all unit drains sit at one voltage
XSB_on_o ncp VSS cB_on VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; always-on switch (gate at VSS): same small drop as the steered groups
* group s0: 8 units steered by seg0
XUB_s0_0 mB_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUB_s0_1 mB_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s0_2 mB_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s0_3 mB_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s0_4 mB_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s0_5 mB_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s0_6 mB_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s0_7 mB_s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB_s0 cB_s0 vbpc mB_s0 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode W/L = 1/2 per unit (8 units): same current density in every group, so all unit drains sit at one voltage
XSB_s0_o ncp seg0_b cB_s0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when seg0=1 (gate low)
XSB_s0_d VSS seg0 cB_s0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when seg0=0: source settles ~1 V (|Vgs| with body effect)
* group s1: 8 units steered by seg1
XUB_s1_0 mB_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUB_s1_1 mB_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s1_2 mB_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s1_3 mB_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s1_4 mB_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s1_5 mB_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s1_6 mB_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s1_7 mB_s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB_s1 cB_s1 vbpc mB_s1 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode W/L = 1/2 per unit (8 units): same current density in every group, so all unit drains sit at one voltage
XSB_s1_o ncp seg1_b cB_s1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when seg1=1 (gate low)
XSB_s1_d VSS seg1 cB_s1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when seg1=0: source settles ~1 V (|Vgs| with body effect)
* group s2: 8 units steered by seg2
XUB_s2_0 mB_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUB_s2_1 mB_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s2_2 mB_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s2_3 mB_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s2_4 mB_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s2_5 mB_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s2_6 mB_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s2_7 mB_s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB_s2 cB_s2 vbpc mB_s2 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode W/L = 1/2 per unit (8 units): same current density in every group, so all unit drains sit at one voltage
XSB_s2_o ncp seg2_b cB_s2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when seg2=1 (gate low)
XSB_s2_d VSS seg2 cB_s2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when seg2=0: source settles ~1 V (|Vgs| with body effect)
* group s3: 8 units steered by seg3
XUB_s3_0 mB_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUB_s3_1 mB_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s3_2 mB_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s3_3 mB_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s3_4 mB_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s3_5 mB_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s3_6 mB_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s3_7 mB_s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB_s3 cB_s3 vbpc mB_s3 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode W/L = 1/2 per unit (8 units): same current density in every group, so all unit drains sit at one voltage
XSB_s3_o ncp seg3_b cB_s3 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when seg3=1 (gate low)
XSB_s3_d VSS seg3 cB_s3 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when seg3=0: source settles ~1 V (|Vgs| with body effect)
* group s4: 8 units steered by seg4
XUB_s4_0 mB_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUB_s4_1 mB_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s4_2 mB_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s4_3 mB_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s4_4 mB_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s4_5 mB_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s4_6 mB_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s4_7 mB_s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB_s4 cB_s4 vbpc mB_s4 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode W/L = 1/2 per unit (8 units): same current density in every group, so all unit drains sit at one voltage
XSB_s4_o ncp seg4_b cB_s4 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when seg4=1 (gate low)
XSB_s4_d VSS seg4 cB_s4 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when seg4=0: source settles ~1 V (|Vgs| with body effect)
* group s5: 8 units steered by seg5
XUB_s5_0 mB_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUB_s5_1 mB_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s5_2 mB_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s5_3 mB_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s5_4 mB_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s5_5 mB_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s5_6 mB_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s5_7 mB_s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB_s5 cB_s5 vbpc mB_s5 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode W/L = 1/2 per unit (8 units): same current density in every group, so all unit drains sit at one voltage
XSB_s5_o ncp seg5_b cB_s5 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when seg5=1 (gate low)
XSB_s5_d VSS seg5 cB_s5 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when seg5=0: source settles ~1 V (|Vgs| with body effect)
* group s6: 8 units steered by seg6
XUB_s6_0 mB_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUB_s6_1 mB_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s6_2 mB_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s6_3 mB_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s6_4 mB_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s6_5 mB_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s6_6 mB_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_s6_7 mB_s6 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB_s6 cB_s6 vbpc mB_s6 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode W/L = 1/2 per unit (8 units): same current density in every group, so all unit drains sit at one voltage
XSB_s6_o ncp seg6_b cB_s6 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when seg6=1 (gate low)
XSB_s6_d VSS seg6 cB_s6 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when seg6=0: source settles ~1 V (|Vgs| with body effect)
* group b2: 4 units steered by bin2
XUB_b2_0 mB_b2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUB_b2_1 mB_b2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_b2_2 mB_b2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB_b2_3 mB_b2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB_b2 cB_b2 vbpc mB_b2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode W/L = 1/2 per unit (4 units): same current density in every group, so all unit drains sit at one voltage
XSB_b2_o ncp bin2_b cB_b2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when bin2=1 (gate low)
XSB_b2_d VSS bin2 cB_b2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when bin2=0: source settles ~1 V (|Vgs| with body effect)
* group b1: 2 units steered by bin1
XUB_b1_0 mB_b1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XUB_b1_1 mB_b1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB_b1 cB_b1 vbpc mB_b1 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode W/L = 1/2 per unit (2 units): same current density in every group, so all unit drains sit at one voltage
XSB_b1_o ncp bin1_b cB_b1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when bin1=1 (gate low)
XSB_b1_d VSS bin1 cB_b1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when bin1=0: source settles ~1 V (|Vgs| with body effect)
* group b0: 1 unit steered by bin0
XUB_b0_0 mB_b0 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit (contract): W*L=32 um2 for matching, Iref/96
XCB_b0 cB_b0 vbpc mB_b0 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode W/L = 1/2 per unit (1 unit): same current density in every group, so all unit drains sit at one voltage
XSB_b0_o ncp bin0_b cB_b0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to output when bin0=1 (gate low)
XSB_b0_d VSS bin0 cB_b0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to dump when bin0=0: source settles ~1 V (|Vgs| with body effect)

* ================= NMOS 1:2 sink: self-biased (Sooch-type) low-voltage cascode =================
* Input branch: array B copy into ncp; a wide top device XNT_in (gate = drain = ncp) over the long
* bottom unit XNB_in (gate = ncp). The bottom sits at Vds ~ 0.2 V (set by the 320:1 W/L ratio of top
* to bottom), so no resistor (no false operating point) and no extra bias branch; at 0.55 V the sink is within 0.06 %.
* Each output copy is the same two-device stack with its gates on ncp: same current, same bottom Vds,
* so the ratio holds by symmetry. 2x = two separate stacks (a, b), each its own mismatch draw.
XNT_in ncp ncp nsi VSS sky130_fd_pr__nfet_01v8 W=160 L=2 ad=46.4 as=46.4 pd=320.6 ps=320.6 ; top: W/L = 320 x bottom, wide and L=2 for gain as a cascode
XNB_in nsi ncp VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bottom unit: W=4 L=16 (64 um2) for matching of the 1:2; sets the current
XNT_a isink ncp nsa VSS sky130_fd_pr__nfet_01v8 W=160 L=2 ad=46.4 as=46.4 pd=320.6 ps=320.6 ; output top a (cascode)
XNB_a nsa ncp VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; output bottom unit a
XNT_b isink ncp nsb VSS sky130_fd_pr__nfet_01v8 W=160 L=2 ad=46.4 as=46.4 pd=320.6 ps=320.6 ; output top b (cascode)
XNB_b nsb ncp VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; output bottom unit b

* wire loads: none here; the drawn cell's extraction (build/gds, make layout) gives them
.ends ivr_mirror
