# sourced by every bench script; POSIX sh

die() {
    echo "error: $*" >&2
    exit 1
}

# signoff sets these; a bench never loads models of its own
bench_setup() {
    [ -n "${SIGNOFF_HEADER:-}" ] && [ -f "$SIGNOFF_HEADER" ] || die "SIGNOFF_HEADER is not set or missing"
    [ -n "${SIGNOFF_NETLIST:-}" ] && [ -f "$SIGNOFF_NETLIST" ] || die "SIGNOFF_NETLIST is not set or missing"
    [ -n "${SIGNOFF_DIR:-}" ] && [ -d "$SIGNOFF_DIR" ] || die "SIGNOFF_DIR is not set or missing"
    ROOT=$(pwd)
    MEAS="$ROOT/build/bin/tonra-meas"
    [ -x "$MEAS" ] || die "$MEAS is not built (run make build)"
    CORNER=${SIGNOFF_CORNER:?}
    VDD=${SIGNOFF_VDD:?}
    [ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
    OSDI="$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
    [ -f "$OSDI" ] || die "BSIM-CMG model library $OSDI is missing"
    # the header includes the model cards only, so ngspice loads the OSDI library from .spiceinit
    printf 'osdi %s\nset num_threads=1\n' "$OSDI" > "$SIGNOFF_DIR/.spiceinit"
}

# run_spice DECK: runs in SIGNOFF_DIR, log beside the deck
run_spice() {
    spice_deck=$1
    spice_log="${spice_deck%.*}.log"
    (cd "$SIGNOFF_DIR" && ngspice -b "$spice_deck" > "$spice_log" 2>&1) \
        || die "ngspice failed on $spice_deck (see $SIGNOFF_DIR/$spice_log)"
    if grep -E -q -i '^(error|.*fatal)|timestep too small|simulation interrupted|no simulations run' "$SIGNOFF_DIR/$spice_log"; then
        die "ngspice reported an error on $spice_deck (see $SIGNOFF_DIR/$spice_log)"
    fi
}

# usable control window: 0.20 to 0.50 V less half the vctrl ripple at each end;
# sets RIPPLE, WINDOW_LOW and WINDOW_HIGH for the corner; the ripple is the loop bench's
# measured vctrl ripple, 45.3 mV at tt rounded up and 64 mV at ff
usable_window() {
    case $CORNER in
        ff) RIPPLE=0.064 ;;
        *) RIPPLE=0.046 ;;
    esac
    WINDOW_LOW=$(awk -v r="$RIPPLE" 'BEGIN { printf "%.4f", 0.20 + r / 2 }')
    WINDOW_HIGH=$(awk -v r="$RIPPLE" 'BEGIN { printf "%.4f", 0.50 - r / 2 }')
}

# mismatch_cells SEED NAME [SUBCKT]: every device (or every device of SUBCKT alone) gets a
# threshold offset drawn from sigma = avt / sqrt(nfin * 0.070 um * l); AVT is the corner's
mismatch_cells() {
    awk -v seed="$1" -v avt="$AVT" -v only="${3:-}" '
        BEGIN { srand(seed); inside = (only == "") }
        only != "" && /^\.subckt / { inside = ($2 == only) }
        only != "" && /^\.ends/ { inside = 0 }
        inside && /^N/ {
            nfin = 0; len = 0
            for (field = 1; field <= NF; field++) {
                if ($field ~ /^nfin=/) nfin = substr($field, 6) + 0
                if ($field ~ /^l=/) { len = substr($field, 3); sub(/n$/, "", len); len = len / 1000 }
            }
            if (nfin <= 0 || len <= 0) { print "unsized device: " $1 > "/dev/stderr"; exit 1 }
            do u = rand(); while (u == 0)
            gauss = sqrt(-2 * log(u)) * cos(6.283185307 * rand())
            shift = sprintf(" delvtrand=%.6f", gauss * avt / sqrt(nfin * 0.070 * len) / 1000)
            at = index($0, " $")
            if (at > 0) $0 = substr($0, 1, at - 1) shift substr($0, at)
            else $0 = $0 shift
            devices++
        }
        { print }
        END { if (only != "" && devices == 0) { print "no " only " devices in the netlist" > "/dev/stderr"; exit 1 } }
    ' "$SIGNOFF_NETLIST" > "$SIGNOFF_DIR/$2.cells" || die "mismatch netlist for seed $1 could not be written"
}

calc() {
    awk "BEGIN { printf \"%.6e\", $1 }"
}

# figure NAME: the value of 'NAME = value' on stdin
figure() {
    awk -v key="$1" '$1 == key && $2 == "=" { print $3; found = 1 } END { exit !found }'
}

