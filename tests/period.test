# tcltest suite of the measurement scripts (scripts/period.tcl, fit.tcl, calfig.tcl), on the cases
# that tests/cases/make_cases.tcl writes.
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts calfig.tcl]
source [file join $root scripts fit.tcl]
set cases [file join $root tests cases]

proc approx {a b tol} { expr {abs($a - $b) <= $tol} }

test square-periods {clean square wave: four periods of 12 us from interpolated VDD/2 crossings} -body {
    set d [period::read_wrdata [file join $cases square.dat]]
    set e [period::crossings [period::column $d time] [period::column $d v(out)] 0.9 rise]
    set p [period::periods $e]
    list [llength $e] [llength $p] [approx [period::mean $p] 12e-6 1e-12] \
        [approx [lindex $e 0] [expr {1e-6 + 1e-9}] 1e-12]
} -result {5 4 1 1}

test square-falling {falling edges are found apart from rising ones} -body {
    set d [period::read_wrdata [file join $cases square.dat]]
    set e [period::crossings [period::column $d time] [period::column $d v(out)] 0.9 fall]
    approx [lindex $e 0] [expr {7e-6 + 1e-9}] 1e-12
} -result 1

test jitter-periods {jittered edges: each period carries its edges' displacement} -body {
    set d [period::read_wrdata [file join $cases jitter.dat]]
    set e [period::crossings [period::column $d time] [period::column $d v(out)] 0.9 rise]
    set p [period::periods $e]
    set ok {}
    foreach x $p want {12.020e-6 11.960e-6 12.030e-6 11.980e-6} { lappend ok [approx $x $want 1e-12] }
    list $ok [approx [period::mean $p] [expr {(48e-6 - 10e-9) / 4}] 1e-12]
} -result {{1 1 1 1} 1}

test one-edge-error {too few edges: a clear error, never a zero} -body {
    set d [period::read_wrdata [file join $cases one_edge.dat]]
    set e [period::crossings [period::column $d time] [period::column $d v(out)] 0.9 rise]
    period::periods $e
} -returnCodes error -result {period: too few edges (1) to measure a period}

test bad-row-error {a field that is not a number is an error naming its line} -body {
    period::read_wrdata [file join $cases bad_row.dat]
} -returnCodes error -match glob -result {*line 3: 'nan?' is not a number}

