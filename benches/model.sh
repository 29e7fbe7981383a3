#!/bin/sh
set -eu
. benches/common.sh

MODE=${1:-}
case $MODE in
    model|loop) ;;
    *) die "usage: sh benches/model.sh model|loop" ;;
esac
bench_setup

NFRAC=${NFRAC:-8.825}
awk -v n="$NFRAC" 'BEGIN { exit !(n ~ /^[0-9]+(\.[0-9]+)?$/ && n + 0 >= 8.0 && n + 0 <= 9.6) }' \
    || die "NFRAC=$NFRAC is not a number from 8.0 to 9.6"
RES_SCALE=${SIGNOFF_RES_SCALE:?}
CAP_SCALE=${SIGNOFF_CAP_SCALE:?}
TEMP=${SIGNOFF_TEMP:?}
MODEL="$ROOT/build/bin/tonra-model"
PARAMS="$SIGNOFF_DIR/tonra.params"

FREF=500e6
TREF=2e-9
LEVEL=$(awk -v v="$VDD" 'BEGIN { printf "%.4f", v / 2 }')
TARGET=$(awk -v n="$NFRAC" -v f="$FREF" 'BEGIN { printf "%.6e", n * f }')
usable_window

. benches/lock.sh

run_deck() {
    run_spice "$1.sp"
    meas span "$SIGNOFF_DIR/$1.txt" --to "$2" > /dev/null
}

[ -x "$MODEL" ] || die "$MODEL is not built (run make build)"

# KLU gives the default solver's waveforms within rounding and 6 to 8 % less CPU on the band,
# divider and whole-top decks. Every deck that feeds the settling run keeps the default solver,
# because its stop rule turns on differences of that size (it ended 40 ns later with KLU in the
# divider deck).
SOLVER=".options klu"
FIT_SOLVER=
[ "$MODE" = loop ] || FIT_SOLVER=$SOLVER

# filter from the netlist, with the corner's scales
filter_value() {
    "$MODEL" netlist-value "$SIGNOFF_NETLIST" lpf "$1" --scale "$2" | figure value \
        || die "no $1 in the lpf of $SIGNOFF_NETLIST"
}
R_FILTER=$(filter_value Rzero "$RES_SCALE")
C1_FILTER=$(filter_value C1 "$CAP_SCALE")
C2_FILTER=$(filter_value C2 "$CAP_SCALE")

# static blocks at dc: vpre and the calibration steps per gain code, the detector current per
# gain code from its two static states, its parked current, and the preset switch
static_dc
if [ "$MODE" = model ]; then coarse_calibration all; else coarse_calibration; fi

# the loop bench fits the bands around its lock point alone, chosen by the logic's calibration
# rule from a scan of the bands at vpre that brackets the target
if [ "$MODE" = loop ]; then
    RANGE_LOW=$(calc "$TARGET - 1e6")
    RANGE_HIGH=$(calc "$TARGET + 1e6")
    scan_bands "$RANGE_LOW" "$RANGE_HIGH"
    lock_point "$NFRAC" loop
    BAND=$POINT_BAND
    GAIN=$POINT_GAIN
    FITTED="$BAND"
    echo "bands_scanned = $((SCAN_HIGH - SCAN_LOW + 1))"
else
    FITTED="0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15"
fi

# oscillator: one deck a band, five vctrl points across the usable window. The operating point
# holds the ring's nodes at a snapshot of a running ring, so the ring starts at once and the
# bias starts settled.
POINTS=$(awk -v lo="$WINDOW_LOW" -v hi="$WINDOW_HIGH" 'BEGIN {
    for (i = 0; i < 5; i++) printf "%.4f ", lo + i * (hi - lo) / 4 }')
FIRST=7.0e-9
SETTLE=2.6e-9
WINDOW=1.0e-9
step_time() {
    calc "$FIRST + ($1 - 1) * ($SETTLE + $WINDOW)"
}
BAND_STOP=$(step_time 5)

bias_block() {
    cat <<DECK
Xbias vdd vss en $(levels "$1" 3)$(levels "$2" 2)vbn vbp vbpv vpre bias
Cw_vbn vbn vss {1f*wire_scale}
Cw_vbp vbp vss {1f*wire_scale}
Cw_vbpv vbpv vss {1f*wire_scale}
Cw_vpre vpre vss {1f*wire_scale}
DECK
}

write_band_deck() {
    band=$1
    name=$(printf 'tune%02d' "$band")
    pwl=$(echo "$POINTS" | awk -v first="$FIRST" -v each="$(calc "$SETTLE + $WINDOW")" '{
        line = "0 " $1
        for (i = 2; i <= NF; i++) {
            t = first + (i - 2) * each
            line = line sprintf(" %.5e %s %.5e %s", t, $(i - 1), t + 20e-12, $i)
        }
        print line }')
    set -- $POINTS
    {
        cat <<DECK
* oscillator band $band, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

$(ring_driven "$band" "$pwl")

.ic $(ring_ic "" "$(calc "0.4 * $VDD")")
$FIT_SOLVER
.tran 4p $BAND_STOP 0 4p
.control
set wr_singlescale
set wr_vecnames
run
wrdata $name.txt v(ck) v(vctrl) v(xvco.vs)
.endc
.end
DECK
    } > "$SIGNOFF_DIR/$name.sp"
}

table="$SIGNOFF_DIR/band_table.txt"
poles="$SIGNOFF_DIR/poles.txt"
: > "$table"
: > "$poles"
for band in $FITTED; do
    name=$(printf 'tune%02d' "$band")
    write_band_deck "$band"
    run_deck "$name" "$BAND_STOP"
    index=0
    for v in $POINTS; do
        if [ "$index" -eq 0 ]; then
            to=$FIRST
        else
            at=$(step_time "$index")
            to=$(calc "$at + $SETTLE + $WINDOW")
            meas step "$SIGNOFF_DIR/$name.txt" "v(ck)" --level "$LEVEL" --at "$at" \
                --from "$(calc "$at - $WINDOW")" --to "$to" --final 3 | figure pole_hz >> "$poles" \
                || die "no step response in $name at $v V"
        fi
        from=$(calc "$to - $WINDOW")
        freq=$(meas freq "$SIGNOFF_DIR/$name.txt" "v(ck)" --level "$LEVEL" --from "$from" --to "$to" | figure freq_ghz) \
            || die "no frequency in $name at $v V"
        vs=$(meas mean "$SIGNOFF_DIR/$name.txt" "v(xvco.vs)" --from "$from" --to "$to" | figure mean) \
            || die "no vs in $name at $v V"
        echo "$band $v $(calc "$freq * 1e9") $vs" >> "$table"
        index=$((index + 1))
    done
done
VS_POLE=$(sort -g "$poles" | head -1)

# the divider runs at the target, in the loop's band or in the band whose frequency at vpre is
# nearest it
if [ "$MODE" = loop ]; then
    div_point=$("$MODEL" preset --bands "$table" --target "$TARGET" --band "$BAND") \
        || die "band $BAND does not reach $TARGET Hz inside the usable window"
else
    div_point=$("$MODEL" preset --bands "$table" --target "$TARGET" --nearest "$VPRE") \
        || die "no band reaches $TARGET Hz inside the usable window"
fi
DIV_BAND=$(echo "$div_point" | figure band)
DIV_VCTRL=$(echo "$div_point" | figure vctrl)

