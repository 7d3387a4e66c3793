# fit.tcl: the transfer's straight line, as the whole bench judges it (k_cal, linearity, offset).
#
# fit::line XS YS -> dict slope offset worst worst_x
#   least-squares line y = offset + slope * x; worst is the residual of largest magnitude, with its
#   sign, and worst_x the x where it sits. At least three points (two fit any line exactly, so they
#   say nothing of linearity); every value a finite number; YS periods, so each must be above zero.
#   Anything else is an error: a fit that can't be made fails.
namespace eval fit {}

proc fit::line {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] x values against [llength $ys] periods"
    }
    set n [llength $xs]
    if {$n < 3} { error "fit: $n points; a line with a residual needs at least 3" }
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "fit: '$x', '$y' is not a pair of numbers"
        }
        if {$y <= 0} { error "fit: period $y at x = $x is not above zero" }
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den == 0} { error "fit: every x is the same" }
    set k [expr {($n * $sxy - $sx * $sy) / $den}]
    set b [expr {($sy - $k * $sx) / $n}]
    set worst 0.0; set wx [lindex $xs 0]
    foreach x $xs y $ys {
        set r [expr {$y - ($b + $k * $x)}]
        if {abs($r) > abs($worst)} { set worst $r; set wx $x }
    }
    return [dict create slope $k offset $b worst $worst worst_x $wx]
}
