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

# The model and loop benches run the same fitting decks at a corner. Each
# such deck's outputs are kept under build/fits by a hash of its text and of the header and
# cells that it includes, so whichever bench reaches a deck first runs it and the other waits
# on its lock and takes the outputs.
FITS="$ROOT/build/fits"
mkdir -p "$FITS" || die "cannot make $FITS"
command -v flock > /dev/null || die "flock is not installed"
INCLUDED=$({ cat "$SIGNOFF_HEADER"; grep -v '^\*' "$SIGNOFF_NETLIST"; } | sha256sum | cut -d' ' -f1)

# shared_spice DECK OUTPUT...: run_spice on DECK, or the outputs of the same deck's earlier run
shared_spice() {
    shared_deck=$1
    shift
    shared_key=$({ echo "$INCLUDED"; sed "s|$SIGNOFF_DIR|@|g" "$SIGNOFF_DIR/$shared_deck"; } | sha256sum | cut -c1-32)
    shared="$FITS/$shared_key"
    (
        flock 9 || die "no lock on $shared"
        if [ -f "$shared/done" ]; then
            for file in "$@" "${shared_deck%.*}.log"; do
                cp "$shared/$file" "$SIGNOFF_DIR/$file" || die "$shared lacks $file"
            done
        else
            run_spice "$shared_deck"
            rm -rf "$shared"
            mkdir -p "$shared" || die "cannot make $shared"
            for file in "$@" "${shared_deck%.*}.log"; do
                cp "$SIGNOFF_DIR/$file" "$shared/$file" || die "$shared_deck wrote no $file"
            done
            touch "$shared/done"
        fi
    ) 9> "$shared.lock" || exit 1
}

run_deck() {
    shared_spice "$1.sp" "$1.txt"
    meas span "$SIGNOFF_DIR/$1.txt" --to "$2" > /dev/null
}

# user and system time of every child so far; must run in this shell
children_cpu() {
    times > "$SIGNOFF_DIR/times.txt"
    awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/)
        printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$SIGNOFF_DIR/times.txt"
}

[ -x "$MODEL" ] || die "$MODEL is not built (run make build)"

# filter from the netlist, with the corner's scales
filter_value() {
    "$MODEL" netlist-value "$SIGNOFF_NETLIST" lpf "$1" --scale "$2" | figure value \
        || die "no $1 in the lpf of $SIGNOFF_NETLIST"
}
R_FILTER=$(filter_value Rzero "$RES_SCALE")
C1_FILTER=$(filter_value C1 "$CAP_SCALE")
C2_FILTER=$(filter_value C2 "$CAP_SCALE")

