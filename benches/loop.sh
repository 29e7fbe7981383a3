#!/bin/sh
# closed loop on transistors at one corner: band and vctrl from the IP's own tuning,
# a phase error of about 100 ps at the first reference edge, 200 ns of settling
set -eu
. benches/common.sh
bench_setup

NFRAC=${NFRAC:-8.825}
awk -v n="$NFRAC" 'BEGIN { exit !(n ~ /^[0-9]+(\.[0-9]+)?$/ && n + 0 >= 8.0 && n + 0 <= 9.6) }' \
    || die "NFRAC=$NFRAC is not a number from 8.0 to 9.6"

FREF=500e6
SETTLE=200e-9
PHASE_ERROR=100e-12
TARGET=$(awk -v n="$NFRAC" -v f="$FREF" 'BEGIN { printf "%.6e", n * f }')
GAIN_CODE=3

iverilog -g2012 -o "$SIGNOFF_DIR/logic.vvp" benches/cosim/loop_logic.sv rtl/tonra_modulator.sv \
    || die "the modulator does not compile"

# bits of a code, most significant first, tied to the rails
levels() {
    awk -v code="$1" -v width="$2" 'BEGIN {
        for (bit = width - 1; bit >= 0; bit--)
            printf "%s ", (int(code / 2 ^ bit) % 2) ? "vdd" : "vss" }'
}

# thermometer of the band code: segment k on when k >= band
band_levels() {
    awk -v band="$1" 'BEGIN { for (k = 14; k >= 0; k--) printf "%s ", (k >= band) ? "vdd" : "vss" }'
}

# user and system time of every child so far; times must run in this shell, not a subshell
children_cpu() {
    times > "$SIGNOFF_DIR/times.txt"
    awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/)
        printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$SIGNOFF_DIR/times.txt"
}

# write_deck NAME BAND PRE PSEL VCTRL0 REF_DELAY TSTOP TSTART STEP
write_deck() {
    d_name=$1 d_band=$2 d_pre=$3 d_psel=$4 d_vctrl=$5 d_ref_delay=$6 d_stop=$7 d_start=$8 d_step=$9
    set -- $(band_levels "$d_band")
    d_bt="$*"
    set -- $(levels "$GAIN_CODE" 3)
    d_gain="$*"
    set -- $(levels "$d_psel" 2)
    d_psel_levels="$*"
    cat > "$SIGNOFF_DIR/$d_name.sp" <<DECK
* tonra loop, $d_name, corner $CORNER, nfrac $NFRAC
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/tonra.sp

* the run starts from the preset state with no operating point: the buffered ring has none
* that converges, and a supply ramp lets the detector pull vctrl far from its preset
Vdd vdd 0 {vdd}
Vss vss 0 0

* reference: 500 MHz, 20 ps edges behind 100 ohm, held low until its first edge
Vref refsrc 0 pulse(0 {vdd} $d_ref_delay 20p 20p 980p 2n)
Vrefb refbsrc 0 pulse({vdd} 0 $d_ref_delay 20p 20p 980p 2n)
Rref refsrc ref 100
Rrefb refbsrc refb 100

* static codes from the register block
Xtonra vdd vss en ref refb $d_bt $d_gain $d_psel_levels pre cnt_en
+ mod1 mod0 half3 half2 half1 half0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ fbc q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ckout tonra
Ven en 0 {vdd}
Vpre pre 0 $d_pre
Vcnt cnt_en 0 0

* adc sampling load
Cadc ckout vss 50f

* modulator: fbc in, modulus, high time and weights out, with explicit edges and delays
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

.ic v(xtonra.vctrl)=$d_vctrl $(lpf_ic "$d_vctrl")
.save v(ref) v(xtonra.fba) v(xtonra.fbb) v(ckout) v(xtonra.ck) v(xtonra.vctrl) v(vdd) i(vdd)
+ v(xtonra.t15) v(xtonra.t14) v(xtonra.t13) v(xtonra.t12) v(xtonra.t11) v(xtonra.t10) v(xtonra.t9) v(xtonra.t8)
+ v(xtonra.t7) v(xtonra.t6) v(xtonra.t5) v(xtonra.t4) v(xtonra.t3) v(xtonra.t2) v(xtonra.t1) v(xtonra.t0)
.tran $d_step $d_stop $d_start $d_step uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata $d_name.txt v(ref) v(xtonra.fba) v(xtonra.fbb) v(ckout) v(xtonra.ck) v(xtonra.vctrl) v(vdd) i(vdd)
+ v(xtonra.t15) v(xtonra.t14) v(xtonra.t13) v(xtonra.t12) v(xtonra.t11) v(xtonra.t10) v(xtonra.t9) v(xtonra.t8)
+ v(xtonra.t7) v(xtonra.t6) v(xtonra.t5) v(xtonra.t4) v(xtonra.t3) v(xtonra.t2) v(xtonra.t1) v(xtonra.t0)
.endc
.end
DECK
}

