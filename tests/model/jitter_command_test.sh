#!/bin/sh
# usage: jitter_command_test.sh TONRA_MODEL CASES_DIR

tool=$1
cases=$2
failures=0

# expect STATUS ARGS...: the exit status, and no jitter figure from a failed run
expect() {
    want=$1
    shift
    out=$("$tool" "$@" 2>/dev/null)
    got=$?
    if [ "$got" -ne "$want" ]; then
        echo "FAIL: exit $got, expected $want: $*" >&2
        failures=$((failures + 1))
    elif [ "$want" -ne 0 ] && printf '%s\n' "$out" | grep -q '^jitter_ps = '; then
        echo "FAIL: a jitter figure from a failed run: $*" >&2
        failures=$((failures + 1))
    fi
}

params="$cases/model_known.txt"
expect 2 jitter "$params" "$cases/noise_missing.txt"
expect 2 jitter "$params" "$cases/noise_garbled.txt"
expect 2 jitter "$params" "$cases/noise_short.txt"
expect 2 jitter "$params" "$cases/noise_share.txt"
expect 2 jitter "$params"
expect 2 jitter "$params" "$cases/noise_known.txt" --words 8.1,x
expect 2 jitter "$params" "$cases/noise_known.txt" --words 7.5
expect 2 jitter "$params" "$cases/noise_known.txt" --length 1

[ "$failures" -eq 0 ] && echo "jitter_command: all checks passed"
[ "$failures" -eq 0 ]
