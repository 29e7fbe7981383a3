# Ten-cycle run started in lock

The ten-cycle run of the loop bench starts the whole transistor top in lock on its own ring, so that its baseline is at rest and the comparison with the model measures the model. Four steps set up the start.

1. A first short run of the same whole-top deck to 8.5 ns, with vctrl clamped at the settling run's locked C1, gives gfix - vbpv over 2.5 to 3.5 ns and its rate to 7.5 to 8.5 ns. The gate filter's node then starts where it settles, that gap plus the rate times 1.33 R C of the filter (`tonra-model gate-start`, with Rfix and Cfix read from the netlist at the corner's scales), in every later run (see The gate filter's start below). The arithmetic moved from the bench's shell into tonra-model on commit bb69459, and the loop bench at tt then read the same shift, 0.834 mV, and the same figures as on commit 62e2473.
2. A probe run of the same deck holds vctrl at the settling run's locked C1 and the reference low up to 8.5 ns. A behavioural source clamps vctrl through 5 ohm, so the detector's 200 uA swings move it by about 1 mV. The ring's frequency is counted over one divider cycle, from the first FBA edge after 3.5 ns to the next (`tonra-meas count` with FBA as its reference, clock_ghz), together with the mean vctrl over that cycle. `tonra-model ring-lock` takes the ring's offset from the band table at that vctrl and holds it over the table's slope, which gives the vctrl at which the whole top's ring meets the target (ten_vctrl_v).
3. The ten-cycle run starts with C1, the zero node and vctrl at ten_vctrl_v, and the static blocks' operating point is taken at the same value. vctrl stays clamped there while the reference is low, and the clamp lets go halfway along the first rise of vctrl's locked ripple, (Tref/4 + lock_error)/2 after the first reference edge, where the ripple crosses its mean. The reference starts at the settling run's locked phase as before. Twelve cycles settle the loop, and the baseline holds the next six reference edges.
4. The model starts at its own locked C1, the settling run's, and locks for 120 cycles more than the transistors' FBC count. At NFRAC 8.825 the modulator's pattern repeats every 40 cycles (`tonra-model rest-cycles` gives whole patterns of at least 100 cycles), so both modulators reach the step in the same state. With 139 and 259 lock cycles the model's traces differ by 0.05 to 0.10 ps over the 15 compared cycles.

## Cause

A copy of the ten-cycle deck of the loop bench of commit 6e5beac with vctrl clamped at the settling run's locked C1 ran the whole top's ring 0.9 MHz fast at tt, 2.0 MHz slow at ss and 4.2 MHz fast at ff against the band table. That offset was the lesser cause. While the reference was held low, the XOR's current pulled vctrl about 6 mV below C1, the ring ran 0.5 % fast and C1 fell by 1.4 mV at tt, so the first reference edge came 24 ps (tt), 19 ps (ss) and 30 ps (ff) early against the locked phase. The loop then removed that phase error through the slow zero of R and C1 (56 ns), and the phase moved about 2 ps a cycle through the baseline.

The model started with its first FBA edge at quadrature, 68 to 81 ps from its own locked phase. After 19 lock cycles its phase still moved about 1 ps a cycle at tt and ff, so the model's trace drifted as well.

## Rows

| row | figure | limit | measure |
|---|---|---|---|
| ten_cycle_baseline_drift | ten_baseline_drift_ps | -0.2 to 0.2 ps a cycle | oscillator periods between the first and last of the baseline's six reference edges, each end interpolated between ck crossings, as the time by which an edge every NFRAC periods falls later each cycle (`tonra-meas count`, drift_ps) |
| ten_cycle_baseline_phase | ten_baseline_phase_ps | -30 to 30 ps | mean phase error of the six baseline cycles less the settling run's locked phase (`tonra-model compare`, second_baseline_ps, less lock_error_ps) |

The drift is taken from the ring's own periods because the per-cycle trace carries the requantizer's shaped error, about 14 ps from cycle to cycle in both traces. A least-squares slope of five such points of the model's settled trace at tt reads -3.3 to 3.2 ps a cycle by where the five cycles fall in the 40-cycle pattern. The ring itself follows that error by up to 1 ps a cycle, so the count carries a smaller share of the pattern, which depends on the span (see Pattern and start error below). A slow ring reads positive, as the trace's phase error rises. Its tests hold a clock 0.1 % slow to 2.002 ps a cycle and one 0.1 % fast to -1.998 ps a cycle. Applied to the ten.txt files of the runs before the change, the count reads 2.06, 1.98 and 2.17 ps a cycle over the baseline.

