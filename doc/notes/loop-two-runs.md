# Two runs in place of the whole transistor loop

A settling run of the whole transistor loop long enough for the loop's slow tail would take about an hour and a half a corner, so two runs serve in its place. The loop bench (`sh benches/model.sh loop`) makes both after its own fits (see the note on the fits of the model and loop benches).

| run | what is on transistors | what it shows | figures |
|---|---|---|---|
| settling run (`settle.sp`) | bias, detector-interpolator, unity-gain buffer and filter, with the top level's wire loads | lock from a preset, the response to a 100 ps phase step from lock, and lock after it, against the model | freq_error_khz, phase_error_ps, phase_offset_ps, residue_pp_ps, settle_ns, agreement_pct |
| ten-cycle run (`ten.sp`) | every block of circuits/tonra.sp, 920 FinFETs, in the locked configuration | a 100 ps step from lock on the whole transistor loop, against the model from the same state, the count and the correction | ten_ramp_v, ten_bypass_gate_v, ten_step_ps, ten_agreement_pct, ten_count_error, ten_correction_pct, ten_baseline_drift_ps, ten_baseline_phase_ps, power_mw |

Both runs use the band and gain code that the logic's band search and calibration rule picks from the bench's own scan of the bands (`tonra-meas lock-point`).

## Settling run

The oscillator and divider are behavioural and fitted to the same bench run's decks. The oscillator's frequency is the lock point's band table, interpolated linearly in vctrl as the model does, through a first-order lag at the fitted VS pole. Its phase is carried as the target's frequency times time plus the integral of the difference, so it stays exact over long runs. The divider works on that phase. A d_cosim model (benches/cosim/phase_divider.sv) runs the modulator on FBC and moves the count boundary of the next FBA edge on each falling FBC edge, and the deck makes FBA high from the boundary plus the fitted FBA delay for half the high time in oscillator periods, with FBB one period later. The edges come through 100 ohm with about 10 ps of rise. Because an XSPICE bridge reads an analog input once a time step, a divider clocked by a behavioural ck would place its edges with up to a time step of error, so no ck edge is used for timing. The weights take the weight register's timing (falling FBC edge plus 12 ps).

The deck has no dynamic flops, so it starts from an operating point with C1 and vctrl held at the table's vctrl for the target. The first FBA edge is placed at quadrature of the first reference edge. After 60 reference cycles the reference moves 100 ps early in the middle of its high half, which makes the feedback late by 100 ps from the next edge on. From 120 ns after the step and every 20 ns, the run reads the frequency error from the move of the 20 ns mean of the oscillator's phase over 80 ns, now and 20 ns earlier, and it stops when both are below 50 kHz, or at 600 ns after the step.

