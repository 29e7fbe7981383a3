#!/bin/sh
# usage: gate_command_test.sh TONRA_MODEL CASES_DIR

tool=$1
cases=$2
failures=0

fail() {
    echo "FAIL: $*" >&2
    failures=$((failures + 1))
}

# expect STATUS FILE [STEP_LOW STEP_HIGH TAU_LOW TAU_HIGH]
expect() {
    out=$("$tool" gate-filter "$cases/$2" 2>/dev/null)
    got=$?
    [ "$got" -eq "$1" ] || { fail "exit $got, expected $1: gate-filter $2"; return; }
    [ $# -eq 2 ] && return
    step=$(printf '%s\n' "$out" | sed -n 's/^gate_step = //p')
    tau=$(printf '%s\n' "$out" | sed -n 's/^gate_tau_s = //p')
    awk -v v="$step" -v lo="$3" -v hi="$4" 'BEGIN { exit !(v != "" && v + 0 >= lo && v + 0 <= hi) }' \
        || fail "$2: gate_step '$step', expected $3 to $4"
    awk -v v="$tau" -v lo="$5" -v hi="$6" 'BEGIN { exit !(v != "" && v + 0 >= lo && v + 0 <= hi) }' \
        || fail "$2: gate_tau_s '$tau', expected $5 to $6"
}

# 0.319 % and 213 ns, then -0.225 % and 150 ns from three runs
expect 0 gate_filter_known.txt 3.16e-3 3.22e-3 211e-9 215e-9
expect 0 gate_filter_three.txt -2.27e-3 -2.23e-3 148.5e-9 151.5e-9

# gfix running away, then bad input
expect 1 gate_filter_runaway.txt
expect 2 gate_filter_one_run.txt
expect 2 gate_filter_one_side.txt
expect 2 gate_filter_garbled.txt
expect 2 gate_filter_wrong_side.txt
expect 2 empty.txt
expect 2 no_such_gate_file.txt
out=$("$tool" gate-filter 2>/dev/null)
[ $? -eq 2 ] || fail "gate-filter without a file did not exit 2"

[ "$failures" -eq 0 ] || exit 1
echo "gate-filter command: all checks passed"
