# Coarse thresholds for the ceil count

The logic picks the ring's coarse code from one count q of band 8 at code 1 (see the design note on the coarse code). Its thresholds, COARSE_UP2 = 102, COARSE_UP1 = 122 and COARSE_DOWN = 146, were set while fcnt's q read floor(N_ck / 2). The counter now reads ceil(N_ck / 2) (see the note on the half-period count), which at the same ring reads half a count higher, so every boundary had moved down by half a count without a new derivation.

## Fix

The design note's rule was applied again with the ceil count and the code ratios of the final ring at tt (vco bench at tt on commit 6e5beac). COARSE_UP2 and COARSE_UP1 stay at 102 and 122, and COARSE_DOWN is now 145 (commit 18daae6). The table gives the frequency of band 8 at code 1 at which each boundary falls.

| boundary | rule (GHz) | old threshold, floor count | old threshold, ceil count | new threshold, ceil count |
|---|---|---|---|---|
| codes 3 and 2 | 3.151 | 3.180 (102) | 3.164 (102) | 3.164 (102) |
| codes 2 and 1 | 3.794 | 3.805 (122) | 3.789 (122) | 3.789 (122) |
| codes 1 and 0 | 4.547 | 4.586 (146) | 4.570 (146) | 4.539 (145) |

With the final ring's larger steps (1.24 and 1.45 at codes 2 and 3, against 1.22 and 1.42 in the first cut) the half count took the two upper boundaries closer to the rule, and only COARSE_DOWN had to change. It now sits at 1.098 times tt's 4.134 GHz, against 1.105 times with 146.

No code changed at any corner or crossing. The nearest condition is the slow crossing with low passives, whose 152.16 counts at code 1 keep 6.66 counts (4.4 %) above code 0's boundary, against 5.66 counts (3.7 %) with 146. The margins of every corner and crossing are in the design note.

## Tests

The threshold tests moved with COARSE_DOWN. The logic testbench checks counts 145 (code 1) and 146 (code 0) in place of 146 and 147, and the model's coarse command test reads a ring at f x 32 ns = 144.75 (count 145, code 1) and 145.75 (count 146, code 0) in place of 145.75 and 146.75. The four crossing sets of the logic bench count 107.67, 165.08, 151.65 and 91.34 at code 1, at least 6 counts from any threshold, and still take codes 2, 0, 0 and 3.

| check | command | commit | result |
|---|---|---|---|
| ctest | `make ctest` | 73544da, whose code is that of 18daae6 | 36 of 36 passed, the logic testbench 171 checks |
| logic bench and reset test | `signoff sim signoff/tonra.toml logic -j 1 --out build/runs/logic` | 18daae6 | 0 failures in 29 cases, reset_unknowns = 0, the crossing sets at codes 2, 0, 0 and 3 |
