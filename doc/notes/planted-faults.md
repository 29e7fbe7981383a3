# Planted faults

The faults check of `signoff/tonra.toml` plants three bugs, each in a copy of the project, and each must turn a met row into a failed one with a figure. Each bug is a patch under `tests/faults/` for `patch -p1`, a slip that a designer could make in the file it touches, and the product's own files never carry it. The fourth fault, in the layout, belongs to the logic's flow and is caught by the flow's rows (flow_fbc_port, the fbc clock declared on a mistyped port, which fails flow_clocked; see the flow manual). It runs only in release runs, because it reruns the whole flow.

| entry | slip | build in the copy | bench | row |
|---|---|---|---|---|
| lpf_c1_tenfold | C1 of the loop filter written as 350 pF in place of 35 pF | none | model | bandwidth_high |
| drv_pullup_quarter | the driver's last pmos (N4p) written with the 32 fins of the stage before it in place of 128 | none | driver | driver_edge |
| band_search_farther | band search keeps the farther of its two bracketing bands, the arms of the choice swapped | the CMake cache and CMakeFiles removed, then `make build` | logic | logic_bench |

The model bench reads C1 from the netlist (`tonra-model netlist-value`) and is the cheapest of the benches that hold the loop's dynamics to a row. The pdpi, spur and loop benches simulate the filter too, and were not run with this slip. The driver bench, the shortest bench with transistors, holds the driver alone with the ring that feeds it. The logic bench runs the Verilated logic around the model's typical parameter set.

The logic fault needs a rebuild, because the bench runs `build/bin/tonra-logic-bench`, which carries the RTL. The copied build folder's CMake cache names the tree it was made in, and a plain `make build` in the copy stops with "The current CMakeCache.txt directory ... is different than the directory ... where CMakeCache.txt was created". The entry therefore removes `build/CMakeCache.txt` and `build/CMakeFiles` first, which takes the Verilated sources and every object with them, and `make build` remakes the whole build in place. The binary in `build/bin` is replaced, and the rest of the build folder stays.

## How each slip fails

With C1 at 350 pF the preset, which charges C1 through its switches, is ten times slower. Calibration waits 24 cycles before each count, about three time constants of the clean preset at ss (see the logic manual), so its two steps have not settled when their 128-cycle counts start, so the difference D reads low and calibration picks a higher gain code over the swept words: 2 and 3 at tt, 5 and 6 at ss, and 0 and 1 at ff, where the logic manual gives 1 and 2, 3 and 0 for the clean filter. The bandwidth rises with the code. The cold start also overruns at tt and ss. The phase margin rises, because the zero falls from 2.8 MHz to 0.28 MHz.

With the pull-up at a quarter of its fins the rising edge at the 50 fF sampling load slows, and the output crosses mid-supply later on the way up, so the duty cycle falls as well.

With the farther bracket kept, every cold start whose target lies between two bands at vpre picks the wrong one of them. The logic bench's checks of the band after a cold start, across the band boundaries, after a write of NFRAC and after a relock that times out then fail. The flags, gain calibration, relock and lock cases still pass, because the loop still locks in the farther band inside the usable window.

## Figures

Every faulty run below is `signoff sim signoff/tonra.toml BENCH --corner C -j 1 --out FOLDER` in a copy of commit 670df30 with the entry's patch applied and, for the logic fault, the entry's build command run first. The patches are those of commit 550c42d. The runs were made on 2026-12-21, two at a time, on a machine shared with other simulation and build jobs at a load of about 5 on 8 cores. The clean figures are those of the CI run of commit 635941b in the results table of the README. The driver figures come from the schematic, the model figures from the event-driven model with its parameters fitted on the schematic blocks in the same run, and the logic figures from the logic bench around the model's typical parameter set.

| entry | row | limit | corner | clean | faulty | result |
|---|---|---|---|---|---|---|
| lpf_c1_tenfold | bandwidth_high (MHz) | at most 32 | tt | 28.9 | 33.04 | failed |
| | | | ss | 25.8 | 37.48 | failed |
| | | | ff | 23.9 | 25.33 | met |
| | cold_start (us) | at most 2.0 | tt | 1.67 | 2.152 | failed |
| | | | ss | 1.74 | 2.134 | failed |
| | | | ff | 1.65 | 1.972 | met |
| drv_pullup_quarter | driver_edge (ps) | at most 25 | tt | 11.2 | 39.12 | failed |
| | | | ss | 19.4 | 69.96 | failed |
| | | | ff | 6.7 | 21.89 | met |
| | driver_duty (%) | 45 to 55 | tt | 51.0 | 40.37 | failed |
| | | | ss | 51.7 | 31.29 | failed |
| | | | ff | 50.5 | 44.44 | failed |
| band_search_farther | logic_bench (failed checks) | 0 | tt | 0 | 15 | failed |
| | logic_cases | at least 6 | tt | 23 | 23 | met |
| | logic_reset | 0 | tt | 0 | 0 | met |

