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

# a register that leaves reset with a defined but wrong value stops the bench
wrong=$(sed -n 's/^reset_wrong_values = \([0-9][0-9]*\)$/\1/p' "$work/reset.log")
if [ -z "$wrong" ]; then
    echo "logic_reset: no reset_wrong_values line in $work/reset.log" >&2
    exit 1
fi
if [ "$wrong" -ne 0 ]; then
    echo "logic_reset: $wrong register reads differ from their reset values (see $work/reset.log)" >&2
    exit 1
fi
echo "$line"
