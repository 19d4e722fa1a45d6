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

declare -A model=([tt]=mos_tt [ss]=mos_ss)
declare -A temperature=([tt]=25 [ss]=125)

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
  name=$(basename "$deck" .cir)
  for corner in tt ss; do
    run="$build/${name}_$corner"
    mkdir -p "$run"
    cp "$deck" "$run/deck.cir"
    cp "$build/latch.spice" "$run/latch.spice"
    printf '.lib cornerMOSlv.lib %s\n.temp %s\n' "${model[$corner]}" "${temperature[$corner]}" > "$run/corner.spice"
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
    echo "set num_threads=1" >> "$run/.spiceinit"
    runs+=("$run")
  done
done

# simulations
printf '%s\n' "${runs[@]}" |
  xargs -d '\n' -n 1 -P "$(nproc)" sh -c 'cd "$1" && { ngspice -b deck.cir > ngspice.log 2>&1; echo $? > exit_status; }' run

# figures
status=0
for run in "${runs[@]}"; do
  name=$(basename "$run")
  if [ "$(cat "$run/exit_status" 2>/dev/null)" != 0 ] || grep -qiE 'aborted|timestep too small' "$run/ngspice.log"; then
    echo "$name: ngspice failed, see $run/ngspice.log" >&2
    status=1
    continue
  fi
  figures "$name" "$run" || status=1
done
exit $status
