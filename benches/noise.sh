#!/bin/sh
# sh benches/noise.sh PARAMS BAND VCTRL [WORD]: the jitter estimate at one corner, run by the model
# bench; with NOISE_DECKS_ONLY set, the decks' figures alone at WORD, without the spur runs
set -eu
. benches/common.sh
. benches/lock.sh

[ $# -eq 3 ] || [ $# -eq 4 ] || die "usage: sh benches/noise.sh PARAMS BAND VCTRL [WORD]"
PARAMS=$1
BAND=$2
VCTRL=$3
WORD=${4:-}
[ -z "${NOISE_DECKS_ONLY:-}" ] || [ -n "$WORD" ] || die "NOISE_DECKS_ONLY needs the word"
bench_setup
[ -f "$PARAMS" ] || die "no parameter file $PARAMS"
MODEL="$ROOT/build/bin/tonra-model"
[ -x "$MODEL" ] || die "$MODEL is not built (run make build)"
SEEDS=${SIGNOFF_MISMATCH_SEEDS:?}
AVT=${SIGNOFF_AVT_MV_UM:?}
LEVEL=$(awk -v v="$VDD" 'BEGIN { printf "%.4f", v / 2 }')
NOISE="$SIGNOFF_DIR/noise.txt"

param() {
    awk -v key="$1" -v field="${2:-2}" '$1 == key { print $field; found = 1; exit } END { exit !found }' "$PARAMS"
}

# ring frequency at the lock point, from the band table
FREQUENCY=$(awk -v band="$BAND" -v v="$VCTRL" '$1 == "band" && $2 == band {
        n++; x[n] = $3; y[n] = $4 }
    END {
        if (n < 2) exit 1
        for (i = 1; i < n; i++) if (v <= x[i + 1] || i == n - 1) break
        printf "%.6e", y[i] + (y[i + 1] - y[i]) * (v - x[i]) / (x[i + 1] - x[i]) }' "$PARAMS") \
    || die "band $BAND is not in $PARAMS"
PERIOD=$(calc "1 / $FREQUENCY")
COARSE=$(param coarse_code) || die "no coarse code in $PARAMS"

# sensed and kicked nodes of the ring; the n half mirrors the p half half a period later
RING_NODES="xvco.s1p xvco.s2p xvco.s3p outp xvco.s1n xvco.s2n xvco.s3n outn xvco.vs"
KICKED="xvco.s1p xvco.s2p xvco.s3p outp"
PHASES=8
KICKS=8
RING_CHARGE=1e-15
VS_KICKS=2
VS_CHARGE=20e-15
START=10e-9
LEAD=10

# wrdata of a noise plot to one line a device: PREFIX DEVICE TOTAL FLICKER
noise_lines() {
    awk -v prefix="$1" '
        NR == 1 { for (i = 1; i <= NF; i++) name[i] = $i; next }
        NR == 2 { for (i = 2; i <= NF; i++) value[name[i]] = $i }
        END {
            if (NR < 2) exit 1
            for (n in value) {
                if (n !~ /^onoise_/ || n == "onoise_spectrum") continue
                if (n ~ /_(1overf|corl|id|igb|igbd|igbs|igd|igs|rd|rg|rs|thermal)$/) continue
                flicker = ((n "_1overf") in value) ? value[n "_1overf"] : 0
                print prefix, substr(n, 8), value[n], flicker; count++
            }
            if (count == 0) exit 1
        }' "$2"
}

# bias at gain code 3, psel 00
bias_block() {
    cat <<DECK
Xbias vdd vss en vss vdd vdd vss vss vbn vbp vbpv vpre bias
Cw_vbn vbn vss {1f*wire_scale}
Cw_vbp vbp vss {1f*wire_scale}
Cw_vbpv vbpv vss {1f*wire_scale}
Cw_vpre vpre vss {1f*wire_scale}
DECK
}

cat > "$SIGNOFF_DIR/noise_bias.sp" <<DECK
* bias operating point for the ring decks, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
$(bias_block)
.control
op
let value = v(vbpv)
echo "vbpv \$&value" > noise_bias.txt
.endc
.end
DECK
rm -f "$SIGNOFF_DIR/noise_bias.txt"
run_spice noise_bias.sp
VBPV=$(awk '$1 == "vbpv" && $2 > 0 { print $2 }' "$SIGNOFF_DIR/noise_bias.txt" 2>/dev/null)
[ -n "$VBPV" ] || die "the bias gave no vbpv (see $SIGNOFF_DIR/noise_bias.log)"

# impulse sensitivity, timed on ck: after the lead, VS_KICKS kicks on vs 12 periods apart (its
# pole takes about 3 periods), then KICKS kicks on each p node 2.5 periods apart, spread over the
# cycle. The deck costs about 2 CPU seconds a nanosecond, so the kicks are few.
kick_schedule() {
    awk -v start="$START" -v lead="$LEAD" -v period="$PERIOD" -v kicks="$KICKS" -v nodes="$KICKED" \
        -v vs_kicks="$VS_KICKS" -v ring_charge="$RING_CHARGE" -v vs_charge="$VS_CHARGE" 'BEGIN {
        t = start + lead * period
        for (k = 0; k < vs_kicks; k++) {
            printf "kick xvco.vs %.6e %s\n", t + (k + 0.5) / vs_kicks * period, vs_charge
            t += 12 * period
        }
        count = split(nodes, node, " ")
        for (j = 0; j < kicks; j++)
            for (n = 1; n <= count; n++) {
                printf "kick %s %.6e %s\n", node[n], t + (j + 0.5 + (n - 1) / count) / kicks * period, ring_charge
                t += 2.5 * period
            }
        printf "stop %.6e\n", t + 4 * period }'
}
kick_schedule > "$SIGNOFF_DIR/kicks.txt"
ISF_STOP=$(awk '$1 == "stop" { print $2 }' "$SIGNOFF_DIR/kicks.txt")

