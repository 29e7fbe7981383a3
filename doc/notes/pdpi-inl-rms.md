# PD-PI: INL rms and the cascoded tails

The worst seed's INL rms over codes was 0.20 to 0.24 LSB at tt, ss and ff, against the 0.15 LSB design target of design review DR-9, and the bow sat at the low end of the window. Its cause was the output conductance of the unit tails. Each tail saw out's 1 GHz ripple on its drain, and the units switched to dmy also saw dmy's wander with the code. The on steering switch of every unit is now the cascode of its tail, and the INL rms meets the target at every corner.

## Cause

All runs below are the bench's matched static transfer at tt with out held at the low end of the window (0.223 V), one element changed at a time. The ideal elements were placed in copies of the deck only, to find the cause, and are not part of the design.

| change to the transfer deck | INL rms (LSB) | INL max (LSB) |
|---|---|---|
| none | 0.164 | 0.231 |
| dmy forced to out's mean (ideal source, no ripple on dmy) | 0.103 | 0.157 |
| dmy forced to out, ripple included | 0.095 | 0.140 |
| dmy forced to out, out's ripple removed with 200 pF on vctrl | 0.040 | 0.070 |
| loads replaced by ideal current sources, dmy forced to out | 0.097 | 0.142 |
| tails replaced by ideal current sources, dmy forced to out | 0.018 | 0.026 |
| tails replaced by ideal current sources, buffer as built | 0.025 | 0.040 |

With ideal tails the bow is gone whatever dmy does, so both the ripple and dmy's wander act through the tails' drain voltage. In the static transfer dmy's mean moved by 23 mV from code 0 to code 16, because the buffer's output resistance (about 550 Ohm) carried the dmy leg's 42 uA change of mean current. The tail (nmos_rvt, l=336n, 64 fins at 12 uA) has a gds/I of 0.5/V at 0.16 V and 0.4/V at 0.20 V of vds. The kit's models give the same figure for lvt, slvt and sram devices and for l=672n and l=1344n at the same W/L, so a longer or different tail does not help.

## Fix

The steering switches' gates now swing from 0 to vcas instead of to vdd. The on switch of each unit then works as a cascode, and its tail's drain sits at vcas less the switch's vgs whatever out, dmy and the feedback switches do. vcas comes from an lvt diode (l=84n, 24 fins) fed with four units' current from the detector's own tail mirror, which puts the tails' vds at about 0.10 V at tt, ss and ff. The mirror's diode has a replica of the cascode above it, so it sits at the tails' vds and the tails carry the bias unit's current at any vctrl. Each unit gained a second inverter on vcas for the b-side gate. The steering gates draw their charge from vcas when the weights change, so vcas has 500 fF. The steering switches grew to l=84n and 16 fins (16 times the area of the old 4-fin switch). The detector has 35 more devices (196 in all), and it draws 36 uA more for vcas.

Two things set the cascode's size. Its offset moves its tail's vds, and at 0.10 V the tail's gds/I is about 4/V. A unit whose two cascodes differ then carries different currents on its two sides, which the static transfer multiplies by about 2.7 (the feedback duties are 0.387 and 0.613 at the ends of the sweep). On the other hand, a larger cascode loads the side and unit nodes and lets more of the ripple through.

## Attempts

Every attempt below was a copy of the transfer deck at the low end of the window, matched unless a seed is named, and the figures are the INL rms in LSB.

| attempt | tt | ss | ff | result |
|---|---|---|---|---|
| one cascode per unit between the tail and its steering pair (slvt l=84n, 16 fins), vcas from an ideal source or the diode | 0.104 | 0.064 to 0.101 | | rejected: the steering switch's drop leaves the cascode too little vds, so it isolates less |
| steering switches as cascodes, slvt l=42n, 8 fins | 0.049 | 0.064 | 0.044 | matched rms as low as any, but the whole bench at tt gave a worst seed rms of 0.126 LSB, an INL of 0.326 LSB and a DNL of 0.307 LSB: seed 4's unit 10 had cascodes 21.7 mV apart (2.9 sigma) and carried 9 % less on its b side |
| steering switches as cascodes, slvt l=84n, 16 fins, vcas from one unit's current with 1 pF | 0.062 | 0.083 | 0.055 | the whole bench met the target at every corner (worst seed 0.108, 0.130 and 0.097 LSB), but the loop bench's ten-cycle run read a correction of -226 % at tt: it starts with `uic`, and one unit's current needs about 30 ns to charge 1 pF to vcas (estimate), so the detector was off for its first cycles |
| the same with vcas from four units' current and 500 fF (the design) | 0.067 | 0.089 | 0.059 | see the results |
| the same with l=168n, 32 fins | 0.107 | | | rejected: the larger cascodes pass more ripple |
| the same with l=84n, 16 fins and vcas about 20 mV higher | 0.095 | | | rejected |
| feedback pairs shared by all units on a side (64 fins), cascoded steering | 0.123 | | | rejected: the shared switch's drop follows the code, though a transfer run took 20 s of CPU against 34 s |

