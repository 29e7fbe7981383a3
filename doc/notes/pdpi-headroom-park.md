# PD-PI: headroom at the low end of the window, park and preset

The first cut met the INL row only with out held at vdd/2. With out at the low end of the usable window at ss (0.2205 V) its matched INL was 0.56 LSB, because the tails left saturation and the buffer let dmy wander with the code. The detector now keeps its INL at both ends of the window, parks while pre is high, and the filter's preset holds vctrl against it.

## Design

Each unit tail is nmos_rvt l=336n nfin=64, four times the W/L of the bias unit, so its saturation voltage is about half. Its area is four times that of the bias unit, so the current matching is unchanged. The tails sit on vtail, a local copy of the bias unit (a 16-fin copy at vbn, a 1:1 lvt mirror of 128 fins at l=336n, and a 64-fin diode). The bias keeps its 16-fin unit density at vbn. The lvt mirror runs near weak inversion, which puts the copy's drain within 20 mV of vbn at every corner. An rvt mirror put the copy's drain at 0.26 V at ss, and the tails carried about 8 % less.

The shared ref quad grew from 48 to 192 fins. Its drop carries all 16 units (35 mV at ss with 48 fins, about 9 mV now), and the INL at the low end followed its width more than any other size. The steering and feedback switches stay at 4 fins, because wider ones add charge at the side node and read worse.

The buffer that holds dmy carries the step in dmy's mean current at every code change, up to about 30 uA in the static transfer. The first buffer had about 4 kOhm of output resistance at ss and an offset of 18 mV at 0.22 V, so dmy moved by tens of mV with the code. Both pairs now run at 8 units (l=42n, 64 fins) with slvt mirrors at l=168n. The output resistance is about 700 Ohm at ss and 500 to 600 Ohm at tt and ff, and the offset is under 5 mV from 0.22 to 0.42 V at ss (7.5 mV at 0.46 V) and under 3 mV from 0.22 to 0.46 V at tt and ff. The buffer draws about 240 uA at tt.

## Park

While park is high the tails' common source is released (Ntails, rvt, 256 fins, about 6 mV of drop in normal operation, matched by a 16-fin replica under the vtail diode) and both load gates are pulled to vdd through a switch that otherwise passes vbp. The tails and loads then carry no current, while the reference, the divider, the bias and the detector's own tail mirror keep running. In circuits/tonra.sp park is wired to pre.

| port | direction | function |
|---|---|---|
| park | in | high: tails and loads off, no net current into out or dmy |

Two residues remain, and together they leave 0.17 to 0.39 uA (parked_current_ua). The internal nodes are switched between out and dmy by the ref quad at every reference edge, so any difference between dmy and out pumps charge into out, in proportion to the buffer's offset (1.3 uA at ss with the first buffer). The tail switch leaks through the floating tails: an slvt switch leaked 1.7 uA from out at ss and 125 C, the rvt switch leaks about 10 nA.

On release the common source falls by about 0.3 V and pulls vtail down by about 25 mV through the tails' gate capacitance, so for two reference cycles the detector sinks about 15 % less. At tt this puts about 150 fC into the filter (about 4 mV on C1 and C2), and the current is within 0.03 uA of its settled value five cycles after the release.

## Preset

The preset switches on C1 are slvt pairs of 96 fins (about 90 Ohm at ss, from the drop and the slope of C1 during a psel step), and those on vctrl are lvt pairs of 16 fins. With the detector parked, C1 follows vpre within the switch drop, and the settling of a psel step is set by the source resistance of vpre in the bias. The effective resistance from the 63 % point of C1's step (preset_r_ohm, the model's preset_r) is 160 to 250 Ohm with the present bias.

## Bench

benches/pdpi.sh now measures at both ends of the usable window (usable_window in benches/common.sh).

| run | what | figures |
|---|---|---|
| window_lo, window_hi | weight register steps w through 0, 8 and 16, FBA led by w/16 of an oscillator period, out's mean held at the window end by an inductor while the filter sets the ripple | out_min, out_max, dmy_min, dmy_max per end, vds_tail_min, ripple_pp_mv, power_mw |
| transfer_lo, transfer_hi | matched static transfer, w = 0 to 16 at fixed FBA and FBB, one reference cycle a code | iout_END_wN_ua, inl_matched_END_lsb, dnl_matched_END_lsb, inl_rms_matched_END_lsb, lsb_END_ua |
| seedN_lo, seedN_hi | the same under every fixed mismatch seed | inl_lsb, dnl_lsb, inl_rms_lsb (worst seed and end) |
| park | park and pre high, XOR beating at 100 MHz, psel 00, 01, 10, each settled 30 ns and held one beat | parked_current_ua, preset_hold_mv, preset_error_20ns_mv, preset_r_ohm |

Out's mean is held by a 300 nH inductor to the level with a 500 Ohm, 10 pF snubber that damps its ring with C2, so the filter still sets the 1 GHz ripple. The transfer runs take four lead cycles at code 0 before the codes step. With two, the code 0 reading at ss was 0.56 uA low (0.24 LSB), because the inductor's flux from the operating point, dmy and vtail were still settling. A code held for a second cycle reads 0.03 to 0.04 LSB less INL at ss than one cycle a code, so the bench's one cycle (the loop's own rate) is the conservative choice.

The window runs start from uic, because the weight register's dynamic flops keep the operating point from converging. A bare uic start let the loads come up before the tails and pushed vctrl 80 mV above the window, so each window run now starts from the operating point of the same deck without the register, taken with the detector parked, and releases park 100 ps into the run.