## Figures

After the change, `NFRAC=8.825 signoff sim signoff/tonra.toml loop --corner C -j 1 --out build/runs/a2-C` was run at tt, ss and ff on commit d895fbb (schematic, three at a time). The runs before the change were made the same way on commit 6e5beac. Every figure of the fits and the settling run is unchanged. The bench of later commits differs from that of commit d895fbb in its comments alone.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| mean phase error over cycles 0 to 4, 5 to 9, 10 to 14 from the first reference edge (ps) | -119.9, -105.2, -91.6 | -88.4, -85.6 | -88.3, -72.6, -57.5 | -62.0, -58.0 | -130.2, -114.3, -101.4 | -97.3, -94.0 |
| settling run's locked phase, lock_error_ps | -82.15 | -82.15 | -55.98 | -55.98 | -90.81 | -90.81 |
| ten_baseline_phase_ps | -9.43 | -3.46 | -1.49 | -2.00 | -10.56 | -3.22 |
| ten_baseline_drift_ps (ps a cycle) | 2.06 | 0.641 | 1.98 | 0.765 | 2.17 | 0.803 |
| ring's offset from the band table at the locked C1 (MHz) | | 1.12 | | -1.82 | | 4.42 |
| C1 at the start (V) | 0.383723 | 0.384497 | 0.388472 | 0.387211 | 0.402924 | 0.405228 |
| ten_agreement_pct | 11.69 | 5.78 | 13.82 | 8.86 | 17.38 | 6.17 |
| ten_step_ps | 106.30 | 103.11 | 106.78 | 104.44 | 104.01 | 100.50 |
| ten_count_error (periods) | 0.412 | 0.426 | 0.429 | 0.432 | 0.418 | 0.438 |
| ten_correction_pct | 93.63 | 99.08 | 97.20 | 99.32 | 96.22 | 103.23 |
| power_mw | 3.2629 | 3.2628 | 3.0075 | 3.0069 | 4.0436 | 4.0437 |
| bench CPU, cpu_s | 612.9 s | 602.1 s | 576.5 s | 561.6 s | 649.0 s | 637.9 s |

The before column of the drift and the phase comes from the new measures applied to the run folders of commit 6e5beac. The bench's CPU fell by 11 to 15 s a corner. The probe run took 25 to 37 s and the ten-cycle deck 180 to 242 s, against 239 to 310 s before (times of the deck and log files, with other simulations on the machine in both sets of runs), so the five settling cycles saved pay for the probe.

ten_cycle_baseline_phase is met at every corner. With the bench of attempt 2, ten_cycle_baseline_drift was not. With vctrl clamped for 30 ns, the whole top's ring slows by 0.07 MHz a ns at tt and 0.1 to 0.12 MHz a ns at ss, while trim rises by 0.07 to 0.08 mV and the gate filter's node (gfix) by 0.08 to 0.13 mV. By the baseline, some 15 ns after the probe's cycle, the ring runs 1 to 1.5 MHz below the probe's reading, which is 0.45 to 0.7 ps a cycle at 4.41 GHz. Counting the probe's cycle near the middle of the baseline instead (attempt 3) left the drift at 0.62 to 0.76 ps a cycle, so the offset at the probe's time is not the main part of what remains. Attempt 6 below found the two causes that remained after attempt 5.

## Attempts

