# Run time of the spur bench

The four detector runs of the spur bench (8.825 and 8.5, each matched and at the worst-INL seed) took three quarters of its CPU time. Two settings of these runs were changed in commit 4a046fc. The band scan, the lock points, the seed decks and the measurement are as before, and their figures did not change.

## Maximum step

Every detector run now steps at most 40 ps, where it stepped at most 10 ps. With 10 ps, 12,145 of the 17,085 steps of the matched run at 8.825 at tt were at the limit, so the limit and not the truncation error control set most time points. Each edge of the reference, the feedback lines and the weights is a breakpoint of its source, after which ngspice restarts with a short step, so the edges keep the steps that the truncation error control asks for. At tt the matched run at 8.825 now writes 7,414 time points instead of 17,086, and the one at 8.5 writes 2,807 instead of 8,408. Time points do not depend on the load of the machine.

## Calibration at 8.5

The runs at 8.5 now calibrate over 4 cycles (two patterns of 2) instead of 8. Both are whole patterns, so the residue of the interpolated edges has the same mean over either. A run at 8.5 holds 26 reference cycles instead of 34, which are 4 to settle, two steps of 4 cycles with 3 to resettle after each, and the window of 8. The runs at 8.825 still calibrate over 10 of the pattern's 40 cycles and hold 70 cycles.

## Figures

The tolerance is 0.05 dB on every level, which is 0.6 % on every ripple line. The largest change was 0.037 dB (the 500 MHz level of the matched run at 8.825 at ff), and both rows moved by 0.011 dB or less. The lock phase that the calibration finds moved by up to 2.5 ps, and the phase left over the window (phase_left_ps) now lies within 2.0 ps of zero, against 0.8 ps before. The largest other line, which no row reads, moved by up to 3.9 % (8.825 seed at ff, 250 MHz).

Before is the spur bench in the spec check `signoff run signoff/tonra.toml --only spec` of commit 7f53082 on 2026-12-22. After is `signoff sim signoff/tonra.toml spur --corner C -j 1` of commit 4a046fc on 2026-12-22. Both are schematic runs. Levels are in dBc after the gain scale.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| 8.825 matched: 500 MHz | -62.466 | -62.465 | -67.722 | -67.742 | -57.448 | -57.485 |
| 8.825 matched: 1 GHz | -50.733 | -50.741 | -56.508 | -56.512 | -44.681 | -44.689 |
| 8.825 seed: 500 MHz | -62.862 | -62.897 | -68.052 | -68.068 | -57.989 | -58.025 |
| 8.825 seed: 1 GHz | -51.329 | -51.336 | -56.893 | -56.896 | -45.450 | -45.459 |
| 8.5 matched: 500 MHz | -53.521 | -53.511 | -58.997 | -58.996 | -48.492 | -48.502 |
| 8.5 matched: 1 GHz | -50.762 | -50.768 | -56.518 | -56.521 | -44.754 | -44.761 |
| 8.5 seed: 500 MHz | -54.196 | -54.195 | -59.405 | -59.406 | -49.397 | -49.433 |
| 8.5 seed: 1 GHz | -51.354 | -51.359 | -56.909 | -56.909 | -45.540 | -45.543 |
| spur_500m_dbc | -53.521 | -53.511 | -58.997 | -58.996 | -48.492 | -48.502 |
| spur_1g_dbc | -50.733 | -50.741 | -56.508 | -56.512 | -44.681 | -44.689 |
| lock phase, 8.825 matched and seed (ps) | 83.0, 54.2 | 83.7, 54.7 | 57.5, 40.8 | 58.4, 41.7 | 89.3, 53.4 | 89.6, 53.3 |
| lock phase, 8.5 matched and seed (ps) | 102.8, 73.9 | 104.5, 75.4 | 71.1, 54.2 | 73.5, 56.4 | 106.9, 70.3 | 109.4, 72.3 |
| phase left, 8.825 matched and seed (ps) | 0.05, 0.73 | -1.14, -0.35 | 0.52, 0.80 | -0.50, -0.16 | -0.05, 0.76 | -1.00, -0.21 |
| phase left, 8.5 matched and seed (ps) | -0.08, 0.69 | -1.90, -0.92 | 0.44, 0.73 | -1.25, -0.85 | -0.25, 0.63 | -1.99, -0.99 |
| largest other line, 8.825 matched and seed (mV) | 1.565, 1.475 | 1.595, 1.473 | 1.641, 1.453 | 1.644, 1.466 | 2.003, 1.877 | 2.004, 1.951 |

A trial that started each seed run at its matched run's lock phase and moved it once, which would have saved 13 cycles at 8.825 and 11 at 8.5, was rejected. It ran with 20 ps steps on the bench of commit 7f53082 with that change (`signoff sim signoff/tonra.toml spur --corner C -j 1` at tt and ss on 2026-12-22, never committed). The one step left 2.2 to 3.3 ps of phase and moved the 500 MHz level of the seed run at 8.825 by 0.36 dB at tt and 0.39 dB at ss. The same trial's matched runs, with 20 ps steps and the calibration of before, read every level within 0.015 dB of the bench of commit 7f53082.

## CPU time

The before run ran eight jobs at a time on 8 cores. The after runs ran two at a time while other simulations kept the load of the machine at 8 to 12, and the CPU time of an unchanged deck varied by up to 30 % between them. The same bench without its two comments took 173.7 s (tt), 184.5 s (ss) and 201.5 s (ff) in a first set of runs, and it printed the same figures as the second set below. The pair of decks below is the firmer measure.

| corner | scan (s) | seeds (s) | 8.825 (s) | 8.5 (s) | whole (s) |
|---|---|---|---|---|---|
| tt before | 56.6 | 10.7 | 136.1 | 61.8 | 265.2 |
| tt after | 62.5 | 10.4 | 118.5 | 29.3 | 220.7 |
| ss before | 57.1 | 9.5 | 134.6 | 62.6 | 263.8 |
| ss after | 66.9 | 10.3 | 116.5 | 28.0 | 221.7 |
| ff before | 71.8 | 11.3 | 131.9 | 60.2 | 275.2 |
| ff after | 75.9 | 11.3 | 66.0 | 28.3 | 181.5 |

The matched decks at tt of both commits were also run side by side, one thread each, with ngspice alone under `/usr/bin/time`. At 8.825 the deck of commit 7f53082 took 74.1 s and that of commit 4a046fc 34.2 s, and at 8.5 they took 37.5 s and 13.7 s. The four detector runs of a corner therefore take about 95 s where they took about 220 s, and the scan and seed decks, which are unchanged, take the other 65 to 90 s.
