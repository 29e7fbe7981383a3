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

# drift: the hot table runs 0.1 GHz above the cold one at 1.6 GHz/V. The trim reaches 15 %
# either way at vpre in both bands, so every target tracks back to vpre; at 3 % the worst
# target (4.5 GHz, locked hot in band 0) leaves the trim saturated when cold, and vctrl
# meets the band's curve scaled by 4.12/4.0 at 0.1194 V. Both orders.
window="-v low=0.2205 -v high=0.4795"
cold=$cases/vco_drift_cold.txt
hot=$cases/vco_drift_hot.txt
expect 0 vco_drift.awk $window "$cold" "$hot" "$cases/vco_track_cold.txt" "$cases/vco_track_hot.txt"
near drift_margin_mv 129.5 0.01
near drift_untracked_margin_mv -183 0.01
near drift_vctrl_mv 62.5 0.01
near drift_freq_pct 2.5 0.001
near track_used_pct 83.3 0.05
near track_unity_khz 146.22 0.01
near track_reach_up_pct 15 0.001
expect 0 vco_drift.awk $window "$hot" "$cold" "$cases/vco_track_hot.txt" "$cases/vco_track_cold.txt"
near drift_margin_mv 129.5 0.01
near drift_untracked_margin_mv -183 0.01
near track_used_pct 83.3 0.05
near track_unity_khz 146.22 0.01
expect 0 vco_drift.awk $window "$cold" "$hot" "$cases/vco_track_cold_short.txt" "$cases/vco_track_hot_short.txt"
near drift_margin_mv -101.08 0.01
near drift_worst_target_ghz 4.5 0.0001
near track_used_pct 416.7 0.05
near track_reach_down_pct 3 0.001
expect 0 vco_drift.awk $window "$hot" "$cold" "$cases/vco_track_hot_short.txt" "$cases/vco_track_cold_short.txt"
near drift_margin_mv -101.08 0.01
near track_used_pct 416.7 0.05

# the ota's offset moves the tracked vctrl: 20 nA at 2 uS holds the cold end 10 mV low
offset=$(mktemp)
sed 's/^ota_mid 0$/ota_mid 2e-08/' "$cases/vco_track_cold.txt" > "$offset"
expect 0 vco_drift.awk $window "$cold" "$hot" "$offset" "$cases/vco_track_hot.txt"
near drift_margin_mv 119.5 0.01
near track_offset_mv 10 0.001

# an ota that takes the trim only half way to its upper end halves the reach that way
sed 's/^ring_sat_up .*/ring_sat_up 1.05e-03/' "$cases/vco_track_cold.txt" > "$offset"
expect 0 vco_drift.awk $window "$cold" "$hot" "$offset" "$cases/vco_track_hot.txt"
near drift_margin_mv 13.22 0.01
near track_saturation_pct 50 0.001

# a steering slope of the wrong sign, a trim that moves the ring the wrong way, a garbled
# or missing figure, a missing file or window
expect 1 vco_drift.awk $window "$cold" "$hot" "$cases/vco_track_cold.txt" "$cases/vco_track_hot_sign.txt"
expect 1 vco_drift.awk $window "$cold" "$hot" "$cases/vco_track_cold.txt" "$cases/vco_track_hot_swapped.txt"
expect 1 vco_drift.awk $window "$cold" "$hot" "$cases/vco_track_cold.txt" "$cases/vco_track_hot_garbled.txt"
grep -v '^cint ' "$cases/vco_track_hot.txt" > "$offset"
expect 1 vco_drift.awk $window "$cold" "$hot" "$cases/vco_track_cold.txt" "$offset"
rm -f "$offset"
expect 1 vco_drift.awk $window "$cold" "$hot" "$cases/vco_track_cold.txt"
expect 1 vco_drift.awk -v low=0.4795 -v high=0.2205 "$cold" "$hot" "$cases/vco_track_cold.txt" "$cases/vco_track_hot.txt"
expect 1 vco_drift.awk $window "$cold" "$cases/vco_seeds.txt" "$cases/vco_track_cold.txt" "$cases/vco_track_hot.txt"

# three points a band give the same figures as five on these straight lines
three=$(mktemp)
awk '{ print $1, $2, $3, $6, $7, $10, $11, $12, $13 }' "$hot" > "$three"
expect 1 vco_drift.awk $window "$cold" "$three" "$cases/vco_track_cold.txt" "$cases/vco_track_hot.txt"
awk '{ print $1, $2, $3, $6, $7, $10, $11, $12, $13 }' "$cold" > "$reversed"
expect 0 vco_drift.awk $window "$reversed" "$three" "$cases/vco_track_cold.txt" "$cases/vco_track_hot.txt"
near drift_untracked_margin_mv -183 0.01
near drift_margin_mv 129.5 0.01

# trims: bands 2 and 5 measured, 10 % a band up and down, so bands 3 and 4 read 4.4 and
# 4.84 GHz up (4.44 and 4.88 if interpolated linearly), in either order of the lines
trims=$cases/vco_trims.txt
expect 0 vco_trims.awk -v bands="2 3 4 5" "$trims"
printf '%s\n' "$out" | grep -qx 'band 3 0.3500 4.4 3.3' || fail "band 3 trims: $out"
printf '%s\n' "$out" | grep -qx 'band 4 0.3500 4.84 3.63' || fail "band 4 trims: $out"
[ "$(printf '%s\n' "$out" | wc -l)" -eq 4 ] || fail "four trim lines expected: $out"
awk '{ line[NR] = $0 } END { for (i = NR; i > 0; i--) print line[i] }' "$trims" > "$reversed"
expect 0 vco_trims.awk -v bands="2 3 4 5" "$reversed"
printf '%s\n' "$out" | grep -qx 'band 3 0.3500 4.4 3.3' || fail "band 3 trims, lines reversed: $out"

# an end band missing, bands out of order or not in the list, a band twice, a garbled
# line, trims at two vpre, no input
expect 1 vco_trims.awk -v bands="2 3 4 5 6" "$trims"
expect 1 vco_trims.awk -v bands="5 4 3 2" "$trims"
expect 1 vco_trims.awk -v bands="2 3 4" "$trims"
cat "$trims" "$trims" > "$reversed"
expect 1 vco_trims.awk -v bands="2 3 4 5" "$reversed"
sed '2s/5.324/5,324/' "$trims" > "$reversed"
expect 1 vco_trims.awk -v bands="2 3 4 5" "$reversed"
sed '2s/0.3500/0.3600/' "$trims" > "$reversed"
expect 1 vco_trims.awk -v bands="2 3 4 5" "$reversed"
expect 1 vco_trims.awk -v bands="2 3 4 5" "$cases/empty.txt"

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
