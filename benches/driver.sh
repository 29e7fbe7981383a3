#!/bin/sh
set -eu
. benches/common.sh
bench_setup

LEVEL=$(awk -v v="$VDD" 'BEGIN { printf "%.4f", v / 2 }')
LOW=$(awk -v v="$VDD" 'BEGIN { printf "%.4f", 0.2 * v }')
UPPER=$(awk -v v="$VDD" 'BEGIN { printf "%.4f", 0.6 * v }')
VPRE=0.35

# vbpv of the bias at gain code 011 and psel 00, and its output resistance
cat > "$SIGNOFF_DIR/bias.sp" <<DECK
* bias operating point, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vdd vss vdd vss vdd vdd vss vss vbn vbp vbpv vpre bias
Iprobe 0 vbpv dc 0 ac 1

.control
op
let vbpv_op = v(vbpv)
print vbpv_op
ac lin 1 1k 1k
let rbpv_op = real(v(vbpv))
print rbpv_op
.endc
.end
DECK
run_spice bias.sp
VBPV=$(figure vbpv_op < "$SIGNOFF_DIR/bias.log") || die "no vbpv in the bias deck"
RBPV=$(figure rbpv_op < "$SIGNOFF_DIR/bias.log") || die "no vbpv resistance in the bias deck"
awk -v v="$VBPV" -v r="$RBPV" 'BEGIN { exit !(v > 0.1 && v < 0.7 && r > 1 && r < 1e5) }' \
    || die "vbpv of $VBPV V behind $RBPV ohm is not an operating point"

# common part of every deck: vbpv, oscillator at vpre, buffer and its loads
# (supplies ramp from zero, as in the oscillator bench)
write_head() {
    cat <<DECK
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 pwl(0 0 100p {vdd})
Vdrv vdd_drv 0 pwl(0 0 100p {vdd})
Vss vss 0 0

* vbpv at the bias's operating point behind its output resistance, which holds to 1 GHz.
* The ring draws no dc from vbpv, and the static bias block took a third of the deck's time.
Vbpv vbpv_op 0 pwl(0 0 100p $VBPV)
Rbpv vbpv_op vbpv $RBPV
Cw_vbpv vbpv vss {1f*wire_scale}

Vctl vctrl_src 0 $VPRE
Rctl vctrl_src vctrl 1.6k
Cw_vctrl vctrl vss {1f*wire_scale}

* the ring and its loads as in benches/decks/ring.sp, which is not included because its
* driver shares vdd with the ring, and power_mw needs the driver on a supply of its own
Xvco vdd vss vdd vdd vctrl vbpv cc1 cc0
+ bt14 bt13 bt12 bt11 bt10 bt9 bt8 bt7 bt6 bt5 bt4 bt3 bt2 bt1 bt0 outp outn vco
Xbuf vdd vss outp outn ck ckb vco_buf
Cw_outp outp vss {1f*wire_scale}
Cw_outn outn vss {1f*wire_scale}
Cw_ck ck vss {2f*wire_scale}
Cw_ckb ckb vss {2f*wire_scale}

* clock gates of the divider and counter (33 fins on ck, 6 on ckb)
Nload_ckp load_ck ck vdd vdd pmos_rvt l=21n nfin=17 asej=2.38e-14 adej=2.38e-14 psej=1.018e-06 pdej=1.018e-06
Nload_ckn load_ck ck vss vss nmos_rvt l=21n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-07 pdej=9.64e-07
Nload_ckbp load_ckb ckb vdd vdd pmos_rvt l=21n nfin=3 asej=4.2e-15 adej=4.2e-15 psej=2.62e-07 pdej=2.62e-07
Nload_ckbn load_ckb ckb vss vss nmos_rvt l=21n nfin=3 asej=4.2e-15 adej=4.2e-15 psej=2.62e-07 pdej=2.62e-07
Cw_load_ck load_ck vss {1f*wire_scale}
Cw_load_ckb load_ckb vss {1f*wire_scale}
$(coarse_sources "$COARSE")
DECK
}

