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
# (its long mirrors load the core), so a deck with the bias in it opens its first window at
# FIRST_BIAS. A deck fed from the bias's operating point opens at FIRST_RING, when the ring
# alone is within 0.02 % of its final frequency. Every deck checks that the 1.5 ns before
# its first window ran at the same frequency as the window.
FIRST_BIAS=20
FIRST_RING=16
SETTLE=2
WINDOW=1.5
SETTLED=0.5

# figure FILE NAME: the value of NAME in a file of 'name = number' lines
figure() {
    awk -v n="$2" '$1 == n && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }' "$1"
}

# operating_vbpv LOG: 'VOLTS OHMS' of vbpv at gain code 011 from a bias deck's log
operating_vbpv() {
    volts=$(figure "$1" vbpv_c3) || die "no vbpv in $1"
    ohms=$(figure "$1" rbpv_c3) || die "no vbpv resistance in $1"
    awk -v v="$volts" -v r="$ohms" 'BEGIN { exit !(v > 0.1 && v < 0.7 && r > 1 && r < 1e5) }' \
        || die "vbpv of $volts V behind $ohms ohm in $1 is not an operating point"
    echo "$volts $ohms"
}

# header_at TEMP: the corner's header at another temperature
header_at() {
    grep -q '^\.temp ' "$SIGNOFF_HEADER" || die "no .temp line in $SIGNOFF_HEADER"
    sed "s/^\.temp .*/.temp $1/" "$SIGNOFF_HEADER" > "$SIGNOFF_DIR/header_t$1.spice"
}

# bias_deck NAME HEADER CELLS CODES: operating points of the bias at each gain code with
# psel 00, 01 and 10, and the currents of copies of the devices that it feeds (a pdpi unit
# tail with 0.2 V across it, a pdpi load at vdd/2, the ring's fixed source at 0.28 V), and
# vbpv with its output resistance at psel 00. Every op makes a new plot, so each value is
# printed before the next op.
bias_deck() {
    name=$1 header=$2 cells=$3 codes=$4
    {
        cat <<DECK
* bias operating points, $name, corner $CORNER
.include $header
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
Iprobe 0 vbpv dc 0 ac 1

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
                printf "let supply_c%d = -i(vdd)\nlet vpre_c%d = v(vpre)\nlet vbpv_c%d = v(vbpv)\n", c, c, c
                printf "print tail_c%d load_c%d ring_c%d supply_c%d vpre_c%d vbpv_c%d\n", c, c, c, c, c, c
                printf "ac lin 1 1k 1k\nlet rbpv_c%d = real(v(vbpv))\nprint rbpv_c%d\n", c, c
                printf "alter vpsel0 dc=%s\nop\nlet up_c%d = v(vpre)\nprint up_c%d\n", v, c, c
                printf "alter vpsel0 dc=0\nalter vpsel1 dc=%s\nop\nlet down_c%d = v(vpre)\nprint down_c%d\n", v, c, c
            }'
        done
        printf '.endc\n.end\n'
    } > "$SIGNOFF_DIR/$name.sp"
    run_spice "$name.sp"
    for code in $codes; do
        for item in tail load ring supply vpre vbpv rbpv up down; do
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

# slots BANDS...: the band, vctrl and trim of every slot, COUNT vctrl points a band, upward
# in the first band and downward in the next, so that vctrl holds at a band change. The
# trim is 'none' (no tracking cell in the deck).
slots() {
    awk -v points="$POINTS" -v bands="$*" 'BEGIN {
        count = split(points, v, " ")
        n = split(bands, band, " ")
        for (j = 1; j <= n; j++)
            for (i = 1; i <= count; i++)
                print band[j], (j % 2 ? v[i] : v[count + 1 - i]), "none"
    }'
}

# ends_slots VPRE BANDS...: each band at vpre with the trim at its upper end (trim at vss,
# most ring current), then at its lower end. The ring's fixed source follows its gate
# through a pass gate with a pole near 2 ns, so two unmeasured slots follow the step of the
# trim, and within a block only the band changes.
ends_slots() {
    vpre=$1
    shift
    awk -v vpre="$vpre" -v bands="$*" 'BEGIN {
        n = split(bands, band, " ")
        for (j = 1; j <= n; j++) print band[j], vpre, "up"
        for (i = 0; i < 2; i++) print band[n], vpre, "settle_down"
        for (j = n; j >= 1; j--) print band[j], vpre, "down"
    }'
}

