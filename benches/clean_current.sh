#!/usr/bin/env bash
# Trim codes against the same current from M_P2 alone
set -euo pipefail
root=$(pwd)
corners=${CORNERS:-tt ss_cold ss_hot ff_hot}

for code in ${CODES:-0 1 2 4 8 15}; do
  # copy with the trim code on the tran bench, simulated as a schematic because
  # the copies change circuit files that the drawn core does not follow
  work=$root/build/clean_current/code$code
  rm -rf "$work"
  mkdir -p "$work"
  cp -r "$root/circuits" "$root/benches" "$root/scoria" "$root/signoff" "$work/"
  sed -i "s/^\.param code=8$/.param code=$code/" "$work/benches/tran.sp"
  grep -q "^\.param code=$code$" "$work/benches/tran.sp" || { echo "clean_current: code not set" >&2; exit 1; }

  # copy with the DAC at code 0 and 2 x code more M_P2 elements
  reference=$root/build/clean_current/mp2_code$code
  rm -rf "$reference"
  cp -r "$work" "$reference"
  sed -i "s/^\.param code=$code$/.param code=0/" "$reference/benches/tran.sp"
  last=$(grep -c '^xmp2_' "$reference/circuits/scoria_psf.spice")
  element_line=$(grep "^xmp2_$last " "$reference/circuits/scoria_psf.spice" | cut -d' ' -f2-)
  for element in $(seq $((last + 1)) $((last + 2 * code))); do
    sed -i "/^xmp2_$last /a xmp2_$element $element_line" "$reference/circuits/scoria_psf.spice"
    last=$element
  done

  # a missed row still prints its figures, so judge each run by its figure line
  for corner in $corners; do
    for copy in "$work" "$reference"; do
      (cd "$copy" && signoff sim signoff/scoria_buffer.toml tran --corner "$corner" --samples 0 --schematic \
        --out "build/tran_$corner" > "tran_$corner.log") || true
      line=$(grep "^tran $corner" "$copy/tran_$corner.log") \
        || { echo "clean_current: no figures, see $copy/tran_$corner.log" >&2; exit 1; }
      echo "$(basename "$copy") $line"
    done
  done
done
