# ktemp.tcl: the ktemp bench (a signoff command bench, run by `make ktemp`; no row: review Q5). K after
# one calibration as the temperature moves, with the poly resistors' temperature coefficient put back.
#
# ngspice drops res_xhigh_po's temperature coefficient (tool notes): the kit's model text gives its body
#   .model resbody r tc1 = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
# with rs = 2000 ohm/sq at the nominal corner: tc1 = -2.47e-3/K (its heads, ~70 ohm of the unit's
# 150 kOhm, are left out). Since K = 2 Rw / m, K follows Rw. This bench makes, in its run folder only,
# copies of ivr_ref, ivr_ladder and ivr_core (names ending _tc) whose res_xhigh_po units are a plain
# resistor of the unit's ngspice value at 27 C (149.97 kOhm, tt) times
#   (1 + tc1 (T - 25) + tc2 (T - 25)^2) / (1 + tc1 * 2 + tc2 * 4)
# so it equals the kit at 27 C. It then measures K = (T(100 pF) - T(10 pF)) / 90 pF at the code that
# calibration picks at tt, 27 C (code 30, the whole bench), at 27, 85 and -20 C: six fixed-code runs
# side by side. Prints k_27_us_per_pf, k_85_us_per_pf, k_m20_us_per_pf, drift_85_pct and drift_m20_pct
# (against 27 C), drift_pct_per_k (the mean slope over -20 ... 85 C) and span_2pct_k (the temperature
# change that moves K by 2 %, from that slope). The stand-in lives here, never in cells/.
source [file join [pwd] scripts runs.tcl]
set vdd [runs::enter ktemp]
set code [expr {int([runs::param code 30])}]
set rs 2000.0
set tc1 [expr {-1.47e-3 - 5e-7 * $rs}]
set tc2 2.7e-6
set r27 149.97e3
proc ratio {t} {
    global tc1 tc2
    return [expr {(1 + $tc1 * ($t - 25) + $tc2 * ($t - 25) ** 2) / (1 + $tc1 * 2 + $tc2 * 4)}]
}
# the copies with the stand-in resistor (the same text with four names changed)
set res {sky130_fd_pr__res_xhigh_po w=1.41 l=101.5}
set ref [string map [list ".subckt ivr_ref " ".subckt ivr_ref_tc " ".ends ivr_ref" ".ends ivr_ref_tc" $res ivr_res_tc] \
    [runs::slurp $runs::root/cells/ivr_ref.spice]]
set lad [string map [list ".subckt ivr_ladder " ".subckt ivr_ladder_tc " ".ends ivr_ladder" ".ends ivr_ladder_tc" $res ivr_res_tc] \
    [runs::slurp $runs::root/cells/ivr_ladder.spice]]
set core [string map {".subckt ivr_core " ".subckt ivr_core_tc " ".ends ivr_core" ".ends ivr_core_tc"
    " ivr_ref\n" " ivr_ref_tc\n" " ivr_ladder\n" " ivr_ladder_tc\n"} [runs::slurp $runs::root/cells/ivr_core.spice]]
set fixed [string map {"+ ivr_core\n" "+ ivr_core_tc\n"} [runs::slurp $runs::root/benches/inc/fixed.inc]]
foreach {name text} [list ivr_ref_tc.spice $ref ivr_ladder_tc.spice $lad ivr_core_tc.spice $core fixed_tc.inc $fixed] {
    set f [open $name w]; puts -nonewline $f $text; close $f
}
foreach {x pat} {ref ivr_res_tc lad ivr_res_tc core ivr_ref_tc core ivr_ladder_tc fixed ivr_core_tc} {
    if {[string first $pat [set $x]] < 0} { puts stderr "ktemp: the copy of $x has no $pat"; exit 1 }
}
set dir [pwd]
foreach {tag t} {27 27 85 85 m20 -20} {
    set extra [join [list ".temp $t" \
        ".subckt ivr_res_tc r0 r1 sub" "R1 r0 r1 [expr {$r27 * [ratio $t]}]" ".ends ivr_res_tc" \
        ".include $dir/ivr_ref_tc.spice" ".include $dir/ivr_ladder_tc.spice" ".include $dir/ivr_core_tc.spice"] "\n"]
    foreach {cn cs} {010 10e-12 100 100e-12} {
        runs::fixed_deck t${tag}_$cn $code $cs $vdd {} $extra $dir/fixed_tc.inc
        runs::launch t${tag}_$cn
    }
}
runs::wait_all
runs::print_cpu
foreach tag {27 85 m20} {
    set k($tag) [runs::k_us_per_pf [lindex [runs::result t${tag}_010 $vdd] 0] \
                     [lindex [runs::result t${tag}_100 $vdd] 0]]
    puts [format "k_%s_us_per_pf = %.5f" $tag $k($tag)]
}
puts "code = $code"
puts [format "drift_85_pct = %.3f" [expr {($k(85) / $k(27) - 1) * 100}]]
puts [format "drift_m20_pct = %.3f" [expr {($k(m20) / $k(27) - 1) * 100}]]
set slope [expr {($k(85) - $k(m20)) / $k(27) / 105.0 * 100}]
puts [format "drift_pct_per_k = %.4f" $slope]
puts [format "span_2pct_k = %.1f" [expr {2.0 / abs($slope)}]]