# ring_block VCO BUF: the ring on supply VCO with pre high, as in band search, its buffer on BUF,
# and their next stages: the clock gates of the divider (31 fins on ck, 4 on ckb), the counter
# (2 on each) and the driver (4 on ck)
ring_block() {
    cat <<DECK
Xvco $1 vss vdd vdd vctrl vbpv cc1 cc0
+ bt14 bt13 bt12 bt11 bt10 bt9 bt8 bt7 bt6 bt5 bt4 bt3 bt2 bt1 bt0 outp outn vco
Xbuf $2 vss outp outn ck ckb vco_buf
Cw_outp outp vss {1f*wire_scale}
Cw_outn outn vss {1f*wire_scale}
Cw_ck ck vss {2f*wire_scale}
Cw_ckb ckb vss {2f*wire_scale}
Nload_ckp load_ck ck vdd vdd pmos_rvt l=21n nfin=19 asej=2.66e-14 adej=2.66e-14 psej=1.126e-06 pdej=1.126e-06
Nload_ckn load_ck ck vss vss nmos_rvt l=21n nfin=18 asej=2.52e-14 adej=2.52e-14 psej=1.072e-06 pdej=1.072e-06
Nload_ckbp load_ckb ckb vdd vdd pmos_rvt l=21n nfin=3 asej=4.2e-15 adej=4.2e-15 psej=2.62e-07 pdej=2.62e-07
Nload_ckbn load_ckb ckb vss vss nmos_rvt l=21n nfin=3 asej=4.2e-15 adej=4.2e-15 psej=2.62e-07 pdej=2.62e-07
Cw_load_ck load_ck vss {1f*wire_scale}
Cw_load_ckb load_ckb vss {1f*wire_scale}
DECK
}

