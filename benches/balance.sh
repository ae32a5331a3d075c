#!/usr/bin/env bash
# Balance capacitor trial
set -euo pipefail
root=$(pwd)

# MIM sides for 0.27, 0.38 and 0.49 pF on p: 0.38 pF brings I_P/C_P to I_N/C_N at code 8
# with about 0.2 pF already on p, and the others are +-30%
for side in 11.38 13.63 15.57; do
  work=$root/build/balance/mim_$side
  rm -rf "$work"
  mkdir -p "$work"
  cp -r "$root/circuits" "$root/benches" "$root/scoria" "$root/signoff" "$work/"

  # place the balance MIM on p in the copy
  sed -i "s|^\.ends scoria_core|* balance capacitor under trial\nxcbalance p vss sky130_fd_pr__cap_mim_m3_1 w=$side l=$side\n\n&|" "$work/circuits/scoria_core.spice"
  grep -q xcbalance "$work/circuits/scoria_core.spice" || { echo "balance: MIM not placed" >&2; exit 1; }

  echo "balance: MIM of $side um on p" >&2
  # a missed row still prints its figures, so judge the run by its figure line
  (cd "$work" && signoff sim signoff/scoria_buffer.toml trim --corner tt --schematic > trim.log) || true
  grep "^trim tt" "$work/trim.log" || { echo "balance: no figures, see $work/trim.log" >&2; exit 1; }
done
