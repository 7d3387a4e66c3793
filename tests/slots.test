# tcltest suite of the run slots (scripts/slot.sh through scripts/runs.tcl's runs::launch; design
# review W4, W5): one run a slot, the calibration's priority, a slot freed by a killed run. Each case
# uses a slot folder of its own under build/tests-slots, and ngspice runs of a deck that only counts.
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts runs.tcl]
set work [file join $root build tests-slots]
file delete -force $work
file mkdir $work
cd $work

# NAME.sp: a deck whose .control counts to COUNT and ends (50,000 takes about 2 s here: ngspice itself
# works, with no child process that could inherit its slot)
proc busy {name count} {
    set f [open $name.sp w]
    puts $f "slot test: counts to $count\nV1 a 0 1\nR1 a 0 1k\n.control\nlet i = 0\nwhile i < $count\nlet i = i + 1\nend\nquit\n.endc\n.end"
    close $f
}
# a fresh slot folder of N slots for one case
proc fresh {tag n} {
    set runs::slots [file join [pwd] $tag]
    set runs::nslots $n
}
# polls every 100 ms until LIMIT polls or until NAME holds its slot; 1 if it does
proc wait_slot {name limit} {
    for {set i 0} {$i < $limit} {incr i} {
        if {[runs::held $name] >= 0} { return 1 }
        after 100
    }
    return 0
}
# polls every 100 ms until no run is left: {the most runs seen in a slot at once, the runs in the order
# they were first seen in one}
proc watch_all {} {
    set most 0; set order {}
    while {[dict size $runs::live] > 0} {
        after 100
        runs::poll
        set in 0
        foreach name [dict keys $runs::live] {
            if {[runs::held $name] >= 0} {
                incr in
                if {$name ni $order} { lappend order $name }
            }
        }
        if {$in > $most} { set most $in }
    }
    return [list $most $order]
}

test slots-one-each {one slot, two runs: never both in a slot} -body {
    fresh one 1
    busy a1 50000; busy b1 50000
    runs::launch a1
    runs::launch b1
    lassign [watch_all] most order
    list $most [lsort $order]
} -result {1 {a1 b1}}

test slots-priority {one slot held, a normal run waiting, then a priority run: the priority run goes next} -body {
    fresh prio 1
    busy a2 50000; busy b2 20000; busy c2 20000
    runs::launch a2
    wait_slot a2 50
    runs::launch b2
    after 500
    runs::launch c2 1
    lassign [watch_all] most order
    list $most $order
} -result {1 {a2 c2 b2}}

test slots-kill-frees {a run killed with kill -9 in its slot frees it: the next run takes it at once} -body {
    fresh kill 1
    busy a3 5000000; busy b3 20000
    runs::launch a3
    wait_slot a3 50
    runs::kill a3
    runs::launch b3
    set got [wait_slot b3 30]
    runs::wait_all
    set got
} -result 1

test slots-count {three slots, five runs: three in slots at once, never more} -body {
    fresh three 3
    foreach n {d1 d2 d3 d4 d5} { busy $n 50000; runs::launch $n }
    lassign [watch_all] most order
    list $most [llength $order]
} -result {3 5}

cleanupTests
