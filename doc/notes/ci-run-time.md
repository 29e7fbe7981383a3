# Run time of the CI run

`bash .ci/run` on a clean clone with an empty HOME and CI=true, on 2026-12-21 (commit ef793f1, whose code is that of 8a91b21), took 202.4 CPU minutes (200.6 user, 1.8 system) and 34.3 minutes of wall time on 8 cores, and ended SIGNOFF OPEN with the same figures as the run of commit 5fe504f. A 2-core machine would take about 101 minutes for the same CPU, inside its 120. The run of commit 5fe504f, earlier that day, took 230.6 CPU minutes and 46.8 minutes of wall time, but for most of it the machine also ran `make wires` (eight more jobs), which made every run slower. The second run shared the machine with the last loop runs of `make wires` for its first ten minutes only.

The runs of 2026-12-20 took 265.5 and 247.7 CPU minutes. Since then the spur bench and the jitter estimate were added (about 20 and 10 CPU minutes), and the detector gained its cascodes (about 20 % more for the pdpi bench), while these changes took out more than that:

- the model and loop benches share their fitting decks, and the band decks hold vbpv at the bias's operating point instead of running the static bias (see the note on the fits shared by the model and loop benches);
- the vco and driver benches drive vbpv the same way, open their first window at 16 ns, run the trim ends in every other band and skip the drift tables at the crossings (see the note on the run time of the vco and driver benches).

Signoff starts the benches in the order of the rows that name them in the locked limits (vco, pdpi, spur, driver, model, loop, then the project's div), not in the order of signoff/tonra.toml. The loop bench, the longest, therefore starts 13 to 15 minutes into the run, which sets the wall time.

## By bench

The benches that print cpu_s give their own CPU time in the run of commit ef793f1. The vco, pdpi and model benches print none (the model bench prints the jitter part's), so the table gives their time from single runs of the same day on a shared machine.

| bench | tt | ss | ff | crossings | all corners (min) | source |
|---|---|---|---|---|---|---|
| loop (its share of the fits, settling run, ten-cycle run) | 19.0 | 13.2 | 13.7 | | 45.9 | CI cpu_s |
| spur | 6.6 | 6.1 | 7.6 | | 20.2 | CI cpu_s |
| div | 6.2 | 5.4 | 6.4 | | 17.9 | CI cpu_s |
| driver | 2.2 | 1.6 | 2.2 | | 6.1 | CI cpu_s |
| model, jitter part | 3.2 | 3.0 | 3.6 | | 9.7 | CI jitter_cpu_s |
| pdpi | 13.6 | 12.7 | 15.3 | | 41.5 | single runs (see the note on the PD-PI's INL rms) |
| vco | 7.3 | 5.3 | 6.3 | 2.9, 2.8 | 24.6 | single runs (see the vco and driver note) |

Those rows add up to about 166 CPU minutes. The rest of the 202.4, about 36 minutes, is the model bench's share of the fits and its figures, the build and ctest (about 2 minutes), and the longer time that each run takes with every core busy.

## Where the rest can come from

None of these has been made. The first and the last have not been run, and the second was tried and not kept.

| change | estimated saving |
|---|---|
| the ten-cycle run starts from an operating point, with the dividers' and weight register's inner nodes held at zero, as the spur bench's loop run does, instead of under uic, where the ring starts about 15 ns late (see the note on the fits shared by the model and loop benches) | about 8 min |
| the pdpi bench runs both ends of the window in one transfer deck a seed, which saves one lead and one operating point a pair | about 4 min estimated, about 1 min from the time points of a trial, not kept |
| the jitter estimate sweeps fewer words near the integers, where neighbours came within 0.06 ps at tt | about 3 min |

The merged pdpi deck was tried with `signoff sim signoff/tonra.toml pdpi --corner C` at tt and ss (schematic, commit df44cb7 against commit 61b9766) and reverted in the next commit. The high end's operating point costs only about 1 s of CPU, and the turn between the two sweeps needs as many cycles as the lead that it replaces. With a turn of three cycles the first codes at the high end read up to 0.01 LSB off at tt. With four, every figure of the low end and every row's figure were unchanged, and the high end's matched INL moved by 0.0006 LSB at tt, but at ss its code 0 moved by 0.033 LSB and inl_rms_matched_hi_lsb went from 0.022 to 0.037 LSB. The merged deck writes 6,256 time points where the two decks wrote 6,319, which puts the saving near 1.5 s a seed pair, about 17 s a corner. That is inside the spread of whole-bench times on the shared machine, where the bench took 708 s before and 721 s after at tt and 656 s and 697 s at ss.

The div bench offers no saving of this kind. Each of count_m8, count_m9 and count_m10 is the mean of the only two static cycles of its modulus at 4.8 GHz, the last edges that the skew figures use come 0.5 ns (4.8 GHz) and 0.4 ns (4.0 GHz) before the stop, and the step is already the one that the counts need (see the note on the run time of the divider and driver benches). The counter in the 4.8 GHz deck would carry its devices over 41 ns in place of 23 ns and load ck. Its run at tt on commit 61b9766 took 281 s (fast deck 148 s, slow 90 s, counter 27 s).