# one pwl current source a node, a 4 ps triangle of the kick's charge a kick
kick_sources() {
    for node in xvco.vs $KICKED; do
        awk -v node="$node" '$1 == "kick" && $2 == node {
            peak = $4 / 2e-12
            line = line sprintf(" %.6e 0 %.6e %.4e %.6e 0", $3 - 2e-12, $3, peak, $3 + 2e-12) }
            END { name = node; gsub(/\./, "_", name); printf "Ikick_%s 0 %s pwl(0 0%s)\n", name, node, line }' \
            "$SIGNOFF_DIR/kicks.txt"
    done
}

snapshot_measures() {
    i=0
    while [ "$i" -lt "$PHASES" ]; do
        echo "let at = first + $i * period / $PHASES"
        for node in $RING_NODES; do
            name=$(echo "$node" | tr '.' '_')
            echo "meas tran snap_$name find v($node) at=\$&at"
            echo "echo \"snapshot $i $node \$&snap_$name\" >> snapshots.txt"
        done
        i=$((i + 1))
    done
}

cat > "$SIGNOFF_DIR/isf.sp" <<DECK
* ring impulse sensitivity, corner $CORNER, band $BAND, vctrl $VCTRL
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vpre pre 0 0
Vbpv vbpv 0 $VBPV
Vctl vctrl 0 $VCTRL
$(band_sources "$BAND")
$(coarse_sources "$COARSE")
.include $ROOT/benches/decks/ring.sp

* charge kicks
$(kick_sources)

.ic $(ring_ic "" "$(calc "0.4 * $VDD")" low)
* The sources of en, the band code and vbpv carry only the gates' displacement current, which
* at the first steps after the vs kick's corner missed the default 1 pA and then 100 pA and stopped
* the run (timestep too small at tt, bands 10 and 11). 10 nA stays below reltol of the ring's mA.
.options reltol=1e-4 abstol=1e-8
.tran 1p $ISF_STOP 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata isf.txt v(ck)
meas tran first when v(ck)=$LEVEL rise=1 from=$START
meas tran second when v(ck)=$LEVEL rise=2 from=$START
let period = second - first
meas tran low when v(ck)=$(calc "0.4 * $VDD") rise=1 from=$START
meas tran high when v(ck)=$(calc "0.6 * $VDD") rise=1 from=\$&low
let slew = $(calc "0.2 * $VDD") / (high - low)
echo "slew \$&slew" > snapshots.txt
$(snapshot_measures)
.endc
.end
DECK
rm -f "$SIGNOFF_DIR/snapshots.txt"
run_spice isf.sp
"$MEAS" span "$SIGNOFF_DIR/isf.txt" --to "$ISF_STOP" > /dev/null || die "the sensitivity run stopped early"
[ "$(grep -c '^snapshot ' "$SIGNOFF_DIR/snapshots.txt" 2>/dev/null)" -eq $((PHASES * 9)) ] \
    || die "the sensitivity run took too few snapshots (see $SIGNOFF_DIR/isf.log)"
