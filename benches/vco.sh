#!/bin/sh
set -eu
. benches/common.sh
bench_setup

SEEDS=${SIGNOFF_MISMATCH_SEEDS:?}
AVT=${SIGNOFF_AVT_MV_UM:?}
TEMP=${SIGNOFF_TEMP:?}
LEVEL=$(awk -v v="$VDD" 'BEGIN { printf "%.4f", v / 2 }')

usable_window
LOW=$WINDOW_LOW
HIGH=$WINDOW_HIGH

# three vctrl points per band: the ends of the usable window and vpre (0.35 V)
POINTS="$LOW 0.3500 $HIGH"
COUNT=3

# times in ns. Every deck runs several bands in turn; each point settles for 2 ns and is
# measured over 1.5 ns. At ss the bias takes about 18 ns to settle after the supply ramp
# (its long mirrors load the core), so every deck checks that the 1.5 ns before its first
# window ran at the same frequency as the window.
FIRST=20
SETTLE=2
WINDOW=1.5
SETTLED=0.5

# figure FILE NAME: the value of NAME in a file of 'name = number' lines
figure() {
    awk -v n="$2" '$1 == n && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }' "$1"
}

# header_at TEMP: the corner's header at another temperature
header_at() {
    grep -q '^\.temp ' "$SIGNOFF_HEADER" || die "no .temp line in $SIGNOFF_HEADER"
    sed "s/^\.temp .*/.temp $1/" "$SIGNOFF_HEADER" > "$SIGNOFF_DIR/header_t$1.spice"
}

# bias_deck NAME CELLS CODES: operating points of the bias at each gain code with psel
# 00, 01 and 10, and the currents of copies of the devices that it feeds (a pdpi unit tail
# with 0.2 V across it, a pdpi load at vdd/2, the ring's fixed source at 0.28 V). Every
# op makes a new plot, so each value is printed before the next op.
bias_deck() {
    name=$1 cells=$2 codes=$3
    {
        cat <<DECK
* bias operating points, $name, corner $CORNER
.include $SIGNOFF_HEADER
.include $cells

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vgain2 gain2 0 0
Vgain1 gain1 0 0
Vgain0 gain0 0 0
Vpsel1 psel1 0 0
Vpsel0 psel0 0 0
Xbias vdd vss en gain2 gain1 gain0 psel1 psel0 vbn vbp vbpv vpre bias

* copies, on their own supply
Vcopy vdd_copy 0 {vdd}
Ntail tail vbn vss vss nmos_rvt l=336n nfin=16 asej=2.24e-14 adej=2.24e-14 psej=9.64e-7 pdej=9.64e-7
Vtail tail 0 0.2
Nload load vbp vdd_copy vdd_copy pmos_lvt l=84n nfin=8 asej=1.12e-14 adej=1.12e-14 psej=5.32e-7 pdej=5.32e-7
Vload load 0 {vdd / 2}
Nring ring vbpv vdd_copy vdd_copy pmos_slvt l=168n nfin=448 asej=6.272e-13 adej=6.272e-13 psej=2.429e-05 pdej=2.429e-05
Vring ring 0 0.28

.control
DECK
        for code in $codes; do
            awk -v c="$code" -v v="$VDD" 'BEGIN {
                printf "alter vgain2 dc=%s\nalter vgain1 dc=%s\nalter vgain0 dc=%s\n", int(c / 4) % 2 * v, int(c / 2) % 2 * v, c % 2 * v
                printf "alter vpsel1 dc=0\nalter vpsel0 dc=0\nop\n"
                printf "let tail_c%d = -i(vtail)\nlet load_c%d = i(vload)\nlet ring_c%d = i(vring)\n", c, c, c
                printf "let supply_c%d = -i(vdd)\nlet vpre_c%d = v(vpre)\n", c, c
                printf "print tail_c%d load_c%d ring_c%d supply_c%d vpre_c%d\n", c, c, c, c, c
                printf "alter vpsel0 dc=%s\nop\nlet up_c%d = v(vpre)\nprint up_c%d\n", v, c, c
                printf "alter vpsel0 dc=0\nalter vpsel1 dc=%s\nop\nlet down_c%d = v(vpre)\nprint down_c%d\n", v, c, c
            }'
        done
        printf '.endc\n.end\n'
    } > "$SIGNOFF_DIR/$name.sp"
    run_spice "$name.sp"
    for code in $codes; do
        for item in tail load ring supply vpre up down; do
            figure "$SIGNOFF_DIR/$name.log" "${item}_c$code" > /dev/null || die "$name gave no ${item}_c$code"
        done
    done
}

