#!/usr/bin/env bash
# Wake against the settle count
set -euo pipefail
corner=${1:?usage: wake_cnt_sweep.sh CORNER CNT...}
shift
config=signoff/jacana_wake.toml
parallel=${WAKE_SWEEP_JOBS:-4}
sweep=build/wake_sweep/$corner

# Build the sequencer with its floor at one cycle, so that counts below the floor are reached
make -s seq-cosim-sweep
library=$PWD/build/wake_sweep/seq/jw_seq_cosim.so

# Let signoff write the wake deck for this corner in a folder of the sweep's own
echo "wake sweep: corner $corner, counts $*, $parallel runs at a time"
# A row that this corner misses makes signoff sim fail, which is no reason to stop the sweep.
mkdir -p "$sweep"
signoff sim "$config" wake --corner "$corner" --out "$sweep/signoff" > "$sweep/signoff.log" 2>&1 || true
base=$sweep/signoff/spec/wake/$corner
test -s "$base/run.sp" || { tail -n 20 "$sweep/signoff.log"; echo "wake sweep: signoff sim wrote no deck"; exit 1; }
vdd=$(awk '/^\.param vdd=/ {sub(/.*=/, ""); print; exit}' "$base/run.sp")
test -n "$vdd" || { echo "wake sweep: no supply in $base/run.sp"; exit 1; }
echo "wake sweep: $corner CNT 10 with the floor, from signoff sim"
missing=0
python3 scripts/wake_figures.py "$base/wake.txt" --vdd "$vdd" || missing=1

# Vary CNT and the sequencer library in copies of the deck, a few runs at a time
for count in "$@"; do
  folder=$sweep/cnt$count
  rm -rf "$folder"
  mkdir -p "$folder"
  cp "$base/cells.spice" "$folder/"
  bits=""
  for bit in 0 1 2 3; do
    if (( (count >> bit) & 1 )); then bits="$bits vdd"; else bits="$bits 0"; fi
  done
  sed -E -e "s/^(xseq clk rst_n en)( [^ ]+){4} /\1$bits /" \
    -e "s|simulation=\"[^\"]*jw_seq_cosim\.so\"|simulation=\"$library\"|" "$base/run.sp" > "$folder/run.sp"
  grep -q "^xseq clk rst_n en$bits " "$folder/run.sp" || { echo "wake sweep: CNT not set in $folder/run.sp"; exit 1; }
  grep -q "simulation=\"$library\"" "$folder/run.sp" || { echo "wake sweep: library not set in $folder/run.sp"; exit 1; }
  while (( $(jobs -rp | wc -l) >= parallel )); do
    wait -n || true
  done
  echo "wake sweep: $corner CNT $count started"
  ( cd "$folder" && SPICE_USERINIT_DIR=$OLDPWD/$sweep/signoff/spice ngspice -b run.sp > run.log 2>&1 ) &
done
wait

# Report every count, then fail if any gave no figures
for count in "$@"; do
  folder=$sweep/cnt$count
  echo "wake sweep: $corner CNT $count, floor at 1"
  if ! python3 scripts/wake_figures.py "$folder/wake.txt" --vdd "$vdd"; then
    echo "wake sweep: CNT $count gave no figures, see $folder/run.log"
    missing=1
  fi
done
exit $missing