SLEW=$(awk '$1 == "slew" && $2 > 0 { print $2 }' "$SIGNOFF_DIR/snapshots.txt")
[ -n "$SLEW" ] || die "no ck slew in the sensitivity run"
"$MEAS" edges "$SIGNOFF_DIR/isf.txt" "v(ck)" --level "$LEVEL" --edge rise --from "$START" \
    | awk '$1 == "edge" { print "edge", $3 }' > "$SIGNOFF_DIR/isf_edges.txt"
[ -s "$SIGNOFF_DIR/isf_edges.txt" ] || die "no ring edges in the sensitivity run"

# ring noise: every ring node held at each snapshot through a noiseless 1 ohm sense, the bias
# live, one noise point at 10 MHz a sensed node. The ring stands alone here, not through
# benches/decks/ring.sp, because the buffer's and the loads' devices would add their noise at the
# senses, and the buffer line below counts the clock stages apart.
ring_sources() {
    for node in $RING_NODES; do
        name=$(echo "$node" | tr '.' '_')
        printf 'Vf_%s f_%s 0 0 ac 1\nRs_%s f_%s %s 1 noisy=0\n' "$name" "$name" "$name" "$name" "$node"
    done
}

ring_noise_steps() {
    i=0
    while [ "$i" -lt "$PHASES" ]; do
        awk -v i="$i" '$1 == "snapshot" && $2 == i { name = $3; gsub(/\./, "_", name)
            printf "alter vf_%s = %s\n", name, $4 }' "$SIGNOFF_DIR/snapshots.txt"
        echo "op"
        for node in $RING_NODES; do
            name=$(echo "$node" | tr '.' '_')
            echo "noise v($node) vf_$name lin 1 1e7 1e7 1"
            echo "wrdata ring_${i}_$name.txt all"
            echo "destroy all"
        done
        i=$((i + 1))
    done
}

cat > "$SIGNOFF_DIR/ring_noise.sp" <<DECK
* ring device noise at the cycle's bias points, corner $CORNER, band $BAND
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
$(bias_block)
Vctl vctrl 0 $VCTRL
Xvco vdd vss en vss vctrl vbpv $(levels "$COARSE" 2)$(band_levels "$BAND")outp outn vco
$(ring_sources)
.control
set wr_singlescale
set wr_vecnames
$(ring_noise_steps)
.endc
.end
DECK
rm -f "$SIGNOFF_DIR"/ring_*_*.txt
run_spice ring_noise.sp

# detector, buffer and bias into out held at the lock point: the four XOR states of a
# quadrature lock, a quarter of the cycle each, half the units on each feedback line
detector_steps() {
    for state in "0 0" "1 0" "1 1" "0 1"; do
        set -- $state
        echo "alter vref = $(calc "$1 * $VDD")"
        echo "alter vrefb = $(calc "(1 - $1) * $VDD")"
        echo "alter vfb = $(calc "$2 * $VDD")"
        echo "alter vfbb = $(calc "(1 - $2) * $VDD")"
        echo "op"
        echo "noise v(out) vf_out lin 1 1e7 1e7 1"
        echo "wrdata detector_$1$2.txt all"
        echo "destroy all"
    done
}