# bias, detector and filter at dc: vpre and the calibration steps per gain code, the detector
# current per gain code from its two static states, its parked current, and the preset switch
write_dc_deck() {
    cat > "$SIGNOFF_DIR/dc.sp" <<DECK
* tonra bias, detector and filter at dc, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vgain2 gain2 0 0
Vgain1 gain1 0 {vdd}
Vgain0 gain0 0 {vdd}
Vpsel1 psel1 0 0
Vpsel0 psel0 0 0
Xbias vdd vss en gain2 gain1 gain0 psel1 psel0 vbn vbp vbpv vpre bias
Cw_vbn vbn vss {1f*wire_scale}
Cw_vbp vbp vss {1f*wire_scale}
Cw_vbpv vbpv vss {1f*wire_scale}
Cw_vpre vpre vss {1f*wire_scale}

* detector with out and dmy held mid-window; ref high, feedback low or high
Vref ref 0 {vdd}
Vrefb refb 0 0
Vfb fb 0 0
Vfbb fbb_n 0 {vdd}
Vpark park 0 0
Xpdpi vdd vss ref refb fb fbb_n fb fbb_n t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vbn vbp out dmy park pdpi
Vout out 0 0.35
Vdmy dmy 0 0.35
DECK
    for bit in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
        if [ "$bit" -lt 8 ]; then echo "Vt$bit t$bit 0 {vdd}"; else echo "Vt$bit t$bit 0 0"; fi
    done >> "$SIGNOFF_DIR/dc.sp"
    cat >> "$SIGNOFF_DIR/dc.sp" <<DECK

* filter preset, with a test current into the node of C1
Xlpf vdd vctrl vss vdd vpre lpf
Itest 0 xlpf.zero 0
DECK
    cat >> "$SIGNOFF_DIR/dc.sp" <<DECK

.control
foreach code 0 1 2 3 4 5 6 7
    let b2 = floor(\$code / 4)
    let b1 = floor(\$code / 2) - 2 * b2
    let b0 = \$code - 2 * floor(\$code / 2)
    alter vgain2 = \$&b2 * $VDD
    alter vgain1 = \$&b1 * $VDD
    alter vgain0 = \$&b0 * $VDD
    alter vfb = 0
    alter vfbb = $VDD
    op
    let value = i(vout)
    set sink = "\$&value"
    alter vfb = $VDD
    alter vfbb = 0
    op
    let value = i(vout)
    set source = "\$&value"
    alter vpsel0 = $VDD
    op
    let value = v(vpre)
    set up = "\$&value"
    alter vpsel0 = 0
    alter vpsel1 = $VDD
    op
    let value = v(vpre)
    set down = "\$&value"
    alter vpsel1 = 0
    echo "gain \$code \$sink \$source \$up \$down" >> dc_codes.txt
end

alter vgain2 = 0
alter vgain1 = $VDD
alter vgain0 = $VDD
op
let value = v(vpre)
set vpre = "\$&value"
let value = v(vbpv)
echo "vbpv \$&value" > dc_bias.txt
let value = v(xlpf.zero)
set zero0 = "\$&value"
alter vpark = $VDD
op
let value = i(vout)
set parked_a = "\$&value"
alter vfb = 0
alter vfbb = $VDD
op
let value = i(vout)
set parked_b = "\$&value"
alter itest = 10u
op
let value = v(xlpf.zero)
set zero1 = "\$&value"
echo "vpre \$vpre" >> dc_codes.txt
echo "parked \$parked_a \$parked_b" >> dc_codes.txt
echo "preset \$zero0 \$zero1" >> dc_codes.txt
.endc
.end
DECK
}

write_dc_deck
rm -f "$SIGNOFF_DIR/dc_codes.txt" "$SIGNOFF_DIR/dc_bias.txt"
shared_spice dc.sp dc_codes.txt dc_bias.txt
[ -f "$SIGNOFF_DIR/dc_codes.txt" ] && [ "$(grep -c '^gain ' "$SIGNOFF_DIR/dc_codes.txt")" -eq 8 ] \
    && grep -q '^preset ' "$SIGNOFF_DIR/dc_codes.txt" || die "the dc deck did not finish (see $SIGNOFF_DIR/dc.log)"
VBPV=$(awk '$1 == "vbpv" && $2 ~ /^[0-9.eE+-]+$/ && $2 > 0 { print $2 }' "$SIGNOFF_DIR/dc_bias.txt" 2>/dev/null)
[ -n "$VBPV" ] || die "the dc deck gave no vbpv (see $SIGNOFF_DIR/dc.log)"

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

# ck loads besides the driver: the divider's clock gates (33 fins on ck, 4 on ckb) and the counter's (2)
ring() {
    suffix=$1 band=$2 vctrl=$3
    cat <<DECK
Xvco$suffix vdd vss en $vctrl vbpv $(band_levels "$band")outp$suffix outn$suffix vco
Xbuf$suffix vdd vss outp$suffix outn$suffix ck$suffix ckb$suffix vco_buf
Cw_outp$suffix outp$suffix vss {1f*wire_scale}
Cw_outn$suffix outn$suffix vss {1f*wire_scale}
Cw_ck$suffix ck$suffix vss {2f*wire_scale}
Cw_ckb$suffix ckb$suffix vss {2f*wire_scale}
Nload_ckp$suffix load_ck$suffix ck$suffix vdd vdd pmos_rvt l=21n nfin=18 asej=2.52e-14 adej=2.52e-14 psej=1.072e-6 pdej=1.072e-6
Nload_ckn$suffix load_ck$suffix ck$suffix vss vss nmos_rvt l=21n nfin=17 asej=2.38e-14 adej=2.38e-14 psej=1.018e-6 pdej=1.018e-6
Nload_ckbp$suffix load_ckb$suffix ckb$suffix vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nload_ckbn$suffix load_ckb$suffix ckb$suffix vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Cw_load_ck$suffix load_ck$suffix vss {1f*wire_scale}
Cw_load_ckb$suffix load_ckb$suffix vss {1f*wire_scale}
Xdrv$suffix vdd vss ck$suffix ckout$suffix drv
Cw_ckout$suffix ckout$suffix vss {10f*wire_scale}
Cadc$suffix ckout$suffix vss 50f
DECK
}

