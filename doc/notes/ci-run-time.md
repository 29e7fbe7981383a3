# Run time of the CI run

`bash .ci/run` on a clean clone with an empty HOME and CI=true, on 2026-12-20 (commit 17266a8), took 64.2 minutes of wall time and 301.4 CPU minutes on 8 cores. That is above the 200 CPU minutes that keep a 2-core machine within its 120 minutes. The build and ctest take about 2 minutes. The CPU times below are from the benches' own cpu_s figures where they print one, and otherwise from runs of the same bench at the same corner on the same day (named in the notes of each block).

| bench | tt | ss | ff | crossings in CI | source of the time |
|---|---|---|---|---|---|
| vco | 9.2 min | 7.3 min | 7.9 min | 6.4 min (ss, -40 °C, 0.665 V), 7.6 min (ff, 125 °C, 0.665 V) | note on the second bias |
| pdpi | 12.0 min | 11.9 min | 13.7 min | | note on the PD-PI's headroom, park and preset |
| div | 4.8 min | 4.8 min | 6.5 min | | note on the run time of the divider and driver benches |
| driver | 2.3 to 3.3 min | 2.6 to 3.9 min | 3.5 min | | note on the run time of the divider and driver benches |
| model | 12.1 min | about 13 min | 13.5 min | | note on the run time of the transistor loop |
| loop (fits and settling run) | 41.6 min | 36.7 min | 46.3 min | | cpu_s of the CI run |
| logic (logic bench and reset test) | under 0.2 min | | | | |

The loop bench is the longest run and the fits take about a third of it. Above 30 minutes a corner the specification's two-run substitute (a behavioural settling run and ten reference cycles on transistors) serves in place of the whole transistor loop, and building it, with a loop bench that takes only the fits it needs, is how the run comes back under 200 CPU minutes. Until then the item loop-two-run-substitute stays in signoff/pending.
