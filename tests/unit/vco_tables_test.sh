#!/bin/sh
# usage: vco_tables_test.sh ROOT

root=$1
cases=$root/tests/cases
benches=$root/benches
failures=0

fail() {
    echo "FAIL: $*" >&2
    failures=$((failures + 1))
}

# expect STATUS SCRIPT ARGS...: runs one of the vco bench's awk programs, keeps its stdout in $out
expect() {
    want=$1
    script=$2
    shift 2
    out=$(awk -f "$benches/$script" "$@" 2>/dev/null)
    got=$?
    [ "$got" -eq "$want" ] || fail "exit $got, expected $want: $script $*"
}

# near NAME EXPECTED TOLERANCE: checks the line 'NAME = value' of the last run
near() {
    value=$(printf '%s\n' "$out" | sed -n "s/^$1 = //p")
    if [ -z "$value" ]; then
        fail "no $1 in output: $out"
        return
    fi
    awk -v value="$value" -v expected="$2" -v tolerance="$3" \
        'BEGIN { d = value - expected; if (d < 0) d = -d; exit !(d <= tolerance) }' ||
        fail "$1 = $value, expected $2"
}

reversed=$(mktemp)
trap 'rm -f "$reversed"' EXIT

# seeds: worst change of each current and the extreme ring seeds, in both orders
matched="1.1e-05 1.2e-05 1.0e-03"
expect 0 vco_seeds.awk -v matched="$matched" "$cases/vco_seeds.txt"
near mismatch_tail_pct 9.091 0.001
near mismatch_load_pct 8.333 0.001
near mismatch_ring_pct 20 0.001
near bias_mismatch_pct 20 0.001
near ring_slowest_seed 3 0
near ring_fastest_seed 2 0
awk '{ line[NR] = $0 } END { for (i = NR; i > 0; i--) print line[i] }' "$cases/vco_seeds.txt" > "$reversed"
expect 0 vco_seeds.awk -v matched="$matched" "$reversed"
near mismatch_tail_pct 9.091 0.001
near ring_slowest_seed 3 0
near ring_fastest_seed 2 0
expect 1 vco_seeds.awk -v matched="$matched" "$cases/vco_seeds_garbled.txt"
expect 1 vco_seeds.awk -v matched="1.1e-05 1.2e-05" "$cases/vco_seeds.txt"
expect 1 vco_seeds.awk -v matched="$matched" "$cases/empty.txt"

# bias: geometric steps of 1.2 and 80 mV at code 3 give known figures
expect 0 vco_bias.awk -v vdd=0.7 "$cases/vco_bias.txt"
near gain_ratio_c0 0.5787 0.0001
near gain_ratio_c7 2.0736 0.0001
near gain_r 1.2 0.0001
near cal_up_c3_mv 80 0.01
near cal_down_c7_mv 165.89 0.01
near bias_power_mw 1.4 0.0001
expect 1 vco_bias.awk -v vdd=0.7 "$cases/vco_bias_short.txt"
expect 1 vco_bias.awk -v vdd=0.7 "$cases/vco_bias_flat.txt"
expect 1 vco_bias.awk -v vdd=0.7 "$cases/empty.txt"

# range with the seeds: the worse of the matched and the seed figures
expect 0 vco_range.awk "$cases/vco_range_bands.fig" "$cases/vco_range_top.txt" "$cases/vco_range_bottom_low.txt"
near fmin_ghz 3.5 0.00001
near fmax_ghz 4.9 0.00001
expect 0 vco_range.awk "$cases/vco_range_bands.fig" "$cases/vco_range_top.txt" "$cases/vco_range_bottom_high.txt"
near fmin_ghz 3.6 0.00001
expect 1 vco_range.awk "$cases/vco_range_bands.fig" "$cases/vco_range_bottom_low.txt" "$cases/vco_range_top.txt"
expect 1 vco_range.awk "$cases/vco_range_bands.fig" "$cases/vco_range_top.txt"
expect 1 vco_range.awk "$cases/empty.txt" "$cases/vco_range_top.txt" "$cases/vco_range_bottom_low.txt"

# drift: the hot table runs 0.1 GHz above the cold one at 1.6 GHz/V, in both orders
window="-v low=0.2205 -v high=0.4795"
expect 0 vco_drift.awk $window "$cases/vco_drift_cold.txt" "$cases/vco_drift_hot.txt"
near drift_margin_mv -183 0.01
near drift_vctrl_mv 62.5 0.01
near drift_freq_pct 2.5 0.001
expect 0 vco_drift.awk $window "$cases/vco_drift_hot.txt" "$cases/vco_drift_cold.txt"
near drift_margin_mv -183 0.01
near drift_freq_pct 2.5 0.001
three=$(mktemp)
awk '{ print $1, $2, $3, $6, $7, $10, $11, $12, $13 }' "$cases/vco_drift_hot.txt" > "$three"
expect 1 vco_drift.awk $window "$cases/vco_drift_cold.txt" "$three"
awk '{ print $1, $2, $3, $6, $7, $10, $11, $12, $13 }' "$cases/vco_drift_cold.txt" > "$reversed"
expect 0 vco_drift.awk $window "$reversed" "$three"
near drift_margin_mv -183 0.01
expect 1 vco_drift.awk $window "$cases/vco_drift_cold.txt"
expect 1 vco_drift.awk -v low=0.4795 -v high=0.2205 "$cases/vco_drift_cold.txt" "$cases/vco_drift_hot.txt"
expect 1 vco_drift.awk $window "$cases/vco_drift_cold.txt" "$cases/vco_seeds.txt"

# band table: a table of equal 4 % steps and 1.5 GHz/V gives its ends
awk 'BEGIN {
    split("0.2205 0.2853 0.3500 0.4148 0.4795", v, " ")
    for (b = 0; b < 16; b++) {
        line = b
        for (i = 1; i <= 5; i++) line = line sprintf(" %s %.6f", v[i], 3.0 * 1.04 ^ b - 1.5 * (v[i] - 0.35))
        print line " 0.6 0.05"
    }
}' > "$reversed"
expect 0 vco_bands.awk "$reversed"
near fmin_ghz 2.8058 0.0001
near fmax_ghz 5.5971 0.0001
sed '$d' "$reversed" > "$reversed.short"
expect 1 vco_bands.awk "$reversed.short"
awk '{ print $1, $2, $3, $6, $7, $10, $11, $12, $13 }' "$reversed" > "$three"
expect 0 vco_bands.awk "$three"
near fmin_ghz 2.8058 0.0001
near fmax_ghz 5.5971 0.0001
near kvco_b00_pre -1.5 0.001
awk 'NR == 5 { print $1, $2, $3, $6, $7, $10, $11, $12, $13; next } { print }' "$reversed" > "$reversed.short"
expect 1 vco_bands.awk "$reversed.short"
rm -f "$reversed.short" "$three"

if [ "$failures" -ne 0 ]; then
    echo "vco tables: $failures checks failed" >&2
    exit 1
fi
echo "vco tables: all checks passed"
