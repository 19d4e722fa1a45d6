# Figures of one ngspice run folder, for the run scripts of the case folders to source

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
