#!/bin/sh
# usage: figures_test.sh ROOT

root=$1
cases=$root/tests/cases
failures=0

figures() {
    tclsh "$root/flow/figures.tcl" "$@"
}
tool=figures

. "$root/tests/unit/tool_checks.sh"

slow=$cases/flow_slow.txt
fast=$cases/flow_fast.txt
typical=$cases/flow_typical.txt
clean_log=$cases/flow_route_clean_log.txt
clean_report=$cases/flow_route_clean.rpt

# slow has the worse setup and fast the worse hold, in either order
for order in "$slow $fast" "$fast $slow"; do
    # shellcheck disable=SC2086
    expect 0 $order "$typical" "$clean_log" "$clean_report"
    near setup_slack_ns 0.1205 1e-6
    near hold_slack_ns 0.0085 1e-6
    word route_violations 0
    word unclocked_registers 0
    near power_mw 0.386 1e-6
    near area_um2 545.12 0.01
    near core_area_um2 1180.5 0.01
done

# a negative slack and unclocked registers at one corner, in either order
for order in "$slow $cases/flow_fast_unclocked.txt" "$cases/flow_fast_unclocked.txt $slow"; do
    # shellcheck disable=SC2086
    expect 0 $order "$typical" "$clean_log" "$clean_report"
    near setup_slack_ns -0.0145 1e-6
    near hold_slack_ns 0.0315 1e-6
    word unclocked_registers 66
done

# the router's last iteration, listed in its report
expect 0 "$slow" "$fast" "$typical" "$cases/flow_route_two_log.txt" "$cases/flow_route_two.rpt"
word route_violations 2
expect 1 "$slow" "$fast" "$typical" "$cases/flow_route_two_log.txt" "$clean_report"
expect 1 "$slow" "$fast" "$typical" "$cases/flow_route_garbled_log.txt" "$clean_report"
expect 1 "$slow" "$fast" "$typical" "$clean_log" "$cases/missing.rpt"

# missing, garbled or unconstrained measurements
expect 1 "$slow" "$cases/missing.txt" "$typical" "$clean_log" "$clean_report"
expect 1 "$cases/flow_garbled.txt" "$fast" "$typical" "$clean_log" "$clean_report"
expect 1 "$cases/flow_no_unclocked.txt" "$fast" "$typical" "$clean_log" "$clean_report"
expect 1 "$cases/flow_unconstrained.txt" "$fast" "$typical" "$clean_log" "$clean_report"
expect 1 "$slow" "$cases/flow_fast_fewer.txt" "$typical" "$clean_log" "$clean_report"
expect 1 "$slow" "$fast" "$slow" "$clean_log" "$clean_report"
expect 1 "$slow" "$fast" "$typical" "$clean_log"

[ "$failures" -eq 0 ] || { echo "$failures failures" >&2; exit 1; }
echo "flow figures: all passed"
