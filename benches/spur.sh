#!/bin/sh
set -eu
. benches/common.sh
bench_setup
usable_window

FREF=500e6
TREF=2e-9
LEVEL=$(awk -v v="$VDD" 'BEGIN { printf "%.4f", v / 2 }')
RANGE_LOW=4.0e9
RANGE_HIGH=4.8e9
SETTLE_CYCLES=2
MEASURE_CYCLES=4

# larger A B: the larger of two levels
larger() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 > b + 0) ? a : b }'
}

# children_cpu: CPU seconds of every child so far into CPU; times must run in this shell, never
# in a command substitution
children_cpu() {
    times > "$SIGNOFF_DIR/times.txt"
    CPU=$(awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/)
        printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$SIGNOFF_DIR/times.txt")
}

# a run that stops and resumes leaves "simulation interrupted" in its log
run_stopped() {
    (cd "$SIGNOFF_DIR" && ngspice -b "$1.sp" > "$1.log" 2>&1) || die "ngspice failed on $1.sp (see $SIGNOFF_DIR/$1.log)"
    if grep -E -q -i '^(error|.*fatal)|timestep too small|no simulations run|failed' "$SIGNOFF_DIR/$1.log"; then
        die "ngspice reported an error on $1.sp (see $SIGNOFF_DIR/$1.log)"
    fi
}

# calibration rule of the logic, from its top-level defaults
logic_parameter() {
    awk -v name="$1" '$1 == "parameter" && $3 == name { sub(/,$/, "", $5); print $5; found = 1; exit }
        END { exit !found }' rtl/tonra_logic.sv || die "no parameter $1 in rtl/tonra_logic.sv"
}
CAL_DESIGN=$(logic_parameter CAL_DESIGN)
CAL_RATIO=$(logic_parameter GAIN_RATIO)
CAL_WINDOW=$(logic_parameter CAL_WINDOW)

# words: 8.825 and the one whose high time of round(NFRAC) half periods lies furthest from Tref/2
high_time=$("$MEAS" high-time --low 8.0 --high 9.6 --fref "$FREF") || die "tonra-meas high-time failed"
WORST_WORD=$(echo "$high_time" | figure nfrac)
WORDS=${SPUR_WORDS:-"8.825 $WORST_WORD"}
for word in $WORDS; do
    awk -v n="$word" 'BEGIN { exit !(n ~ /^[0-9]+(\.[0-9]+)?$/ && n + 0 >= 8.0 && n + 0 <= 9.6) }' \
        || die "word $word is not a number from 8.0 to 9.6"
done
echo "high_time_word = $WORST_WORD"
echo "high_time_offset_ps = $(echo "$high_time" | figure high_offset_ps)"

# bias and track at the preset (trim held at vpre): vbpv, vpre and the calibration steps at
# gain code 3; the detector's static current at every gain code, out and dmy mid-window
cat > "$SIGNOFF_DIR/dc.sp" <<DECK
* bias, track and detector at dc, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vpre pre 0 {vdd}
Vgain2 gain2 0 0
Vgain1 gain1 0 {vdd}
Vgain0 gain0 0 {vdd}
Vpsel1 psel1 0 0
Vpsel0 psel0 0 0
Xbias vdd vss en gain2 gain1 gain0 psel1 psel0 vbn vbp vbpv vpre bias
Xtrack vdd vss en pre vctrl vpre vbpv trim track
Vctl vctrl 0 0.35
Cw_vbn vbn vss {1f*wire_scale}
Cw_vbp vbp vss {1f*wire_scale}
Cw_vbpv vbpv vss {1f*wire_scale}
Cw_vpre vpre vss {1f*wire_scale}

Vref ref 0 {vdd}
Vrefb refb 0 0
Vfb fb 0 0
Vfbb fbb_n 0 {vdd}
Vpark park 0 0
Xpdpi vdd vss ref refb fb fbb_n fb fbb_n t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vbn vbp out dmy park pdpi
Vout out 0 0.35
Vdmy dmy 0 0.35
$(for bit in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
    if [ "$bit" -lt 8 ]; then echo "Vt$bit t$bit 0 {vdd}"; else echo "Vt$bit t$bit 0 0"; fi
done)

