# Run time of the CI run

`bash .ci/run` on a clean clone of commit d8d71f7 on 2026-12-23 (no build folder, an empty HOME, CI=true, nothing else on the 8 cores) took 161.5 CPU minutes and 24.8 minutes of wall time. It ended SIGNOFF PASS: the spec check met 73 of 73 items in 21.4 minutes, the goal passed, and the faults check caught 3 of 3 faults in 2.3 minutes. The figures below are each bench run's cpu_s, in minutes. The wall time of each run is the span of its run folder's file times, which were kept this time (the folders were copied with their times before the release run). The longest run was the loop bench at ff, 14.8 minutes of wall time from 7.6 minutes into the spec check, and 12.8 CPU minutes. The vco bench at ff with the passives at +20 % took 12.5 CPU minutes in 5.1 minutes of wall time, since its coarse step's cold starts run as background jobs.

| bench | tt | ss | ff | crossings | all (min) |
|---|---|---|---|---|---|
| vco | 4.7 | 11.5 | 4.6 | 12.5 (ff, passives +20 %), 4.3 (ss, passives -20 %), 2.2 (ss, -40 C), 2.1 (ff, 125 C) | 42.0 |
| loop | 12.0 | 11.0 | 12.8 | | 35.8 |
| model | 7.3 | 7.0 | 8.1 | | 22.4 |
| flow (OpenROAD, four threads) | 17.6 | | | | 17.6 |
| pdpi | 5.7 | 5.6 | 5.8 | | 17.1 |
| spur | 2.6 | 2.6 | 2.8 | | 8.0 |
| div | 2.8 | 2.3 | 2.6 | | 7.7 |
| driver | 1.2 | 1.2 | 1.2 | | 3.7 |

The rows add up to 154.3 minutes. The rest is the build and ctest, the logic bench (which prints no cpu_s) and the faults check. The loop bench's ten-cycle run now settles for twelve cycles in place of five and holds six baseline edges in place of five, and the model bench fits the gate filter from two 10 ns decks. The loop bench took 1.3 CPU minutes more than in the run of commit 9098b52 below and the model bench 1.3 minutes less.

## Run of commit 9098b52

`bash .ci/run` on a clean clone of commit 9098b52 on 2026-12-22 (no build folder, an empty HOME, CI=true, nothing else on the 8 cores) took 174.7 CPU minutes and 26.6 minutes of wall time. It ended SIGNOFF OPEN: the spec check met 72 of 73 items in 22.5 minutes (ten_cycle_baseline_drift open and listed), the goal passed, and the faults check caught 3 of 3 faults in 2.7 minutes. The figures below are each bench run's cpu_s, in minutes. The wall time of each run was not kept, since the run folders were copied without their times before the release run emptied them. The longest run by CPU was the vco bench at ss, 13.5 minutes, part of it in the coarse step's background cold starts.

| bench | tt | ss | ff | crossings | all (min) |
|---|---|---|---|---|---|
| vco | 5.7 | 13.5 | 5.4 | 12.9 (ff, passives +20 %), 4.2 (ss, passives -20 %), 2.5 (ss, -40 C), 2.1 (ff, 125 C) | 46.3 |
| loop | 11.6 | 10.7 | 12.2 | | 34.5 |
| model | 7.8 | 7.5 | 8.4 | | 23.7 |
| flow (OpenROAD, four threads) | 18.2 | | | | 18.2 |
| pdpi | 6.9 | 6.8 | 7.1 | | 20.8 |
| spur | 3.2 | 3.2 | 3.2 | | 9.6 |
| div | 2.8 | 2.5 | 2.8 | | 8.1 |
| driver | 1.4 | 1.3 | 1.4 | | 4.1 |

The rows add up to 165.3 minutes. The rest is the build and ctest, the logic bench (which prints no cpu_s) and the faults check. The loop bench's two short runs of the whole top before the ten-cycle run and its five fewer settling cycles leave it within a minute a corner of the run of commit f842ab9 below.

## Run of commit f842ab9

`bash .ci/run` on a clean clone of commit f842ab9 on 2026-12-22 (no build folder, an empty HOME, CI=true, nothing else on the 8 cores) took 188.0 CPU minutes and 28.3 minutes of wall time, within the specification's aim of 30 minutes and the budget of 200 CPU minutes. It ended SIGNOFF PASS: the spec check met 71 of 71 items in 24.4 minutes, the goal passed, and the faults check caught 3 of 3 faults in 2.7 minutes. The longest bench run was the loop bench at ff, 16.4 minutes from its start 8 minutes into the spec check, which also ended the check. The figures below are each bench run's cpu_s, in minutes.

