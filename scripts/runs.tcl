# runs.tcl: what the command benches (whole.tcl, ksupply.tcl) share: their parameters, the decks of
# ivr_core at a fixed code, ngspice runs side by side with their CPU time, and a fixed-code run's
# period and uncaused edges. Each bench runs in $SIGNOFF_DIR with $SIGNOFF_HEADER (models, corner,
# options) and $SIGNOFF_NETLIST (the leaf cells).
source [file join [file dirname [info script]] period.tcl]
namespace eval runs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable live [dict create]   ;# name -> pid of each run still going
    variable cpu  [dict create]   ;# name -> CPU seconds, last read while it ran
    variable bench ""             ;# the bench's name, for its messages (runs::enter)
}
# the cores this process may use (its affinity: 2 under taskset -c 0,1). nproc without
# OMP_NUM_THREADS, which signoff sets to 1 for every bench (nproc would follow it)
proc runs::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} n] || ![string is integer -strict $n] || $n < 1} { return 1 }
    return $n
}
# The run slots (scripts/slot.sh; design review W4, W5): every ngspice run of every command bench, its
# fault copies' too, holds one of INVARIC_SLOTS_N slots in the folder INVARIC_SLOTS while it runs.
# make test sets both for the whole of its run (one slot a core); by hand they default to the tree's
# build/slots and the cores of this process, so that benches run at once from one tree share them.
set runs::slots [expr {[info exists ::env(INVARIC_SLOTS)] ? $::env(INVARIC_SLOTS) : [file join $runs::root build slots]}]
set runs::nslots [expr {[info exists ::env(INVARIC_SLOTS_N)] ? $::env(INVARIC_SLOTS_N) : [runs::cores]}]
if {![string is integer -strict $runs::nslots] || $runs::nslots < 1} { error "runs: INVARIC_SLOTS_N '$runs::nslots' is not a count" }

# a file's whole text
proc runs::slurp {path} { set f [open $path]; set s [read $f]; close $f; return $s }

# the "name = value" lines of a text (a run's log, a tool's output) as a dict, the last of each name
proc runs::name_values {text} {
    set r [dict create]
    foreach {- k v} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] { dict set r $k $v }
    return $r
}

# a SPICE number (47p, 1.5m, 10u, 1e-6) as a double
proc runs::spice_num {s} {
    set s [string tolower [string trim $s]]
    if {[string is double -strict $s]} { return $s }
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])[a-z]*$} $s -> m u]} {
        error "runs: '$s' is not a SPICE number"
    }
    return [expr {$m * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} $u]}]
}

# a bench parameter as signoff passes it (SIGNOFF_<NAME>), else its default
proc runs::param {name default} {
    foreach key [list SIGNOFF_[string toupper $name] SIGNOFF_$name] {
        if {[info exists ::env($key)]} { return [runs::spice_num $::env($key)] }
    }
    return [runs::spice_num $default]
}

# checks the environment, enters the run folder; returns the corner's VDD
proc runs::enter {bench} {
    set runs::bench $bench
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($v)]} { puts stderr "$bench: $v is not set"; exit 2 }
    }
    cd $::env(SIGNOFF_DIR)
    return $::env(SIGNOFF_VDD)
}

proc runs::deck_head {title vdd} {
    variable root
    return [join [list "invaric $title" ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        ".include $root/cells/ivr_core.spice" ".param vdd=$vdd"] "\n"]
}

# NAME.sp in the run folder: the deck SRC of benches/ with the run's header and netlist in place of its
# own .lib, .include cells/ and .param vdd lines (what signoff does for a plain deck)
proc runs::convert {src name} {
    set out {}
    set inc 0
    foreach line [split [runs::slurp $src] \n] {
        if {[regexp {^\.lib\s} $line]} {
            lappend out ".include $::env(SIGNOFF_HEADER)"
        } elseif {[regexp {^\.include\s+cells/} $line]} {
            if {!$inc} { lappend out ".include $::env(SIGNOFF_NETLIST)"; set inc 1 }
        } elseif {[regexp {^\.param\s+vdd\s*=} $line]} {
            continue
        } else {
            lappend out $line
        }
    }
    if {!$inc} { error "$src has no .include of cells/" }
    set f [open $name.sp w]; puts -nonewline $f [join $out \n]; close $f
}

# A fixed-code run starts from the operating point at VDD (benches/inc/fixed.inc) and measures
# runs::periods periods between the first rising OUT edges after runs::settle (8 us), and stops at the
# last of them. On the drawn core at all four corners, code 29 at 0, 10 and 100 pF, every period after
# 8 us was within 0.002 % of the settled period (the first period at 0 pF, ending before 8 us, was up to
# 0.02 % long; docs/cpu-time.md). The bound below is only a bound: the settling time, then four periods
# at up to 1.6 us/pF, from a pin that starts at 0.7 V.
# runs::step, the largest time step: 50 ns held every period of those runs within 0.004 % of its 10 ns
# figure (the most at 0 pF, ss; 0.0005 % at 100 pF), with no uncaused edge, for 0.23 to 0.86 times the
# CPU time (docs/cpu-time.md).
set runs::settle 8e-6
set runs::periods 1
set runs::step 50n
proc runs::tbound {cs} { return [expr {$runs::settle + 4 * 1.6e-6 * ($cs * 1e12 + 6.0)}] }

