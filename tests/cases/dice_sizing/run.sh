#!/usr/bin/env bash
# Runs each deck of this folder at tt and ss on the netlist of cells/ectal_dice_1.cdl and prints its figures.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
build="$root/build/dice_sizing"
cell="$root/cells/ectal_dice_1.cdl"
export PDK=ihp-sg13g2
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
source "$here/../figures.sh"

rm -rf "$build"
mkdir -p "$build"

# Make each device an instance of the kit's subcircuit and drop the cell's wrapper, so the decks reach q0 to q3, ip and in.
awk '
  toupper($1) ~ /^\.(SUBCKT|ENDS)$/ || toupper($1) == "*.PININFO" { next }
  /^[mM]/ { print "X" $0; devices++; next }
  { print }
  END { if (devices != 26) { print "expected 26 devices, found " devices > "/dev/stderr"; exit 1 } }
' "$cell" > "$build/latch.spice"

# run folders
runs=()
for deck in "$here"/*.cir; do
  for corner in tt ss; do
    run="$build/$(basename "$deck" .cir)_$corner"
    run_folder "$run" "$deck" "$build/latch.spice" "$corner"
    runs+=("$run")
  done
done

simulate basename "${runs[@]}"
