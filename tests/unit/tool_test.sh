#!/bin/sh
# usage: tool_test.sh TONRA_MEAS CASES_DIR

tool=$1
cases=$2
failures=0

. "$(dirname "$0")/tool_checks.sh"

clock=$cases/clock.txt
rc=$cases/rc_pulse.txt
lock=$cases/lock_small.txt

# help
expect 0 --help
printf '%s\n' "$out" | grep -q '^  lock FILE' || fail "help does not list lock"
expect 2

# figures of the clock case
expect 0 span "$clock" --to 8e-10
near end_s 8e-10 1e-20
expect 0 freq "$clock" 'v(xdut.ck)' --level 0.35
near freq_ghz 5 1e-9
near periods 3 0
expect 0 freq "$clock" xdut.ck --level 0.35 --from 1e-10
near periods 2 0
expect 0 duty "$clock" xdut.ck --level 0.35
near duty_pct 30 1e-9
expect 0 delay "$clock" xdut.ck xdut.ckd --level 0.35 --edge-a rise --edge-b rise
near delay_mean_ps 25 1e-6
near delay_min_ps 20 1e-6
near delay_max_ps 30 1e-6
near pairs 4 0
expect 0 delay "$clock" xdut.ck xdut.ckd --level 0.35 --edge-a fall --edge-b fall
near delay_mean_ps 40 1e-6
expect 0 delay "$clock" xdut.ckd xdut.ck --level 0.35 --edge-a rise --edge-b rise
near delay_mean_ps 175 1e-6
near delay_min_ps 170 1e-6
near delay_max_ps 180 1e-6
near pairs 3 0
expect 0 edges "$clock" xdut.ck --level 0.35 --edge fall
[ "$(printf '%s\n' "$out" | grep -c '^edge = ')" -eq 4 ] || fail "expected 4 falling edges: $out"
near edge 7e-11 1e-20
expect 0 extremes "$clock" xdut.ckd
near min 0 0
near max 0.7 1e-12
expect 0 mean "$clock" xdut.ck
near mean 0.21 1e-12
expect 0 power "$clock" --v vdd --i vdd#branch
near power_mw 0.7 1e-12
expect 0 power "$clock" --v 'v(vdd)' --i 'i(vdd)' --from 1e-10 --to 3e-10
near power_mw 0.7 1e-12

# block powers from probe currents into each block's supply terminal, 0.1 mA drawn elsewhere
blocks=$cases/block_power.txt
expect 0 block-power "$blocks" --v 'v(vdd)' --supply 'i(vdd)' --blocks 'a=xtonra.xa:vdd#branch,b=xtonra.xb:vdd#branch'
near a_mw 0.7 1e-12
near b_mw 2.093 1e-12
near sum_mw 2.793 1e-12
near supply_mw 2.863 1e-12
near difference_mw 0.07 1e-12
near difference_pct 2.44499 1e-4
expect 0 block-power "$blocks" --v 'v(vdd)' --supply 'i(vdd)' --blocks 'b=xtonra.xb:vdd#branch' --from 0.6e-9
near b_mw 2.8 1e-12
near supply_mw 3.57 1e-12
near difference_mw 0.77 1e-12
expect 1 block-power "$blocks" --v 'v(vdd)' --supply 'xtonra.xa:vdd#branch' --blocks 'a=xtonra.xa:vdd#branch'
expect 2 block-power "$blocks" --v 'v(vdd)' --supply 'i(vdd)' --blocks 'a=xtonra.xc:vdd#branch'
expect 2 block-power "$blocks" --v 'v(vdd)' --supply 'i(vdd)' --blocks 'xtonra.xa:vdd#branch'
expect 2 block-power "$blocks" --v 'v(vdd)' --supply 'i(vdd)' --blocks 'sum=xtonra.xa:vdd#branch'
expect 2 block-power "$blocks" --v 'v(vdd)' --supply 'i(vdd)' --blocks 'a=xtonra.xa:vdd#branch,a=xtonra.xb:vdd#branch'
expect 2 block-power "$cases/missing.txt" --v 'v(vdd)' --supply 'i(vdd)' --blocks 'a=xtonra.xa:vdd#branch'
expect 2 block-power "$cases/block_power_garbled.txt" --v 'v(vdd)' --supply 'i(vdd)' --blocks 'a=xtonra.xa:vdd#branch'

