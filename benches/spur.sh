#!/bin/sh
set -eu
. benches/common.sh
bench_setup
usable_window

FREF=500e6
TREF=2e-9
LEVEL=$(awk -v v="$VDD" 'BEGIN { printf "%.4f", v / 2 }')
SEEDS=${SIGNOFF_MISMATCH_SEEDS:?}
AVT=${SIGNOFF_AVT_MV_UM:?}
MODE=${SPUR_MODE:-pdpi}
case $MODE in
    pdpi|cross) ;;
    *) die "SPUR_MODE=$MODE is not pdpi or cross" ;;
esac
CUT=${SPUR_CUT:-none}
case $CUT in
    none) ;;
    divider|vbpv|clkbuf) [ "$MODE" = cross ] || die "SPUR_CUT=$CUT needs SPUR_MODE=cross" ;;
    *) die "SPUR_CUT=$CUT is not none, divider, vbpv or clkbuf" ;;
esac
. benches/lock.sh

# larger A B: the larger of two levels
larger() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 > b + 0) ? a : b }'
}

# words: 8.825 and the one whose high time of round(NFRAC) half periods lies furthest from Tref/2
high_time=$("$MEAS" high-time --low 8.0 --high 9.6 --fref "$FREF") || die "tonra-meas high-time failed"
WORST_WORD=$(echo "$high_time" | figure nfrac)
if [ "$MODE" = cross ]; then
    WORDS=${SPUR_WORDS:-8.825}
    [ "$(echo $WORDS | wc -w)" -eq 1 ] || die "the cross-check runs one word, not '$WORDS'"
else
    WORDS=${SPUR_WORDS:-"8.825 $WORST_WORD"}
fi
for word in $WORDS; do
    awk -v n="$word" 'BEGIN { exit !(n ~ /^[0-9]+(\.[0-9]+)?$/ && n + 0 >= 8.0 && n + 0 <= 9.6) }' \
        || die "word $word is not a number from 8.0 to 9.6"
done
echo "high_time_word = $WORST_WORD"
echo "high_time_offset_ps = $(echo "$high_time" | figure high_offset_ps)"

# lock points: bias and detector at dc, the band scan, and the VS pole from its steps
static_dc
echo "vpre_v = $VPRE"
echo "cal_up_v = $UP"
echo "cal_down_v = $DOWN"
coarse_calibration
scan_bands "$RANGE_LOW" "$RANGE_HIGH"
echo "bands_scanned = $((SCAN_HIGH - SCAN_LOW + 1))"
scan_poles
echo "vs_pole_mhz = $(calc "$VS_POLE * 1e-6")"
index=0
for word in $WORDS; do
    index=$((index + 1))
    lock_point "$word" "w$index"
    point="$SIGNOFF_DIR/w$index.point.txt"
    echo "w${index}_nfrac = $word"
    echo "w${index}_band = $POINT_BAND"
    echo "w${index}_gain_code = $POINT_GAIN"
    echo "w${index}_vctrl_v = $POINT_VCTRL"
    echo "w${index}_kvco_ghz_per_v = $(calc "$(figure kvco_hz_per_v < "$point") * 1e-9")"
    echo "w${index}_gain_scale = $(figure gain_scale < "$point")"
    echo "w${index}_worst_band = $(figure worst_band < "$point")"
    echo "w${index}_worst_ghz = $(calc "$(figure worst_hz < "$point") * 1e-9")"
    echo "w${index}_worst_code = $(figure worst_code < "$point")"
done
children_cpu > "$SIGNOFF_DIR/cpu_scan.txt"
echo "cpu_scan_s = $(cat "$SIGNOFF_DIR/cpu_scan.txt")"


# pattern WORD: reference cycles of the modulator's pattern, the least N with N x NFRAC whole
pattern() {
    awk -v n="$1" 'BEGIN { f = n - int(n); for (p = 1; p <= 64; p++) { x = f * p; if (x - int(x + 0.5) < 1e-6 && int(x + 0.5) - x < 1e-6) { print p; exit } } exit 1 }' \
        || die "the pattern of word $1 lasts more than 64 reference cycles"
}