test missing-file-error {a missing file is an error} -body {
    period::read_wrdata [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {period: cannot read *}

test missing-column-error {a missing column is an error} -body {
    set d [period::read_wrdata [file join $cases square.dat]]
    period::column $d v(valid)
} -returnCodes error -match glob -result {period: no column 'v(valid)'*}

test between-and-value {edges inside a window, and a value read between samples} -body {
    set d [period::read_wrdata [file join $cases square.dat]]
    set t [period::column $d time]; set v [period::column $d v(out)]
    set e [period::crossings $t $v 0.9 rise]
    list [llength [period::edges_between $e 10e-6 40e-6]] [approx [period::value_at $t $v 3e-6] 1.8 1e-9]
} -result {3 1}

# ---- fit::line (the transfer's line: k_cal, linearity)
set xs {10 22 47 68 100}
proc line_ys {k b {bump {}} {xs {10 22 47 68 100}}} {
    # y = b + k x at the bench's five capacitances (or at XS), with {index delta ...} added
    set ys {}
    foreach x $xs { lappend ys [expr {$b + $k * $x}] }
    foreach {i d} $bump { lset ys $i [expr {[lindex $ys $i] + $d}] }
    return $ys
}

test fit-known-line {a straight line: slope and offset exact, no residual} -body {
    set f [fit::line $xs [line_ys 1.2 6.9]]
    list [approx [dict get $f slope] 1.2 1e-12] [approx [dict get $f offset] 6.9 1e-11] \
        [approx [dict get $f worst] 0 1e-11]
} -result {1 1 1}

# Bumps at the ends on eleven even points (0 ... 10): there an end bump stays the largest residual.
# (At the bench's five points, 100 pF has so much leverage that a bump there shows larger at 68 pF.)
set x11 {0 1 2 3 4 5 6 7 8 9 10}
test fit-worst-first {the larger bump on the first point, a smaller one on the last: worst first} -body {
    set f [fit::line $x11 [line_ys 1.2 6.9 {0 0.3 10 0.1} $x11]]
    list [dict get $f worst_x] [approx [dict get $f worst] [expr {0.3 * 75 / 110.0 + 0.1 * 15 / 110.0}] 1e-12]
} -result {0 1}

test fit-worst-last {the same bumps swapped: worst last} -body {
    set f [fit::line $x11 [line_ys 1.2 6.9 {0 0.1 10 0.3} $x11]]
    list [dict get $f worst_x] [approx [dict get $f worst] [expr {0.3 * 75 / 110.0 + 0.1 * 15 / 110.0}] 1e-12]
} -result {10 1}

test fit-sign-flip {a bump below the line: the worst residual keeps its sign and is found by size} -body {
    set up [fit::line $xs [line_ys 1.2 6.9 {2 0.3}]]
    set dn [fit::line $xs [line_ys 1.2 6.9 {2 -0.3}]]
    list [dict get $dn worst_x] [expr {[dict get $dn worst] < 0}] \
        [approx [dict get $dn worst] [expr {-[dict get $up worst]}] 1e-12]
} -result {47 1 1}

test fit-too-few {two points: no linearity can be judged} -body {
    fit::line {10 100} {19 127}
} -returnCodes error -result {fit: 2 points; a line with a residual needs at least 3}

test fit-garbled {a period that is not a number fails} -body {
    fit::line $xs {19.0 33.3 63.x 88.9 127.0}
} -returnCodes error -match glob -result {fit: *is not a pair of numbers}

test fit-negative {a period at or below zero fails} -body {
    fit::line $xs {19.0 33.3 0 88.9 127.0}
} -returnCodes error -match glob -result {fit: period 0 at x = 47 is not above zero}

# ---- period::unpulsed (review Q1: every OUT edge has its s or r pulse)
test unpulsed-clean {each OUT edge after its pulse: none counted} -body {
    set t   {0 1 2 3 4 5 6 7 8}
    set out {0 0 0 1 1 1 0 0 0}
    set s   {0 1 0 0 0 0 0 0 0}
    set r   {0 0 0 0 1 0 0 0 0}
    lindex [period::unpulsed $t $out $s $r 0.5] 0
} -result 0

test unpulsed-missing {a rising edge with no set pulse and a falling one with only a set pulse} -body {
    set t   {0 1 2 3 4 5 6 7 8}
    set out {0 0 0 1 1 1 0 0 0}
    set s   {0 0 0 0 1 0 0 0 0}
    set r   {0 0 0 0 0 0 0 0 0}
    lindex [period::unpulsed $t $out $s $r 0.5] 0
} -result 2

test unpulsed-startup {s and r high together from the start, released together: the rise that follows has its cause} -body {
    set t   {0 1 2 3 4 5 6 7 8}
    set out {0 0 0 0 1 1 1 0 0}
    set s   {1 1 1 0 0 0 0 0 0}
    set r   {1 1 1 0 0 1 0 0 0}
    lindex [period::unpulsed $t $out $s $r 0.5] 0
} -result 0

test unpulsed-stale {a set pulse that ended before the last falling edge does not cause the next rise} -body {
    set t   {0 1 2 3 4 5 6 7 8 9}
    set out {0 0 1 1 0 0 0 1 1 1}
    set s   {0 1 0 0 0 0 0 0 0 0}
    set r   {0 0 0 1 0 0 0 0 0 0}
    lindex [period::unpulsed $t $out $s $r 0.5] 0
} -result 1

# ---- calfig::figures on a calibration record
test calfig-record {flags, code, the confirming trial's periods (REF falling, DUM rising) and K} -body {
    set r [calfig::figures [file join $cases cal_ok.dat]]
    list [dict get $r valid] [dict get $r cal_err] [dict get $r code] \
        [approx [dict get $r t_ref] 12e-6 1e-11] [approx [dict get $r t_dum] 5e-6 1e-11] \
        [approx [dict get $r k] 0.7 1e-6] [approx [dict get $r t_valid] 100e-6 1e-8] \
        [dict get $r unpulsed]
} -result {1 0 30 1 1 1 1 0}

test calfig-unpulsed {a rising OUT edge without its set pulse is counted} -body {
    dict get [calfig::figures [file join $cases cal_unpulsed.dat]] unpulsed
} -result 1

test calfig-no-column {a record without the set and reset columns fails} -body {
    calfig::figures [file join $cases square.dat]
} -returnCodes error -match glob -result {period: no column *}

cleanupTests
