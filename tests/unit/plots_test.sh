#!/bin/sh
# usage: plots_test.sh ROOT WORK PYTHON
root=$1
work=$2
python=$3
cases=$root/tests/cases
failures=0

fail() {
    echo "FAIL: $*" >&2
    failures=$((failures + 1))
}

rm -rf "$work"
mkdir -p "$work"
if ! "$python" -c 'import matplotlib, PIL' 2> /dev/null; then
    echo "FAIL: $python has no matplotlib or PIL" >&2
    exit 1
fi

# model_run NAME CORNER: a model bench folder at CORNER from the fit cases
model_run() {
    folder=$work/$1/spec/model/$2
    mkdir -p "$folder"
    sed "s/^corner tt$/corner $2/" "$cases/fit_tt.params" > "$folder/tonra.params"
    cat "$cases/plot_coarse_tt.txt" >> "$folder/tonra.params"
    cp "$cases/fit_tt_bands.txt" "$folder/band_table.txt"
    sed "s/^corner = tt$/corner = $2/" "$cases/plot_run.txt" > "$work/$1/run.txt"
}

tuning() {
    "$python" "$root/scripts/plot_tuning.py" "$@" --image "$work/tuning.png" --text "$work/tuning.txt" 2> "$work/error.txt"
}

# tuning curves: GHz by band and vctrl and band 8 by coarse code, the same with the lines in either order
model_run tt tt
model_run ss ss
model_run reversed ff
sort -r "$cases/fit_tt_bands.txt" > "$work/reversed/spec/model/ff/band_table.txt"
{ sed 's/^corner tt$/corner ff/' "$cases/fit_tt.params"; sort -r "$cases/plot_coarse_tt.txt"; } \
    > "$work/reversed/spec/model/ff/tonra.params"
tuning "$work/tt" "$work/ss" "$work/reversed" || fail "no tuning plot: $(cat "$work/error.txt")"
[ "$(grep -c '^| 0 | 3.2104 | 3.1317 | 3.0521 | 2.9764 | 2.9088 |$' "$work/tuning.txt")" -eq 3 ] \
    || fail "band 0 is not 3.2104 to 2.9088 GHz at every corner"
grep -q '^| 15 | ' "$work/tuning.txt" || fail "no band 15"
grep -q 'schematic with the stated wire' "$work/tuning.txt" || fail "the tuning text does not name the schematic"
size=$(wc -c < "$work/tuning.png" 2> /dev/null || echo 0)
[ "$size" -gt 10000 ] && [ "$size" -lt 150000 ] || fail "tuning plot of $size bytes"
for row in '0 | 3.6442 | 0.880' '1 (in use) | 4.1412 | 1.000' '2 | 5.0522 | 1.220' '3 | 5.8805 | 1.420'; do
    [ "$(grep -c "^| $row |\$" "$work/tuning.txt")" -eq 3 ] || fail "no band 8 row '$row' at every corner"
done
[ "$(grep -c 'table above is at code 1,' "$work/tuning.txt")" -eq 3 ] || fail "the tuning text does not give code 1"

# coarse_case SCRIPT: a tt run whose coarse lines are edited by the sed SCRIPT
model_run coarse tt
coarse_case() {
    { cat "$cases/fit_tt.params"; sed "$1" "$cases/plot_coarse_tt.txt"; } > "$work/coarse/spec/model/tt/tonra.params"
    tuning "$work/coarse"
}

# no coarse lines, a garbled or long line, a missing code or coarse_code fail
coarse_case '/^coarse/d' && fail "parameters without coarse lines gave a plot"
grep -q coarse_code "$work/error.txt" || fail "parameters without coarse lines: $(cat "$work/error.txt")"
coarse_case '/^coarse 2 /s/5.052236e+09/5.05x/' && fail "a garbled coarse line gave a plot"
grep -q "'coarse 2 8 0.35009 5.05x'" "$work/error.txt" || fail "a garbled coarse line: $(cat "$work/error.txt")"
coarse_case '/^coarse 2 /s/$/ 1/' && fail "a coarse line of six fields gave a plot"
coarse_case '/^coarse 3 /d' && fail "parameters without code 3 gave a plot"
grep -q 'band 8 for code 3$' "$work/error.txt" || fail "parameters without code 3: $(cat "$work/error.txt")"
coarse_case '/^coarse_code /d' && fail "parameters without coarse_code gave a plot"
grep -q "no 'coarse_code' line" "$work/error.txt" || fail "parameters without coarse_code: $(cat "$work/error.txt")"
coarse_case '' || fail "the restored coarse lines gave no plot: $(cat "$work/error.txt")"

# a garbled, short or missing table, a wrong corner and a repeated corner fail
model_run bad tt
sed '3s/3\.[0-9]*e+09/x/' "$cases/fit_tt_bands.txt" > "$work/bad/spec/model/tt/band_table.txt"
tuning "$work/bad" && fail "a garbled band table gave a plot"
grep -v '^15 ' "$cases/fit_tt_bands.txt" > "$work/bad/spec/model/tt/band_table.txt"
tuning "$work/bad" && fail "a table without band 15 gave a plot"
rm "$work/bad/spec/model/tt/band_table.txt"
tuning "$work/bad" && fail "a missing band table gave a plot"
tuning "$work/tt" "$work/tt" && fail "a corner given twice gave a plot"
model_run wrong ss
sed 's/^corner tt$/corner ff/' "$cases/fit_tt.params" > "$work/wrong/spec/model/ss/tonra.params"
cat "$cases/plot_coarse_tt.txt" >> "$work/wrong/spec/model/ss/tonra.params"
tuning "$work/wrong" && fail "parameters of another corner gave a plot"
grep -q 'of corner ff' "$work/error.txt" || fail "parameters of another corner: $(cat "$work/error.txt")"
rm "$work/tt/run.txt"
tuning "$work/ss" "$work/tt" && fail "a run without its record gave a plot"

