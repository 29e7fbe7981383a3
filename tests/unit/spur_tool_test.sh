#!/bin/sh
# usage: spur_tool_test.sh TONRA_MEAS CASES_DIR WORK_DIR

tool=$1
cases=$2
work=$3
failures=0

. "$(dirname "$0")/tool_checks.sh"

mkdir -p "$work" || exit 1

# clock at 4.4125 GHz sampled every 2 ps, 4.4265 GHz in the middle of the window, phase 0.02 sin at 500 MHz and 0.01 cos at 1 GHz from
# 10 ns, on a ramp of 1 MHz a ns; vctrl with 2 mV at 500 MHz
clock=$work/spur_clock.txt
awk 'BEGIN {
    pi = 3.14159265358979
    print " time            v(ck)           v(vctrl)"
    for (k = 0; k <= 12000; k++) {
        t = k * 2e-12
        tau = t - 10e-9
        phase = 2 * pi * (4.4125e9 * t + 0.5e15 * t * t) + 0.02 * sin(2 * pi * 500e6 * tau) + 0.01 * cos(2 * pi * 1e9 * tau)
        printf " %.10e  %.10e  %.10e\n", t, 0.35 - 0.35 * cos(phase), 0.35 + 0.002 * sin(2 * pi * 500e6 * tau)
    }
}' > "$clock" || exit 1

expect 0 --help
printf '%s\n' "$out" | grep -q '^  spur FILE' || fail "help does not list spur"

expect 0 spur "$clock" --clock ck --level 0.35 --fref 500e6 --from 10e-9 --to 18e-9
near phi1_sin_rad 0.02 2e-4
near phi1_cos_rad 0 2e-4
near phi2_cos_rad 0.01 2e-4
near phi2_sin_rad 0 2e-4
near spur1_dbc -40.0 0.1
near spur2_dbc -46.02 0.2
near period_s 2.25912e-10 2e-14

# with the ripple, 1.5 GHz/V x 2 mV at 500 MHz is 20 log10(0.003) dBc, and a scale of 2 adds 6.02 dB
expect 0 spur "$clock" --clock v\(ck\) --level 0.35 --fref 500e6 --from 10e-9 --to 18e-9 \
    --vctrl v\(vctrl\) --kvco 1.5e9 --scale 2
near ripple1_mv 2 0.01
near ripple2_mv 0 0.01
near ripple_spur1_dbc -50.458 0.05
near spur1_scaled_dbc -33.98 0.1
near ripple_spur1_scaled_dbc -44.437 0.05

# 8.825's lines lie 12.5 MHz apart: 0.02 rad at 500 MHz and 0.005 rad at 512.5 MHz, then the
# levels swapped; vctrl with 2 mV at 500 MHz and 0.8 mV at 487.5 MHz, then swapped. Over 40
# cycles each line reads back at its own level; four cycles are refused.
for order in 1 2; do
    long=$work/spur_long$order.txt
    awk -v order="$order" 'BEGIN {
        pi = 3.14159265358979
        if (order == 1) { a = 0.02; b = 0.005; c = 0.002; d = 0.0008 } else { a = 0.005; b = 0.02; c = 0.0008; d = 0.002 }
        print " time            v(ck)           v(vctrl)"
        for (k = 0; k <= 45000; k++) {
            t = k * 2e-12
            tau = t - 5e-9
            phase = 2 * pi * 4.4125e9 * t + a * sin(2 * pi * 500e6 * tau) + b * sin(2 * pi * 512.5e6 * tau)
            printf " %.10e  %.10e  %.10e\n", t, 0.35 - 0.35 * cos(phase), 0.35 + 2e5 * t + c * sin(2 * pi * 500e6 * tau) + d * sin(2 * pi * 487.5e6 * tau)
        }
    }' > "$long" || exit 1
    if [ "$order" -eq 1 ]; then a=0.02 b=0.005 c=2 d=0.8; else a=0.005 b=0.02 c=0.8 d=2; fi

    expect 0 spur "$long" --clock ck --level 0.35 --fref 500e6 --from 5e-9 --to 85e-9 --period 40
    near phi1_sin_rad "$a" 2e-4
    near other_mhz 512.5 1e-6
    near other_rad "$b" 2e-4
    expect 1 spur "$long" --clock ck --level 0.35 --fref 500e6 --from 5e-9 --to 13e-9 --period 40

    # 1.5 GHz/V through a pole at 500 MHz keeps 1 / sqrt(2) at 500 MHz
    expect 0 ripple "$long" --vctrl vctrl --fref 500e6 --period 40 --from 5e-9 --to 85e-9 \
        --kvco 1.5e9 --pole 500e6 --scale 2
    near cycles 40 0
    near ripple1_mv "$c" 0.002
    near ripple2_mv 0 0.002
    near other_mhz 487.5 1e-6
    near other_mv "$d" 0.002
    near spur1_dbc "$(awk -v c="$c" 'BEGIN { print 20 * log(1.5e9 * c * 1e-3 / sqrt(2) / 500e6 / 2) / log(10) }')" 0.02
    near spur1_scaled_dbc "$(awk -v c="$c" 'BEGIN { print 20 * log(1.5e9 * c * 1e-3 / sqrt(2) / 500e6) / log(10) }')" 0.02
    expect 1 ripple "$long" --vctrl vctrl --fref 500e6 --period 40 --from 5e-9 --to 13e-9 --kvco 1.5e9 --pole 500e6
