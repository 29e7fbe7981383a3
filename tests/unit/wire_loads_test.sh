#!/bin/sh
# runs from the source directory: the wire-load table's worst and margin, in both orders
cd "$1" || exit 1
failures=0
fail() {
    echo "FAIL: $*" >&2
    failures=$((failures + 1))
}

table() {
    python3 scripts/wire_loads.py --config tests/cases/wire_config.toml --stated-run a --doubled-run b "$@"
}

for order in "wire_stated.csv wire_stated_reversed.csv" "wire_stated_reversed.csv wire_stated.csv"; do
    set -- $order
    out=$(table --stated "tests/cases/$1" --doubled "tests/cases/$2") || fail "no table for $order"
    echo "$out" | grep -q '^| gain | at least 50 dB | 55 (ss) | 5 | 55 (ss) | 5 |$' || fail "gain row for $order: $out"
    echo "$out" | grep -q '^| noise | at most 10 uV | 9 (ff) | 1 | 9 (ff) | 1 |$' || fail "noise row for $order: $out"
    echo "$out" | grep -q 'gain_stretch' && fail "a stretch row is in the table"
done

# a row with no value reads 'not run'
out=$(table --stated tests/cases/wire_stated.csv --doubled tests/cases/wire_garbled.csv 2>/dev/null) \
    && fail "a garbled value gave a table"
table --stated tests/cases/wire_stated.csv --doubled tests/cases/no_such.csv > /dev/null 2>&1 \
    && fail "a missing file gave a table"
out=$(head -3 tests/cases/wire_stated.csv | table --stated /dev/stdin --doubled tests/cases/wire_stated.csv) \
    || fail "no table from a part of the rows"
echo "$out" | grep -q '^| noise | at most 10 uV | not run |  | 9 (ff) | 1 |$' || fail "a row without values: $out"

[ "$failures" -eq 0 ] && echo "wire loads: all checks passed"
exit "$failures"
