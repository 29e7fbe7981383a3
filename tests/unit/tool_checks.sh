# sourced by the command-line tests of tonra-meas; needs tool set and keeps the count in failures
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
    if [ "$want" -ne 0 ] && [ -n "$out" ]; then
        fail "printed on failure: $*: $out"
    fi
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

# word NAME EXPECTED: checks the line 'NAME = word' of the last run
word() {
    value=$(printf '%s\n' "$out" | sed -n "s/^$1 = //p")
    [ "$value" = "$2" ] || fail "$1 = '$value', expected $2"
}
