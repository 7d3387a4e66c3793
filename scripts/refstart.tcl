# refstart.tcl: the refstart bench (a signoff command bench). The self-biased reference's start-up on
# transistors, loaded by its real next stages: ivr_ref with ivr_ladder (taps with their MIMs), ivr_mirror
# at code 63 (its trim lines at VDD through the logic's 1 kOhm) with io and isink held at 0.9 V, inside
# the window, and the two comparators on vbn, each with its threshold input on its ladder tap and the
# other on a 0.9 V stand-in for the sensed node. Two VDD ramps from 0 V, run side by side (budget review
# B5): 10 us (fast) and 1 ms (slow). Settled: Iref (the vbn diode's current), Io (the current into io)
# and both taps within 1 % of their final values (the mean of the run's last 20 us), from VDD reaching
# 90 %. Steps and records (docs/cpu-time.md, levers of the comparator-current issue, each against the old deck at the four corners):
#   fast: largest step 200 ns, record 120 us (VDD at 90 % by 9 us; the slowest settling seen is 43 us at
#         ss_hot, and the test needs 40 us after the last excursion, so up to about 70 us is still read,
#         beyond the row's 50). Against 20 ns over 250 us: t_settle within 0.18 us, the finals within
#         0.02 mV and 0.01 nA, a fifth of the CPU time.
#   slow: largest step 0.5 us (1 us moved t_settle_slow by 0.9 us at ss_hot), record 1.1 ms (200 us
#         after VDD reaches 90 %): the same t_settle and finals as 1.25 ms.
# Prints t_settle_us (the worse of the two ramps: the ref_startup row), t_settle_fast_us,
# t_settle_slow_us, and each run's final iref_ua, io_ua, vl_v, vh_v. A run that never starts or never
# settles within its record gives 1e6 us (it fails the row); a record that can't be read is an error.
# Parameter slow (default 1): 0 runs the fast ramp alone (the own row that the start-up fault aims
# at). Exits non-zero when a run fails.
source [file join [pwd] scripts runs.tcl]
set vdd [runs::enter refstart]
set slow [expr {[runs::param slow 1] != 0}]
set half [expr {$vdd / 2.0}]

proc ramp_deck {name tramp tstop tmax} {
    global vdd
    set f [open $name.sp w]
    puts $f "invaric refstart: VDD ramp of $tramp s from 0 V"
    puts $f ".include $::env(SIGNOFF_HEADER)"
    puts $f ".include $::env(SIGNOFF_NETLIST)"
    puts $f ".param vdd=$vdd"
    puts $f "VSUP vsup 0 pwl(0 0 $tramp {vdd})
RSUP vsup vdd 0.5
CDEC vdd 0 100n
XREF vdd 0 vbp vbpc vbn ivr_ref
XLAD vdd 0 vbp vbpc vh vl ivr_ladder
* the mirror at code 63: every trim line high, following VDD through the logic's 1 kOhm
ETRIM tl 0 vdd 0 1
RTRIM tl trim 1k
XMIR vdd 0 vbp vbpc trim trim trim trim trim trim trim trim trim trim io isink ivr_mirror
VIO io 0 0.9
VISK isink 0 0.9
* the comparators: hi (ts > vh), lo (vl > ts), ts held inside the window
VTS ts 0 0.9
XCHI vdd 0 vbn ts vh s ivr_comp
XCLO vdd 0 vbn vl ts r ivr_comp
.tran $tmax $tstop 0 $tmax
.control
set num_threads=1
save v(vdd) v(vh) v(vl) i(vio) @m.xref.xm1.msky130_fd_pr__nfet_01v8\[id\]
run
set wr_singlescale
set wr_vecnames
let iref = @m.xref.xm1.msky130_fd_pr__nfet_01v8\[id\]
let io = -i(vio)
wrdata $name.dat v(vdd) v(vh) v(vl) io iref
.endc
.end"
    close $f
}
ramp_deck fast 10e-6 120e-6 200e-9
runs::launch fast
if {$slow} {
    ramp_deck slow 1e-3 1.1e-3 0.5e-6
    runs::launch slow
}
runs::wait_all
runs::print_cpu

# the time from VDD reaching 90 % to the last moment any of the four sits outside 1 % of its final value
proc settle {name} {
    if {![file exists $name.dat]} { error "$name wrote no record (see $name.log)" }
    set d [period::read_wrdata $name.dat]
    set t [period::column $d time]
    set tend [lindex $t end]
    set cols {v(vh) v(vl) io iref}
    set fin [dict create]
    foreach c [concat $cols v(vdd)] {
        set s 0.0; set n 0
        foreach ti $t x [period::column $d $c] { if {$ti >= $tend - 20e-6} { set s [expr {$s + $x}]; incr n } }
        dict set fin $c [expr {$s / $n}]
    }
    set finals [lmap c {iref io v(vl) v(vh)} {dict get $fin $c}]
    if {[dict get $fin iref] < 50e-9} {
        # a reference that never starts is a measured failure, not a broken run: 1e6 us fails the row
        puts stderr "refstart: $name: no current at the end (Iref [expr {[dict get $fin iref] * 1e9}] nA): never settled"
        return [list 1e6 {*}$finals]
    }
    set t90 [lindex [period::crossings $t [period::column $d v(vdd)] [expr {0.9 * [dict get $fin v(vdd)]}] rise] 0]
    if {$t90 eq ""} { error "$name: VDD never reached 90 %" }
    set last $t90
    foreach c $cols {
        set f [dict get $fin $c]
        foreach ti $t x [period::column $d $c] {
            if {abs($x / $f - 1) > 0.01 && $ti > $last} { set last $ti }
        }
    }
    if {$last > $tend - 40e-6} {
        puts stderr "refstart: $name: still outside 1 % within 40 us of the end: never settled"
        return [list 1e6 {*}$finals]
    }
    return [list [expr {($last - $t90) * 1e6}] {*}$finals]
}
set worst 0
foreach name [expr {$slow ? {fast slow} : {fast}}] {
    if {[catch {settle $name} r]} { puts stderr "refstart: $r"; exit 1 }
    lassign $r ts ir io vl vh
    puts [format "t_settle_%s_us = %.3f" $name $ts]
    puts [format "iref_%s_ua = %.4f" $name [expr {$ir * 1e6}]]
    puts [format "io_%s_ua = %.4f" $name [expr {$io * 1e6}]]
    puts [format "vl_%s_v = %.4f" $name $vl]
    puts [format "vh_%s_v = %.4f" $name $vh]
    if {$ts > $worst} { set worst $ts }
}
puts [format "t_settle_us = %.3f" $worst]
