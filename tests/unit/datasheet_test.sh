#!/bin/sh
# runs from the source directory: the datasheet's rows, worst corner and margin, in both orders
failures=0
. "$(dirname "$0")/tool_checks.sh"
cd "$1" || exit 1
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

sheet() {
    python3 scripts/datasheet.py --config tests/cases/sheet_config.toml --pending tests/cases/sheet_pending \
        --run "run a" "$@"
}

row() {
    echo "$out" | grep -qxF "$1" || fail "no line '$1' in: $out"
}

for values in sheet_values.csv sheet_values_reversed.csv; do
    out=$(sheet --values "tests/cases/$values" --wire-loads tests/cases/sheet_wires.md) || fail "no table from $values"
    row '| gain | at least 50 dB | 55 (ss) | 5 | schematic, amp bench | 52.5 (ss wire_scale=2.0), 2.5 | met |'
    row '| noise | at most 10 uV | 9 (ff) | 1 | model, estimated from simulated sensitivities and device noise, model bench | 9.5 (ff wire_scale=2.0), 0.5 | met |'
    row '| noise_stretch (stretch) | at most 8.5 uV | 9 (ff) | -0.5 | model, estimate, model bench | not run | missed, stretch (gates nothing) |'
    row '| offset | at most 2 mV | 3 (ss temp=-40 vdd=0.665) | -1 | schematic, ten-cycle run, amp bench | not run | unmet, pending: the input pair is too small |'
    row '| power_logic | at most 5 mW | no figure |  | flow bench | not run | unmet: no figure |'
    row '| slack | at least 0 ns | no figure |  | flow bench | not run | pending: the flow is not built yet |'
    row '| total_mw (goal) | at most 5 | no figure |  | power + power_logic | not run | pending: needs power_logic |'
    row 'Twice the wire loads: run b, from the report on wire loads.'
done

# the specification's rows come before the project's
out=$(sheet --values tests/cases/sheet_values.csv) || fail "no table"
echo "$out" | awk '/^\| gain / { gain = NR } /^Rows of the project:$/ { middle = NR } /^\| offset / { offset = NR }
    END { exit !(gain && gain < middle && middle < offset) }' || fail "rows in the wrong table: $out"

# the project's own rows with the figures of README's results table and the pending list of the CI run of commit 635941b
out=$(python3 scripts/datasheet.py --values tests/cases/values_635941b.csv --pending tests/cases/pending_635941b --run "run c") || fail "no table of the project"
row '| range_high | at least 4.8 GHz | 5.007 (ss) | 0.207 | schematic, vco bench | met |'
row '| range_high_slow_cold | at least 4.8 GHz | 4.904 (ss temp=-40 vdd=0.665) | 0.104 | schematic, vco bench | met |'
row '| jitter | at most 5 ps | 3.29 (tt) | 1.71 | model, estimated from simulated sensitivities and device noise, model bench | met |'
row '| flow_setup | at least 0 ns | no figure |  | flow bench | pending: the OpenROAD flow script for the logic is not built yet |'
row '| ip_power_mw (goal) | at most 32 | no figure |  | power_analog + power_logic | pending: needs power_logic from the flow, which is not built yet |'

# a goal with both terms gives their sum at the corner they share
cp tests/cases/sheet_values.csv "$work/both.csv"
echo "power_logic,tt,1.5,mW,schematic" >> "$work/both.csv"
out=$(sheet --values "$work/both.csv") || fail "no table with the goal's terms"
row '| total_mw (goal) | at most 5 | 4.5 (tt) | 0.5 | power + power_logic | met |'

# the marked block is replaced and the rest kept, the same on a second pass
cp tests/cases/sheet.md "$work/sheet.md"
sheet --values tests/cases/sheet_values.csv --sheet "$work/sheet.md" || fail "the sheet was not written"
cp "$work/sheet.md" "$work/first.md"
sheet --values tests/cases/sheet_values.csv --sheet "$work/sheet.md" || fail "the sheet was not written twice"
cmp -s "$work/sheet.md" "$work/first.md" || fail "a second pass changed the sheet"
grep -q '^Text before the rows.$' "$work/sheet.md" && grep -q '^Text after the rows.$' "$work/sheet.md" \
    || fail "the text around the rows was lost"
grep -q '^old rows$' "$work/sheet.md" && fail "the old rows were kept"
grep -qF '| gain | at least 50 dB | 55 (ss) | 5 | schematic, amp bench | met |' "$work/sheet.md" || fail "no gain row in the sheet"

# missing and garbled inputs
sheet --values tests/cases/no_such.csv > /dev/null 2>&1 && fail "a missing values file gave a table"
sheet --values tests/cases/sheet_values_garbled.csv > /dev/null 2>&1 && fail "a garbled values file gave a table"
sheet --values tests/cases/sheet_limits.toml > /dev/null 2>&1 && fail "a file that is no values.csv gave a table"
sheet --values tests/cases/sheet_values.csv --wire-loads tests/cases/sheet.md > /dev/null 2>&1 \
    && fail "a report without the wire-load table gave a table"
grep -v '^<!-- end rows' tests/cases/sheet.md > "$work/open.md"
sheet --values tests/cases/sheet_values.csv --sheet "$work/open.md" > /dev/null 2>&1 && fail "a sheet without its end line was written"

[ "$failures" -eq 0 ] && echo "datasheet: all checks passed"
exit "$failures"
