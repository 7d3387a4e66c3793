* ivr_core: the analog core of invaric. It wires the leaf blocks and has no devices of its own; the
* inter-block wire loads of the schematic view live in the marked section at its end.
*
*  ivr_ref --vbp,vbpc--> ivr_mirror --io--> tn (Io, always on) ; --isink--> ivr_switch (2Io, steered)
*          \--vbp,vbpc--> ivr_ladder --vh, vl
*          \--vbn-------> ivr_comp hi (ts > vh) --s--\
*                         ivr_comp lo (vl > ts) --r--> ivr_latch --q/qb--> ivr_switch ; q = out
*  ivr_switch: tn --force gates--> sens | ref | dum ; pins --sense gates--> ts
*
* Ports: VDD VSS sens ref dum out seg0..seg6 bin0..bin2 sel_sens sel_ref sel_dum
.subckt ivr_core VDD VSS sens ref dum out seg0 seg1 seg2 seg3 seg4 seg5 seg6 bin0 bin1 bin2
+ sel_sens sel_ref sel_dum
XREF VDD VSS vbp vbpc vbn ivr_ref
XLAD VDD VSS vbp vbpc vh vl ivr_ladder
XMIR VDD VSS vbp vbpc seg0 seg1 seg2 seg3 seg4 seg5 seg6 bin0 bin1 bin2 tn isink ivr_mirror
XCHI VDD VSS vbn ts vh s ivr_comp
XCLO VDD VSS vbn vl ts r ivr_comp
XLAT VDD VSS s r out qb ivr_latch
XSW VDD VSS out qb isink tn ts sel_sens sel_ref sel_dum sens ref dum ivr_switch
* --- wire loads (schematic estimate; inter-block routes) ---
CWVBP vbp VSS 40f
CWVBPC vbpc VSS 30f
CWVBN vbn VSS 30f
CWVH vh VSS 20f
CWVL vl VSS 20f
CWTN tn VSS 40f
CWTS ts VSS 20f
CWIS isink VSS 20f
CWS s VSS 5f
CWR r VSS 5f
CWQ out VSS 15f
CWQB qb VSS 10f
.ends ivr_core
