#!/usr/bin/env bash
# Usage: sweep.sh CONFIG "CORNERS" "BENCHES" OUT, with JOBS runs at once (default: every core)
# A bench given as NAME@KEY=VALUES runs with --at KEY=VALUES, as its row's at does.
set -u
config=$1 corners=$2 benches=$3 out=$4
jobs=${JOBS:-$(nproc)}
mkdir -p "$out"
start=$(date +%s)

# One signoff sim a bench and corner, each on one core in a folder of its own,
# side by side. A line is printed as each one ends.
run() {
  local bench=${1%%@*} corner=$2 at=() begin status
  if [ "$1" != "$bench" ]; then
    at=(--at "${1#*@}")
  fi
  begin=$(date +%s)
  # A run that ends with every figure measured but a row not met is
  # "missed", which the rows below show; any other failure is FAILED.
  if signoff sim "$config" "$bench" --corner "$corner" "${at[@]}" -j 1 --out "$out/$bench.$corner" \
      > "$out/$bench.$corner.log" 2>&1; then
    status=ok
  elif grep -q '^row .*, missed' "$out/$bench.$corner.log" \
      && ! grep -q '^row .*, not measured' "$out/$bench.$corner.log"; then
    status=missed
  else
    status=FAILED
  fi
  echo "$status" > "$out/$bench.$corner.status"
  printf '%-12s %-10s %-6s %4d s\n' "$bench" "$corner" "$status" $(($(date +%s) - begin))
}

for corner in $corners; do
  for bench in $benches; do
    rm -f "$out/${bench%%@*}.$corner.status"
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
      wait -n
    done
    run "$bench" "$corner" &
  done
done
wait
echo "all runs ended after $(($(date +%s) - start)) s, $jobs at a time"
echo

# ROWS
failed=0
for corner in $corners; do
  for entry in $benches; do
    bench=${entry%%@*}
    log=$out/$bench.$corner.log
    status=$(cat "$out/$bench.$corner.status" 2> /dev/null || echo FAILED)
    [ "$status" = FAILED ] && failed=1
    echo "## $bench at $corner: $status (log $log)"
    grep -v '^Not a sign-off' "$log" | head -n 20
    table=$out/$bench.$corner/spec/table.md
    [ -f "$table" ] && cp "$table" "$out/$bench.$corner.table.md" && cat "$table"
    echo
  done
done

exit $failed