# write_deck NAME HEADER CELLS SLOTS VBPV: one run through the slots of the file SLOTS, with
# the bias block in the deck (VBPV 'bias') or vbpv fed from 'VOLTS OHMS'. A slot's fourth field,
# where there is one, is its coarse code; otherwise the ring runs at COARSE.
write_deck() {
    name=$1 header=$2 cells=$3 slotfile=$4 vbpv=$5
    FIRST=$FIRST_RING
    [ "$vbpv" = bias ] && FIRST=$FIRST_BIAS
    count=$(wc -l < "$slotfile")
    tstop=$(slot "$count")
    deck="$SIGNOFF_DIR/$name.sp"
    bands=$(awk 'NR == 1 || $1 != last { printf "%s ", $1; last = $1 }' "$slotfile")
    pwl=$(awk -v f="$FIRST" -v s="$SETTLE" -v w="$WINDOW" '
        { v[NR - 1] = $2 }
        END {
            line = "0 " v[0]
            for (k = 1; k < NR; k++) {
                t = f - s + k * (s + w)
                line = line sprintf(" %.3fn %s %.3fn %s", t, v[k - 1], t + 0.02, v[k])
            }
            print line
        }' "$slotfile")
    cat > "$deck" <<DECK
* oscillator bands ${bands% }, $name, corner $CORNER
.include $header
.include $cells

* supplies ramp from zero: the operating point of the buffered ring with its
* mid-rail inverter chains does not converge in the osdi models
Vvco vdd_vco 0 pwl(0 0 100p {vdd})
Vbuf vdd_buf 0 pwl(0 0 100p {vdd})
Vaux vdd 0 pwl(0 0 100p {vdd})
Vss vss 0 0

DECK
    if [ "$vbpv" = bias ]; then
        cat >> "$deck" <<DECK
* bias: enabled, gain code 011, psel 00
Xbias vdd vss vdd vss vdd vdd vss vss vbn vbp vbpv vpre bias
Cw_vbn vbn vss {1f*wire_scale}
Cw_vbp vbp vss {1f*wire_scale}
Cw_vbpv vbpv vss {1f*wire_scale}
Cw_vpre vpre vss {1f*wire_scale}
DECK
    else
        cat >> "$deck" <<DECK
* vbpv at the bias's operating point (gain code 011, psel 00) behind its output
* resistance, which holds to 1 GHz. The ring draws no dc from vbpv, and the static bias
* block took a third of the deck's time.
Vbpv vbpv_op 0 pwl(0 0 100p ${vbpv% *})
Rbpv vbpv_op vbpv ${vbpv#* }
Cw_vbpv vbpv vss {1f*wire_scale}
DECK
    fi
    cat >> "$deck" <<DECK

* vctrl from a source behind the filter's series resistor
Vctl vctrl_src 0 pwl($pwl)
Rctl vctrl_src vctrl 1.6k
Cw_vctrl vctrl vss {1f*wire_scale}

$(ring_block vdd_vco vdd_buf)

* band thermometer, bt[k] high for k >= band
DECK
    for k in 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
        awk -v k="$k" -v f="$FIRST" -v s="$SETTLE" -v w="$WINDOW" '
            { band[NR - 1] = $1 }
            END {
                level = (k >= band[0]) ? "{vdd}" : "0"
                line = sprintf("Vbt%d bt%d 0 pwl(0 0 100p %s", k, k, level)
                for (i = 1; i < NR; i++) {
                    next_level = (k >= band[i]) ? "{vdd}" : "0"
                    if (next_level == level) continue
                    t = f - s + i * (s + w)
                    line = line sprintf(" %.3fn %s %.3fn %s", t, level, t + 0.02, next_level)
                    level = next_level
                }
                print line ")"
            }' "$slotfile"
    done >> "$deck"

    # coarse code, bit by bit
    for bit in 1 0; do
        awk -v bit="$bit" -v code="$COARSE" -v f="$FIRST" -v s="$SETTLE" -v w="$WINDOW" '
            function level(c) { return int(c / 2 ^ bit) % 2 ? "{vdd}" : "0" }
            { code_at[NR - 1] = NF >= 4 ? $4 : code }
            END {
                held = level(code_at[0])
                line = sprintf("Vcc%d cc%d 0 pwl(0 %s", bit, bit, held)
                for (i = 1; i < NR; i++) {
                    if (level(code_at[i]) == held) continue
                    t = f - s + i * (s + w)
                    line = line sprintf(" %.3fn %s %.3fn %s", t, held, t + 0.02, level(code_at[i]))
                    held = level(code_at[i])
                }
                print line ")"
            }' "$slotfile"
    done >> "$deck"

    # the tracking cell with its integrator node forced: trim at vss gives the most ring
    # current and at vdd the least
    if awk '$3 != "none" { found = 1 } END { exit !found }' "$slotfile"; then
        awk -v f="$FIRST" -v s="$SETTLE" -v w="$WINDOW" '
            function level(state) { return state ~ /down$/ ? "{vdd}" : state ~ /up$/ ? "0" : "" }
            { state[NR - 1] = $3 }
            END {
                held = level(state[0]); if (held == "") held = "0"
                trim = "0 " held
                for (k = 1; k < NR; k++) {
                    t = f - s + k * (s + w)
                    if (level(state[k]) != "" && level(state[k]) != held) {
                        trim = trim sprintf(" %.3fn %s %.3fn %s", t, held, t + 0.02, level(state[k]))
                        held = level(state[k])
                    }
                }
                printf "\n* tracking cell\n"
                printf "Xtrack vdd vss track_en vss vctrl vpre vbpv trim track\n"
                printf "Vtrack_en track_en 0 {vdd}\n"
                printf "Vtrim trim 0 pwl(%s)\n", trim
            }' "$slotfile" >> "$deck"
    fi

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

# run_deck NAME HEADER CELLS SLOTS VBPV: one line per slot on stdout, 'band vctrl trim freq', and
# the oscillator and buffer powers at 0.35 V with no tracking cell
run_deck() {
    name=$1 slotfile=$4
    write_deck "$@"
    run_spice "$name.sp"
    data="$SIGNOFF_DIR/$name.dat"
    tstop=$(slot "$(wc -l < "$slotfile")")
    "$MEAS" span "$data" --to "${tstop}e-9" > /dev/null || die "$name stopped before ${tstop} ns"

    # the ring must have settled before the first window
    early=$(awk -v f="$FIRST" -v w="$WINDOW" 'BEGIN { print f - w "e-9" }')
    "$MEAS" freq "$data" v\(ck\) --level "$LEVEL" --from "$early" --to "${FIRST}e-9" > "$SIGNOFF_DIR/$name.early" \
        || die "the ring in $name had not started by $early s"
    early=$(figure "$SIGNOFF_DIR/$name.early" freq_ghz) || die "the ring in $name had not started"

    k=0
    while read -r band v trim code; do
        case $trim in settle_*) k=$((k + 1)); continue ;; esac
        from=$(slot "$k")
        from=$(awk -v t="$from" -v s="$SETTLE" 'BEGIN { print t + s "e-9" }')
        to=$(slot "$k" end)e-9
        "$MEAS" freq "$data" v\(ck\) --level "$LEVEL" --from "$from" --to "$to" > "$SIGNOFF_DIR/$name.freq" \
            || die "no frequency in $name, band $band at vctrl $v, trim $trim"
        freq=$(figure "$SIGNOFF_DIR/$name.freq" freq_ghz) || die "no frequency in $name, band $band at vctrl $v"
        if [ "$k" -eq 0 ]; then
            change=$(awk -v a="$early" -v b="$freq" 'BEGIN { d = 100 * (a / b - 1); printf "%.4f", d < 0 ? -d : d }')
            awk -v d="$change" -v s="$SETTLED" 'BEGIN { exit !(d <= s) }' \
                || die "the ring in $name was still settling at ${FIRST} ns ($change % in ${WINDOW} ns)"
            echo "$name $change" >> "$SIGNOFF_DIR/settling.txt"
        fi
        pvco=- pbuf=-
        if [ "$v" = 0.3500 ] && [ "$trim" = none ]; then
            "$MEAS" power "$data" --v v\(vdd_vco\) --i i\(vvco\) --from "$from" --to "$to" > "$SIGNOFF_DIR/$name.pvco" \
                || die "no oscillator power in $name, band $band"
            "$MEAS" power "$data" --v v\(vdd_buf\) --i i\(vbuf\) --from "$from" --to "$to" > "$SIGNOFF_DIR/$name.pbuf" \
                || die "no buffer power in $name, band $band"
            pvco=$(figure "$SIGNOFF_DIR/$name.pvco" power_mw) || die "no oscillator power in $name"
            pbuf=$(figure "$SIGNOFF_DIR/$name.pbuf" power_mw) || die "no buffer power in $name"
        fi
        echo "$band $v $trim $freq $pvco $pbuf"
        k=$((k + 1))
    done < "$slotfile"
}

# band_table: the slot lines of run_deck with no tracking cell, as band lines
# 'band v f v f v f pvco pbuf' sorted by vctrl
band_table() {
    awk '$3 == "none" {
            if (!($1 in seen)) { seen[$1] = 1; order[++bands] = $1 }
            points[$1] = points[$1] " " $2 " " $4
            if ($5 != "-") power[$1] = $5 " " $6
        }
        END {
            for (j = 1; j <= bands; j++) {
                b = order[j]
                n = split(points[b], p, " ")
                for (i = 1; i <= n / 2; i++) { v[i] = p[2 * i - 1]; f[i] = p[2 * i] }
                for (i = 1; i <= n / 2; i++)
                    for (m = i + 1; m <= n / 2; m++)
                        if (v[m] + 0 < v[i] + 0) { t = v[i]; v[i] = v[m]; v[m] = t; t = f[i]; f[i] = f[m]; f[m] = t }
                line = b
                for (i = 1; i <= n / 2; i++) line = line " " v[i] " " f[i]
                print line " " power[b]
            }
        }' "$1"
}

# trim_table: the slot lines of run_deck with the trim at an end, as 'band vpre f_up f_down'
trim_table() {
    awk '$3 == "up" { up[$1] = $4; v[$1] = $2; if (!($1 in seen)) { seen[$1] = 1; order[++bands] = $1 } }
        $3 == "down" { down[$1] = $4 }
        END { for (j = 1; j <= bands; j++) { b = order[j]; print "band", b, v[b], up[b], down[b] } }' "$1"
}

# track_ops NAME HEADER: operating points of the bias and tracking cell with the ring
# source copy at 0.28 V. The integrator node is forced from vpre for the ota's gain, the
# steering slope and the node's capacitance (.ac at 10 kHz), and forced to the rails; then
# left free, held by pre, and run into each end by vctrl 20 mV off vpre. The ends and the
# trim 10 mV off vpre are reached by dc sweeps from the balanced state, because a cold
# operating point there does not converge at every corner (at ss, -40 C with the 24-fin hold
# gate, the op 10 mV off vpre found none).
# track_head TITLE HEADER CELLS: the bias, a copy of the ring's fixed source at 0.28 V, the
# cell enabled and vctrl at vpre, for the tracking cell's decks
track_head() {
    cat <<DECK
* $1, corner $CORNER
.include $2
.include $3

* 1 pS from every node to ground: without it the ota's operating point with the trim forced
* 10 mV off vpre does not converge at ff, -40 C with the passives at +20 %. It adds under a pA.
.options rshunt=1e12

Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vdd vss vdd vss vdd vdd vss vss vbn vbp vbpv vpre bias
Vcopy vdd_copy 0 {vdd}
Nring ring vbpv vdd_copy vdd_copy pmos_slvt l=168n nfin=448 asej=6.272e-13 adej=6.272e-13 psej=2.429e-05 pdej=2.429e-05
Vring ring 0 0.28
Ven track_en 0 {vdd}
Vctl vctrl vpre 0
DECK
}

track_ops() {
    name=$1 header=$2
    for mode in forced rails free; do
        {
            track_head "tracking cell operating points, $name $mode" "$header" "$SIGNOFF_NETLIST"
            case $mode in
                forced) cat <<DECK
Vpre pre 0 0
Xtrack vdd vss track_en pre vctrl vpre vbpv trim track
Vtrim trim vpre 0 ac 1
.control
alter ven dc=0
op
let ring_off = i(vring)
print ring_off
alter ven dc=$VDD
op
let ring_mid = i(vring)
let ota_mid = i(vtrim)
let vpre = v(vpre)
print ring_mid ota_mid vpre
dc vtrim 0 0.01 0.0025
meas dc ring_plus find i(vring) at=0.01
dc vtrim 0 -0.01 -0.0025
meas dc ring_minus find i(vring) at=-0.01
alter vctl dc=0.005
op
let ota_plus = i(vtrim)
print ota_plus
alter vctl dc=-0.005
op
let ota_minus = i(vtrim)
print ota_minus
alter vctl dc=0
ac lin 1 10k 10k
let cint = -imag(i(vtrim)) / (2 * pi * 10e3)
print cint
.endc
.end
DECK
                ;;
                rails) cat <<DECK
Vpre pre 0 0
Xtrack vdd vss track_en pre vctrl vpre vbpv trim track
Vtrim trim 0 0.35
.control
dc vtrim 0.35 -0.035 -0.035
meas dc ring_up find i(vring) at=0
dc vtrim 0.35 $(awk -v v="$VDD" 'BEGIN { printf "%.6f %.6f", v + (v - 0.35) / 10, (v - 0.35) / 10 }')
meas dc ring_down find i(vring) at=$VDD
.endc
.end
DECK
                ;;
                free) cat <<DECK
