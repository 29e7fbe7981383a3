# drift of a locked loop between two temperatures with no band change
# files: two band tables (band, vctrl and frequency pairs, pvco, pbuf); -v low=V -v high=V
# A target is locked in the band whose vpre frequency is nearest at the first
# temperature; the figure is the least distance of vctrl to the window at both ends.
function abs(x) { return x < 0 ? -x : x }
function vctrl_at(t, b, target,    i, fa, fb) {
    for (i = 0; i < n - 1; i++) {
        fa = f[t, b, i]; fb = f[t, b, i + 1]
        if ((fa - target) * (fb - target) <= 0 && fa != fb)
            return v[t, b, i] + (target - fa) * (v[t, b, i + 1] - v[t, b, i]) / (fb - fa)
    }
    # beyond the band: extend its nearer end segment
    i = abs(f[t, b, 0] - target) < abs(f[t, b, n - 1] - target) ? 0 : n - 2
    return v[t, b, i] + (target - f[t, b, i]) * (v[t, b, i + 1] - v[t, b, i]) / (f[t, b, i + 1] - f[t, b, i])
}
FNR == 1 { table++ }
NF < 9 || NF % 2 == 0 || (n && (NF - 3) / 2 != n) || $1 !~ /^[0-9]+$/ {
    print "error: bad band line: " $0 > "/dev/stderr"; bad = 1; exit 1
}
{
    n = (NF - 3) / 2
    for (i = 2; i <= NF - 2; i++)
        if ($i !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/) { print "error: bad number in: " $0 > "/dev/stderr"; bad = 1; exit 1 }
    for (i = 0; i < n; i++) { v[table, $1, i] = $(2 + 2 * i); f[table, $1, i] = $(3 + 2 * i) }
    if (f[table, $1, 0] == f[table, $1, 1] || f[table, $1, n - 2] == f[table, $1, n - 1]) {
        print "error: band " $1 " does not tune" > "/dev/stderr"; bad = 1; exit 1
    }
    have[table, $1] = 1
}
END {
    if (bad) exit 1
    if (table != 2 || low == "" || high == "" || high <= low) { print "error: needs two tables and a window" > "/dev/stderr"; exit 1 }
    for (b = 0; b <= 15; b++) if (have[1, b] && have[2, b]) { common[b] = 1; bands++ }
    if (bands < 2) { print "error: fewer than two bands in both tables" > "/dev/stderr"; exit 1 }

    least = 1e9; moved = 0; drift = 0
    mid = (n - 1) / 2
    for (b in common) {
        change = 100 * abs(f[2, b, mid] / f[1, b, mid] - 1)
        if (100 * abs(f[1, b, mid] / f[2, b, mid] - 1) > change) change = 100 * abs(f[1, b, mid] / f[2, b, mid] - 1)
        if (change > drift) drift = change
    }
    for (from = 1; from <= 2; from++) {
        to = 3 - from
        for (k = 0; k <= 80; k++) {
            target = 4.0 + k * 0.01
            chosen = -1
            for (b in common)
                if (chosen < 0 || abs(f[from, b, mid] - target) < abs(f[from, chosen, mid] - target) ||
                    (abs(f[from, b, mid] - target) == abs(f[from, chosen, mid] - target) && b + 0 < chosen + 0))
                    chosen = b
            locked = vctrl_at(from, chosen, target)
            later = vctrl_at(to, chosen, target)
            margin = locked - low
            if (high - locked < margin) margin = high - locked
            if (later - low < margin) margin = later - low
            if (high - later < margin) margin = high - later
            if (margin < least) { least = margin; worst = target; worst_band = chosen; worst_from = from }
            if (abs(later - locked) > moved) moved = abs(later - locked)
        }
    }
    printf "drift_margin_mv = %.2f\n", 1000 * least
    printf "drift_vctrl_mv = %.2f\n", 1000 * moved
    printf "drift_freq_pct = %.3f\n", drift
    printf "drift_worst_target_ghz = %.3f\n", worst
    printf "drift_worst_band = %d\n", worst_band
}