# divider clocked by the oscillator at the target, loaded by the weight register and the
# detector's switch gates; en rises at EN_AT for vco_start, then moduli 8, 9 and 10 in turn
EN_AT=0.5e-9
MOD_AT="0 20e-9 28e-9"
DIV_STOP=37e-9
write_div_deck() {
    {
        cat <<DECK
* divider at the target frequency, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 $EN_AT 0 $(calc "$EN_AT + 20e-12") {vdd})
Vpre pre 0 {vdd}
$(bias_block 3 0)

Vctl vctrl_src 0 $DIV_VCTRL
Rctl vctrl_src vctrl 100
Cw_vctrl vctrl vss {1f*wire_scale}
$(band_sources "$DIV_BAND")
$(coarse_sources "$COARSE")
.include $ROOT/benches/decks/ring.sp

Xdiv vdd vss ck ckb mod1 mod0 half3 half2 half1 half0 fba fbab fbb fbbb fbc div
Xwreg vdd vss fbc d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 wreg

* the detector's switch gates, 64 slvt fins on each feedback line, over tails near 0.15 V
Vload_tail load_tail 0 0.15
Nload_fba load_tail fba load_tail vss nmos_slvt l=21n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nload_fbab load_tail fbab load_tail vss nmos_slvt l=21n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nload_fbb load_tail fbb load_tail vss nmos_slvt l=21n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
Nload_fbbb load_tail fbbb load_tail vss nmos_slvt l=21n nfin=64 asej=8.96e-14 adej=8.96e-14 psej=3.556e-6 pdej=3.556e-6
$(for bit in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do echo "Cw_t$bit t$bit vss {1f*wire_scale}"; done)
Cw_fba fba vss {1f*wire_scale}
Cw_fbab fbab vss {1f*wire_scale}
Cw_fbb fbb vss {1f*wire_scale}
Cw_fbbb fbbb vss {1f*wire_scale}
Cw_fbc fbc vss {1f*wire_scale}

* codes from the logic through 1 kohm: modulus 8, 9, 10 with high times of 8, 9, 10 half periods
DECK
        set -- $MOD_AT
        for signal in mod1 mod0 half3 half2 half1 half0; do
            case $signal in
                mod1) values="0 0 1" ;;
                mod0) values="0 1 0" ;;
                half3) values="1 1 1" ;;
                half2) values="0 0 0" ;;
                half1) values="0 0 1" ;;
                half0) values="0 1 0" ;;
            esac
            echo "$values" | awk -v name="$signal" -v times="$MOD_AT" '{
                split(times, at, " ")
                line = sprintf("V%s %s_src 0 pwl(0 %s", name, name, $1 ? "{vdd}" : "0")
                for (i = 2; i <= NF; i++)
                    line = line sprintf(" %.4e %s %.4e %s", at[i], $(i - 1) ? "{vdd}" : "0", at[i] + 20e-12, $i ? "{vdd}" : "0")
                print line ")"
                printf "R%s %s_src %s 1k\nCw_%s %s vss {1f*wire_scale}\n", name, name, name, name, name
            }'
        done
        for bit in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
            echo "Vd$bit d$bit 0 0"
        done
        cat <<DECK

$FIT_SOLVER
.tran 4p $DIV_STOP 0 4p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata div.txt v(en) v(ck) v(fba) v(fbb) v(fbc)
.endc
.end
DECK
    } > "$SIGNOFF_DIR/div.sp"
}

write_div_deck
run_deck div "$DIV_STOP"

# vco_start: en to the first ck rise through 90 % of the supply after a fall through 10 %
low=$(calc "0.1 * $VDD")
high=$(calc "0.9 * $VDD")
first_low=$(meas edges "$SIGNOFF_DIR/div.txt" "v(ck)" --level "$low" --edge fall --from "$EN_AT" | figure edge | head -1)
first_full=$(meas edges "$SIGNOFF_DIR/div.txt" "v(ck)" --level "$high" --edge rise --from "$first_low" | figure edge | head -1)
VCO_START=$(calc "$first_full - $EN_AT")

# divider delays from the last rising ck edge before FBA, per modulus over the cycles just
# before the next change; the ring starts as late as 10 ns after en
DIV_FREQ=$(meas freq "$SIGNOFF_DIR/div.txt" "v(ck)" --level "$LEVEL" --from 15e-9 | figure freq_ghz)
: > "$SIGNOFF_DIR/div_delays.txt"
set -- 15.4e-9 20e-9 23.5e-9 28e-9 32.2e-9 37e-9
for modulus in 8 9 10; do
    from=$1 to=$2
    shift 2
    fba_freq=$(meas freq "$SIGNOFF_DIR/div.txt" "v(fba)" --level "$LEVEL" --from "$from" --to "$to" | figure freq_ghz)
    cycles=$(calc "$DIV_FREQ / $fba_freq" | awk '{ printf "%d", $1 + 0.5 }')
    [ "$cycles" -eq "$modulus" ] || die "the divider ran at $cycles periods in the modulus $modulus window"
    fba=$(meas delay "$SIGNOFF_DIR/div.txt" "v(ck)" "v(fba)" --level "$LEVEL" --edge-a rise --edge-b rise \
        --from "$from" --to "$to" | figure delay_min_ps)
    fbb=$(meas delay "$SIGNOFF_DIR/div.txt" "v(fba)" "v(fbb)" --level "$LEVEL" --edge-a rise --edge-b rise \
        --from "$from" --to "$to" | figure delay_mean_ps)
    fbc=$(meas delay "$SIGNOFF_DIR/div.txt" "v(fba)" "v(fbc)" --level "$LEVEL" --edge-a rise --edge-b rise \
        --from "$from" --to "$to" | figure delay_mean_ps)
    echo "$modulus $(calc "$fba * 1e-12") $(calc "($fba + $fbb) * 1e-12") $(calc "($fba + $fbc) * 1e-12")" \
        >> "$SIGNOFF_DIR/div_delays.txt"
done

# detector transfer, matched, out held mid-window for dc by an inductor beside the filter:
# FBB one oscillator period after FBA, FBA half a period ahead of quadrature, so the interpolated
# edge sits at quadrature at w = 8; w steps 0 to 16 while both feedback lines are low
TVCO=$(calc "1 / $TARGET")
T0=1e-9
LEAD_CYCLES=2
CODE_CYCLES=2
code_start() {
    calc "$T0 + ($LEAD_CYCLES + $1 * $CODE_CYCLES) * $TREF"
}
TRANSFER_STOP=$(calc "$(code_start 17) + 0.2e-9")

clock() {
    if [ "${3:-}" = inverted ]; then low="{vdd}" high=0; else low=0 high="{vdd}"; fi
    printf 'V%s %s_src 0 pulse(%s %s %s 15p 15p 985p 2n)\nR%s %s_src %s 100\nCw_%s %s vss {1f*wire_scale}\n' \
        "$1" "$1" "$low" "$high" "$2" "$1" "$1" "$1" "$1" "$1"
}

