# flow.tcl: the flow bench (a signoff command bench; no analog corner bears on it). Drives the kit's
# stock OpenROAD flow (ORFS, $FLOW_HOME) on rtl/ivr_cal.sv for sky130hd at 8 MHz with
# flow/ivr_cal/config.mk: synthesis (slang), floorplan, placement, clock tree, routing, final report,
# each stage's outputs under the run folder (WORK_HOME). Then flow/sta.tcl times the routed block with
# its extracted parasitics at the slow and fast Liberty corners with a 5 % derate, and counts the
# antenna violations; the detailed router's report gives the DRC violations.
# Prints (name = value): setup_slack_ns, hold_slack_ns (the worse of the two corners), setup_slow_ns,
# setup_fast_ns, hold_slow_ns, hold_fast_ns, drc_violations, antenna_violations, violations (their sum),
# instances (cells of the routed block, fill and taps included), core_area_um2. A stage that fails, a missing report or an unread figure makes the bench fail.
# The flow runs on one core (NUM_CORES = 1), beside the other benches.
set root [pwd]
# the flow and the kit are reached through the machine's FLOW_HOME and PDK_ROOT, never a path of their own
foreach e {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($e)]} { puts stderr "flow: $e is not set"; exit 2 }
}
set flow_home $::env(FLOW_HOME)
if {![file exists $flow_home/Makefile]} { puts stderr "flow: no ORFS flow at $flow_home (FLOW_HOME)"; exit 2 }
set pdk $::env(PDK_ROOT)
cd $::env(SIGNOFF_DIR)
set work [file join [pwd] orfs]
file delete -force $work
set cfg [file join $root flow ivr_cal config.mk]
set args [list make -C $flow_home DESIGN_CONFIG=$cfg WORK_HOME=$work IVR_ROOT=$root PDK_ROOT=$pdk NUM_CORES=1]
puts "flow: [join $args { }] finish"
if {[catch {exec {*}$args finish > flow.log 2>@1} err]} {
    set fh [open flow.log]; set log [read $fh]; close $fh
    puts stderr "flow: ORFS failed (see flow.log): [join [lrange [split [string trim $log] \n] end-15 end] \n]"
    exit 1
}
set results $work/results/sky130hd/ivr_cal/base
set reports $work/reports/sky130hd/ivr_cal/base
foreach f [list $results/6_final.odb $results/6_final.spef $results/6_final.sdc $results/6_final.gds $reports/5_route_drc.rpt] {
    if {![file exists $f]} { puts stderr "flow: ORFS wrote no [file tail $f]"; exit 1 }
}
# ---- timing and antennas on the routed block
set lib $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib
set ::env(RESULTS) $results
set ::env(SLOW_LIB) $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
set ::env(FAST_LIB) $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $root/flow/sta.tcl > sta.log 2>@1} err]} {
    puts stderr "flow: the timing run failed (see sta.log): $err"; exit 1
}
set fh [open sta.log]; set log [read $fh]; close $fh
foreach key {setup_slow setup_fast hold_slow hold_fast antenna_nets cells} {
    if {![regexp -line "^sta $key (\[-+0-9.eE\]+)\$" $log -> v($key)]} {
        puts stderr "flow: sta.log has no figure '$key'"; exit 1
    }
}
# ---- DRC after detailed routing: the router's own count (its metrics) and its report, which lists
# ---- one 'violation type' a violation; the larger of the two
set logs $work/logs/sky130hd/ivr_cal/base
if {![file exists $logs/5_2_route.json]} { puts stderr "flow: ORFS wrote no 5_2_route.json"; exit 1 }
set fh [open $logs/5_2_route.json]; set j [read $fh]; close $fh
if {![regexp {"detailedroute__route__drc_errors":\s*([0-9]+)} $j -> ndrc_metric]} {
    puts stderr "flow: 5_2_route.json has no detailedroute__route__drc_errors"; exit 1
}
set fh [open $reports/5_route_drc.rpt]; set drc [read $fh]; close $fh
set ndrc [expr {max($ndrc_metric, [regexp -all -line {^\s*violation type:} $drc])}]
# ---- the core's area from the final report's metrics
set area ""
if {[file exists $logs/6_report.json]} {
    set fh [open $logs/6_report.json]; set j [read $fh]; close $fh
    regexp {"finish__design__core__area":\s*([0-9.eE+-]+)} $j -> area
}
if {$area eq ""} { puts stderr "flow: 6_report.json has no finish__design__core__area"; exit 1 }
puts [format "setup_slow_ns = %.4f" $v(setup_slow)]
puts [format "setup_fast_ns = %.4f" $v(setup_fast)]
puts [format "hold_slow_ns = %.4f" $v(hold_slow)]
puts [format "hold_fast_ns = %.4f" $v(hold_fast)]
puts [format "setup_slack_ns = %.4f" [expr {min($v(setup_slow), $v(setup_fast))}]]
puts [format "hold_slack_ns = %.4f" [expr {min($v(hold_slow), $v(hold_fast))}]]
puts "drc_violations = $ndrc"
puts "antenna_violations = [expr {int($v(antenna_nets))}]"
puts "violations = [expr {$ndrc + int($v(antenna_nets))}]"
puts "instances = [expr {int($v(cells))}]"
puts [format "core_area_um2 = %.1f" $area]
