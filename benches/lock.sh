# sourced after common.sh by the benches that put the analog top at a lock point; needs
# FREF, TREF, LEVEL and the usable window

RANGE_LOW=4.0e9
RANGE_HIGH=4.8e9

# calibration rule of the logic, from its top-level defaults
logic_parameter() {
    awk -v name="$1" '$1 == "parameter" && $3 == name { sub(/,$/, "", $5); print $5; found = 1; exit }
        END { exit !found }' "$ROOT/rtl/tonra_logic.sv" || die "no parameter $1 in rtl/tonra_logic.sv"
}

# static_dc: the static blocks at the preset (benches/decks/dc.sp). Sets VBPV, VPRE, UP and DOWN
# (the calibration steps at gain code 3), and writes dc_gains.txt, the detector's net current
# from its two static states at every gain code.
static_dc() {
    printf '* bias, tracking cell, detector and filter at dc, corner %s\n.include %s\n.include %s\n.include %s\n.end\n' \
        "$CORNER" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$ROOT/benches/decks/dc.sp" > "$SIGNOFF_DIR/dc.sp"
    rm -f "$SIGNOFF_DIR/dc_codes.txt" "$SIGNOFF_DIR/dc_bias.txt"
    run_spice dc.sp
    [ -f "$SIGNOFF_DIR/dc_codes.txt" ] && [ "$(grep -c '^gain ' "$SIGNOFF_DIR/dc_codes.txt")" -eq 8 ] \
        && grep -q '^preset ' "$SIGNOFF_DIR/dc_codes.txt" || die "the dc deck did not finish (see $SIGNOFF_DIR/dc.log)"
    VBPV=$(awk '$1 == "vbpv" && $2 ~ /^[0-9.eE+-]+$/ && $2 > 0 { print $2 }' "$SIGNOFF_DIR/dc_bias.txt")
    VPRE=$(awk '$1 == "vpre" { print $2 }' "$SIGNOFF_DIR/dc_codes.txt")
    UP=$(awk '$1 == "gain" && $2 == 3 { print $5 }' "$SIGNOFF_DIR/dc_codes.txt")
    DOWN=$(awk '$1 == "gain" && $2 == 3 { print $6 }' "$SIGNOFF_DIR/dc_codes.txt")
    [ -n "$VBPV" ] && [ -n "$VPRE" ] && [ -n "$UP" ] && [ -n "$DOWN" ] \
        || die "the dc deck gave no vbpv, vpre or calibration steps (see $SIGNOFF_DIR/dc.log)"
    awk '$1 == "gain" { printf "%s %.6e\n", $2, $4 - $3 }' "$SIGNOFF_DIR/dc_codes.txt" > "$SIGNOFF_DIR/dc_gains.txt"
}

# ring_ic PREFIX VS [PRE]: one stage in mid-swing, the others at the rails, and the buffer's latch
# set to match, since a latch held at its balance point gives the operating point no solution. The
# bypass logic is held as it settles after enable (ramp high), with the bypass on where PRE is high
# (the default, as in band search) and open where it is low, so that the operating point never has
# to resolve the ramp, whose only feed is a 2 uA source. Left free, the ramp took Newton, gmin and
# source stepping to NaN at ss, 0.665 V, -40 C in band 6; where the free start converged, the held
# one reaches the same state.
ring_ic() {
    half=$(calc "$2 / 2")
    printf 'v(%sxvco.vs)=%s v(%soutp)=0 v(%soutn)=%s v(%sxvco.s1p)=%s v(%sxvco.s1n)=0 ' "$1" "$2" "$1" "$1" "$2" "$1" "$2" "$1"
    printf 'v(%sxvco.s2p)=%s v(%sxvco.s2n)=0 v(%sxvco.s3p)=%s v(%sxvco.s3n)=%s ' "$1" "$2" "$1" "$1" "$half" "$1" "$half"
    printf 'v(%sxbuf.xp)=%s v(%sxbuf.xn)=0\n' "$1" "$VDD" "$1"
    bypass_on=$VDD bypass_off=0
    [ "${3:-high}" = high ] || { bypass_on=0; bypass_off=$VDD; }
    printf '+ v(%sxvco.ramp)=%s v(%sxvco.fast_x)=%s v(%sxvco.preb)=%s v(%sxvco.fast)=%s v(%sxvco.fast_b)=%s' \
        "$1" "$VDD" "$1" "$VDD" "$1" "$bypass_off" "$1" "$bypass_on" "$1" "$bypass_off"
}