expect 0 delay "$cases/repeated_time.txt" xdut.ck xdut.ckd --level 0.35 --edge-a rise --edge-b rise
near delay_min_ps 20 1e-6
near delay_max_ps 30 1e-6

# a file written by ngspice
expect 0 freq "$rc" a --level 0.35
near freq_ghz 2.5 1e-6
expect 0 duty "$rc" a --level 0.35
near duty_pct 50 1e-6

# lock figures of a short record with a weight four units high on the second cycle. Its times
# are printed to 9 digits, which leaves a few hertz of frequency error.
wcols=v\(t0\),t0,t0,t0,t4,t4,t4,t4,t8,t8,t8,t8,t12,t12,t12,t12
expect 0 lock "$lock" --out out --ref ref --fba fba --fbb fbb --w-cols "$wcols" \
    --nfrac 8.25 --fref 500e6 --cycles 2 --level 0.35
near freq_error_khz 1000 0.01
near phase_error_ps 30.3030303 1e-4
near phase_offset_ps 33.3030303 1e-4
near residue_pp_ps 60.6060606 1e-4
near cycles 2 0
expect 1 lock "$lock" --out out --ref ref --fba fba --fbb fbb --w-cols "$wcols" \
    --nfrac 8.25 --fref 500e6 --cycles 3 --level 0.35
expect 2 lock "$lock" --out out --ref ref --fba fba --fbb fbb --w-cols t0,t4 \
    --nfrac 8.25 --fref 500e6 --cycles 2 --level 0.35

# per-cycle phase error of the same record, one line a reference edge
expect 0 trace "$lock" --ref ref --fba fba --fbb fbb --w-cols "$wcols" --fref 500e6 --level 0.35
[ "$(printf '%s\n' "$out" | wc -l)" -eq 2 ] || fail "expected 2 trace lines: $out"
second=$(printf '%s\n' "$out" | awk '$1 == 1 { print $3 * 1e12 }')
awk -v e="$second" 'BEGIN { exit !(e > 63.6 && e < 63.61) }' || fail "second trace cycle $second ps, expected 63.606"
expect 1 trace "$lock" --ref ref --fba fba --fbb fbb --w-cols "$wcols" --fref 500e6 --level 0.35 --from 3e-9
expect 2 trace "$lock" --ref ref --fba fba --fbb fbb --w-cols t0,t4 --fref 500e6 --level 0.35
expect 2 trace "$cases/bad_field.txt" --ref ref --fba fba --fbb fbb --w-cols "$wcols" --fref 500e6 --level 0.35

# clock periods between reference rises: 4.0 GHz up to a clock rise at 1.4 ns and 4.5 GHz after,
# reference rises every 2 ns from 1 ns, high 0.6 ns, so the falls would count 0.2 periods more
count=$cases/count_chirp.txt
expect 0 count "$count" --clock 'v(ck)' --ref 'v(ref)' --level 0.35 --from 0.5e-9 --cycles 10 --nfrac 9.0
near ref_first_s 1e-9 1e-15
near ref_last_s 21e-9 1e-15
near periods 89.8 1e-4
near count_error -0.2 1e-4
near drift_ps 4.4543 1e-3
near clock_ghz 4.49 1e-5
expect 0 count "$count" --clock 'v(ck)' --ref 'v(ref)' --level 0.35 --from 0.5e-9 --cycles 1 --nfrac 8.0
near periods 8.8 1e-4
near count_error 0.8 1e-4
near drift_ps -181.818 1e-2
near clock_ghz 4.4 1e-5
expect 0 count "$count" --clock 'v(ck)' --ref 'v(ref)' --level 0.35 --from 1.1e-9 --cycles 10 --nfrac 9.0
near ref_first_s 3e-9 1e-15
near periods 90 1e-4
expect 1 count "$count" --clock 'v(ck)' --ref 'v(ref)' --level 0.35 --from 0.5e-9 --cycles 12 --nfrac 9.0
expect 1 count "$count" --clock 'v(ck)' --ref 'v(ref)' --level 0.8 --from 0.5e-9 --cycles 10 --nfrac 9.0
expect 2 count "$cases/count_garbled.txt" --clock 'v(ck)' --ref 'v(ref)' --level 0.35 --from 0 --cycles 1 --nfrac 9.0
expect 2 count "$cases/missing.txt" --clock 'v(ck)' --ref 'v(ref)' --level 0.35 --from 0 --cycles 1 --nfrac 9.0
expect 2 count "$count" --clock 'v(ckb)' --ref 'v(ref)' --level 0.35 --from 0.5e-9 --cycles 10 --nfrac 9.0
expect 2 count "$count" --clock 'v(ck)' --ref 'v(ref)' --level 0.35 --from 0.5e-9 --cycles 10
expect 2 count "$count" --clock 'v(ck)' --ref 'v(ref)' --level 0.35 --from 0.5e-9 --cycles 0 --nfrac 9.0

