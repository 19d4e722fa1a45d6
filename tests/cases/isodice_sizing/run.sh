#!/usr/bin/env bash
# Runs each deck of this folder at tt and ss on the Iso-DICE netlists named as arguments (by default the cell and the floating circuit) and prints their figures.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
build="$root/build/isodice_sizing"
export PDK=ihp-sg13g2
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
source "$here/../figures.sh"

# netlists, the third cut from the cell by the awk below
declare -A cdl=(
  [ectal_isodice_1]="$root/cells/ectal_isodice_1.cdl"
  [isodice_floating]="$root/benches/study/isodice_floating.cdl"
  [isodice_mpck_cut]="$root/cells/ectal_isodice_1.cdl"
)
declare -A devices=([ectal_isodice_1]=42 [isodice_floating]=38 [isodice_mpck_cut]=42)

netlists=("$@")
[ ${#netlists[@]} -gt 0 ] || netlists=(ectal_isodice_1 isodice_floating)
for netlist in "${netlists[@]}"; do
  if [ -z "${cdl[$netlist]:-}" ]; then
    echo "unknown netlist $netlist" >&2
    exit 1
  fi
done

rm -rf "$build"
mkdir -p "$build"

runs=()
for netlist in "${netlists[@]}"; do
  mkdir -p "$build/$netlist"
  # Make each device an instance of the kit's subcircuit and drop the cell's wrapper, so the decks reach every internal node.
  awk -v devices="${devices[$netlist]}" -v cut="$([ "$netlist" = isodice_mpck_cut ] && echo 1 || echo 0)" '
    toupper($1) ~ /^\.(SUBCKT|ENDS)$/ || toupper($1) == "*.PININFO" { next }
    /^[mM]/ {
      if (cut && $1 == "mpck" && $2 == "q1") { $2 = "mpck_drain"; cuts++ }
      print "X" $0; found++; next
    }
    { print }
    END {
      if (found != devices) { print "expected " devices " devices, found " found > "/dev/stderr"; exit 1 }
      if (cut && cuts != 1) { print "no drain of mpck on q1 to cut" > "/dev/stderr"; exit 1 }
    }
  ' "${cdl[$netlist]}" > "$build/$netlist/latch.spice"

  # run folders
  for deck in "$here"/*.cir; do
    for corner in tt ss; do
      run="$build/$netlist/$(basename "$deck" .cir)_$corner"
      run_folder "$run" "$deck" "$build/$netlist/latch.spice" "$corner"
      runs+=("$run")
    done
  done
done

# NETLIST.DECK_CORNER
named() {
  echo "$(basename "$(dirname "$1")").$(basename "$1")"
}

simulate named "${runs[@]}"