done
expect 2 ripple "$long" --vctrl v\(out\) --fref 500e6 --period 40 --from 5e-9 --to 85e-9 --kvco 1.5e9 --pole 500e6
expect 2 ripple "$long" --vctrl vctrl --fref 500e6 --period 40 --from 5e-9 --to 85e-9 --kvco 1.5e9
expect 2 ripple "$long" --vctrl vctrl --fref 500e6 --period 0 --from 5e-9 --to 85e-9 --kvco 1.5e9 --pole 500e6
expect 2 ripple "$cases/bad_field.txt" --vctrl xdut.ck --fref 500e6 --period 1 --from 0 --to 2e-9 --kvco 1.5e9 --pole 500e6

# 8.5 at 500 MHz: FBA one half period ahead of quadrature at weight 8, high for 4.5 periods
expect 0 feedback "$cases/spur_sequence.txt" --nfrac 8.5 --fref 500e6 --start 1e-9 --skip 1 --cycles 4 --align-from 0
first=$(printf '%s\n' "$out" | head -n 1)
awk -v line="$first" 'BEGIN {
    split(line, f, " "); tvco = 1 / 4.25e9
    ok = f[1] == 0 && f[7] == 8 && (f[3] - (1.5e-9 - tvco / 2)) ^ 2 < 1e-32 && (f[4] - f[3] - 4.5 * tvco) ^ 2 < 1e-32
    ok = ok && (f[5] - f[3] - tvco) ^ 2 < 1e-32 && f[8] * f[8] < 1e-32
    exit !ok }' || fail "feedback: first cycle $first"
[ "$(printf '%s\n' "$out" | wc -l)" -eq 4 ] || fail "feedback: not four cycles"
expect 1 feedback "$cases/spur_sequence.txt" --nfrac 8.5 --fref 500e6 --start 1e-9 --skip 3 --cycles 4 --align-from 0
expect 1 feedback "$cases/spur_sequence.txt" --nfrac 8.6 --fref 500e6 --start 1e-9 --skip 0 --cycles 6 --align-from 0
expect 2 feedback "$cases/spur_sequence_garbled.txt" --nfrac 8.5 --fref 500e6 --start 1e-9 --skip 0 --cycles 2 --align-from 0
expect 2 feedback "$cases/spur_missing.txt" --nfrac 8.5 --fref 500e6 --start 1e-9 --skip 0 --cycles 2 --align-from 0

# lock point of 4.2 GHz in band 9 of the ladder, and the steepest band of 4.0 to 4.4 GHz
lock() {
    expect "$1" lock-point "$cases/$2" "$cases/$3" --target 4.2e9 --vpre 0.35 --up 0.43 --down 0.27 \
        --fref 500e6 --window-low 0.223 --window-high 0.477 --cal-design 14.45 --cal-ratio 1.16 \
        --cal-window 136 --range-low 4.0e9 --range-high 4.4e9
}
lock 0 spur_bands.txt spur_gains.txt
near band 9 0
near vctrl 0.325962 1e-6
near gain_code 2 0
near current_ratio 0.8 1e-9
lock 0 spur_bands.txt spur_gains_equal.txt
near worst_band 10 0
near gain_scale 1.04 1e-6
# band 9 steeper: the point is itself the worst; band 10 steeper: 2.5 / 1.664
lock 0 spur_bands_steep9.txt spur_gains_equal.txt
near worst_band 9 0
near gain_scale 1 1e-9
lock 0 spur_bands_steep10.txt spur_gains_equal.txt
near worst_band 10 0
near gain_scale 1.502404 1e-5

expect 0 high-time --low 8.0 --high 9.6 --fref 500e6
near nfrac 8.5 1e-9
near high_offset_ps 58.8235 1e-3

# figures that cannot be made
expect 1 spur "$cases/spur_slow_clock.txt" --clock ck --level 0.35 --fref 500e6 --from 0.1e-9 --to 2.1e-9
expect 1 spur "$clock" --clock ck --level 0.35 --fref 500e6 --from 10e-9 --to 17e-9
lock 1 spur_bands_gap.txt spur_gains.txt

# bad input and usage
expect 2 spur "$clock" --clock v\(out\) --level 0.35 --fref 500e6 --from 10e-9 --to 18e-9
expect 2 spur "$cases/bad_field.txt" --clock xdut.ck --level 0.35 --fref 500e6 --from 0 --to 2e-9
expect 2 spur "$cases/short_row.txt" --clock xdut.ck --level 0.35 --fref 500e6 --from 0 --to 2e-9
expect 2 spur "$cases/spur_missing.txt" --clock ck --level 0.35 --fref 500e6 --from 0 --to 2e-9
expect 2 spur "$clock" --clock ck --level 0.35 --fref 500e6 --from 10e-9
expect 2 spur "$clock" --clock ck --level 0.35 --fref 500e6 --from 10e-9 --to 18e-9 --vctrl vctrl
expect 2 spur "$clock" --clock ck --level 0.35 --fref 500e6 --from 10e-9 --to 18e-9 --scale 0.5
lock 2 spur_bands_garbled.txt spur_gains.txt
lock 2 spur_bands.txt spur_gains_short.txt
expect 2 high-time --low 8.0 --fref 500e6

if [ "$failures" -ne 0 ]; then
    echo "spur_tool: $failures checks failed" >&2
    exit 1
fi
echo "spur_tool: all checks passed"