| bench | tt | ss | ff | crossings | all (min) |
|---|---|---|---|---|---|
| vco | 5.5 | 13.9 | 5.0 | 14.0 (ff, passives +20 %), 5.0 (ss, passives -20 %), 2.8 (ss, -40 C), 2.6 (ff, 125 C) | 48.9 |
| loop | 13.1 | 12.2 | 13.8 | | 39.0 |
| model | 9.0 | 8.4 | 9.6 | | 26.9 |
| flow (OpenROAD, four threads) | 20.8 | | | | 20.8 |
| pdpi | 7.0 | 6.8 | 7.0 | | 20.7 |
| div | 3.3 | 3.0 | 3.5 | | 9.8 |
| spur | 2.9 | 2.8 | 3.4 | | 9.1 |
| driver | 1.5 | 1.4 | 1.3 | | 4.2 |

The rows add up to 179.4 minutes. The rest of the 188.0 is the build and ctest, the logic bench and the faults check.

## What brought it down

The run of commit a3907e0 took 211.5 CPU minutes and 39.2 minutes, and the spec check of commit 7f53082 (`signoff run signoff/tonra.toml --only spec` on a worktree, nothing else running) took 181 CPU minutes and 31.9 minutes. In that check the vco bench's two passive crossings started 18 and 19 minutes in, when signoff reached the project's crossing rows, and the run at ff with the passives at +20 % ended the check 13 minutes later. Between the two commits:

- the vco bench runs the coarse step's two cold starts only at the two points whose rows read them, and runs them as background jobs beside the rest of the bench, so that a run with them ends with the longer of the two parts (note on the run time of the oscillator and driver benches);
- the project's crossing rows come before the divider's in signoff/tonra.toml, so the four crossing runs start before the three div runs;
- the spur bench's detector decks step at most 40 ps, and the 8.5 runs calibrate over two patterns (note on the run time of the spur bench);
- the loop bench's ten-cycle run and the model bench's band and divider decks use the KLU solver, the ten-cycle run ends half a nanosecond after its last reference edge, and the jitter estimate sweeps nine words (note on the run time of the loop and model benches);
- the pdpi bench's transfer and park decks use the KLU solver (note on the run time of the PD-PI bench).

The flow bench was tried with a smaller calibration block and a routing limit, which saved nothing beyond the spread of its runs and were reverted (note on the run time of the flow bench).

Every figure of the CI run of commit f842ab9 was compared with the spec check of commit 7f53082, row by row in signoff's values.csv (148 values). 119 are the same to the printed digit. The others moved within the tolerance that each bench's note states: the spur levels by at most 0.011 dB (tolerance 0.05 dB), ten_cycle_agreement by 0.13 % at tt and under 0.004 % elsewhere (0.2 %), ten_cycle_correction by at most 0.12 % (0.2 %), ten_cycle_step by at most 0.027 ps (0.05 ps), ten_cycle_count by at most 0.0002 periods (0.001), jitter by at most 0.00003 ps (0.0001 ps), bandwidth_low at ff by 0.0004 MHz, phase_margin at ff by 0.0001 degree and power_analog by 1e-5 mW.

## Run of commit bf8f478

`bash .ci/run` on a clean clone with no build folder, an empty HOME and CI=true, on 2026-12-21 (commit bf8f478), took 304.0 CPU minutes and 49.6 minutes of wall time on 8 cores, over the budget of 240 and 40. It ended SIGNOFF PASS, with 53 of 53 spec items, the goal ip_power_mw and the three faults that CI plants passing. The spec check took 44.7 minutes and the faults check 3.1 minutes. A 2-core machine would need about 152 minutes for the same CPU, over its 120.

The run adds the flow bench (39.1 CPU minutes at NUM_CORES = 4) and the faults check to the run of commit 635941b below, and every other bench printed the same figures as there. Those benches nevertheless took 40 to 55 % more CPU than in that run, the spur bench, which ran in the first wave before the flow started, among them (11.1 against 7.1 minutes at tt). The machine was slower: the driver bench at tt on the clone of this run, `signoff sim signoff/tonra.toml driver --corner tt -j 1`, took 99.7 s alone and 111 to 133 s eight at a time (eight copies side by side, nothing else running), against 84 s in the CI run of commit 635941b and 117 s in this one. Scaled by the driver bench's 84 to 117 s, this run would have taken about 218 CPU minutes and 36 minutes on the machine of that run, which is an estimate and not a run.

The loop bench started about 16 minutes into the run and its ff run ended at 46 minutes, setting the end of the spec check. Signoff starts the benches in the order of the rows that name them in the locked limits, so the loop, flow and div benches start only once the vco, pdpi, spur, driver and model runs have taken their places.

