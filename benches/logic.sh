#!/bin/sh
# logic closed around the model's typical parameter set and each crossing's set, then the
# Icarus reset test
set -eu
. benches/common.sh

[ -n "${SIGNOFF_DIR:-}" ] && [ -d "$SIGNOFF_DIR" ] || die "SIGNOFF_DIR is not set or missing"
[ -n "${SIGNOFF_NETLIST:-}" ] && [ -f "$SIGNOFF_NETLIST" ] || die "SIGNOFF_NETLIST is not set or missing"
BENCH="$(pwd)/build/bin/tonra-logic-bench"
PARAMS="$(pwd)/tests/cases/tonra_tt.params"
[ -x "$BENCH" ] || die "$BENCH is not built (run make build)"
[ -f "$PARAMS" ] || die "parameter set $PARAMS is missing"

# the logic drives one thermometer line per band segment of the ring
segments=$(awk 'tolower($1) == ".subckt" && $2 == "vco" {
    for (i = 3; i <= NF; i++) if ($i ~ /^bt[0-9]+$/) n++; print n + 0 }' "$SIGNOFF_NETLIST")
[ "$segments" = 15 ] || die "the vco in $SIGNOFF_NETLIST has ${segments:-no} band segments, the logic drives 15"

# the crossings' sets, written by scripts/crossing_params.sh from the model bench's runs there
set --
for name in slow_cold fast_hot ss_passives_low ff_passives_high; do
    crossing="$(pwd)/tests/cases/tonra_$name.params"
    [ -f "$crossing" ] || die "the crossing set $crossing is missing"
    set -- "$@" "$crossing"
done
echo "crossing sets: $#" >&2

# one line per case in the log, the figures on stdout
"$BENCH" "$PARAMS" "$@" > "$SIGNOFF_DIR/logic.out" 2> "$SIGNOFF_DIR/logic.log" \
    || die "the logic bench did not run (see $SIGNOFF_DIR/logic.log)"
cat "$SIGNOFF_DIR/logic.log" >&2
grep -E -q '^failures = [0-9]+$' "$SIGNOFF_DIR/logic.out" || die "the logic bench printed no failures line"
grep -E -q '^cases = [0-9]+$' "$SIGNOFF_DIR/logic.out" || die "the logic bench printed no cases line"
cat "$SIGNOFF_DIR/logic.out"

sh benches/logic_reset.sh || die "the logic reset test did not run"
