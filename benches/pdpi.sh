#!/bin/sh
# phase detector/interpolator with its buffer, filter, bias and weight register at one corner
set -eu
. benches/common.sh
bench_setup

TREF=2e-9
TVCO=226.6e-12
T0=1e-9
SEEDS=${SIGNOFF_MISMATCH_SEEDS:?}
AVT=${SIGNOFF_AVT_MV_UM:?}
CAP_SCALE=${SIGNOFF_CAP_SCALE:?}

usable_window

# clock NAME DELAY [inverted] [PERIOD] gives a square wave with 15 ps edges behind 100 ohm
clock() {
    if [ "${3:-}" = inverted ]; then low="{vdd}" high=0; else low=0 high="{vdd}"; fi
    period=${4:-$TREF}
    width=$(calc "$period / 2 - 15e-12")
    printf 'V%s %s_src 0 pulse(%s %s %s 15p 15p %s %s)\nR%s %s_src %s 100\n' \
        "$1" "$1" "$low" "$high" "$2" "$width" "$period" "$1" "$1" "$1"
}

# feedback pair led by LEAD seconds from quadrature, FBB one oscillator period after FBA
feedback() {
    fba=$(calc "$T0 + $TREF / 4 - $1")
    fbb=$(calc "$fba + $TVCO")
    clock ref "$T0"
    clock refb "$T0" inverted
    clock fba "$fba"
    clock fbab "$fba" inverted
    clock fbb "$fbb"
    clock fbbb "$fbb" inverted
}

common_deck() {
    cat <<DECK
* tonra pdpi, $1, corner $CORNER
.include $SIGNOFF_HEADER
.include $1.cells

Vdd vdd 0 {vdd}
Vss vss 0 0

Xbias vdd vss en gain2 gain1 gain0 psel1 psel0 vbn vbp vbpv vpre bias
Ven en 0 {vdd}
Vgain2 gain2 0 0
Vgain1 gain1 0 {vdd}
Vgain0 gain0 0 {vdd}

Xpdpi vdd vss ref refb fba fbab fbb fbbb t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vbn vbp out dmy park pdpi
Vout out vctrl 0
Xug vdd vss vbn vctrl dmy ugbuf
Xlpf vdd vctrl vss pre vpre lpf

* the oscillator's copy of its source bias, on its own supply
Vddo vddo 0 {vdd}
Nvco vco_source vbpv vddo vddo pmos_rvt l=42n nfin=2 asej=2.8e-15 adej=2.8e-15 psej=2.08e-7 pdej=2.08e-7
Vvco vco_source 0 0.3

Cw_vctrl vctrl vss {1f*wire_scale}
Cw_dmy dmy vss {1f*wire_scale}
Cw_vbn vbn vss {1f*wire_scale}
Cw_vbp vbp vss {1f*wire_scale}
Cw_vbpv vbpv vss {1f*wire_scale}
Cw_vpre vpre vss {1f*wire_scale}
Cw_ref ref vss {1f*wire_scale}
Cw_refb refb vss {1f*wire_scale}
Cw_fba fba vss {1f*wire_scale}
Cw_fbab fbab vss {1f*wire_scale}
Cw_fbb fbb vss {1f*wire_scale}
Cw_fbbb fbbb vss {1f*wire_scale}
Cw_pre pre vss {1f*wire_scale}
DECK
    for bit in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
        printf 'Cw_t%s t%s vss {1f*wire_scale}\n' "$bit" "$bit"
    done
}

# hold_out LEVEL: an inductor holds out's mean at LEVEL while the filter sets the ripple, and
# the snubber damps the inductor's ring with C2
hold_out() {
    printf 'Lhold vctrl hold 300n\nVhold hold 0 %s\nRsnub vctrl snub 500\nCsnub snub 0 10p\n' "$1"
}

# tail drain-source voltages, one vector a unit
TAIL_VDS=$(awk 'BEGIN { for (unit = 0; unit < 16; unit++) printf "let vds%d = v(xpdpi.unit%d) - v(xpdpi.tails)\n", unit, unit }')
TAIL_COLUMNS=$(awk 'BEGIN { for (unit = 0; unit < 16; unit++) printf "vds%d ", unit }')

