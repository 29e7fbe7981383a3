# Jitter word without lock

`tonra-model figures` prints a cold start or relock that never settles at the time it was given up and exits 3, and the model bench goes on at that status. `tonra-model jitter` had no such path. Each word of its sweep made a cold start through locked_run, which threw when the cold start did not settle. The command then exited 1 with an error on stderr, benches/noise.sh stopped the model bench, and the corner had no jitter figure and no figure after it.

## Fix

The jitter command now makes each word's cold start itself. A word that never settles prints a line that gives the reason and then its figure, jitter_WORD_ps. The figure is the rms timing error of the ring's edges against NFRAC x fref over the whole attempt, from the ring's start to the 4 us at which the cold start was given up, less its mean. The other words run as before. jitter_ps is the largest of every word's figure, jitter_unlocked_words counts the words without lock, and the breakdown lines (random part by source, spurs, worst seed and skew) are those of the worst word that locked, or are left out when no word locked. The command exits 3 once every figure is printed. benches/noise.sh takes status 3 as figures made, prints the reason lines with the figures, and goes on, so the jitter row fails on its figure. With NOISE_DECKS_ONLY (`make noise-words`) status 3 still fails the word, because that sweep has no row to fail.

A word without lock has a frequency error of at least 500 kHz in some 64-cycle window of its last 0.5 us, which is 13 ps of timing in that window, and its attempt also holds the band search at vpre, where the ring runs at band steps of about 3.5 % from the target. The figure is therefore of the order of nanoseconds, far above the 5 ps row. On the test set below it reads 83 ns.

## Test

The model_jitter_command test runs the jitter command on tests/cases/model_cold_start_fails.txt, the known tt set with C1 at 1.2 pF, whose cold start never settles at NFRAC 9.6 and settles at 8.0. The noise file is tests/cases/noise_tt_cut.txt, the noise file of a model bench run at tt cut to two ring devices and one detector device, so that the whole command runs in about 0.2 s. The test checks, with the words in both orders, exit status 3, the reason line of 9.6, jitter_9p6_ps and jitter_ps above 1 ns and equal, one word without lock, the breakdown of word 8.0 and its own figure between 0.1 and 5 ps, and nothing on stderr. With 9.6 alone it checks status 3, jitter_ps above 1 ns and no breakdown, and on the stable set status 0 with no word without lock.

## Runs

| run | commit | outcome |
|---|---|---|
| `sh tests/model/jitter_command_test.sh build/bin/tonra-model tests/cases` and `ctest -R model` | 1b5edb5 | all checks passed, 15 model tests passed |
| `tonra-model jitter` on the tt model bench's parameter file with C1 written as 3.5 pF (a tenth) and its noise file, outside the bench | 1b5edb5 | every word locked, jitter_ps 4.67 ps, status 0 |
| model bench at tt in a copy of the project with C1 written as 3.5 pF in circuits/lpf.sp, `env -u EVENT -u NOISE_WORDS NFRAC=8.825 signoff sim signoff/tonra.toml model --corner tt -j 1` | 7d3a5cc with that change | the bench ran to its end in 424 CPU seconds with every word locked (jitter_unlocked_words 0); bandwidth_high 35.80 MHz and phase_margin 15.76 deg failed on their figures, cold_start 1.85 us, relock 239 ns and jitter 4.504 ps were met |

With C1 at a tenth the loop keeps locking at tt, so that slip does not reach the new path there. It was not run at ss or ff.

The bench path was seen through with C1 written as 1.2 pF in circuits/lpf.sp of a copy of the project at commit d0e11d7 (`env -u EVENT -u NOISE_WORDS NFRAC=8.825 signoff sim signoff/tonra.toml model --corner tt -j 1`). No word locked, and the bench ran to its end with figures. cold_start read 4 us and relock 3000 ns, the jitter row failed on its figure (105841 ps, NFRAC 8.5), and the reason of every word was printed (504.9 CPU seconds). With no word locked, figures prints no bandwidth or phase margin, so those three rows were reported as not measured, which is the behaviour of the figures command as it stood. On the parameter file of the tt run on commit 6e5beac with C1 set to 1.2 pF, the nearest word to lock (8.825, ending 605 kHz from its target) read 5.9 ns and the word that held its target for 32 ns (9.01) read 3.2 ns.
