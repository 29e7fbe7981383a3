#!/bin/sh
# the modulator logic in the behavioural loop: lock within 500 kHz and the interpolated
# phase error within 30 ps at one fractional word
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
run_dir=$1
sh "$root/benches/loop_beh.sh" "$run_dir" 8.825 | tee "$run_dir.txt"
awk '$1 == "freq_error_khz" { f = $3; nf++ } $1 == "phase_error_ps" { p = $3; np++ }
     END { if (nf != 1 || np != 1) { print "figures missing"; exit 1 }
           if (f > 500 || p > 30) { print "not locked: " f " kHz, " p " ps"; exit 1 } }' "$run_dir.txt"
