#!/bin/sh
set -eu
. benches/common.sh
bench_setup

LEVEL=$(awk -v v="$VDD" 'BEGIN { printf "%.4f", v / 2 }')

# codes per division cycle as modulus:high time, each presented 450 ps after a rising fbc edge;
# cycles that repeat the one before count as static
STARTUP="8:8 8:8 8:8 8:8"
STATIC_FAST="8:8 8:8 9:9 9:9 9:9 10:10 10:10 10:10"
DYNAMIC_FAST="8:9 10:9 9:9 8:9 10:9 9:10 10:10 8:8 9:8"
STATIC_SLOW="8:8 9:9 9:9 10:10 10:10"
DYNAMIC_SLOW="9:9 8:9 10:9 9:10"

# edges before this are the start-up of the uic run
SETTLE=2e-9

# a clock pulse that overlaps a counter window by RUNT_NEVER or less is never counted, by
# RUNT_ALWAYS or more it always is (see the note on the half-period count)
RUNT_NEVER=5e-12
RUNT_ALWAYS=65e-12

# thermometer weights loaded by wreg, one per cycle
WEIGHTS="0 16 5 11 1 15 8 3 12 7 16 0 9 2 14 6 10 4 13 1 16 0 8 15 3 11 5 12"

# clocks NAME TCK_PS: the oscillator outputs as 15 ps pulse edges behind 100 ohm, through the real buffer
clocks() {
    cat <<DECK
* ${1}, corner $CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vbuf vdd_buf 0 {vdd}
Vss vss 0 0
Vp psrc 0 pulse(0 {vdd} 0 15p 15p {${2}p/2-15p} ${2}p)
Vn nsrc 0 pulse({vdd} 0 0 15p 15p {${2}p/2-15p} ${2}p)
Rp psrc outp 100
Rn nsrc outn 100
Cw_outp outp vss {1f*wire_scale}
Cw_outn outn vss {1f*wire_scale}
Xbuf vdd_buf vss outp outn ck ckb vco_buf
Cw_ck ck vss {2f*wire_scale}
Cw_ckb ckb vss {2f*wire_scale}
DECK
}

