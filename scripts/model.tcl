# model.tcl: the model bench (a signoff command bench). The real-number model of the analog core
# (model/ivr_model.sv) takes its parameters from short block runs that this bench makes at the run's
# corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the drawn cells extracted), one ngspice thread
# each, side by side; then ivr_cal (rtl/ivr_cal.sv, the RTL that the circuit runs) calibrates the model
# in Icarus from power-up with 100 pF on SENS and every pin from 0 V (model/tb_model.sv).
#
# Block runs (each deck of benches/ copied with the run's header and netlist in place of its own
# .lib and .include lines):
#   mirror   Io at all 64 codes (PTAT stand-in bias, 0.5 uA at 27 C) and the sink's ratio at codes 0,
#            29 and 63 (interpolated between them in code)
#   refblk   vh, vl and the current of ivr_ref's vbp diode (ivbp_ua: 384 mirror units); Io(code) =
#            the mirror's figure times the per-unit current of that diode against the stand-in's
#            (0.5 uA in 96 units at 27 C, times T / 300.15 K): scale = ivbp / (2 uA * T / 300.15 K)
#   tdslope  each comparator's delay from its tap's crossing to the OUT edge at three slopes, its
#            offset within it as Vos / S (tdslope.sp); the offsets themselves are printed only
#   swq      the switch's charge into the node at each OUT edge
#   tnode    the node's own capacitance Cs (charging; csdis with the sink's drain joined, discharging)
#            and its net current at code 29; its leakage If is the mirror's Io at code 29 less that (tnode.sp)
#   refstart (nominal runs only) the reference's start-up on transistors, the fast ramp
#            (scripts/refstart.tcl): the model's reference settles that long after VDD reaches 90 %
# Pins: REF 10 pF and DUM nothing, each with 3.3 pF of pin stray, as the whole bench.
#
# Prints (name = value): k_us_per_pf (K after calibration: the best-fit slope of T at 10, 22, 47, 68 and
# 100 pF at the code the logic picked), valid, cal_err, code, lin_pct_fs, t0_us, t_NNNpf_us,
# t_valid_us (nominal runs: power-up to valid, 100 pF on SENS), t_ref_us, and the parameters: vh_v,
# vl_v, vwin_mv, iref_ua, ivbp_ua, io29_na, cs_pf, csdis_pf, if_na, q_on_fc, q_off_fc, vos_hi_mv, vos_lo_mv, td_hi_N_ns,
# td_lo_N_ns, r29, dnl_max_step (the Io table's largest step against its mean step, less one) and
# monotonic; k_85c_us_per_pf and k_m20c_us_per_pf (review Q5: K at 85 and -20 C with the code chosen at
# the corner's temperature, from the kit text's resistor coefficient), k29_us_per_pf (K before trim,
# code 29, on the model) and k29_85c_us_per_pf, k29_m20c_us_per_pf; cpu_s_NAME for each block run. In a mismatch sample (the header's MC_MM_SWITCH=1)
# every block run has its own draw, and the reference's start-up is not run: no t_valid_us (nor in
# the agree mode, which has no calibration).
# Parameter mode (SIGNOFF_MODE): "model" (default), "agree" (the agree bench: the model and ivr_core at
# 47 pF, code 29, the same corner, one fixed-code transistor run beside the blocks; prints t_model_us,
# t_tr_us and dt_pct = 100 |model - transistors| / transistors) or "table" (the modeltable bench: the
# mirror's block run alone and the model's Io table from it, dnl_max_step and monotonic, as the model
# mode prints them: the row that the planted mirror fault aims at, so that the fault reruns one block
# run at each corner and not the whole model).
set root [pwd]
source [file join $root scripts runs.tcl]
set bench [expr {[info exists ::env(SIGNOFF_MODE)] ? $::env(SIGNOFF_MODE) : "model"}]
if {$bench ni {model agree table}} { puts stderr "model: mode '$bench' is none of model, agree, table"; exit 2 }
set vdd [runs::enter $bench]
set temp [expr {[info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : 27.0}]
set dir [pwd]
set sample [regexp {MC_MM_SWITCH=1} [runs::slurp $::env(SIGNOFF_HEADER)]]

# the figures a block run echoed (name = value), or an error naming the missing ones
proc figures {name want} {
    if {![file exists $name.log]} { error "$name wrote no log" }
    set r [runs::name_values [runs::slurp $name.log]]
    foreach k $want {
        if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]]} {
            error "$name: no figure '$k' (see $name.log)"
        }
    }
    return $r
}

