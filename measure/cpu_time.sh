#!/bin/sh
# Gostrel simulator CPU time
# Runs from an ngspice 'shell' line and prints the CPU time of that ngspice process,
# because ngspice's own rusage reports wall-clock time.

pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
        awk -v hz="$(getconf CLK_TCK)" '{ printf "cpu_minutes = %.2f\n", ($14 + $15) / hz / 60 }' /proc/$pid/stat
        exit 0
    fi
    pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "cpu_time: no ngspice process above this shell" >&2
exit 1
