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

# gate-start: the node of the unit test, then bad input and a runaway
start() {
    "$tool" gate-start --early-s 3e-9 --early-v "$1" --late-s "$2" --late-v "$3" \
        --resistance 160e3 --capacitance 1e-12 2>/dev/null
}
out=$(start -8.82410e-5 8e-9 -6.90073e-5)
[ $? -eq 0 ] || fail "gate-start on the known node did not exit 0"
offset=$(printf '%s\n' "$out" | sed -n 's/^gate_offset_v = //p')
shift=$(printf '%s\n' "$out" | sed -n 's/^gate_shift_v = //p')
awk -v v="$offset" 'BEGIN { exit !(v != "" && v + 0 >= 0.725e-3 && v + 0 <= 0.745e-3) }' \
    || fail "gate-start: gate_offset_v '$offset', expected 0.725e-3 to 0.745e-3"
awk -v v="$shift" 'BEGIN { exit !(v != "" && v + 0 >= 0.813e-3 && v + 0 <= 0.833e-3) }' \
    || fail "gate-start: gate_shift_v '$shift', expected 0.813e-3 to 0.833e-3"
start -8.82410e-5 2e-9 -6.90073e-5 > /dev/null
[ $? -eq 2 ] || fail "gate-start with the late level first did not exit 2"
start -8.82410e-5 8e-9 x > /dev/null
[ $? -eq 2 ] || fail "gate-start with a garbled level did not exit 2"
start 0 8e-9 1e-3 > /dev/null
[ $? -eq 1 ] || fail "gate-start on a runaway node did not exit 1"
"$tool" gate-start --early-s 3e-9 --early-v 0 --late-s 8e-9 --late-v 0 --resistance 160e3 > /dev/null 2>&1
[ $? -eq 2 ] || fail "gate-start without --capacitance did not exit 2"

[ "$failures" -eq 0 ] || exit 1
echo "gate-filter and gate-start commands: all checks passed"