# ring_ic PREFIX VS: one stage in mid-swing, the others at the rails, and the buffer's latch set
# to match, since a latch held at its balance point gives the operating point no solution
ring_ic() {
    half=$(calc "$2 / 2")
    printf 'v(%sxvco.vs)=%s v(%soutp)=0 v(%soutn)=%s v(%sxvco.s1p)=%s v(%sxvco.s1n)=0 ' "$1" "$2" "$1" "$1" "$2" "$1" "$2" "$1"
    printf 'v(%sxvco.s2p)=%s v(%sxvco.s2n)=0 v(%sxvco.s3p)=%s v(%sxvco.s3n)=%s ' "$1" "$2" "$1" "$1" "$half" "$1" "$half"
    printf 'v(%sxbuf.xp)=%s v(%sxbuf.xn)=0' "$1" "$VDD" "$1"
}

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
    name=$(printf 'band%02d' "$band")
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

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}

* The ring sees the bias only as vbpv's dc level through a pass gate, so vbpv is held at the
* bias's operating point (gain code 3, psel 00). With the whole bias in the deck the five
* frequencies agreed within 5e-6 and the deck took 60 % longer.
Vbpv vbpv 0 $VBPV
Cw_vbpv vbpv vss {1f*wire_scale}

Vctl vctrl_src 0 pwl($pwl)
Rctl vctrl_src vctrl 100
Cw_vctrl vctrl vss {1f*wire_scale}
$(ring "" "$band" vctrl)

.ic $(ring_ic "" "$(calc "0.4 * $VDD")")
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

table="$SIGNOFF_DIR/bands.txt"
poles="$SIGNOFF_DIR/poles.txt"
: > "$table"
: > "$poles"
band=0
while [ "$band" -le 15 ]; do
    name=$(printf 'band%02d' "$band")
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
    band=$((band + 1))
done
VS_POLE=$(sort -g "$poles" | head -1)

VPRE=$(awk '$1 == "vpre" { print $2 }' "$SIGNOFF_DIR/dc_codes.txt")

# the divider runs at the target, in the band whose frequency at vpre is nearest it
div_point=$("$MODEL" preset --bands "$table" --target "$TARGET" --nearest "$VPRE") \
    || die "no band reaches $TARGET Hz inside the usable window"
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
$(bias_block 3 0)

Vctl vctrl_src 0 $DIV_VCTRL
Rctl vctrl_src vctrl 100
Cw_vctrl vctrl vss {1f*wire_scale}
$(ring "" "$DIV_BAND" vctrl)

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