Vpre pre 0 {vdd}
Xtrack vdd vss track_en pre vctrl vpre vbpv trim track
.control
op
let ring_hold = i(vring)
let hold_mv = 1000 * (v(trim) - v(vpre))
print ring_hold hold_mv
alter vctl dc=-0.02
dc vpre $VDD $(awk -v v="$VDD" 'BEGIN { printf "%.6f %.6f", -v / 10, -v / 10 }')
meas dc ring_sat_up find i(vring) at=0
meas dc trim_sat_up find v(trim) at=0
alter vctl dc=0.02
dc vpre $VDD $(awk -v v="$VDD" 'BEGIN { printf "%.6f %.6f", -v / 10, -v / 10 }')
meas dc ring_sat_down find i(vring) at=0
meas dc trim_sat_down find v(trim) at=0
.endc
.end
DECK
                ;;
            esac
        } > "$SIGNOFF_DIR/${name}_$mode.sp"
        run_spice "${name}_$mode.sp"
    done
    cat "$SIGNOFF_DIR/${name}_forced.log" "$SIGNOFF_DIR/${name}_rails.log" "$SIGNOFF_DIR/${name}_free.log" |
        awk '$2 == "=" && $1 ~ /^(ring_|ota_|vpre$|cint$|hold_mv$|trim_sat_)/ { print $1, $2, $3 }' > "$SIGNOFF_DIR/$name.fig"
    for item in ring_off ring_mid ring_plus ring_minus ring_up ring_down ring_hold ring_sat_up ring_sat_down \
        ota_mid ota_plus ota_minus vpre cint hold_mv; do
        figure "$SIGNOFF_DIR/$name.fig" "$item" > /dev/null || die "$name gave no $item"
    done
}

