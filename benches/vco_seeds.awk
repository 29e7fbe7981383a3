# bias currents under fixed seeds against the matched bias
# input lines: seed tail load ring (A); -v matched="tail load ring"
BEGIN {
    split(matched, base, " ")
    names[1] = "tail"; names[2] = "load"; names[3] = "ring"
    for (k = 1; k <= 3; k++)
        if (base[k] + 0 <= 0) { print "error: matched " names[k] " current missing" > "/dev/stderr"; bad = 1; exit 1 }
}
NF != 4 || $1 !~ /^[0-9]+$/ { print "error: bad seed line: " $0 > "/dev/stderr"; bad = 1; exit 1 }
{
    for (k = 1; k <= 3; k++) {
        if ($(k + 1) !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ || $(k + 1) + 0 <= 0) {
            print "error: bad " names[k] " current for seed " $1 > "/dev/stderr"; bad = 1; exit 1
        }
        change = 100 * ($(k + 1) / base[k] - 1)
        if (change < 0) change = -change
        if (change > worst[k]) worst[k] = change
    }
    if (seeds == 0 || $4 < slowest) { slowest = $4; slow = $1 }
    if (seeds == 0 || $4 > fastest) { fastest = $4; fast = $1 }
    seeds++
}
END {
    if (bad) exit 1
    if (seeds == 0) { print "error: no seeds" > "/dev/stderr"; exit 1 }
    all = 0
    for (k = 1; k <= 3; k++) {
        printf "mismatch_%s_pct = %.3f\n", names[k], worst[k]
        if (worst[k] > all) all = worst[k]
    }
    printf "bias_mismatch_pct = %.3f\n", all
    printf "ring_slowest_seed = %d\n", slow
    printf "ring_fastest_seed = %d\n", fast
    printf "ring_slowest_pct = %.3f\n", 100 * (slowest / base[3] - 1)
    printf "ring_fastest_pct = %.3f\n", 100 * (fastest / base[3] - 1)
}
