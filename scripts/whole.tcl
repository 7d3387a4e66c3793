# whole.tcl: the whole bench, a signoff command bench (what it runs and prints: docs/benches.md).
set root [pwd]
source [file join $root scripts runs.tcl]
source [file join $root scripts calfig.tcl]
source [file join $root scripts fit.tcl]
set vdd [runs::enter whole]
set half [expr {$vdd / 2.0}]
set csens [runs::param csens 100p]
set tramp [runs::param tramp 10u]
set trst  [runs::param trst 10u]
set tstop [runs::param tstop [expr {$tramp + 1.5e-3}]]

# ---- the 8 MHz bench clock as a digital source on the logic's side: no analog node sees it, so its
# ---- edges cost the analog solver no breakpoints (budget review B1). Edges every 62.5 ns from 20 ns.
set f [open clk.txt w]
puts $f "* 8 MHz bench clock for ivr_cal, written by scripts/whole.tcl"
puts $f "0 0s"
set nclk [expr {int(($tstop - 20e-9) / 62.5e-9)}]
for {set i 0} {$i <= $nclk} {incr i} {
    puts $f [format "%.12g %ds" [expr {(20 + $i * 62.5) * 1e-9}] [expr {1 - $i % 2}]]
}
close $f

# ---- 1. the calibration deck
set f [open cal.sp w]
puts $f [runs::deck_head "whole: calibration from power-up, sensor [expr {$csens * 1e12}] pF from 0 V" $vdd]
puts $f ".param csens=$csens tramp=$tramp trst=$trst"
puts $f ".include $root/benches/inc/calib.inc"
# the logic is reached through a link in the run folder, as signoff does for a deck's d_cosim
file delete -force cosim_cal
file link -symbolic cosim_cal [file join $root build rtl ivr_cal_cosim.vvp]
puts $f ".model ivr_cal d_cosim simulation=\"ivlng\" sim_args=\[\"./cosim_cal\"\]"
# largest step 30 ns (the fixed-code runs take 50 ns, runs::step): on the drawn core at tt the calibration gave the
# same code (30), valid time (651.65 us), confirming-trial K (1.19707 against 1.19708 us/pF) and no
# uncaused edge at 10, 20 and 30 ns, in 7.2 CPU-minutes at 30 ns and 8.1 at 20 (docs/cpu-time.md)
# KLU in place of Sparse 1.3: the first 150 us of this deck at tt gave the same OUT edges (to 2 ps) for
# 21 % less CPU (docs/cpu-time.md)
puts $f ".option klu"
puts $f ".tran 30n $tstop"
puts $f ".control
set num_threads=1
save out xcore.s xcore.r sel_ref sel_dum sel_sens valid cal_err t5 t4 t3 t2 t1 t0 vdd
stop when v(valid) > $half
stop when v(cal_err) > $half
run
let n = length(time) - 1
let code = 32*(v(t5)\[n\] gt $half) + 16*(v(t4)\[n\] gt $half) + 8*(v(t3)\[n\] gt $half) + 4*(v(t2)\[n\] gt $half) + 2*(v(t1)\[n\] gt $half) + (v(t0)\[n\] gt $half)
let vld = v(valid)\[n\] gt $half
echo \"code = \$&code valid = \$&vld\" > calcode.txt
* on to the next rising OUT edge: valid rose just after a rising edge, so OUT falls, then rises
if vld
  delete all
  stop when v(out) < $half
  resume
  delete all
  stop when v(out) > $half
  resume
end
set wr_singlescale
set wr_vecnames
wrdata cal.dat out xcore.s xcore.r sel_ref sel_dum sel_sens valid cal_err t5 t4 t3 t2 t1 t0 vdd
.endc
.end"
close $f

