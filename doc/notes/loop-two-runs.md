# Two runs in place of the whole transistor loop

The whole transistor loop took 37 to 46 CPU minutes a corner in the CI run of 2026-12-20, and a settling run long enough for the loop's slow tail would take about an hour and a half. Above 30 minutes a corner two runs serve in its place, so the loop bench (`sh benches/model.sh loop`) now makes these after its fits:

| run | what is on transistors | what it shows | figures |
|---|---|---|---|
| settling run (`settle.sp`) | bias, detector-interpolator, unity-gain buffer and filter, with the top level's wire loads | lock from a preset, the response to a 100 ps phase step from lock, and lock after it | freq_error_khz, phase_error_ps, phase_offset_ps, residue_pp_ps, settle_ns, agreement_pct |
| ten-cycle run (`ten.sp`) | every block of circuits/tonra.sp, 813 FinFETs with the tracking cell | the right count and a correction of the right sign, from lock | ten_count, ten_count_error, ten_step_ps, ten_correction_pct, power_mw |

## Settling run

The oscillator and divider are behavioural and fitted to the same bench run's decks. The oscillator's frequency is the band table of the band that the model's cold start picked, interpolated linearly in vctrl as the model does, through a first-order lag at the fitted VS pole. Its phase is carried as the target's frequency times time plus the integral of the difference, so it stays exact over long runs. The divider works on that phase. A d_cosim model (benches/cosim/phase_divider.sv) runs the modulator on FBC and moves the count boundary of the next FBA edge on each falling FBC edge, and the deck makes FBA high from the boundary plus the fitted FBA delay for half the high time in oscillator periods, with FBB one period later. The edges come through 100 ohm with about 10 ps of rise. Because an XSPICE bridge reads an analog input once a time step, a divider clocked by a behavioural ck would place its edges with up to a time step of error, so no ck edge is used for timing. The weights take the weight register's timing (falling FBC edge plus 12 ps) and are decoded from a 5-bit count in the deck, because the Icarus bridge takes at most 32 output bits.

The deck has no dynamic flops, so it starts from an operating point with C1 and vctrl held at the table's vctrl for the target. The first FBA edge is placed at quadrature of the first reference edge. After 60 reference cycles the reference moves 100 ps early in the middle of its high half, which makes the feedback late by 100 ps from the next edge on. From 120 ns after the step and every 20 ns, the run reads the frequency error from the move of the 20 ns mean of the oscillator's phase over 80 ns, now and 20 ns earlier, and it stops when both are below 50 kHz, or at 600 ns after the step. A window mean of a ringing error passes through zero, and the interpolator's residue moves the phase at single instants, so one quiet reading is not taken as settled.

The model is run from the same preset, locks for the same 60 cycles and takes the same step (`tonra-model step ... --lock-cycles 60 --baseline 20`). The comparison takes each trace less its own mean over the 20 cycles before the step (see the model's manual, phase-step comparison).

## Ten-cycle run

The whole transistor deck starts with C1 and vctrl at the settling run's locked C1, the bias at its operating point for the gain code (an operating point of the bias alone, written into .ic), and the ring in mid-swing. The TSPC flops leave the deck no operating point, so it runs with `uic`. The reference starts from the last interpolated FBA edge 6 ns after the ring's fitted start, placed so that the feedback two cycles later comes 100 ps after quadrature. The run then lasts ten reference cycles.

- ten_count is the number of oscillator periods between the first FBA edge after the reference starts and the tenth after it. A first-order modulator keeps the sum of any ten of its moduli within one of 10 x NFRAC, so ten_count_error lies in (-1, 1) when every modulus is right (row ten_cycle_count).
- ten_correction_pct is the share of the first cycle's phase error that has been corrected by the tenth, below zero for a correction of the wrong sign (row ten_cycle_correction).
- power_mw is the supply power over the ten cycles (row power_analog).

## Figures

Runs of the bench's script on 2026-12-20 (schematic, NFRAC 8.825) with 100 cycles of lock and a 10 ps maximum step, reusing the fit decks' outputs of the CI run of commit 17266a8 at each corner, with the circuits as committed at 4b6bf69 (the circuits of those fits). The machine was shared with two to five other simulation jobs. The CI run's figures are in the README.

| figure | tt | ss | ff |
|---|---|---|---|
| band, gain code (model cold start) | 10, 1 | 13, 3 | 5, 0 |
| freq_error_khz, last 40 cycles | 29.2 | 29.0 | 26.5 |
| phase_error_ps | 12.6 | 12.6 | 13.5 |
| phase_offset_ps | -87.9 | -81.5 | -88.0 |
| settle_ns after the step | 280 | 300 | 240 |
| agreement_pct | 5.2 | 5.2 | 4.5 |
| settling run CPU | about 8 min | about 9 min | about 8 min |
| ten_count (10 x NFRAC = 88.25) | 88 | 88 | 88 |
| ten_step_ps, first cycle's phase error | 161.6 | 156.6 | 161.5 |
| ten_correction_pct | 92.7 | 102.5 | 98.6 |
| power_mw over the ten cycles | 3.18 | 2.61 | 4.08 |
| ten-cycle run CPU, with the bias operating point | 5.9 min | 5.4 min | 6.0 min |

The ten-cycle run's first phase error is about 160 ps rather than 100 ps, because the ring is still a little off its settled frequency when the reference is placed. With the reference placed 3 ns after the ring's fitted start it was 235 to 315 ps, and 6 ns is used.

In the CI run of 2026-12-20 on commit c8a53a9 (60 cycles of lock, 20 ps maximum step) the loop bench read, at tt, ss and ff: freq_error_khz 6.6, 20.2 and 27.1, phase_error_ps 14.1, 14.0 and 14.7, agreement_pct 5.97, 5.63 and 6.86, settle_ns 300, 340 and 220, ten_count_error -0.25 at each, ten_correction_pct 92.1, 89.6 and 103.2, and power_mw 3.23, 2.64 and 4.13 (813 FinFETs with the tracking cell). The bench took 25.6 to 26.7 CPU minutes a corner with eight jobs on 8 cores.

The first attempt of the settling run started the step with the reference, from a preset with no operating point. The detector's start-up pushed vctrl 70 mV above its preset in the first 9 ns, and the phase swung 250 ps before it settled, while the model, which starts settled, had no such swing, and the agreement was 255 % at tt. Starting from an operating point and stepping from lock brought it to 5.2 %.

The settling run then went to 60 cycles of lock and a 20 ps maximum step. At 20 ps the run has 36 % fewer time points over its first 60 ns than at 10 ps and the per-cycle phase error moves by up to about 2.5 ps, while at 40 ps it moves by up to 10 ps. From the start the phase error is within its residue pattern after about 17 cycles.

The phase offset in lock is about -88 ps in the settling run against -60 ps in the model at tt. The baseline takes the offset out of the comparison, and the offset does not count against lock_phase, which is taken about the mean.