write_transfer_deck() {
    fba=$(calc "$T0 + $TREF / 4 - $TVCO / 2")
    fbb=$(calc "$fba + $TVCO")
    {
        cat <<DECK
* detector transfer, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
$(bias_block 3 0)

Xpdpi vdd vss ref refb fba fbab fbb fbbb t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vbn vbp out dmy pre pdpi
Vout out vctrl 0
Xug vdd vss vbn vctrl dmy ugbuf
Xlpf vdd vctrl vss pre vpre lpf
Vpre pre 0 0
Cw_vctrl vctrl vss {1f*wire_scale}
Cw_dmy dmy vss {1f*wire_scale}
Lhold vctrl hold 1u
Vhold hold 0 0.35
$(clock ref "$T0")
$(clock refb "$T0" inverted)
$(clock fba "$fba")
$(clock fbab "$fba" inverted)
$(clock fbb "$fbb")
$(clock fbbb "$fbb" inverted)
DECK
        for bit in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
            edge=$(calc "$(code_start "$((bit + 1))") - 0.3e-9")
            printf 'Vt%s t%s_src 0 pwl(0 0 %s 0 %s {vdd})\nRt%s t%s_src t%s 1k\nCw_t%s t%s vss {1f*wire_scale}\n' \
                "$bit" "$bit" "$edge" "$(calc "$edge + 20e-12")" "$bit" "$bit" "$bit" "$bit" "$bit"
        done
        cat <<DECK

.ic v(vctrl)=0.35 v(xlpf.zero)=0.35 v(dmy)=0.35
.tran 1p $TRANSFER_STOP 0 5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata transfer.txt i(vout) v(vctrl)
.endc
.end
DECK
    } > "$SIGNOFF_DIR/transfer.sp"
}

write_transfer_deck
run_deck transfer "$TRANSFER_STOP"
: > "$SIGNOFF_DIR/transfer_codes.txt"
code=0
while [ "$code" -le 16 ]; do
    from=$(calc "$(code_start "$code") + $TREF")
    to=$(calc "$(code_start "$code") + $CODE_CYCLES * $TREF")
    meas mean "$SIGNOFF_DIR/transfer.txt" "i(vout)" --from "$from" --to "$to" | figure mean \
        >> "$SIGNOFF_DIR/transfer_codes.txt" || die "no mean current for code $code"
    code=$((code + 1))
done

# gate filter, model bench only: the ring at the divider's point with pre low and the bypass
# open, gfix started GATE_START above and below vbpv. gfix's slope against its level gives the
# filter's time constant and settled offset, and the ring's frequency against gfix the step.
# The leakage's curvature bends the offset with the start's square: 17 % low at ff from 10 mV,
# within 1.5 % of a 408 ns run at every corner from 2.5 mV.
GATE_START=2.5e-3
GATE_EARLY="4e-9 6e-9"
GATE_LATE="8e-9 10e-9"
GATE_STOP=10e-9
write_gate_deck() {
    cat > "$SIGNOFF_DIR/$1.sp" <<DECK
* gate filter at the divider's point, gfix started $2 V from vbpv, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vpre pre 0 0
Vbpv vbpv 0 $VBPV
Cw_vbpv vbpv vss {1f*wire_scale}
Vctl vctrl_src 0 $DIV_VCTRL
Rctl vctrl_src vctrl 100
Cw_vctrl vctrl vss {1f*wire_scale}
$(band_sources "$DIV_BAND")
$(coarse_sources "$COARSE")
.include $ROOT/benches/decks/ring.sp

.ic $(ring_ic "" "$(calc "0.4 * $VDD")" low)
+ v(xvco.gfix)=$(calc "$VBPV + $2")
$FIT_SOLVER
.tran 4p $GATE_STOP 0 4p
.control
set wr_singlescale
set wr_vecnames
run
wrdata $1.txt v(ck) v(xvco.gfix)
.endc
.end
DECK
}

# gate_level NAME FROM TO: mean of gfix less vbpv over the window
gate_level() {
    level=$(meas mean "$SIGNOFF_DIR/$1.txt" "v(xvco.gfix)" --from "$2" --to "$3" | figure mean) \
        || die "no gfix in $1 from $2 to $3 s"
    calc "$level - $VBPV"
}

if [ "$MODE" = model ]; then
    gate_runs="$SIGNOFF_DIR/gate_runs.txt"
    : > "$gate_runs"
    for start in "$GATE_START" "-$GATE_START"; do
        case $start in -*) name=gate_below ;; *) name=gate_above ;; esac
        write_gate_deck "$name" "$start"
        run_deck "$name" "$GATE_STOP"
        set -- $GATE_EARLY $GATE_LATE
        early=$(gate_level "$name" "$1" "$2")
        late=$(gate_level "$name" "$3" "$4")
        freq=$(meas freq "$SIGNOFF_DIR/$name.txt" "v(ck)" --level "$LEVEL" --from "$3" --to "$4" | figure freq_ghz) \
            || die "no frequency in $name"
        echo "run $start $(calc "($1 + $2) / 2") $early $(calc "($3 + $4) / 2") $late $(calc "$freq * 1e9")" >> "$gate_runs"
    done
    "$MODEL" gate-filter "$gate_runs" > "$SIGNOFF_DIR/gate_filter.txt" \
        || die "tonra-model gate-filter failed on $gate_runs"
    GATE_STEP=$(figure gate_step < "$SIGNOFF_DIR/gate_filter.txt") || die "no gate_step in $SIGNOFF_DIR/gate_filter.txt"
    GATE_TAU=$(figure gate_tau_s < "$SIGNOFF_DIR/gate_filter.txt") || die "no gate_tau_s in $SIGNOFF_DIR/gate_filter.txt"
    GATE_OFFSET=$(figure gate_offset_v < "$SIGNOFF_DIR/gate_filter.txt") || die "no gate_offset_v in $SIGNOFF_DIR/gate_filter.txt"
fi

# parameter file
fitted_option=
[ "$MODE" = model ] || fitted_option="--fitted-bands $BAND:$BAND"
"$MODEL" fit-params $fitted_option --bands "$table" --transfer "$SIGNOFF_DIR/transfer_codes.txt" \
    --dc "$SIGNOFF_DIR/dc_codes.txt" --divider "$SIGNOFF_DIR/div_delays.txt" \
    --resistance "$R_FILTER" --c1 "$C1_FILTER" --c2 "$C2_FILTER" --target "$TARGET" \
    --corner "$CORNER" --vdd "$VDD" --temp "$TEMP" --fref "$FREF" --vs-pole "$VS_POLE" \
    --vco-start "$VCO_START" --window-low "$WINDOW_LOW" --window-high "$WINDOW_HIGH" \
    --div-ghz "$DIV_FREQ" --comment "benches/model.sh $MODE, corner $CORNER, NFRAC $NFRAC, $(date -u +%Y-%m-%d)" \
    --out "$PARAMS" || die "tonra-model fit-params failed on the tables in $SIGNOFF_DIR"
{ echo "coarse_code $COARSE"; cat "$SIGNOFF_DIR/coarse_points.txt"; } >> "$PARAMS"
if [ "$MODE" = model ]; then
    echo "gate_filter $GATE_STEP $GATE_TAU" >> "$PARAMS"
    echo "gate_step_pct = $(calc "$GATE_STEP * 100")"
    echo "gate_tau_ns = $(calc "$GATE_TAU * 1e9")"
    echo "gate_offset_mv = $(calc "$GATE_OFFSET * 1e3")"
fi

param() {
    awk -v key="$1" -v field="${2:-2}" '$1 == key { print $field; found = 1; exit } END { exit !found }' "$PARAMS"
}

echo "pd_current_ua = $(calc "$(param pd_current) * 1e6")"
echo "pd_offset_ua = $(calc "$(param pd_offset) * 1e6")"
echo "pd_parked_ua = $(calc "$(param pd_parked) * 1e6")"
echo "vs_pole_mhz = $(calc "$VS_POLE * 1e-6")"
echo "vco_start_ns = $(calc "$VCO_START * 1e9")"
echo "preset_r_ohm = $(param preset_r)"
echo "vpre_v = $(param vpre)"
echo "fba_delay_m8_ps = $(calc "$(param div_delay 3) * 1e12")"

