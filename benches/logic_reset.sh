#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/logic_reset
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi
mkdir -p "$work"

iverilog -g2012 -o "$work/reset.vvp" -s reset_tb "$root/tests/logic/reset_tb.sv" "$root"/rtl/*.sv
vvp -n "$work/reset.vvp" > "$work/reset.log"

line=$(grep -E '^reset_unknowns = [0-9]+$' "$work/reset.log" || true)
if [ -z "$line" ]; then
    echo "logic_reset: no reset_unknowns line in $work/reset.log" >&2
    exit 1
fi
echo "$line"