# the filter's capacitor starts at the same voltage as vctrl
lpf_ic() {
    printf 'v(xtonra.xlpf.zero)=%s' "$1"
}

run_deck() {
    run_spice "$1.sp"
    "$MEAS" span "$SIGNOFF_DIR/$1.txt" --to "$2" > /dev/null || die "$1 stopped short of $2 s"
}

freq_of() {
    "$MEAS" freq "$SIGNOFF_DIR/$1.txt" "v(xtonra.ck)" --level "$(awk -v v="$VDD" 'BEGIN { print v / 2 }')" \
        --from "$2" --to "$3" | awk '$1 == "freq_ghz" { print $3 * 1e9 }'
}

mean_of() {
    "$MEAS" mean "$SIGNOFF_DIR/$1.txt" "$2" --from "$3" --to "$4" | awk '$1 == "mean" { print $3 }'
}

# tuning: vctrl starts on the filter at the given voltage with the reference held and the
# preset off, as the settling run starts; sets tuned_f (and tuned_v, the mean vctrl, as a check)
tune() {
    tune_deck=$(printf 'tune_b%s_v%s' "$1" "$2")
    write_deck "$tune_deck" "$1" 0 0 "$2" 1 10n 0 4p
    run_deck "$tune_deck" 10e-9
    tuned_f=$(freq_of "$tune_deck" 7e-9 10e-9)
    tuned_v=$(mean_of "$tune_deck" "v(xtonra.vctrl)" 7e-9 10e-9)
    [ -n "$tuned_f" ] && [ -n "$tuned_v" ] || die "tuning run in band $1 gave no frequency"
}

# bands run slow (0) to fast (15) in steps of about 3.6 %: a first run in band 8 at vpre
# points at the band to start from, then single steps toward the target until it is bracketed
VPRE=0.35
BAND_STEP=1.036
tune 8 "$VPRE"
band=$(awk -v f="$tuned_f" -v t="$TARGET" -v r="$BAND_STEP" 'BEGIN {
    b = 8 + log(t / f) / log(r); b = (b < 0) ? int(b - 0.5) : int(b + 0.5)
    if (b < 0) b = 0; if (b > 15) b = 15; print b }')
if [ "$band" != 8 ]; then
    tune "$band" "$VPRE"
fi
f_here=$tuned_f
if awk -v f="$f_here" -v t="$TARGET" 'BEGIN { exit !(f < t) }'; then dir=1; else dir=-1; fi
while :; do
    next=$((band + dir))
    [ "$next" -ge 0 ] && [ "$next" -le 15 ] || break
    tune "$next" "$VPRE"
    f_next=$tuned_f
    crossed=$(awk -v a="$f_here" -v b="$f_next" -v t="$TARGET" 'BEGIN { print ((a - t) * (b - t) <= 0) }')
    if [ "$crossed" = 1 ]; then
        closer=$(awk -v a="$f_here" -v b="$f_next" -v t="$TARGET" \
            'BEGIN { da = a - t; db = b - t; if (da < 0) da = -da; if (db < 0) db = -db; print (db < da) }')
        [ "$closer" = 1 ] && { band=$next; f_here=$f_next; }
        break
    fi
    band=$next f_here=$f_next
done

