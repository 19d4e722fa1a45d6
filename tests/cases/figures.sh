# Run folders, simulation and figures of ngspice runs, for the run scripts of the case folders to source

# figures NAME RUN: print the figures of RUN/results.txt as NAME.figure, and fail on none or a garbled one
figures() {
  local name=$1 run=$2
  if [ ! -s "$run/results.txt" ]; then
    echo "$name: no results, see $run/ngspice.log" >&2
    return 1
  fi
  sed "s/^/$name./" "$run/results.txt"
  # A failed measure leaves its value empty.
  if grep -qvE '^[A-Za-z0-9_]+ = [-+0-9.eE]+$' "$run/results.txt"; then
    echo "$name: a figure is missing or garbled, see $run/results.txt" >&2
    return 1
  fi
}

declare -A corner_model=([tt]=mos_tt [ss]=mos_ss)
declare -A corner_temperature=([tt]=25 [ss]=125)

# run_folder RUN DECK LATCH CORNER: a run folder with its deck, flat netlist, corner and the kit's .spiceinit on one thread
run_folder() {
  local run=$1 deck=$2 latch=$3 corner=$4
  mkdir -p "$run"
  cp "$deck" "$run/deck.cir"
  cp "$latch" "$run/latch.spice"
  printf '.lib cornerMOSlv.lib %s\n.temp %s\n' "${corner_model[$corner]}" "${corner_temperature[$corner]}" > "$run/corner.spice"
  cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
  echo "set num_threads=1" >> "$run/.spiceinit"
}

# simulate NAME_OF RUN...: every run side by side, JOBS at once, then the figures of each as named by the
# function NAME_OF; fails when a run failed or left no good figures
simulate() {
  local name_of=$1 status=0 run name
  shift
  printf '%s\n' "$@" |
    xargs -d '\n' -n 1 -P "${JOBS:-$(nproc)}" sh -c 'cd "$1" && { ngspice -b deck.cir > ngspice.log 2>&1; echo $? > exit_status; }' run
  for run in "$@"; do
    name=$("$name_of" "$run")
    if [ "$(cat "$run/exit_status" 2>/dev/null)" != 0 ] || grep -qiE 'aborted|timestep too small' "$run/ngspice.log"; then
      echo "$name: ngspice failed, see $run/ngspice.log" >&2
      status=1
      continue
    fi
    figures "$name" "$run" || status=1
  done
  return $status
}