# state_lines FILE PATTERN LEAST: .ic lines of the last row of a wrdata FILE for every node whose
# name matches PATTERN, less the devices' own inner nodes, which cannot be set; fails with fewer
# than LEAST
state_lines() {
    awk -v keep="$2" -v least="$3" 'NR == 1 { for (j = 1; j <= NF; j++) name[j] = $j; next }
        { for (j = 1; j <= NF; j++) value[j] = $j }
        END {
            for (j = 2; j in name; j++)
                if (name[j] !~ /#/ && name[j] !~ /^n\./ && name[j] ~ keep) {
                    printf "+ v(%s)=%s\n", name[j], value[j]
                    count++
                }
            if (count < least) exit 1
        }' "$1"
}

# ring_driven BAND PWL: the ring of benches/decks/ring.sp in BAND at code COARSE with vbpv held at VBPV and
# vctrl from the points PWL behind 100 ohm. The ring sees the bias only as vbpv's dc level
# through a pass gate; with the whole bias in the deck the frequencies agreed within 5e-6 and
# the deck took 60 % longer. pre is high, as in band search and calibration.
ring_driven() {
    cat <<DECK
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vpre pre 0 {vdd}
Vbpv vbpv 0 $VBPV
Cw_vbpv vbpv vss {1f*wire_scale}
Vctl vctrl_src 0 pwl($2)
Rctl vctrl_src vctrl 100
Cw_vctrl vctrl vss {1f*wire_scale}
$(band_sources "$1")
$(coarse_sources "$COARSE")
.include $ROOT/benches/decks/ring.sp
DECK
}

# coarse_ring CODE: the ring of band 8 at code CODE and vpre, settled as a first band scan is, into
# coarseC.txt; prints its frequency in Hz
coarse_ring() {
    name=coarse$1
    cat > "$SIGNOFF_DIR/$name.sp" <<DECK
* ring of band 8 at coarse code $1 and vpre, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

$(COARSE=$1 ring_driven 8 "0 $VPRE")

.ic $(ring_ic "" "$(calc "0.4 * $VDD")")
.tran 4p 7.5e-9 0 4p
.control
set wr_singlescale
set wr_vecnames
run
wrdata $name.txt v(ck)
.endc
.end
DECK
    run_spice "$name.sp"
    meas span "$SIGNOFF_DIR/$name.txt" --to 7.5e-9 > /dev/null
    ghz=$(meas freq "$SIGNOFF_DIR/$name.txt" "v(ck)" --level "$LEVEL" --from 6.5e-9 --to 7.5e-9 | figure freq_ghz) \
        || die "no frequency in $name"
    calc "$ghz * 1e9"
}

# coarse_calibration [all]: the logic's choice of coarse code from the ring at code 1, band 8 and
# vpre, as at cold start; sets COARSE and writes coarse_points.txt, the model's 'coarse' lines for
# code 1 and the chosen code, or with 'all' for every code. Needs VBPV and VPRE.
coarse_calibration() {
    hz=$(coarse_ring 1) || die "the coarse calibration ring did not run"
    COARSE=$(coarse_choice "$hz" "$VPRE") || die "no coarse code"
    echo "coarse 1 8 $VPRE $hz" > "$SIGNOFF_DIR/coarse_points.txt"
    for other in 0 2 3; do
        [ "${1:-}" = all ] || [ "$other" = "$COARSE" ] || continue
        other_hz=$(coarse_ring "$other") || die "the ring at coarse code $other did not run"
        echo "coarse $other 8 $VPRE $other_hz" >> "$SIGNOFF_DIR/coarse_points.txt"
    done
    echo "coarse_code = $COARSE"
    echo "coarse_ring_ghz = $(calc "$hz * 1e-9")"
}