meas() {
    "$MEAS" "$@" || die "tonra-meas $* failed"
}

# bits of a code as supply names, most significant first
levels() {
    awk -v code="$1" -v width="$2" 'BEGIN {
        for (bit = width - 1; bit >= 0; bit--)
            printf "%s ", (int(code / 2 ^ bit) % 2) ? "vdd" : "vss" }'
}

# band thermometer: segment k on when k >= band
band_levels() {
    awk -v band="$1" 'BEGIN { for (k = 14; k >= 0; k--) printf "%s ", (k >= band) ? "vdd" : "vss" }'
}

# coarse code as sources on cc1 and cc0
coarse_sources() {
    awk -v code="$1" 'BEGIN {
        if (code !~ /^[0-3]$/) exit 1
        printf "Vcc1 cc1 0 %s\nVcc0 cc0 0 %s\n", int(code / 2) ? "{vdd}" : "0", code % 2 ? "{vdd}" : "0" }'
}

# coarse_choice HZ VPRE: the coarse code that the logic picks for a ring at HZ with code 1, band 8
# and vctrl at VPRE, from the logic itself (tonra-model coarse); coarse.txt keeps the input
coarse_choice() {
    printf 'fref 500e6\ncoarse 1 8 %s %s\n' "$2" "$1" > "$SIGNOFF_DIR/coarse.txt"
    "$ROOT/build/bin/tonra-model" coarse "$SIGNOFF_DIR/coarse.txt" > "$SIGNOFF_DIR/coarse.out" \
        || die "tonra-model coarse failed on $SIGNOFF_DIR/coarse.txt"
    awk '$1 == "coarse_code" && $2 == "=" && $3 ~ /^[0-3]$/ { print $3; found = 1 } END { exit !found }' \
        "$SIGNOFF_DIR/coarse.out" || die "no coarse code in $SIGNOFF_DIR/coarse.out"
}

# band thermometer as sources on bt14 to bt0, for decks that include benches/decks/ring.sp
band_sources() {
    awk -v band="$1" 'BEGIN { for (k = 14; k >= 0; k--) printf "Vbt%d bt%d 0 %s\n", k, k, (k >= band) ? "{vdd}" : "0" }'
}

# run_stopped NAME: ngspice on NAME.sp for a run that stops and resumes, which leaves
# "simulation interrupted" in its log
run_stopped() {
    (cd "$SIGNOFF_DIR" && ngspice -b "$1.sp" > "$1.log" 2>&1) || die "ngspice failed on $1.sp (see $SIGNOFF_DIR/$1.log)"
    if grep -E -q -i '^(error|.*fatal)|timestep too small|no simulations run|failed' "$SIGNOFF_DIR/$1.log"; then
        die "ngspice reported an error on $1.sp (see $SIGNOFF_DIR/$1.log)"
    fi
}

# children_cpu: CPU seconds of every child so far; times must run in the bench's own shell, so
# call it with a redirect to a file, never in a command substitution
children_cpu() {
    times > "$SIGNOFF_DIR/times.txt"
    awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/)
        printf "%.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$SIGNOFF_DIR/times.txt"
}

# at_own_corner: true when the run is at the temperature and supply that the limits give its
# corner, false at a crossing (signoff sets SIGNOFF_TEMP and SIGNOFF_VDD from a row's 'at')
LIMITS=signoff/tonra.limits.toml
at_own_corner() {
    [ -f "$LIMITS" ] || die "$LIMITS is missing"
    listed=$(awk -v name="$CORNER" '
        function close_corner() { if (block && found_name == "\"" name "\"") { hits++; print volts, temp } }
        /^\[/ { close_corner(); block = ($0 == "[[corner]]"); found_name = volts = temp = ""; next }
        block && $1 == "name" && $2 == "=" { found_name = $3 }
        block && $1 == "vdd" && $2 == "=" { volts = $3 }
        block && $1 == "temp" && $2 == "=" { temp = $3 }
        END { close_corner(); if (hits != 1) exit 1 }' "$LIMITS") || die "corner $CORNER is not in $LIMITS once"
    status=0
    awk -v listed="$listed" -v vdd="$VDD" -v temp="${SIGNOFF_TEMP:?}" 'BEGIN {
        if (split(listed, part, " ") != 2 || part[1] !~ /^[0-9.]+$/ || part[2] !~ /^-?[0-9.]+$/) exit 2
        exit !((part[1] - vdd) ^ 2 < 1e-12 && (part[2] - temp) ^ 2 < 1e-12)
    }' || status=$?
    case $status in
        0) return 0 ;;
        1) return 1 ;;
        *) die "no vdd or temp for corner $CORNER in $LIMITS" ;;
    esac
}
