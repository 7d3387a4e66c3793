# ksupply.tcl: the ksupply bench (a signoff command bench). K at code 29 from 10 and 100 pF at 1.62,
# 1.80 and 1.98 V, at the corner's process and temperature: six fixed-code runs of ivr_core side by
# side (scripts/runs.tcl). Prints (name = value):
#   k_us_per_pf_162, _180, _198   (T(100 pF) - T(10 pF)) / 90 pF at each supply
#   k_change_pct                  (max - min) / K(1.80 V) over the three: the k_supply row
#   force_drop_mv_NNN             the force gate's drop at 10 pF (design review R1): the mean of
#                                 |v(tn) - v(sens)| over the measured period, Ron * Io, which a
#                                 comparator sensing tn instead of the pin would take out of the window
#   force_window_pct_NNN          twice that drop against the window vh - vl (its mean over that period)
#   unpulsed_edges                OUT edges with no s or r pulse before them, over the six runs (review Q1)
#   cpu_s_NAME                    each run's CPU seconds
# With force and sense, the drop leaves no term in K. Exits non-zero when a run or a measure fails.
source [file join [pwd] scripts runs.tcl]
runs::enter ksupply
set code 29
foreach tag {162 180 198} {
    set v [expr {$tag / 100.0}]
    runs::fixed_deck s${tag}_010 $code 10e-12 $v {xcore.tn sens xcore.vh xcore.vl}
    runs::fixed_deck s${tag}_100 $code 100e-12 $v
    runs::launch s${tag}_010
    runs::launch s${tag}_100
}
runs::wait_all
runs::print_cpu
set unpulsed 0
foreach tag {162 180 198} {
    set v [expr {$tag / 100.0}]
    set r10 [runs::result s${tag}_010 $v]
    set r100 [runs::result s${tag}_100 $v]
    incr unpulsed [expr {[lindex $r10 1] + [lindex $r100 1]}]
    set k($tag) [runs::k_us_per_pf [lindex $r10 0] [lindex $r100 0]]
    puts [format "k_us_per_pf_%s = %.5f" $tag $k($tag)]
    # the force gate's drop and the window, averaged over the measured period at 10 pF
    set d [lindex $r10 2]
    set t [period::column $d time]
    lassign [list [lindex $r10 3 0] [lindex $r10 3 end]] t0 t1
    set tn [period::column $d xcore.tn]; set sn [period::column $d sens]
    set vh [period::column $d xcore.vh]; set vl [period::column $d xcore.vl]
    set sd 0.0; set sw 0.0; set st 0.0
    set tp [lindex $t 0]
    foreach ti $t a $tn b $sn h $vh l $vl {
        if {$ti > $t0 && $ti <= $t1} {
            set dt [expr {$ti - $tp}]
            set sd [expr {$sd + abs($a - $b) * $dt}]; set sw [expr {$sw + ($h - $l) * $dt}]
            set st [expr {$st + $dt}]
        }
        set tp $ti
    }
    if {$st <= 0} { puts stderr "ksupply: no samples between the last edges of s${tag}_010"; exit 1 }
    set drop [expr {$sd / $st}]
    puts [format "force_drop_mv_%s = %.3f" $tag [expr {$drop * 1e3}]]
    puts [format "force_window_pct_%s = %.3f" $tag [expr {2 * $drop / ($sw / $st) * 100}]]
}
set ks [list $k(162) $k(180) $k(198)]
puts [format "k_change_pct = %.4f" [expr {([tcl::mathfunc::max {*}$ks] - [tcl::mathfunc::min {*}$ks]) / $k(180) * 100}]]
puts "unpulsed_edges = $unpulsed"
