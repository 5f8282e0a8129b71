#!/bin/sh
# Crossing run: one bench at one corner
# usage: crossings/run_one.sh BENCH:CORNER  (log in build/crossings/BENCH.CORNER.log)
# A model run that stops after its decks is fitted again from them by crossings/model_from_decks.py.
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

# a model run that stopped after its decks: its fit and report from those decks
folder=build/signoff/crossings-$corner.sim.model/spec/model/$corner
if [ "$bench" = model ] && [ "$code" -ne 0 ] && [ -s "$folder/ringstart_ramp/ringstart_ramp.log" ]; then
  vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\).*/\1/p' "$folder/header.spice")
  alt=build/crossings/model_from_decks.$corner.log
  .venv/bin/python crossings/model_from_decks.py "$folder" "$corner" "$vdd" > "$alt" 2>&1 ||
    .venv/bin/python crossings/model_from_decks.py "$folder" "$corner" "$vdd" --loop-only > "$alt" 2>&1
  echo "crossings: model at $corner from its decks, exit $?, in $alt"
fi
