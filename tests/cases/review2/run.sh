#!/usr/bin/env bash
# Runs each deck of this folder in its own run folder and prints its figures.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
build="$root/build/review2"
export PDK=ihp-sg13g2
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
source "$here/../figures.sh"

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
  figures "$name" "$run" || status=1
done
exit $status