# cut_top CUT [VBPV]: circuits/tonra.sp with one path to the ring cut, for the diagnostic runs of the
# cross-check. divider: the divider is clocked through ideal copies of ck and ckb, and its own
# clock gates (31 fins on ck and 4 on ckb) are replaced by fixed inverters, so the
# ring and its buffer see the same load in every cycle. vbpv: the ring's vbpv pin is held by an
# ideal source at the static operating point, away from the bias's vbpv net. clkbuf: the divider
# is clocked through two inverters on each of ck and ckb, whose inputs and fixed inverters
# together carry the fins of the divider's clock gates, so the lock point of the ring decks holds.
cut_top() {
    case $1 in
        clkbuf)
            from='^Xdiv vdd vss ck ckb '
            to='Xdiv vdd vss ck_div ckb_div '
            added=$(cat <<CUT
Ncb_ck1p ck_mid ck vdd vdd pmos_rvt l=21n nfin=3 asej=4.2e-15 adej=4.2e-15 psej=2.62e-7 pdej=2.62e-7
Ncb_ck1n ck_mid ck vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Ncb_ck2p ck_div ck_mid vdd vdd pmos_rvt l=21n nfin=10 asej=1.4e-14 adej=1.4e-14 psej=6.4e-7 pdej=6.4e-7
Ncb_ck2n ck_div ck_mid vss vss nmos_rvt l=21n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7
Ncb_ckb1p ckb_mid ckb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ncb_ckb1n ckb_mid ckb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ncb_ckb2p ckb_div ckb_mid vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Ncb_ckb2n ckb_div ckb_mid vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Ncut_ckp cut_ck ck vdd vdd pmos_rvt l=21n nfin=15 asej=2.1e-14 adej=2.1e-14 psej=9.1e-7 pdej=9.1e-7
Ncut_ckn cut_ck ck vss vss nmos_rvt l=21n nfin=11 asej=1.54e-14 adej=1.54e-14 psej=6.94e-7 pdej=6.94e-7
Cw_ck_mid ck_mid vss {1f*wire_scale}
Cw_ckb_mid ckb_mid vss {1f*wire_scale}
Cw_ck_div ck_div vss {1f*wire_scale}
Cw_ckb_div ckb_div vss {1f*wire_scale}
Cw_cut_ck cut_ck vss {1f*wire_scale}
CUT
)
            ;;
        divider)
            from='^Xdiv vdd vss ck ckb '
            to='Xdiv vdd vss ck_div ckb_div '
            added=$(cat <<CUT
Ecut_ck ck_div vss ck vss 1
Ecut_ckb ckb_div vss ckb vss 1
Ncut_ckp cut_ck ck vdd vdd pmos_rvt l=21n nfin=18 asej=2.52e-14 adej=2.52e-14 psej=1.072e-6 pdej=1.072e-6
Ncut_ckn cut_ck ck vss vss nmos_rvt l=21n nfin=13 asej=1.82e-14 adej=1.82e-14 psej=8.02e-7 pdej=8.02e-7
Ncut_ckbp cut_ckb ckb vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Ncut_ckbn cut_ckb ckb vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Cw_cut_ck cut_ck vss {1f*wire_scale}
Cw_cut_ckb cut_ckb vss {1f*wire_scale}
CUT
)
            ;;
        vbpv)
            from='^Xvco vdd vss en pre vctrl vbpv '
            to='Xvco vdd vss en pre vctrl vbpv_ring '
            added="Vcut_vbpv vbpv_ring vss $2"
            ;;
    esac
    awk -v from="$from" -v to="$to" -v added="$added" '
        $0 ~ from { sub(from, to); changed++ }
        /^\.ends/ && changed == 1 { print "* path cut for a diagnostic run"; print added }
        { print }
        END { if (changed != 1) exit 1 }' "$ROOT/circuits/tonra.sp" || die "circuits/tonra.sp has no line for the $1 cut"
}