## By bench, commit a3907e0

`bash .ci/run` on a clean clone of commit a3907e0 on 2026-12-22, on 8 idle cores, took 211.5 CPU minutes and 39.2 minutes of wall time and ended SIGNOFF PASS (71 of 71 spec items, the goal, 3 of 3 faults). The spec check took 35.1 minutes and the faults check 2.6 minutes. The figures below are each bench run's cpu_s, in minutes.

| bench | tt | ss | ff | crossings | all (min) |
|---|---|---|---|---|---|
| vco | 6.0 | 14.4 | 5.7 | 14.0 (ff, passives +20 %), 13.9 (ss, passives -20 %), 2.8 (ss, -40 C), 2.8 (ff, 125 C) | 59.6 |
| loop | 13.5 | 12.7 | 14.4 | | 40.6 |
| model | 8.4 | 8.2 | 9.3 | | 25.9 |
| pdpi | 8.5 | 7.7 | 7.7 | | 23.9 |
| flow (OpenROAD, four threads) | 20.7 | | | | 20.7 |
| spur | 5.9 | 6.0 | 5.3 | | 17.3 |
| div | 3.4 | 3.4 | 3.8 | | 10.6 |
| driver | 1.3 | 1.3 | 1.4 | | 4.0 |

The vco bench is now the largest. Its runs at ss and at ff with the passives at +20 % carry the two cold-start decks of the coarse step rows (about 5 minutes each), and its runs at the two passive crossings and at ss run the drift tables at both temperature ends.

## By bench, commit bf8f478