# parameter file
"$MODEL" fit-params --bands "$table" --transfer "$SIGNOFF_DIR/transfer_codes.txt" \
    --dc "$SIGNOFF_DIR/dc_codes.txt" --divider "$SIGNOFF_DIR/div_delays.txt" \
    --resistance "$R_FILTER" --c1 "$C1_FILTER" --c2 "$C2_FILTER" --target "$TARGET" \
    --corner "$CORNER" --vdd "$VDD" --temp "$TEMP" --fref "$FREF" --vs-pole "$VS_POLE" \
    --vco-start "$VCO_START" --window-low "$WINDOW_LOW" --window-high "$WINDOW_HIGH" \
    --div-ghz "$DIV_FREQ" --comment "benches/model.sh $MODE, corner $CORNER, NFRAC $NFRAC, $(date -u +%Y-%m-%d)" \
    --out "$PARAMS" || die "tonra-model fit-params failed on the tables in $SIGNOFF_DIR"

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
    "$MODEL" figures "$PARAMS" > "$SIGNOFF_DIR/figures.txt" || die "tonra-model figures failed on $PARAMS"
    cat "$SIGNOFF_DIR/figures.txt"
    sh benches/noise.sh "$PARAMS" "$DIV_BAND" "$DIV_VCTRL" || die "the jitter estimate failed"
    if [ -n "${EVENT:-}" ]; then
        "$MODEL" run "$PARAMS" --nfrac "$NFRAC" --event "$EVENT" --trace "$SIGNOFF_DIR/event.txt" \
            > "$SIGNOFF_DIR/event_figures.txt" || die "tonra-model run failed on event $EVENT"
        cat "$SIGNOFF_DIR/event_figures.txt"
    fi
    exit 0
fi

# preset codes from the model's cold start (band search and gain calibration in the logic),
# vctrl for the target in that band from the fitted points
"$MODEL" run "$PARAMS" --nfrac "$NFRAC" --event coldstart > "$SIGNOFF_DIR/coldstart.txt" \
    || die "tonra-model run failed on the cold start"
[ "$(figure locked < "$SIGNOFF_DIR/coldstart.txt")" = 1 ] || die "the model did not lock from its cold start"
BAND=$(figure band < "$SIGNOFF_DIR/coldstart.txt")
GAIN=$(figure gain < "$SIGNOFF_DIR/coldstart.txt")
preset=$("$MODEL" preset --bands "$table" --target "$TARGET" --band "$BAND") \
    || die "band $BAND does not reach $TARGET Hz inside the usable window"
VCTRL=$(echo "$preset" | figure vctrl)
VS_PRESET=$(echo "$preset" | figure vs)

# The whole transistor loop would take well over 30 minutes a corner to settle, so two runs serve
# in its place. The settling run has the behavioural oscillator, divider and weight register
# (the divider's fitted delay, the register's timing), with the bias, detector, buffer and
# filter on transistors. The ten-cycle run is the
# whole transistor deck, started in lock, for ten reference cycles after a phase step.
iverilog -g2012 -o "$SIGNOFF_DIR/logic.vvp" benches/cosim/loop_logic.sv rtl/tonra_modulator.sv \
    || die "the modulator does not compile"
iverilog -g2012 -o "$SIGNOFF_DIR/behavioural.vvp" benches/cosim/phase_divider.sv benches/cosim/loop_logic.sv \
    rtl/tonra_modulator.sv || die "the behavioural divider does not compile"
PHASE_ERROR=100e-12
SETTLE_WINDOW=100e-9
SETTLE_STEP=20e-9
SETTLE_LIMIT=600e-9
QUIET=50e3
# the ten-cycle run places its reference 6 ns after the ring's fitted start from en, once the
# ring, its supply node and the divider have settled
FB_AFTER=$(calc "$VCO_START + 6e-9")
TEN_CYCLES=10
SPAN=$(awk '$1 == "div_delay" && $2 == 8 { printf "%.6e", $4 - $3 }' "$PARAMS")

# bias operating point at the chosen gain code, so that both runs start with the bias settled
cat > "$SIGNOFF_DIR/bias_op.sp" <<DECK
* bias operating point, corner $CORNER, gain code $GAIN
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
$(bias_block "$GAIN" 0)
.control
op
print all > bias_op.txt
.endc
.end
DECK
rm -f "$SIGNOFF_DIR/bias_op.txt"
run_spice bias_op.sp
[ -s "$SIGNOFF_DIR/bias_op.txt" ] || die "the bias operating point was not written"

# bias_ic PREFIX: .ic values of the bias's nodes under PREFIX (the subcircuit's own inner
# nodes of the devices cannot be set)
bias_ic() {
    awk -v prefix="$1" '
        $2 != "=" || $1 ~ /#/ { next }
        $1 ~ /^xbias\./ || $1 == "vbn" || $1 == "vbp" || $1 == "vbpv" || $1 == "vpre" {
            printf "v(%s%s)=%s ", prefix, $1, $3; count++ }
        END { if (count < 5) exit 1 }' "$SIGNOFF_DIR/bias_op.txt" || die "the bias operating point holds too few nodes"
}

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

