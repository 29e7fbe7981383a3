#!/bin/sh
# usage: coarse_command_test.sh TONRA_MODEL CASES_DIR

tool=$1
cases=$2
failures=0

fail() {
    echo "FAIL: $*" >&2
    failures=$((failures + 1))
}

# expect STATUS FILE [CODE COUNT_LOW COUNT_HIGH]
expect() {
    out=$("$tool" coarse "$cases/$2" 2>/dev/null)
    got=$?
    [ "$got" -eq "$1" ] || { fail "exit $got, expected $1: coarse $2"; return; }
    [ $# -eq 2 ] && return
    code=$(printf '%s\n' "$out" | sed -n 's/^coarse_code = //p')
    count=$(printf '%s\n' "$out" | sed -n 's/^coarse_count = //p')
    [ "$code" = "$3" ] || fail "$2: coarse_code '$code', expected $3"
    case $count in
        '' | *[!0-9]*) fail "$2: coarse_count '$count' is not a count" ;;
        *) [ "$count" -ge "$4" ] && [ "$count" -le "$5" ] || fail "$2: coarse_count $count, expected $4 to $5" ;;
    esac
}

# both sides of each threshold: below 102 code 3, below 122 code 2, above 145 code 0
expect 0 coarse_count_101.txt 3 101 101
expect 0 coarse_count_102.txt 2 102 102
expect 0 coarse_count_121.txt 2 121 121
expect 0 coarse_count_122.txt 1 122 122
expect 0 coarse_count_145.txt 1 145 145
expect 0 coarse_count_146.txt 0 146 146

# every code and the end bands given, the window counts 87.5
expect 0 coarse_slow.txt 3 87 88

# no window: a ring too slow for the ring check, then bad input
expect 1 coarse_dead.txt
expect 2 coarse_garbled.txt
expect 2 coarse_no_band8.txt
expect 2 no_such_coarse_file.txt
expect 2 model_known.txt
out=$("$tool" coarse 2>/dev/null)
[ $? -eq 2 ] || fail "coarse without a file did not exit 2"

[ "$failures" -eq 0 ] || exit 1
echo "coarse command: all checks passed"