{
    cat <<DECK
* detector noise into the filter, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
$(bias_block)
Vref ref 0 0
Vrefb refb 0 0
Vfb fb 0 0
Vfbb fbb_n 0 0
Vpark park 0 0
Xpdpi vdd vss ref refb fb fbb_n fb fbb_n t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vbn vbp out dmy park pdpi
Xug vdd vss vbn out dmy ugbuf
Cw_dmy dmy vss {1f*wire_scale}
Vf_out f_out 0 $VCTRL ac 1
Rs_out f_out out 1 noisy=0
DECK
    for bit in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
        if [ "$bit" -lt 8 ]; then echo "Vt$bit t$bit 0 {vdd}"; else echo "Vt$bit t$bit 0 0"; fi
    done
    cat <<DECK
.control
set wr_singlescale
set wr_vecnames
$(detector_steps)
.endc
.end
DECK
} > "$SIGNOFF_DIR/detector_noise.sp"
rm -f "$SIGNOFF_DIR"/detector_??.txt
run_spice detector_noise.sp

# one clock stage at its trip point, its integrated output noise into the ck load
cat > "$SIGNOFF_DIR/stage_noise.sp" <<DECK
* clock stage noise at the trip point, corner $CORNER
.include $SIGNOFF_HEADER

Vdd vdd 0 {vdd}
Vss vss 0 0
Nrepp trip trip vdd vdd pmos_rvt l=21n nfin=12 asej=1.68e-14 adej=1.68e-14 psej=7.48e-07 pdej=7.48e-07
Nrepn trip trip vss vss nmos_rvt l=21n nfin=12 asej=1.68e-14 adej=1.68e-14 psej=7.48e-07 pdej=7.48e-07
Vin in 0 0 ac 1
Np ck in vdd vdd pmos_rvt l=21n nfin=12 asej=1.68e-14 adej=1.68e-14 psej=7.48e-07 pdej=7.48e-07
Nn ck in vss vss nmos_rvt l=21n nfin=12 asej=1.68e-14 adej=1.68e-14 psej=7.48e-07 pdej=7.48e-07
Cw_ck ck vss {2f*wire_scale}
Nload_ckp load_ck ck vdd vdd pmos_rvt l=21n nfin=17 asej=2.38e-14 adej=2.38e-14 psej=1.018e-06 pdej=1.018e-06
Nload_ckn load_ck ck vss vss nmos_rvt l=21n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-07 pdej=9.64e-07
Cw_load_ck load_ck vss {1f*wire_scale}
.control
op
let trip = v(trip)
alter vin = \$&trip
noise v(ck) vin dec 10 1e6 1e12
print onoise_total > stage_noise.txt
.endc
.end
DECK
rm -f "$SIGNOFF_DIR/stage_noise.txt"
run_spice stage_noise.sp
STAGE_NOISE=$(awk '$1 == "onoise_total" && $3 > 0 { print $3 }' "$SIGNOFF_DIR/stage_noise.txt" 2>/dev/null)
[ -n "$STAGE_NOISE" ] || die "no clock stage noise (see $SIGNOFF_DIR/stage_noise.log)"

# unit tail currents of every mismatch seed at the lock point, the netlist drawn as in the
# pdpi bench so that each seed moves the same devices by the same offsets
: > "$SIGNOFF_DIR/seed_units.txt"
seed=1
while [ "$seed" -le "$SEEDS" ]; do
    mismatch_cells "$seed" "noise_seed$seed"
    {
        cat <<DECK
* detector unit currents under seed $seed, corner $CORNER
.include $SIGNOFF_HEADER
.include noise_seed$seed.cells

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
$(bias_block)
Vref ref 0 {vdd}
Vrefb refb 0 0
Vfb fb 0 0
Vfbb fbb_n 0 {vdd}
Vpark park 0 0
Xpdpi vdd vss ref refb fb fbb_n fb fbb_n t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vbn vbp out dmy park pdpi
Vout out 0 $VCTRL
Vdmy dmy 0 $VCTRL
DECK
        for bit in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
            if [ "$bit" -lt 8 ]; then echo "Vt$bit t$bit 0 {vdd}"; else echo "Vt$bit t$bit 0 0"; fi
        done
        echo ".control"
        echo "op"
        printf 'echo "seed %d' "$seed"
        unit=0
        while [ "$unit" -lt 16 ]; do
            printf ' $&@n.xpdpi.ntail%d[ids]' "$unit"
            unit=$((unit + 1))
        done
        printf '" >> seed_units.txt\n.endc\n.end\n'
    } > "$SIGNOFF_DIR/noise_seed$seed.sp"
    run_spice "noise_seed$seed.sp"
    seed=$((seed + 1))
