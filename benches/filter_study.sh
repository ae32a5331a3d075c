#!/usr/bin/env bash
# Bias filter size study
set -euo pipefail
root=$(pwd)
corners=${CORNERS:-tt,ss_cold,ss_hot,ff_hot}

# Run one bench on a copy at every corner and judge it by its figure lines. signoff
# exits non-zero on any missed row, and --corner also holds the rows kept to tt at
# the other corners, so its status says nothing about the figures.
run_bench() {
  local copy=$1 bench=$2 jobs=$3
  echo "filter_study: $(basename "$copy") $bench at $corners" >&2
  (cd "$copy" && /usr/bin/time -f "wall %e s, user %U s, system %S s" -o "$bench.time" \
    signoff sim signoff/scoria_buffer.toml "$bench" --corner "$corners" --samples 0 --schematic \
      -j "$jobs" --out "build/$bench" > "$bench.log" 2> "$bench.err") || true
  for corner in ${corners//,/ }; do
    line=$(grep "^$bench $corner:" "$copy/$bench.log") \
      || { echo "filter_study: no $bench figures at $corner, see $copy/$bench.log" >&2; exit 1; }
    echo "squares$squares $line"
  done
  echo "filter_study: $(basename "$copy") $bench took $(tail -n 1 "$copy/$bench.time")" >&2
}

for squares in ${SQUARES:-22 9 6}; do
  # Copy the project and simulate the bias as a schematic, because the copies
  # change scoria_bias.spice and the drawn layout does not follow them.
  work=$root/build/filter_study/squares$squares
  rm -rf "$work"
  mkdir -p "$work"
  cp -r "$root/circuits" "$root/benches" "$root/scoria" "$root/signoff" "$work/"

  # write the squares of each filter capacitor afresh, whatever the drawn count
  bias=$work/circuits/scoria_bias.spice
  awk -v count="$squares" '
    /^xc[np][0-9]+ / { next }
    /^\.ends scoria_bias/ {
      for (i = 1; i <= count; i++) print "xcn" i " vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
      for (i = 1; i <= count; i++) print "xcp" i " vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
      print ""
    }
    { print }' "$root/circuits/scoria_bias.spice" > "$bias"
  total=$(grep -cE "^xc[np][0-9]+ " "$bias" || true)
  if [ "$total" -ne $((2 * squares)) ]; then
    echo "filter_study: $total filter MIM squares in $bias, expected $((2 * squares))" >&2
    exit 1
  fi
  for rails in "vbn vss" "vbp vdd"; do
    count=$(grep -cE "^xc[np][0-9]+ $rails sky130_fd_pr__cap_mim_m3_1 w=30 l=30$" "$bias" || true)
    if [ "$count" -ne "$squares" ]; then
      echo "filter_study: $count MIM squares on ${rails%% *} in $bias, expected $squares" >&2
      exit 1
    fi
  done
  echo "filter_study: $squares MIM squares a line in $bias" >&2

  # noise and settle four corners at a time, trim two because it runs two ngspice each
  run_bench "$work" noise 4
  run_bench "$work" settle 4
  run_bench "$work" trim 2
done
