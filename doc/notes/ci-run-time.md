# Run time of the CI run

`bash .ci/run` on a clean clone with an empty HOME and CI=true, on 2026-12-21 (commit 5fe504f), took 230.6 CPU minutes (228.5 user, 2.2 system) and 46.8 minutes of wall time on 8 cores. For most of that run the machine also ran `make wires` (every bench at twice the wire loads, eight jobs), so its wall time is about that of two CI runs sharing the cores and does not stand for a CI run alone. The CPU time is the CI run's own children. It is above the 200 CPU minutes that keep a 2-core machine within its 120 minutes, so the item ci-cpu-time stays in signoff/pending.

The runs of 2026-12-20 took 265.5 and 247.7 CPU minutes. Since then the spur bench and the jitter estimate were added (about 23 and 10 CPU minutes), and the detector gained its cascodes (about 20 % more for the pdpi bench), while these changes took out more than that:

- the model and loop benches share their fitting decks, and the band decks hold vbpv at the bias's operating point instead of running the static bias (see the note on the fits shared by the model and loop benches);
- the vco and driver benches drive vbpv the same way, open their first window at 16 ns, run the trim ends in every other band and skip the drift tables at the crossings (see the note on the run time of the vco and driver benches).

Signoff starts the benches in the order of the rows that name them in the locked limits (vco, pdpi, spur, driver, model, loop, then the project's div), not in the order of signoff/tonra.toml. The loop bench, the longest, therefore starts 13 to 15 minutes into the run, which sets the wall time.

## By bench

The benches that print cpu_s give their own CPU time. The vco, pdpi and model benches print none (the model bench prints the jitter part's), so the table gives their time from single runs of the same day, taken alone on a shared machine, and their CI share by difference.

| bench | tt | ss | ff | crossings | all corners (min) | source |
|---|---|---|---|---|---|---|
| loop (its share of the fits, settling run, ten-cycle run) | 16.8 | 16.8 | 20.7 | | 54.2 | CI cpu_s |
| spur | 7.5 | 7.3 | 8.2 | | 22.9 | CI cpu_s |
| div | 7.0 | 6.4 | 6.9 | | 20.4 | CI cpu_s |
| driver | 2.4 | 2.1 | 2.3 | | 6.8 | CI cpu_s |
| model, jitter part | 3.3 | 3.2 | 3.4 | | 9.9 | CI jitter_cpu_s |
| pdpi | 13.6 | 12.7 | 15.3 | | 41.5 | single runs (see the note on the PD-PI's INL rms) |
| vco | 7.3 | 5.3 | 6.3 | 2.9, 2.8 | 24.6 | single runs (see the vco and driver note) |
| model, its share of the fits and figures | | | | | about 15 | by difference |

The rows above add up to about 197 CPU minutes with the build and ctest (about 2). The rest of the 230.6 is the longer time that each run takes with every core busy, which the earlier runs put at 20 to 40 %.

## Where the rest can come from

These have not been made or run.

| change | estimated saving |
|---|---|
| the ten-cycle run starts from an operating point, with the dividers' and weight register's inner nodes held at zero, as the spur bench's loop run does, instead of under uic, where the ring starts about 15 ns late (see the note on the fits shared by the model and loop benches) | about 8 min |
| the pdpi bench runs both ends of the window in one transfer deck a seed, which saves one lead and one operating point a pair | about 4 min |
| the jitter estimate sweeps fewer words near the integers, where neighbours came within 0.06 ps at tt | about 3 min |
