#!/bin/sh
# Builds the sequencer RTL into a d_cosim library for ngspice, by default
# build/cosim/rostrx_seq_cosim.so, or at the path given as the argument.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
name=rostrx_seq_cosim
target=${1:-$root/build/cosim/$name.so}

for tool in ngspice verilator g++; do
  command -v "$tool" >/dev/null || { echo "build.sh: $tool not found" >&2; exit 1; }
done

# The kit's cell models, read as libraries for the clock hold instance
models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
cells=$models/sg13g2_stdcell.v
primitives=$models/sg13g2_udp.v
for file in "$cells" "$primitives"; do
  [ -f "$file" ] || { echo "build.sh: missing $file" >&2; exit 1; }
done

mkdir -p "$(dirname "$target")"
out=$(cd "$(dirname "$target")" && pwd)
target="$out/$(basename "$target")"
cd "$out"
rm -rf "${name}_obj_dir" "$name.so" "$target" inputs.h

# vlnggen quits with status 0 on a failed Verilator or g++ step, so the
# library itself is the test of success. Two build jobs at most. Verilator
# warns once for each specify block of the kit's models, whose delays are
# all zero, so that warning is off. vlnggen names the library after the
# first .v file that it is given, so the wrapper comes first.
ngspice vlnggen -- --build-jobs 2 -Wall -Wno-SPECIFYIGN "$root/cosim/$name.v" \
  "$root/rtl/rostrx_seq.sv" -v "$cells" -v "$primitives" > "$name.build.log" 2>&1 || true

if [ ! -s "$name.so" ]; then
  tail -n 30 "$name.build.log" >&2
  echo "build.sh: $out/$name.so was not built" >&2
  exit 1
fi
[ "$out/$name.so" = "$target" ] || mv "$name.so" "$target"
echo "built $target"
