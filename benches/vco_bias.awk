# bias figures from the ngspice log of the matched bias deck (codes 0 to 7)
# -v vdd=V; lines 'tail_cN = A', 'up_cN = V' and so on
$2 == "=" && $1 ~ /^(tail|load|ring|supply|vpre|up|down)_c[0-7]$/ {
    if ($3 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "error: bad value: " $0 > "/dev/stderr"; bad = 1; exit 1 }
    value[$1] = $3 + 0
    seen[$1] = 1
}
END {
    if (bad) exit 1
    split("tail load ring supply vpre up down", items, " ")
    for (c = 0; c < 8; c++)
        for (k = 1; k <= 7; k++)
            if (!seen[items[k] "_c" c]) { print "error: no " items[k] "_c" c > "/dev/stderr"; exit 1 }
    if (value["tail_c3"] <= 0 || value["tail_c0"] <= 0 || vdd <= 0) { print "error: no detector current" > "/dev/stderr"; exit 1 }

    for (c = 0; c < 8; c++) {
        printf "gain_ratio_c%d = %.4f\n", c, value["tail_c" c] / value["tail_c3"]
        if (c > 0 && value["tail_c" c] <= value["tail_c" (c - 1)]) { print "error: gain code " c " does not raise the current" > "/dev/stderr"; exit 1 }
    }
    printf "gain_r = %.4f\n", exp(log(value["tail_c7"] / value["tail_c0"]) / 7)
    step_min = 1e9; step_max = 0
    for (c = 1; c < 8; c++) {
        step = value["tail_c" c] / value["tail_c" (c - 1)]
        if (step < step_min) step_min = step
        if (step > step_max) step_max = step
    }
    printf "gain_step_min = %.4f\n", step_min
    printf "gain_step_max = %.4f\n", step_max
    printf "tail_ua = %.3f\n", 1e6 * value["tail_c3"]
    printf "load_ua = %.3f\n", 1e6 * value["load_c3"]
    printf "ring_source_ma = %.4f\n", 1e3 * value["ring_c3"]
    printf "bias_power_mw = %.4f\n", 1e3 * vdd * value["supply_c3"]
    printf "vpre_v = %.4f\n", value["vpre_c3"]
    for (c = 0; c < 8; c++) {
        printf "cal_up_c%d_mv = %.2f\n", c, 1e3 * (value["up_c" c] - value["vpre_c" c])
        printf "cal_down_c%d_mv = %.2f\n", c, 1e3 * (value["vpre_c" c] - value["down_c" c])
    }
}