# the model's Io table from the mirror's run: its largest step against the mean step (DNL, in steps),
# and whether it rises at every code
proc print_table {mir} {
    set lsb [expr {([dict get $mir io_na_c63] - [dict get $mir io_na_c0]) / 63.0}]
    set dnl 0.0; set mono 1
    for {set c 0} {$c < 63} {incr c} {
        set st [expr {([dict get $mir io_na_c[expr {$c + 1}]] - [dict get $mir io_na_c$c]) / $lsb}]
        if {abs($st - 1.0) > $dnl} { set dnl [expr {abs($st - 1.0)}] }
        if {$st <= 0} { set mono 0 }
    }
    puts [format "dnl_max_step = %.4f" $dnl]
    puts "monotonic = $mono"
}

# ---- the block runs, side by side (the table mode, the modeltable bench, needs the mirror alone)
foreach b [expr {$bench eq "table" ? {mirror} : {mirror refblk tdslope swq tnode}}] {
    runs::convert $root/benches/$b.sp $b
    runs::launch $b
}
if {$bench eq "model" && !$sample} {
    # the reference's start-up (for the calibration's t_valid only): refstart's fast ramp alone, in its
    # own folder
    file mkdir refstart
    set ::env(SIGNOFF_DIR) [file join $dir refstart]
    set ::env(SIGNOFF_SLOW) 0
    dict set runs::live refstart [exec sh -c "cd [list $root] && exec tclsh scripts/refstart.tcl > [list $dir/refstart.log] 2>&1" &]
    set ::env(SIGNOFF_DIR) $dir
    unset ::env(SIGNOFF_SLOW)
}
if {$bench eq "agree"} {
    runs::fixed_deck tr047 29 47e-12 $vdd
    runs::launch tr047
}
runs::wait_all
runs::print_cpu

if {[catch {
    set want {isink_ratio_c0 isink_ratio_c29 isink_ratio_c63}
    for {set c 0} {$c < 64} {incr c} { lappend want io_na_c$c }
    set mir [figures mirror $want]
    if {$bench eq "table"} { print_table $mir; exit 0 }
    set ref [figures refblk {iref_ua ivbp_ua vh_v vl_v}]
    set tds [figures tdslope {offset_hi_mv offset_lo_mv s1_v_per_s s2_v_per_s s3_v_per_s td_hi_1_ns td_hi_2_ns td_hi_3_ns td_lo_1_ns td_lo_2_ns td_lo_3_ns}]
    set swq [figures swq {q_on_fc q_off_fc}]
    set tnd [figures tnode {cs_pf csdis_pf inet_na}]
    # If: the mirror's Io at code 29 less the node's net current at the same 0.9 V (tnode.sp)
    dict set tnd if_na [expr {[dict get $mir io_na_c29] - [dict get $tnd inet_na]}]
} err]} { puts stderr "$bench: $err"; exit 1 }

