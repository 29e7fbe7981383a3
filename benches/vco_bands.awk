# per band: kvco at both ends and at vpre from second-order differences, frequencies,
# then coverage, overlap, power and the preset for 4.4125 GHz (the loop's word 8.825)
# input lines: band, then an odd count (3 or more) of evenly spaced vctrl and frequency
# pairs whose middle one is vpre, then the oscillator and buffer powers at vpre
function abs(x) { return x < 0 ? -x : x }
NF < 9 || NF % 2 == 0 || (n && (NF - 3) / 2 != n) || $1 !~ /^[0-9]+$/ || $1 != NR - 1 {
    print "error: bad band line: " $0 > "/dev/stderr"; bad = 1; exit 1
}
{
    b = $1
    n = (NF - 3) / 2
    last = n - 1
    mid = (n - 1) / 2
    for (i = 0; i < n; i++) { v[b, i] = $(2 + 2 * i); f[b, i] = $(3 + 2 * i) }
    power[b] = $(NF - 1) + $NF
    lo[b] = f[b, 0] < f[b, last] ? f[b, 0] : f[b, last]
    hi[b] = f[b, 0] < f[b, last] ? f[b, last] : f[b, 0]
    bands = b + 1
}
END {
    if (bad) exit 1
    if (bands != 16 || NR != 16) { print "error: the table needs bands 0 to 15" > "/dev/stderr"; exit 1 }
    for (b = 0; b < bands; b++) {
        tag = sprintf("b%02d", b)
        h = v[b, 1] - v[b, 0]
        printf "kvco_%s_lo = %.4f\n", tag, (-3 * f[b, 0] + 4 * f[b, 1] - f[b, 2]) / (2 * h)
        printf "kvco_%s_pre = %.4f\n", tag, (f[b, mid + 1] - f[b, mid - 1]) / (2 * h)
        printf "kvco_%s_hi = %.4f\n", tag, (3 * f[b, last] - 4 * f[b, last - 1] + f[b, last - 2]) / (2 * h)
        printf "f_%s_lo_ghz = %.4f\n", tag, f[b, 0]
        printf "f_%s_pre_ghz = %.4f\n", tag, f[b, mid]
        printf "f_%s_hi_ghz = %.4f\n", tag, f[b, last]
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
    for (b = 1; b < bands; b++) if (abs(f[b, mid] - 4.4) < abs(f[near, mid] - 4.4)) near = b
    printf "power_mw = %.4f\n", power[near]

    # preset: band with vpre nearest 4.4125 GHz, vctrl by interpolation across its points
    near = 0
    for (b = 1; b < bands; b++) if (abs(f[b, mid] - 4.4125) < abs(f[near, mid] - 4.4125)) near = b
    vset = -1
    for (i = 0; i < last; i++) {
        fa = f[near, i]; fb = f[near, i + 1]
        if ((fa - 4.4125) * (fb - 4.4125) <= 0 && fa != fb)
            vset = v[near, i] + (4.4125 - fa) * (v[near, i + 1] - v[near, i]) / (fb - fa)
    }
    if (vset < 0) { print "error: band " near " does not reach 4.4125 GHz" > "/dev/stderr"; exit 1 }
    printf "preset_band = %d\n", near
    printf "preset_vctrl = %.4f\n", vset
}
