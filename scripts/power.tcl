# power.tcl: the power bench (a signoff command bench). Supply power at 47 pF, code 29, the
# calibration clock stopped: ivr_core at a fixed code (the logic is not in the deck; stopped, it
# draws only leakage, left out here). The average of VDD times the supply current over one whole
# period of the transient (between the first two rising OUT edges after 8 us of a run started from the
# operating point, scripts/runs.tcl), never an operating point's current.
# Each block's current (design review V1) from the same run: the deck holds a copy of ivr_core's wiring
# (ivr_core_iv, written here into the run folder: cells/ivr_core.spice's text with each leaf's VDD pin
# on its own node behind a 0 V source, the leaves and their order unchanged), averaged over the same
# period. The seven add up to idd_ua less the decoupling capacitor's share (its charge over one whole
# period, near zero).
# Prints idd_ua, t_period_us, p_uw (the power row), i_ua_ref, i_ua_ladder, i_ua_mirror, i_ua_comp_hi,
# i_ua_comp_lo, i_ua_latch, i_ua_switch, i_ua_blocks (their sum), unpulsed_edges (review Q1) and
# cpu_s_p047.
source [file join [pwd] scripts runs.tcl]
set vdd [runs::enter power]
# ivr_core's leaves by instance name, each with the name its current is printed under
set leaves {XREF ref XLAD ladder XMIR mirror XCHI comp_hi XCLO comp_lo XLAT latch XSW switch}
set core {}
set found {}
set in 0
foreach line [split [runs::slurp $runs::root/cells/ivr_core.spice] \n] {
    if {[regexp {^\.subckt\s+ivr_core\s} $line]} {
        set in 1
        set line [regsub {^\.subckt\s+ivr_core\s} $line ".subckt ivr_core_iv "]
    } elseif {$in && [regexp {^\.ends} $line]} {
        set in 0
        set line ".ends ivr_core_iv"
    } elseif {$in && [regexp {^(X\w+)\s+VDD\s+(.*)$} $line -> inst rest]} {
        if {![dict exists $leaves $inst]} { puts stderr "power: ivr_core has a leaf $inst that this bench does not know"; exit 1 }
        lappend core "VI$inst VDD vdd_$inst 0"
        set line "$inst vdd_$inst $rest"
        lappend found $inst
    }
    lappend core $line
}
if {$found ne [dict keys $leaves]} { puts stderr "power: ivr_core's leaves are $found, expected [dict keys $leaves]"; exit 1 }
set fixed [string map {"+ ivr_core\n" "+ ivr_core_iv\n"} [runs::slurp $runs::root/benches/inc/fixed.inc]]
if {[string first ivr_core_iv $fixed] < 0} { puts stderr "power: fixed.inc has no ivr_core instance to replace"; exit 1 }
set dir [pwd]
foreach {name text} [list ivr_core_iv.spice [join $core \n] fixed_iv.inc $fixed] {
    set f [open $name w]; puts -nonewline $f $text; close $f
}
set branches [lmap inst [dict keys $leaves] {string tolower "v.xcore.vi$inst#branch"}]
runs::fixed_deck p047 29 47e-12 $vdd [concat {vsup#branch vdd} $branches] ".include $dir/ivr_core_iv.spice" $dir/fixed_iv.inc
runs::launch p047
runs::wait_all
runs::print_cpu
lassign [runs::result p047 $vdd] tp nb d edges
set t [period::column $d time]
set i [period::column $d vsup#branch]
set v [period::column $d vdd]
lassign [list [lindex $edges 0] [lindex $edges end]] t0 t1
# trapezoids between the edges (the record's points inside them; the edges sit within a step of one)
proc average {t x t0 t1} {
    set q 0.0; set st 0.0
    foreach ta [lrange $t 0 end-1] tb [lrange $t 1 end] xa [lrange $x 0 end-1] xb [lrange $x 1 end] {
        if {$ta >= $t0 && $tb <= $t1} {
            set q [expr {$q + ($xa + $xb) / 2.0 * ($tb - $ta)}]
            set st [expr {$st + $tb - $ta}]
        }
    }
    return [list [expr {$q / $st}] $st]
}
lassign [average $t [lmap ia $i {expr {-$ia}}] $t0 $t1] idd st
lassign [average $t [lmap ia $i va $v {expr {-$ia * $va}}] $t0 $t1] p
if {$st < 0.9 * ($t1 - $t0)} { puts stderr "power: the record covers [expr {$st / ($t1 - $t0)}] of the period"; exit 1 }
puts [format "idd_ua = %.4f" [expr {$idd * 1e6}]]
puts [format "t_period_us = %.4f" [expr {$tp * 1e6}]]
puts [format "p_uw = %.4f" [expr {$p * 1e6}]]
set sum 0.0
foreach {inst label} $leaves b $branches {
    set ib [lindex [average $t [period::column $d $b] $t0 $t1] 0]
    set sum [expr {$sum + $ib}]
    puts [format "i_ua_%s = %.4f" $label [expr {$ib * 1e6}]]
}
puts [format "i_ua_blocks = %.4f" [expr {$sum * 1e6}]]
puts "unpulsed_edges = $nb"
