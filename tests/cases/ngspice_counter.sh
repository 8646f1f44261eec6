#!/bin/sh
# Stands in for ngspice on PATH: logs every start with the count of runs
# alive at that moment, then runs the real ngspice named in NGSPICE_REAL.
# Without NGSPICE_REAL it only waits 0.3 s and prints nothing, so the tool
# that started it fails on the empty log after all runs have ended.
log="$NGSPICE_COUNT_LOG"
(
    flock 9
    alive=$(( $(cat "$log.alive" 2>/dev/null || echo 0) + 1 ))
    echo "$alive" > "$log.alive"
    echo "start $alive" >> "$log"
) 9> "$log.lock"
if [ -n "$NGSPICE_REAL" ]; then
    "$NGSPICE_REAL" "$@"
    status=$?
else
    sleep 0.3
    status=0
fi
(
    flock 9
    echo $(( $(cat "$log.alive") - 1 )) > "$log.alive"
) 9> "$log.lock"
exit $status