.control
op
let value = v(vbpv)
set vbpv = "\$&value"
let value = v(vpre)
set vpre = "\$&value"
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
echo "dc \$vbpv \$vpre \$up \$down" > dc_levels.txt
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
    let value = i(vout) - \$sink
    echo "\$code \$&value" >> dc_gains.txt
end
.endc
.end
DECK
rm -f "$SIGNOFF_DIR/dc_levels.txt" "$SIGNOFF_DIR/dc_gains.txt"
run_spice dc.sp
[ -s "$SIGNOFF_DIR/dc_levels.txt" ] && [ "$(wc -l < "$SIGNOFF_DIR/dc_gains.txt")" -eq 8 ] \
    || die "the dc deck did not finish (see $SIGNOFF_DIR/dc.log)"
set -- $(cat "$SIGNOFF_DIR/dc_levels.txt")
VBPV=$2 VPRE=$3 UP=$4 DOWN=$5
echo "vpre_v = $VPRE"
echo "cal_up_v = $UP"
echo "cal_down_v = $DOWN"

# the ring and its loads as in the top level: the divider's clock gates (33 fins on ck, 4 on
# ckb), the counter's, and the driver into the sampling load
ring() {
    cat <<DECK
Xvco vdd vss en vctrl vbpv $(band_levels "$1")outp outn vco
Xbuf vdd vss outp outn ck ckb vco_buf
Cw_outp outp vss {1f*wire_scale}
Cw_outn outn vss {1f*wire_scale}
Cw_ck ck vss {2f*wire_scale}
Cw_ckb ckb vss {2f*wire_scale}
Nload_ckp load_ck ck vdd vdd pmos_rvt l=21n nfin=18 asej=2.52e-14 adej=2.52e-14 psej=1.072e-6 pdej=1.072e-6
Nload_ckn load_ck ck vss vss nmos_rvt l=21n nfin=17 asej=2.38e-14 adej=2.38e-14 psej=1.018e-6 pdej=1.018e-6
Nload_ckbp load_ckb ckb vdd vdd pmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Nload_ckbn load_ckb ckb vss vss nmos_rvt l=21n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Cw_load_ck load_ck vss {1f*wire_scale}
Cw_load_ckb load_ckb vss {1f*wire_scale}
Xdrv vdd vss ck ckout drv
Cw_ckout ckout vss {10f*wire_scale}
Cadc ckout vss 50f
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

# band scan: one ring deck a band with vbpv from the bias's operating point, vctrl at vpre and
# at the two calibration steps; each step settles 2.5 ns, about four VS time constants. The first
# band starts from a snapshot of a ring in mid-swing and settles 4 ns more; every later band
# starts where its neighbour's ring was running at vpre.
: > "$SIGNOFF_DIR/bands.txt"
scan_band() {
    scanned=$1
    name=$(printf 'band%02d' "$scanned")
    if [ -n "${2:-}" ]; then
        early=0
        start_ic=$(cat "$SIGNOFF_DIR/$2")
    else
        early=4e-9
        start_ic="+ $(ring_ic "" "$(calc "0.4 * $VDD")")"
    fi
    up_at=$(calc "$early + 3.5e-9")
    down_at=$(calc "$early + 7e-9")
    POINT_AT="$(calc "$early + 2.5e-9") $(calc "$early + 6e-9") $(calc "$early + 9.5e-9")"
    stop=$(calc "$early + 10.5e-9")
    cat > "$SIGNOFF_DIR/$name.sp" <<DECK
* ring of band $scanned at vpre and the calibration steps, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vbpv vbpv 0 $VBPV
Cw_vbpv vbpv vss {1f*wire_scale}
Vctl vctrl_src 0 pwl(0 $VPRE $up_at $VPRE $(calc "$up_at + 20e-12") $UP $down_at $UP $(calc "$down_at + 20e-12") $DOWN)
Rctl vctrl_src vctrl 100
Cw_vctrl vctrl vss {1f*wire_scale}
$(ring "$scanned")

.ic
$start_ic
.tran 4p $stop 0 4p
.control
set wr_singlescale
set wr_vecnames
stop when time > $up_at
run
wrdata $name.state.txt all
delete all
resume
wrdata $name.txt v(ck)
.endc
.end
DECK
    run_stopped "$name"
    meas span "$SIGNOFF_DIR/$name.txt" --to "$stop" > /dev/null

    # the running ring's node voltages at the end of the vpre window start the next band and the
    # loop run; inner nodes of the devices cannot be set
    awk 'NR == 1 { for (j = 1; j <= NF; j++) name[j] = $j; next }
        { for (j = 1; j <= NF; j++) value[j] = $j }
        END {
            for (j = 2; j in name; j++) {
                node = name[j]
                if (node ~ /#/ || node ~ /^n\./) continue
                if (node ~ /^(xvco|xbuf|xdrv)\./ || node == "outp" || node == "outn" || node == "ck" || node == "ckb" || node == "ckout") {
                    printf "+ v(%s)=%s\n", node, value[j]
                    count++
                }
            }
            if (count < 20) exit 1
        }' "$SIGNOFF_DIR/$name.state.txt" > "$SIGNOFF_DIR/$name.ic.txt" || die "no ring state in $name"
    rm -f "$SIGNOFF_DIR/$name.state.txt"
    set -- $POINT_AT
    for vctrl in "$VPRE" "$UP" "$DOWN"; do
        from=$1 to=$(calc "$1 + 1e-9")
        shift
        hz=$(meas freq "$SIGNOFF_DIR/$name.txt" "v(ck)" --level "$LEVEL" --from "$from" --to "$to" | figure freq_ghz) \
            || die "no frequency in $name at $vctrl V"
        echo "$scanned $vctrl $(calc "$hz * 1e9")" >> "$SIGNOFF_DIR/bands.txt"
    done
}

# frequency of a scanned band at vpre
at_vpre() {
    awk -v band="$1" -v vpre="$VPRE" '$1 == band && $2 == vpre { print $3 }' "$SIGNOFF_DIR/bands.txt"
}

# from band 8, down until a band lies below 4.0 GHz at vpre and up until one lies above 4.8 GHz
low=8
high=8
scan_band 8
while [ "$low" -gt 0 ] && awk -v f="$(at_vpre "$low")" -v r="$RANGE_LOW" 'BEGIN { exit !(f > r) }'; do
    low=$((low - 1))
    scan_band "$low" "$(printf 'band%02d' $((low + 1))).ic.txt"
done
while [ "$high" -lt 15 ] && awk -v f="$(at_vpre "$high")" -v r="$RANGE_HIGH" 'BEGIN { exit !(f < r) }'; do
    high=$((high + 1))
    scan_band "$high" "$(printf 'band%02d' $((high - 1))).ic.txt"
done
sort -n -k1,1 -s "$SIGNOFF_DIR/bands.txt" > "$SIGNOFF_DIR/bands_sorted.txt"
echo "bands_scanned = $((high - low + 1))"
children_cpu
CPU_SCAN=$CPU
echo "cpu_scan_s = $CPU_SCAN"

# fcnt stands out of the loop deck: cnt_en stays low and no figure reads the count, so its
# clock gate alone loads ck; q[9:0] are tied off at the top
cat > "$SIGNOFF_DIR/fcnt_load.sp" <<DECK
.subckt fcnt vdd vss en ck q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
Nloadp gate ck vdd vdd pmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Nloadn gate ck vss vss nmos_rvt l=21n nfin=1 asej=1.4e-15 adej=1.4e-15 psej=1.54e-7 pdej=1.54e-7
Cw_gate gate vss {0.15f*wire_scale}
.ends
DECK

iverilog -g2012 -o "$SIGNOFF_DIR/logic.vvp" benches/cosim/loop_logic.sv rtl/tonra_modulator.sv \
    || die "the modulator does not compile"

WEIGHTS="v(xtonra.t0),v(xtonra.t1),v(xtonra.t2),v(xtonra.t3),v(xtonra.t4),v(xtonra.t5),v(xtonra.t6),v(xtonra.t7),v(xtonra.t8),v(xtonra.t9),v(xtonra.t10),v(xtonra.t11),v(xtonra.t12),v(xtonra.t13),v(xtonra.t14),v(xtonra.t15)"
SAVED="v(ref) v(xtonra.fba) v(xtonra.fbb) v(xtonra.ck) v(xtonra.vctrl) $(echo "$WEIGHTS" | tr ',' ' ')"
PLACE_AT=3e-9

# the dynamic cells' inner nodes, each held at zero for the operating point only: a TSPC node
# with nothing to hold it leaves the deck no operating point, and under uic the bias starts
# away from its own and stops the ring for nanoseconds
awk 'BEGIN { cell["div"] = "xdiv"; cell["wreg"] = "xwreg" }
    /^\.subckt / {
        inside = ($2 in cell)
        prefix = cell[$2]
        split("", port)
        for (i = 3; i <= NF; i++) port[$i] = 1
        header = 1
        next
    }
    header && /^\+/ { for (i = 2; i <= NF; i++) port[$i] = 1; next }
    { header = 0 }
    /^\.ends/ { inside = 0; next }
    inside && /^[NnRrCc]/ {
        last = ($1 ~ /^[Nn]/) ? 5 : 3
        for (i = 2; i <= last; i++) {
            key = prefix "." $i
            if ($i in port || $i == "0" || key in seen) continue
            seen[key] = 1
            printf "+ v(xtonra.%s)=0\n", key
            count++
        }
    }
    END { if (count < 50) exit 1 }' "$SIGNOFF_NETLIST" > "$SIGNOFF_DIR/held.txt" \
    || die "no inner nodes of div and wreg in $SIGNOFF_NETLIST"

# loop WORD INDEX: the whole analog top from its lock point, the reference placed at quadrature
loop() {
    word=$1 index=$2
    name=loop$index
    target=$(calc "$word * $FREF")
    point=$("$MEAS" lock-point "$SIGNOFF_DIR/bands_sorted.txt" "$SIGNOFF_DIR/dc_gains.txt" --target "$target" \
        --vpre "$VPRE" --up "$UP" --down "$DOWN" --fref "$FREF" --window-low "$WINDOW_LOW" \
        --window-high "$WINDOW_HIGH" --cal-design "$CAL_DESIGN" --cal-ratio "$CAL_RATIO" \
        --cal-window "$CAL_WINDOW" --range-low "$RANGE_LOW" --range-high "$RANGE_HIGH") \
        || die "no lock point for NFRAC $word"
    echo "$point" > "$SIGNOFF_DIR/$name.point.txt"
    band=$(echo "$point" | figure band)
    gain=$(echo "$point" | figure gain_code)
    vctrl=$(echo "$point" | figure vctrl)
    kvco=$(echo "$point" | figure kvco_hz_per_v)
    scale=$(echo "$point" | figure gain_scale)

    # the static blocks at the lock point: bias at the gain code, track holding trim at vpre, and
    # the detector and its buffer with out at vctrl, the reference and feedback low as at the
    # start of the run
    cat > "$SIGNOFF_DIR/$name.op.sp" <<DECK
* static blocks at the lock point, corner $CORNER, gain code $gain
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vhold pre 0 {vdd}
Vpark park 0 0
Vctl vctrl 0 $vctrl
Xbias vdd vss en $(levels "$gain" 3)vss vss vbn vbp vbpv vpre bias
Xtrack vdd vss en pre vctrl vpre vbpv trim track
Xpdpi vdd vss vss vdd vss vdd vss vdd $(levels 0 16)vbn vbp vctrl dmy park pdpi
Xug vdd vss vbn vctrl dmy ugbuf
.control
op
print all > $name.op.txt
.endc
.end
DECK
    rm -f "$SIGNOFF_DIR/$name.op.txt"
    run_spice "$name.op.sp"
    # node voltages under xtonra, less the preset inverters, which the run has at pre low; the
    # inner nodes of the devices cannot be set
    awk '$2 != "=" || $1 ~ /#/ || $1 ~ /^n\./ || $1 ~ /pre_b$/ { next }
        $1 ~ /^x(bias|track|pdpi|ug)\./ || $1 == "vbn" || $1 == "vbp" || $1 == "vbpv" || $1 == "vpre" || $1 == "trim" || $1 == "dmy" {
            printf "+ v(xtonra.%s)=%s\n", $1, $3; count++ }
        END { if (count < 40) exit 1 }' "$SIGNOFF_DIR/$name.op.txt" > "$SIGNOFF_DIR/$name.ic.txt" \
        || die "the operating point of the static blocks holds too few nodes (see $SIGNOFF_DIR/$name.op.txt)"

    cat > "$SIGNOFF_DIR/$name.sp" <<DECK
* tonra loop on transistors from its lock point for the spurs, corner $CORNER, nfrac $word
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include fcnt_load.sp
.include $ROOT/circuits/tonra.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
* the reference runs from the start, so that the detector's mean current stays near zero until the
* divider runs; the control section moves it to quadrature of the divider once
Vref refsrc 0 pulse(0 {vdd} 0.25n 20p 20p 980p 2n)
Vrefb refbsrc 0 pulse({vdd} 0 0.25n 20p 20p 980p 2n)
Rref refsrc ref 100
Rrefb refbsrc refb 100

Xtonra vdd vss en ref refb $(band_levels "$band")$(levels "$gain" 3)vss vss pre hold cnt_en
+ mod1 mod0 half3 half2 half1 half0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ fbc vss vss vss vss vss vss vss vss vss vss ckout tonra
Ven en 0 {vdd}
Vpre pre 0 0
Vhold hold 0 0
Vcnt cnt_en 0 0
Cadc ckout vss 50f

* modulator in d_cosim: fbc in, modulus, high time and weights out
Vrst rst_n 0 pwl(0 0 200p 0 220p {vdd})
ain [rst_n fbc] [rst_n_d fbc_d] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p
alogic [rst_n_d fbc_d] [mod1_d mod0_d half3_d half2_d half1_d half0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["$SIGNOFF_DIR/logic.vvp" "+nfrac=$word"] delay=50p
aout [mod1_d mod0_d half3_d half2_d half1_d half0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [mod1 mod0 half3 half2 half1 half0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* the operating point holds C1 and vctrl at the lock point, the ring, its buffer and the driver
* where the band's scan found them running at vpre, the static blocks at their own operating
* point, and the dynamic cells' inner nodes
.ic v(xtonra.vctrl)=$vctrl v(xtonra.xlpf.zero)=$vctrl
$(sed 's/v(ckout)/v(CKOUT)/; s/v(/v(xtonra./; s/v(xtonra.CKOUT)/v(ckout)/' "$SIGNOFF_DIR/$(printf 'band%02d' "$band").ic.txt")
$(cat "$SIGNOFF_DIR/$name.ic.txt")
$(cat "$SIGNOFF_DIR/held.txt")
.save $SAVED
.tran 4p 60n 0 4p

.control
set wr_singlescale
set wr_vecnames
stop when time > $PLACE_AT
run
* the reference edge one or two cycles after the last interpolated feedback edge, less Tref/4
* the first FBA edge after the operating point may come from a divider state held at zero, so a
* second edge must have come
meas tran fba_second when v(xtonra.fba)=$LEVEL rise=2
meas tran fba_last when v(xtonra.fba)=$LEVEL rise=last
let weight = 0
$(bit=0; while [ "$bit" -le 15 ]; do
    printf 'meas tran level%d find v(xtonra.t%d) at=$&fba_last\nlet weight = weight + (level%d gt %s)\n' \
        "$bit" "$bit" "$bit" "$LEVEL"
    bit=$((bit + 1))
done)
let start = fba_last + weight * $(calc "1 / $target") / 16 + $(calc "$TREF - $TREF / 4")
if start lt $(calc "$PLACE_AT + 0.02e-9")
    let start = start + $TREF
end
let finish = start + $(calc "($SETTLE_CYCLES + $MEASURE_CYCLES) * $TREF + 50e-12")
echo "start \$&start \$&fba_last \$&weight" > $name.start.txt
alter @vref[pulse] = [ 0 $VDD \$&start 20p 20p 980p 2n ]
alter @vrefb[pulse] = [ $VDD 0 \$&start 20p 20p 980p 2n ]
delete all
stop when time > \$&finish
resume
wrdata $name.txt $SAVED
.endc
.end
DECK
    rm -f "$SIGNOFF_DIR/$name.start.txt"
    run_stopped "$name"
    set -- $(cat "$SIGNOFF_DIR/$name.start.txt" 2>/dev/null)
    [ "${1:-}" = start ] || die "the loop run did not place its reference (see $SIGNOFF_DIR/$name.log)"
    start=$2
    from=$(calc "$start + $SETTLE_CYCLES * $TREF")
    to=$(calc "$from + $MEASURE_CYCLES * $TREF")
    meas span "$SIGNOFF_DIR/$name.txt" --to "$to" > /dev/null

    meas lock "$SIGNOFF_DIR/$name.txt" --out "v(xtonra.ck)" --ref "v(ref)" --fba "v(xtonra.fba)" \
        --fbb "v(xtonra.fbb)" --w-cols "$WEIGHTS" --nfrac "$word" --fref "$FREF" --cycles "$MEASURE_CYCLES" \
        --level "$LEVEL" > "$SIGNOFF_DIR/$name.lock.txt"
    meas spur "$SIGNOFF_DIR/$name.txt" --clock "v(xtonra.ck)" --level "$LEVEL" --fref "$FREF" \
        --from "$from" --to "$to" --vctrl "v(xtonra.vctrl)" --kvco "$kvco" --scale "$scale" \
        > "$SIGNOFF_DIR/$name.spur.txt"
    spurs="$SIGNOFF_DIR/$name.spur.txt"

    echo "w${index}_nfrac = $word"
    echo "w${index}_band = $band"
    echo "w${index}_gain_code = $gain"
    echo "w${index}_vctrl_v = $vctrl"
    echo "w${index}_kvco_ghz_per_v = $(calc "$kvco * 1e-9")"
    echo "w${index}_gain_scale = $scale"
    echo "w${index}_worst_band = $(echo "$point" | figure worst_band)"
    echo "w${index}_worst_ghz = $(calc "$(echo "$point" | figure worst_hz) * 1e-9")"
    echo "w${index}_worst_code = $(echo "$point" | figure worst_code)"
    echo "w${index}_freq_error_khz = $(figure freq_error_khz < "$SIGNOFF_DIR/$name.lock.txt")"
    echo "w${index}_phase_offset_ps = $(figure phase_offset_ps < "$SIGNOFF_DIR/$name.lock.txt")"
    echo "w${index}_residual_ps = $(figure residual_ps < "$spurs")"
    echo "w${index}_spur_500m_raw_dbc = $(figure spur1_dbc < "$spurs")"
    echo "w${index}_spur_1g_raw_dbc = $(figure spur2_dbc < "$spurs")"
    echo "w${index}_spur_500m_dbc = $(figure spur1_scaled_dbc < "$spurs")"
    echo "w${index}_spur_1g_dbc = $(figure spur2_scaled_dbc < "$spurs")"
    echo "w${index}_ripple_500m_mv = $(figure ripple1_mv < "$spurs")"
    echo "w${index}_ripple_1g_mv = $(figure ripple2_mv < "$spurs")"
    echo "w${index}_ripple_spur_500m_dbc = $(figure ripple_spur1_scaled_dbc < "$spurs")"
    echo "w${index}_ripple_spur_1g_dbc = $(figure ripple_spur2_scaled_dbc < "$spurs")"
}

# every word's figures, then the larger level of the words at each offset
index=0
spur_500m=-1000 spur_1g=-1000 ripple_500m=-1000 ripple_1g=-1000
cpu_before=$CPU_SCAN
for word in $WORDS; do
    index=$((index + 1))
    loop "$word" "$index" > "$SIGNOFF_DIR/loop$index.figures.txt"
    cat "$SIGNOFF_DIR/loop$index.figures.txt"
    children_cpu
    echo "w${index}_cpu_s = $(calc "$CPU - $cpu_before")"
    cpu_before=$CPU
    spur_500m=$(larger "$spur_500m" "$(figure "w${index}_spur_500m_dbc" < "$SIGNOFF_DIR/loop$index.figures.txt")")
    spur_1g=$(larger "$spur_1g" "$(figure "w${index}_spur_1g_dbc" < "$SIGNOFF_DIR/loop$index.figures.txt")")
    ripple_500m=$(larger "$ripple_500m" "$(figure "w${index}_ripple_spur_500m_dbc" < "$SIGNOFF_DIR/loop$index.figures.txt")")
    ripple_1g=$(larger "$ripple_1g" "$(figure "w${index}_ripple_spur_1g_dbc" < "$SIGNOFF_DIR/loop$index.figures.txt")")
done
echo "spur_500m_dbc = $spur_500m"
echo "spur_1g_dbc = $spur_1g"
echo "ripple_spur_500m_dbc = $ripple_500m"
echo "ripple_spur_1g_dbc = $ripple_1g"
children_cpu
echo "cpu_s = $CPU"