# window NAME VCTRL: the weight register steps w through 0, 8 and 16, one segment each, with
# FBA led by w/16 of an oscillator period so that the interpolated edge stays at quadrature,
# and out's mean held at VCTRL as a locked loop would hold it.
# The operating point does not converge with the dynamic flops of the weight register in the
# deck, so the run starts from uic with every other node at the operating point of a deck
# without the register (t held at w = 0, vctrl forced), taken with the detector parked and
# released 100 ps into the run. From a bare uic start the loads came up before the tails and
# pushed vctrl 80 mV above the window, and from an unparked operating point the static XOR
# state emptied dmy before the first edge. The window decks keep the default solver, because
# their uic start from the operating point that KLU solved took more iterations than KLU saved.
WINDOW_CODES="0 8 16"
WINDOW_LEAD=5
WINDOW_CYCLES=2
WINDOW_STOP=$(calc "$T0 + ($WINDOW_LEAD + 3 * $WINDOW_CYCLES) * $TREF")
segment_start() {
    calc "$T0 + ($WINDOW_LEAD + $1 * $WINDOW_CYCLES) * $TREF"
}

# feedback_pwl NAME DELAY [inverted]: one edge pair a cycle, each cycle led by its segment's w
feedback_pwl() {
    awk -v name="$1" -v delay="$2" -v inverted="${3:-}" -v t0="$T0" -v tref="$TREF" -v tvco="$TVCO" \
        -v codes="$WINDOW_CODES" -v lead="$WINDOW_LEAD" -v per="$WINDOW_CYCLES" '
        BEGIN {
            split(codes, code, " ")
            low = (inverted == "inverted") ? "{vdd}" : "0"
            high = (inverted == "inverted") ? "0" : "{vdd}"
            line = sprintf("V%s %s_src 0 pwl(0 %s", name, name, low)
            cycles = lead + 3 * per
            for (cycle = 0; cycle < cycles; cycle++) {
                segment = (cycle < lead) ? 1 : int((cycle - lead) / per) + 1
                if (segment > 3) segment = 3
                rise = t0 + cycle * tref + tref / 4 - code[segment] * tvco / 16 + delay
                fall = rise + tref / 2
                line = line sprintf(" %.5e %s %.5e %s %.5e %s %.5e %s", rise, low, rise + 15e-12, high, fall, high, fall + 15e-12, low)
            }
            print line ")"
            printf "R%s %s_src %s 100\n", name, name, name
        }'
}

# level_of BIT W: thermometer bit of weight w as a supply level
level_of() {
    if [ "$1" -lt "$2" ]; then echo "{vdd}"; else echo 0; fi
}

window_start_deck() {
    name=$1 vctrl=$2
    {
        common_deck "$name"
        printf 'Vpsel1 psel1 0 0\nVpsel0 psel0 0 0\nVpark park 0 {vdd}\nVpre pre 0 0\n'
        clock ref "$T0"
        clock refb "$T0" inverted
        feedback_pwl fba 0
        feedback_pwl fbab 0 inverted
        feedback_pwl fbb "$TVCO"
        feedback_pwl fbbb "$TVCO" inverted
        for bit in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
            printf 'Vt%s t%s 0 0\n' "$bit" "$bit"
        done
        cat <<DECK
Vforce vctrl 0 $vctrl

.control
op
wrnodev $name.ic
.endc
.end
DECK
    } > "$SIGNOFF_DIR/${name}_start.sp"
}