# model figures
[ -x "$MODEL" ] || die "$MODEL is not built (run make build)"
if [ "$MODE" = model ] && [ -n "${NOISE_WORDS:-}" ]; then
    # sensitivity and noise decks alone at the lock point of every word given (make noise-words);
    # every word is run and printed, and a word that fails fails the sweep at its end
    failed=0
    for word in $NOISE_WORDS; do
        folder="$SIGNOFF_DIR/word_$word"
        mkdir -p "$folder"
        point=$("$MODEL" preset --bands "$table" --target "$(calc "$word * $FREF")" --nearest "$VPRE") || {
            echo "word $word: no band reaches it inside the usable window"
            failed=$((failed + 1))
            continue
        }
        band=$(echo "$point" | figure band)
        vctrl=$(echo "$point" | figure vctrl)
        if SIGNOFF_DIR="$folder" NOISE_DECKS_ONLY=1 sh benches/noise.sh "$PARAMS" "$band" "$vctrl" "$word" > "$folder/noise.out" 2>&1; then
            echo "word $word: band $band, vctrl $vctrl V, $(grep -c ' = ' "$folder/noise.out") figures"
        else
            echo "word $word: band $band, vctrl $vctrl V, failed: $(tail -1 "$folder/noise.out")"
            failed=$((failed + 1))
        fi
    done
    echo "noise_words_failed = $failed"
    [ "$failed" -eq 0 ] || exit 1
    exit 0
fi
if [ "$MODE" = model ]; then
    # status 3 is a cold start or relock given up, printed at the time it was given up, which
    # fails its row on the figure while the bench goes on
    figures_status=0
    "$MODEL" figures "$PARAMS" > "$SIGNOFF_DIR/figures.txt" || figures_status=$?
    [ "$figures_status" -eq 0 ] || [ "$figures_status" -eq 3 ] || die "tonra-model figures failed on $PARAMS"
    cat "$SIGNOFF_DIR/figures.txt"
    sh benches/noise.sh "$PARAMS" "$DIV_BAND" "$DIV_VCTRL" || die "the jitter estimate failed"
    if [ -n "${EVENT:-}" ]; then
        "$MODEL" run "$PARAMS" --nfrac "$NFRAC" --event "$EVENT" --trace "$SIGNOFF_DIR/event.txt" \
            > "$SIGNOFF_DIR/event_figures.txt" || die "tonra-model run failed on event $EVENT"
        cat "$SIGNOFF_DIR/event_figures.txt"
    fi
    children_cpu > "$SIGNOFF_DIR/cpu.txt"
    echo "cpu_s = $(cat "$SIGNOFF_DIR/cpu.txt")"
    exit 0
fi

# vctrl for the target in the lock point's band, where the divider ran
VCTRL=$DIV_VCTRL
echo "band = $BAND"
echo "gain_code = $GAIN"
echo "preset_vctrl_v = $VCTRL"

# The whole transistor loop would take well over 30 minutes a corner to settle, so two runs serve
# in its place. The settling run has the behavioural oscillator, divider and weight register
# (the divider's fitted delay, the register's timing), with the bias, detector, buffer and
# filter on transistors. The ten-cycle run is the whole transistor deck, started in lock at its own
# ring's locked vctrl, for ten reference cycles after a phase step.
modulator_vvp
iverilog -g2012 -o "$SIGNOFF_DIR/behavioural.vvp" benches/cosim/phase_divider.sv benches/cosim/loop_logic.sv \
    rtl/tonra_modulator.sv || die "the behavioural divider does not compile"
PHASE_ERROR=100e-12
SETTLE_WINDOW=100e-9
SETTLE_STEP=20e-9
SETTLE_LIMIT=600e-9
QUIET=50e3
TEN_CYCLES=10
SPAN=$(awk '$1 == "div_delay" && $2 == 8 { printf "%.6e", $4 - $3 }' "$PARAMS")

# reference DELAY: 500 MHz behind 100 ohm, first rising edge at DELAY seconds; a .control
# section may move it with an alter
reference() {
    cat <<DECK
Vref refsrc 0 pulse(0 {vdd} $1 20p 20p 980p 2n)
Vrefb refbsrc 0 pulse({vdd} 0 $1 20p 20p 980p 2n)
Rref refsrc ref 100
Rrefb refbsrc refb 100
DECK
}

weights() {
    echo "v($1t0),v($1t1),v($1t2),v($1t3),v($1t4),v($1t5),v($1t6),v($1t7),v($1t8),v($1t9),v($1t10),v($1t11),v($1t12),v($1t13),v($1t14),v($1t15)"
}

# bit_names NAME WIDTH [SUFFIX]: NAME15 ... NAME0, most significant first
bit_names() {
    awk -v name="$1" -v width="$2" -v suffix="${3:-}" 'BEGIN {
        for (bit = width - 1; bit >= 0; bit--) printf "%s%d%s%s", name, bit, suffix, bit ? " " : "" }'
}

# bit_sum NAME WIDTH: the number that the levels of NAME0 ... carry
bit_sum() {
    awk -v name="$1" -v width="$2" -v vdd="$VDD" 'BEGIN {
        for (bit = 0; bit < width; bit++) printf "%sv(%s%d) * %d", bit ? " + " : "", name, bit, 2 ^ bit
        printf ") / %s * (1", vdd }'
}

# bits NAME WIDTH: wire loads on the bridge outputs
bits() {
    awk -v name="$1" -v width="$2" 'BEGIN {
        for (bit = 0; bit < width; bit++) printf "C%s%d %s%d 0 1f\n", name, bit, name, bit }'
}

# window X: 1 while 0 < X < h, in phase cycles, with edges about 10 ps long, while enabled
window() {
    echo "v(enable) / $VDD * 0.25 * (1 + tanh(30 * $1)) * (1 + tanh(30 * (v(h) - $1)))"
}

# settling run: behavioural oscillator and divider
BAND_TABLE=$("$MODEL" pwl-table --bands "$table" --band "$BAND" --target "$TARGET") \
    || die "no table for band $BAND in $table"
FBA_CYCLES=$("$MODEL" fba-cycles --divider "$SIGNOFF_DIR/div_delays.txt" --target "$TARGET" | figure fba_cycles) \
    || die "no FBA delay at modulus 8 in $SIGNOFF_DIR/div_delays.txt"