: > "$SIGNOFF_DIR/settling.txt"

# bias, matched: gain ratios, calibration steps, the currents it feeds
bias_deck bias "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "0 1 2 3 4 5 6 7"
awk -f benches/vco_bias.awk -v vdd="$VDD" "$SIGNOFF_DIR/bias.log" || die "bias figures incomplete"

# bias under every fixed seed: worst change of each current, and the seeds with the
# lowest and highest ring current for the extreme bands
seed=1
: > "$SIGNOFF_DIR/seeds.txt"
while [ "$seed" -le "$SEEDS" ]; do
    mismatch_cells "$seed" "seed$seed" bias
    bias_deck "bias_seed$seed" "$SIGNOFF_HEADER" "$SIGNOFF_DIR/seed$seed.cells" 3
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
matched_vbpv=$(operating_vbpv "$SIGNOFF_DIR/bias.log")

# coarse code: band 8 at vpre at every code, the first at code 1, and the code that the logic
# picks from that one; coarse_points.txt holds the model's 'coarse CODE BAND VCTRL HZ' lines
COARSE=1
VPRE=$(figure "$SIGNOFF_DIR/bias.log" vpre_c3) || die "no vpre in the bias deck"
VPRE=$(printf '%.4f' "$VPRE")
printf "8 $VPRE none %s\n" 1 0 2 3 > "$SIGNOFF_DIR/coarse.slots"
run_deck coarse "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$SIGNOFF_DIR/coarse.slots" "$matched_vbpv" \
    > "$SIGNOFF_DIR/coarse.slot"
paste -d ' ' "$SIGNOFF_DIR/coarse.slots" "$SIGNOFF_DIR/coarse.slot" |
    awk 'NF >= 8 && $8 == $8 + 0 { printf "coarse %s %s %s %.6e\n", $4, $1, $2, $8 * 1e9; n++ } END { exit n != 4 }' \
    > "$SIGNOFF_DIR/coarse_points.txt" || die "the coarse deck did not measure four codes"
ring_hz=$(awk '$2 == 1 { print $5 }' "$SIGNOFF_DIR/coarse_points.txt")
COARSE=$(coarse_choice "$ring_hz" "$VPRE") || die "no coarse code"
awk '{ printf "coarse_f%d_ghz = %.4f\n", $2, $5 * 1e-9 }' "$SIGNOFF_DIR/coarse_points.txt"
echo "coarse_code = $COARSE"