# settled FILE DATA FIRST WINDOW NAME: the ring ran within SETTLED % of its first window's
# frequency over the ns before it
SETTLED=0.5
settled() {
    early=$(awk -v f="$3" 'BEGIN { print f - 1 "e-9" }')
    "$MEAS" freq "$2" v\(ck\) --level "$LEVEL" --from "$early" --to "${3}e-9" > "$1.early" \
        || die "the ring in $5 had not started by $early s"
    "$MEAS" freq "$2" v\(ck\) --level "$LEVEL" --from "${3}e-9" \
        --to "$(awk -v f="$3" -v w="$4" 'BEGIN { print f + w "e-9" }')" > "$1.first" \
        || die "no frequency in the first window of $5"
    early_freq=$(figure freq_ghz < "$1.early") || die "no frequency before the first window of $5"
    first_freq=$(figure freq_ghz < "$1.first") || die "no frequency in the first window of $5"
    change=$(awk -v a="$early_freq" -v b="$first_freq" \
        'BEGIN { d = 100 * (a / b - 1); printf "%.4f", d < 0 ? -d : d }')
    awk -v d="$change" -v s="$SETTLED" 'BEGIN { exit !(d <= s) }' \
        || die "the ring in $5 was still settling at $3 ns ($change % in 1 ns)"
}

# coarse code: the logic's choice from the ring at code 1, band 8 and vpre over 1 ns at 16 ns
COARSE=1
{
    echo "* coarse calibration at vpre, corner $CORNER"
    write_head
    echo "Xdrv vdd_drv vss ck out drv"
    echo "Cw_out out vss {10f*wire_scale}"
    echo ".include $ROOT/benches/decks/adc_load.sp"
    echo "Xadc out vss adc_load"
    band_sources 8
    echo ".tran 4p 17n 0 4p"
    echo ".control"
    echo "run"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata coarse.dat v(ck)"
    echo ".endc"
    echo ".end"
} > "$SIGNOFF_DIR/coarse.sp"
run_spice coarse.sp
"$MEAS" span "$SIGNOFF_DIR/coarse.dat" --to 17e-9 > /dev/null || die "the coarse calibration stopped before 17 ns"
settled "$SIGNOFF_DIR/coarse" "$SIGNOFF_DIR/coarse.dat" 16 1 "the coarse calibration"
COARSE=$(coarse_choice "$(awk -v f="$first_freq" 'BEGIN { printf "%.6e", f * 1e9 }')" "$VPRE") || die "no coarse code"
echo "coarse_code = $COARSE"

# band search: step from band 15 down to band 0 at vpre, one segment at a time. The first
# window opens at 16 ns, when the ring alone is within 0.02 % of its final frequency.
FIRST=16
SETTLE=1.5
WINDOW=1
TSTOP=$(awk -v f="$FIRST" -v s="$SETTLE" -v w="$WINDOW" 'BEGIN { print f + w + 15 * (s + w) }')
deck="$SIGNOFF_DIR/search.sp"
{
    echo "* band search at vpre, corner $CORNER"
    write_head
    echo "Xdrv vdd_drv vss ck out drv"
    echo "Cw_out out vss {10f*wire_scale}"
    echo ".include $ROOT/benches/decks/adc_load.sp"
    echo "Xadc out vss adc_load"
    for k in 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
        on=$(awk -v f="$FIRST" -v s="$SETTLE" -v w="$WINDOW" -v k="$k" 'BEGIN { printf "%.3f", f + w + (14 - k) * (s + w) }')
        echo "Vbt$k bt$k 0 pwl(0 0 ${on}n 0 $(awk -v t="$on" 'BEGIN { printf "%.3f", t + 0.02 }')n {vdd})"
    done
    echo ".tran 4p ${TSTOP}n 0 4p"
    echo ".control"
    echo "run"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata search.dat v(ck)"
    echo ".endc"
    echo ".end"
} > "$deck"
run_spice search.sp
children_cpu > "$SIGNOFF_DIR/search.cpu"
"$MEAS" span "$SIGNOFF_DIR/search.dat" --to "${TSTOP}e-9" > /dev/null || die "band search stopped before ${TSTOP} ns"
settled "$SIGNOFF_DIR/search" "$SIGNOFF_DIR/search.dat" "$FIRST" "$WINDOW" "the band search"