# the oscillator's phase at time zero puts the first FBA edge, with weight 0, at quadrature of
# the reference's first edge at REF_START, as the model's locked step starts. The loop locks for
# LOCK_CYCLES, and then the reference moves PHASE_ERROR early in the middle of a high half.
REF_START=0.25e-9
LOCK_CYCLES=60
BASELINE=20
PHASE0=$(calc "8 + $FBA_CYCLES - $TARGET * ($REF_START + $TREF / 4)")
STEP_AT=$(calc "$REF_START + ($LOCK_CYCLES - 0.75) * $TREF")
SETTLE_WEIGHTS=$(weights "")
SETTLE_SAVED="v(ref) v(fba) v(fbb) v(ck) v(phase) v(vctrl) v(xlpf.zero) $(echo "$SETTLE_WEIGHTS" | tr ',' ' ')"
{
    cat <<DECK
* tonra loop, settling run with the behavioural oscillator and divider, corner $CORNER, nfrac $NFRAC
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vpre pre 0 0
$(reference "$REF_START")
Cw_ref ref vss {1f*wire_scale}
Cw_refb refb vss {1f*wire_scale}

* transistor blocks with the top level's wire loads
$(bias_block "$GAIN" 0)
Xpdpi vdd vss ref refb fba fbab fbb fbbb t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vbn vbp vctrl dmy pre pdpi
Xug vdd vss vbn vctrl dmy ugbuf
Xlpf vdd vctrl vss pre vpre lpf
Cw_vctrl vctrl vss {1f*wire_scale}
Cw_dmy dmy vss {1f*wire_scale}
Cw_fba fba vss {1f*wire_scale}
Cw_fbab fbab vss {1f*wire_scale}
Cw_fbb fbb vss {1f*wire_scale}
Cw_fbbb fbbb vss {1f*wire_scale}
Cw_fbc fbc vss {1f*wire_scale}
$(for bit in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do echo "Cw_t$bit t$bit vss {1f*wire_scale}"; done)

* behavioural oscillator: band $BAND's fitted table through the VS pole. The phase in cycles
* is the target's times time plus the integral of the offset, which keeps it exact over long
* runs. ck is a sine of the phase, for the frequency measurements only.
Bvs vs_in 0 v={v(vctrl)}
Rvs vs_in vs 1k
Cvs vs 0 $(calc "1 / (2 * 3.14159265 * 1e3 * $VS_POLE)")
Gphase 0 phase cur={pwl(v(vs)$BAND_TABLE)}
Cphase phase 0 1
Bck ck 0 v={$VDD * 0.5 * (1 + sin(2 * pi * ($TARGET * time + v(phase))))}

* behavioural divider on the phase: FBA is high from the boundary plus the fitted FBA delay for
* half the high time in ck periods, FBB one period later; edges through 100 ohm as from a driver
$(bits boundary 12)
$(bits high 4)
$(bits weight 5)
Cenable enable 0 1f
Bx x 0 v={$TARGET * time + v(phase) - $FBA_CYCLES - ($(bit_sum boundary 12))}
Bh h 0 v={($(bit_sum high 4)) / 2}
Bfba fba_src 0 v={$VDD * $(window "v(x)")}
Bfbab fbab_src 0 v={$VDD * (1 - $(window "v(x)"))}
Bfbb fbb_src 0 v={$VDD * $(window "(v(x) - 1)")}
Bfbbb fbbb_src 0 v={$VDD * (1 - $(window "(v(x) - 1)"))}
Rfba fba_src fba 100
Rfbab fbab_src fbab 100
Rfbb fbb_src fbb 100
Rfbbb fbbb_src fbbb 100
Bfbc fbc_src 0 v={v(fbb_src)}
Rfbc fbc_src fbc 100

* modulator and the count boundary in one Icarus model, with the weight register's timing
Vrst rst_n 0 pwl(0 0 200p 0 220p {vdd})
ain [rst_n fbc] [rst_n_d fbc_d] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
adig [rst_n_d fbc_d] [enable_d $(bit_names boundary 12 _d) $(bit_names high 4 _d) $(bit_names weight 5 _d)] behavioural
.model behavioural d_cosim simulation="ivlng" sim_args=["$SIGNOFF_DIR/behavioural.vvp" "+nfrac=$NFRAC"] delay=50p
ab [enable_d $(bit_names boundary 12 _d) $(bit_names high 4 _d) $(bit_names weight 5 _d)]
+ [enable $(bit_names boundary 12) $(bit_names high 4) $(bit_names weight 5)] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* weight register outputs: the thermometer code of the weight through 100 ohm
Bweight weight 0 v={($(bit_sum weight 5))}
$(for bit in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
    printf 'Bt%d t%d_src 0 v={%s * 0.5 * (1 + tanh(40 * (v(weight) - %d.5)))}\nRt%d t%d_src t%d 100\n' \
        "$bit" "$bit" "$VDD" "$bit" "$bit" "$bit" "$bit"
done)

* preset: C1 and vctrl at the target's vctrl; the operating point sets everything else, since
* this deck has no dynamic flops
.ic v(vctrl)=$VCTRL v(xlpf.zero)=$VCTRL v(vs)=$VCTRL v(phase)=$PHASE0
.save $SETTLE_SAVED
.tran 20p $(calc "$STEP_AT + $SETTLE_LIMIT + 10e-9") 0 20p

.control
set wr_singlescale
set wr_vecnames
stop when time > $STEP_AT
run
alter @vref[pulse] = [ 0 $VDD $(calc "$REF_START - $PHASE_ERROR") 20p 20p 980p 2n ]
alter @vrefb[pulse] = [ $VDD 0 $(calc "$REF_START - $PHASE_ERROR") 20p 20p 980p 2n ]
echo "step $STEP_AT" > settle.step.txt
* every SETTLE_STEP from 120 ns on: the frequency error from the move of the phase's 20 ns mean
* over 80 ns, now and one step earlier. A window mean of a ringing error passes through zero,
* and the interpolator's residue moves the phase at single instants, so both must be quiet.
let check = $(calc "$STEP_AT + $SETTLE_WINDOW + $SETTLE_STEP")
let limit = $(calc "$STEP_AT + $SETTLE_LIMIT")
delete all
stop when time > \$&check
resume
let done = 0
while done = 0
    let edge1 = check - $SETTLE_STEP
    let edge2 = edge1 - $SETTLE_STEP
    let edge3 = check - $SETTLE_WINDOW + $SETTLE_STEP
    let edge4 = edge3 - $SETTLE_STEP
    let edge5 = edge4 - $SETTLE_STEP
    meas tran mean0 avg v(phase) from=\$&edge1 to=\$&check
    meas tran mean1 avg v(phase) from=\$&edge2 to=\$&edge1
    meas tran mean3 avg v(phase) from=\$&edge4 to=\$&edge3
    meas tran mean4 avg v(phase) from=\$&edge5 to=\$&edge4
    let late_error = abs(mean0 - mean3) / $(calc "$SETTLE_WINDOW - $SETTLE_STEP")
    let early_error = abs(mean1 - mean4) / $(calc "$SETTLE_WINDOW - $SETTLE_STEP")
    echo "settling \$&check \$&early_error \$&late_error" >> settle.settling.txt
    if late_error lt $QUIET
        if early_error lt $QUIET
            let done = 1
        end
    end
    if check ge limit
        let done = 1
    end
    if done eq 0
        let check = check + $SETTLE_STEP
        delete all
        stop when time > \$&check
        resume
    end
end
wrdata settle.txt $SETTLE_SAVED
.endc
.end
DECK
} > "$SIGNOFF_DIR/settle.sp"

# stepped NAME: runs NAME.sp, which stops and resumes, and prints the time of its step
stepped() {
    rm -f "$SIGNOFF_DIR/$1.step.txt"
    run_stopped "$1"
    awk '$1 == "step" { print $2 }' "$SIGNOFF_DIR/$1.step.txt" 2>/dev/null
}

rm -f "$SIGNOFF_DIR/settle.settling.txt"
step_edge=$(stepped settle)
settled=$(awk 'END { print $2 }' "$SIGNOFF_DIR/settle.settling.txt" 2>/dev/null)
[ -n "$step_edge" ] && [ -n "$settled" ] || die "the settling run made no check (see $SIGNOFF_DIR/settle.log)"
meas span "$SIGNOFF_DIR/settle.txt" --to "$settled" > /dev/null

