#!/usr/bin/env bash
# Runs each deck of this folder in its own run folder and prints its figures.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
build="$root/build/review2"
export PDK=ihp-sg13g2
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

status=0
for deck in "$here"/*.cir; do
  name=$(basename "$deck" .cir)
  run="$build/$name"
  rm -rf "$run"
  mkdir -p "$run"
  cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
  echo "set num_threads=1" >> "$run/.spiceinit"
  if ! (cd "$run" && ngspice -b "$deck" > ngspice.log 2>&1); then
    echo "$name: ngspice failed, see $run/ngspice.log" >&2
    status=1
    continue
  fi
  if [ ! -s "$run/results.txt" ]; then
    echo "$name: no results, see $run/ngspice.log" >&2
    status=1
    continue
  fi
  # A failed measure leaves its value empty.
  if grep -qvE '^[A-Za-z0-9_]+ = [-+0-9.eE]+$' "$run/results.txt"; then
    echo "$name: a figure is missing or garbled, see $run/results.txt" >&2
    status=1
  fi
  sed "s/^/$name./" "$run/results.txt"
done
exit $status
