#!/bin/sh
# usage: command_test.sh TONRA_MODEL CASES_DIR WORK_DIR

tool=$1
cases=$2
work=$3
failures=0
mkdir -p "$work"

fail() {
    echo "FAIL: $*" >&2
    failures=$((failures + 1))
}

# expect STATUS ARGS...: runs the tool, keeps its stdout in $out
expect() {
    want=$1
    shift
    out=$("$tool" "$@" 2>/dev/null)
    got=$?
    [ "$got" -eq "$want" ] || fail "exit $got, expected $want: $*"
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

# present NAME: a numeric 'NAME = value' line in the last run
present() {
    printf '%s\n' "$out" | grep -E -q "^$1 = -?[0-9.]+(e[-+]?[0-9]+)?$" || fail "no number for $1"
}

params=$cases/model_known.txt

# figures: the five rows, and failures on bad input
expect 0 figures "$params"
for name in bandwidth_min_mhz bandwidth_max_mhz phase_margin_deg cold_start_us relock_ns; do
    present "$name"
done

# above NAME LIMIT: the last run's 'NAME = value' lies above LIMIT
above() {
    value=$(printf '%s\n' "$out" | sed -n "s/^$1 = //p")
    awk -v value="$value" -v limit="$2" 'BEGIN { exit !(value != "" && value + 0 > limit) }' ||
        fail "$1 = '$value', expected above $2"
}

# said TEXT: a line of the last run's stdout holds TEXT
said() {
    printf '%s\n' "$out" | grep -q -F "$1" || fail "no line '$1' in output"
}

# nothing on stderr, where a line 'error: ...' would void a signoff run
quiet() {
    [ -z "$("$tool" "$@" 2>&1 > /dev/null)" ] || fail "printed on stderr: $*"
}

# figures with both relocks given up at 1.5 us, past the 400 ns of relock_ns, and every other
# figure still printed
expect 3 figures "$cases/model_relock_fails.txt"
near relock_high_ns 1500 1e-6
near relock_low_ns 1500 1e-6
near relock_ns 1500 1e-6
above relock_ns 400
said "relock with the reference stuck high did not settle: the output holds its target for only"
said "relock with the reference stuck low did not settle"
for name in bandwidth_min_mhz bandwidth_max_mhz phase_margin_deg cold_start_us cold_start_us_8p825; do
    present "$name"
done
quiet figures "$cases/model_relock_fails.txt"

# figures with cold starts given up at 4 us, past the 2 us of cold_start_us, the other words'
# figures and both relocks still printed. Which words fail on this unstable set moves with the
# logic's windows, so each word given up is checked for its own lines.
expect 3 figures "$cases/model_cold_start_fails.txt"
near cold_start_us_9p6 4 1e-9
near cold_start_us 4 1e-9
above cold_start_us 2
said "cold start at NFRAC 9.6 did not settle: the output ends"
failed_words=$(printf '%s\n' "$out" | sed -n 's/^cold start at NFRAC \([0-9.]*\) did not settle.*/\1/p')
[ -n "$failed_words" ] || fail "no cold start given up: $out"
for word in $failed_words; do
    key=$(printf '%s' "$word" | awk '{ s = sprintf("%.4f", $1); sub(/0+$/, "", s); sub(/\.$/, ".0", s); sub(/\./, "p", s); print s }')
    near "cold_start_us_$key" 4 1e-9
    printf '%s\n' "$out" | grep -q "^bandwidth_${key}_" && fail "bandwidth printed for the cold start given up at $word"
done
settled=$(printf '%s\n' "$out" | sed -n 's/^band_\([0-9p]*\) = .*/\1/p' | head -n 1)
[ -n "$settled" ] || fail "no word settled on the unstable set: $out"
for name in bandwidth_min_mhz bandwidth_max_mhz phase_margin_deg relock_ns "cold_start_us_$settled" "band_$settled"; do
    present "$name"
done
quiet figures "$cases/model_cold_start_fails.txt"

expect 2 figures "$cases/no_such_model.txt"
expect 2 figures "$cases/model_garbled.txt"
expect 2 figures
expect 2 bogus "$params"

# run: a good event, then bad words and events
expect 0 run "$params" --nfrac 8.825 --event coldstart
present cold_start_us
near locked 1 0
band_8p825=$(printf '%s\n' "$out" | sed -n 's/^band = //p')
gain_8p825=$(printf '%s\n' "$out" | sed -n 's/^gain = //p')
expect 0 run "$params" --nfrac 9.4 --event coldstart
band_9p4=$(printf '%s\n' "$out" | sed -n 's/^band = //p')
gain_9p4=$(printf '%s\n' "$out" | sed -n 's/^gain = //p')
[ -n "$band_8p825" ] && [ -n "$band_9p4" ] && [ "$band_8p825" != "$band_9p4" ] ||
    fail "cold starts at 8.825 and 9.4 gave bands '$band_8p825' and '$band_9p4'"

# run after a relock or a word change: the state and trace are those of the run made
expect 0 run "$params" --nfrac 8.825 --event refloss:20 --trace "$work/refloss.txt"
present relock_ns
near locked 1 0
near band "$band_8p825" 0
near gain "$gain_8p825" 0
awk '!/^#/ { last = $1 } END { exit !(last > 4e-6) }' "$work/refloss.txt" ||
    fail "refloss trace ends before the relock"
expect 0 run "$params" --nfrac 8.825 --event nfrac:9.4 --trace "$work/nfrac.txt"
present nfrac_relock_us
near locked 1 0
near band "$band_9p4" 0
near gain "$gain_9p4" 0
awk '!/^#/ { last = $1 } END { exit !(last > 5e-6) }' "$work/nfrac.txt" ||
    fail "nfrac trace ends before the new word's lock"

expect 2 run "$params" --nfrac 7.5 --event coldstart
expect 2 run "$params" --nfrac 8.825 --event refloss:x
expect 2 run "$params" --nfrac 8.825 --event warmup
expect 2 run "$params" --nfrac 8.825

# compare: a 3 ps gap at one cycle of a 20 ps step, in both orders
expect 0 compare "$cases/trace_model.txt" "$cases/trace_transistor.txt" --step-ps 20
near agreement_pct 15 1e-6
near worst_cycle 2 0
near cycles 9 0
expect 0 compare "$cases/trace_transistor.txt" "$cases/trace_model.txt" --step-ps 20
near agreement_pct 15 1e-6
expect 2 compare "$cases/trace_model.txt" "$cases/trace_garbled.txt" --step-ps 20
expect 2 compare "$cases/trace_model.txt" "$cases/no_such_trace.txt" --step-ps 20
expect 1 compare "$cases/trace_model.txt" "$cases/trace_transistor.txt" --step-ps 0

# each trace's own baseline mean, in the order given: the transistors' trace raised by 5 ps
expect 0 compare "$cases/trace_model.txt" "$cases/trace_transistor_offset.txt" --step-ps 20 --baseline 1
near agreement_pct 15 1e-6
near first_baseline_ps 20 1e-9
near second_baseline_ps 25 1e-9
expect 0 compare "$cases/trace_transistor_offset.txt" "$cases/trace_model.txt" --step-ps 20 --baseline 1
near first_baseline_ps 25 1e-9
near second_baseline_ps 20 1e-9

# rest cycles: whole patterns of the word as written
expect 0 rest-cycles --nfrac 8.825 --at-least 100
near pattern_cycles 40 0
near rest_cycles 120 0
expect 0 rest-cycles --nfrac 8.5 --at-least 101
near pattern_cycles 2 0
near rest_cycles 102 0
expect 0 rest-cycles --nfrac 9.6 --at-least 100
near pattern_cycles 5 0
expect 0 rest-cycles --nfrac 9 --at-least 100
near pattern_cycles 1 0
near rest_cycles 100 0
expect 2 rest-cycles --nfrac 8.8x --at-least 100
expect 2 rest-cycles --nfrac 8.1234567 --at-least 100
expect 2 rest-cycles --nfrac 7.5 --at-least 100
expect 2 rest-cycles --nfrac 8.825
expect 2 rest-cycles --nfrac 8.825 --at-least 0

# step: a trace that agrees with itself
expect 0 step "$params" --nfrac 8.825 --band 9 --gain 3 --vctrl 0.3487 --step-ps 20 --cycles 100 \
    --trace "$work/step.txt"
near cycles 100 0
expect 0 compare "$work/step.txt" "$work/step.txt" --step-ps 20
near agreement_pct 0 1e-9
expect 2 step "$params" --nfrac 8.825 --band 16 --gain 3 --vctrl 0.35 --step-ps 20 --cycles 100 \
    --trace "$work/step.txt"

# response: the figures run's own lock point at 8.825, the band table's slope between its points,
# and the larger current of gain 7 against gain 0 at the same point
expect 0 figures "$params"
lock_mhz=$(printf '%s\n' "$out" | sed -n 's/^bandwidth_8p825_lock_mhz = //p')
lock_vctrl=$(printf '%s\n' "$out" | sed -n 's/^vctrl_8p825 = //p')
lock_band=$(printf '%s\n' "$out" | sed -n 's/^band_8p825 = //p')
lock_gain=$(printf '%s\n' "$out" | sed -n 's/^gain_8p825 = //p')
expect 0 response "$params" --nfrac 8.825 --band "$lock_band" --gain "$lock_gain" --vctrl "$lock_vctrl"
near bandwidth_mhz "$lock_mhz" 1e-3
present phase_margin_deg
expect 0 response "$params" --nfrac 8.825 --band 9 --gain 0 --vctrl 0.30
near kvco_ghz_per_v 1.69375 1e-4
low_mhz=$(printf '%s\n' "$out" | sed -n 's/^bandwidth_mhz = //p')
expect 0 response "$params" --nfrac 8.825 --band 9 --gain 7 --vctrl 0.30
above bandwidth_mhz "$(awk -v b="$low_mhz" 'BEGIN { print 1.5 * b }')"
expect 2 response "$params" --nfrac 8.825 --band 9 --gain 8 --vctrl 0.30
expect 2 response "$params" --nfrac 8.825 --band 9 --gain 3
expect 2 response "$cases/model_garbled.txt" --nfrac 8.825 --band 9 --gain 3 --vctrl 0.30
expect 2 response "$cases/no_such_model.txt" --nfrac 8.825 --band 9 --gain 3 --vctrl 0.30

if [ "$failures" -ne 0 ]; then
    echo "command: $failures checks failed" >&2
    exit 1
fi
echo "command: all checks passed"