# Cross-check outside CI: the whole analog top on transistors locked at the word, its clock
# edges fitted over four reference cycles two cycles after the reference is placed, and over
# whole patterns of the same run, at least 8 cycles as in the detector runs
cross_check() {
    word=$1
    name=cross
    point="$SIGNOFF_DIR/w1.point.txt"
    period=$(pattern "$word")
    window=$(( (8 + period - 1) / period * period ))
    static_op "$name" "$POINT_GAIN" "$POINT_VCTRL"
    held_nodes
    modulator_vvp

    # The counter stands out of the run: cnt_en stays low and no figure reads the count, so its
    # clock gates alone load ck and ckb and its outputs are held low.
    cat > "$SIGNOFF_DIR/fcnt_load.sp" <<DECK
.subckt fcnt vdd vss en ck ckb q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qp rb1 rb0
Nloadp gate ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nloadn gate ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nloadbp gateb ckb vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nloadbn gateb ckb vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Cw_gate gate vss {0.15f*wire_scale}
Cw_gateb gateb vss {0.15f*wire_scale}
$(for bit in 9 8 7 6 5 4 3 2 1 0 p; do echo "Rq$bit q$bit vss 1k"; done)
Rrb1 rb1 vss 1k
Rrb0 rb0 vss 1k
.ends
DECK
    weights=$(awk 'BEGIN { for (bit = 0; bit < 16; bit++) printf "%sv(xtonra.t%d)", bit ? "," : "", bit }')
    saved="v(ref) v(xtonra.fba) v(xtonra.fbb) v(xtonra.ck) v(xtonra.vctrl) v(xtonra.vbpv) $(echo "$weights" | tr ',' ' ')"
    top="$ROOT/circuits/tonra.sp"
    if [ "$CUT" != none ]; then
        top="$SIGNOFF_DIR/tonra_cut.sp"
        vbpv=$(awk '$1 == "vbpv" && $2 == "=" { print $3 }' "$SIGNOFF_DIR/$name.op.txt")
        [ -n "$vbpv" ] || die "no vbpv in $SIGNOFF_DIR/$name.op.txt"
        echo "cross_op_vbpv_v = $vbpv"
        cut_top "$CUT" "$vbpv" > "$top"
    fi
    echo "cross_cut = $CUT"
    place_at=3e-9
    settle=2
    {
        top_deck "$name" "$word" "$POINT_BAND" "$POINT_GAIN" "$POINT_VCTRL" \
            | awk -v product="$ROOT/circuits/tonra.sp" -v top="$top" '
                $1 == ".include" && $2 == product { $2 = top; swapped++ }
                { print }
                END { exit swapped != 1 }' || die "the whole-top deck does not include $ROOT/circuits/tonra.sp"
        cat <<DECK
.include fcnt_load.sp
.save $saved
.tran 4p $(calc "$place_at + ($settle + $window + 3) * $TREF") 0 4p

.control
set wr_singlescale
set wr_vecnames
stop when time > $place_at
run
* the reference edge one or two cycles after the last interpolated feedback edge, less Tref/4
$(last_feedback)
let start = fba_last + weight * $(calc "1 / ($word * $FREF)") / 16 + $(calc "$TREF - $TREF / 4")
if start lt $(calc "$place_at + 0.02e-9")
    let start = start + $TREF
end
let finish = start + $(calc "($settle + $window) * $TREF + 50e-12")
echo "start \$&start \$&fba_last \$&weight" > $name.start.txt
alter @vref[pulse] = [ 0 $VDD \$&start 20p 20p 980p 2n ]
alter @vrefb[pulse] = [ $VDD 0 \$&start 20p 20p 980p 2n ]
delete all
stop when time > \$&finish
resume
wrdata $name.txt $saved
.endc
.end
DECK
    } > "$SIGNOFF_DIR/$name.sp"
    rm -f "$SIGNOFF_DIR/$name.start.txt"
    run_stopped "$name"
    set -- $(cat "$SIGNOFF_DIR/$name.start.txt" 2>/dev/null)
    [ "${1:-}" = start ] || die "the whole-top run did not place its reference (see $SIGNOFF_DIR/$name.log)"
    from=$(calc "$2 + $settle * $TREF")
    meas span "$SIGNOFF_DIR/$name.txt" --to "$(calc "$from + $window * $TREF")" > /dev/null
    meas lock "$SIGNOFF_DIR/$name.txt" --out "v(xtonra.ck)" --ref "v(ref)" --fba "v(xtonra.fba)" \
        --fbb "v(xtonra.fbb)" --w-cols "$weights" --nfrac "$word" --fref "$FREF" --cycles "$window" \
        --level "$LEVEL" > "$SIGNOFF_DIR/$name.lock.txt"
    echo "cross_freq_error_khz = $(figure freq_error_khz < "$SIGNOFF_DIR/$name.lock.txt")"
    echo "cross_phase_offset_ps = $(figure phase_offset_ps < "$SIGNOFF_DIR/$name.lock.txt")"
    for cycles in 4 "$window"; do
        if [ "$cycles" = 4 ]; then fit=four; lines=""; else fit=whole; lines="--period $period"; fi
        meas spur "$SIGNOFF_DIR/$name.txt" --clock "v(xtonra.ck)" --level "$LEVEL" --fref "$FREF" \
            --from "$from" --to "$(calc "$from + $cycles * $TREF")" $lines --vctrl "v(xtonra.vctrl)" \
            --kvco "$(figure kvco_hz_per_v < "$point")" --scale "$(figure gain_scale < "$point")" \
            > "$SIGNOFF_DIR/$name.$fit.txt"
        echo "cross_${fit}_cycles = $cycles"
        echo "cross_${fit}_residual_ps = $(figure residual_ps < "$SIGNOFF_DIR/$name.$fit.txt")"
        echo "cross_${fit}_spur_500m_dbc = $(figure spur1_scaled_dbc < "$SIGNOFF_DIR/$name.$fit.txt")"
        echo "cross_${fit}_spur_1g_dbc = $(figure spur2_scaled_dbc < "$SIGNOFF_DIR/$name.$fit.txt")"
        echo "cross_${fit}_ripple_500m_mv = $(figure ripple1_mv < "$SIGNOFF_DIR/$name.$fit.txt")"
        echo "cross_${fit}_ripple_1g_mv = $(figure ripple2_mv < "$SIGNOFF_DIR/$name.$fit.txt")"
    done
    echo "cross_whole_other_mhz = $(figure other_mhz < "$SIGNOFF_DIR/$name.whole.txt")"
    echo "cross_whole_other_dbc = $(figure other_dbc < "$SIGNOFF_DIR/$name.whole.txt")"

    # vctrl's lines as the detector bench turns them into sidebands, and the bias's vbpv net
    for net in vctrl vbpv; do
        "$MEAS" ripple "$SIGNOFF_DIR/$name.txt" --vctrl "v(xtonra.$net)" --fref "$FREF" --period "$period" \
            --from "$from" --to "$(calc "$from + $window * $TREF")" --kvco "$(figure kvco_hz_per_v < "$point")" \
            --pole "$VS_POLE" --scale "$(figure gain_scale < "$point")" > "$SIGNOFF_DIR/$name.$net.txt" \
            || die "no ripple fit of $net in $name"
    done
    echo "cross_whole_vctrl_spur_500m_dbc = $(figure spur1_scaled_dbc < "$SIGNOFF_DIR/$name.vctrl.txt")"
    echo "cross_whole_vctrl_spur_1g_dbc = $(figure spur2_scaled_dbc < "$SIGNOFF_DIR/$name.vctrl.txt")"
    echo "cross_whole_vbpv_500m_mv = $(figure ripple1_mv < "$SIGNOFF_DIR/$name.vbpv.txt")"
    echo "cross_whole_vbpv_1g_mv = $(figure ripple2_mv < "$SIGNOFF_DIR/$name.vbpv.txt")"
}

