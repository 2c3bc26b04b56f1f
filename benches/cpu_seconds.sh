#!/bin/sh
# CPU seconds of the ngspice run above this script
# ngspice substitutes its own variables for most of what follows a dollar sign on a shell line, so
# the decks call this file rather than reading /proc themselves. The figure holds user and system
# time of ngspice and of the children that it has waited for.
pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/"$pid"/comm)" = ngspice ]; then
        awk -v tick="$(getconf CLK_TCK)" '{ printf "cpu_s = %.1f\n", ($14 + $15 + $16 + $17) / tick }' /proc/"$pid"/stat
        exit 0
    fi
    pid=$(awk '{ print $4 }' /proc/"$pid"/stat)
done
echo "cpu_seconds: no ngspice process above $$" >&2
exit 1