# per-cycle phase error from the step on, then the lock figures over the last 40 reference cycles
meas trace "$SIGNOFF_DIR/settle.txt" --ref "v(ref)" --fba "v(fba)" --fbb "v(fbb)" \
    --w-cols "$SETTLE_WEIGHTS" --fref "$FREF" --level "$LEVEL" \
    --from "$(calc "$REF_START + ($LOCK_CYCLES - $BASELINE) * $TREF - 50e-12")" > "$SIGNOFF_DIR/settle_trace.txt"
step_ps=$(calc "$PHASE_ERROR * 1e12")
cycles=$(($(wc -l < "$SIGNOFF_DIR/settle_trace.txt") - BASELINE))
[ "$cycles" -ge 20 ] || die "the settling run holds only $cycles cycles after the step"
meas lock "$SIGNOFF_DIR/settle.txt" --out "v(ck)" --ref "v(ref)" --fba "v(fba)" --fbb "v(fbb)" \
    --w-cols "$SETTLE_WEIGHTS" --nfrac "$NFRAC" --fref "$FREF" --cycles 40 --level "$LEVEL" > "$SIGNOFF_DIR/lock.txt"
fba_delay=$(meas delay "$SIGNOFF_DIR/settle.txt" "v(ck)" "v(fba)" --level "$LEVEL" --edge-a rise --edge-b rise \
    --from "$step_edge" | figure delay_min_ps)
locked_c1=$(meas mean "$SIGNOFF_DIR/settle.txt" "v(xlpf.zero)" --from "$(calc "$settled - 40 * $TREF")" \
    --to "$settled" | figure mean) || die "no mean of C1 in the settling run"
grep -E '^(freq_error_khz|phase_error_ps|phase_offset_ps|residue_pp_ps) = ' "$SIGNOFF_DIR/lock.txt"
echo "step_ps = $step_ps"
echo "settle_ns = $(calc "($settled - $step_edge) * 1e9")"
echo "behavioural_fba_delay_ps = $fba_delay"
echo "locked_c1_v = $locked_c1"

# the model from the same preset and step
"$MODEL" step "$PARAMS" --nfrac "$NFRAC" --band "$BAND" --gain "$GAIN" --vctrl "$VCTRL" --step-ps "$step_ps" \
    --cycles "$cycles" --lock-cycles "$LOCK_CYCLES" --baseline "$BASELINE" --trace "$SIGNOFF_DIR/model_trace.txt" \
    > "$SIGNOFF_DIR/model_step.txt" || die "tonra-model step failed"
"$MODEL" compare "$SIGNOFF_DIR/model_trace.txt" "$SIGNOFF_DIR/settle_trace.txt" --step-ps "$step_ps" \
    --baseline "$BASELINE" > "$SIGNOFF_DIR/compare.txt" || die "tonra-model compare failed"
grep -E '^agreement_pct = ' "$SIGNOFF_DIR/compare.txt" || die "tonra-model compare printed no agreement_pct"

