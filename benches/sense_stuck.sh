#!/usr/bin/env bash
# Wake-up with both fast-start senses held at busy
set -euo pipefail
cd "$(dirname "$0")/.."

# copy the project and hold the senses at busy
copy=build/sense_stuck
rm -rf "$copy"
mkdir -p "$copy"
git ls-files -z | tar --null -cf - -T - | tar -xf - -C "$copy"
echo "sense_stuck: applying tests/cases/sense_stuck_busy.patch to $copy"
patch -d "$copy" -p1 --quiet < tests/cases/sense_stuck_busy.patch

# wake-up on the schematic, every corner
echo "sense_stuck: wake-up bench at tt, ss_cold, ss_hot and ff_hot, schematic"
cd "$copy"
signoff sim signoff/scoria_buffer.toml wakeup --corner tt,ss_cold,ss_hot,ff_hot \
    --schematic --samples 0 --out build/sense_stuck_run
