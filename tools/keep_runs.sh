#!/usr/bin/env bash
# Usage: keep_runs.sh CONFIG "CORNERS" "BENCHES" OUT, with JOBS runs at once (2)
set -u
config=$1 corners=$2 benches=$3 out=$4
name=$(basename "$config" .toml)
list=$(echo $corners | tr ' ' ',')
jobs=${JOBS:-2}
mkdir -p "$out"

for bench in $benches; do
  scratch=build/signoff/$name.keep.$bench
  command="signoff sim $config $bench --corner $list --samples 0 -j $jobs"
  log=$out/$bench.log
  echo "## $command"
  if ! $command --out "$scratch" > "$log" 2>&1; then
    echo "keep_runs: $bench failed (log $log)" >&2
    exit 1
  fi
  grep -v '^Not a sign-off' "$log" | head -n 4

  # signoff empties its folder on every run, so each corner's records are
  # copied out with the command and the netlist of the cells as run
  for corner in $corners; do
    run=$scratch/spec/$bench/$corner
    keep=$out/$bench.$corner
    if [ ! -f "$run/run.log" ]; then
      echo "keep_runs: no run of $bench at $corner in $scratch" >&2
      exit 1
    fi
    rm -rf "$keep"
    mkdir -p "$keep"
    cp "$run"/*.txt "$run/run.sp" "$run/run.log" "$run/cells.spice" "$keep"/ || exit 1
    echo "$command" > "$keep/command"
  done
done