if [ "$MODE" = cross ]; then
    cross_check "$WORDS"
    children_cpu > "$SIGNOFF_DIR/cpu.txt"
    echo "cpu_s = $(cat "$SIGNOFF_DIR/cpu.txt")"
    exit 0
fi

# Worst-INL seed: the detector's static transfer, matched and under each fixed seed, with out
# held at each word's lock point. ref and FBA are high and FBB low, and every weight bit is
# high, so each unit's tail current reaches out through its FBB side; the transfer at weight w
# is the sum of units 0 to w - 1. This reads the INL of a sweep of the 17 weights within 0.001
# LSB from one operating point instead of 17.
inl_deck() {
    name=$1
    {
        printf '* detector transfer at dc, %s, corner %s\n.include %s\n.include %s.cells\n\n' \
            "$name" "$CORNER" "$SIGNOFF_HEADER" "$name"
        cat <<DECK
Xpdpi vdd vss ref refb fba fbab fbb fbbb weight weight weight weight weight weight weight weight
+ weight weight weight weight weight weight weight weight vbn vbp out dmy park pdpi
Xug vdd vss vbn out dmy ugbuf
Xbias vdd vss vdd gain2 gain1 gain0 vss vss vbn vbp vbpv vpre bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vgain2 gain2 0 0
Vgain1 gain1 0 0
Vgain0 gain0 0 0
Vref ref 0 {vdd}
Vrefb refb 0 0
Vfba fba 0 {vdd}
Vfbab fbab 0 0
Vfbb fbb 0 0
Vfbbb fbbb 0 {vdd}
Vpark park 0 0
Vweight weight 0 {vdd}
Vout out 0 0.35

.control
let supply = @vdd[dc]
DECK
        index=0
        for word in $WORDS; do
            index=$((index + 1))
            set -- $(levels "$(figure gain_code < "$SIGNOFF_DIR/w$index.point.txt")" 3)
            for bit in 2 1 0; do
                if [ "$1" = vdd ]; then echo "alter vgain$bit = supply"; else echo "alter vgain$bit = 0"; fi
                shift
            done
            printf 'alter vout = %s\nop\nlet sum = 0\necho "0 0" > %s_w%d.codes\n' \
                "$(figure vctrl < "$SIGNOFF_DIR/w$index.point.txt")" "$name" "$index"
            unit=0
            while [ "$unit" -lt 16 ]; do
                printf 'let sum = sum + @n.xpdpi.ntail%d[ids] * 1e6\necho "%d $&sum" >> %s_w%d.codes\n' \
                    "$unit" "$((unit + 1))" "$name" "$index"
                unit=$((unit + 1))
            done
        done
        printf '.endc\n.end\n'
    } > "$SIGNOFF_DIR/$name.sp"
    rm -f "$SIGNOFF_DIR/$name"_w*.codes
    run_spice "$name.sp"
    "$MEAS" inl-worst "$SIGNOFF_DIR/$name"_w*.codes > "$SIGNOFF_DIR/$name.inl" \
        || die "no linearity from $name (see $SIGNOFF_DIR/$name.log)"
}

