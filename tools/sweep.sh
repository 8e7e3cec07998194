#!/usr/bin/env bash
set -u
config=$1 corners=$2 benches=$3 out=$4
name=$(basename "$config" .toml)
mkdir -p "$out"
failed=0

for corner in $corners; do
  for bench in $benches; do
    log=$out/$bench.$corner.log
    if signoff sim "$config" "$bench" --corner "$corner" > "$log" 2>&1; then
      status=ok
    else
      status=FAILED
      failed=1
    fi
    echo "## $bench at $corner: $status (log $log)"
    grep -v '^Not a sign-off' "$log" | head -n 20
    table=build/signoff/$name.sim.$bench/spec/table.md
    [ -f "$table" ] && cp "$table" "$out/$bench.$corner.table.md" && cat "$table"
    echo
  done
done

exit $failed