# gain from vpre + 50 mV, then one step to the target and a check of the frequency there
tune "$band" 0.40
kvco=$(awk -v a="$tuned_f" -v b="$f_here" -v va=0.40 -v vb="$VPRE" 'BEGIN { printf "%.6e", (a - b) / (va - vb) }')
vctrl0=$(awk -v f="$f_here" -v v="$VPRE" -v k="$kvco" -v t="$TARGET" 'BEGIN { printf "%.4f", v + (t - f) / k }')
tune "$band" "$vctrl0"
preset_offset=$(awk -v f="$tuned_f" -v t="$TARGET" 'BEGIN { printf "%.3f", (f - t) / 1e6 }')
vctrl0=$(awk -v f="$tuned_f" -v v="$vctrl0" -v k="$kvco" -v t="$TARGET" 'BEGIN { printf "%.4f", v + (t - f) / k }')
usable_window
awk -v v="$vctrl0" -v lo="$WINDOW_LOW" -v hi="$WINDOW_HIGH" 'BEGIN { exit !(v >= lo && v <= hi) }' \
    || die "vctrl for $TARGET Hz in band $band is $vctrl0 V, outside the usable window $WINDOW_LOW to $WINDOW_HIGH V"

# phase: the first feedback edges with the reference held, then a reference edge placed
# so that feedback comes PHASE_ERROR after quadrature
write_deck phase "$band" 0 0 "$vctrl0" 1 12n 0 4p
run_deck phase 12e-9
fb_edge=$("$MEAS" edges "$SIGNOFF_DIR/phase.txt" "v(xtonra.fba)" --level "$(awk -v v="$VDD" 'BEGIN { print v / 2 }')" \
    --edge rise --from 8e-9 --to 12e-9 | awk '$1 == "edge" { print $3; exit }')
[ -n "$fb_edge" ] || die "no feedback edge after 8 ns in the phase run"
ref_delay=$(awk -v e="$fb_edge" -v f="$FREF" -v p="$PHASE_ERROR" 'BEGIN { printf "%.4e", e - 0.25 / f - p }')

# settling run: only the last 45 reference cycles are kept
tstop=$(awk -v d="$ref_delay" -v s="$SETTLE" 'BEGIN { printf "%.4e", d + s }')
tstart=$(awk -v t="$tstop" -v f="$FREF" 'BEGIN { printf "%.4e", t - 45 / f }')
write_deck settle "$band" 0 0 "$vctrl0" "$ref_delay" "$tstop" "$tstart" 4p
run_deck settle "$tstop"

"$MEAS" lock "$SIGNOFF_DIR/settle.txt" --out "v(ckout)" --ref "v(ref)" \
    --fba "v(xtonra.fba)" --fbb "v(xtonra.fbb)" \
    --w-cols "v(xtonra.t0),v(xtonra.t1),v(xtonra.t2),v(xtonra.t3),v(xtonra.t4),v(xtonra.t5),v(xtonra.t6),v(xtonra.t7),v(xtonra.t8),v(xtonra.t9),v(xtonra.t10),v(xtonra.t11),v(xtonra.t12),v(xtonra.t13),v(xtonra.t14),v(xtonra.t15)" \
    --nfrac "$NFRAC" --fref "$FREF" --cycles 40 --level "$(awk -v v="$VDD" 'BEGIN { print v / 2 }')" \
    > "$SIGNOFF_DIR/lock.txt" || die "lock figures could not be measured"
window_start=$(awk -v t="$tstop" -v f="$FREF" 'BEGIN { printf "%.4e", t - 40 / f }')
"$MEAS" power "$SIGNOFF_DIR/settle.txt" --v "v(vdd)" --i "i(vdd)" --from "$window_start" --to "$tstop" \
    > "$SIGNOFF_DIR/power.txt" || die "power could not be measured"

grep -E '^(freq_error_khz|phase_error_ps|phase_offset_ps|residue_pp_ps) = ' "$SIGNOFF_DIR/lock.txt"
grep -E '^power_mw = ' "$SIGNOFF_DIR/power.txt"
echo "band = $band"
echo "vctrl_preset_v = $vctrl0"
echo "preset_offset_mhz = $preset_offset"
echo "kvco_ghz_per_v = $(awk -v k="$kvco" 'BEGIN { printf "%.4f", k / 1e9 }')"
children_cpu > "$SIGNOFF_DIR/cpu.txt"
echo "cpu_s = $(cat "$SIGNOFF_DIR/cpu.txt")"
echo "finfet_devices = $(grep -c '^[Nn]' "$SIGNOFF_NETLIST")"