# place_reference PREFIX NAME SPAN: stops at FB_AFTER, reads the last interpolated FBA edge, and starts the
# reference so that the feedback two cycles later comes PHASE_ERROR after quadrature
place_reference() {
    cat <<DECK
stop when time > $FB_AFTER
run
meas tran fba_last when v($1fba)=$LEVEL rise=last
let weight = 0
DECK
    bit=0
    while [ "$bit" -le 15 ]; do
        printf 'meas tran level%d find v(%st%d) at=$&fba_last\nlet weight = weight + (level%d gt %s)\n' \
            "$bit" "$1" "$bit" "$bit" "$LEVEL"
        bit=$((bit + 1))
    done
    cat <<DECK
let step = fba_last + weight * $3 / 16 + $(calc "2 * $TREF - $TREF / 4 - $PHASE_ERROR")
echo "step \$&step \$&fba_last \$&weight" > $2.step.txt
alter @vref[pulse] = [ 0 $VDD \$&step 20p 20p 980p 2n ]
alter @vrefb[pulse] = [ $VDD 0 \$&step 20p 20p 980p 2n ]
DECK
}

# modulator in d_cosim: fbc in, modulus, high time and weights out
modulator() {
    cat <<DECK
Vrst rst_n 0 pwl(0 0 200p 0 220p {vdd})
ain [rst_n fbc] [rst_n_d fbc_d] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p
alogic [rst_n_d fbc_d] [mod1_d mod0_d half3_d half2_d half1_d half0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["$SIGNOFF_DIR/logic.vvp" "+nfrac=$NFRAC"] delay=50p
aout [mod1_d mod0_d half3_d half2_d half1_d half0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [mod1 mod0 half3 half2 half1 half0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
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

# run_stopped NAME: a run that stops and resumes, which leaves "simulation interrupted" in its log
run_stopped() {
    rm -f "$SIGNOFF_DIR/$1.step.txt"
    (cd "$SIGNOFF_DIR" && ngspice -b "$1.sp" > "$1.log" 2>&1) || die "ngspice failed on $1.sp (see $SIGNOFF_DIR/$1.log)"
    if grep -E -q -i '^(error|.*fatal)|timestep too small|no simulations run|failed' "$SIGNOFF_DIR/$1.log"; then
        die "ngspice reported an error on $1.sp (see $SIGNOFF_DIR/$1.log)"
    fi
    awk '$1 == "step" { print $2 }' "$SIGNOFF_DIR/$1.step.txt" 2>/dev/null
}

rm -f "$SIGNOFF_DIR/settle.settling.txt"
step_edge=$(run_stopped settle)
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

# ten-cycle run: the whole transistor deck from the locked C1, the bias at its operating point
TRIM_NET=$(awk '$1 ~ /^[Xx]track/ { print $(NF - 1) }' circuits/tonra.sp)
TRIM_IC=
[ -z "$TRIM_NET" ] || TRIM_IC="v(xtonra.$TRIM_NET)=$(awk '$1 == "vpre" { print $2 }' "$PARAMS")"
TEN_WEIGHTS=$(weights xtonra.)
TEN_SAVED="v(ref) v(xtonra.fba) v(xtonra.fbb) v(xtonra.ck) v(ckout) v(xtonra.vctrl) v(xtonra.xlpf.zero) v(vdd) i(vdd) $(echo "$TEN_WEIGHTS" | tr ',' ' ')"
{
    cat <<DECK
* tonra loop on transistors, ten reference cycles from lock, corner $CORNER, nfrac $NFRAC
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/tonra.sp

* the run starts from the preset state with no operating point, which the TSPC flops lack
Vdd vdd 0 {vdd}
Vss vss 0 0
* started in the control section
$(reference 1)

* static codes from the register block
Xtonra vdd vss en ref refb $(band_levels "$BAND")$(levels "$GAIN" 3)vss vss pre hold cnt_en
+ mod1 mod0 half3 half2 half1 half0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ fbc q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ckout tonra
Ven en 0 {vdd}
Vpre pre 0 0
Vhold hold 0 0
Vcnt cnt_en 0 0
Cadc ckout vss 50f

$(modulator)

* C1 and vctrl where the settling run locked, the ring in mid-swing, the bias at its operating
* point, and the tracking path's integrator at vpre, its balance
.ic v(xtonra.vctrl)=$locked_c1 v(xtonra.xlpf.zero)=$locked_c1 v(xtonra.dmy)=$locked_c1 $TRIM_IC
+ $(ring_ic xtonra. "$VS_PRESET")
+ $(bias_ic xtonra.)
.save $TEN_SAVED
.tran 4p $(calc "$FB_AFTER + 3 * $TREF + $TEN_CYCLES * $TREF + 1e-9") 0 4p uic

.control
set wr_singlescale
set wr_vecnames
$(place_reference xtonra. ten "$SPAN")
delete all
resume
wrdata ten.txt $TEN_SAVED
.endc
.end
DECK
} > "$SIGNOFF_DIR/ten.sp"

ten_edge=$(run_stopped ten)
[ -n "$ten_edge" ] || die "the ten-cycle run did not start its reference (see $SIGNOFF_DIR/ten.log)"
ten_end=$(calc "$ten_edge + $TEN_CYCLES * $TREF")
meas span "$SIGNOFF_DIR/ten.txt" --to "$ten_end" > /dev/null
meas trace "$SIGNOFF_DIR/ten.txt" --ref "v(ref)" --fba "v(xtonra.fba)" --fbb "v(xtonra.fbb)" \
    --w-cols "$TEN_WEIGHTS" --fref "$FREF" --level "$LEVEL" --from "$(calc "$ten_edge - 50e-12")" \
    | awk -v cycles="$TEN_CYCLES" '$1 < cycles' > "$SIGNOFF_DIR/ten_trace.txt"
[ "$(wc -l < "$SIGNOFF_DIR/ten_trace.txt")" -eq "$TEN_CYCLES" ] || die "the ten-cycle run holds fewer than $TEN_CYCLES cycles"
ten_step_ps=$(awk '$1 == 0 { printf "%.3f", $3 * 1e12 }' "$SIGNOFF_DIR/ten_trace.txt")

# count: ck periods from the first FBA edge after the reference starts to the one ten later
fba_edges=$(meas edges "$SIGNOFF_DIR/ten.txt" "v(xtonra.fba)" --level "$LEVEL" --edge rise --from "$ten_edge" \
    | figure edge | head -$((TEN_CYCLES + 1)))
first_fba=$(echo "$fba_edges" | head -1)
last_fba=$(echo "$fba_edges" | tail -1)
[ "$(echo "$fba_edges" | wc -l)" -eq $((TEN_CYCLES + 1)) ] || die "fewer than $((TEN_CYCLES + 1)) FBA edges in the ten-cycle run"
ten_count=$(meas edges "$SIGNOFF_DIR/ten.txt" "v(xtonra.ck)" --level "$LEVEL" --edge rise \
    --from "$first_fba" --to "$last_fba" | figure edge | wc -l)

meas power "$SIGNOFF_DIR/ten.txt" --v "v(vdd)" --i "i(vdd)" --from "$ten_edge" --to "$ten_end" > "$SIGNOFF_DIR/power.txt"

grep -E '^power_mw = ' "$SIGNOFF_DIR/power.txt"
echo "ten_count = $ten_count"
echo "ten_count_error = $(calc "$ten_count - $TEN_CYCLES * $NFRAC")"
echo "ten_step_ps = $ten_step_ps"
echo "ten_correction_pct = $("$MODEL" correction "$SIGNOFF_DIR/ten_trace.txt" --cycles "$TEN_CYCLES" | figure correction_pct)"
children_cpu > "$SIGNOFF_DIR/cpu.txt"
echo "cpu_s = $(cat "$SIGNOFF_DIR/cpu.txt")"
echo "finfet_devices = $(grep -c '^[Nn]' "$SIGNOFF_NETLIST")"
