# range with the extreme seeds' bias
# files: the band figures ('name = value'), the band-15 line at the slowest seed,
# the band-0 line at the fastest seed (band, vctrl and frequency pairs, pvco, pbuf)
FNR == 1 { file++ }
file == 1 && $2 == "=" && ($1 == "fmin_ghz" || $1 == "fmax_ghz") { matched[$1] = $3; next }
file == 1 { next }
NF < 9 || NF % 2 == 0 { print "error: bad band line: " $0 > "/dev/stderr"; bad = 1; exit 1 }
{
    lo = 1e9; hi = -1
    for (i = 3; i <= NF - 2; i += 2) {
        if ($i !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/) { print "error: bad frequency: " $0 > "/dev/stderr"; bad = 1; exit 1 }
        if ($i + 0 < lo) lo = $i + 0
        if ($i + 0 > hi) hi = $i + 0
    }
    if (file == 2) { if ($1 != 15) { print "error: the slowest seed needs band 15" > "/dev/stderr"; bad = 1; exit 1 }; top = hi; have_top = 1 }
    if (file == 3) { if ($1 != 0) { print "error: the fastest seed needs band 0" > "/dev/stderr"; bad = 1; exit 1 }; bottom = lo; have_bottom = 1 }
}
END {
    if (bad) exit 1
    if (!("fmin_ghz" in matched) || !("fmax_ghz" in matched) || !have_top || !have_bottom) {
        print "error: range inputs missing" > "/dev/stderr"; exit 1
    }
    printf "fmin_matched_ghz = %.4f\n", matched["fmin_ghz"]
    printf "fmax_matched_ghz = %.4f\n", matched["fmax_ghz"]
    printf "fmin_seed_ghz = %.4f\n", bottom
    printf "fmax_seed_ghz = %.4f\n", top
    printf "fmin_ghz = %.4f\n", (bottom > matched["fmin_ghz"] ? bottom : matched["fmin_ghz"])
    printf "fmax_ghz = %.4f\n", (top < matched["fmax_ghz"] ? top : matched["fmax_ghz"])
}