# ---- 2. the calibration, with the code-29 runs beside it; once valid has risen, the picked code's
# ---- six runs. The calibration is the chain's first link: it takes a run slot before any run of
# ---- normal priority (scripts/slot.sh). It gets the d_cosim start-up watchdog
# ---- (docs/failures/dcosim-startup-hang.md): see watch below; the run is started again, at most 3
# ---- attempts.
set cal_attempt 1
runs::launch cal 1
foreach {name cs} {pre010 10e-12 pre100 100e-12} {
    runs::fixed_deck $name 29 $cs $vdd
    runs::launch $name
}
set code ""
# the longest first: where slots are few, the 100 pF run, the chain's last link, asks first
set fixed {c100 100e-12 c068 68e-12 c047 47e-12 c022 22e-12 c010 10e-12 c000 0}
# progress for whoever watches the bench's log (make sim follows it): the logic's trials as the
# co-simulation wrapper writes them (cal_progress.txt), then each run as it ends. Lines start with
# "whole:" and hold no "name = value", which signoff would read as a figure.
set told 0
set ended {}
proc progress {} {
    global told ended
    if {[file exists cal_progress.txt]} {
        set lines [split [string trim [runs::slurp cal_progress.txt]] \n]
        foreach line [lrange $lines $told end] { puts "whole: calibration, $line" }
        set told [llength $lines]
    }
    foreach name [lsort [dict keys $runs::cpu]] {
        if {$name ni $ended && ![dict exists $runs::live $name]} {
            lappend ended $name
            puts [format "whole: run %s ended after %.0f CPU-s" $name [runs::cpu_of $name]]
        }
    }
    flush stdout
}
proc watch {} {
    global code fixed vdd cal_attempt cal_t0
    progress
    # an ngspice error in the calibration (a device or stimulus it could not read) ends the bench: ngspice
    # itself may run on (a d_source that can't read its file leaves the clock stopped)
    if {[dict exists $runs::live cal] && [file exists cal.log]} {
        set fh [open cal.log]; set log [read $fh]; close $fh
        if {[regexp -line {^.*ERROR.*$} $log line]} {
            runs::kill cal
            puts stderr "whole: the calibration run reported '[string trim $line]' (see cal.log)"
            exit 1
        }
    }
    # the calibration's code, once valid or cal_err has risen
    if {$code eq "" && [file exists calcode.txt]} {
        set fh [open calcode.txt]; set line [read $fh]; close $fh
        if {[regexp {code = ([0-9]+) valid = ([01])} $line -> c v]} {
            if {!$v} {
                puts stderr "whole: the calibration ended without valid (cal_err rose), code $c"
                set code none
            } else {
                set code $c
                puts "whole: valid with code $code; the transfer's six runs at that code start"
                foreach {name cs} $fixed {
                    runs::fixed_deck $name $code $cs $vdd
                    runs::launch $name
                }
            }
        }
    }
    # the stall, judged by the run's own progress from the moment it holds its slot (a run that waits
    # for one is not stalled): 120 s in its slot with under 10 s of CPU. A run in a slot has a core's
    # share (one slot a core), so it gets far more than that even beside signoff's own runs; a stalled
    # d_cosim stays at 1 to 2 s
    set held [runs::held cal]
    set mine [runs::cpu_of cal]
    if {[dict exists $runs::live cal] && $held >= 120 && $mine < 10} {
        puts "whole: attempt $cal_attempt of cal: $mine s of CPU in its first $held s in a slot: d_cosim start-up stall, killed"
        runs::kill cal
        file rename -force cal.log cal.stall$cal_attempt.log
        if {[incr cal_attempt] > 3} { puts stderr "whole: the calibration stalled at start-up in 3 attempts"; exit 1 }
        runs::launch cal 1
    }
}
puts [format "whole: the calibration from power-up (%g pF on SENS from 0 V) and the code-29 runs start" [expr {$csens * 1e12}]]
flush stdout
runs::wait_all watch
progress

# ---- 3. figures
runs::print_cpu
if {![file exists cal.dat]} { puts stderr "whole: the calibration run wrote no record (see cal.log)"; exit 1 }
set r [calfig::figures cal.dat]
foreach fld {valid cal_err code} { puts "$fld = [dict get $r $fld]" }
set tv [dict get $r t_valid]
if {$tv eq ""} {
    puts stderr "whole: valid never rose (cal_err = [dict get $r cal_err]): no K, no valid time"
    exit 1
}
if {[dict get $r code] != $code} {
    puts stderr "whole: the code read at valid ($code) is not the record's ([dict get $r code])"
    exit 1
}
puts [format "t_valid_us = %.3f" [expr {($tv - [dict get $r t90]) * 1e6}]]
puts [format "t_ref_us = %.4f" [expr {[dict get $r t_ref] * 1e6}]]
puts [format "t_dum_us = %.4f" [expr {[dict get $r t_dum] * 1e6}]]
puts [format "k_us_per_pf = %.5f" [dict get $r k]]
# R11: the first whole SENS period after valid, from the edge that raised it
set es [period::edges_between [dict get $r edges] [expr {$tv - 1e-6}] [dict get $r tend]]
if {[llength $es] < 2} { puts stderr "whole: fewer than two OUT edges after valid: no SENS period"; exit 1 }
set ts [lindex [period::periods [lrange $es 0 1]] 0]
puts [format "t_sens_us = %.4f" [expr {$ts * 1e6}]]
puts [format "k_sens_us_per_pf = %.5f" [expr {($ts - [dict get $r t_dum]) / $csens * 1e-6}]]

# each fixed-code run: its period after 8 us, and its edges without a cause
set unpulsed [dict get $r unpulsed]
foreach name {c000 c010 c022 c047 c068 c100 pre010 pre100} {
    set res [runs::result $name $vdd]
    set T($name) [lindex $res 0]
    incr unpulsed [lindex $res 1]
}
set xs {10 22 47 68 100}
set ys {}
foreach c $xs { lappend ys [expr {$T([format c%03d $c]) * 1e6}] }
set line [fit::line $xs $ys]
foreach x $xs y $ys { puts [format "t_%03dpf_us = %.4f" $x $y] }
puts [format "k_cal_us_per_pf = %.5f" [dict get $line slope]]
puts [format "lin_pct_fs = %.4f" [expr {abs([dict get $line worst]) / [lindex $ys end] * 100}]]
puts [format "t0_us = %.4f" [expr {$T(c000) * 1e6}]]
# design review T8, the small-C bend: the calibration's DUM-to-REF secant against the 10 ... 100 pF fit,
# and T(0 pF) against the fit's intercept
puts [format "bend_k_pct = %.4f" [expr {([dict get $r k] / [dict get $line slope] - 1) * 100}]]
puts [format "bend_t0_us = %.4f" [expr {$T(c000) * 1e6 - [dict get $line offset]}]]
puts [format "k_pretrim_us_per_pf = %.5f" [runs::k_us_per_pf $T(pre010) $T(pre100)]]
puts "unpulsed_edges = $unpulsed"
