# Transistor loop at the ends of the word range

`make loop` was run once at NFRAC 8.0 and 9.6 at tt, ss and ff, outside CI, as `NFRAC=N signoff sim signoff/tonra.toml loop --corner C -j 1` on commit 17266a8 (schematic, 2026-12-20), with six runs sharing the machine with the CI run. Each run fits the blocks, starts the whole transistor deck from the band and gain code of the model's cold start with the feedback late against quadrature, and stops by the settling rule of the loop bench.

| corner | NFRAC | freq_error_khz (limit 500) | phase_error_ps (limit 30) | agreement_pct (limit 20) | settle_ns | power_mw | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 8.0 | 578 | 6.4 | 46.8 | 140 | 3.18 | 2723 |
| tt | 9.6 | 640 | 13.5 | 134.8 | 140 | 3.33 | 2821 |
| ss | 8.0 | 553 | 6.3 | 52.8 | 140 | 2.58 | 2452 |
| ss | 9.6 | 1833 | 25.4 | 105.7 | 140 | 2.62 | 2478 |
| ff | 8.0 | 991 | 12.8 | 40.0 | 140 | 4.05 | 2895 |
| ff | 9.6 | 874 | 16.9 | 166.3 | 140 | 4.09 | 3042 |

Every run missed the frequency limit, and every run was ended at 140 ns by the settling rule, as the runs at 8.825 in CI were (see the note on the early stop of the settling run). The phase error over the last 40 cycles is within 30 ps in every run. The figures show where the loops stood when the rule stopped them, not where they settle, so they are to be run again once the rule is mended.

## Second set, with the two runs

`make loop` was run again at NFRAC 8.0 and 9.6 at tt, ss and ff on commit c8fdee6 (`NFRAC=N signoff sim signoff/tonra.toml loop --corner C -j 1`, schematic, 2026-12-20), with the two runs that now serve for the whole transistor loop (see the note on the two runs), 100 cycles of lock before the step and a 10 ps maximum step in the settling run. The six runs shared the machine with each other and with two to four other jobs.

| corner | NFRAC | band, gain | freq_error_khz (limit 500) | phase_error_ps (limit 30) | agreement_pct (limit 20) | settle_ns | ten_count_error | ten_correction_pct | power_mw | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.0 | 7, 1 | 11.5 | 0.18 | 4.93 | 240 | 0 | 85.9 | 3.22 | 1850 |
| tt | 9.6 | 12, 2 | 7.3 | 8.97 | 5.22 | 280 | 0 | 108.4 | 3.37 | 2048 |
| ss | 8.0 | 11, 3 | 17.4 | 0.21 | 4.32 | 300 | 0 | 82.5 | 2.61 | 1874 |
| ss | 9.6 | 15, 3 | 4.6 | 10.2 | 5.35 | 320 | 0 | 90.4 | 2.65 | 2019 |
| ff | 8.0 | 2, 0 | 28.3 | 0.09 | 5.03 | 260 | 0 | 102.3 | 4.10 | 1970 |
| ff | 9.6 | 8, 0 | 24.5 | 9.11 | 3.98 | 240 | 0 | 114.4 | 4.15 | 2112 |

Every row is met in all six runs. At NFRAC 8.0 the interpolator has nothing to cancel, so the phase error is a fraction of a picosecond. At 9.6 it is 9 to 10 ps, against 12.6 to 13.5 ps at 8.825 in the runs of the note on the two runs.