cp "$SIGNOFF_NETLIST" "$SIGNOFF_DIR/matched.cells"
inl_deck matched
seed=1
seed_runs=""
while [ "$seed" -le "$SEEDS" ]; do
    mismatch_cells "$seed" "seed$seed"
    inl_deck "seed$seed"
    seed_runs="$seed_runs $SIGNOFF_DIR/seed${seed}_w*.codes"
    seed=$((seed + 1))
done
"$MEAS" inl-worst $seed_runs > "$SIGNOFF_DIR/seeds.inl" || die "no worst linearity over the seeds"
worst_run=$(awk '$1 == "inl_max_run" && $2 == "=" { print $3 }' "$SIGNOFF_DIR/seeds.inl")
WORST_SEED=$(echo "$worst_run" | sed -n 's/^seed\([0-9][0-9]*\)_w[0-9]*$/\1/p')
[ -n "$WORST_SEED" ] || die "no seed named in $SIGNOFF_DIR/seeds.inl"
echo "inl_matched_lsb = $(figure inl_max_lsb < "$SIGNOFF_DIR/matched.inl")"
echo "inl_seed = $WORST_SEED"
echo "inl_seed_lsb = $(figure inl_max_lsb < "$SIGNOFF_DIR/seeds.inl")"
children_cpu > "$SIGNOFF_DIR/cpu_inl.txt"
echo "cpu_inl_s = $(calc "$(cat "$SIGNOFF_DIR/cpu_inl.txt") - $(cat "$SIGNOFF_DIR/cpu_scan.txt")")"