The model is run from the same preset, locks for the same 60 cycles and takes the same step (`tonra-model step ... --lock-cycles 60 --baseline 20`). The comparison takes each trace less its own mean over the 20 cycles before the step (see the model's manual, phase-step comparison). Because this run's oscillator and divider are the model's own table and divider, it compares the detector and filter on transistors with the model and nothing more.

## Ten-cycle run

The whole transistor deck starts from an operating point in the locked configuration:

- C1 and vctrl are held at the settling run's locked C1 for the operating point;
- the bias, tracking cell, detector and buffer start at their own operating point at the gain code, and the tracking cell's hold is low, so it integrates from trim at vpre;
- the ring, buffer and driver start from the state that the band scan found running at vpre, and the ring's 160 kohm and 1 pF gate filter is in with its bypass open (the ramp at the supply, the bypass gate at 0 V, printed as ten_ramp_v and ten_bypass_gate_v and held to row ten_cycle_bypass);
- the divider's, counter's and weight register's inner nodes are held at zero for the operating point alone, since a TSPC node with nothing to hold it leaves the deck no operating point.

The run starts in lock on the whole top's own ring (see the note on the ten-cycle run started in lock). Two short runs of the same deck come first. The first gives the gate filter's node its settled offset above vbpv, and the second, with vctrl clamped at the settling run's locked C1, counts the ring over one divider cycle, from which `tonra-model ring-lock` gives the vctrl at which the whole top's ring meets the target. C1, the zero node and vctrl start there, and vctrl stays clamped while the reference is low until 4.5 ns. The reference then starts at the settling run's locked phase against the interpolated FBA edge two cycles on, the loop runs five cycles to settle and five more as a baseline, and the reference moves 100 ps early as in the settling run. The model starts at its own locked C1 and locks for whole patterns of the word beyond the transistors' FBC count. Before this start the run began at the settling run's C1 with vctrl free, the first cycles read 20 to 35 ps below the locked phase, and ten settling cycles were used, which left the baseline drifting by about 2 ps a cycle.

The model runs from the same band, gain code, C1 and vctrl, locks at fixed codes and takes the same step (`tonra-model step ... --lock-cycles K --baseline 5`), and both traces are taken less their own mean over the five baseline cycles. K is the number of FBC edges that the transistors' modulator took from its reset to the step, so that both modulators reach the step in the same state. The residue's pattern (period five cycles at 8.825, about 25 ps from end to end) lies on both traces, and with the modulators one edge apart the largest gap at tt was 26 % of the step, against 7.5 % with the same state.

- ten_step_ps is the first cycle's phase error after the step less the baseline mean, 100 ps within 15 ps by row ten_cycle_step. It differs from 100 ps by the pattern's value in that cycle.
- ten_agreement_pct is the largest per-cycle gap between the model's and the transistors' phase errors over the ten cycles after the step, as a share of the step (row ten_cycle_agreement, at most 20 %). This compares the model's oscillator, divider and interpolator with transistors, which the settling run cannot.
- ten_count is the number of oscillator periods between the reference edge of the first cycle after the step and the reference edge ten cycles later, with both ends interpolated between the ck crossings around them (`tonra-meas count`), and ten_count_error is ten_count less 10 x NFRAC, held to -1 to 1 periods by row ten_cycle_count. Besides any slipped or extra period, it carries the change of the phase error over the ten cycles in oscillator periods, which is the step's correction. Before commit 08fa9a4 the count was of whole ck edges between the first FBA edge after the step and the tenth after it, which at NFRAC 8.825 could read only -0.25 or 0.75.
- ten_correction_pct is the share of the step that has been corrected by the tenth cycle, below zero for a correction of the wrong sign (row ten_cycle_correction).
- power_mw is the supply power over the ten cycles after the step (row power_analog).

## Figures

The figures come from the CI run of commit 635941b on 2026-12-21 (`bash .ci/run` on a clean clone, schematic, NFRAC 8.825).

| figure | tt | ss | ff |
|---|---|---|---|
| bands scanned, band, gain code | 3, 10, 1 | 6, 13, 4 | 4, 5, 0 |
| freq_error_khz, last 40 cycles of the settling run | 40.8 | 37.5 | 76.0 |
| phase_error_ps | 13.7 | 14.7 | 14.1 |
| phase_offset_ps (the locked phase against quadrature) | -88.2 | -49.9 | -92.8 |
| settle_ns after the step | 280 | 260 | 240 |
| agreement_pct (settling run) | 5.28 | 6.03 | 6.90 |
| locked C1 (V) | 0.3838 | 0.3399 | 0.3518 |
| ten_ramp_v, ten_bypass_gate_v | 0.700, 1.9e-7 | 0.665, 1.7e-5 | 0.735, 1.6e-8 |
| FBC edges before the step (the model's lock cycles) | 19 | 19 | 19 |
| ten_step_ps | 105.1 | 104.0 | 102.2 |
| ten_agreement_pct, at cycle (of the 15 from the baseline) | 7.50, 14 | 7.91, 11 | 11.46, 14 |
| ten_count (10 x NFRAC = 88.25), ten_count_error | 89, 0.75 | 89, 0.75 | 89, 0.75 |
| ten_correction_pct | 97.3 | 109.9 | 103.2 |
| power_mw over the ten cycles | 3.26 | 2.80 | 4.17 |
| bench CPU (cpu_s), with its own fits | 18.0 min | 15.8 min | 18.9 min |

The ten_count row of the table is the whole-edge count. The interpolated count was run at tt alone, by `signoff sim signoff/tonra.toml loop --corner tt -j 1` on commit 08fa9a4 (2026-12-21, schematic, NFRAC 8.825): ten_count 88.681 and ten_count_error 0.431 periods, the reference edges 20.000 ns apart. In that run ten_step_ps read 105.29, ten_agreement_pct 7.08, ten_correction_pct 98.26 and ten_bypass_gate_v 2.0e-7 V, as in the CI run of commit 2515cb3, and the bench took 622.6 CPU seconds. The corrected part of the step, 98.26 % of 105.29 ps, is 103.5 ps, or 0.457 of the 226.6 ps period, which accounts for most of the count error. ss and ff were not run with the new count.

Of the bench's CPU at tt, the ten-cycle run takes about 11 minutes and the settling run about 4 (from the files' times of a single run at tt earlier the same day, with the same decks but for the counter's start).

## History

The first settling run started the step with the reference, from a preset with no operating point. The detector's start-up pushed vctrl 70 mV above its preset in the first 9 ns, the phase swung 250 ps before it settled, and the agreement with the model, which starts settled, was 255 % at tt. Starting from an operating point and stepping from lock brought it to 5.2 %.

Until commit dca561d the ten-cycle run started under uic with the ring in mid-swing and the gate filter's bypass closed. The ramp that opens the bypass needs about 76 ns from 0 V, and the run lasted about 42 ns, so the gate filter was never in a whole-transistor loop. The ring was still off its settled frequency when the reference was placed, so the first cycle's error was about 160 ps rather than 100 ps, and ten_cycle_correction moved from 92 % to 129 % across commits with no row that compared the run with the model.