# write_deck NAME TCK_PS TSTOP_NS STEP_PS "CODES"
write_deck() {
    name=$1 tck=$2 tstop=$3 step=$4 codes=$5
    deck="$SIGNOFF_DIR/$name.sp"
    clocks "divider and weight register at $tck ps" "$tck" > "$deck"
    cat >> "$deck" <<DECK

Vdiv vdd_div 0 {vdd}
Vreg vdd_reg 0 {vdd}
Xdiv vdd_div vss ck ckb mod1 mod0 half3 half2 half1 half0 fba fbab fbb fbbb fbc div
Xreg vdd_reg vss fbc d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 wreg

* pd-pi stand-in: 1 fF of switch gate and 1 fF of wire on each feedback line
Cg_fba fba vss 1f
Cg_fbab fbab vss 1f
Cg_fbb fbb vss 1f
Cg_fbbb fbbb vss 1f
Cw_fba fba vss {1f*wire_scale}
Cw_fbab fbab vss {1f*wire_scale}
Cw_fbb fbb vss {1f*wire_scale}
Cw_fbbb fbbb vss {1f*wire_scale}
Cw_fbc fbc vss {1f*wire_scale}
DECK

    # logic stand-in: rings of flops clocked by fbc present one code per cycle
    echo "$codes" | awk -v weights="$WEIGHTS" -v vdd="$VDD" '
    function bit(value, k) { return int(value / 2 ^ k) % 2 }
    {
        n = split($0, code, " ")
        split(weights, weight, " ")
        for (i = 1; i <= n; i++) {
            split(code[i], part, ":")
            modulus[i - 1] = part[1] - 8
            high[i - 1] = part[2]
            w[i - 1] = weight[(i - 1) % 28 + 1]
        }
        names = "mod1 mod0 half3 half2 half1 half0"
        for (j = 15; j >= 0; j--)
            names = names " d" j
        count = split(names, signal, " ")
        for (s = 1; s <= count; s++) {
            for (j = 0; j < n; j++) {
                entry = (n - j) % n
                name = signal[s]
                if (name == "mod1") value = bit(modulus[entry], 1)
                else if (name == "mod0") value = bit(modulus[entry], 0)
                else if (name ~ /^half/) value = bit(high[entry], substr(name, 5))
                else value = (substr(name, 2) + 0 < w[entry])
                source = (j == 0) ? n - 1 : j - 1
                printf "a%s_%d %s_%d fbc_d null null %s_%d null code%d\n", name, j, name, source, name, j, value
            }
            printf "a%s_out [%s_0] [%s_src] todrive\n", name, name, name
            printf "R%s %s_src %s 1k\n", name, name, name
            printf "Cw_%s %s vss {1f*wire_scale}\n", name, name
        }
    }' >> "$deck"

    cat >> "$deck" <<DECK
.model code0 d_dff(clk_delay=450p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model code1 d_dff(clk_delay=450p set_delay=10p reset_delay=10p ic=1 rise_delay=10p fall_delay=10p)
.model tobits adc_bridge(in_low=$LEVEL in_high=$LEVEL rise_delay=1p fall_delay=1p)
.model todrive dac_bridge(out_low=0 out_high=$VDD out_undef=$LEVEL t_rise=20p t_fall=20p input_load=1e-15)
afbc [fbc] [fbc_d] tobits

* weight line loads: one steering pair and its wire
DECK
    for j in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
        printf 'Cg_t%s t%s vss 1f\nCw_t%s t%s vss {1f*wire_scale}\n' "$j" "$j" "$j" "$j" >> "$deck"
    done

    cat >> "$deck" <<DECK

.tran ${step}p ${tstop}n uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata $name.div.txt v(ck) v(fba) v(fbab) v(fbb) v(fbbb) v(fbc) v(mod1) v(mod0) v(half3) v(half2) v(half1) v(half0)
wrdata $name.reg.txt v(fbc) v(fba) v(fbb) v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(t15) v(t14) v(t13) v(t12) v(t11) v(t10) v(t9) v(t8) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
wrdata $name.pwr.txt v(vdd_div) i(Vdiv) v(vdd_reg) i(Vreg)
.endc
.end
DECK
}

# write_count_deck NAME TCK_PS TSTOP_NS STEP_PS EN_ON EN_OFF EN_ON EN_OFF (ns) HIGH LOW: two
# windows as given, then one placed to start with ck high and one with ckb high, HIGH and LOW
# clock periods after the first rise of that clock from 10 ns on. Each opens 17 ps after its
# clock rises and closes 87 ps after a later rise, which keeps both clocks' pulses at either end
# clear of runts (RUNT_NEVER, RUNT_ALWAYS). The deck stops after the first window, takes the en
# to en_late delays from it, and places the other two.
write_count_deck() {
    name=$1 tck=$2 tstop=$3 step=$4 high=$9 low=${10}
    deck="$SIGNOFF_DIR/$name.sp"
    clocks "counter at $tck ps" "$tck" > "$deck"
    cat >> "$deck" <<DECK

Vcnt vdd_cnt 0 {vdd}
Xcnt vdd_cnt vss en ck ckb q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qp rb1 rb0 fcnt
Cw_q9 q9 vss {1f*wire_scale}
Cw_q8 q8 vss {1f*wire_scale}
Cw_q7 q7 vss {1f*wire_scale}
Cw_q6 q6 vss {1f*wire_scale}
Cw_q5 q5 vss {1f*wire_scale}
Cw_q4 q4 vss {1f*wire_scale}
Cw_q3 q3 vss {1f*wire_scale}
Cw_q2 q2 vss {1f*wire_scale}
Cw_q1 q1 vss {1f*wire_scale}
Cw_q0 q0 vss {1f*wire_scale}
Cw_qp qp vss {1f*wire_scale}
Cw_rb1 rb1 vss {1f*wire_scale}
Cw_rb0 rb0 vss {1f*wire_scale}

* enable from the reference domain, 1 kohm and 20 ps edges; the placed windows start parked
Ven ensrc0 0 pwl(0 0 ${5}n 0 ${5}.02n {vdd} ${6}n {vdd} ${6}.02n 0
+ ${7}n 0 ${7}.02n {vdd} ${8}n {vdd} ${8}.02n 0)
Vhigh ensrc1 ensrc0 pulse(0 {vdd} 1 20p 20p 1n 2)
Vlow ensrc ensrc1 pulse(0 {vdd} 1 20p 20p 1n 2)
Ren ensrc en 1k
Cw_en en vss {1f*wire_scale}

.tran ${step}p ${tstop}n uic
.control
set wr_singlescale
set wr_vecnames
stop when time > $(calc "$6e-9 + 1e-9")
run
meas tran gate_open when v(xcnt.en_late)=$LEVEL rise=1 td=2n
meas tran gate_close when v(xcnt.en_late)=$LEVEL fall=1 td=2n
meas tran ck_rise when v(ck)=$LEVEL rise=1 td=10n
meas tran ckb_rise when v(ckb)=$LEVEL rise=1 td=10n
let lead_open = gate_open - $5e-9
let lead_close = gate_close - $6e-9
let high_at = ck_rise + $high * ${tck}e-12 + 17e-12 - lead_open
let high_width = 6 * ${tck}e-12 + 70e-12 + lead_open - lead_close - 20e-12
let low_at = ckb_rise + $low * ${tck}e-12 + 17e-12 - lead_open
let low_width = 8 * ${tck}e-12 + 70e-12 + lead_open - lead_close - 20e-12
alter @vhigh[pulse] = [ 0 $VDD \$&high_at 20p 20p \$&high_width 1 ]
alter @vlow[pulse] = [ 0 $VDD \$&low_at 20p 20p \$&low_width 1 ]
delete all
resume
wrdata $name.cnt.txt v(ck) v(ckb) v(en) v(xcnt.en_late) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(qp) v(rb1) v(rb0)
wrdata $name.pwr.txt v(vdd_cnt) i(Vcnt)
.endc
.end
DECK
}

# write_long_deck NAME TCK_PS STEP_PS "WINDOWS_NS": the counter as the top has it, ck and ckb
# from the real buffer as in the count deck, en from 100 ohm with 20 ps edges, 1 fF on every
# output. A 10 ns window gives the en to en_late delays, two short windows are then
# placed clear of runts as in the count deck, and the long windows follow from 85 ns on, 23 ns
# apart, so that each can be read 2, 6 and 20 ns after en falls. A placed window opens
# (H - 70 ps)/2 after a rise of its clock and closes (H + 70 ps)/2 after a later one, H being
# that clock's measured high time: the middles of the spans that keep every pulse of either
# clock clear of the runt limits (RUNT_NEVER, RUNT_ALWAYS), about 3 and 73 ps at 6.6 GHz.
write_long_deck() {
    name=$1 tck=$2 step=$3 windows=$4
    high=$(awk -v t="$tck" 'BEGIN { printf "%d", 25e3 / t }')
    low=$(awk -v t="$tck" 'BEGIN { printf "%d", 50e3 / t }')
    pwl=$(echo "$windows" | awk '{
        at = 85
        for (i = 1; i <= NF; i++) {
            printf "+ %dn 0 %d.02n {vdd} %dn {vdd} %d.02n 0\n", at, at, at + $i, at + $i
            at += $i + 23
        }
        print "* stop", at - 1
    }')
    tstop=$(echo "$pwl" | awk '$2 == "stop" { print $3 }')
    clocks "counter windows of $windows ns at $tck ps" "$tck" > "$SIGNOFF_DIR/$name.sp"
    cat >> "$SIGNOFF_DIR/$name.sp" <<DECK

Vcnt vdd_cnt 0 {vdd}
Xcnt vdd_cnt vss en ck ckb q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qp rb1 rb0 fcnt
Cq9 q9 vss 1f
Cq8 q8 vss 1f
Cq7 q7 vss 1f
Cq6 q6 vss 1f
Cq5 q5 vss 1f
Cq4 q4 vss 1f
Cq3 q3 vss 1f
Cq2 q2 vss 1f
Cq1 q1 vss 1f
Cq0 q0 vss 1f
Cqp qp vss 1f
Crb1 rb1 vss 1f
Crb0 rb0 vss 1f

Ven ensrc0 0 pwl(0 0 3n 0 3.02n {vdd} 13n {vdd} 13.02n 0
$(echo "$pwl" | grep '^+')
+ )
Vhigh ensrc1 ensrc0 pulse(0 {vdd} 1 20p 20p 1n 2)
Vlow ensrc ensrc1 pulse(0 {vdd} 1 20p 20p 1n 2)
Ren ensrc en 100

.tran ${step}p ${tstop}n uic
.control
set wr_singlescale
set wr_vecnames
stop when time > 14e-9
run
meas tran gate_open when v(xcnt.en_late)=$LEVEL rise=1 td=2n
meas tran gate_close when v(xcnt.en_late)=$LEVEL fall=1 td=2n
meas tran ck_rise when v(ck)=$LEVEL rise=1 td=10n
meas tran ckb_rise when v(ckb)=$LEVEL rise=1 td=10n
meas tran ck_fall when v(ck)=$LEVEL fall=1 td=10n
meas tran ckb_fall when v(ckb)=$LEVEL fall=1 td=10n
let ck_high = ck_fall - ck_rise + ${tck}e-12 * (ck_fall lt ck_rise)
let ckb_high = ckb_fall - ckb_rise + ${tck}e-12 * (ckb_fall lt ckb_rise)
print ck_high ckb_high
let lead_open = gate_open - 3e-9
let lead_close = gate_close - 13e-9
let high_at = ck_rise + $high * ${tck}e-12 + (ck_high - 70e-12) / 2 - lead_open
let high_width = 6 * ${tck}e-12 + 70e-12 - 20e-12 + lead_open - lead_close
let low_at = ckb_rise + $low * ${tck}e-12 + (ckb_high - 70e-12) / 2 - lead_open
let low_width = 8 * ${tck}e-12 + 70e-12 - 20e-12 + lead_open - lead_close
alter @vhigh[pulse] = [ 0 $VDD \$&high_at 20p 20p \$&high_width 1 ]
alter @vlow[pulse] = [ 0 $VDD \$&low_at 20p 20p \$&low_width 1 ]
delete all
resume
wrdata $name.cnt.txt v(ck) v(ckb) v(en) v(xcnt.en_late) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(qp) v(rb1) v(rb0)
.endc
.end
DECK
    echo "$tstop"
}

value() {
    awk -v key="$1" '$1 == key && $2 == "=" { print $3; found = 1 } END { exit !found }' \
        || die "no $1 in a tonra-meas answer"
}

# crossings FILE COL EDGE: nothing when the line never crosses, a failure on bad input
crossings() {
    status=0
    answer=$("$MEAS" edges "$1" "$2" --level "$LEVEL" --edge "$3" --from "$SETTLE" 2>&1) || status=$?
    [ "$status" -le 1 ] || die "tonra-meas edges $1 $2: $answer"
    echo "$answer" | awk -v kind="$3" '$1 == "edge" { print kind, $3 }'
}

# edges FILE COL: "rise t" and "fall t" lines in time order, or "const 0|1 0" for a line that never moves
edges() {
    rises=$(crossings "$1" "$2" rise)
    falls=$(crossings "$1" "$2" fall)
    list=$(printf '%s\n%s\n' "$rises" "$falls" | awk 'NF' | sort -g -k 2)
    if [ -n "$list" ]; then
        echo "$list"
    else
        meas extremes "$1" "$2" | value max | awk -v l="$LEVEL" '{ print "const", ($1 > l) ? 1 : 0, 0 }'
    fi
}

# check_timing NAME TSTOP_NS: period and high time of every cycle against its codes, then skew
check_timing() {
    name=$1 tstop=$2
    file="$SIGNOFF_DIR/$name.div.txt"
    meas span "$file" --to "${tstop}e-9" > /dev/null
    tck=$(meas freq "$file" "v(ck)" --level "$LEVEL" --from "$SETTLE" | value freq_ghz | awk '{ printf "%.9e", 1e-9 / $1 }')
    for signal in fba fbab fbb fbbb fbc mod1 mod0 half3 half2 half1 half0; do
        edges "$file" "v($signal)" > "$SIGNOFF_DIR/$name.$signal.list"
        sed "s/^/$signal /" "$SIGNOFF_DIR/$name.$signal.list" > "$SIGNOFF_DIR/$name.$signal.edges"
    done
    ( cd "$SIGNOFF_DIR" && cat $name.*.edges ) | awk '$2 == "const" { print $1, $2, 0, $3; next } { print }' | sort -g -k 3 | awk -v tck="$tck" -v tag="$name" '
    function level(name, t,    k, v) {
        v = start[name]
        for (k = 1; k <= changes[name]; k++)
            if (when[name, k] <= t) v = (kind[name, k] == "rise")
        return v
    }
    {
        signal = $1; edge = $2; t = $3
        if (edge == "const") { changes[signal] = 0; start[signal] = $4; next }
        if (!(signal in changes)) { changes[signal] = 0; start[signal] = (edge == "fall") }
        k = ++changes[signal]; when[signal, k] = t; kind[signal, k] = edge
        list[signal, edge, ++number[signal, edge]] = t
    }
    END {
        # codes in force after each rising fbc edge serve the cycle that starts at the next fba edge
        for (c = 1; c <= number["fbc", "rise"]; c++) {
            tc = list["fbc", "rise", c] + 0.7e-9
            m = 8 + 2 * level("mod1", tc) + level("mod0", tc)
            h = 8 * level("half3", tc) + 4 * level("half2", tc) + 2 * level("half1", tc) + level("half0", tc)
            for (a = 1; a <= number["fba", "rise"]; a++)
                if (list["fba", "rise", a] > list["fbc", "rise", c]) break
            if (a + 1 > number["fba", "rise"]) continue
            rise = list["fba", "rise", a]
            period = (list["fba", "rise", a + 1] - rise) / tck
            for (f = 1; f <= number["fba", "fall"]; f++)
                if (list["fba", "fall", f] > rise) break
            if (f > number["fba", "fall"]) continue
            halves = 2 * (list["fba", "fall", f] - rise) / tck
            cycles++
            if (int(period + 0.5) != m || int(halves + 0.5) != h) errors++
            if (c > 1 && m == last_m && h == last_h && m == h) {
                sum[m] += period; duty[m] += 100 * halves / 2 / period; static[m]++
            }
            last_m = m; last_h = h
        }
        printf "%s cycles %d errors %d\n", tag, cycles, errors
        for (m = 8; m <= 10; m++)
            if (static[m] > 0)
                printf "%s count_m%d %.4f duty_h%d %.3f\n", tag, m, sum[m] / static[m], m, duty[m] / static[m]
        # fbb one period after fba on both edges, fbc against fbb, from the first cycle checked on
        first = list["fbc", "rise", 1]
        for (e = 1; e <= 2; e++) {
            edge = (e == 1) ? "rise" : "fall"
            worst = 0
            for (a = 1; a <= number["fba", edge]; a++) {
                ta = list["fba", edge, a]
                if (ta < first) continue
                for (b = 1; b <= number["fbb", edge]; b++) {
                    s = list["fbb", edge, b] - ta - tck
                    if (s > -tck / 2 && s < tck / 2 && (s > worst ? s : -s) > (worst > 0 ? worst : -worst)) worst = s
                }
            }
            printf "%s skew_%s %.3f\n", tag, edge, worst * 1e12
            for (b = 1; b <= number["fbb", edge]; b++) {
                tb = list["fbb", edge, b]
                if (tb < first) continue
                for (c = 1; c <= number["fbc", edge]; c++) {
                    s = list["fbc", edge, c] - tb
                    if (s > -tck / 2 && s < tck / 2 && (s > fbc ? s : -s) > (fbc > 0 ? fbc : -fbc)) fbc = s
                }
            }
        }
        printf "%s skew_fbc %.3f\n", tag, fbc * 1e12
        if (cycles < 8) exit 1
    }' > "$SIGNOFF_DIR/$name.timing" || die "too few divider cycles in $name"
}

# check_register NAME: every t bit takes its d on the falling fbc edge and moves only while fba and fbb are low
check_register() {
    name=$1
    file="$SIGNOFF_DIR/$name.reg.txt"
    for signal in fbc fba fbb d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 \
            t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0; do
        edges "$file" "v($signal)" > "$SIGNOFF_DIR/$name.$signal.list"
        sed "s/^/$signal /" "$SIGNOFF_DIR/$name.$signal.list" > "$SIGNOFF_DIR/$name.reg.$signal.edges"
    done
    ( cd "$SIGNOFF_DIR" && cat $name.reg.*.edges ) | awk '$2 == "const" { print $1, $2, 0, $3; next } { print }' | sort -g -k 3 | awk -v tag="$name" '
    function level(name, t,    k, v) {
        v = start[name]
        for (k = 1; k <= changes[name]; k++)
            if (when[name, k] <= t) v = (kind[name, k] == "rise")
        return v
    }
    {
        signal = $1; edge = $2; t = $3
        if (edge == "const") { changes[signal] = 0; start[signal] = $4; next }
        if (!(signal in changes)) { changes[signal] = 0; start[signal] = (edge == "fall") }
        k = ++changes[signal]; when[signal, k] = t; kind[signal, k] = edge
    }
    END {
        bad = 0; loads = 0
        for (k = 1; k <= changes["fbc"]; k++) {
            if (kind["fbc", k] != "fall" || when["fbc", k] < 2e-9) continue
            tf = when["fbc", k]
            loads++
            for (j = 0; j <= 15; j++)
                if (level("t" j, tf + 0.4e-9) != level("d" j, tf)) bad++
        }
        for (j = 0; j <= 15; j++)
            for (k = 1; k <= changes["t" j]; k++) {
                t = when["t" j, k]
                if (t < 2e-9) continue
                if (level("fba", t) || level("fbb", t)) bad++
            }
        printf "%s loads %d faults %d\n", tag, loads, bad
        if (loads < 8) exit 1
    }' > "$SIGNOFF_DIR/$name.register" || die "too few register loads in $name"
}

# read_count NAME T_NS: the counter bits at one time
read_count() {
    count=0
    for j in 9 8 7 6 5 4 3 2 1 0; do
        high=$(meas extremes "$SIGNOFF_DIR/$1.cnt.txt" "v(q$j)" --from "${2}e-9" --to "${2}.01e-9" | value max)
        count=$(awk -v c="$count" -v h="$high" -v l="$LEVEL" 'BEGIN { print 2 * c + (h > l) }')
    done
    echo "$count"
}

# count_windows NAME READ_S: every window of a count deck, its outputs read READ_S after en falls
count_windows() {
    meas counter "$SIGNOFF_DIR/$1.cnt.txt" --ck "v(ck)" --ckb "v(ckb)" --gate "v(xcnt.en_late)" --enable "v(en)" \
        --q "v(q9),v(q8),v(q7),v(q6),v(q5),v(q4),v(q3),v(q2),v(q1),v(q0)" --qp "v(qp)" --rb1 "v(rb1)" \
        --rb0 "v(rb0)" --level "$LEVEL" --read "$2" --runt-never "$RUNT_NEVER" --runt-always "$RUNT_ALWAYS" \
        --from "$SETTLE"
}

# maximum step near a fiftieth of the clock period
fast=208.33
slow=250

# long counter windows, each read 2, 6 and 20 ns after en falls (the logic reads at 6 ns, and the
# outputs are stated valid from 2 to 20 ns); every miss at any read counts in fcnt_long_misses.
# They run at 125 C alone, where a held bit leaks most: the ss corner and the hot crossings. A
# bit holds a state longest at the slow end of the ring's reach, so each such run counts windows
# of 64, 128 and 272 ns at 2.8 GHz. The ss corner, the slowest devices, also counts a 64 ns
# window at 6.6 GHz, the fast end, where the prescaler and the low bits toggle fastest.
hot() {
    awk -v t="${SIGNOFF_TEMP:?}" 'BEGIN { exit !(t == 125) }'
}
long_windows() {
    long_misses=0
    decks="2g8:357.14:12:64,128,272"
    if at_own_corner; then
        decks="$decks 6g6:151.52:6:64"
    fi
    for deck in $decks; do
        tag=$(echo "$deck" | cut -d: -f1)
        tstop=$(write_long_deck "long_$tag" "$(echo "$deck" | cut -d: -f2)" "$(echo "$deck" | cut -d: -f3)" \
            "$(echo "$deck" | cut -d: -f4 | tr , ' ')")
        count=$(echo "$deck" | cut -d: -f4 | tr , '\n' | wc -l)
        run_stopped "long_$tag"
        meas span "$SIGNOFF_DIR/long_$tag.cnt.txt" --to "${tstop}e-9" > /dev/null
        for read in 2 6 20; do
            count_windows "long_$tag" "${read}e-9" > "$SIGNOFF_DIR/long_$tag.$read.windows"
            [ "$(value windows < "$SIGNOFF_DIR/long_$tag.$read.windows")" -eq $((count + 3)) ] \
                || die "long_$tag read at $read ns judged other than its $((count + 3)) windows"
            misses=$(value misses < "$SIGNOFF_DIR/long_$tag.$read.windows")
            echo "fcnt_long_misses_${tag}_${read}ns = $misses"
            long_misses=$((long_misses + misses))
        done
    done
    echo "fcnt_long_misses = $long_misses"
}

# at a crossing of temperature or supply the bench runs the long windows alone
if ! at_own_corner; then
    hot || die "the div bench has no runs at ${SIGNOFF_TEMP} C off its own corner"
    long_windows
    children_cpu > "$SIGNOFF_DIR/long.cpu"
    echo "cpu_s = $(cat "$SIGNOFF_DIR/long.cpu")"
    [ "$long_misses" -eq 0 ] || exit 1
    exit 0
fi
write_deck fast $fast 41 4 "$STARTUP $STATIC_FAST $DYNAMIC_FAST"
write_deck slow $slow 30 5 "$STARTUP $STATIC_SLOW $DYNAMIC_SLOW"
write_count_deck count $fast 31 4 3 13 16 20 60 80
run_spice fast.sp
children_cpu > "$SIGNOFF_DIR/fast.cpu"
run_spice slow.sp
children_cpu > "$SIGNOFF_DIR/slow.cpu"
run_stopped count
children_cpu > "$SIGNOFF_DIR/count.cpu"
check_timing fast 41
check_timing slow 30
check_register fast
check_register slow
meas span "$SIGNOFF_DIR/count.cnt.txt" --to 31e-9 > /dev/null

figure() {
    awk -v tag="$1" -v key="$2" '$1 == tag { for (i = 2; i < NF; i++) if ($i == key) { print $(i + 1); found = 1 } }
        END { exit !found }' "$SIGNOFF_DIR/$1.$3" || die "no $2 for $1"
}

# counter windows of 10 ns and 4 ns at 4.8 GHz, read 2 ns after en falls; the second shows the clear
count=$(read_count count 15)
count_again=$(read_count count 22)
expected=$(awk -v t="$fast" 'BEGIN { printf "%.1f", 10e3 / t / 2 }')
expected_again=$(awk -v t="$fast" 'BEGIN { printf "%.1f", 4e3 / t / 2 }')
count_misses=$(awk -v a="$count" -v ea="$expected" -v b="$count_again" -v eb="$expected_again" '
    BEGIN { if (a - ea > 1 || ea - a > 1) e++; if (b - eb > 1 || eb - b > 1) e++; print e + 0 }')

# every window again as N_ck = 2 q - qp and N_ckb from rb1, rb0 and N_ck, against the gated edges
count_windows count 2e-9 > "$SIGNOFF_DIR/count.windows"
half_misses=$(value misses < "$SIGNOFF_DIR/count.windows")
fcnt_errors=$((count_misses + half_misses))

errors=$(( $(figure fast errors timing) + $(figure slow errors timing) ))
faults=$(( $(figure fast faults register) + $(figure slow faults register) ))

worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { print ((a < 0 ? -a : a) >= (b < 0 ? -b : b)) ? a : b }'
}
power() {
    meas power "$SIGNOFF_DIR/$1.pwr.txt" --v "v($2)" --i "i($3)" --from "$4" --to "$5" | value power_mw
}

for m in 8 9 10; do
    echo "count_m$m = $(figure fast count_m$m timing)"
done
for m in 8 9 10; do
    echo "duty_h${m}_pct = $(figure fast duty_h$m timing)"
done
for m in 8 9 10; do
    echo "count_m${m}_4g0 = $(figure slow count_m$m timing)"
done
echo "skew_rise_ps = $(worst "$(figure fast skew_rise timing)" "$(figure slow skew_rise timing)")"
echo "skew_fall_ps = $(worst "$(figure fast skew_fall timing)" "$(figure slow skew_fall timing)")"
echo "skew_fbc_ps = $(worst "$(figure fast skew_fbc timing)" "$(figure slow skew_fbc timing)")"
echo "fcnt_count = $count"
echo "fcnt_expected = $expected"
echo "fcnt_count_again = $count_again"
echo "fcnt_windows = $(value windows < "$SIGNOFF_DIR/count.windows")"
echo "fcnt_exact_high = $(value exact_high < "$SIGNOFF_DIR/count.windows")"
echo "fcnt_exact_low = $(value exact_low < "$SIGNOFF_DIR/count.windows")"
echo "fcnt_half_period_misses = $half_misses"
echo "fcnt_errors = $fcnt_errors"
echo "wreg_ok = $([ "$faults" -eq 0 ] && echo 1 || echo 0)"
echo "dyn_errors = $errors"
echo "div_power_mw = $(power fast vdd_div vdiv 2e-9 41e-9)"
echo "wreg_power_mw = $(power fast vdd_reg vreg 2e-9 41e-9)"
echo "fcnt_power_mw = $(power count vdd_cnt vcnt 4e-9 13e-9)"
echo "fcnt_idle_power_mw = $(power count vdd_cnt vcnt 14.5e-9 15.9e-9)"
long_misses=0
if hot; then
    long_windows
fi
children_cpu > "$SIGNOFF_DIR/all.cpu"
( cd "$SIGNOFF_DIR" && cat fast.cpu slow.cpu count.cpu all.cpu ) | awk '{ t[NR] = $1 } END {
    printf "fast_cpu_s = %.1f\nslow_cpu_s = %.1f\ncount_cpu_s = %.1f\nlong_cpu_s = %.1f\ncpu_s = %.1f\n",
        t[1], t[2] - t[1], t[3] - t[2], t[4] - t[3], t[4] }'

[ "$errors" -eq 0 ] && [ "$faults" -eq 0 ] && [ "$fcnt_errors" -eq 0 ] && [ "$long_misses" -eq 0 ] || exit 1
