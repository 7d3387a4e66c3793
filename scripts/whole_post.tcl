# whole_post.tcl: figures of the whole bench, from whole.dat in the run folder (ngspice wrdata).
# Prints name = value lines for signoff; a measurement that can't be made is an error (exit 1).
#   valid, cal_err  final logic levels (1/0); code: the trim code in use at the end
#   t_valid_us      valid's rise, from VDD reaching 90 % of its final value
#   k_us_per_pf     (T_REF - T_DUM) / 10 pF over the confirming trial's counted periods
#   t_sens_us       the first whole SENS period after valid (R11); k_sens_us_per_pf = (T_SENS - T_DUM)/csens
source [file join [file dirname [info script]] calfig.tcl]
# the record: the argument, else whole.dat in the run folder ($SIGNOFF_DIR under signoff)
if {[llength $argv] > 0} {
    set file [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set file [file join $env(SIGNOFF_DIR) whole.dat]
} else { set file whole.dat }
set r [calfig::figures $file]
foreach f {valid cal_err code} { puts "$f = [dict get $r $f]" }
set tv [dict get $r t_valid]
if {$tv eq ""} {
    puts stderr "whole_post: valid never rose (cal_err = [dict get $r cal_err]): no K, no valid time"
    exit 1
}
puts [format "t_valid_us = %.3f" [expr {($tv - [dict get $r t90]) * 1e6}]]
puts [format "t_ref_us = %.4f" [expr {[dict get $r t_ref] * 1e6}]]
puts [format "t_dum_us = %.4f" [expr {[dict get $r t_dum] * 1e6}]]
puts [format "k_us_per_pf = %.5f" [dict get $r k]]
# R11: the first whole SENS period after valid, from the edge that raised it (valid follows that
# edge by the synchroniser's few cycles, well under 1 us)
set d [period::read_wrdata $file]
set csens [expr {[lindex [period::column $d cpar] end] * 1e-12}]
set es [period::edges_between [dict get $r edges] [expr {$tv - 1e-6}] [dict get $r tend]]
if {[llength $es] < 2} {
    puts stderr "whole_post: fewer than two OUT edges after valid: no SENS period"
    exit 1
}
set ts [lindex [period::periods [lrange $es 0 1]] 0]
puts [format "t_sens_us = %.4f" [expr {$ts * 1e6}]]
# (T_SENS - T_DUM) / csens: s/F to us/pF is a factor 1e-6
puts [format "k_sens_us_per_pf = %.5f" [expr {($ts - [dict get $r t_dum]) / $csens * 1e-6}]]