The other rows of the model bench under lpf_c1_tenfold were met at every corner: bandwidth_low 24.05, 29.88 and 18.93 MHz, phase_margin 67.47, 58.80 and 74.79 deg, relock 163, 175 and 309 ns, and jitter 3.06, 2.35 and 3.01 ps at tt, ss and ff (clean 21.1, 21.2 and 22.4 MHz, 62.1, 60.5 and 62.3 deg, 293, 335 and 241 ns, and 3.29, 2.56 and 3.21 ps).

Each faulty bench ran to its end and printed every figure at every corner, so no catch rests on a crash.

## CPU time

The faults check reruns an entry's bench at every corner of its row, so the model and driver entries each cost three runs and the logic entry one run and a rebuild. CPU time below is user plus system time of the whole `signoff sim` command, ngspice included. On the shared machine the same bench took longer than in the CI run (the driver bench at tt took 141 s here against 84 s there), and these figures are likely above those of an idle machine.

| entry | tt | ss | ff | all (min) |
|---|---|---|---|---|
| lpf_c1_tenfold, model bench | 10.57 | 9.60 | 10.42 | 30.6 |
| drv_pullup_quarter, driver bench | 2.38 | 2.13 | 2.41 | 6.9 |
| band_search_farther, rebuild (`make build` with JOBS=1) and logic bench | 2.30 and 0.09 | | | 2.4 |

The filter entry carries `release = true`, so only a release run plants it. The faults check starts once every bench has ended, and the loop bench, the last to end, sets the end of the spec run at about 31 minutes (see the note on the run time), so the filter entry's 30.6 CPU minutes at three corners would add about 10 minutes of wall time and take CI past 40 minutes on 8 cores.

## The faults check alone

`signoff run signoff/tonra.toml --only faults -j 1 -v --out FOLDER` was started once, on 2026-12-21, on an export of commit 550c42d with a build. For each entry it copied the project to a folder of its own, applied the patch with `patch -p1 --batch --forward` and ran `signoff run signoff/tonra.toml --only =spec --items=ROW` in the copy, which runs the row's bench at every corner of the row. The driver entry failed driver_edge at 69.96 ps at ss (three values from 21.89 to 69.96 ps, two outside) in 241 s of wall time, and the model entry failed bandwidth_high at 37.4762 MHz at ss (three values from 25.328 to 37.476 MHz, two outside) in 1895 s, the same figures as the runs above.

After these two entries the check started a clean run of the whole spec in the exported tree (`--only =spec` with no item given), beginning with the vco bench at ss. `--only faults` therefore costs a whole spec run besides the faulty benches. The run was stopped there, after 40.5 minutes of wall time and 35.7 CPU minutes, before the logic entry had started, so the logic entry was checked only by the run in the table above (the same patch and build command, in a copy). Whether a whole `signoff run` reuses its own spec figures for the clean side was not tried.

## C1 at a tenth, tried and not kept

C1 was first written at a tenth (3.5 pF, the patch of commit 0d0a167), which moves the zero above the crossover. In the same kind of run the model bench at tt printed phase_margin 15.98 deg and bandwidth_high 36.85 MHz (14.9 CPU minutes). At ss the bench stopped before its figures, because `tonra-model figures` exits when a relock fails, and the relock with the reference stuck high ended 215 MHz from its target. A bench that stops is no catch, so the slip was replaced by C1 ten times too large. The ff run of that slip was stopped after its model figures (phase margin 12.64 deg), before its jitter estimate.

`tonra-model figures` now prints a cold start or relock that never settles at the simulated time at which it was given up (1.5 us after the reference's return for a relock, beyond the 400 ns of relock_ns), with a line that gives the reason, and exits 3 once every figure is printed. The model bench takes that status as figures made and goes on, so the row fails on its figure (see the model manual). The slip at a tenth was not run again.
