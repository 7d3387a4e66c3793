# period.tcl: period measurement on ngspice wrdata output.
#
# read_wrdata FILE     -> dict: column name -> list of values (needs `set wr_singlescale` and
#                         `set wr_vecnames` in the deck, so that one time column comes first)
# crossings T V THR ?DIR? -> times where V crosses THR (DIR rise, fall or both), each interpolated
#                         linearly between the two samples around it
# periods EDGES        -> successive differences; an error with fewer than two edges, never zero
# edges_between EDGES T0 T1 -> the edges with T0 < t <= T1
# value_at T V TIME    -> V at TIME, interpolated; an error outside the record
# unpulsed T OUT S R THR -> the OUT edges that have no cause: a rising OUT edge needs S (set) above
#                         THR at some sample since the OUT edge before it, a falling one R (reset).
#                         Returns {count times}. OUT's first edge of the record is judged against the
#                         record's start.
# Any malformed line or missing column is an error: a measurement that can't be made fails.
namespace eval period {
    namespace export read_wrdata crossings periods edges_between value_at mean column unpulsed
}

proc period::read_wrdata {file} {
    if {![file readable $file]} { error "period: cannot read '$file'" }
    set fh [open $file r]
    set lines {}
    foreach line [split [string trim [read $fh]] "\n"] {
        if {![string match "#*" $line]} { lappend lines $line }  ;# comments: generated-by notes
    }
    close $fh
    if {[llength $lines] < 3} { error "period: '$file' has no data rows" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set n [llength $names]
    if {$n < 2} { error "period: '$file' has no header of vector names" }
    foreach name $names { set col($name) {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != $n} { error "period: '$file' line $row has [llength $f] fields, expected $n" }
        foreach name $names x $f {
            if {![string is double -strict $x]} { error "period: '$file' line $row: '$x' is not a number" }
            lappend col($name) $x
        }
    }
    set d [dict create]
    foreach name $names { dict set d $name $col($name) }
    return $d
}

proc period::column {data name} {
    if {![dict exists $data $name]} {
        error "period: no column '$name' (have: [dict keys $data])"
    }
    return [dict get $data $name]
}

proc period::crossings {t v thr {dir rise}} {
    if {[llength $t] != [llength $v]} { error "period: time and value lists differ in length" }
    if {$dir ni {rise fall both}} { error "period: direction '$dir' is not rise, fall or both" }
    set out {}
    set t0 [lindex $t 0]; set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        set up [expr {$v0 < $thr && $v1 >= $thr}]
        set dn [expr {$v0 > $thr && $v1 <= $thr}]
        if {($up && $dir ne "fall") || ($dn && $dir ne "rise")} {
            lappend out [expr {$t0 + ($thr - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        }
        set t0 $t1; set v0 $v1
    }
    return $out
}

proc period::periods {edges} {
    if {[llength $edges] < 2} {
        error "period: too few edges ([llength $edges]) to measure a period"
    }
    set out {}
    set e0 [lindex $edges 0]
    foreach e1 [lrange $edges 1 end] {
        lappend out [expr {$e1 - $e0}]
        set e0 $e1
    }
    return $out
}

proc period::edges_between {edges t0 t1} {
    set out {}
    foreach e $edges { if {$e > $t0 && $e <= $t1} { lappend out $e } }
    return $out
}

proc period::mean {xs} {
    if {[llength $xs] == 0} { error "period: mean of nothing" }
    set s 0.0
    foreach x $xs { set s [expr {$s + $x}] }
    return [expr {$s / [llength $xs]}]
}

proc period::value_at {t v time} {
    if {$time < [lindex $t 0] || $time > [lindex $t end]} {
        error "period: time $time is outside the record"
    }
    set t0 [lindex $t 0]; set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        if {$time <= $t1} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / double($t1 - $t0)}]
        }
        set t0 $t1; set v0 $v1
    }
    return [lindex $v end]
}

proc period::unpulsed {t out s r thr} {
    # each OUT edge, sample by sample: a rise needs s above thr at some sample since the previous OUT
    # edge (or the record's start), a fall needs r so; at an edge both watches restart from the
    # signals' values at that sample (a set pulse still high at a reset, as at start-up where s and r
    # are high together, counts for the next rise). Returns {count {times of the uncaused edges}}.
    set bad {}
    set ms [lindex $s 0]; set mr [lindex $r 0]
    set po [lindex $out 0]
    foreach ti $t o $out si $s ri $r {
        if {$si > $ms} { set ms $si }
        if {$ri > $mr} { set mr $ri }
        if {$po < $thr && $o >= $thr} {
            if {$ms <= $thr} { lappend bad $ti }
            set ms $si; set mr $ri
        } elseif {$po >= $thr && $o < $thr} {
            if {$mr <= $thr} { lappend bad $ti }
            set ms $si; set mr $ri
        }
        set po $o
    }
    return [list [llength $bad] $bad]
}

package provide period 1.0