window_deck() {
    name=$1 vctrl=$2
    cp "$SIGNOFF_NETLIST" "$SIGNOFF_DIR/$name.cells"
    window_start_deck "$name" "$vctrl"
    {
        common_deck "$name"
        printf 'Vpsel1 psel1 0 0\nVpsel0 psel0 0 0\nVpark park 0 pwl(0 {vdd} 100p {vdd} 120p 0)\nVpre pre 0 0\n'
        clock ref "$T0"
        clock refb "$T0" inverted
        feedback_pwl fba 0
        feedback_pwl fbab 0 inverted
        feedback_pwl fbb "$TVCO"
        feedback_pwl fbbb "$TVCO" inverted

        printf '\n* weight register on its own supply, clocked 70 ps after FBB falls at quadrature\n'
        printf 'Vddw vddw 0 {vdd}\n'
        printf 'Xwreg vddw vss fbc d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0\n'
        printf '+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 wreg\n'
        clock fbc "$(calc "$T0 - 0.2e-9")"
        for bit in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
            set -- $WINDOW_CODES
            points="0 $(level_of "$bit" "$1")"
            segment=1
            previous=$1
            shift
            for w in "$@"; do
                at=$(calc "$(segment_start "$segment") - 1e-9")
                points="$points $at $(level_of "$bit" "$previous") $(calc "$at + 20e-12") $(level_of "$bit" "$w")"
                previous=$w
                segment=$((segment + 1))
            done
            printf 'Vd%s d%s 0 pwl(%s)\n' "$bit" "$bit" "$points"
        done
        cat <<DECK

$(hold_out "$vctrl")
.include $name.ic
.ic v(snub)=$vctrl
.tran 1p $WINDOW_STOP 0 10p uic

.control
set wr_singlescale
set wr_vecnames
run
$TAIL_VDS
wrdata $name.txt v(vctrl) v(dmy) v(vdd) i(vdd) $TAIL_COLUMNS
.endc
.end
DECK
    } > "$SIGNOFF_DIR/$name.sp"
}

# Static transfer: the weights step through 0..16 while FBA and FBB are both low, one
# reference cycle each as in lock, after four lead cycles at code 0 in which the local tail
# mirror and dmy settle from the operating point. Out's mean is held at one end of the window.
# Holding each code for a second cycle reads up to 0.04 LSB less INL at ss.
CODE_CYCLES=1
LEAD_CYCLES=4
code_start() {
    calc "$T0 + ($LEAD_CYCLES + $1 * $CODE_CYCLES) * $TREF"
}
TRANSFER_STOP=$(calc "$(code_start 17) + 0.2e-9")

# the weights come from sources behind 1 kohm with 20 ps edges, in step with the codes
weight_sources() {
    for bit in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
        edge=$(calc "$(code_start "$((bit + 1))") - 0.3e-9")
        printf 'Vt%s t%s_src 0 pwl(0 0 %s 0 %s {vdd})\nRt%s t%s_src t%s 1k\n' \
            "$bit" "$bit" "$edge" "$(calc "$edge + 20e-12")" "$bit" "$bit" "$bit"
    done
}

# transfer NAME LEVEL: out's mean held at LEVEL
transfer_deck() {
    name=$1 level=$2
    {
        common_deck "$name"
        printf 'Vpsel1 psel1 0 0\nVpsel0 psel0 0 0\nVpark park 0 0\nVpre pre 0 0\n'
        feedback "$(calc "$TVCO / 2")"
        weight_sources
        cat <<DECK

$(hold_out "$level")
.ic v(vctrl)=$level v(xlpf.zero)=$level v(dmy)=$level
.options klu
.tran 1p $TRANSFER_STOP 0 20p

.control
set wr_singlescale
set wr_vecnames
run
wrdata $name.txt i(vout)
.endc
.end
DECK
    } > "$SIGNOFF_DIR/$name.sp"
}

# Park and preset: pre and park high throughout, the reference at 500 MHz against a divider at
# 400 MHz so that the XOR beats at 100 MHz, psel stepping 00, 01, 10. The run starts from the
# operating point at psel 00, and each step settles for 30 ns. Every level is then held for one
# beat period.
BEAT=10e-9
PARK_SETTLE=30e-9
PARK_STEPS="0 15e-9 55e-9"
PARK_STOP=95e-9
park_start() {
    index=$1
    set -- $PARK_STEPS
    shift "$index"
    echo "$1"
}
hold_start() {
    if [ "$1" -eq 0 ]; then calc "$(park_start 1) - $BEAT"; else calc "$(park_start "$1") + $PARK_SETTLE"; fi
}

