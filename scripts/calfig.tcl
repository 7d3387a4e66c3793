# calfig.tcl: reading a calibration record (wrdata of the calib.inc circuit) -- the logic's flags and
# code, the periods of its confirming trial, and the OUT edges that have no s or r pulse before them
# (each signal against half of VDD at that moment, so that the supply's ramp counts right).
# Used by whole.tcl; tested by tests/period.test on tests/cases/cal_*.dat.
source [file join [file dirname [info script]] period.tcl]
namespace eval calfig {}

# calfig::figures FILE -> dict: valid cal_err code t_valid t90 t_ref t_dum k edges unpulsed (seconds,
# us/pF). The record needs the columns time out sel_ref sel_dum valid cal_err t5 ... t0 vdd, and
# xcore.s, xcore.r for the unpulsed count.
proc calfig::figures {file} {
    set d [period::read_wrdata $file]
    set t [period::column $d time]
    set vdd [lindex [period::column $d vdd] end]
    set half [expr {$vdd / 2.0}]
    set tend [lindex $t end]
    set at {{name time} {upvar 1 d d t t half half
        expr {[period::value_at $t [period::column $d $name] $time] > $half}}}
    set r [dict create]
    dict set r half $half
    dict set r tend $tend
    set t90 [lindex [period::crossings $t [period::column $d vdd] [expr {0.9 * $vdd}] rise] 0]
    if {$t90 eq ""} { error "calfig: VDD never reached 90 % in $file" }
    dict set r t90 $t90
    dict set r valid [apply $at valid $tend]
    dict set r cal_err [apply $at cal_err $tend]
    set code 0
    foreach k {5 4 3 2 1 0} { set code [expr {$code * 2 + [apply $at t$k $tend]}] }
    dict set r code $code
    set out [period::column $d out]
    set edges [period::crossings $t $out $half rise]
    set falls [period::crossings $t $out $half fall]
    dict set r edges $edges
    # past VDD/2 of the moment: during the supply's ramp the comparators' pulses and OUT swing to the
    # rising VDD, not to the final one (a reset at 8.27 us, VDD 1.48 V, r 0.86 V: pulsed). Counted from
    # VDD at half its final value: below that the logic has no levels, and near 0 V the differences
    # are the solver's noise.
    set vd [period::column $d vdd]
    set i0 0
    foreach v $vd { if {$v >= $half} break; incr i0 }
    set rel {{x vd i0} {lmap a [lrange $x $i0 end] b [lrange $vd $i0 end] {expr {$a - $b / 2.0}}}}
    dict set r unpulsed [lindex [period::unpulsed [lrange $t $i0 end] [apply $rel $out $vd $i0] \
                                     [apply $rel [period::column $d xcore.s] $vd $i0] \
                                     [apply $rel [period::column $d xcore.r] $vd $i0] 0.0] 0]
    set tv [lindex [period::crossings $t [period::column $d valid] $half rise] 0]
    dict set r t_valid $tv
    if {$tv eq ""} { return $r }
    # the confirming trial: the last REF and DUM windows before valid; the logic counts the two
    # periods before each window's end (it switches just after the third counted edge), REF's between
    # falling OUT edges and DUM's between rising ones
    foreach ch {ref dum} ce [list $falls $edges] {
        set up [period::crossings $t [period::column $d sel_$ch] $half rise]
        set dn [period::crossings $t [period::column $d sel_$ch] $half fall]
        set w {}
        foreach u $up {
            foreach x $dn { if {$x > $u} { if {$x <= $tv} { set w [list $u $x] }; break } }
        }
        if {$w eq ""} { error "calfig: no sel_$ch window before valid in $file" }
        set e [period::edges_between $ce {*}$w]
        if {[llength $e] < 3} { error "calfig: sel_$ch window $w holds [llength $e] OUT edges, 3 expected" }
        dict set r t_$ch [period::mean [period::periods [lrange $e end-2 end]]]
    }
    dict set r k [expr {([dict get $r t_ref] - [dict get $r t_dum]) * 1e6 / 10.0}]  ;# us/pF, 10 pF reference
    return $r
}
