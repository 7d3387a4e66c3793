# tcltest suite of scripts/period.tcl, on the cases that tests/cases/make_cases.tcl writes.
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts period.tcl]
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

cleanupTests