# NAME.sp: ivr_core at CODE with CS on SENS at VDD (benches/inc/fixed.inc), stopped at rising OUT edge
# runs::periods + 1 after runs::settle; writes NAME.dat with out, xcore.s, xcore.r and the nodes in SAVE. EXTRA:
# deck lines after the parameters; INC: another file in fixed.inc's place (a bench's variant of it).
proc runs::fixed_deck {name code cs vdd {save {}} {extra {}} {inc {}}} {
    variable root
    set half [expr {$vdd / 2.0}]
    set nodes [concat {out xcore.s xcore.r} $save]
    if {$inc eq {}} { set inc $root/benches/inc/fixed.inc }
    set f [open $name.sp w]
    puts $f [runs::deck_head "fixed code $code, sensor [expr {$cs * 1e12}] pF, VDD $vdd V" $vdd]
    puts $f ".param code=$code csens=$cs"
    if {$extra ne {}} { puts $f $extra }
    puts $f ".include $inc"
    # KLU in place of Sparse 1.3: a 100 pF run at tt (1.80 V, code 29) gave the same period to 1e-6 us
    # with both the old and the new comparator, for 12 to 13 % less CPU; at ss, ss_hot and ff (10 pF at
    # 1.62 V, 100 pF at 1.80 V) within 0.013 % (the most at ss, 10 pF) for 20 to 35 % less, no uncaused
    # edge (docs/cpu-time.md). Not for every deck: refblk with KLU took over 12 CPU-minutes against
    # 15 s, and .noise refuses it
    puts $f ".option klu"
    puts $f ".tran $runs::step [runs::tbound $cs]"
    puts $f ".control
set num_threads=1
save $nodes
stop when time > $runs::settle
run
repeat [expr {$runs::periods + 1}]
  delete all
  stop when v(out) < $half
  resume
  delete all
  stop when v(out) > $half
  resume
end
set wr_singlescale
set wr_vecnames
wrdata $name.dat $nodes
.endc
.end"
    close $f
}

# ---- runs side by side: each ngspice in the background, one thread, in a slot
proc runs::stat_fields {pid} {
    # the fields of /proc/PID/stat after the command name: {} once the process is gone
    if {[catch {open /proc/$pid/stat} f]} { return {} }
    set stat [read $f]; close $f
    return [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
}
# runs NAME.sp in the run folder once it holds a slot (PRIO 1: before every run of normal priority that
# waits); output into NAME.log. The run starts at once and waits in scripts/slot.sh, which becomes
# ngspice: the pid recorded here is the run's, waiting or running.
proc runs::launch {name {prio 0}} {
    variable live
    file delete -force $name.dat $name.slot
    dict set live $name [exec sh [file join $runs::root scripts slot.sh] $runs::slots $runs::nslots \
                             $prio $name > $name.log 2>@1 &]
}
# seconds since NAME took its slot, or -1 while it waits (NAME.slot: slot number, time in seconds)
proc runs::held {name} {
    if {![file exists $name.slot] || [catch {runs::slurp $name.slot} s] || [llength $s] != 2} { return -1 }
    return [expr {[clock seconds] - [lindex $s 1]}]
}
proc runs::kill {name} {
    variable live
    catch {exec kill -9 [dict get $live $name]}
    dict unset live $name
}
# every run still going or waiting is killed when the bench exits (an error's exit 1 included), so that
# no orphan takes a slot after its bench has ended
rename ::exit runs::_exit
proc ::exit {{code 0}} {
    foreach name [dict keys $runs::live] { runs::kill $name }
    runs::_exit $code
}
# one look at every run: records CPU time while it lives, drops the ones that ended
proc runs::poll {} {
    variable live
    variable cpu
    set still [dict create]
    dict for {name pid} $live {
        set fields [runs::stat_fields $pid]
        if {$fields ne {} && [lindex $fields 0] ne "Z"} {
            dict set cpu $name [expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}]
            dict set still $name $pid
        }
    }
    if {[dict size $still] < [dict size $live]} { catch {exec true} }   ;# lets Tcl reap the ended
    set live $still
}
# polls every second until no run is left; HOOK is evaluated at each poll
proc runs::wait_all {{hook {}}} {
    variable live
    while {[dict size $live] > 0} {
        after 1000
        runs::poll
        if {$hook ne {}} { uplevel #0 $hook }
    }
}
proc runs::cpu_of {name} {
    variable cpu
    if {[dict exists $cpu $name]} { return [dict get $cpu $name] }
    return 0.0
}
proc runs::print_cpu {} {
    variable cpu
    foreach name [lsort [dict keys $cpu]] { puts [format "cpu_s_%s = %.1f" $name [dict get $cpu $name]] }
}

# a fixed-code run's record: {period unpulsed data edges}: the mean of the runs::periods periods
# between the first rising OUT edges after runs::settle, and the uncaused OUT edges of the whole record
proc runs::fixed_result {name vdd} {
    set half [expr {$vdd / 2.0}]
    if {![file exists $name.dat]} { error "$name wrote no record (see $name.log)" }
    set d [period::read_wrdata $name.dat]
    set t [period::column $d time]
    set e [period::edges_between [period::crossings $t [period::column $d out] $half rise] $runs::settle [lindex $t end]]
    set ne [expr {$runs::periods + 1}]
    if {[llength $e] < $ne} { error "$name has [llength $e] rising OUT edges after [expr {$runs::settle * 1e6}] us, $ne expected" }
    set e [lrange $e 0 [expr {$ne - 1}]]
    lassign [period::unpulsed $t [period::column $d out] [period::column $d xcore.s] \
                 [period::column $d xcore.r] $half] nb
    return [list [period::mean [period::periods $e]] $nb $d $e]
}

# runs::fixed_result, or the bench's message and exit 1 when the record can't be measured
proc runs::result {name vdd} {
    if {[catch {runs::fixed_result $name $vdd} r]} { puts stderr "$runs::bench: $r"; exit 1 }
    return $r
}

# K in us/pF from the periods (s) at 10 and 100 pF
proc runs::k_us_per_pf {t10 t100} { return [expr {($t100 - $t10) / 90e-12 * 1e-6}] }
