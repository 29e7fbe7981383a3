#!/bin/sh
# compiles and runs a self-checking Icarus bench; passes only on a closing "N passed, 0 failed"
set -eu
out_dir=$1
shift
mkdir -p "$out_dir"
iverilog -g2012 -o "$out_dir/bench.vvp" "$@"
vvp -n "$out_dir/bench.vvp" | tee "$out_dir/bench.log"
grep -E -q '^[0-9]+ passed, 0 failed$' "$out_dir/bench.log"
