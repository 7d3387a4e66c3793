#!/usr/bin/env bash
# follow.sh OUT BENCH CORNER COMMAND...: runs COMMAND (a signoff sim of BENCH at CORNER into OUT) and,
# while it runs, prints the progress lines ("BENCH: ...") of the bench's log as they come; then
# COMMAND's own output, and its exit status. make sim, cal and ramp1ms use it.
set -u
out=$1 bench=$2 corner=$3
shift 3
mkdir -p "$(dirname "$out")"
"$@" > "$out.txt" 2>&1 &
pid=$!
echo "follow: $* (its output: $out.txt)"
shown=0
while kill -0 "$pid" 2>/dev/null; do
    sleep 5
    # the run's folder is the corner's, with any --at settings after it (tt_csens_47p)
    log=$(ls "$out"/spec/"$bench"/"$corner"{,_*}/command.log 2>/dev/null | head -n 1)
    if [ -n "$log" ]; then
        n=$(grep -c "^$bench: " "$log")
        if [ "$n" -gt "$shown" ]; then grep "^$bench: " "$log" | tail -n +$((shown + 1)); shown=$n; fi
    fi
done
wait "$pid"
rc=$?
cat "$out.txt"
exit $rc
