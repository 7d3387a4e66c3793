# kcal.tcl: the kcal bench (a signoff command bench). It calibrates as the whole bench does (ivr_core
# with ivr_cal by d_cosim, from power-up), reads the code that the logic picked, then measures the
# period at that code with 0, 10, 22, 47, 68 and 100 pF on SENS (3.3 pF pin stray always), and at the
# nominal code 29 with 10 and 100 pF. Prints:
#   code                 the code calibration picked
#   k_us_per_pf          best-fit slope of T over 10, 22, 47, 68, 100 pF at that code
#   lin_pct_fs           largest residual of that fit, % of T(100 pF)
#   t0_us                T with the sensor absent (pin stray only), at that code
#   k_pretrim_us_per_pf  (T(100 pF) - T(10 pF)) / 90 pF at code 29
# Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER (models, corner) and $SIGNOFF_NETLIST (the leaf cells).
# Exits non-zero when any simulation or measurement fails.
set root [pwd]
source [file join $root scripts calfig.tcl]
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($v)]} { puts stderr "kcal: $v is not set"; exit 2 }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set jobs 4   ;# fixed-code runs at once, one ngspice thread each

proc deck_head {title} {
    global env root vdd
    return [join [list "invaric kcal: $title" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/cells/ivr_core.spice" ".param vdd=$vdd"] "\n"]
}

# ---- 1. calibration, as in the whole bench, stopped once valid or cal_err has risen
set f [open [file join $dir cal.sp] w]
puts $f [deck_head "calibration from power-up"]
puts $f ".param csens=47p tramp=10u trst=10u"
puts $f ".include $root/benches/inc/calib.inc"
# the logic is reached through a link in the run folder, as signoff itself does for a deck's d_cosim
# (the whole deck's runs, started that way, never stalled)
file delete -force [file join $dir cosim_cal]
file link -symbolic [file join $dir cosim_cal] [file join $root build rtl ivr_cal_cosim.vvp]
puts $f ".model ivr_cal d_cosim simulation=\"ivlng\" sim_args=\[\"./cosim_cal\"\]"
puts $f ".tran 10n 1200u"
puts $f ".control
set num_threads=1
save out sel_ref sel_dum sel_sens valid cal_err t5 t4 t3 t2 t1 t0 vdd
stop when v(valid) > [expr {$vdd / 2}]
stop when v(cal_err) > [expr {$vdd / 2}]
run
set wr_singlescale
set wr_vecnames
wrdata cal.dat out sel_ref sel_dum sel_sens valid cal_err t5 t4 t3 t2 t1 t0 vdd
.endc
.end"
close $f
# The calibration run co-simulates Icarus through d_cosim, whose start can stall in a futex wait with
# 1 to 2 s of CPU time (docs/failures/dcosim-startup-hang.md). A watchdog reads the run's CPU time:
# still under 10 s after 120 s of wall time (a healthy run has used tens of seconds by then, even on a
# loaded machine) counts as that stall; the run is killed and started again, at most 3 attempts, each
# one printed. ngspice is started by Tcl itself, with the standard input that a foreground run has
# (an earlier version that started it through sh's '&', which gives it /dev/null, stalled far more
# often). A run that ends is judged by its record, which calfig reads strictly.
proc stat_fields {pid} {
    # the fields of /proc/PID/stat after the command name: {} once the process is gone
    if {[catch {open /proc/$pid/stat} f]} { return {} }
    set stat [read $f]; close $f
    return [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
}
proc cpu_seconds {pid} {
    set fields [stat_fields $pid]
    if {$fields eq {}} { return -1 }
    return [expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}]
}
proc running {pid} {
    # a finished child stays a zombie (state Z) until it is reaped
    set fields [stat_fields $pid]
    return [expr {$fields ne {} && [lindex $fields 0] ne "Z"}]
}
set watch_polls 60   ;# 2 s each: the check comes after 120 s
proc ngspice_watched {name} {
    global dir
    for {set attempt 1} {$attempt <= 3} {incr attempt} {
        set pid [exec ngspice -b $name.sp > $name.log 2>@1 &]
        set polls 0
        set stalled 0
        while {[running $pid]} {
            after 2000
            incr polls
            if {$polls == $::watch_polls} {
                set cpu [cpu_seconds $pid]
                if {$cpu >= 0 && $cpu < 10} {
                    puts "kcal: attempt $attempt of $name: $cpu s of CPU after [expr {2 * $::watch_polls}] s: d_cosim start-up stall, killed"
                    catch {exec kill -9 $pid}
                    set stalled 1
                    break
                }
            }
        }
        catch {exec true}   ;# lets Tcl reap the finished child
        if {$stalled} {
            file rename -force $name.log $name.stall$attempt.log
            continue
        }
        return
    }
    puts stderr "kcal: ngspice $name stalled at start-up in 3 attempts"
    exit 1
}
cd $dir
ngspice_watched cal
if {![file exists cal.dat]} { puts stderr "kcal: the calibration run wrote no record (see $dir/cal.log)"; exit 1 }
set r [calfig::figures cal.dat]
set code [dict get $r code]
puts "code = $code"
puts "cal_valid = [dict get $r valid]"
puts "cal_err = [dict get $r cal_err]"
if {![dict get $r valid]} { puts stderr "kcal: calibration did not end valid"; exit 1 }

# ---- 2. periods at fixed codes: rising OUT edges 3 to 5 (two periods)
proc fixed_deck {name code cs} {
    global vdd root
    # long enough for 5 edges at 100 pF with K up to 1.6 us/pF, from a pin that starts at 0.7 V
    set tstop [expr {40e-6 + 5.5 * 1.6e-6 * ($cs * 1e12 + 6.0)}]
    set f [open $name.sp w]
    puts $f [deck_head "code $code, sensor [expr {$cs * 1e12}] pF"]
    puts $f ".param code=$code csens=$cs tramp=5u"
    puts $f ".include $root/benches/inc/fixed.inc"
    puts $f ".tran 20n $tstop"
    puts $f ".control
set num_threads=1
save out
run
meas tran e3 when v(out)=[expr {$vdd / 2}] rise=3
meas tran e5 when v(out)=[expr {$vdd / 2}] rise=5
let tp = (e5 - e3) / 2
echo \"period_s = \$&tp\"
.endc
.end"
    close $f
}
set runs {}
foreach cs {0 10e-12 22e-12 47e-12 68e-12 100e-12} {
    set name [format "c%03d" [expr {round($cs * 1e12)}]]
    fixed_deck $name $code $cs
    lappend runs $name
}
foreach cs {10e-12 100e-12} {
    set name [format "pre%03d" [expr {round($cs * 1e12)}]]
    fixed_deck $name 29 $cs
    lappend runs $name
}
# run them, $jobs at a time
set pending $runs
set running {}
while {[llength $pending] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $pending]} {
        set name [lindex $pending 0]; set pending [lrange $pending 1 end]
        exec sh -c "ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.rc" &
        lappend running $name
    }
    after 500
    set still {}
    foreach name $running { if {![file exists $name.rc]} { lappend still $name } }
    set running $still
}
proc period_of {name} {
    set f [open $name.rc]; set rc [string trim [read $f]]; close $f
    if {$rc ne "0"} { puts stderr "kcal: ngspice $name exited $rc"; exit 1 }
    set f [open $name.log]; set log [read $f]; close $f
    if {![regexp -line {^period_s = ([-+0-9.eE]+)\s*$} $log -> p] || $p <= 0} {
        puts stderr "kcal: no period in $name.log"; exit 1
    }
    return $p
}
foreach name $runs { set T($name) [period_of $name] }

# ---- 3. figures
set xs {10 22 47 68 100}
set ys {}
foreach c $xs { lappend ys [expr {$T([format c%03d $c]) * 1e6}] }
set n [llength $xs]
set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
foreach x $xs y $ys {
    set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
    set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
}
set k [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
set b [expr {($sy - $k * $sx) / $n}]
set worst 0.0
foreach x $xs y $ys {
    set res [expr {abs($y - ($b + $k * $x))}]
    if {$res > $worst} { set worst $res }
}
foreach x $xs y $ys { puts [format "t_%03dpf_us = %.4f" $x $y] }
puts [format "k_us_per_pf = %.5f" $k]
puts [format "lin_pct_fs = %.4f" [expr {$worst / [lindex $ys end] * 100}]]
puts [format "t0_us = %.4f" [expr {$T(c000) * 1e6}]]
puts [format "k_pretrim_us_per_pf = %.5f" [expr {($T(pre100) - $T(pre010)) * 1e6 / 90.0}]]