# the modulator's outputs after each FBC edge
iverilog -g2012 -o "$SIGNOFF_DIR/sequence.vvp" "$ROOT/benches/cosim/modulator_sequence.sv" \
    "$ROOT/benches/cosim/loop_logic.sv" "$ROOT/rtl/tonra_modulator.sv" || die "the modulator does not compile"

# Detector runs: the bias, PD-PI, buffer and filter on transistors at a word's lock point. The
# reference, the feedback pair with their complements and the weights come from sources behind
# 100 ohm (1 kohm for the weights) with 20 ps edges, timed by the modulator's sequence at the
# word's exact oscillator period. The weights change 50 ps after FBB falls, as the weight
# register follows the falling FBC edge. The run settles, then twice measures the mean current
# over the calibration cycles and moves the reference by it to the phase where it is zero, with
# the XOR's slope of 2 I / Tref, and settles again; then it records the window. A single step
# left 4 to 6 ps, since the slope is about 5 % off.
SKIP=20
SETTLE_CYCLES=4
CALIBRATIONS=2
RESETTLE_CYCLES=3
START=0.5e-9
EDGE=20e-12

# edge_pwl COLUMN INVERTED: PWL points of a feedback line from its rise and fall columns
edge_pwl() {
    awk -v rise="$1" -v inverted="$2" -v edge="$EDGE" '
        BEGIN { low = inverted ? "{vdd}" : "0"; high = inverted ? "0" : "{vdd}"; printf "0 %s", low }
        { printf " %.6e %s %.6e %s %.6e %s %.6e %s", $rise, low, $rise + edge, high, $(rise + 1), high, $(rise + 1) + edge, low }
    ' "$TABLE"
}

# weight_pwl BIT: the thermometer bit of each cycle's weight, changed 50 ps after FBB falls
weight_pwl() {
    awk -v bit="$1" -v edge="$EDGE" '
        function level(w) { return (w > bit) ? "{vdd}" : "0" }
        NR == 1 { printf "0 %s", level($7) }
        NR > 1 && level($7) != previous { at = fall + 50e-12; printf " %.6e %s %.6e %s", at, previous, at + edge, level($7) }
        { previous = level($7); fall = $6 }
    ' "$TABLE"
}

pdpi_deck() {
    name=$1 cells=$2 gain=$3 vctrl=$4 stop=$5
    cat <<DECK
* bias, PD-PI, buffer and filter at a lock point, $name, corner $CORNER
.include $SIGNOFF_HEADER
.include $cells

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vpre pre 0 0
Xbias vdd vss en $(levels "$gain" 3)vss vss vbn vbp vbpv vpre bias
Xpdpi vdd vss ref refb fba fbab fbb fbbb t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vbn vbp out dmy pre pdpi
Vout out vctrl 0
Xug vdd vss vbn vctrl dmy ugbuf
Xlpf vdd vctrl vss pre vpre lpf

Vref refsrc 0 pulse(0 {vdd} $START 20p 20p 980p 2n)
Vrefb refbsrc 0 pulse({vdd} 0 $START 20p 20p 980p 2n)
Rref refsrc ref 100
Rrefb refbsrc refb 100
Vfba fbasrc 0 pwl($(edge_pwl 3 0))
Vfbab fbabsrc 0 pwl($(edge_pwl 3 1))
Vfbb fbbsrc 0 pwl($(edge_pwl 5 0))
Vfbbb fbbbsrc 0 pwl($(edge_pwl 5 1))
Rfba fbasrc fba 100
Rfbab fbabsrc fbab 100
Rfbb fbbsrc fbb 100
Rfbbb fbbbsrc fbbb 100
$(bit=15; while [ "$bit" -ge 0 ]; do
    printf 'Vt%d t%dsrc 0 pwl(%s)\nRt%d t%dsrc t%d 1k\n' "$bit" "$bit" "$(weight_pwl "$bit")" "$bit" "$bit" "$bit"
    bit=$((bit - 1))
done)

$(for node in vctrl dmy vbn vbp vbpv vpre ref refb fba fbab fbb fbbb t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0; do
    echo "Cw_$node $node vss {1f*wire_scale}"
done)

.ic v(vctrl)=$vctrl v(xlpf.zero)=$vctrl v(dmy)=$vctrl
.save v(vctrl) i(vout)
* steps of up to 40 ps between the source edges read every level within 0.04 dB of 10 ps steps
.tran 1p $stop 0 40p
DECK
}