# scan_band BAND [IC]: the ring of BAND with vbpv held at VBPV, vctrl at vpre and at the two
# calibration steps, each settled 2.5 ns, about four VS time constants. The first band starts
# from a snapshot of a ring in mid-swing and settles 4 ns more; a later band starts from IC, the
# state of its neighbour's ring running at vpre. Adds to bands.txt and writes bandNN.ic.txt.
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
    point_at="$(calc "$early + 2.5e-9") $(calc "$early + 6e-9") $(calc "$early + 9.5e-9")"
    stop=$(calc "$early + 10.5e-9")
    cat > "$SIGNOFF_DIR/$name.sp" <<DECK
* ring of band $scanned at vpre and the calibration steps, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

$(ring_driven "$scanned" "0 $VPRE $up_at $VPRE $(calc "$up_at + 20e-12") $UP $down_at $UP $(calc "$down_at + 20e-12") $DOWN")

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
    echo "$up_at $down_at $stop" > "$SIGNOFF_DIR/$name.steps.txt"

    # the running ring's node voltages at the end of the vpre window
    state_lines "$SIGNOFF_DIR/$name.state.txt" '^(xvco|xbuf|xdrv)\.|^(outp|outn|ck|ckb|ckout)$' 20 \
        > "$SIGNOFF_DIR/$name.ic.txt" || die "no ring state in $name"
    rm -f "$SIGNOFF_DIR/$name.state.txt"
    set -- $point_at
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

# scan_bands LOW HIGH: from band 8 down until a band lies below LOW at vpre and up until one lies
# above HIGH; writes bands_sorted.txt and sets SCAN_LOW and SCAN_HIGH
scan_bands() {
    : > "$SIGNOFF_DIR/bands.txt"
    SCAN_LOW=8
    SCAN_HIGH=8
    scan_band 8
    while [ "$SCAN_LOW" -gt 0 ] && awk -v f="$(at_vpre "$SCAN_LOW")" -v r="$1" 'BEGIN { exit !(f > r) }'; do
        SCAN_LOW=$((SCAN_LOW - 1))
        scan_band "$SCAN_LOW" "$(printf 'band%02d' $((SCAN_LOW + 1))).ic.txt"
    done
    while [ "$SCAN_HIGH" -lt 15 ] && awk -v f="$(at_vpre "$SCAN_HIGH")" -v r="$2" 'BEGIN { exit !(f < r) }'; do
        SCAN_HIGH=$((SCAN_HIGH + 1))
        scan_band "$SCAN_HIGH" "$(printf 'band%02d' $((SCAN_HIGH - 1))).ic.txt"
    done
    sort -n -k1,1 -s "$SIGNOFF_DIR/bands.txt" > "$SIGNOFF_DIR/bands_sorted.txt"
}

# scan_poles: the VS pole from the frequency's response to each calibration step of every
# scanned band, one line 'band pole_hz' a step into poles.txt; sets VS_POLE, the highest, which
# leaves the most of a control tone at the oscillator
scan_poles() {
    : > "$SIGNOFF_DIR/poles.txt"
    for steps in "$SIGNOFF_DIR"/band[0-9][0-9].steps.txt; do
        [ -f "$steps" ] || die "no band scan to take the VS pole from"
        name=$(basename "$steps" .steps.txt)
        set -- $(cat "$steps")
        for step in "$1 $2" "$2 $3"; do
            set -- $step
            pole=$(meas step "$SIGNOFF_DIR/$name.txt" "v(ck)" --level "$LEVEL" --at "$1" \
                --from "$(calc "$1 - 1e-9")" --to "$2" --final 3 | figure pole_hz) \
                || die "no step response in $name at $1 s"
            echo "${name#band} $pole" >> "$SIGNOFF_DIR/poles.txt"
        done
    done
    VS_POLE=$(sort -g -k2,2 "$SIGNOFF_DIR/poles.txt" | tail -n 1 | awk '{ print $2 }')
}