# coarse_step NAME CODE SWITCH: a cold start from the supply ramp, as the logic runs it: bias,
# tracking cell held, preset and ring at band 8 with the bypass held by pre, the coarse code at 1
# until SWITCH ns and CODE after it, into NAME.dat. The first band-search window runs from
# STEP_FROM to STEP_TO, 8 + 64 reference cycles after the coarse window's end at 164 ns.
STEP_SWITCH=164
STEP_FROM=180
STEP_TO=308
coarse_step() {
    name=$1 code=$2 switch=$3
    {
        cat <<DECK
* coarse step at cold start, code 1 to $code at $switch ns, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 pwl(0 0 100p {vdd})
Vss vss 0 0
Ven en 0 pwl(0 0 100p {vdd})
Vpre pre 0 pwl(0 0 100p {vdd})
Xbias vdd vss en vss vdd vdd vss vss vbn vbp vbpv vpre bias
Xlpf vdd vctrl vss pre vpre lpf
Xtrack vdd vss en pre vctrl vpre vbpv trim track
Cw_vbn vbn vss {1f*wire_scale}
Cw_vbp vbp vss {1f*wire_scale}
Cw_vbpv vbpv vss {1f*wire_scale}
Cw_vpre vpre vss {1f*wire_scale}
Cw_vctrl vctrl vss {1f*wire_scale}
$(band_sources 8)
DECK
        for bit in 1 0; do
            awk -v bit="$bit" -v code="$code" -v t="$switch" 'BEGIN {
                from = int(1 / 2 ^ bit) % 2 ? "{vdd}" : "0"
                to = int(code / 2 ^ bit) % 2 ? "{vdd}" : "0"
                if (t > 0) printf "Vcc%d cc%d 0 pwl(0 0 100p %s %.3fn %s %.3fn %s)\n", bit, bit, from, t, from, t + 0.02, to
                else printf "Vcc%d cc%d 0 pwl(0 0 100p %s)\n", bit, bit, to
            }'
        done
        cat <<DECK
$(ring_block vdd vdd)

.tran 4p ${STEP_TO}n 0 4p
.control
run
set wr_singlescale
set wr_vecnames
wrdata $name.dat v(ck)
.endc
.end
DECK
    } > "$SIGNOFF_DIR/$name.sp"
    run_spice "$name.sp"
    "$MEAS" span "$SIGNOFF_DIR/$name.dat" --to "${STEP_TO}e-9" > /dev/null || die "$name stopped before $STEP_TO ns"
}

# window_ghz NAME FROM TO: band 8's frequency in NAME.dat from FROM to TO ns
window_ghz() {
    "$MEAS" freq "$SIGNOFF_DIR/$1.dat" v\(ck\) --level "$LEVEL" --from "$2e-9" --to "$3e-9" \
        > "$SIGNOFF_DIR/$1.freq" || die "no frequency in $1 from $2 to $3 ns"
    figure "$SIGNOFF_DIR/$1.freq" freq_ghz || die "no frequency in $1 from $2 to $3 ns"
}

# the coarse step rows, at ss and at ff with the passives at +20 %, where the logic's step is
# largest: band 8 in the first band-search window after the step against the same cold start
# with the code held from the first cycle, and that held ring's drift between the window's halves.
# Both points have the passives at +20 % (the ss corner's own), and no coarse row reads the ss
# crossing with the passives at -20 %, so its run skips the two cold starts.
passives_high=$(awk -v r="${SIGNOFF_RES_SCALE:-}" -v c="${SIGNOFF_CAP_SCALE:-}" \
    'BEGIN { print (r != "" && c != "" && r == 1.2 && c == 1.2) ? "yes" : "no" }')
step_pid= held_pid=
if [ "$passives_high" = yes ] && { { [ "$CORNER" = ss ] && at_own_corner; } || [ "$CORNER" = ff ]; }; then
    [ "$COARSE" != 1 ] || die "the logic keeps code 1 at $CORNER, so the coarse step row has no step"

    # the two cold starts are the run's longest decks, about four minutes each at ss. They run
    # beside the rest of the bench, one thread each, so that the ff crossing, which signoff
    # starts last, does not end the spec check. Both are waited for before the cpu figure.
    trap 'kill $step_pid $held_pid 2> /dev/null || true' EXIT
    ( coarse_step coarse_step "$COARSE" "$STEP_SWITCH" ) &
    step_pid=$!
    ( coarse_step coarse_held "$COARSE" 0 ) &
    held_pid=$!
fi

# band table at the corner, in two decks
table="$SIGNOFF_DIR/bands.txt"
slots 0 1 2 3 4 5 6 7 > "$SIGNOFF_DIR/bands_low.slots"
slots 8 9 10 11 12 13 14 15 > "$SIGNOFF_DIR/bands_high.slots"
run_deck bands_low "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$SIGNOFF_DIR/bands_low.slots" "$matched_vbpv" \
    > "$SIGNOFF_DIR/bands_low.txt"
run_deck bands_high "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$SIGNOFF_DIR/bands_high.slots" "$matched_vbpv" \
    > "$SIGNOFF_DIR/bands_high.txt"
band_table "$SIGNOFF_DIR/bands_low.txt" > "$table"
band_table "$SIGNOFF_DIR/bands_high.txt" >> "$table"
awk -f benches/vco_bands.awk "$table" > "$SIGNOFF_DIR/bands.fig" || die "band table incomplete"
grep -v '^f[a-z]*_ghz = ' "$SIGNOFF_DIR/bands.fig" || true