park_deck() {
    name=$1
    {
        common_deck "$name"
        step1=$(park_start 1) step2=$(park_start 2)
        printf 'Vpsel0 psel0 0 pwl(0 0 %s 0 %s {vdd} %s {vdd} %s 0)\n' \
            "$step1" "$(calc "$step1 + 20e-12")" "$step2" "$(calc "$step2 + 20e-12")"
        printf 'Vpsel1 psel1 0 pwl(0 0 %s 0 %s {vdd})\n' "$step2" "$(calc "$step2 + 20e-12")"
        printf 'Vpark park 0 {vdd}\nVpre pre 0 {vdd}\n'
        clock ref "$T0"
        clock refb "$T0" inverted
        fba=$(calc "$T0 + $TREF / 4")
        fbb=$(calc "$fba + $TVCO")
        clock fba "$fba" "" 2.5e-9
        clock fbab "$fba" inverted 2.5e-9
        clock fbb "$fbb" "" 2.5e-9
        clock fbbb "$fbb" inverted 2.5e-9
        for bit in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
            printf 'Vt%s t%s 0 %s\n' "$bit" "$bit" "$(level_of "$bit" 8)"
        done
        cat <<DECK

.options klu
.tran 1p $PARK_STOP 0 20p

.control
set wr_singlescale
set wr_vecnames
run
let vctrl_error = v(vctrl) - v(vpre)
let c1_error = v(xlpf.zero) - v(vpre)
wrdata $name.txt i(vout) v(xlpf.zero) v(vpre) vctrl_error c1_error
.endc
.end
DECK
    } > "$SIGNOFF_DIR/$name.sp"
}

run_deck() {
    run_spice "$1.sp"
    "$MEAS" span "$SIGNOFF_DIR/$1.txt" --to "$2" > /dev/null || die "$1 stopped short of $2 s"
}

# mean COLUMN FILE FROM TO
mean_of() {
    "$MEAS" mean "$2" "$1" --from "$3" --to "$4" | figure mean
}

smaller() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (b < a) ? b : a }'
}

absolute() {
    awk '{ print ($1 < 0) ? -$1 : $1 }'
}

larger() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (b > a) ? b : a }'
}

# per-code mean out current of a transfer run, one line 'code current' each, in uA
code_currents() {
    code=0
    while [ "$code" -le 16 ]; do
        from=$(calc "$(code_start "$code") + ($CODE_CYCLES - 1) * $TREF")
        to=$(code_start "$((code + 1))")
        mean=$(mean_of "i(vout)" "$SIGNOFF_DIR/$1.txt" "$from" "$to") \
            || die "no mean current for code $code in $1"
        echo "$code $(calc "$mean * 1e6")"
        code=$((code + 1))
    done
}

# linearity NAME: end-point INL and DNL of a run's codes, kept beside them
linearity() {
    "$MEAS" inl "$SIGNOFF_DIR/$1.codes" > "$SIGNOFF_DIR/$1.inl" || die "$1 gave no linearity"
}

# linearity_figure NAME REPORT KEY: prints KEY of a linearity report as NAME, to four places
linearity_figure() {
    value=$(figure "$3" < "$SIGNOFF_DIR/$2") || die "no $3 in $2"
    awk -v name="$1" -v value="$value" 'BEGIN { printf "%s = %.4f\n", name, value }'
}