# ---- the parameters
set kt [expr {($temp + 273.15) / 300.15}]
set scale [expr {[dict get $ref ivbp_ua] * 1e-6 / (2e-6 * $kt)}]
set f [open params.txt w]
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}]
puts $f "# model parameters written by scripts/model.tcl from its block runs at corner $corner"
puts $f "# (generated: tests/cases/model_params_CORNER.txt are copies of such files, made by make params)"
# the sink's ratio, interpolated in code between 0, 29 and 63
set r0 [dict get $mir isink_ratio_c0]; set r29 [dict get $mir isink_ratio_c29]; set r63 [dict get $mir isink_ratio_c63]
for {set c 0} {$c < 64} {incr c} {
    puts $f [format "io_%d %.6e" $c [expr {[dict get $mir io_na_c$c] * 1e-9 * $scale}]]
    set r [expr {$c <= 29 ? $r0 + ($r29 - $r0) * $c / 29.0 : $r29 + ($r63 - $r29) * ($c - 29) / 34.0}]
    puts $f [format "r_%d %.6f" $c $r]
}
set p [dict create \
    vh [dict get $ref vh_v] vl [dict get $ref vl_v] \
    cs [expr {[dict get $tnd cs_pf] * 1e-12}] csdis [expr {[dict get $tnd csdis_pf] * 1e-12}] i_f [expr {[dict get $tnd if_na] * 1e-9 * $scale}] \
    q_on [expr {[dict get $swq q_on_fc] * 1e-15}] q_off [expr {[dict get $swq q_off_fc] * 1e-15}] \
    td_s0 [dict get $tds s3_v_per_s] td_s1 [dict get $tds s2_v_per_s] td_s2 [dict get $tds s1_v_per_s] \
    td_hi0 [expr {[dict get $tds td_hi_3_ns] * 1e-9}] td_hi1 [expr {[dict get $tds td_hi_2_ns] * 1e-9}] \
    td_hi2 [expr {[dict get $tds td_hi_1_ns] * 1e-9}] \
    td_lo0 [expr {[dict get $tds td_lo_3_ns] * 1e-9}] td_lo1 [expr {[dict get $tds td_lo_2_ns] * 1e-9}] \
    td_lo2 [expr {[dict get $tds td_lo_1_ns] * 1e-9}] \
    csens 103.3e-12 cref 13.3e-12 cdum 3.3e-12]
dict for {k v} $p { puts $f [format "%s %.6e" $k $v] }
close $f

# ---- the model in Icarus
if {[catch {exec iverilog -g2012 -o model.vvp $root/model/ivr_model.sv $root/model/tb_model.sv \
                 $root/rtl/ivr_cal.sv 2>@1} err]} {
    puts stderr "$bench: iverilog failed: $err"; exit 1
}
proc vvp {args} {
    global bench
    if {[catch {exec vvp -n model.vvp +params=params.txt {*}$args 2>@1} out]} {
        puts stderr "$bench: vvp failed: $out"; exit 1
    }
    return [runs::name_values $out]
}
puts [format "vh_v = %.5f" [dict get $ref vh_v]]
puts [format "vl_v = %.5f" [dict get $ref vl_v]]
puts [format "vwin_mv = %.3f" [expr {([dict get $ref vh_v] - [dict get $ref vl_v]) * 1e3}]]
puts [format "iref_ua = %.5f" [dict get $ref iref_ua]]
puts [format "ivbp_ua = %.5f" [dict get $ref ivbp_ua]]
puts [format "io29_na = %.3f" [expr {[dict get $mir io_na_c29] * $scale}]]
puts [format "r29 = %.5f" [dict get $mir isink_ratio_c29]]
print_table $mir
puts [format "cs_pf = %.4f" [dict get $tnd cs_pf]]
puts [format "csdis_pf = %.4f" [dict get $tnd csdis_pf]]
puts [format "if_na = %.4f" [expr {[dict get $tnd if_na] * $scale}]]
foreach k {q_on_fc q_off_fc} { puts [format "%s = %.3f" $k [dict get $swq $k]] }
puts [format "vos_hi_mv = %.3f" [dict get $tds offset_hi_mv]]
puts [format "vos_lo_mv = %.3f" [dict get $tds offset_lo_mv]]
foreach k {td_hi_1_ns td_hi_2_ns td_hi_3_ns td_lo_1_ns td_lo_2_ns td_lo_3_ns} {
    puts [format "%s = %.2f" $k [dict get $tds $k]]
}

