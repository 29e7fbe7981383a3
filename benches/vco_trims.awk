# trim lines for every band of -v bands="B ...", from lines 'band B vpre f_up f_down'
# measured in some of them. A band without a line takes each trim frequency at the
# geometric interpolation of the nearest measured bands on either side, as the segments
# are sized for equal frequency ratios, so the first and last bands must be measured.
function number(x) { return x ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ }
function fail(message) { print "error: " message > "/dev/stderr"; bad = 1; exit 1 }

{
    if (NF != 5 || $1 != "band" || $2 !~ /^[0-9]+$/ || !number($3) || !number($4) || !number($5) || $4 <= 0 || $5 <= 0)
        fail("bad trim line: " $0)
    if ($2 in up) fail("band " $2 " trimmed twice")
    vpre[$2] = $3; up[$2] = $4; down[$2] = $5
}

END {
    if (bad) exit 1
    n = split(bands, band, " ")
    if (n < 1) fail("no bands")
    for (j = 2; j <= n; j++) if (band[j] != band[j - 1] + 1) fail("the bands must run upward in steps of one")
    for (b in up) if (b + 0 < band[1] + 0 || b + 0 > band[n] + 0) fail("band " b " is not in the list")
    if (!(band[1] in up) || !(band[n] in up)) fail("the first and last bands must be measured")
    for (j = 1; j <= n; j++) {
        b = band[j]
        if (b in up) {
            printf "band %s %s %s %s\n", b, vpre[b], up[b], down[b]
            continue
        }
        for (lo = j - 1; !(band[lo] in up); lo--) ;
        for (hi = j + 1; !(band[hi] in up); hi++) ;
        below = band[lo]; above = band[hi]
        if (vpre[below] != vpre[above]) fail("bands " below " and " above " were trimmed at different vpre")
        share = (j - lo) / (hi - lo)
        printf "band %s %s %.9g %.9g\n", b, vpre[below],
            up[below] * exp(share * log(up[above] / up[below])), down[below] * exp(share * log(down[above] / down[below]))
    }
}
