#!/bin/sh
# slot.sh: starts one ngspice run of a command bench once it holds one of the machine's run slots
# (scripts/runs.tcl, runs::launch, is its only caller; design review W4, W5).
#   sh scripts/slot.sh DIR N PRIO NAME     in the run folder; runs `ngspice -b NAME.sp`
# DIR holds N slot files, slot0 ... slot<N-1>; a slot is an exclusive flock(2) on one of them, taken on
# file descriptor 9, which this shell keeps open when it becomes ngspice by exec: the ngspice process
# itself holds its slot, and the kernel frees it however the run ends (its end, a kill -9, signoff's
# kill of a timed-out bench's process group). No parent holds a slot, and no file or counter records
# one, so nothing can leak. Waiting costs no core: runs of normal priority queue in the kernel on the
# lock 'door' (one of them at a time looks for a free slot, every half second); a run of priority 1
# (the whole bench's calibration, the chain's first link) skips the door and holds a shared lock on
# 'prio' while it waits, and a normal run takes no slot while any such lock is held.
# NAME.slot, written at the moment the slot is taken, holds the slot's number and the time in seconds:
# the whole bench's stall watchdog counts from it.
set -u
dir=$1 n=$2 prio=$3 name=$4
mkdir -p "$dir"
exec 7>>"$dir/door" 8>>"$dir/prio"
if [ "$prio" = 1 ]; then flock -s 8; else flock 7; fi
while :; do
    # a normal run looks only while no priority run waits (an exclusive lock on 'prio' can be had)
    if [ "$prio" = 1 ] || { flock -n -x 8 && flock -u 8; }; then
        i=0
        while [ "$i" -lt "$n" ]; do
            exec 9>>"$dir/slot$i"
            if flock -n 9; then
                exec 7>&- 8>&-
                echo "$i $(date +%s)" > "$name.slot"
                exec ngspice -b "$name.sp"
            fi
            exec 9>&-
            i=$((i + 1))
        done
    fi
    sleep 0.5
done
