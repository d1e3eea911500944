#!/usr/bin/env bash
# How many simulations may run at once: one whole-macro ngspice holds 4.2 to 5.4 GB (the kit's
# binned models are copied for every transistor; the model bench's own burst is the largest), so
# one per 5.4 GB of memory, at most the cores. Five at 4.6 GB each ran out of memory when five
# bursts started together beside two small runs.
set -euo pipefail
mem_gb=$(awk '/^MemTotal:/ { printf "%d", $2 / 1048576 }' /proc/meminfo)
jobs=$(( mem_gb * 10 / 54 ))
cores=$(nproc)
[ "$jobs" -le "$cores" ] || jobs=$cores
[ "$jobs" -ge 1 ] || jobs=1
echo "$jobs"