# slot K starts at FIRST - SETTLE + K * (SETTLE + WINDOW); its window is the last WINDOW ns
slot() {
    awk -v f="$FIRST" -v s="$SETTLE" -v w="$WINDOW" -v k="$1" -v end="${2:-}" 'BEGIN {
        start = f - s + k * (s + w)
        printf "%.3f", end == "end" ? start + s + w : start }'
}

# write_deck NAME HEADER CELLS BANDS...: one run through the bands, COUNT vctrl points each,
# upward in the first band and downward in the next, so that vctrl holds at a band change
write_deck() {
    name=$1 header=$2 cells=$3
    shift 3
    bands="$*"
    slots=$(( $# * COUNT ))
    tstop=$(slot "$slots")
    deck="$SIGNOFF_DIR/$name.sp"
    pwl=$(awk -v points="$POINTS" -v n="$slots" -v f="$FIRST" -v s="$SETTLE" -v w="$WINDOW" '
        function point(k,    i) { i = k % count; return int(k / count) % 2 ? v[count - i] : v[i + 1] }
        BEGIN {
            count = split(points, v, " ")
            line = "0 " point(0)
            for (k = 1; k < n; k++) {
                t = f - s + k * (s + w)
                line = line sprintf(" %.3fn %s %.3fn %s", t, point(k - 1), t + 0.02, point(k))
            }
            print line
        }')
    cat > "$deck" <<DECK
* oscillator bands $bands, $name, corner $CORNER
.include $header
.include $cells

* supplies ramp from zero: the operating point of the buffered ring with its
* mid-rail inverter chains does not converge in the osdi models
Vvco vdd_vco 0 pwl(0 0 100p {vdd})
Vbuf vdd_buf 0 pwl(0 0 100p {vdd})
Vaux vdd 0 pwl(0 0 100p {vdd})
Vss vss 0 0

* bias: enabled, gain code 011, psel 00
Xbias vdd vss vdd vss vdd vdd vss vss vbn vbp vbpv vpre bias
Cw_vbn vbn vss {1f*wire_scale}
Cw_vbp vbp vss {1f*wire_scale}
Cw_vbpv vbpv vss {1f*wire_scale}
Cw_vpre vpre vss {1f*wire_scale}

* vctrl from a source behind the filter's series resistor
Vctl vctrl_src 0 pwl($pwl)
Rctl vctrl_src vctrl 1.6k
Cw_vctrl vctrl vss {1f*wire_scale}

Xvco vdd_vco vss vdd vctrl vbpv
+ bt14 bt13 bt12 bt11 bt10 bt9 bt8 bt7 bt6 bt5 bt4 bt3 bt2 bt1 bt0 outp outn vco
Xbuf vdd_buf vss outp outn ck ckb vco_buf
Cw_outp outp vss {1f*wire_scale}
Cw_outn outn vss {1f*wire_scale}
Cw_ck ck vss {2f*wire_scale}
Cw_ckb ckb vss {2f*wire_scale}

* next stages: the clock gates of the divider (33 fins on ck, 4 on ckb),
* the counter (2 on ck) and the driver (4 on ck)
Nload_ckp load_ck ck vdd vdd pmos_rvt l=21n nfin=20 asej=2.8e-14 adej=2.8e-14 psej=1.18e-6 pdej=1.18e-6
Nload_ckn load_ck ck vss vss nmos_rvt l=21n nfin=19 asej=2.66e-14 adej=2.66e-14 psej=1.126e-6 pdej=1.126e-6
Nload_ckbp load_ckb ckb vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nload_ckbn load_ckb ckb vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Cw_load_ck load_ck vss {1f*wire_scale}
Cw_load_ckb load_ckb vss {1f*wire_scale}

* band thermometer, bt[k] high for k >= band, one band every $COUNT slots
DECK
    for k in 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
        awk -v k="$k" -v bands="$bands" -v count="$COUNT" -v f="$FIRST" -v s="$SETTLE" -v w="$WINDOW" 'BEGIN {
            n = split(bands, band, " ")
            level = (k >= band[1]) ? "{vdd}" : "0"
            line = sprintf("Vbt%d bt%d 0 pwl(0 0 100p %s", k, k, level)
            for (j = 2; j <= n; j++) {
                next_level = (k >= band[j]) ? "{vdd}" : "0"
                if (next_level == level) continue
                t = f - s + (j - 1) * count * (s + w)
                line = line sprintf(" %.3fn %s %.3fn %s", t, level, t + 0.02, next_level)
                level = next_level
            }
            print line ")"
        }'
    done >> "$deck"
    cat >> "$deck" <<DECK

.tran 4p ${tstop}n 0 4p
.control
run
set wr_singlescale
set wr_vecnames
wrdata $name.dat v(ck) v(vctrl) v(vdd_vco) i(vvco) v(vdd_buf) i(vbuf)
.endc
.end
DECK
}

# run_deck NAME HEADER CELLS BANDS...: one line per band on stdout,
# 'band v f v f v f pvco pbuf', the powers at vpre
run_deck() {
    name=$1
    write_deck "$@"
    shift 3
    run_spice "$name.sp"
    data="$SIGNOFF_DIR/$name.dat"
    tstop=$(slot $(( $# * COUNT )))
    "$MEAS" span "$data" --to "${tstop}e-9" > /dev/null || die "$name stopped before ${tstop} ns"

    # the ring must have settled before the first window
    early=$(awk -v f="$FIRST" -v w="$WINDOW" 'BEGIN { print f - w "e-9" }')
    "$MEAS" freq "$data" v\(ck\) --level "$LEVEL" --from "$early" --to "${FIRST}e-9" > "$SIGNOFF_DIR/$name.early" \
        || die "the ring in $name had not started by $early s"
    early=$(figure "$SIGNOFF_DIR/$name.early" freq_ghz) || die "the ring in $name had not started"

    k=0
    for band in "$@"; do
        set -- $POINTS
        [ $(( k / COUNT % 2 )) -eq 0 ] || set -- $(echo "$POINTS" | awk '{ for (i = NF; i > 0; i--) printf "%s ", $i }')
        : > "$SIGNOFF_DIR/$name.points"
        for v in "$@"; do
            from=$(slot "$k")
            from=$(awk -v t="$from" -v s="$SETTLE" 'BEGIN { print t + s "e-9" }')
            to=$(slot "$k" end)e-9
            "$MEAS" freq "$data" v\(ck\) --level "$LEVEL" --from "$from" --to "$to" > "$SIGNOFF_DIR/$name.freq" \
                || die "no frequency in $name, band $band at vctrl $v"
            freq=$(figure "$SIGNOFF_DIR/$name.freq" freq_ghz) || die "no frequency in $name, band $band at vctrl $v"
            if [ "$k" -eq 0 ]; then
                change=$(awk -v a="$early" -v b="$freq" 'BEGIN { d = 100 * (a / b - 1); printf "%.4f", d < 0 ? -d : d }')
                awk -v d="$change" -v s="$SETTLED" 'BEGIN { exit !(d <= s) }' \
                    || die "the ring in $name was still settling at ${FIRST} ns ($change % in ${WINDOW} ns)"
                echo "$name $change" >> "$SIGNOFF_DIR/settling.txt"
            fi
            echo "$v $freq" >> "$SIGNOFF_DIR/$name.points"
            if [ "$v" = 0.3500 ]; then
                "$MEAS" power "$data" --v v\(vdd_vco\) --i i\(vvco\) --from "$from" --to "$to" > "$SIGNOFF_DIR/$name.pvco" \
                    || die "no oscillator power in $name, band $band"
                "$MEAS" power "$data" --v v\(vdd_buf\) --i i\(vbuf\) --from "$from" --to "$to" > "$SIGNOFF_DIR/$name.pbuf" \
                    || die "no buffer power in $name, band $band"
                pvco=$(figure "$SIGNOFF_DIR/$name.pvco" power_mw) || die "no oscillator power in $name"
                pbuf=$(figure "$SIGNOFF_DIR/$name.pbuf" power_mw) || die "no buffer power in $name"
            fi
            k=$((k + 1))
        done
        line=$(sort -n "$SIGNOFF_DIR/$name.points" | awk -v b="$band" '{ line = line " " $1 " " $2 } END { print b line }')
        echo "$line $pvco $pbuf"
    done
}

: > "$SIGNOFF_DIR/settling.txt"

# bias, matched: gain ratios, calibration steps, the currents it feeds
bias_deck bias "$SIGNOFF_NETLIST" "0 1 2 3 4 5 6 7"
awk -f benches/vco_bias.awk -v vdd="$VDD" "$SIGNOFF_DIR/bias.log" || die "bias figures incomplete"

# bias under every fixed seed: worst change of each current, and the seeds with the
# lowest and highest ring current for the extreme bands
seed=1
: > "$SIGNOFF_DIR/seeds.txt"
while [ "$seed" -le "$SEEDS" ]; do
    mismatch_cells "$seed" "seed$seed" bias
    bias_deck "bias_seed$seed" "$SIGNOFF_DIR/seed$seed.cells" 3
    printf '%s' "$seed" >> "$SIGNOFF_DIR/seeds.txt"
    for item in tail load ring; do
        printf ' %s' "$(figure "$SIGNOFF_DIR/bias_seed$seed.log" "${item}_c3")" >> "$SIGNOFF_DIR/seeds.txt"
    done
    echo >> "$SIGNOFF_DIR/seeds.txt"
    seed=$((seed + 1))
done
matched=$(for item in tail load ring; do figure "$SIGNOFF_DIR/bias.log" "${item}_c3"; done | tr '\n' ' ')
awk -f benches/vco_seeds.awk -v matched="$matched" "$SIGNOFF_DIR/seeds.txt" > "$SIGNOFF_DIR/seeds.fig" \
    || die "seed figures incomplete"
cat "$SIGNOFF_DIR/seeds.fig"
slow_seed=$(figure "$SIGNOFF_DIR/seeds.fig" ring_slowest_seed) || die "no slowest seed"
fast_seed=$(figure "$SIGNOFF_DIR/seeds.fig" ring_fastest_seed) || die "no fastest seed"

# band table at the corner, in two decks
table="$SIGNOFF_DIR/bands.txt"
run_deck bands_low "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" 0 1 2 3 4 5 6 7 > "$table"
run_deck bands_high "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" 8 9 10 11 12 13 14 15 >> "$table"
awk -f benches/vco_bands.awk "$table" > "$SIGNOFF_DIR/bands.fig" || die "band table incomplete"
grep -v '^f[a-z]*_ghz = ' "$SIGNOFF_DIR/bands.fig" || true

# range with the extreme seeds' bias: the top of band 15 at the slowest, the bottom of
# band 0 at the fastest
run_deck seed_top "$SIGNOFF_HEADER" "$SIGNOFF_DIR/seed$slow_seed.cells" 15 > "$SIGNOFF_DIR/seed_top.txt"
run_deck seed_bottom "$SIGNOFF_HEADER" "$SIGNOFF_DIR/seed$fast_seed.cells" 0 > "$SIGNOFF_DIR/seed_bottom.txt"
awk -f benches/vco_range.awk "$SIGNOFF_DIR/bands.fig" "$SIGNOFF_DIR/seed_top.txt" "$SIGNOFF_DIR/seed_bottom.txt" \
    || die "range with the seeds incomplete"

# drift of a locked loop over -40 to 125 C: band tables at the other end of the range.
# A target in 4.0 to 4.8 GHz locks in the band whose vpre frequency is nearest, so only
# the bands with vpre within half a band step of that span are run.
case $(awk -v t="$TEMP" 'BEGIN { printf "%g", t }') in
    -40) others=125 ;;
    125) others=-40 ;;
    *) others="-40 125" ;;
esac
near=$(awk '$5 >= 3.88 && $5 <= 4.92 { printf "%s ", $1 }' "$table")
[ -n "$near" ] || die "no band runs at 3.88 to 4.92 GHz at vpre"
tables="$table"
for other in $others; do
    header_at "$other"
    run_deck "bands_t$other" "$SIGNOFF_DIR/header_t$other.spice" "$SIGNOFF_NETLIST" $near \
        > "$SIGNOFF_DIR/bands_t$other.txt"
    tables="$tables $SIGNOFF_DIR/bands_t$other.txt"
done

# at 25 C the two ends are compared with each other
set -- $tables
[ $# -eq 3 ] && shift
awk -f benches/vco_drift.awk -v low="$LOW" -v high="$HIGH" "$1" "$2" || die "drift figures incomplete"

awk '{ if ($2 > worst) worst = $2 } END { printf "vco_settling_pct = %.4f\n", worst }' "$SIGNOFF_DIR/settling.txt"