# window ends, at w = 0, 8 and 16
ripple_max=0
tail_min=1
for end in lo hi; do
    if [ "$end" = lo ]; then vctrl=$WINDOW_LOW; else vctrl=$WINDOW_HIGH; fi
    name="window_$end"
    window_deck "$name" "$vctrl"
    run_spice "${name}_start.sp"
    grep -q -i "^\.ic v(xpdpi.vtail)" "$SIGNOFF_DIR/$name.ic" || die "no operating point for $name"
    run_deck "$name" "$WINDOW_STOP"
    data="$SIGNOFF_DIR/$name.txt"
    out_min=1 out_max=0 dmy_min=1 dmy_max=0
    segment=0
    for w in $WINDOW_CODES; do
        from=$(calc "$(segment_start "$segment") + $TREF")
        to=$(calc "$(segment_start "$segment") + $WINDOW_CYCLES * $TREF")
        "$MEAS" extremes "$data" "v(vctrl)" --from "$from" --to "$to" > "$SIGNOFF_DIR/$name.out"
        "$MEAS" extremes "$data" "v(dmy)" --from "$from" --to "$to" > "$SIGNOFF_DIR/$name.dmy"
        low=$(figure min < "$SIGNOFF_DIR/$name.out") && high=$(figure max < "$SIGNOFF_DIR/$name.out") \
            || die "no out extremes at w = $w in $name"
        dlow=$(figure min < "$SIGNOFF_DIR/$name.dmy") && dhigh=$(figure max < "$SIGNOFF_DIR/$name.dmy") \
            || die "no dmy extremes at w = $w in $name"
        out_min=$(smaller "$out_min" "$low")
        out_max=$(larger "$out_max" "$high")
        dmy_min=$(smaller "$dmy_min" "$dlow")
        dmy_max=$(larger "$dmy_max" "$dhigh")
        ripple_max=$(larger "$ripple_max" "$(calc "$high - $low")")
        for column in $TAIL_COLUMNS; do
            vds=$("$MEAS" extremes "$data" "$column" --from "$from" --to "$to" | figure min) \
                || die "no $column at w = $w in $name"
            tail_min=$(smaller "$tail_min" "$vds")
        done
        if [ "$end" = lo ] && [ "$w" = 8 ]; then
            "$MEAS" power "$data" --v "v(vdd)" --i "i(vdd)" --from "$from" --to "$to" \
                > "$SIGNOFF_DIR/power.txt" || die "no supply power in $name"
        fi
        segment=$((segment + 1))
    done
    echo "out_min_$end = $out_min"
    echo "out_max_$end = $out_max"
    echo "dmy_min_$end = $dmy_min"
    echo "dmy_max_$end = $dmy_max"
done
echo "vds_tail_min = $tail_min"
echo "ripple_pp_mv = $(calc "$ripple_max * 1000" | awk '{ printf "%.1f", $1 }')"
echo "power_mw = $(figure power_mw < "$SIGNOFF_DIR/power.txt")"

# static transfer at both ends of the window, matched and under every seed
matched_runs="" seed_runs=""
for end in lo hi; do
    if [ "$end" = lo ]; then level=$WINDOW_LOW; else level=$WINDOW_HIGH; fi

    name="transfer_$end"
    cp "$SIGNOFF_NETLIST" "$SIGNOFF_DIR/$name.cells"
    transfer_deck "$name" "$level"
    run_deck "$name" "$TRANSFER_STOP"
    code_currents "$name" > "$SIGNOFF_DIR/$name.codes"
    while read -r code current; do
        echo "iout_${end}_w${code}_ua = $current"
    done < "$SIGNOFF_DIR/$name.codes"
    linearity "$name"
    linearity_figure "inl_matched_${end}_lsb" "$name.inl" inl_max_lsb
    linearity_figure "dnl_matched_${end}_lsb" "$name.inl" dnl_max_lsb
    linearity_figure "inl_rms_matched_${end}_lsb" "$name.inl" inl_rms_lsb
    linearity_figure "lsb_${end}_ua" "$name.inl" lsb
    matched_runs="$matched_runs $SIGNOFF_DIR/$name.codes"

    seed=1
    while [ "$seed" -le "$SEEDS" ]; do
        name="seed${seed}_$end"
        mismatch_cells "$seed" "$name"
        transfer_deck "$name" "$level"
        run_deck "$name" "$TRANSFER_STOP"
        code_currents "$name" > "$SIGNOFF_DIR/$name.codes"
        linearity "$name"
        seed_runs="$seed_runs $SIGNOFF_DIR/$name.codes"
        seed=$((seed + 1))
    done
done

# worst over the ends, and over the seeds and ends; the reports name the run of each figure
"$MEAS" inl-worst $matched_runs > "$SIGNOFF_DIR/matched.inl" || die "no worst matched linearity"
"$MEAS" inl-worst $seed_runs > "$SIGNOFF_DIR/seeds.inl" || die "no worst linearity over the seeds"
linearity_figure inl_matched_lsb matched.inl inl_max_lsb
linearity_figure inl_lsb seeds.inl inl_max_lsb
linearity_figure dnl_lsb seeds.inl dnl_max_lsb
linearity_figure inl_rms_lsb seeds.inl inl_rms_lsb

