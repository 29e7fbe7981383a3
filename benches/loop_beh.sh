#!/bin/sh
# behavioural loop: phase-integrator oscillator, behavioural divider and detector around the
# real modulator logic; no transistors, so it needs no corner header
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=${1:?usage: loop_beh.sh RUN_DIR [NFRAC]}
nfrac=${2:-8.825}
meas="$root/build/bin/tonra-meas"
[ -x "$meas" ] || { echo "error: $meas is not built" >&2; exit 1; }
mkdir -p "$run_dir"

iverilog -g2012 -o "$run_dir/beh.vvp" "$root/benches/cosim/beh_digital.sv" "$root/benches/cosim/loop_logic.sv" \
    "$root/rtl/tonra_modulator.sv" "$root/circuits/behavioural/div_beh.v"

f0=$(awk -v n="$nfrac" 'BEGIN { printf "%.6e", n * 500e6 }')
cat > "$run_dir/loop_beh.sp" <<DECK
* behavioural tonra loop, nfrac $nfrac
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1
.include $root/circuits/behavioural/vco_beh.sp
.include $root/circuits/behavioural/pdpi_beh.sp
Vdd vdd 0 {vdd}
Vref refsrc 0 pulse(0 {vdd} 0 20p 20p 980p 2n)
Rref refsrc ref 100
Cref ref 0 2f
Xvco vdd 0 vctrl ck ckb vco_beh f0=$f0 k1=-1.5e9 v0=0.35 phase0=0.3
Vrst rst_n 0 pwl(0 0 0.3n 0 0.32n {vdd})
ain [rst_n ck] [rst_n_d ck_d] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
adig [rst_n_d ck_d] [fba_d fbab_d fbb_d fbbb_d fbc_d
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] digital
.model digital d_cosim simulation="ivlng" sim_args=["$run_dir/beh.vvp" "+nfrac=$nfrac"]
afb [fba_d fbab_d fbb_d fbbb_d fbc_d] [fba fbab fbb fbbb fbc] tolevels
aw [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
Xpd vdd 0 ref fba fbb t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vctrl pdpi_beh
R1 vctrl c1n {1.6k*res_scale}
C1 c1n 0 {35p*cap_scale}
C2 vctrl 0 {1.2p*cap_scale}
.ic v(vctrl)=0.35 v(c1n)=0.35
.tran 2p 300n 210n 2p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_beh.txt v(ref) v(fba) v(fbb) v(ck) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+ v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.endc
.end
DECK
(cd "$run_dir" && ngspice -b loop_beh.sp > loop_beh.log 2>&1)
"$meas" span "$run_dir/loop_beh.txt" --to 300e-9 > /dev/null
"$meas" lock "$run_dir/loop_beh.txt" --out "v(ck)" --ref "v(ref)" --fba "v(fba)" --fbb "v(fbb)" \
    --w-cols "v(t0),v(t1),v(t2),v(t3),v(t4),v(t5),v(t6),v(t7),v(t8),v(t9),v(t10),v(t11),v(t12),v(t13),v(t14),v(t15)" \
    --nfrac "$nfrac" --fref 500e6 --cycles 40 --level 0.35