if {$bench eq "agree"} {
    set m [vvp +mode=fixed +code=29 +csens=47e-12 +vdd=$vdd]
    if {![dict exists $m t_us]} { puts stderr "agree: the model printed no period"; exit 1 }
    set tr [lindex [runs::result tr047 $vdd] 0]
    puts [format "t_model_us = %.4f" [dict get $m t_us]]
    puts [format "t_tr_us = %.4f" [expr {$tr * 1e6}]]
    puts [format "dt_pct = %.4f" [expr {abs([dict get $m t_us] - $tr * 1e6) / ($tr * 1e6) * 100}]]
    exit 0
}

# ---- calibration on the model from power-up
set tref 0.0
if {!$sample} {
    set rs [runs::name_values [runs::slurp refstart.log]]
    if {![dict exists $rs t_settle_fast_us] || ![string is double -strict [set tref_us [dict get $rs t_settle_fast_us]]]} {
        puts stderr "model: the reference's start-up run printed no t_settle_fast_us (see refstart.log)"; exit 1
    }
    if {$tref_us >= 1e6} { puts stderr "model: the reference never settled (refstart.log)"; exit 1 }
    set tref [expr {$tref_us * 1e-6}]
    puts [format "t_ref_us = %.3f" $tref_us]
}
set m [vvp +mode=cal +csens=100e-12 +tref=$tref +vdd=$vdd]
if {![dict exists $m hang] || [dict get $m hang] != 0} {
    puts stderr "model: the calibration on the model ended in neither valid nor cal_err within 3 ms"; exit 1
}
foreach k {valid cal_err code} { puts "$k = [dict get $m $k]" }
if {[dict get $m valid] != 1} {
    # a result, not a failed run: the figures of the transfer are not printed, so their rows fail
    puts stderr "model: the calibration on the model ended with cal_err: no transfer, no K"
    exit 0
}
if {!$sample} { puts "t_valid_us = [dict get $m t_valid_us]" }
foreach k {t_010pf_us t_022pf_us t_047pf_us t_068pf_us t_100pf_us k_us_per_pf lin_pct_fs t0_us} {
    if {![dict exists $m $k]} { puts stderr "model: the model printed no $k"; exit 1 }
    puts "$k = [dict get $m $k]"
}

# ---- review Q5: K follows the window resistor, K = 2 Rw / m, whose temperature coefficient ngspice
# ---- drops. The kit's model text gives res_xhigh_po's body tc1 = -1.47e-3 - 5e-7 rs (rs = 2000 ohm/sq:
# ---- -2.47e-3/K) and tc2 = 2.7e-6 about 25 C (docs/temperature.md); the reference's current cancels
# ---- in K. So, with the code this run's calibration chose at the corner's temperature, K at 85 C and
# ---- -20 C is K times Rw(T) / Rw(T_corner); and the silicon K before trim (code 29, the model's
# ---- periods at 10 and 100 pF) at the resistor's two temperature extremes.
proc rw_ratio {t} {
    set tc1 [expr {-1.47e-3 - 5e-7 * 2000.0}]
    return [expr {1 + $tc1 * ($t - 25) + 2.7e-6 * ($t - 25) ** 2}]
}
set k [dict get $m k_us_per_pf]
set r0 [rw_ratio $temp]
puts [format "k_85c_us_per_pf = %.5f" [expr {$k * [rw_ratio 85] / $r0}]]
puts [format "k_m20c_us_per_pf = %.5f" [expr {$k * [rw_ratio -20] / $r0}]]
set t10 [dict get [vvp +mode=fixed +code=29 +csens=10e-12 +vdd=$vdd] t_us]
set t100 [dict get [vvp +mode=fixed +code=29 +csens=100e-12 +vdd=$vdd] t_us]
set k29 [expr {($t100 - $t10) / 90.0}]
puts [format "k29_us_per_pf = %.5f" $k29]
puts [format "k29_85c_us_per_pf = %.5f" [expr {$k29 * [rw_ratio 85] / $r0}]]
puts [format "k29_m20c_us_per_pf = %.5f" [expr {$k29 * [rw_ratio -20] / $r0}]]
