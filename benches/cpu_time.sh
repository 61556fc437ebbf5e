#!/bin/sh
# Prints the CPU seconds used so far by the ngspice process $1, user and system.
ticks=$(getconf CLK_TCK)
awk -v ticks="$ticks" '{ printf "cpu_s = %.1f\n", ($14 + $15) / ticks }' "/proc/$1/stat"
