* refblk -- ivr_ref + ivr_ladder: settled bias point and ladder taps at the deck's corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/ivr_ref.spice
.include cells/ivr_ladder.spice

* supply: 0 -> vdd in 10 us through 1 ohm; 0 V sensors split the block currents
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 1
Vsref vdd vdd_ref 0
Vslad vdd vdd_lad 0

Xref vdd_ref 0 vbp vbpc vbn ivr_ref
Xlad vdd_lad 0 vbp vbpc vh vl ivr_ladder

* stand-ins for the mirror arrays of the other blocks (260 units of gate):
* PMOS gate capacitance sits on the channel and n-well, i.e. on VDD
Cvbp vbp vdd 50p
Cvbpc vbpc vdd 5p
* two comparator tails on vbn
Cvbn vbn 0 1p
* comparator inputs on the taps (small, the MIMs dominate)
Cvh vh 0 20f
Cvl vl 0 20f

.save v(vdd) v(vbp) v(vbpc) v(vbn) v(vh) v(vl) v(xlad.sm) i(vsref) i(vslad)
.save @m.xref.xm1.msky130_fd_pr__nfet_01v8[id] @m.xref.xmvc.msky130_fd_pr__nfet_01v8[id]
* start-up branches: the two detector legs, the two inverters, the three pull-downs
.save @m.xref.xnd0.msky130_fd_pr__nfet_01v8[id] @m.xref.xne0.msky130_fd_pr__nfet_01v8[id]
.save @m.xref.xpi.msky130_fd_pr__pfet_01v8[id] @m.xref.xpi2.msky130_fd_pr__pfet_01v8[id]
.save @m.xref.xms.msky130_fd_pr__nfet_01v8[id] @m.xref.xmb.msky130_fd_pr__nfet_01v8[id]
.save @m.xref.xms2.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
* 200 ns largest step and 150 us (20 ns over 300 us before): every figure unchanged to the six digits
* it prints at tt, vh within 0.01 mV at ss_hot, vwin_mv of five mismatch seeds unchanged, for a fifth of
* the CPU time (docs/cpu-time.md, levers of the comparator-current issue); the drift over the 20 us before the last 20 us shows the settling
tran 200n 150u 0 200n
let iref = @m.xref.xm1.msky130_fd_pr__nfet_01v8[id]
let ivbp = @m.xref.xmvc.msky130_fd_pr__nfet_01v8[id]
let ist = abs(@m.xref.xnd0.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xref.xne0.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xref.xpi.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xref.xpi2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xref.xms.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xref.xmb.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xref.xms2.msky130_fd_pr__nfet_01v8[id])
* current into the block through each 0 V sensor (+ node on the supply side)
let iddref = i(vsref)
let iddlad = i(vslad)
let vsdm = v(vdd) - v(xlad.sm)
let vwin = v(vh) - v(vl)
meas tran iref_a avg iref from=130u to=150u
meas tran ivbp_a avg ivbp from=130u to=150u
meas tran ist_a avg ist from=130u to=150u
meas tran iddref_a avg iddref from=130u to=150u
meas tran iddlad_a avg iddlad from=130u to=150u
meas tran vl_a avg v(vl) from=130u to=150u
meas tran vh_a avg v(vh) from=130u to=150u
meas tran vwin_a avg vwin from=130u to=150u
meas tran vsdm_a avg vsdm from=130u to=150u
meas tran vbp_a avg v(vbp) from=130u to=150u
meas tran vbpc_a avg v(vbpc) from=130u to=150u
meas tran vbn_a avg v(vbn) from=130u to=150u
meas tran vdd_a avg v(vdd) from=130u to=150u
meas tran vhmax max v(vh) from=0 to=150u
* drift over the last 20 us, to show the point has settled
meas tran vl_b avg v(vl) from=110u to=130u
let iref_ua = iref_a*1e6
let ivbp_ua = ivbp_a*1e6
let i_startup_na = ist_a*1e9
let idd_ref_ua = iddref_a*1e6
let idd_ladder_ua = iddlad_a*1e6
let vwin_mv = vwin_a*1e3
let vsd_mirror_mv = vsdm_a*1e3
let vl_drift_uv = (vl_a - vl_b)*1e6
* the window against Iref (K = 2 C Vwin / Io with Io = m Iref: what the model takes), and the ladder's
* current against Iref (its 192-unit array against the reference)
let vwin_per_iref_kohm = vwin_a/iref_a*1e-3
let ladder_ratio = iddlad_a/iref_a
echo "iref_ua = $&iref_ua"
echo "ivbp_ua = $&ivbp_ua"
echo "i_startup_na = $&i_startup_na"
echo "idd_ref_ua = $&idd_ref_ua"
echo "idd_ladder_ua = $&idd_ladder_ua"
echo "vl_v = $&vl_a"
echo "vh_v = $&vh_a"
echo "vwin_mv = $&vwin_mv"
echo "vsd_mirror_mv = $&vsd_mirror_mv"
echo "vbp_v = $&vbp_a"
echo "vbpc_v = $&vbpc_a"
echo "vbn_v = $&vbn_a"
echo "vdd_v = $&vdd_a"
echo "vh_max_v = $&vhmax"
echo "vl_drift_uv = $&vl_drift_uv"
echo "vwin_per_iref_kohm = $&vwin_per_iref_kohm"
echo "ladder_ratio = $&ladder_ratio"
.endc
.end
