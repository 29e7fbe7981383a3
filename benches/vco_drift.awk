# drift of a locked loop between two temperatures with no band change, with and without
# the slow tracking path
# files: two band tables (band, vctrl and frequency pairs, pvco, pbuf), then for the same two
# ends the tracking cell's figures ('name value') and trim lines ('band B vpre f_up f_down');
# -v low=V -v high=V
# A target is locked in the band whose frequency at vpre is nearest at the first end. The
# tracking path then returns vctrl to vpre (less the ota's offset) at either end while the
# target lies within the trim's reach at vpre, and otherwise leaves vctrl where the band's
# curve, scaled by the saturated trim, meets the target.
function abs(x) { return x < 0 ? -x : x }
function number(x) { return x ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ }
function fail(message) { print "error: " message > "/dev/stderr"; bad = 1; exit 1 }

# frequency of band b at end t and vctrl x, linear between points and beyond the ends
function freq_at(t, b, x,    i) {
    for (i = 0; i < n - 2; i++) if (x <= v[t, b, i + 1]) break
    return f[t, b, i] + (x - v[t, b, i]) * (f[t, b, i + 1] - f[t, b, i]) / (v[t, b, i + 1] - v[t, b, i])
}

# vctrl of band b at end t for a frequency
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

# vctrl after tracking at end t in band b; sets share, the part of the trim's reach used
function tracked(t, b, target,    nominal, reach) {
    nominal = freq_at(t, b, vpre[t])
    if (target >= nominal) {
        reach = (up[t, b] - nominal) * sat_up[t]
        share = (target - nominal) / reach
        if (share <= 1) return locked[t]
        return vctrl_at(t, b, target * nominal / (nominal + reach))
    }
    reach = (nominal - down[t, b]) * sat_down[t]
    share = (nominal - target) / reach
    if (share <= 1) return locked[t]
    return vctrl_at(t, b, target * nominal / (nominal - reach))
}

function window_distance(x) { return x - low < high - x ? x - low : high - x }

FNR == 1 { file++ }

# band tables
file <= 2 {
    if (NF < 9 || NF % 2 == 0 || (n && (NF - 3) / 2 != n) || $1 !~ /^[0-9]+$/) fail("bad band line: " $0)
    n = (NF - 3) / 2
    for (i = 2; i <= NF - 2; i++) if (!number($i)) fail("bad number in: " $0)
    for (i = 0; i < n; i++) { v[file, $1, i] = $(2 + 2 * i); f[file, $1, i] = $(3 + 2 * i) }
    for (i = 1; i < n; i++) if (v[file, $1, i] <= v[file, $1, i - 1]) fail("vctrl not rising in: " $0)
    if (f[file, $1, 0] == f[file, $1, 1] || f[file, $1, n - 2] == f[file, $1, n - 1]) fail("band " $1 " does not tune")
    have[file, $1] = 1
    next
}

# tracking cell figures and trim lines
$1 == "band" {
    if (NF != 5 || $2 !~ /^[0-9]+$/ || !number($3) || !number($4) || !number($5)) fail("bad trim line: " $0)
    t = file - 2
    if ($4 <= $5) fail("band " $2 ": the trim moves the ring the wrong way or not at all")
    up[t, $2] = $4; down[t, $2] = $5; trimmed[t, $2] = 1; trim_vpre[t, $2] = $3
    next
}
NF == 2 && number($2) { cell[file - 2, $1] = $2; next }
{ fail("bad line in the tracking figures: " $0) }