A maximum step of 20 ps leaves single codes up to 0.07 LSB off their neighbours (code 11 of the matched run at tt). With 5 ps the same run gives a smooth transfer, 0.044 LSB rms against 0.049 at 20 ps for the l=42n cascodes, and eight lead cycles in place of four change no code by more than 0.003 LSB. The bench keeps its 20 ps step and four lead cycles, so its figures carry that noise. Two lead cycles moved code 0 by 0.04 LSB, so the lead was not shortened.

## Results

Runs of `signoff sim signoff/tonra.toml pdpi --corner C -j 1` on 2026-12-21 (schematic, 10 seeds) on the circuit of this note, against the same command on the detector as it was (tt only, same machine, same day). The CPU time is that of signoff and its ngspice runs, one thread, on a machine shared with four to six other simulation jobs, so it moves by about 10 % from run to run.

| figure | tt before | tt | ss | ff |
|---|---|---|---|---|
| inl_rms_lsb (worst seed and end) | 0.210 | 0.112 | 0.134 | 0.096 |
| inl_lsb, dnl_lsb (worst seed and end) | 0.320, 0.116 | 0.173, 0.180 | 0.212, 0.161 | 0.160, 0.199 |
| inl_rms_matched_lo_lsb, inl_rms_matched_hi_lsb | 0.164, 0.049 | 0.067, 0.010 | 0.089, 0.022 | 0.059, 0.008 |
| inl_matched_lsb | 0.231 | 0.092 | 0.122 | 0.080 |
| lsb_lo_ua, lsb_hi_ua | -2.63, -2.86 | -2.79, -2.88 | -2.09, -2.21 | -3.75, -3.81 |
| vds_tail_min (V) | 0.152 | 0.098 | 0.096 | 0.093 |
| ripple_pp_mv | 41.4 | 41.6 | 26.4 | 63.1 |
| power_mw (pdpi, ugbuf, bias, filter) | 2.30 | 2.34 | 1.71 | 3.20 |
| parked_current_ua | 0.211 | 0.187 | 0.379 | 0.208 |
| preset_hold_mv | 1.91 | 1.91 | 2.06 | 2.96 |
| CPU time (s) | 703 | 814 | 761 | 915 |

Seed 7 at the low end gives the worst rms at every corner. The detector's current no longer falls at the low end of the window (the LSB at the two ends is within 2 to 6 %, against 8 % before at tt), because the tails' vds no longer follows vctrl. The gain codes' ratios are set in the bias, which is unchanged, and the bench runs code 3 only. The static offset at quadrature (iout at w = 8) is -9.0 uA at the low end at tt, against -4.3 uA before.

The loop bench at tt (`signoff sim signoff/tonra.toml loop --corner tt -j 1`, same day, schematic) on this circuit, in a copy of the committed tree, read lock 8.1 kHz, lock_phase 13.9 ps, model_agreement 4.94 %, ten_cycle_count -0.25 periods, ten_cycle_correction 95.5 % and power_analog 3.25 mW, with 848 FinFETs in the ten-cycle deck and 1352 CPU seconds in the bench. The CI run of commit c8a53a9 read 6.6 kHz, 14.1 ps, 5.97 %, -0.25 periods, 92.1 % and 3.23 mW.

## Buffer ripple

The buffer still holds dmy at out's mean and not on out's ripple. Its cost with the cascoded tails was taken by forcing dmy to out (ideal source) in a copy of the matched transfer at the low end of the window. The INL rms then falls from 0.067 to 0.056 LSB at tt, from 0.089 to 0.059 LSB at ss and from 0.059 to 0.056 LSB at ff, and the INL from 0.092, 0.122 and 0.080 LSB to 0.079, 0.086 and 0.076 LSB. The seeds were not run with dmy forced. The item stays listed with this cost, which is well inside the target.

## Not met or not done

- The bench's CPU time rose by 16 to 27 % at tt (814 and 895 s in two runs against 703 s on the same machine and day), because the detector has 35 more devices and every transfer run carries them. Two lead cycles in place of four were tried and moved code 0 by 0.04 LSB, and a maximum step of 5 ps, which would take out the numerical noise, triples a transfer run. No reduction was kept. The bench's `minutes` is 46, three times its slowest corner.
- The window runs start from an operating point with the detector parked. At ss the tail mirror's vtail falls by about 0.1 V when park is released and takes about 15 ns to return, and dmy is still settling in the first segment (dmy_max_lo 0.283 V). The detector as it was does the same in the same deck (vtail from 0.357 V to 0.265 V), so this is not new, but the window runs' first segment at ss is not settled.
- The model bench, the spur bench and the loop bench at ss and ff were not run on this circuit.
