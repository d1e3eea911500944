#!/usr/bin/env bash
# How many simulations may run at once: one whole-macro ngspice holds about 4.2 GB (the kit's
# binned models are copied for every transistor), so one per 4.6 GB of memory, at most the cores.
set -euo pipefail
mem_gb=$(awk '/^MemTotal:/ { printf "%d", $2 / 1048576 }' /proc/meminfo)
jobs=$(( mem_gb * 10 / 46 ))
cores=$(nproc)
[ "$jobs" -le "$cores" ] || jobs=$cores
[ "$jobs" -ge 1 ] || jobs=1
echo "$jobs"
