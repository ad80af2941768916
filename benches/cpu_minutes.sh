#!/bin/sh
# prints the cpu minutes of the ngspice run that calls it through its shell command, because
# ngspice's own rusage gives wall time only

pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/"$pid"/comm)" != ngspice ]; do
  pid=$(awk '{print $4}' /proc/"$pid"/stat)
done
if [ "$pid" -le 1 ]; then
  echo "error: no ngspice process above this shell"
  exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{printf "cpu_minutes = %.3f\n", ($14 + $15) / tick / 60}' /proc/"$pid"/stat
