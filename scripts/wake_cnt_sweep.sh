#!/usr/bin/env bash
# Wake against the settle count
set -euo pipefail
corner=${1:?usage: wake_cnt_sweep.sh CORNER CNT...}
shift
config=signoff/jacana_wake.toml

# Let signoff write the wake deck for this corner, then vary CNT in copies of it
echo "wake sweep: corner $corner, counts $*"
signoff sim "$config" wake --corner "$corner" > /dev/null
base=build/signoff/jacana_wake.sim.wake/spec/wake/$corner
vdd=$(awk '/^\.param vdd=/ {sub(/.*=/, ""); print; exit}' "$base/run.sp")
test -n "$vdd" || { echo "wake sweep: no supply in $base/run.sp"; exit 1; }

for count in "$@"; do
  folder=build/wake_sweep/$corner/cnt$count
  rm -rf "$folder"
  mkdir -p "$folder"
  cp "$base/cells.spice" "$folder/"
  bits=""
  for bit in 0 1 2 3; do
    if (( (count >> bit) & 1 )); then bits="$bits vdd"; else bits="$bits 0"; fi
  done
  sed -E "s/^(xseq clk rst_n en)( [^ ]+){4} /\1$bits /" "$base/run.sp" > "$folder/run.sp"
  grep -q "^xseq clk rst_n en$bits " "$folder/run.sp" || { echo "wake sweep: CNT not set in $folder/run.sp"; exit 1; }
  ( cd "$folder" && SPICE_USERINIT_DIR=$OLDPWD/build/signoff/jacana_wake.sim.wake/spice ngspice -b run.sp > run.log 2>&1 ) &
done
wait

# Report every count, then fail if any gave no figures
missing=0
for count in "$@"; do
  folder=build/wake_sweep/$corner/cnt$count
  echo "wake sweep: $corner CNT $count"
  if ! python3 scripts/wake_figures.py "$folder/wake.txt" --vdd "$vdd"; then
    echo "wake sweep: CNT $count gave no figures, see $folder/run.log"
    missing=1
  fi
done
exit $missing