| attempt | change | runs | figures |
|---|---|---|---|
| 1 | probe frequency from the ck crossings inside the 2 ns after PLACE_AT, clamp let go at the first reference edge, five settling cycles, the model's 120 extra lock cycles | loop bench at tt, ss and ff, commit 99e5c03 | drift 1.68, 1.92 and 1.69 ps a cycle, ten_agreement_pct 10.28, 14.73 and 10.71 |
| 2 | probe counted over one divider cycle, clamp let go halfway along the first rise of the ripple | loop bench at tt, ss and ff, commit d895fbb | as in the table above |
| 3 | probe run to 25.5 ns and its divider cycle counted from 20.5 ns, near the middle of the baseline | loop bench at tt, ss and ff, commit 9f0f565 (a first try on commit 181c7f8 stopped the probe at 23.5 ns, before the second FBA edge, and the bench failed on the count) | drift 0.621, 0.757 and 0.732 ps a cycle, ten_baseline_phase_ps -6.42, -5.61 and -5.86, ten_agreement_pct 6.09, 9.60 and 6.93, cpu_s 778.0, 734.3 and 826.7 s; withdrawn, since it added about 3 CPU minutes a corner for no real gain |
| 4 | the gate filter's node started 0.09 to 0.12 mV higher, the kick that the ring's vs start gives it within 2 ns, from a first short run | loop bench at tt and ss on the working tree of commit e3db3d8 with that change (the circuits of the widened control source, the buffer's 1-fin pair and the scaled ADC load); ff stopped in the probe, whose 2 ns held only one whole divider cycle | drift 0.463 and 0.250 ps a cycle, ten_agreement_pct 5.00 and 5.96 |
| 5 | the gate filter's node started at its settled offset above vbpv, gap + rate x 1.33 R C from a first short run to 8.5 ns, and the probe two reference periods long | loop bench at tt, ss and ff on the working tree of commit 2bcddd1, whose bench it is | drift 0.254, 0.304 and 0.653 ps a cycle, ten_agreement_pct 3.12, 7.48 and 3.88, ten_cycle_baseline_phase -6.38, -8.81 and -3.53 ps |
| 6 | twelve settling cycles in place of five, and six baseline edges in place of five, so that the count spans five cycles | loop bench at tt, ss and ff, commit 62e2473 | drift -0.044, 0.059 and -0.003 ps a cycle (met), ten_agreement_pct 2.30, 7.02 and 1.98 |

In attempt 1 vctrl sat 8 mV below C1 over the first cycle at tt, because the clamp let the locked ripple start from its mean at the reference edge, and the phase fell by about 20 ps before it recovered. The crossings inside a 2 ns window read the ring 0.4 MHz high at tt, because the divider's load moves the ring's period within its cycle. In a separate deck, a later .ic line that set gfix's initial value to vbpv gave the same gfix and the same drift, so that node's start was not tested.

## Planted gain errors

The patches tests/patches/model_gain_high.patch and model_gain_low.patch scale the model's oscillator gain to 1.10 and 0.90 of the band table's slope. The frequency is scaled about 4.4125 GHz, the loop bench's target at NFRAC 8.825, so the model locks at the same vctrl and only the loop's dynamics change. Each was applied with `git apply` to a detached worktree under build/, built with `make build`, and run once with `NFRAC=8.825 signoff sim signoff/tonra.toml loop --corner tt -j 1` outside CI, first on commit d895fbb and again on commit 62e2473 (the bench of attempt 6).

| model gain | ten_agreement_pct at tt, commit d895fbb | worst cycle from the step | the same, commit 62e2473 | worst cycle from the step | model alone, largest gap (% of the step) |
|---|---|---|---|---|---|
| 1.00 | 5.78 | 5 | 2.30 | 3 | |
| 1.10 | 10.81 | 5 | 6.98 | 4 | 5.03 |
| 0.90 | 1.40 | 0 | 3.62 | 6 | 5.45 |

Neither patch fails ten_cycle_agreement, and the row's measure and limit are unchanged. The model-alone figure is the largest gap between the patched and unpatched model's step responses over the ten cycles, each less its own baseline mean (`tonra-model step` on the tt parameter file with band 10, gain code 1, vctrl 0.383723 V, 134 lock cycles and a 100 ps step, then `tonra-model compare --baseline 5`). A 10 % gain error moves the response by about 5 % of the step, a quarter of the row's limit, and with the baseline at rest both patches read within 5 % of the unpatched run. The miss is listed in signoff/pending.

## Not run

The loop bench was not run at the corner crossings or at other words, and the CI run was not made. The plot was made by `scripts/plot_lock.py` from the tt run folder above, with its run record written by hand in the form that `make plots` writes. The settling run's plot was not made again. The drift of the model over its extra lock cycles is negligible at 8.825 and was checked at that word alone.

## The gate filter's start

A copy of the probe deck of the tt run of attempt 2, run for 30 ns with gfix, vbpv, trim and vs written (`ngspice -b` in a scratch folder), showed gfix falling 0.115 mV below vbpv within 1.8 ns and then rising at 3.1 uV a ns, against 0.77 uV a ns for vbpv and 3.2 uV a ns for trim. The band scan's ring ran at vpre, so vs starts about 1.1 mV off the whole top's and kicks gfix through the fixed source's gate capacitance. Once the bypass is open gfix settles at a leakage offset above vbpv (0.29, 1.69 and 0.74 mV at ff, ss and tt in attempt 5) through the gate filter, whose time constant is 150 to 290 ns, and at about 0.5 % of frequency per mV that creep slows the ring by some 0.07 MHz a ns. Attempt 5 starts gfix where it settles. In its probe runs gfix - vbpv moved by 2 to 3 uV over 5 ns, against 15 to 30 uV before.

The drift fell to 0.25 and 0.30 ps a cycle at tt and ss, and at ff it read 0.65 ps a cycle, all over the 0.2 ps limit.

## Pattern and start error

Two copies of the ten-cycle deck of the loop bench at tt and ff on commit f064748 (the bench of attempt 5) were run with the step taken out and the run taken to 80 ns after the first reference edge, 39 cycles, with trim, vbpv, gfix, vs and vpre written (`ngspice -b` in a scratch folder outside the bench). The same bench run on that commit the same day read the CI run's drifts exactly, 0.254 ps a cycle at tt and 0.653 at ff. The ring's periods were counted over every reference cycle and over every span of four and five cycles.

| figure | tt | ff |
|---|---|---|
| count over single cycles, from cycle 20 on (ps a cycle) | -0.88 to 0.92 | -0.95 to 1.18 |
| count over four cycles from cycle 20 on, the loop at rest | -0.22 to 0.11 | -0.29 to 0.17 |
| count over five cycles from cycle 20 on | -0.08 to 0.02 | -0.12 to 0.08 |
| count over five cycles from cycle 5 (the baseline of attempt 5) | 0.06 | 0.39 |
| mean phase error over cycles 0 to 4 (ps) | -82.5 | -96.0 |
| the same over cycles 12 to 16 | -81.5 | -91.5 |
| settling run's locked phase, lock_error_ps | -75.13 | -89.55 |

The ring follows the requantizer's shaped error by up to 1 ps a cycle, so a count over four cycles carries up to 0.29 ps a cycle of the residue's pattern even with the loop at rest. At NFRAC 8.825 the residue wraps once every 40/7 cycles, and a count over five cycles reads within 0.12 ps a cycle of zero. This was the larger part of the drift at tt and ss.

At ff the first cycles lay 4.5 ps below the whole top's own locked phase, and the loop took that error out with a time constant near 10 ns. Over the baseline of attempt 5, 10 to 20 ns after the first edge, it still moved the phase by 0.39 ps a cycle. The first cycles lie 6.5 to 7.4 ps below the settling run's locked phase at both corners, at which the reference is aimed, and the whole top's own locked phase lies 6.3 ps (tt) and 2.0 ps (ff) below it. Neither offset is known before the run, so the loop now settles for twelve cycles, after which the start error at ff has fallen to about a tenth.

Trim fell by 4 uV a ns at tt, because the tracking cell integrates the 40 mV between vctrl and vpre, and C1 rose at the same rate. A type-II loop follows such a ramp with a fixed phase offset, and the phase error moved by only -0.04 ps a cycle from cycle 12 on. vbpv and gfix moved by 1 and 0.5 uV a ns.

A trial change to tonra-model (not kept) counted the model's own ring over the same cycles. It follows the transistors' pattern cycle by cycle at about 1.3 times its size, and a four-cycle count less the model's read -0.21 to 0.15 ps a cycle at rest at tt. That is no better than a five-cycle count alone, so the bench does not subtract the model.

## Attempt 6

The bench of commit 62e2473 settles for twelve cycles (TEN_LOCK) and holds six baseline edges (TEN_BASELINE), so that the count spans five cycles. `NFRAC=8.825 signoff sim signoff/tonra.toml loop --corner C -j 1` was run at tt, ss and ff (schematic), three at a time with other simulations on the machine.

| figure | tt | ss | ff |
|---|---|---|---|
| ten_baseline_drift_ps (ps a cycle) | -0.044 | 0.059 | -0.003 |
| ten_baseline_phase_ps | -6.41 | -7.97 | -2.02 |
| ten_agreement_pct | 2.30 | 7.02 | 1.98 |
| ten_step_ps | 108.36 | 109.65 | 106.19 |
| ten_count_error (periods) | 0.446 | 0.421 | 0.458 |
| ten_correction_pct | 99.92 | 93.35 | 103.38 |
| bench CPU, cpu_s | 785.4 | 701.9 | 850.5 |

Every row of the loop bench is met at the three corners. The bench of attempt 5 read 825.8 and 862.1 s at tt and ff in the runs on commit f064748 made the same day, so the seven cycles added to the ten-cycle deck cost less than the spread of the machine's load. ten_cycle_baseline_drift is no longer listed in signoff/pending.