table="$SIGNOFF_DIR/search.txt"
: > "$table"
band=15
while [ "$band" -ge 0 ]; do
    from=$(awk -v f="$FIRST" -v s="$SETTLE" -v w="$WINDOW" -v b="$band" 'BEGIN {
        if (b == 15) print f "e-9"; else print f + w + (14 - b) * (s + w) + s "e-9" }')
    to=$(awk -v f="$FIRST" -v s="$SETTLE" -v w="$WINDOW" -v b="$band" 'BEGIN { print f + w + (15 - b) * (s + w) "e-9" }')
    "$MEAS" freq "$SIGNOFF_DIR/search.dat" v\(ck\) --level "$LEVEL" --from "$from" --to "$to" > "$SIGNOFF_DIR/search.freq" \
        || die "no frequency in band $band"
    freq=$(figure freq_ghz < "$SIGNOFF_DIR/search.freq") || die "no frequency in band $band"
    echo "$band $freq" >> "$table"
    band=$((band - 1))
done

nearest() {
    awk -v target="$1" 'function abs(x) { return x < 0 ? -x : x }
        NR == 1 || abs($2 - target) < best { best = abs($2 - target); band = $1 }
        END { print band }' "$table"
}
BANDS="$(nearest 4.0) $(nearest 4.8)"

# driver into the sampling load at both bands; 1 ps steps for 20-80 % edges.
# One deck switches to the second band 3 ns before its window, so the start-up is run once.
FIRST=16
WINDOW=3
GAP=3
SECOND=$(awk -v f="$FIRST" -v w="$WINDOW" -v g="$GAP" 'BEGIN { print f + w + g }')
TSTOP=$(awk -v s="$SECOND" -v w="$WINDOW" 'BEGIN { print s + w }')
set -- $BANDS
first_band=$1 second_band=$2
switch=$(awk -v f="$FIRST" -v w="$WINDOW" 'BEGIN { printf "%.3f", f + w }')
switch_end=$(awk -v t="$switch" 'BEGIN { printf "%.3f", t + 0.02 }')
name=drive
deck="$SIGNOFF_DIR/$name.sp"
{
    echo "* driver at bands $first_band and $second_band, corner $CORNER"
    write_head
    echo "Xdrv vdd_drv vss ck out drv"
    echo "Cw_out out vss {10f*wire_scale}"
    echo ".include $ROOT/benches/decks/adc_load.sp"
    echo "Xadc out vss adc_load"
    for k in 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
        before=$([ "$k" -ge "$first_band" ] && echo 1 || echo 0)
        after=$([ "$k" -ge "$second_band" ] && echo 1 || echo 0)
        case $before$after in
            11) echo "Vbt$k bt$k 0 pwl(0 0 100p {vdd})" ;;
            10) echo "Vbt$k bt$k 0 pwl(0 0 100p {vdd} ${switch}n {vdd} ${switch_end}n 0)" ;;
            01) echo "Vbt$k bt$k 0 pwl(0 0 ${switch}n 0 ${switch_end}n {vdd})" ;;
            *) echo "Vbt$k bt$k 0 0" ;;
        esac
    done
    echo ".tran 1p ${TSTOP}n 0 1p"
    echo ".control"
    echo "run"
    echo "let upper = v(out) - $UPPER"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata $name.dat v(out) upper v(vdd_drv) i(vdrv) v(ck)"
    echo ".endc"
    echo ".end"
} > "$deck"
run_spice "$name.sp"
children_cpu > "$SIGNOFF_DIR/$name.cpu"
data="$SIGNOFF_DIR/$name.dat"
"$MEAS" span "$data" --to "${TSTOP}e-9" > /dev/null || die "$name stopped before ${TSTOP} ns"

