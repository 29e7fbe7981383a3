#!/bin/sh
set -eu
. benches/common.sh
bench_setup

LEVEL=$(awk -v v="$VDD" 'BEGIN { printf "%.4f", v / 2 }')

usable_window
LOW=$WINDOW_LOW
HIGH=$WINDOW_HIGH

# five evenly spaced vctrl points; the middle one is vpre (0.35 V)
POINTS=$(awk -v lo="$LOW" -v hi="$HIGH" 'BEGIN {
    for (i = 0; i < 5; i++) printf "%.4f ", lo + i * (hi - lo) / 4 }')
COUNT=5
PRE=2

# times in ns: power-up settling, then settling and measurement at every point
FIRST=6.5
SETTLE=2.5
WINDOW=1.5
TSTOP=$(awk -v f="$FIRST" -v s="$SETTLE" -v w="$WINDOW" -v n="$COUNT" 'BEGIN { print f + w + (n - 1) * (s + w) }')

# write_deck BAND
write_deck() {
    band=$1
    name=$(printf 'band%02d' "$band")
    deck="$SIGNOFF_DIR/$name.sp"
    pwl=$(echo "$POINTS" | awk -v f="$FIRST" -v s="$SETTLE" -v w="$WINDOW" '{
        t = 0
        line = "0 " $1
        for (i = 1; i <= NF; i++) {
            if (i > 1) {
                line = line sprintf(" %.3fn %s", t + 0.02, $i)
                t += s + w
            } else
                t = f + w
            line = line sprintf(" %.3fn %s", t, $i)
        }
        print line
    }')
    cat > "$deck" <<DECK
* oscillator band $band, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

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
DECK
    for k in 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
        if [ "$k" -ge "$band" ]; then
            echo "Vbt$k bt$k 0 pwl(0 0 100p {vdd})"
        else
            echo "Vbt$k bt$k 0 0"
        fi
    done >> "$deck"
    cat >> "$deck" <<DECK

.tran 4p ${TSTOP}n 0 4p
.control
run
set wr_singlescale
set wr_vecnames
wrdata $name.dat v(ck) v(vctrl) v(vdd_vco) i(vvco) v(vdd_buf) i(vbuf)
.endc
.end
DECK
}

# figure FILE NAME: the value of NAME in tonra-meas output
figure() {
    awk -v n="$2" '$1 == n && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }' "$1"
}

table="$SIGNOFF_DIR/bands.txt"
: > "$table"
band=0
while [ "$band" -le 15 ]; do
    write_deck "$band"
    name=$(printf 'band%02d' "$band")
    run_spice "$name.sp"
    data="$SIGNOFF_DIR/$name.dat"
    "$MEAS" span "$data" --to "${TSTOP}e-9" > /dev/null || die "$name stopped before ${TSTOP} ns"

    line="$band"
    index=0
    for v in $POINTS; do
        from=$(awk -v f="$FIRST" -v s="$SETTLE" -v w="$WINDOW" -v i="$index" 'BEGIN {
            if (i == 0) print f "e-9"; else print f + w + (i - 1) * (s + w) + s "e-9" }')
        to=$(awk -v f="$FIRST" -v s="$SETTLE" -v w="$WINDOW" -v i="$index" 'BEGIN { print f + w + i * (s + w) "e-9" }')
        "$MEAS" freq "$data" v\(ck\) --level "$LEVEL" --from "$from" --to "$to" > "$SIGNOFF_DIR/$name.freq" \
            || die "no frequency in $name at vctrl $v"
        freq=$(figure "$SIGNOFF_DIR/$name.freq" freq_ghz) || die "no frequency in $name at vctrl $v"
        line="$line $v $freq"
        if [ "$index" -eq "$PRE" ]; then
            "$MEAS" power "$data" --v v\(vdd_vco\) --i i\(vvco\) --from "$from" --to "$to" > "$SIGNOFF_DIR/$name.pvco" \
                || die "no oscillator power in $name"
            "$MEAS" power "$data" --v v\(vdd_buf\) --i i\(vbuf\) --from "$from" --to "$to" > "$SIGNOFF_DIR/$name.pbuf" \
                || die "no buffer power in $name"
            pvco=$(figure "$SIGNOFF_DIR/$name.pvco" power_mw) || die "no oscillator power in $name"
            pbuf=$(figure "$SIGNOFF_DIR/$name.pbuf" power_mw) || die "no buffer power in $name"
        fi
        index=$((index + 1))
    done
    echo "$line $pvco $pbuf" >> "$table"
    band=$((band + 1))