# range with the extreme seeds' bias: the top of band 15 at the slowest, the bottom of
# band 0 at the fastest
slots 15 > "$SIGNOFF_DIR/seed_top.slots"
slots 0 > "$SIGNOFF_DIR/seed_bottom.slots"
slow_vbpv=$(operating_vbpv "$SIGNOFF_DIR/bias_seed$slow_seed.log")
fast_vbpv=$(operating_vbpv "$SIGNOFF_DIR/bias_seed$fast_seed.log")
run_deck seed_top "$SIGNOFF_HEADER" "$SIGNOFF_DIR/seed$slow_seed.cells" "$SIGNOFF_DIR/seed_top.slots" "$slow_vbpv" \
    > "$SIGNOFF_DIR/seed_top.slot"
run_deck seed_bottom "$SIGNOFF_HEADER" "$SIGNOFF_DIR/seed$fast_seed.cells" "$SIGNOFF_DIR/seed_bottom.slots" "$fast_vbpv" \
    > "$SIGNOFF_DIR/seed_bottom.slot"
band_table "$SIGNOFF_DIR/seed_top.slot" > "$SIGNOFF_DIR/seed_top.txt"
band_table "$SIGNOFF_DIR/seed_bottom.slot" > "$SIGNOFF_DIR/seed_bottom.txt"
awk -f benches/vco_range.awk "$SIGNOFF_DIR/bands.fig" "$SIGNOFF_DIR/seed_top.txt" "$SIGNOFF_DIR/seed_bottom.txt" \
    || die "range with the seeds incomplete"

# drift_figures: a locked loop over -40 to 125 C with the tracking path. Band tables at both
# ends of the range, and the bands at the vpre of that end with the trim at either end. A
# target in 4.0 to 4.8 GHz locks in the band whose vpre frequency is nearest, so only the
# bands with vpre within half a band step of that span are run. At -40 or 125 C the
# corner's own table serves for its end.
drift_figures() {
    case $(awk -v t="$TEMP" 'BEGIN { printf "%g", t }') in
        -40) own=-40 others=125 ;;
        125) own=125 others=-40 ;;
        *) own= others="-40 125" ;;
    esac
    near=$(awk '$5 >= 3.88 && $5 <= 4.92 { printf "%s ", $1 }' "$table")
    [ -n "$near" ] || die "no band runs at 3.88 to 4.92 GHz at vpre"

    # the trim ends run in every other near band and the last; vco_trims.awk fills the
    # bands between, whose trim frequencies sit within 0.1 % of their neighbours' geometric mean
    trimmed=$(echo $near | awk '{ for (i = 1; i <= NF; i++) if (i % 2 == 1 || i == NF) printf "%s ", $i }')
    ends=
    if [ -n "$own" ]; then
        track_ops "track_t$own" "$SIGNOFF_HEADER"
        vpre=$(figure "$SIGNOFF_DIR/track_t$own.fig" vpre) || die "no vpre at $own C"
        ends_slots "$(printf '%.4f' "$vpre")" $trimmed > "$SIGNOFF_DIR/trim_t$own.slots"
        run_deck "trim_t$own" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$SIGNOFF_DIR/trim_t$own.slots" bias \
            > "$SIGNOFF_DIR/trim_t$own.txt"
        cp "$table" "$SIGNOFF_DIR/nominal_t$own.txt"
        ends="$own"
    fi
    for other in $others; do
        header_at "$other"
        track_ops "track_t$other" "$SIGNOFF_DIR/header_t$other.spice"
        vpre=$(figure "$SIGNOFF_DIR/track_t$other.fig" vpre) || die "no vpre at $other C"
        bias_deck "bias_t$other" "$SIGNOFF_DIR/header_t$other.spice" "$SIGNOFF_NETLIST" 3
        other_vbpv=$(operating_vbpv "$SIGNOFF_DIR/bias_t$other.log")
        slots $near > "$SIGNOFF_DIR/nominal_t$other.slots"
        run_deck "nominal_t$other" "$SIGNOFF_DIR/header_t$other.spice" "$SIGNOFF_NETLIST" \
            "$SIGNOFF_DIR/nominal_t$other.slots" "$other_vbpv" > "$SIGNOFF_DIR/nominal_t$other.slot"
        band_table "$SIGNOFF_DIR/nominal_t$other.slot" > "$SIGNOFF_DIR/nominal_t$other.txt"
        ends_slots "$(printf '%.4f' "$vpre")" $trimmed > "$SIGNOFF_DIR/trim_t$other.slots"
        run_deck "trim_t$other" "$SIGNOFF_DIR/header_t$other.spice" "$SIGNOFF_NETLIST" "$SIGNOFF_DIR/trim_t$other.slots" \
            bias > "$SIGNOFF_DIR/trim_t$other.txt"
        ends="$ends $other"
    done

    # each end: the cell's operating points, then its trim lines
    set --
    for end in $ends; do
        {
            awk '{ print $1, $3 }' "$SIGNOFF_DIR/track_t$end.fig"
            trim_table "$SIGNOFF_DIR/trim_t$end.txt" | awk -f benches/vco_trims.awk -v bands="$near" \
                || die "trim lines at $end C incomplete"
        } > "$SIGNOFF_DIR/track_t$end.txt"
        set -- "$@" "$SIGNOFF_DIR/nominal_t$end.txt"
    done
    for end in $ends; do set -- "$@" "$SIGNOFF_DIR/track_t$end.txt"; done
    [ $# -eq 4 ] || die "drift needs two ends"
    awk -f benches/vco_drift.awk -v low="$LOW" -v high="$HIGH" "$@" || die "drift figures incomplete"
}