done
[ "$(grep -c '^seed ' "$SIGNOFF_DIR/seed_units.txt")" -eq "$SEEDS" ] || die "a seed gave no unit currents"

# the noise file
{
    echo "# benches/noise.sh, corner $CORNER, band $BAND, vctrl $VCTRL, $(date -u +%Y-%m-%d)"
    echo "sense_ohm 1"
    echo "noise_frequency 1e7"
    echo "source_node xvco.vs"
    grep '^kick ' "$SIGNOFF_DIR/kicks.txt"
    cat "$SIGNOFF_DIR/isf_edges.txt"
    for node in s1 s2 s3; do echo "mirror xvco.${node}n xvco.${node}p 0.5"; done
    echo "mirror outn outp 0.5"
    # each ring device's noise flows from drain to source, or through a resistor
    awk '/^\.subckt vco / { inside = 1; next } /^\.ends/ { inside = 0 }
        function node(name) { return (name ~ /^(vdd|vss|vctrl|vbpv|en|outp|outn|bt[0-9]+)$/) ? name : "xvco." name }
        inside && /^N/ { print "terminals", "n.xvco." tolower($1), node($2), node($4) }
        inside && /^R/ { print "terminals", "r.xvco." tolower($1), node($2), node($3) }' "$SIGNOFF_NETLIST"
    i=0
    while [ "$i" -lt "$PHASES" ]; do
        phase=$(calc "$i / $PHASES")
        for node in $RING_NODES; do
            name=$(echo "$node" | tr '.' '_')
            noise_lines "ring $phase $node" "$SIGNOFF_DIR/ring_${i}_$name.txt" \
                || die "no ring noise at phase $i on $node (see $SIGNOFF_DIR/ring_noise.log)"
        done
        i=$((i + 1))
    done
    for state in 00 10 11 01; do
        noise_lines "detector 0.25" "$SIGNOFF_DIR/detector_$state.txt" \
            || die "no detector noise in state $state (see $SIGNOFF_DIR/detector_noise.log)"
    done
    echo "buffer $STAGE_NOISE $SLEW"
    # ck stages to FBA: the buffer's two, the divider's clock gate and retiming flop
    echo "divider_stages 4"
    # assumed 500 MHz reference source
    echo "reference 1e3 -110"
    echo "reference 1e4 -130"
    echo "reference 1e5 -140"
    echo "reference 1e6 -150"
    echo "reference 1e7 -155"
    echo "reference 1e8 -155"
    cat "$SIGNOFF_DIR/seed_units.txt"
    # the div bench's rows hold FBB - FBA - Tvco within 2 ps, taken at both signs
    echo "skew_bound 2e-12"
} > "$NOISE"

# status 3 is a word whose cold start never settled, printed at its attempt's timing error with
# the reason, which fails the jitter row on its figure while the bench goes on
jitter_status=0
if [ -n "${NOISE_DECKS_ONLY:-}" ]; then
    # the decks' figures alone: one word, and a run just long enough for its loop
    "$MODEL" jitter "$PARAMS" "$NOISE" --words "$WORD" --length 1e-6 > "$SIGNOFF_DIR/jitter.txt" \
        || jitter_status=$?
    [ "$jitter_status" -eq 0 ] || die "tonra-model jitter failed on $NOISE: $(grep -m 1 'did not settle' "$SIGNOFF_DIR/jitter.txt")"
    grep -E '^(jitter_random_estimate_ps|jitter_estimate_[a-z_]+|vco_[a-z0-9_]+|isf_[a-z_]+) = ' "$SIGNOFF_DIR/jitter.txt"
else
    "$MODEL" jitter "$PARAMS" "$NOISE" --spectrum "$SIGNOFF_DIR/phase_noise.txt" > "$SIGNOFF_DIR/jitter.txt" \
        || jitter_status=$?
    [ "$jitter_status" -eq 0 ] || [ "$jitter_status" -eq 3 ] || die "tonra-model jitter failed on $NOISE"
    grep -E '^([a-z0-9_]+ = |cold start at NFRAC )' "$SIGNOFF_DIR/jitter.txt"
fi
times > "$SIGNOFF_DIR/noise_times.txt"
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/)
    printf "jitter_cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$SIGNOFF_DIR/noise_times.txt"
