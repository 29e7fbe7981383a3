#!/bin/sh
# usage: logic_bench_test.sh TONRA_LOGIC_BENCH CASES_DIR WORK_DIR

bench=$1
cases=$2
work=$3
failures=0
mkdir -p "$work"

fail() {
    echo "FAIL: $*" >&2
    failures=$((failures + 1))
}

# the frozen typical set and the synthetic slow crossing, which calibrates to coarse code 3
"$bench" "$cases/logic_known.params" "$cases/crossing_synthetic_slow.params" > "$work/bench.out" 2> "$work/bench.log"
[ $? -eq 0 ] || fail "the bench did not run on the typical set and the slow crossing"
grep -q '^failures = 0$' "$work/bench.out" || fail "misses on the typical set or the slow crossing: $(grep -c 'miss:' "$work/bench.log")"
grep -q '^cases = 26$' "$work/bench.out" || fail "not 26 cases: $(grep '^cases' "$work/bench.out")"
grep -E -q '^crossing crossing_synthetic_slow, .* pass .*9 words, coarse 3, gain [0-7]' "$work/bench.log" ||
    fail "no passing crossing case at coarse code 3 with its gain codes"
grep -E -q '^cold start at NFRAC 8.825 .* pass .*coarse 1,' "$work/bench.log" ||
    fail "no passing cold start at coarse code 1 on the typical set"
grep -E -q '^coarse override at code 2 .* pass' "$work/bench.log" || fail "no passing coarse override case"
grep -E -q '^band midpoint at coarse code 2, chosen at cold start .* pass ' "$work/bench.log" ||
    fail "no passing band midpoint case at coarse code 2"

# the 0.70 case at its rounded code, and the worst loop-gain error that of the case lines
grep -E -q '^gain calibration with I x R at 0.70 of nominal +pass  gain 4 ' "$work/bench.log" ||
    fail "no gain code 4 with I x R at 0.70 of nominal"
worst=$(sed -n 's/^gain_error_worst_pct = //p' "$work/bench.out")
largest=$(sed -n 's/.*loop gain \([-+][0-9.]*\) %.*/\1/p' "$work/bench.log" |
    awk '{ size = $1 < 0 ? -$1 : $1; if (size > most) { most = size; worst = $1 } } END { print worst + 0 }')
[ -n "$worst" ] && awk -v a="$worst" -v b="$largest" 'BEGIN { exit !(a - b < 0.06 && b - a < 0.06 && b != 0) }' ||
    fail "gain_error_worst_pct '$worst' is not the largest loop-gain error of the cases ($largest)"

# a crossing whose model bench chose code 2 is missed at every word
sed 's/^coarse_code 3$/coarse_code 2/' "$cases/crossing_synthetic_slow.params" > "$work/tonra_wrong_code.params"
"$bench" "$cases/logic_known.params" "$work/tonra_wrong_code.params" > "$work/wrong.out" 2> "$work/wrong.log"
[ $? -eq 0 ] || fail "the bench did not run with the wrong code"
misses=$(grep -c 'miss: NFRAC .*: coarse code 3, the model bench chose 2' "$work/wrong.log")
[ "$misses" -eq 9 ] || fail "$misses words missed for the wrong coarse code, expected 9"
grep -q '^failures = 0$' "$work/wrong.out" && fail "no failures with the wrong coarse code"

# crossing files that cannot be read
"$bench" "$cases/logic_known.params" "$cases/no_such_crossing.params" > /dev/null 2>&1
[ $? -eq 2 ] || fail "a missing crossing file did not exit 2"
"$bench" "$cases/logic_known.params" "$cases/model_garbled.txt" > /dev/null 2>&1
[ $? -eq 2 ] || fail "a garbled crossing file did not exit 2"

[ "$failures" -eq 0 ] || exit 1
echo "logic bench: all checks passed"