## Results

Runs of `signoff sim signoff/tonra.toml pdpi --corner C -j 1` on 2026-12-20 (schematic, 10 seeds, bench of this note). The CPU time is that of signoff and its ngspice runs, one thread, on a machine shared with other simulations.

| figure | tt | ss | ff |
|---|---|---|---|
| out_min_lo, out_max_lo (V) | 0.203, 0.242 | 0.209, 0.235 | 0.202, 0.261 |
| dmy_min_lo, dmy_max_lo (V) | 0.206, 0.247 | 0.214, 0.254 | 0.208, 0.257 |
| out_min_hi, out_max_hi (V) | 0.455, 0.497 | 0.462, 0.490 | 0.436, 0.499 |
| dmy_min_hi, dmy_max_hi (V) | 0.446, 0.489 | 0.446, 0.490 | 0.435, 0.483 |
| vds_tail_min (V) | 0.150 | 0.152 | 0.150 |
| ripple_pp_mv | 42.4 | 28.7 | 63.0 |
| power_mw (pdpi, ugbuf, bias, filter) | 1.84 | 1.36 | 2.50 |
| lsb_lo_ua, lsb_hi_ua | -2.63, -2.86 | -2.00, -2.20 | -3.52, -3.79 |
| iout_lo at w = 0, 8, 16 (uA) | 17.3, -4.3, -24.7 | 12.4, -4.0, -19.6 | 21.8, -7.3, -34.6 |
| iout_hi at w = 0, 8, 16 (uA) | 5.5, -17.6, -40.2 | -1.3, -18.9, -36.4 | 10.5, -20.2, -50.1 |
| inl_matched_lo_lsb, inl_matched_hi_lsb | 0.231, 0.068 | 0.219, 0.043 | 0.265, 0.126 |
| inl_rms_matched_lo_lsb, inl_rms_matched_hi_lsb | 0.164, 0.049 | 0.161, 0.032 | 0.186, 0.089 |
| inl_lsb, dnl_lsb (worst seed and end) | 0.320, 0.116 | 0.297, 0.115 | 0.365, 0.131 |
| inl_rms_lsb (worst seed and end) | 0.210 | 0.201 | 0.238 |
| parked_current_ua | 0.220 | 0.391 | 0.168 |
| preset_hold_mv, preset_hold_c1_mv | 1.67, 1.33 | 2.75, 4.24 | 2.84, 0.27 |
| preset_error_20ns_mv | 15.6 | 27.0 | 4.5 |
| preset_r_ohm | 264 | 312 | 213 |
| CPU time (s) | 878 | 691 | 820 |

The bias gained a 100 Ohm preset ladder after these runs. Its detector currents are unchanged (within 0.1 uA at the operating point), so only the park deck was run again, alone, with the bench's deck and reductions at each corner (same date, schematic). It gives:

| figure | tt | ss | ff |
|---|---|---|---|
| parked_current_ua | 0.211 | 0.375 | 0.176 |
| preset_hold_mv, preset_hold_c1_mv | 1.91, 0.52 | 2.06, 2.70 | 2.96, 0.19 |
| preset_error_20ns_mv | 7.6 | 19.5 | 1.4 |
| preset_r_ohm | 200 | 246 | 159 |

Whole runs of the bench at tt and ss with this bias repeat these park figures and the INL figures of the first table to the last digit shown. The window runs move by a few mV (ripple_pp_mv 41.4 and 26.8, vds_tail_min 0.152 and 0.157 V), power_mw rises to 2.30 and 1.69 with the ladder's current, and the CPU time was 717 and 716 s.

The mean net current into out while parked, by psel level (00, 01, 10), is +0.01, -0.17 and +0.22 uA at tt, +0.04, -0.22 and +0.39 uA at ss, and +0.02, -0.13 and +0.17 uA at ff (positive into out). Its sign follows the buffer's offset, which is positive at the low end of the window and negative at the high end.

## Not met or not done

- INL rms over codes (worst seed and end) is above the 0.15 LSB design target of design review DR-9 (figures above). The bow sits at the low end of the window. Matched at ss and the low end, with two cycles a code, an ideal buffer on dmy took the rms from 0.21 to 0.16 LSB, doubling C2 did the same, and both together gave 0.11 LSB. The remaining error thus follows dmy and the 1 GHz ripple of out and dmy (named in the pending row crossing-pdpi-ss-passives-low) rather than the tails' headroom. Longer tails (l=672n) and wider steering or feedback switches made it worse.
- The static offset at quadrature (iout at w = 8) moves along the window, from -4 to -7 uA at the low end to -18 to -20 uA at the high end, because the loads (l=84n, at the density of the bias's vbp diode) lose current at low vsd. The loop absorbs it as a static phase offset of up to about 120 ps at ss.
- 20 ns after a psel step, C1 is still 1.4 to 19.5 mV from vpre (preset_error_20ns_mv, worst at ss). The switch is about 90 Ohm of the 160 to 250 Ohm, and the rest is the source of vpre in the bias.
- The bench takes 11.5 to 14.6 CPU-minutes a corner, against 16 to 17 for the first cut, which measured at vdd/2 only. A transfer run now costs about a quarter of the first cut's (one cycle a code, 20 ps steps), but there are twice as many. Steps of 30 ps moved single codes by up to 0.17 uA (0.07 LSB), and gear integration moved the matched INL at tt by 0.04 LSB, so neither was taken.
