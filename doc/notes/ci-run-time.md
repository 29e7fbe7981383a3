# Run time of the CI run

`bash .ci/run` on a clean clone with an empty HOME and CI=true, on 2026-12-20 (commit c8a53a9), took 43.2 minutes of wall time and 265.5 CPU minutes on 8 cores (`time` around the whole run: 263.3 minutes user, 2.2 minutes system). That is above the 200 CPU minutes that keep a 2-core machine within its 120 minutes, so the item ci-cpu-time stays in signoff/pending. A second run on commit d29f6d5 (a model refactor with the same traces, shared ctest checks) printed the same figures and took 40.7 minutes of wall time and 247.7 CPU minutes, with loop 77.7, vco 59.3, model 38.9, pdpi 40.4, div 18.7 and driver 11.7 CPU minutes over all corners. The spread between the two runs is the machine's, since the decks were the same. The run before them (commit 17266a8, with the whole transistor loop) took 64.2 minutes and 301.4 CPU minutes.

Every bench runs single-threaded, and with eight of them at once on 8 cores each run's wall time was within 1 % of its own cpu_s where it prints one. The table gives the benches' cpu_s where printed (div, driver, loop) and otherwise the time from the run folder's first file to its command log, in minutes.

| bench | tt | ss | ff | crossings in CI | all corners |
|---|---|---|---|---|---|
| vco (in parentheses, one job after the change of 2026-12-21, see the note on the run time of the oscillator and driver benches) | 14.9 (7.3) | 11.2 (5.3) | 14.5 (6.3) | 9.7 (2.9) (ss, -40 °C, 0.665 V), 11.9 (2.8) (ff, 125 °C, 0.665 V) | 62.2 (24.6) |
| pdpi | 14.6 | 14.8 | 14.8 | | 44.2 |
| div | 7.5 | 6.7 | 7.2 | | 21.4 |
| driver (in parentheses, as for vco) | 4.1 (1.4) | 3.8 (1.8) | 3.9 (1.9) | | 11.8 (5.1) |
| model (fits and the model's figures) | 15.0 | 14.7 | 16.1 | | 45.7 |
| loop (fits, settling run, ten-cycle run) | 26.4 | 25.6 | 26.7 | | 78.8 |
| logic (logic bench and reset test) | under 0.1 | | | | |

With every core busy a bench runs 20 to 40 % slower than alone on the shared machine (the vco bench took 9.3, 7.7 and 11.1 minutes alone at tt, ss and ff, see the note on the slow vctrl tracking path). The two runs that replaced the whole transistor loop took the loop bench from 37 to 46 minutes a corner to 26, although the settling run now goes on until the step has settled. Of a loop bench's 26 minutes the fits take 13 to 15, the settling run 4 to 5 and the ten-cycle run about 6 (times between the folder's files).

## Where the rest can come from

These have not been made or run.

| change | estimated saving |
|---|---|
| the vco bench at the two crossings skips the drift and trim tables, which no crossing row reads | about 8 min |
| the vco bench runs the trim ends in every other band near 4.0 to 4.8 GHz (the reach differs by under 0.3 % between bands at tt) | about 4 min |
| the ten-cycle run starts the ring at once instead of about 15 ns after the start of the run | about 6 min |
| the loop bench's fits share their decks with the model bench | about 40 min, but each bench makes its own fits, so it needs a bench that prints both benches' figures, which the figure names of the locked rows do not allow |

The first three are short of the 48 to 65 minutes needed, so a larger change to the fits or to the vco and pdpi benches is needed as well.