# a counter window that starts with ck high and one that starts with ck low: N_ck and N_ckb
# are 7 and 6 in the first and 8 and 9 in the second, read 2 ns after en falls
count=$cases/count_windows.txt
bits=q9,q8,q7,q6,q5,q4,q3,q2,q1,q0
counter() {
    expect "$1" counter "$2" --ck "$3" --ckb "$4" --gate xcnt.en_late --enable en --q "$bits" --qp qp \
        --rb1 "$5" --rb0 "$6" --level 0.35 --read 2e-9 --runt-never 10e-12 --runt-always "${7:-60e-12}" ${8:+--from "$8"}
}
counter 0 "$count" 'v(ck)' ckb rb1 rb0
near windows 2 0
near exact_high 1 0
near exact_low 1 0
near misses 0 0
printf '%s\n' "$out" | grep -q '^window 1 1.070000000000e-09 2.340000000000e-09 4.240000000000e-09 high 7 7 7 6 6 6 0$' \
    || fail "first count window: $out"
printf '%s\n' "$out" | grep -q '^window 2 .* low 8 8 8 9 9 9 0$' || fail "second count window: $out"
# ck and ckb swapped miss on both sides of both windows, rb1 and rb0 swapped in the first window
counter 0 "$count" ckb ck rb1 rb0
near misses 4 0
counter 0 "$count" ck ckb rb0 rb1
near misses 1 0
# one start phase only, or the 80 ps start runt made uncertain, leaves a check that cannot be made
counter 1 "$count" ck ckb rb1 rb0 60e-12 3e-9
counter 1 "$count" ck ckb rb1 rb0 90e-12
counter 2 "$cases/counter_garbled.txt" ck ckb rb1 rb0
counter 2 "$count" ck ckb rb1 rb2
counter 2 "$count" ck ckb rb1 rb0 5e-12

# figures that cannot be made
expect 1 span "$clock" --to 9e-10
expect 1 freq "$clock" xdut.ck --level 0.8
expect 1 freq "$clock" xdut.ck --level 0.35 --from 5e-10 --to 6e-10
expect 1 mean "$clock" xdut.ck --to 1e-9
expect 1 extremes "$clock" xdut.ck --from 3e-10 --to 2e-10
expect 1 edges "$clock" xdut.ck --level 0.9 --edge rise
expect 1 step "$clock" xdut.ck --level 0.35 --at 3e-10

# bad input and usage
expect 2 freq "$cases/missing.txt" xdut.ck --level 0.35
expect 2 freq "$clock" xdut.ckb --level 0.35
expect 2 freq "$cases/bad_field.txt" xdut.ck --level 0.35
expect 2 freq "$cases/short_row.txt" xdut.ck --level 0.35
expect 2 freq "$cases/decreasing_time.txt" xdut.ck --level 0.35
expect 2 freq "$cases/empty.txt" xdut.ck --level 0.35
expect 2 mean "$cases/no_header.txt" xdut.ck
expect 2 freq "$clock" xdut.ck
expect 2 freq "$clock" xdut.ck --level 0.35V
expect 2 freq "$clock" xdut.ck --level 0.35 --step 1e-12
expect 2 delay "$clock" xdut.ck xdut.ckd --level 0.35 --edge-a rising --edge-b rise
expect 2 period "$clock" xdut.ck

if [ "$failures" -ne 0 ]; then
    echo "tool: $failures checks failed" >&2
    exit 1
fi
echo "tool: all checks passed"
