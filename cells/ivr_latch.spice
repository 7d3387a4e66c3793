* ivr_latch -- cross-coupled NOR SR latch with output buffers
* s: from the hi comparator (TS > vh) -> q = 1 (discharge: 2Io sink on)
* r: from the lo comparator (vl > TS) -> q = 0 (charge)
* r dominant: with s = r = 1 both NOR outputs are 0; q is buffered from qi
* (= 0) and qb is the inverse of q's buffer chain, so q = 0, qb = 1 (charge).
* q and qb each drive ~30 fF, rail-to-rail.
.subckt ivr_latch VDD VSS s r q qb
* ---- NOR A: qi = NOR(r, qbi) ----
* series PMOS 2x wide to balance the NOR's rise against the parallel NMOS
XPA1 pa  r   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA2 qi  qbi pa  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA1 qi  r   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA2 qi  qbi VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- NOR B: qbi = NOR(s, qi) ----
XPB1 pb  s   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB2 qbi qi  pb  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB1 qbi s   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB2 qbi qi  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- buffers: qi -> a (= not q) -> q ; a -> c (= q) -> qb ----
* minimum first inverter: light load on the latch node qi
XP1  a   qi  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1  a   qi  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q driver: 30 fF load, ~0.2 ns edges
XP2  q   a   VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2  q   a   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3  c   a   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3  c   a   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* qb driver: same as the q driver
XP4  qb  c   VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4  qb  c   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire loads: none here; the drawn cell's extraction (build/gds, make layout) gives them
.ends ivr_latch