done

# per band: kvco at both ends and at vpre from second-order differences, frequencies,
# then coverage, overlap, power and the preset for 4.4125 GHz (the loop's word 8.825)
awk '
function abs(x) { return x < 0 ? -x : x }
{
    b = $1
    for (i = 0; i < 5; i++) { v[b, i] = $(2 + 2 * i); f[b, i] = $(3 + 2 * i) }
    power[b] = $12 + $13
    lo[b] = f[b, 0] < f[b, 4] ? f[b, 0] : f[b, 4]
    hi[b] = f[b, 0] < f[b, 4] ? f[b, 4] : f[b, 0]
    bands = b + 1
}
END {
    for (b = 0; b < bands; b++) {
        tag = sprintf("b%02d", b)
        h = v[b, 1] - v[b, 0]
        printf "kvco_%s_lo = %.4f\n", tag, (-3 * f[b, 0] + 4 * f[b, 1] - f[b, 2]) / (2 * h)
        printf "kvco_%s_pre = %.4f\n", tag, (f[b, 3] - f[b, 1]) / (2 * h)
        printf "kvco_%s_hi = %.4f\n", tag, (3 * f[b, 4] - 4 * f[b, 3] + f[b, 2]) / (2 * h)
        printf "f_%s_lo_ghz = %.4f\n", tag, f[b, 0]
        printf "f_%s_pre_ghz = %.4f\n", tag, f[b, 2]
        printf "f_%s_hi_ghz = %.4f\n", tag, f[b, 4]
    }

    # gap-free coverage around 4.4 GHz: grow from every band that holds it
    fmin = 1e9; fmax = -1
    for (b = 0; b < bands; b++)
        if (lo[b] <= 4.4 && hi[b] >= 4.4) { if (lo[b] < fmin) fmin = lo[b]; if (hi[b] > fmax) fmax = hi[b] }
    if (fmax < 0) { print "error: no band covers 4.4 GHz" > "/dev/stderr"; exit 1 }
    do {
        grown = 0
        for (b = 0; b < bands; b++)
            if (lo[b] <= fmax && hi[b] >= fmin && (lo[b] < fmin || hi[b] > fmax)) {
                if (lo[b] < fmin) fmin = lo[b]
                if (hi[b] > fmax) fmax = hi[b]
                grown = 1
            }
    } while (grown)
    printf "fmin_ghz = %.4f\n", fmin
    printf "fmax_ghz = %.4f\n", fmax

    # least overlap of adjacent bands that reach into 4.0 to 4.8 GHz
    least = 1e9; pairs = 0
    for (b = 0; b < bands - 1; b++) {
        if (hi[b] < 4.0 || lo[b] > 4.8 || hi[b + 1] < 4.0 || lo[b + 1] > 4.8) continue
        top = hi[b] < hi[b + 1] ? hi[b] : hi[b + 1]
        bottom = lo[b] > lo[b + 1] ? lo[b] : lo[b + 1]
        narrow = hi[b] - lo[b] < hi[b + 1] - lo[b + 1] ? hi[b] - lo[b] : hi[b + 1] - lo[b + 1]
        share = top > bottom ? 100 * (top - bottom) / narrow : 0
        if (share < least) least = share
        pairs++
    }
    if (pairs == 0) { print "error: fewer than two bands reach into 4.0 to 4.8 GHz" > "/dev/stderr"; exit 1 }
    printf "overlap_pct = %.2f\n", least

    near = 0
    for (b = 1; b < bands; b++) if (abs(f[b, 2] - 4.4) < abs(f[near, 2] - 4.4)) near = b
    printf "power_mw = %.4f\n", power[near]

    # preset: band with vpre nearest 4.4125 GHz, vctrl by interpolation across its points
    near = 0
    for (b = 1; b < bands; b++) if (abs(f[b, 2] - 4.4125) < abs(f[near, 2] - 4.4125)) near = b
    vset = -1
    for (i = 0; i < 4; i++) {
        fa = f[near, i]; fb = f[near, i + 1]
        if ((fa - 4.4125) * (fb - 4.4125) <= 0 && fa != fb)
            vset = v[near, i] + (4.4125 - fa) * (v[near, i + 1] - v[near, i]) / (fb - fa)
    }
    if (vset < 0) { print "error: band " near " does not reach 4.4125 GHz" > "/dev/stderr"; exit 1 }
    printf "preset_band = %d\n", near
    printf "preset_vctrl = %.4f\n", vset
}' "$table" || die "band table incomplete"
