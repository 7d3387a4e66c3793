# calfig.tcl: reading a calibration record (wrdata of the calib.inc circuit) -- the logic's flags and
# code, and the periods of its confirming trial. Used by whole_post.tcl and kcal.tcl.
source [file join [file dirname [info script]] period.tcl]
namespace eval calfig {}

# calfig::figures FILE -> dict: valid cal_err code t_valid t90 t_ref t_dum k edges (all in seconds, us/pF)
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
    set edges [period::crossings $t [period::column $d out] $half rise]
    dict set r edges $edges
    set tv [lindex [period::crossings $t [period::column $d valid] $half rise] 0]
    dict set r t_valid $tv
    if {$tv eq ""} { return $r }
    # the confirming trial: the last REF and DUM windows before valid; the logic counts the two
    # periods before each window's end (it switches just after the third counted edge)
    foreach ch {ref dum} {
        set up [period::crossings $t [period::column $d sel_$ch] $half rise]
        set dn [period::crossings $t [period::column $d sel_$ch] $half fall]
        set w {}
        foreach u $up {
            foreach x $dn { if {$x > $u} { if {$x <= $tv} { set w [list $u $x] }; break } }
        }
        if {$w eq ""} { error "calfig: no sel_$ch window before valid in $file" }
        set e [period::edges_between $edges {*}$w]
        if {[llength $e] < 3} { error "calfig: sel_$ch window $w holds [llength $e] OUT edges, 3 expected" }
        dict set r t_$ch [period::mean [period::periods [lrange $e end-2 end]]]
    }
    dict set r k [expr {([dict get $r t_ref] - [dict get $r t_dum]) * 1e6 / 10.0}]  ;# us/pF, 10 pF reference
    return $r
}
