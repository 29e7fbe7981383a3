#!/bin/sh
# the logic through the stock OpenROAD flow
# usage: sh flow/flow.sh [RUN_FOLDER]   (default $SIGNOFF_DIR; NUM_CORES, default 4)
set -eu
. benches/common.sh

SIGNOFF_DIR=${1:-${SIGNOFF_DIR:-}}
[ -n "$SIGNOFF_DIR" ] || die "give a run folder or set SIGNOFF_DIR"
mkdir -p "$SIGNOFF_DIR"
SIGNOFF_DIR=$(cd "$SIGNOFF_DIR" && pwd)
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME is not set or has no Makefile"
for tool in openroad yosys tclsh make; do
    command -v $tool > /dev/null || die "$tool is not installed"
done
ROOT=$(pwd)
FLOW="$ROOT/flow"
RUN="$SIGNOFF_DIR/orfs"
CORES=${NUM_CORES:-4}
rm -rf "$RUN"
mkdir -p "$RUN"

# the run, for the layout plot's note
commit=$(git rev-parse --short HEAD 2> /dev/null || echo unknown)
[ -z "$(git status --porcelain 2> /dev/null)" ] || commit="$commit with local changes"
echo "flow/flow.sh in $SIGNOFF_DIR, NUM_CORES=$CORES, commit $commit, $(date -u +%Y-%m-%d)" > "$SIGNOFF_DIR/run.txt"

# the stock flow's stages must run in order, so a jobserver of a calling make -j is not passed on
orfs() {
    (cd "$RUN" && env -u MAKEFLAGS -u MFLAGS make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$FLOW/config.mk" \
        WORK_HOME="$RUN" NUM_CORES="$CORES" "$@")
}

# the logic's outputs must fit the analog top's weight register and divider
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    [ -f "$SIGNOFF_NETLIST" ] || die "SIGNOFF_NETLIST $SIGNOFF_NETLIST is missing"
    ports=$(awk 'tolower($1) == ".subckt" && ($2 == "wreg" || $2 == "div") {
        for (i = 3; i <= NF; i++) if ($i ~ /^(d|mod|half)[0-9]+$/) { sub(/[0-9]+$/, "", $i); n[$i]++ } }
        END { printf "%d %d %d", n["d"], n["mod"], n["half"] }' "$SIGNOFF_NETLIST")
    [ "$ports" = "16 2 4" ] || die "wreg and div in $SIGNOFF_NETLIST take $ports weight, mod and half lines, the logic drives 16 2 4"
fi

RESULTS="$RUN/results/asap7/tonra_logic/base"

# one corner's liberty in each session
libraries() {
    orfs "print-$1" | sed -n "s/^$1: //p"
}

# constraints first: a register that no clock reaches is reported from the synthesised
# netlist, and the block is not placed and routed, so its other figures are not printed
orfs synth > "$SIGNOFF_DIR/synth.log" 2>&1 || die "synthesis stopped (see $SIGNOFF_DIR/synth.log)"
[ -f "$RESULTS/1_synth.odb" ] || die "synthesis left no 1_synth.odb"
FLOW_MODE=clocks FLOW_LIBS=$(libraries WC_NLDM_LIB_FILES) FLOW_ODB="$RESULTS/1_synth.odb" \
    FLOW_SDC="$FLOW/tonra_logic.sdc" \
    openroad -no_init -no_splash -threads "$CORES" -exit "$FLOW/measure.tcl" \
    > "$SIGNOFF_DIR/clocks.txt" 2>&1 || die "the clock check failed (see $SIGNOFF_DIR/clocks.txt)"
unclocked=$(awk '$1 == "unclocked_registers" && $2 == "=" && $3 ~ /^[0-9]+$/ { print $3; n++ }
    END { exit n != 1 }' "$SIGNOFF_DIR/clocks.txt") || die "the clock check printed no count (see $SIGNOFF_DIR/clocks.txt)"
if [ "$unclocked" != 0 ]; then
    echo "unclocked_registers = $unclocked"
    echo "note: $unclocked registers of the synthesised logic have no clock, so the flow stops before the floorplan and prints no other figure" >&2
    exit 0
fi

orfs > "$SIGNOFF_DIR/orfs.log" 2>&1 || die "the flow stopped (see $SIGNOFF_DIR/orfs.log)"
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -f "$RESULTS/$file" ] || die "the flow left no $file"
done
measure() {
    FLOW_MODE=$1 FLOW_LIBS=$(libraries "$2") FLOW_ODB="$RESULTS/6_final.odb" \
        FLOW_SPEF="$RESULTS/6_final.spef" FLOW_SDC="$FLOW/tonra_logic.sdc" \
        openroad -no_init -no_splash -threads "$CORES" -exit "$FLOW/measure.tcl" \
        > "$SIGNOFF_DIR/$3.txt" 2>&1 || die "the $3 measurement failed (see $SIGNOFF_DIR/$3.txt)"
}
measure timing WC_NLDM_LIB_FILES slow
measure timing BC_NLDM_LIB_FILES fast
measure power TC_NLDM_LIB_FILES typical

tclsh "$FLOW/figures.tcl" "$SIGNOFF_DIR/slow.txt" "$SIGNOFF_DIR/fast.txt" "$SIGNOFF_DIR/typical.txt" \
    "$RUN/logs/asap7/tonra_logic/base/5_2_route.log" "$RUN/reports/asap7/tonra_logic/base/5_route_drc.rpt" \
    > "$SIGNOFF_DIR/figures.txt" || die "the flow's figures could not be read"
cat "$SIGNOFF_DIR/figures.txt"
children_cpu > "$SIGNOFF_DIR/cpu.txt"
echo "cpu_s = $(cat "$SIGNOFF_DIR/cpu.txt")"