# detector WORD INDEX RUN CELLS: one run at the word's lock point; prints its figures
detector() {
    word=$1 index=$2 run=$3 cells=$4
    name="w${index}_$run"
    point="$SIGNOFF_DIR/w$index.point.txt"
    gain=$(figure gain_code < "$point")
    vctrl=$(figure vctrl < "$point")
    current=$(awk -v code="$gain" '$1 == code { print ($2 < 0) ? -$2 : $2 }' "$SIGNOFF_DIR/dc_gains.txt")
    period=$(pattern "$word")
    window=$(( (8 + period - 1) / period * period ))
    # calibration cycles: whole patterns of at least 4, or 10 of a longer pattern
    calibration=$(( (4 + period - 1) / period * period ))
    [ "$calibration" -le 10 ] || calibration=10
    align=$((SETTLE_CYCLES + CALIBRATIONS * (calibration + RESETTLE_CYCLES)))
    cycles=$((align + window))
    TABLE="$SIGNOFF_DIR/w$index.feedback.txt"
    vvp -n "$SIGNOFF_DIR/sequence.vvp" "+nfrac=$word" "+edges=$((SKIP + cycles + 1))" \
        | grep -v 'finish' > "$SIGNOFF_DIR/w$index.sequence.txt" || die "the modulator did not run at $word"
    "$MEAS" feedback "$SIGNOFF_DIR/w$index.sequence.txt" --nfrac "$word" --fref "$FREF" --start "$START" \
        --skip "$SKIP" --cycles "$cycles" --align-from "$align" > "$TABLE" || die "no feedback timing for $word"

    from=$(calc "$START + $align * $TREF")
    to=$(calc "$from + $window * $TREF")
    stop=$(calc "$to + 0.1e-9")
    {
        pdpi_deck "$name" "$cells" "$gain" "$vctrl" "$stop"
        cat <<DECK

.control
set wr_singlescale
set wr_vecnames
let delay = $START
echo "phase" > $name.phase.txt
$(step=0; while [ "$step" -lt "$CALIBRATIONS" ]; do
    first=$((SETTLE_CYCLES + step * (calibration + RESETTLE_CYCLES)))
    last=$((first + calibration))
    cal_from=$(calc "$START + $first * $TREF")
    cal_to=$(calc "$START + $last * $TREF")
    # the residue's mean over the calibration cycles, against zero over the window
    residue=$(awk -v from="$first" -v to="$last" \
        '$1 >= from && $1 < to { sum += $8; count++ } END { printf "%.6e", sum / count }' "$TABLE")
    cat <<STEP
stop when time > $(calc "$cal_to + $TREF / 4")
$([ "$step" -eq 0 ] && echo run || echo resume)
meas tran cal_current avg i(vout) from=$cal_from to=$cal_to
let delay = delay - cal_current * $(calc "$TREF / (2 * $current)") - $residue
let shift = delay - $START
echo "\$&cal_current \$&shift" >> $name.phase.txt
alter @vref[pulse] = [ 0 $VDD \$&delay 20p 20p 980p 2n ]
alter @vrefb[pulse] = [ $VDD 0 \$&delay 20p 20p 980p 2n ]
delete all
STEP
    step=$((step + 1))
done)
resume
wrdata $name.txt v(vctrl) i(vout)
.endc
.end
DECK
    } > "$SIGNOFF_DIR/$name.sp"
    rm -f "$SIGNOFF_DIR/$name.phase.txt"
    run_stopped "$name"
    shift_s=$(awk -v steps="$CALIBRATIONS" 'NR == 1 && $1 != "phase" { exit 1 }
        NR > 1 && NF == 2 && $2 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ { count++; last = $2 }
        END { if (count != steps || last * last > 6.25e-20) exit 1; print last }' "$SIGNOFF_DIR/$name.phase.txt") \
        || die "the reference of $name was not moved to its lock phase, or by more than 250 ps (see $SIGNOFF_DIR/$name.log)"
    meas span "$SIGNOFF_DIR/$name.txt" --to "$to" > /dev/null
    mean=$(meas mean "$SIGNOFF_DIR/$name.txt" "i(vout)" --from "$from" --to "$to" | figure mean) \
        || die "no mean current in $name"

    "$MEAS" ripple "$SIGNOFF_DIR/$name.txt" --vctrl "v(vctrl)" --fref "$FREF" --period "$period" \
        --from "$from" --to "$to" --kvco "$(figure kvco_hz_per_v < "$point")" --pole "$VS_POLE" \
        --scale "$(figure gain_scale < "$point")" > "$SIGNOFF_DIR/$name.ripple.txt" \
        || die "no ripple fit in $name"
    ripple="$SIGNOFF_DIR/$name.ripple.txt"
    echo "${name}_phase_ps = $(calc "$shift_s * 1e12")"
    echo "${name}_phase_left_ps = $(calc "-($mean) * $TREF / (2 * $current) * 1e12")"
    echo "${name}_ripple_500m_mv = $(figure ripple1_mv < "$ripple")"
    echo "${name}_ripple_1g_mv = $(figure ripple2_mv < "$ripple")"
    echo "${name}_other_mhz = $(figure other_mhz < "$ripple")"
    echo "${name}_other_mv = $(figure other_mv < "$ripple")"
    echo "${name}_residual_mv = $(figure residual_mv < "$ripple")"
    echo "${name}_spur_500m_raw_dbc = $(figure spur1_dbc < "$ripple")"
    echo "${name}_spur_1g_raw_dbc = $(figure spur2_dbc < "$ripple")"
    echo "${name}_spur_500m_dbc = $(figure spur1_scaled_dbc < "$ripple")"
    echo "${name}_spur_1g_dbc = $(figure spur2_scaled_dbc < "$ripple")"
    if [ "$run" = matched ]; then
        echo "w${index}_pattern_cycles = $period"
        echo "w${index}_window_cycles = $window"
    fi
}

# every word matched and at the worst-INL seed; each row is the worst level of them all
index=0
spur_500m=-1000 spur_1g=-1000
cpu_before=$(cat "$SIGNOFF_DIR/cpu_inl.txt")
for word in $WORDS; do
    index=$((index + 1))
    for run in matched seed; do
        if [ "$run" = matched ]; then cells="$SIGNOFF_DIR/matched.cells"; else cells="$SIGNOFF_DIR/seed$WORST_SEED.cells"; fi
        figures="$SIGNOFF_DIR/w${index}_$run.figures.txt"
        detector "$word" "$index" "$run" "$cells" > "$figures"
        cat "$figures"
        spur_500m=$(larger "$spur_500m" "$(figure "w${index}_${run}_spur_500m_dbc" < "$figures")")
        spur_1g=$(larger "$spur_1g" "$(figure "w${index}_${run}_spur_1g_dbc" < "$figures")")
    done
    children_cpu > "$SIGNOFF_DIR/cpu_w$index.txt"
    echo "w${index}_cpu_s = $(calc "$(cat "$SIGNOFF_DIR/cpu_w$index.txt") - $cpu_before")"
    cpu_before=$(cat "$SIGNOFF_DIR/cpu_w$index.txt")
done
echo "spur_500m_dbc = $spur_500m"
echo "spur_1g_dbc = $spur_1g"
children_cpu > "$SIGNOFF_DIR/cpu.txt"
echo "cpu_s = $(cat "$SIGNOFF_DIR/cpu.txt")"
