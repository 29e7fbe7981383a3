#!/bin/sh
# usage: inl_tool_test.sh TONRA_MEAS CASES_DIR

tool=$1
cases=$2
failures=0

. "$(dirname "$0")/tool_checks.sh"

bow=$cases/inl_bow.txt
falling=$cases/inl_falling.txt
bump=$cases/inl_bump.txt

expect 0 --help
printf '%s\n' "$out" | grep -q '^  inl FILE' || fail "help does not list inl"

# rising and falling bows give the same INL
for file in "$bow" "$falling"; do
    expect 0 inl "$file"
    near inl_max_lsb 0.3 1e-9
    near inl_rms_lsb 0.2125459 1e-6
    near dnl_max_lsb 0.0703125 1e-9
    near inl_w8_lsb 0.3 1e-9
    near inl_w4_lsb 0.225 1e-9
    near dnl_w1_lsb 0.0703125 1e-9
    near dnl_w16_lsb -0.0703125 1e-9
done
near lsb -2 1e-12
near offset 40 1e-12
[ "$(printf '%s\n' "$out" | grep -c '^inl_w[0-9]*_lsb = ')" -eq 17 ] || fail "expected 17 INL codes: $out"
[ "$(printf '%s\n' "$out" | grep -c '^dnl_w[0-9]*_lsb = ')" -eq 16 ] || fail "expected 16 DNL codes: $out"
expect 0 inl "$bow" --codes 16
near lsb 2 1e-12

expect 0 inl "$bump"
near inl_w5_lsb 0.5 1e-9
near dnl_w5_lsb 0.5 1e-9
near dnl_w6_lsb -0.5 1e-9
near inl_rms_lsb 0.1212678 1e-6

# the bump gives the larger INL and DNL, the bow the larger rms, in either order
expect 0 inl-worst "$bow" "$bump"
near inl_max_lsb 0.5 1e-9
word inl_max_run inl_bump
near inl_rms_lsb 0.2125459 1e-6
word inl_rms_run inl_bow
near dnl_max_lsb 0.5 1e-9
word dnl_max_run inl_bump
near runs 2 0
expect 0 inl-worst "$bump" "$falling" "$bow"
near inl_max_lsb 0.5 1e-9
word inl_max_run inl_bump
near inl_rms_lsb 0.2125459 1e-6
word inl_rms_run inl_falling
word dnl_max_run inl_bump
near runs 3 0

# figures that cannot be made
expect 1 inl "$cases/inl_flat.txt"
expect 1 inl-worst "$bow" "$cases/inl_flat.txt"

# bad input and usage
expect 2 inl "$cases/inl_missing.txt"
expect 2 inl "$cases/inl_empty.txt"
expect 2 inl "$cases/inl_short_row.txt"
expect 2 inl "$cases/inl_garbled.txt"
expect 2 inl "$cases/inl_few_codes.txt"
expect 2 inl "$cases/inl_order.txt"
expect 2 inl-worst "$bow" "$cases/inl_garbled.txt"
expect 2 inl-worst "$cases/inl_missing.txt" "$bow"
expect 2 inl "$bow" --codes 15
expect 2 inl "$bow" --codes 0
expect 2 inl "$bow" --codes 16.5
expect 2 inl "$bow" "$bump"
expect 2 inl
expect 2 inl-worst
expect 2 inl "$bow" --bits 4

if [ "$failures" -ne 0 ]; then
    echo "inl_tool: $failures checks failed" >&2
    exit 1
fi
echo "inl_tool: all checks passed"