# lock_point WORD NAME: band and gain code by the logic's calibration rule, vctrl, Kvco and the
# scale to the largest oscillator gain times detector current in range, into NAME.point.txt;
# sets POINT_BAND, POINT_GAIN and POINT_VCTRL
lock_point() {
    "$MEAS" lock-point "$SIGNOFF_DIR/bands_sorted.txt" "$SIGNOFF_DIR/dc_gains.txt" \
        --target "$(calc "$1 * $FREF")" --vpre "$VPRE" --up "$UP" --down "$DOWN" --fref "$FREF" \
        --window-low "$WINDOW_LOW" --window-high "$WINDOW_HIGH" --cal-design "$(logic_parameter CAL_DESIGN)" \
        --cal-ratio "$(logic_parameter GAIN_RATIO)" --cal-window "$(logic_parameter CAL_WINDOW)" \
        --range-low "$RANGE_LOW" --range-high "$RANGE_HIGH" > "$SIGNOFF_DIR/$2.point.txt" \
        || die "no lock point for NFRAC $1"
    POINT_BAND=$(figure band < "$SIGNOFF_DIR/$2.point.txt")
    POINT_GAIN=$(figure gain_code < "$SIGNOFF_DIR/$2.point.txt")
    POINT_VCTRL=$(figure vctrl < "$SIGNOFF_DIR/$2.point.txt")
}

# static_op NAME GAIN VCTRL: the static blocks at a lock point (bias at the gain code, track
# holding trim at vpre, the detector and its buffer with out at vctrl, reference and feedback
# low), written as .ic lines under xtonra into NAME.ic.txt
static_op() {
    cat > "$SIGNOFF_DIR/$1.op.sp" <<DECK
* static blocks at the lock point, corner $CORNER, gain code $2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vhold hold 0 {vdd}
Vpark park 0 0
Vctl vctrl 0 $3
Xbias vdd vss en $(levels "$2" 3)vss vss vbn vbp vbpv vpre bias
Xtrack vdd vss en hold vctrl vpre vbpv trim track
Xpdpi vdd vss vss vdd vss vdd vss vdd $(levels 0 16)vbn vbp vctrl dmy park pdpi
Xug vdd vss vbn vctrl dmy ugbuf
.control
op
print all > $1.op.txt
.endc
.end
DECK
    rm -f "$SIGNOFF_DIR/$1.op.txt"
    run_spice "$1.op.sp"
    # less the hold inverter, which the run has at hold low
    awk '$2 != "=" || $1 ~ /#/ || $1 ~ /^n\./ || $1 ~ /hold_b$/ { next }
        $1 ~ /^x(bias|track|pdpi|ug)\./ || $1 == "vbn" || $1 == "vbp" || $1 == "vbpv" || $1 == "vpre" || $1 == "trim" || $1 == "dmy" {
            printf "+ v(xtonra.%s)=%s\n", $1, $3; count++ }
        END { if (count < 40) exit 1 }' "$SIGNOFF_DIR/$1.op.txt" > "$SIGNOFF_DIR/$1.ic.txt" \
        || die "the operating point of the static blocks holds too few nodes (see $SIGNOFF_DIR/$1.op.txt)"
}

# held_nodes: the divider's and weight register's inner nodes, each held at zero for the
# operating point only, into held.txt. A TSPC node with nothing to hold it leaves the deck no
# operating point, and under uic the bias starts away from its own and stops the ring for
# nanoseconds.
held_nodes() {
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
}

