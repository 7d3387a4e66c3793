# power.tcl: the power bench (a signoff command bench). Supply power at 47 pF, code 29, the
# calibration clock stopped: ivr_core at a fixed code (the logic is not in the deck; stopped, it
# draws only leakage, left out here). The average of VDD times the supply current over one whole
# period of the transient (between the first two rising OUT edges after 8 us of a run started from the
# operating point, scripts/runs.tcl), never an operating point's current.
# Prints idd_ua, t_period_us, p_uw (the power row), unpulsed_edges (review Q1) and cpu_s_p047.
source [file join [pwd] scripts runs.tcl]
set vdd [runs::enter power]
runs::fixed_deck p047 29 47e-12 $vdd {vsup#branch vdd}
runs::launch p047
runs::wait_all
runs::print_cpu
lassign [runs::result p047 $vdd] tp nb d edges
set t [period::column $d time]
set i [period::column $d vsup#branch]
set v [period::column $d vdd]
lassign [list [lindex $edges 0] [lindex $edges end]] t0 t1
# trapezoids between the edges (the record's points inside them; the edges sit within a step of one)
set q 0.0; set p 0.0; set st 0.0
foreach ta [lrange $t 0 end-1] tb [lrange $t 1 end] ia [lrange $i 0 end-1] ib [lrange $i 1 end] \
        va [lrange $v 0 end-1] vb [lrange $v 1 end] {
    if {$ta >= $t0 && $tb <= $t1} {
        set dt [expr {$tb - $ta}]
        set q [expr {$q - ($ia + $ib) / 2.0 * $dt}]
        set p [expr {$p - ($ia * $va + $ib * $vb) / 2.0 * $dt}]
        set st [expr {$st + $dt}]
    }
}
if {$st < 0.9 * ($t1 - $t0)} { puts stderr "power: the record covers [expr {$st / ($t1 - $t0)}] of the period"; exit 1 }
puts [format "idd_ua = %.4f" [expr {$q / $st * 1e6}]]
puts [format "t_period_us = %.4f" [expr {$tp * 1e6}]]
puts [format "p_uw = %.4f" [expr {$p / $st * 1e6}]]
puts "unpulsed_edges = $nb"