# tracking cell under every fixed seed applied to the cell alone: the vctrl offset from vpre at
# which the ota leaves the integrator still. A locked loop settles there instead of at vpre, so
# the worst offset comes off the drift margin, which already holds the matched offset (counted
# twice, a few mV). A dc sweep, because a cold operating point does not converge under every
# seed at ff. trim sits 1 uV above vpre: with the hold gate's 24 fins at exactly zero vds the first
# point found no operating point at ff under seed 4 (and at other seeds and crossings with other
# sweep directions); 1 uV moves the offset by under 0.1 uV.
track_offsets() {
    : > "$SIGNOFF_DIR/track_offsets.txt"
    seed=1
    while [ "$seed" -le "$SEEDS" ]; do
        mismatch_cells "$seed" "track_seed$seed" track
        {
            track_head "tracking cell ota offset, seed $seed" "$SIGNOFF_HEADER" "$SIGNOFF_DIR/track_seed$seed.cells"
            cat <<DECK
Vpre pre 0 0
Xtrack vdd vss track_en pre vctrl vpre vbpv trim track
Vtrim trim vpre 1e-6
.control
dc vctl -0.06 0.06 0.0025
meas dc offset when i(vtrim)=0
echo "$seed \$&offset" >> track_offsets.txt
.endc
.end
DECK
        } > "$SIGNOFF_DIR/track_seed$seed.sp"
        run_spice "track_seed$seed.sp"
        seed=$((seed + 1))
    done
    awk -v seeds="$SEEDS" '
        $2 ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ { value = ($2 < 0 ? -$2 : $2) * 1000; if (value > worst) worst = value; count++ }
        END {
            if (count != seeds) exit 1
            printf "track_offset_seeds_mv = %.2f\n", worst
        }' "$SIGNOFF_DIR/track_offsets.txt" || die "the tracking cell's offset is missing under some seeds"
}

# the crossings are judged on the range alone
if at_own_corner; then
    drift_figures > "$SIGNOFF_DIR/drift.fig"
    cat "$SIGNOFF_DIR/drift.fig"
    track_offsets > "$SIGNOFF_DIR/track_offset.fig"
    cat "$SIGNOFF_DIR/track_offset.fig"
    margin=$(figure "$SIGNOFF_DIR/drift.fig" drift_margin_mv) || die "no drift margin"
    offset=$(figure "$SIGNOFF_DIR/track_offset.fig" track_offset_seeds_mv) || die "no tracking offset"
    echo "drift_margin_seeds_mv = $(awk -v m="$margin" -v o="$offset" 'BEGIN { printf "%.2f", m - o }')"
else
    echo "note: $CORNER at $TEMP C and $VDD V is a crossing, so the drift and tracking tables are not run" >&2
fi

awk '{ if ($2 > worst) worst = $2 } END { printf "vco_settling_pct = %.4f\n", worst }' "$SIGNOFF_DIR/settling.txt"

if [ -n "$step_pid" ]; then
    wait "$step_pid" || die "the stepped cold start failed (see $SIGNOFF_DIR/coarse_step.log)"
    wait "$held_pid" || die "the held cold start failed (see $SIGNOFF_DIR/coarse_held.log)"
    trap - EXIT
    middle=$(( (STEP_FROM + STEP_TO) / 2 ))
    stepped=$(window_ghz coarse_step "$STEP_FROM" "$STEP_TO")
    held=$(window_ghz coarse_held "$STEP_FROM" "$STEP_TO")
    early=$(window_ghz coarse_held "$STEP_FROM" "$middle")
    late=$(window_ghz coarse_held "$middle" "$STEP_TO")
    echo "coarse_step_ghz = $stepped"
    echo "coarse_held_ghz = $held"
    awk -v a="$stepped" -v b="$held" -v e="$early" -v l="$late" 'BEGIN {
        d = 100 * (a / b - 1); printf "coarse_step_pct = %.4f\n", d < 0 ? -d : d
        d = 100 * (e / l - 1); printf "coarse_drift_pct = %.4f\n", d < 0 ? -d : d }'
fi

children_cpu > "$SIGNOFF_DIR/cpu.txt"
echo "cpu_s = $(cat "$SIGNOFF_DIR/cpu.txt")"