# parked detector against the preset
name=park
cp "$SIGNOFF_NETLIST" "$SIGNOFF_DIR/$name.cells"
park_deck "$name"
run_deck "$name" "$PARK_STOP"
data="$SIGNOFF_DIR/$name.txt"
parked=0 hold=0 hold_c1=0 settle=0 tau=0
step=0
while [ "$step" -le 2 ]; do
    start=$(park_start "$step")
    from=$(hold_start "$step")
    to=$(calc "$from + $BEAT")
    current=$(mean_of "i(vout)" "$data" "$from" "$to") || die "no parked current at step $step"
    target=$(mean_of "v(vpre)" "$data" "$from" "$to") || die "no vpre at step $step"
    parked=$(larger "$parked" "$(calc "$current * 1e6" | absolute)")
    "$MEAS" extremes "$data" vctrl_error --from "$from" --to "$to" > "$SIGNOFF_DIR/$name.hold"
    low=$(figure min < "$SIGNOFF_DIR/$name.hold") && high=$(figure max < "$SIGNOFF_DIR/$name.hold") \
        || die "no vctrl error at step $step"
    hold=$(larger "$(larger "$hold" "$(calc "$high * 1e3" | absolute)")" "$(calc "$low * 1e3" | absolute)")
    "$MEAS" extremes "$data" c1_error --from "$from" --to "$to" > "$SIGNOFF_DIR/$name.hold"
    low=$(figure min < "$SIGNOFF_DIR/$name.hold") && high=$(figure max < "$SIGNOFF_DIR/$name.hold") \
        || die "no C1 error at step $step"
    hold_c1=$(larger "$(larger "$hold_c1" "$(calc "$high * 1e3" | absolute)")" "$(calc "$low * 1e3" | absolute)")

    # C1 from its previous level: the 63 % point gives the time constant, and its distance from
    # the held level 20 ns after the step the settling
    if [ "$step" -gt 0 ]; then
        before=$(mean_of "v(xlpf.zero)" "$data" "$(hold_start "$((step - 1))")" "$start") \
            || die "no C1 level before step $step"
        if awk -v a="$before" -v b="$target" 'BEGIN { exit !(b > a) }'; then edge=rise; else edge=fall; fi
        "$MEAS" edges "$data" "v(xlpf.zero)" --level "$(calc "$before + 0.632 * ($target - $before)")" \
            --edge "$edge" --from "$start" --to "$from" > "$SIGNOFF_DIR/$name.tau" \
            || die "C1 does not reach 63 % of step $step"
        crossing=$(figure edge < "$SIGNOFF_DIR/$name.tau" | head -n 1)
        tau=$(larger "$tau" "$(calc "$crossing - $start")")
        late=$(mean_of "v(xlpf.zero)" "$data" "$(calc "$start + 19.5e-9")" "$(calc "$start + 20.5e-9")") \
            || die "no C1 level 20 ns after step $step"
        settle=$(larger "$settle" "$(calc "($late - $target) * 1e3" | absolute)")
    fi
    step=$((step + 1))
done
echo "parked_current_ua = $(calc "$parked" | awk '{ printf "%.3f", $1 }')"
echo "preset_hold_mv = $(calc "$hold" | awk '{ printf "%.2f", $1 }')"
echo "preset_hold_c1_mv = $(calc "$hold_c1" | awk '{ printf "%.2f", $1 }')"
echo "preset_error_20ns_mv = $(calc "$settle" | awk '{ printf "%.2f", $1 }')"
echo "preset_r_ohm = $(calc "$tau / (35e-12 * $CAP_SCALE)" | awk '{ printf "%.0f", $1 }')"
children_cpu > "$SIGNOFF_DIR/cpu.txt"
echo "cpu_s = $(cat "$SIGNOFF_DIR/cpu.txt")"
