# Run time of the transistor loop

The loop bench (`benches/loop.sh`, run as `signoff sim signoff/tonra.toml loop --corner tt`, NFRAC 8.825) was timed at tt on 2026-12-20 with the first cut of every block. Its deck holds 754 FinFET instances: vco 57, vco_buf 14, div 166, fcnt 128, wreg 176, pdpi 150, ugbuf 12, lpf 6, bias 37 and drv 8. That is above the 600 of the plan, mostly because the PD-PI gave each unit cell its own feedback pair (150 against about 100) and the divider and WREG came out larger than their targets.

| run | simulated time | CPU time |
|---|---|---|
| one tuning run (band search and gain, five runs in all at tt) | 10 ns | about 25 s |
| phase run (first feedback edge with the reference held) | 12 ns | about 30 s |
| settling run, 300 ns after the first reference edge | 309 ns | about 29 min |
| whole bench | | 1945 s (32.4 min) |

The settling run takes about 5.6 s of CPU a nanosecond. Each of the 22 bridge outputs of the modulator and the reference edges add time-step breakpoints, and ngspice cuts trtol to 1 while XSPICE devices are in the deck. Setting `xtrtol` back to 7 saved 14 % on a tuning run but moved its frequency by 85 ppm, so the default was kept.

The figures of that run were freq_error_khz = 27.0, phase_error_ps = 12.6 (residue 222 ps peak to peak before interpolation), power_mw = 1.97, band 9, vctrl preset 0.356 V and Kvco -1.59 GHz/V. Settling after a 100 ps step is set by the zero of the filter (R C1 = 56 ns at tt), so the settling run was cut to 200 ns, which leaves 120 ns before the 80 ns window over which the figures are taken.

With the 200 ns run and the start from the preset state, the CI run of `signoff run` on 2026-12-20 took:

| corner | whole loop bench (CPU) |
|---|---|
| tt | 1550 s (25.8 min) |
| ss | 1326 s (22.1 min) |
| ff | 1700 s (28.3 min) |

Every corner stays below the 30 minutes above which the two-run substitute of the specification (a behavioural settling run plus ten reference cycles on transistors) serves in place of the whole transistor loop, but ff is within 2 minutes of it. The same CI run took 156.9 CPU minutes in all and 32.4 minutes of wall time on 8 cores; on 2 cores it would take about 80 minutes.
