#!/usr/bin/env bash
# Short benches at the crossings of the ranges
set -u

config=$1
shift
corners=$(sed -n 's/^name = "\(crossing_[a-z_]*\)"$/\1/p' "$config")
output=build/crossings
rm -rf "$output"
mkdir -p "$output"

# Run one bench at every crossing, in turn
# A bench's runs share one folder, so its corners never run at once. signoff sim also exits non-zero when a
# row misses, and the typical-only rows miss here by design, so a run counts as complete when it printed its
# figures and no error.
run_bench() {
  local bench=$1 corner extra log
  for corner in $corners; do
    extra=()
    [ "$bench" = pixel ] && extra=(--samples 0)
    log="$output/$bench.$corner.log"
    echo "crossings: $bench at $corner"
    signoff sim "$config" "$bench" --corner "$corner" "${extra[@]}" >"$log" 2>&1
    if grep -q "^$bench $corner[^:]*: .*=" "$log" && ! grep -q "Error:" "$log"; then
      echo "crossings: $bench at $corner done"
    else
      echo "crossings: $bench at $corner FAILED, see $log"
      touch "$output/failed"
    fi
    cp -r "build/signoff/crossings.sim.$bench/spec" "$output/$bench.$corner.spec" 2>/dev/null
  done
}
export -f run_bench
export config corners output

# Run two benches at a time
printf '%s\n' "$@" | xargs -P 2 -I{} bash -c 'run_bench {}'

# Print every run's figures and rows
for log in "$output"/*.log; do
  echo "== $(basename "$log" .log)"
  grep -v "^Not a sign-off" "$log"
done
if [ -e "$output/failed" ]; then
  echo "crossings: some runs failed"
  exit 1
fi
echo "crossings: every run completed"