# lock runs: the settling run's largest gap early, the ten-cycle run's late
loop=$work/loop/spec/loop/tt
mkdir -p "$loop"
cp "$cases/plot_run.txt" "$work/loop/run.txt"
cp "$cases/plot_settle.txt" "$loop/settle.txt"
cp "$cases/plot_ten.txt" "$loop/ten.txt"
cp "$cases/plot_step.txt" "$loop/settle.step.txt"
cp "$cases/plot_step.txt" "$loop/ten.step.txt"
cp "$cases/plot_settling.txt" "$loop/settle.settling.txt"
cp "$cases/plot_model_trace.txt" "$loop/model_trace.txt"
cp "$cases/plot_model_trace.txt" "$loop/model_ten_trace.txt"
cp "$cases/plot_run_trace.txt" "$loop/settle_trace.txt"
cp "$cases/plot_run_trace_late.txt" "$loop/ten_trace.txt"
cp "$cases/plot_compare.txt" "$loop/compare.txt"
cp "$cases/plot_compare_late.txt" "$loop/ten_compare.txt"
cp "$cases/plot_figures.txt" "$loop/command.log"

lock() {
    "$python" "$root/scripts/plot_lock.py" "$work/loop" --out "$work" 2> "$work/error.txt"
}

lock || fail "no lock plots: $(cat "$work/error.txt")"
grep -q "^| agreement_pct, at cycle from the step (3 baseline cycles) | 3, 2 |$" "$work/lock_settling.txt" \
    || fail "the settling run's largest gap is not 3 % at cycle 2"
grep -q '^| ten_agreement_pct, at cycle from the step | 5, 6 |$' "$work/lock_ten_cycle.txt" \
    || fail "the ten-cycle run's largest gap is not 5 % at cycle 6"
grep -q '^| -3 | -2.00 | 0.00 |$' "$work/lock_ten_cycle.txt" || fail "the first baseline cycle is not -2 and 0 ps"
grep -q '^| ten_baseline_phase_ps, ten_baseline_drift_ps (ps a cycle) | -1.50, 0.040 |$' "$work/lock_ten_cycle.txt" \
    || fail "the ten-cycle run's baseline is not at -1.5 ps and 0.04 ps a cycle"
grep -q '^(0.3835 V)' "$work/lock_ten_cycle.txt" || fail "the ten-cycle run's start is not at 0.3835 V"
grep -q '^| 1 | 78.00 | 80.00 |$' "$work/lock_ten_cycle.txt" || fail "cycle 1 is not 78 ps on transistors and 80 ps in the model"
for image in lock_settling lock_ten_cycle; do
    size=$(wc -c < "$work/$image.png" 2> /dev/null || echo 0)
    [ "$size" -gt 10000 ] && [ "$size" -lt 150000 ] || fail "$image plot of $size bytes"
done

# a comparison that the traces do not reproduce, a garbled trace, a missing file or figure fail
cp "$cases/plot_compare.txt" "$loop/ten_compare.txt"
lock && fail "a ten-cycle agreement of 3 % passed on traces whose largest gap is 5 %"
cp "$cases/plot_compare_late.txt" "$loop/ten_compare.txt"
sed '5s/ [0-9.e+-]*$/ x/' "$cases/plot_run_trace.txt" > "$loop/settle_trace.txt"
lock && fail "a garbled trace gave plots"
cp "$cases/plot_run_trace.txt" "$loop/settle_trace.txt"
rm "$loop/ten.step.txt"
lock && fail "a missing step file gave plots"
cp "$cases/plot_step.txt" "$loop/ten.step.txt"
grep -v '^step_ps' "$cases/plot_figures.txt" > "$loop/command.log"
lock && fail "bench output without step_ps gave plots"
cp "$cases/plot_figures.txt" "$loop/command.log"
lock || fail "the restored lock files gave no plots: $(cat "$work/error.txt")"

# phase noise: the table's copy names the run and says it is an estimate
"$python" "$root/scripts/plot_phase_noise.py" "$root/doc/plots/phase_noise.txt" "$work/noise.png" \
    --run "$work/loop" --text "$work/noise.txt" 2> "$work/error.txt" || fail "no noise plot: $(cat "$work/error.txt")"
sed -n 2p "$work/noise.txt" | grep -q 'commit 0000000.*estimate' || fail "the noise table's second line: $(sed -n 2p "$work/noise.txt")"
"$python" "$root/scripts/plot_phase_noise.py" "$root/doc/plots/phase_noise.txt" "$work/noise.png" \
    --run "$work/loop" 2> /dev/null && fail "--run without --text passed"

[ "$failures" -eq 0 ] && echo "plots: all checks passed"
exit "$failures"