# ten-cycle run: the whole transistor deck from an operating point in the locked configuration,
# C1 and vctrl at the whole top's own locked vctrl, the tracking cell running from trim at vpre,
# the ring's gate filter in with its bypass open. The reference stays low and vctrl is clamped
# until the divider has run two cycles. Left free, the XOR's current with the reference low
# pulled vctrl 6 mV below C1, the ring ran 0.5 % fast and the first edge came 20 to 30 ps early.
# The reference then starts at the settling run's locked phase against the interpolated feedback
# edge two cycles on, runs TEN_LOCK cycles to settle and TEN_BASELINE cycles in lock, and moves
# PHASE_ERROR early as in the settling run. The whole top's own locked phase lies 2 to 8 ps from
# the settling run's, and the loop removes that start error with a time constant near 10 ns,
# so it settles for twelve cycles. The baseline's six edges span five cycles, close to the 40/7
# cycles in which the residue at NFRAC 8.825 wraps once; over four the pattern alone read up to
# 0.29 ps a cycle in a loop at rest.
PLACE_AT=4.5e-9
TEN_LOCK=12
TEN_BASELINE=6
lock_error=$(awk -v baseline="$BASELINE" '$1 < baseline { sum += $3; count++ }
    END { if (count != baseline) exit 1; printf "%.6e", sum / count }' "$SIGNOFF_DIR/settle_trace.txt") \
    || die "the settling run's trace holds no baseline"
echo "lock_error_ps = $(calc "$lock_error * 1e12")"
held_nodes
counter_state "$TARGET"

# clamp VCTRL [RELEASE]: vctrl held at VCTRL through 5 ohm until RELEASE seconds, which a
# control section may move with an alter; the detector's 200 to 270 uA swings move it by 1 mV or so
clamp() {
    cat <<DECK
Vclamp clamp 0 pulse(1 0 ${2:-1} 20p 20p 1 2)
Bclamp xtonra.vctrl 0 i={0.2 * v(clamp) * (v(xtonra.vctrl) - $1)}
DECK
}

# shift_gfix FILE SHIFT: the deck FILE with the ring's gate-filter node started SHIFT volts from
# the band scan's value
shift_gfix() {
    awk -v shift="$2" '$2 ~ /^v\(xtonra\.xvco\.gfix\)=/ { split($2, part, "="); $2 = part[1] "=" part[2] + shift; found = 1 }
        { print } END { exit !found }' "$1" > "$1.shifted" && mv "$1.shifted" "$1" \
        || die "no start for the gate filter's node in $1"
}

# probe_deck NAME STOP: the whole top with vctrl clamped at the settling run's locked C1
probe_deck() {
    {
        top_deck probe "$NFRAC" "$BAND" "$GAIN" "$locked_c1" 1
        cat "$SIGNOFF_DIR/counter.ic.txt"
        clamp "$locked_c1"
        cat <<DECK
.save v(xtonra.ck) v(xtonra.fba) v(xtonra.vctrl) v(xtonra.xvco.gfix) v(xtonra.vbpv)
$SOLVER
.tran 4p $2 0 4p
.control
set wr_singlescale
set wr_vecnames
run
wrdata $1.txt v(xtonra.ck) v(xtonra.fba) v(xtonra.vctrl) v(xtonra.xvco.gfix) v(xtonra.vbpv)
.endc
.end
DECK
    } > "$SIGNOFF_DIR/$1.sp"
}

# The gate filter's node settles at a leakage offset above vbpv (about 0.3 to 1.4 mV) with a time
# constant of 150 to 290 ns once the bypass is open, and the band scan's ring ran at vpre with
# the bypass on, so its vs also starts a millivolt or so off and kicks gfix by about 0.1 mV
# through the fixed source's gate capacitance. Left so, gfix creeps up through the run and
# slows the ring by about 0.07 MHz a ns. A first short run gives gfix - vbpv and its rate, and
# gfix starts where it settles (tonra-model gate-start), which the model bench's gate filter fits
# put 0.26 to 1.45 mV above vbpv at tt, ss and ff.
gap_at() {
    gfix=$(meas mean "$SIGNOFF_DIR/kick.txt" "v(xtonra.xvco.gfix)" --from "$1" --to "$2" | figure mean) \
        || die "no gfix in the kick run"
    vbpv=$(meas mean "$SIGNOFF_DIR/kick.txt" "v(xtonra.vbpv)" --from "$1" --to "$2" | figure mean) \
        || die "no vbpv in the kick run"
    calc "$gfix - $vbpv"
}
static_op probe "$GAIN" "$locked_c1"
KICK_STOP=8.5e-9
probe_deck kick "$KICK_STOP"
run_deck kick "$KICK_STOP"
vco_value() {
    "$MODEL" netlist-value "$SIGNOFF_NETLIST" vco "$1" --scale "$2" | figure value \
        || die "no $1 in the vco of $SIGNOFF_NETLIST"
}
"$MODEL" gate-start --early-s 3e-9 --early-v "$(gap_at 2.5e-9 3.5e-9)" --late-s 8e-9 --late-v "$(gap_at 7.5e-9 8.5e-9)" \
    --resistance "$(vco_value Rfix "$RES_SCALE")" --capacitance "$(vco_value Cfix "$CAP_SCALE")" \
    > "$SIGNOFF_DIR/gate_start.txt" || die "no settled level of the gate filter's node from the kick run"
GFIX_SHIFT=$(figure gate_shift_v < "$SIGNOFF_DIR/gate_start.txt") || die "tonra-model gate-start printed no shift"
echo "ten_gfix_offset_mv = $(calc "1000 * $(figure gate_offset_v < "$SIGNOFF_DIR/gate_start.txt")")"
echo "ten_gfix_shift_mv = $(calc "1000 * $GFIX_SHIFT")"

# the whole top's own ring: the same deck with vctrl clamped at the settling run's locked C1,
# over the first divider cycle that starts after PLACE_AT - TREF / 2, and the vctrl at which it meets
# the target with the band table's gain. The ring settles within 2.5 ns of the operating point.
# The count runs from one FBA edge to the next, because the divider's load moves the ring's
# period within its cycle; ck crossings inside a 2 ns window read up to 1.2 MHz high.
PROBE_STOP=$(calc "$PLACE_AT + 2 * $TREF")
probe_deck probe "$PROBE_STOP"
shift_gfix "$SIGNOFF_DIR/probe.sp" "$GFIX_SHIFT"
run_deck probe "$PROBE_STOP"
meas count "$SIGNOFF_DIR/probe.txt" --clock "v(xtonra.ck)" --ref "v(xtonra.fba)" --level "$LEVEL" \
    --from "$(calc "$PLACE_AT - $TREF / 2")" --cycles 1 --nfrac "$NFRAC" > "$SIGNOFF_DIR/probe_count.txt"
probe_ghz=$(figure clock_ghz < "$SIGNOFF_DIR/probe_count.txt") || die "no ring frequency in the probe run"
set -- $(awk '$1 == "ref_first_s" || $1 == "ref_last_s" { print $3 }' "$SIGNOFF_DIR/probe_count.txt")
[ $# -eq 2 ] || die "no divider cycle in the probe run"
probe_vctrl=$(meas mean "$SIGNOFF_DIR/probe.txt" "v(xtonra.vctrl)" --from "$1" --to "$2" | figure mean) \
    || die "no vctrl in the probe run"
"$MODEL" ring-lock --bands "$table" --band "$BAND" --vctrl "$probe_vctrl" --hz "$(calc "$probe_ghz * 1e9")" \
    --target "$TARGET" > "$SIGNOFF_DIR/ring_lock.txt" || die "no locked vctrl for the whole top's ring"
TEN_VCTRL=$(figure vctrl < "$SIGNOFF_DIR/ring_lock.txt") || die "tonra-model ring-lock printed no vctrl"
echo "ten_ring_offset_mhz = $(calc "$(figure offset_hz < "$SIGNOFF_DIR/ring_lock.txt") * 1e-6")"
echo "ten_vctrl_v = $TEN_VCTRL"
static_op ten "$GAIN" "$TEN_VCTRL"
TEN_WEIGHTS=$(weights xtonra.)
TEN_SAVED="v(ref) v(xtonra.fba) v(xtonra.fbb) v(fbc) v(xtonra.ck) v(ckout) v(xtonra.vctrl) v(xtonra.xlpf.zero) v(vdd) i(vdd) $(echo "$TEN_WEIGHTS" | tr ',' ' ')"

# with POWER_BLOCKS set (make power-blocks, outside CI) the top is placed flat with a probe on
# every block's supply terminal, and the run also gives each block's power
TEN_WRITTEN=$TEN_SAVED
if [ -n "${POWER_BLOCKS:-}" ]; then
    BLOCK_COLUMNS=$(block_columns)
    TEN_WRITTEN="$TEN_SAVED $(echo "$BLOCK_COLUMNS" | tr ',' '\n' | sed 's/^[^=]*=//' | tr '\n' ' ')"
fi
ten_top() {
    if [ -n "${POWER_BLOCKS:-}" ]; then
        top_deck "$@" | flat_top || die "the analog top could not be placed flat"
    else
        top_deck "$@"
    fi
}
{
    ten_top ten "$NFRAC" "$BAND" "$GAIN" "$TEN_VCTRL" 1
    cat "$SIGNOFF_DIR/counter.ic.txt"
    clamp "$TEN_VCTRL"
    cat <<DECK
.save $TEN_SAVED v(xtonra.xvco.ramp) v(xtonra.xvco.fast)
$SOLVER
.tran 4p $(calc "$PLACE_AT + 3 * $TREF + ($TEN_LOCK + $TEN_BASELINE + $TEN_CYCLES) * $TREF + 1e-9") 0 4p

.control
set wr_singlescale
set wr_vecnames
stop when time > $PLACE_AT
run
$(last_feedback)
let start = fba_last + weight * $SPAN / 16 + $(calc "2 * $TREF - $TREF / 4") - $lock_error
let move = start + $(calc "($TEN_LOCK + $TEN_BASELINE - 0.75) * $TREF")
alter @vref[pulse] = [ 0 $VDD \$&start 20p 20p 980p 2n ]
alter @vrefb[pulse] = [ $VDD 0 \$&start 20p 20p 980p 2n ]
* the clamp lets go halfway along the first rise of vctrl's locked ripple, where the ripple
* crosses its mean; let go at the reference edge, vctrl sat 8 mV low over the first cycle
let release = start + $(calc "($TREF / 4 + $lock_error) / 2")
alter @vclamp[pulse] = [ 1 0 \$&release 20p 20p 1 2 ]
delete all
stop when time > \$&start
resume
* the gate filter's bypass is open once the ramp is high and the nor's output low
let ramp = v(xtonra.xvco.ramp)[length(time) - 1]
let bypass = v(xtonra.xvco.fast)[length(time) - 1]
echo "step \$&start \$&fba_last \$&weight" > ten.step.txt
echo "bypass \$&ramp \$&bypass" >> ten.step.txt
delete all
stop when time > \$&move
resume
let moved = start - $PHASE_ERROR
alter @vref[pulse] = [ 0 $VDD \$&moved 20p 20p 980p 2n ]
alter @vrefb[pulse] = [ $VDD 0 \$&moved 20p 20p 980p 2n ]
* the run ends half a nanosecond after the last reference edge, which leaves the count its
* closing ck edge
let finish = start + $(calc "($TEN_LOCK + $TEN_BASELINE + $TEN_CYCLES) * $TREF + 0.5e-9")
delete all
stop when time > \$&finish
resume
wrdata ten.txt $TEN_WRITTEN
.endc
.end
DECK
} > "$SIGNOFF_DIR/ten.sp"
shift_gfix "$SIGNOFF_DIR/ten.sp" "$GFIX_SHIFT"

ten_edge=$(stepped ten)
[ -n "$ten_edge" ] || die "the ten-cycle run did not start its reference (see $SIGNOFF_DIR/ten.log)"
set -- $(awk '$1 == "bypass" { print $2, $3 }' "$SIGNOFF_DIR/ten.step.txt")
[ $# -eq 2 ] || die "the ten-cycle run wrote no bypass levels (see $SIGNOFF_DIR/ten.log)"
echo "ten_ramp_v = $1"
echo "ten_bypass_gate_v = $2"
# the trace from the baseline on, counted from its first cycle
TEN_TOTAL=$((TEN_BASELINE + TEN_CYCLES))
ten_end=$(calc "$ten_edge + ($TEN_LOCK + $TEN_TOTAL) * $TREF")
meas span "$SIGNOFF_DIR/ten.txt" --to "$ten_end" > /dev/null
meas trace "$SIGNOFF_DIR/ten.txt" --ref "v(ref)" --fba "v(xtonra.fba)" --fbb "v(xtonra.fbb)" \
    --w-cols "$TEN_WEIGHTS" --fref "$FREF" --level "$LEVEL" --from "$(calc "$ten_edge - 50e-12")" \
    > "$SIGNOFF_DIR/ten_lock_trace.txt"
awk -v lock="$TEN_LOCK" -v cycles="$TEN_TOTAL" '$1 >= lock && $1 < lock + cycles { print $1 - lock, $2, $3 }' \
    "$SIGNOFF_DIR/ten_lock_trace.txt" > "$SIGNOFF_DIR/ten_trace.txt"
[ "$(wc -l < "$SIGNOFF_DIR/ten_trace.txt")" -eq "$TEN_TOTAL" ] || die "the ten-cycle run holds fewer than $TEN_TOTAL cycles"
ten_step_ps=$(awk -v baseline="$TEN_BASELINE" '$1 < baseline { sum += $3 } $1 == baseline { first = $3 }
    END { printf "%.3f", (first - sum / baseline) * 1e12 }' "$SIGNOFF_DIR/ten_trace.txt")

# the model from the same band and gain code at its own locked C1 (the settling run's), stepped by
# the same amount, each trace taken less its own locked mean. Its modulator must have taken as
# many FBC edges before the step as the transistors' did since its reset, give or take whole
# patterns of the word, because the residue's pattern, which lies on both traces, follows the
# accumulator; one edge apart read 26 % at tt. The model starts with its first edge at
# quadrature, about 70 ps from its own lock, and its phase still moved 1 ps a cycle 19 cycles
# on, so it locks for at least 100 cycles more.
model_lock=$(meas edges "$SIGNOFF_DIR/ten.txt" "v(fbc)" --level "$LEVEL" --edge rise --from 0.22e-9 \
    --to "$(calc "$ten_edge + ($TEN_LOCK + $TEN_BASELINE) * $TREF")" | figure edge | wc -l)
[ "$model_lock" -ge $((TEN_LOCK + TEN_BASELINE + 2)) ] || die "only $model_lock FBC edges before the ten-cycle run's step"
model_rest=$("$MODEL" rest-cycles --nfrac "$NFRAC" --at-least 100 | figure rest_cycles) \
    || die "no rest cycles for NFRAC $NFRAC"
echo "ten_model_lock_cycles = $model_lock"
echo "ten_model_rest_cycles = $model_rest"
"$MODEL" step "$PARAMS" --nfrac "$NFRAC" --band "$BAND" --gain "$GAIN" --vctrl "$locked_c1" \
    --step-ps "$step_ps" --cycles "$TEN_CYCLES" --lock-cycles "$((model_lock + model_rest))" \
    --baseline "$TEN_BASELINE" --trace "$SIGNOFF_DIR/model_ten_trace.txt" > "$SIGNOFF_DIR/model_ten.txt" \
    || die "tonra-model step failed on the ten-cycle state"
"$MODEL" compare "$SIGNOFF_DIR/model_ten_trace.txt" "$SIGNOFF_DIR/ten_trace.txt" --step-ps "$step_ps" \
    --baseline "$TEN_BASELINE" > "$SIGNOFF_DIR/ten_compare.txt" || die "tonra-model compare failed on the ten-cycle traces"
ten_agreement=$(figure agreement_pct < "$SIGNOFF_DIR/ten_compare.txt") || die "no ten-cycle agreement"
ten_worst=$(figure worst_cycle < "$SIGNOFF_DIR/ten_compare.txt") || die "no worst cycle of the ten-cycle agreement"

# the baseline at rest: its mean against the settling run's locked phase, and its drift from the
# ring's own periods between the first and last of its reference edges. The requantizer's shaped
# error, about 14 ps from cycle to cycle in the trace, moves the ring by up to 1 ps a cycle.
ten_baseline=$(figure second_baseline_ps < "$SIGNOFF_DIR/ten_compare.txt") || die "no baseline mean of the ten-cycle run"
ten_phase=$(calc "$ten_baseline - $lock_error * 1e12")
meas count "$SIGNOFF_DIR/ten.txt" --clock "v(xtonra.ck)" --ref "v(ref)" --level "$LEVEL" \
    --from "$(calc "$ten_edge + $TEN_LOCK * $TREF - 50e-12")" --cycles "$((TEN_BASELINE - 1))" --nfrac "$NFRAC" \
    > "$SIGNOFF_DIR/baseline_count.txt"
ten_drift=$(figure drift_ps < "$SIGNOFF_DIR/baseline_count.txt") || die "no drift over the ten-cycle run's baseline"

# count: ck periods between the reference edges that bound the ten cycles after the step, both
# ends interpolated between ck crossings
step_at=$(calc "$ten_edge + ($TEN_LOCK + $TEN_BASELINE - 0.75) * $TREF")
meas count "$SIGNOFF_DIR/ten.txt" --clock "v(xtonra.ck)" --ref "v(ref)" --level "$LEVEL" --from "$step_at" \
    --cycles "$TEN_CYCLES" --nfrac "$NFRAC" > "$SIGNOFF_DIR/count.txt"
ten_count=$(figure periods < "$SIGNOFF_DIR/count.txt") || die "no period count in the ten-cycle run"
ten_count_error=$(figure count_error < "$SIGNOFF_DIR/count.txt") || die "no count error in the ten-cycle run"

meas power "$SIGNOFF_DIR/ten.txt" --v "v(vdd)" --i "i(vdd)" --from "$step_at" --to "$ten_end" > "$SIGNOFF_DIR/power.txt"

grep -E '^power_mw = ' "$SIGNOFF_DIR/power.txt"
if [ -n "${POWER_BLOCKS:-}" ]; then
    meas block-power "$SIGNOFF_DIR/ten.txt" --v "v(vdd)" --supply "i(vdd)" --blocks "$BLOCK_COLUMNS" \
        --from "$step_at" --to "$ten_end" > "$SIGNOFF_DIR/block_power.txt"
    sed 's/^/block_/' "$SIGNOFF_DIR/block_power.txt"
fi
echo "ten_count = $ten_count"
echo "ten_count_error = $ten_count_error"
echo "ten_step_ps = $ten_step_ps"
echo "ten_baseline_phase_ps = $ten_phase"
echo "ten_baseline_drift_ps = $ten_drift"
echo "ten_agreement_pct = $ten_agreement"
echo "ten_agreement_worst_cycle = $ten_worst"
echo "ten_correction_pct = $("$MODEL" correction "$SIGNOFF_DIR/ten_trace.txt" --cycles "$TEN_CYCLES" \
    --baseline "$TEN_BASELINE" | figure correction_pct)"
children_cpu > "$SIGNOFF_DIR/cpu.txt"
echo "cpu_s = $(cat "$SIGNOFF_DIR/cpu.txt")"
echo "finfet_devices = $(grep -c '^[Nn]' "$SIGNOFF_NETLIST")"