END {
    if (bad) exit 1
    if (file != 4 || low == "" || high == "" || high <= low) fail("needs two tables, two sets of tracking figures and a window")
    split("vpre ota_mid ota_plus ota_minus cint ring_off ring_mid ring_plus ring_minus ring_up ring_down ring_hold ring_sat_up ring_sat_down hold_mv", names, " ")
    for (t = 1; t <= 2; t++) {
        for (i in names) if (!((t, names[i]) in cell)) fail("no " names[i] " in the tracking figures")
        gm[t] = (cell[t, "ota_plus"] - cell[t, "ota_minus"]) / 0.01
        if (gm[t] <= 0) fail("the ota's output falls as vctrl rises")
        if (cell[t, "cint"] <= 0) fail("no capacitance on the integrator")
        vpre[t] = cell[t, "vpre"]
        locked[t] = vpre[t] - cell[t, "ota_mid"] / gm[t]
        if (cell[t, "ring_up"] <= cell[t, "ring_mid"] || cell[t, "ring_down"] >= cell[t, "ring_mid"])
            fail("the trim does not move the ring source both ways")
        sat_up[t] = (cell[t, "ring_sat_up"] - cell[t, "ring_mid"]) / (cell[t, "ring_up"] - cell[t, "ring_mid"])
        sat_down[t] = (cell[t, "ring_mid"] - cell[t, "ring_sat_down"]) / (cell[t, "ring_mid"] - cell[t, "ring_down"])
        if (sat_up[t] > 1) sat_up[t] = 1
        if (sat_down[t] > 1) sat_down[t] = 1
        if (sat_up[t] <= 0 || sat_down[t] <= 0) fail("the ota does not drive the trim toward an end")
    }
    for (b = 0; b <= 15; b++)
        if (have[1, b] && have[2, b] && trimmed[1, b] && trimmed[2, b]) { common[b] = 1; bands++ }
    if (bands < 2) fail("fewer than two bands with both tables and trim lines")
    mid = (n - 1) / 2

    # unity-gain frequency of the tracking loop: the ota into the integrator, the steering
    # slope, the ring's gain to its source current, over the loop's own kvco
    unity = -1
    for (t = 1; t <= 2; t++) {
        slope = (cell[t, "ring_plus"] - cell[t, "ring_minus"]) / 0.02
        for (b in common) {
            kvco = (f[t, b, mid + 1] - f[t, b, mid - 1]) / (v[t, b, mid + 1] - v[t, b, mid - 1])
            gain = (up[t, b] - down[t, b]) / (cell[t, "ring_up"] - cell[t, "ring_down"])
            loop = gm[t] / cell[t, "cint"] * slope * gain / kvco
            if (loop <= 0) fail("the tracking path moves vctrl away from vpre (band " b ")")
            if (loop / 6.283185307 > unity) unity = loop / 6.283185307
        }
    }

    least = 1e9; untracked = 1e9; moved = 0; drift = 0; used = 0
    for (b in common) {
        change = 100 * abs(freq_at(2, b, vpre[2]) / freq_at(1, b, vpre[1]) - 1)
        if (100 * abs(freq_at(1, b, vpre[1]) / freq_at(2, b, vpre[2]) - 1) > change)
            change = 100 * abs(freq_at(1, b, vpre[1]) / freq_at(2, b, vpre[2]) - 1)
        if (change > drift) drift = change
    }
    for (from = 1; from <= 2; from++) {
        to = 3 - from
        for (k = 0; k <= 80; k++) {
            target = 4.0 + k * 0.01
            chosen = -1
            for (b in common) {
                gap = abs(freq_at(from, b, vpre[from]) - target)
                if (chosen < 0 || gap < best || (gap == best && b + 0 < chosen + 0)) { chosen = b; best = gap }
            }

            # without the tracking path
            before = vctrl_at(from, chosen, target)
            later = vctrl_at(to, chosen, target)
            margin = window_distance(before)
            if (window_distance(later) < margin) margin = window_distance(later)
            if (margin < untracked) untracked = margin
            if (abs(later - before) > moved) moved = abs(later - before)

            # with it
            before = tracked(from, chosen, target)
            if (share > used) used = share
            later = tracked(to, chosen, target)
            if (share > used) used = share
            margin = window_distance(before)
            if (window_distance(later) < margin) margin = window_distance(later)
            if (margin < least) { least = margin; worst = target; worst_band = chosen; worst_from = from }
        }
    }

    reach_up = 1e9; reach_down = 1e9; offset = 0; centre = 0; held = 0; saturated = 1
    for (t = 1; t <= 2; t++) {
        for (b in common) {
            nominal = freq_at(t, b, vpre[t])
            if (100 * (up[t, b] / nominal - 1) < reach_up) reach_up = 100 * (up[t, b] / nominal - 1)
            if (100 * (1 - down[t, b] / nominal) < reach_down) reach_down = 100 * (1 - down[t, b] / nominal)
        }
        if (abs(locked[t] - vpre[t]) > offset) offset = abs(locked[t] - vpre[t])
        if (100 * abs(cell[t, "ring_mid"] / cell[t, "ring_off"] - 1) > centre) centre = 100 * abs(cell[t, "ring_mid"] / cell[t, "ring_off"] - 1)
        if (100 * abs(cell[t, "ring_hold"] / cell[t, "ring_off"] - 1) > centre) centre = 100 * abs(cell[t, "ring_hold"] / cell[t, "ring_off"] - 1)
        if (abs(cell[t, "hold_mv"]) > held) held = abs(cell[t, "hold_mv"])
        if (sat_up[t] < saturated) saturated = sat_up[t]
        if (sat_down[t] < saturated) saturated = sat_down[t]
    }

    printf "drift_margin_mv = %.2f\n", 1000 * least
    printf "drift_untracked_margin_mv = %.2f\n", 1000 * untracked
    printf "drift_vctrl_mv = %.2f\n", 1000 * moved
    printf "drift_freq_pct = %.3f\n", drift
    printf "drift_worst_target_ghz = %.3f\n", worst
    printf "drift_worst_band = %d\n", worst_band
    printf "track_used_pct = %.1f\n", 100 * used
    printf "track_unity_khz = %.2f\n", unity / 1000
    printf "track_reach_up_pct = %.2f\n", reach_up
    printf "track_reach_down_pct = %.2f\n", reach_down
    printf "track_offset_mv = %.2f\n", 1000 * offset
    printf "track_centre_pct = %.3f\n", centre
    printf "track_hold_mv = %.3f\n", held
    printf "track_saturation_pct = %.1f\n", 100 * saturated
}
