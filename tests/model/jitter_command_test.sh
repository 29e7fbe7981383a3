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

# figure NAME: the value of the line 'NAME = value' of the last run
figure() {
    printf '%s\n' "$out" | sed -n "s/^$1 = //p"
}

# above NAME LIMIT: a line 'NAME = value' of the last run with value above LIMIT
above() {
    awk -v value="$(figure "$1")" -v limit="$2" 'BEGIN { exit !(value != "" && value + 0 > limit) }' || {
        echo "FAIL: $1 = '$(figure "$1")', expected above $2" >&2
        failures=$((failures + 1))
    }
}

# a word whose cold start never settles: printed with its reason at its attempt's timing error,
# beyond the 5 ps row, while the word that locks keeps its figures and breakdown, then exit 3
unstable="$cases/model_cold_start_fails.txt"
noise="$cases/noise_tt_cut.txt"
for words in 8.0,9.6 9.6,8.0; do
    out=$("$tool" jitter "$unstable" "$noise" --words "$words" --length 1e-6 2>/dev/null)
    got=$?
    [ "$got" -eq 3 ] || { echo "FAIL: exit $got, expected 3 with words $words" >&2; failures=$((failures + 1)); }
    printf '%s\n' "$out" | grep -q '^cold start at NFRAC 9.6 did not settle: .*; jitter_9p6_ps is the ' || {
        echo "FAIL: no reason for word 9.6 with words $words" >&2
        failures=$((failures + 1))
    }
    above jitter_9p6_ps 1000
    above jitter_ps 1000
    [ "$(figure jitter_ps)" = "$(figure jitter_9p6_ps)" ] || {
        echo "FAIL: jitter_ps is not the figure of the word that never settled" >&2
        failures=$((failures + 1))
    }
    [ "$(figure jitter_unlocked_words)" = 1 ] || { echo "FAIL: jitter_unlocked_words is not 1" >&2; failures=$((failures + 1)); }
    [ "$(figure jitter_worst_word)" = 8 ] || { echo "FAIL: the breakdown is not that of word 8.0" >&2; failures=$((failures + 1)); }
    awk -v value="$(figure jitter_8p0_ps)" 'BEGIN { exit !(value != "" && value + 0 > 0.1 && value + 0 < 5) }' || {
        echo "FAIL: jitter_8p0_ps = '$(figure jitter_8p0_ps)' on the word that locks" >&2
        failures=$((failures + 1))
    }
done
[ -z "$("$tool" jitter "$unstable" "$noise" --words 8.0,9.6 --length 1e-6 2>&1 > /dev/null)" ] || {
    echo "FAIL: a word that never settles printed on stderr" >&2
    failures=$((failures + 1))
}

# no word locks: the figure of the one given up, and exit 3
out=$("$tool" jitter "$unstable" "$noise" --words 9.6 --length 1e-6 2>/dev/null)
got=$?
[ "$got" -eq 3 ] || { echo "FAIL: exit $got, expected 3 with no word locked" >&2; failures=$((failures + 1)); }
above jitter_ps 1000
printf '%s\n' "$out" | grep -q '^jitter_random_estimate_ps = ' && {
    echo "FAIL: a breakdown with no word locked" >&2
    failures=$((failures + 1))
}

# the same noise file on the stable set: every word locks, exit 0
out=$("$tool" jitter "$params" "$noise" --words 8.0,9.6 --length 1e-6 2>/dev/null)
got=$?
[ "$got" -eq 0 ] || { echo "FAIL: exit $got on the stable set" >&2; failures=$((failures + 1)); }
[ "$(figure jitter_unlocked_words)" = 0 ] || { echo "FAIL: a word unlocked on the stable set" >&2; failures=$((failures + 1)); }

[ "$failures" -eq 0 ] && echo "jitter_command: all checks passed"
[ "$failures" -eq 0 ]
