#!/usr/bin/env bash
# How many simulations may run at once: one whole-macro ngspice holds 4.2 GB (the kit's binned
# models are copied for every transistor; design notes 36 and 51), so one per 4.5 GB of memory,
# at most the cores. Seven at once (five bursts beside two small runs) ran out of memory on 24 GB.
set -euo pipefail
jobs=$(awk '/^MemTotal:/ { printf "%d", $2 / (4.5 * 1048576) }' /proc/meminfo)
cores=$(nproc)
[ "$jobs" -le "$cores" ] || jobs=$cores
[ "$jobs" -ge 1 ] || jobs=1
echo "$jobs"