# counter_state HZ: the idle counter (en low) clocked at HZ for 3 ns from zero, its node voltages
# at the end as .ic lines under xtonra into counter.ic.txt. Held at zero with the divider's
# nodes, the counter left the whole top no operating point at ff.
counter_state() {
    cat > "$SIGNOFF_DIR/counter.sp" <<DECK
* idle counter, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcnt cnt_en 0 0
Vck cksrc 0 pulse(0 {vdd} 0.1n 20p 20p $(calc "0.5 / $1 - 20e-12") $(calc "1 / $1"))
Vckb ckbsrc 0 pulse({vdd} 0 0.1n 20p 20p $(calc "0.5 / $1 - 20e-12") $(calc "1 / $1"))
Rck cksrc ck 100
Rckb ckbsrc ckb 100
Xcnt vdd vss cnt_en ck ckb q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qp rb1 rb0 fcnt
.tran 2p 3n 0 2p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata counter.txt all
wrdata counter_ck.txt v(ck)
.endc
.end
DECK
    run_spice counter.sp
    meas span "$SIGNOFF_DIR/counter_ck.txt" --to 2.9e-9 > /dev/null
    state_lines "$SIGNOFF_DIR/counter.txt" '^xcnt\.|^(q[0-9]|qp|rb[01])$' 40 > "$SIGNOFF_DIR/counter.state.txt" \
        || die "no counter state (see $SIGNOFF_DIR/counter.log)"
    sed 's/v(xcnt\./v(xtonra.xcnt./' "$SIGNOFF_DIR/counter.state.txt" > "$SIGNOFF_DIR/counter.ic.txt"
}

# last_feedback: control lines that read the last FBA edge of the whole top so far (fba_last) and
# the weight that it carries (weight). The first FBA edge after the operating point may come from
# a divider state held at zero, so a second edge must have come.
last_feedback() {
    printf 'meas tran fba_second when v(xtonra.fba)=%s rise=2\n' "$LEVEL"
    printf 'meas tran fba_last when v(xtonra.fba)=%s rise=last\n' "$LEVEL"
    echo "let weight = 0"
    bit=0
    while [ "$bit" -le 15 ]; do
        printf 'meas tran level%d find v(xtonra.t%d) at=$&fba_last\nlet weight = weight + (level%d gt %s)\n' \
            "$bit" "$bit" "$bit" "$LEVEL"
        bit=$((bit + 1))
    done
}

# modulator_vvp: the modulator for d_cosim, compiled into the run folder
modulator_vvp() {
    iverilog -g2012 -o "$SIGNOFF_DIR/logic.vvp" "$ROOT/benches/cosim/loop_logic.sv" "$ROOT/rtl/tonra_modulator.sv" \
        || die "the modulator does not compile"
}