results="$SIGNOFF_DIR/driver.txt"
: > "$results"
for window in "$first_band $FIRST" "$second_band $SECOND"; do
    set -- $window
    band=$1 open=$2
    tag="$SIGNOFF_DIR/$(printf 'drive%02d_%s' "$band" "$open")"
    settled "$tag" "$data" "$open" "$WINDOW" "band $band"

    # 20-80 %: the rise runs from out at 20 % to upper (out less 60 %) at 20 %, the fall the other way
    from="${open}e-9"
    to="$(awk -v t="$open" -v w="$WINDOW" 'BEGIN { print t + w }')e-9"
    "$MEAS" delay "$data" v\(out\) upper --level "$LOW" --edge-a rise --edge-b rise --from "$from" --to "$to" > "$tag.rise" \
        || die "no rising edges at the load in band $band"
    "$MEAS" delay "$data" upper v\(out\) --level "$LOW" --edge-a fall --edge-b fall --from "$from" --to "$to" > "$tag.fall" \
        || die "no falling edges at the load in band $band"
    "$MEAS" duty "$data" v\(out\) --level "$LEVEL" --from "$from" --to "$to" > "$tag.duty" \
        || die "no duty cycle at the load in band $band"
    "$MEAS" freq "$data" v\(out\) --level "$LEVEL" --from "$from" --to "$to" > "$tag.freq" \
        || die "no frequency at the load in band $band"

    # power over whole periods, so the phase of the window does not bias it
    "$MEAS" edges "$data" v\(out\) --level "$LEVEL" --edge rise --from "$from" --to "$to" > "$tag.edges" \
        || die "no rising edges at the load in band $band"
    first_edge=$(awk '$1 == "edge" { print $3; exit }' "$tag.edges")
    last_edge=$(awk '$1 == "edge" { t = $3 } END { print t }' "$tag.edges")
    "$MEAS" power "$data" --v v\(vdd_drv\) --i i\(vdrv\) --from "$first_edge" --to "$last_edge" > "$tag.power" \
        || die "no driver power in band $band"
    rise=$(figure delay_max_ps < "$tag.rise") || die "no rise time in band $band"
    fall=$(figure delay_max_ps < "$tag.fall") || die "no fall time in band $band"
    duty=$(figure duty_pct < "$tag.duty") || die "no duty cycle in band $band"
    freq=$(figure freq_ghz < "$tag.freq") || die "no frequency in band $band"
    power=$(figure power_mw < "$tag.power") || die "no driver power in band $band"
    echo "$band $freq $rise $fall $duty $power" >> "$results"
done

# slowest edge and the duty cycle furthest from 50 % over both bands;
# power at the faster band
awk 'function abs(x) { return x < 0 ? -x : x }
{
    if ($3 > edge) edge = $3
    if ($4 > edge) edge = $4
    if (NR == 1 || abs($5 - 50) > abs(duty - 50)) duty = $5
    if ($2 > fastest) { fastest = $2; power = $6 }
    n++
}
END {
    if (n != 2) { print "error: expected two bands" > "/dev/stderr"; exit 1 }
    printf "transition_ps = %.2f\n", edge
    printf "duty_pct = %.2f\n", duty
    printf "power_mw = %.4f\n", power
}' "$results" || die "driver results incomplete"

( cd "$SIGNOFF_DIR" && cat search.cpu drive.cpu ) | awk '{ t[NR] = $1 } END {
    printf "search_cpu_s = %.1f\ndrive_cpu_s = %.1f\n", t[1], t[2] - t[1] }'
children_cpu > "$SIGNOFF_DIR/all.cpu"
echo "cpu_s = $(cat "$SIGNOFF_DIR/all.cpu")"