Every bench but the logic bench prints its own CPU time (cpu_s, the user and system time of the bench's shell and every child it has waited for). The flow bench runs OpenROAD with four threads, and its cpu_s counts all of them.

| bench | tt | ss | ff | crossings | all (min) | ended (min into the run) |
|---|---|---|---|---|---|---|
| loop (its fits, settling run, ten-cycle run) | 25.6 | 22.8 | 25.4 | | 73.8 | 42, 43, 46 |
| pdpi | 16.2 | 15.8 | 16.3 | | 48.3 | 17 |
| model (fits, figures, jitter estimate) | 13.9 | 12.8 | 15.1 | | 41.8 | 26 to 28 |
| model, its jitter part alone | 2.8 | 2.5 | 3.1 | | 8.4 | |
| flow (OpenROAD, four threads) | 39.1 | | | | 39.1 | 36 |
| spur | 11.1 | 11.1 | 10.9 | | 33.1 | 12, 12, 19 |
| vco | 8.9 | 7.1 | 9.2 | 3.2 (ff hot), 3.4 (ss cold) | 31.8 | 8 to 10, crossings 31 and 33 |
| div | 6.0 | 5.6 | 6.4 | | 18.0 | 26 to 34 |
| driver | 2.0 | 1.8 | 2.1 | | 5.9 | 12 to 14 |
| fault drv_pullup_quarter (driver bench) | 1.6 | 1.8 | 1.5 | | 4.9 | 47 to 49 |
| fault flow_fbc_port (synthesis and the clock check) | 0.7 | | | | 0.7 | 46 |
| fault band_search_farther (whole rebuild, logic bench) | | | | | not printed | 48 |

The rows add up to 297.4 minutes. The rest of the 304.0 is the build and ctest, the logic bench, the logic fault's rebuild and the flow fault, whose CPU is taken from its run by hand (0.7 minutes), because the flow bench prints no cpu_s when it stops after synthesis.

## Run of commit 635941b

`bash .ci/run` on a clean clone with no build folder, an empty HOME and CI=true, on 2026-12-21 (commit 635941b), took 178.2 CPU minutes (176.6 user, 1.6 system) and 31.3 minutes of wall time on 8 cores, and ended SIGNOFF OPEN with 48 of 52 spec items passed, the four that failed being the flow rows in signoff/pending. A 2-core machine would take about 89 minutes for the same CPU, inside its 120. Nothing else ran on the machine.

The run of commit ef793f1 took 202.4 CPU minutes and 34.3 minutes of wall time. Since then:

- the model and loop benches no longer share their fits, and the loop bench fits only its lock point's band after a scan of three to six bands (see the note on the fits of the model and loop benches);
- the ten-cycle run starts from an operating point in the locked configuration and runs 25 reference cycles (ten to settle, five of baseline, ten after the step) instead of starting under uic;
- the spur bench drives the detector and filter over whole modulator patterns instead of running the whole analog top (see the note on the spur bench).

Signoff starts the benches in the order of the rows that name them in the locked limits (vco, pdpi, spur, driver, model, loop, then the project's div), not in the order of signoff/tonra.toml. The loop bench, the longest, started about 12 minutes into the run and set its end.

## By bench, commit 635941b

The loop, spur, div and driver benches print their own CPU time (cpu_s, the user and system time of the bench's shell and every child it has waited for). The vco, pdpi and model benches print none, so their time was sampled once a second from /proc during the same run, as the same sum for each bench's shell. A sample can miss the last children before the shell exits, so those three rows are lower bounds: the sampled figure of the driver bench was 0.5 to 0.8 minutes below its own cpu_s at tt and ss, and that of the loop bench 7 minutes below at ss.

| bench | tt | ss | ff | crossings | all (min) | source |
|---|---|---|---|---|---|---|
| loop (its fits, settling run, ten-cycle run) | 18.0 | 15.8 | 18.9 | | 52.6 | cpu_s |
| pdpi | 11.0 | 10.5 | 11.2 | | at least 32.7 | sampled |
| model (fits, figures, jitter estimate) | 7.3 | 7.1 | 8.1 | | at least 22.6 | sampled |
| model, its jitter part alone | 2.4 | 2.1 | 3.0 | | 7.5 | jitter_cpu_s |
| vco | 6.2 | 4.6 | 5.6 | 2.9, 2.9 | at least 22.2 | sampled |
| spur | 7.1 | 7.2 | 7.5 | | 21.8 | cpu_s |
| div | 3.6 | 3.2 | 5.1 | | 11.9 | cpu_s |
| driver | 1.4 | 1.3 | 1.5 | | 4.2 | cpu_s |
| logic | 0.0 | | | | 0.0 | sampled |

The rows add up to at least 168 minutes. The rest of the 178.2 is the build and ctest (about 2 to 3 minutes) and what the sampling missed.

## Where more can come from

This table was written after the run of commit 635941b. Of its rows, the jitter estimate's shorter sweep has since been made. Fewer settling cycles in the ten-cycle run do not serve, because its baseline still drifts by about 3 ps a cycle from C1's starting value (note on the run time of the loop and model benches). The flow's smaller block and fewer layers saved nothing (note on the run time of the flow bench), and the flow at two cores was not tried.

| change | estimated saving |
|---|---|
| the ten-cycle run places its reference closer to the locked phase, so that fewer than ten settling cycles serve; with six, the model had only 14 cycles of lock before its step at tt and ss and the first cycle's error read 88 ps at ff | about 1.5 min a corner |
| the jitter estimate sweeps fewer words near the integers (8.0005, 8.02, 8.98 and 9.002), whose neighbours came within 0.06 ps at tt; the worst word of every corner stays | about 7 s a corner (see the note on the jitter estimate) |
| the flow's detailed router, 24.5 of its CPU minutes in a run by hand: every register is a DFFASRHQNx1 with a TIEHI cell on its unused set input (386 tie cells among 5325 instances), and most combinational cells are the calibration's multipliers; registers without reset where reset is not needed, and a calibration product formed over several cycles, would shrink the block | not estimated; the block's router time grows with its instances and their pin access (see the note on the run time of the flow bench) |
| the flow at NUM_CORES = 2 rather than 4, so that fewer threads than cores run while every worker is busy | not measured in a CI run; at 2 and 4 the flow itself took the same CPU by hand |

The merged pdpi transfer deck (both ends of the window in one deck a seed) was tried with `signoff sim signoff/tonra.toml pdpi --corner C` at tt and ss (schematic, commit df44cb7 against commit 61b9766) and reverted in the next commit. The high end's operating point costs only about 1 s of CPU, and the turn between the two sweeps needs as many cycles as the lead that it replaces. With a turn of three cycles the first codes at the high end read up to 0.01 LSB off at tt. With four, every figure of the low end and every row's figure were unchanged, and the high end's matched INL moved by 0.0006 LSB at tt, but at ss its code 0 moved by 0.033 LSB and inl_rms_matched_hi_lsb went from 0.022 to 0.037 LSB. The merged deck writes 6,256 time points where the two decks wrote 6,319, which puts the saving near 1.5 s a seed pair, about 17 s a corner.

The div bench offers no saving of this kind. Each of count_m8, count_m9 and count_m10 is the mean of the only two static cycles of its modulus at 4.8 GHz, the last edges that the skew figures use come 0.5 ns (4.8 GHz) and 0.4 ns (4.0 GHz) before the stop, and the step is already the one that the counts need (see the note on the run time of the divider and driver benches). The counter in the 4.8 GHz deck would carry its devices over 41 ns in place of 23 ns and load ck.