# top_deck NAME WORD BAND GAIN VCTRL [REF]: the whole analog top at a lock point with the
# modulator in d_cosim and the reference's first edge at REF seconds (0.25 ns), to stdout up to
# its analysis. The operating point holds C1 and vctrl at VCTRL, the ring, its buffer and the driver where the band's scan
# found them running at vpre, the static blocks at static_op's point, and the dynamic cells'
# inner nodes. Needs bandNN.ic.txt, NAME.ic.txt, held.txt and logic.vvp.
top_deck() {
    cat <<DECK
* tonra analog top on transistors at its lock point, corner $CORNER, nfrac $2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/tonra.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
* the control section moves the reference once
Vref refsrc 0 pulse(0 {vdd} ${6:-0.25e-9} 20p 20p 980p 2n)
Vrefb refbsrc 0 pulse({vdd} 0 ${6:-0.25e-9} 20p 20p 980p 2n)
Rref refsrc ref 100
Rrefb refbsrc refb 100

Xtonra vdd vss en ref refb $(band_levels "$3")$(levels "$COARSE" 2)$(levels "$4" 3)vss vss pre hold cnt_en
+ mod1 mod0 half3 half2 half1 half0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ fbc q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qp rb1 rb0 ckout tonra
Ven en 0 {vdd}
Vpre pre 0 0
Vhold hold 0 0
Vcnt cnt_en 0 0
.include $ROOT/benches/decks/adc_load.sp
Xadc ckout vss adc_load

* modulator in d_cosim: fbc in, modulus, high time and weights out
Vrst rst_n 0 pwl(0 0 200p 0 220p {vdd})
ain [rst_n fbc] [rst_n_d fbc_d] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p
alogic [rst_n_d fbc_d] [mod1_d mod0_d half3_d half2_d half1_d half0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["$SIGNOFF_DIR/logic.vvp" "+nfrac=$2"] delay=50p
aout [mod1_d mod0_d half3_d half2_d half1_d half0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [mod1 mod0 half3 half2 half1 half0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

.ic v(xtonra.vctrl)=$5 v(xtonra.xlpf.zero)=$5
$(sed 's/v(ckout)/v(CKOUT)/; s/v(/v(xtonra./; s/v(xtonra.CKOUT)/v(ckout)/' "$SIGNOFF_DIR/$(printf 'band%02d' "$3").ic.txt")
$(cat "$SIGNOFF_DIR/$1.ic.txt")
$(cat "$SIGNOFF_DIR/held.txt")
DECK
}

# flat_top: the deck of top_deck on stdin with the analog top's blocks placed at the deck's own
# level, under the names that the hierarchy gives them (xtonra.xbias, xtonra.vctrl), and a probe
# on the supply terminal of each block. ngspice's .probe reaches only instances at the top level;
# the circuit and every node name stay those of the hierarchical deck.
flat_top() {
    awk -v top="$ROOT/circuits/tonra.sp" '
        function logical(line) {
            if (line ~ /^\+/) { sub(/^\+/, " ", line); text[count] = text[count] line }
            else if (line !~ /^\*/ && line ~ /[^ \t]/) text[++count] = line
        }
        function net(node) {
            if (node in port) return port[node]
            return node == "0" ? node : "xtonra." tolower(node)
        }
        BEGIN {
            while ((getline line < top) > 0) logical(line)
            close(top)
            inside = 0
            for (k = 1; k <= count; k++) {
                n = split(text[k], field)
                if (tolower(field[1]) == ".subckt" && field[2] == "tonra") {
                    inside = 1
                    for (j = 3; j <= n; j++) name[++ports] = field[j]
                } else if (tolower(field[1]) == ".ends") {
                    inside = 0
                } else if (inside) {
                    body[++lines] = text[k]
                }
            }
            if (ports < 10 || lines < 10) { print "error: no subckt tonra in " top > "/dev/stderr"; exit 1 }
            count = 0
        }
        /^Xtonra / { taking = 1; wiring = $0; next }
        taking && /^\+/ { sub(/^\+/, " "); wiring = wiring $0; next }
        taking {
            taking = 0
            flat()
        }
        index($0, ".include ") == 1 && $2 == top { next }
        { print }
        END { if (taking) flat(); if (!done) { print "error: no Xtonra instance in the deck" > "/dev/stderr"; exit 1 } }
        function flat(    n, j, k, line, kind, probes) {
            n = split(wiring, field)
            if (n - 2 != ports) { print "error: Xtonra has " n - 2 " nets for " ports " ports" > "/dev/stderr"; exit 1 }
            for (j = 1; j <= ports; j++) port[name[j]] = field[j + 1]
            print "* the analog top placed flat, with a probe on the supply terminal of every block"
            probes = ""
            for (k = 1; k <= lines; k++) {
                n = split(body[k], field)
                kind = tolower(substr(field[1], 1, 1))
                if (kind == "x") {
                    line = "xtonra." tolower(field[1])
                    for (j = 2; j < n; j++) line = line " " net(field[j])
                    print line " " field[n]
                    probes = probes " I(xtonra." tolower(field[1]) ",1)"
                } else if (kind == "c" || kind == "r") {
                    line = field[1] " " net(field[2]) " " net(field[3])
                    for (j = 4; j <= n; j++) line = line " " field[j]
                    print line
                } else {
                    print "error: no rule for the line " body[k] " of " top > "/dev/stderr"
                    exit 1
                }
            }
            print ".probe" probes
            done = 1
        }
    '
}

# block_columns: NAME=COLUMN for the supply probe of every block of the flat top, NAME being the
# block's subcircuit
block_columns() {
    awk 'function take() { if (instance != "") printf "%s%s=xtonra.%s:vdd#branch", count++ ? "," : "", cell, instance; instance = "" }
        /^\.subckt tonra / { inside = 1; next }
        /^\.ends/ { take(); inside = 0 }
        !inside { next }
        /^\+/ { cell = $NF; next }
        { take() }
        /^X/ { instance = tolower($1); cell = $NF }
        END { if (count < 10) exit 1 }' "$ROOT/circuits/tonra.sp" || die "no blocks in circuits/tonra.sp"
}
