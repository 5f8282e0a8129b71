#!/bin/sh
# Crossing run: one bench at one corner
# usage: crossings/run_one.sh BENCH:CORNER  (log in build/crossings/BENCH.CORNER.log)
bench=${1%%:*}
corner=${1#*:}
log=build/crossings/$bench.$corner.log
out=build/signoff/crossings-$corner.sim.$bench/spec

# run the bench
echo "crossings: $bench at $corner started $(date -u +%H:%M:%S)"
start=$(date +%s)
signoff sim crossings/crossings.toml "$bench" --corner "$corner" -D corner="$corner" > "$log" 2>&1
code=$?
echo "exit = $code, wall_s = $(( $(date +%s) - start ))" >> "$log"

# keep signoff's table beside the log
if [ -s "$out/table.md" ]; then
  cp "$out/table.md" "build/crossings/$bench.$corner.table.md"
  cp "$out/values.csv" "build/crossings/$bench.$corner.values.csv"
fi
echo "crossings: $bench at $corner ended, exit $code, $(( $(date +%s) - start )) s"
