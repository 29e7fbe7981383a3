# Resolution of the gain calibration

Gain calibration took its difference D from two counts of ck/2 over 128-cycle windows. With I x R at 0.70 of nominal on the typical set D was 27 counts, and one count moved the code by log(1 + 1/27) / log(1.16) = 0.25. The logic picked code 3 where 3.69 was wanted, so the logic bench's case failed on a boundary tolerance of a tenth of a code (design review R5-2, logic bench on commit e66fa91: failures = 1 in 28 cases). While that case failed, the planted band-search fault, which only the logic bench catches, could catch nothing.

## Choice

The count is resolved to half a ring period. fcnt now gives the state of its ck prescaler and a two-bit count of ckb edges beside q, all read by the logic at the same refclk edge:

| output | value |
|---|---|
| q[9:0] | ceil(N_ck / 2) mod 1024, as before |
| qp | N_ck mod 2 |
| rb1, rb0 | ceil(N_ckb / 2) mod 2, N_ckb mod 2 |

N_ck and N_ckb are the rising edges of ck and ckb in the window. The logic forms N_ck = 2 q - qp. Since ck and ckb alternate, N_ckb lies within one edge of N_ck, and (2 rb1 - rb0) mod 4 places it, N_ckb = N_ck + ((2 rb1 - rb0 - N_ck + 1) mod 4) - 1. Calibration takes S = N_ck + N_ckb of each window, which counts half periods, and D = S(10) - S(01). Band search, the coarse window and the lock detector keep q alone, with their counts and thresholds unchanged.

The window also grew from 128 to 136 cycles, so that one count is less than 0.06 of a code at 0.70 of nominal (four times 27 alone, 108, would give 0.062). A longer window alone would have needed four times the length, 768 more cycles (1.54 us) of cold start, and the prescaler bit alone would have doubled the resolution.

## Arithmetic

Over a window of W reference cycles

D = 2 (f_down - f_up) W / fref,

and one count of D changes the loop gain by 1/D and the code by log(1 + 1/D) / log(1.16). S is larger than the earlier count by 4 x 136 / 128 = 4.25, so CAL_DESIGN became 3.4 x 4.25 = 14.45, which keeps the loop gain that calibration aims at. It is held with 8 fraction bits (14.449).

| | before | now |
|---|---|---|
| count of each window | q, ck/2 periods | S, half periods |
| window | 128 cycles | 136 cycles |
| CAL_DESIGN | 3.4 | 14.45 |
| D with I x R at 0.70 of nominal | 27 | 115.2 in the model, 116 in the logic |
| code a count there | 0.25 | 0.058 |
| smallest D in range (code 7.5 at NFRAC 8.0) | 14 | 59, 1.7 % of the loop gain and 0.11 of a code a count |
| D and COUNT[21:10] | 10 bits, negative from 512 | 12 bits, negative from 2048 |
| cells of the generic Yosys synthesis | 3737 | 4269 |

S of a window lies within one count of 2 f W / fref whatever the ring's phase at its start, so D lies within two counts of its exact value.

## Cold start

Each calibration window is 8 cycles longer, so the cold start grows by 16 cycles (32 ns). The toy-counter bench (`ctest -R logic`, Icarus, commit 4d9792b) releases the loop 750 cycles (1.50 us) after the write of run, and 827 (1.65 us) with the fifth band window, against 734 and 811 before. On the typical set `tonra-model figures` gives cold_start_us 1.804 against 1.772 on commit e66fa91 (model, tt, commits a95d546 and e66fa91).

## Model counter

The model's counter gave floor(N_ck / 2) where fcnt gives ceil(N_ck / 2), half a count low on average. It now gives q, qp and rb as fcnt does, with N_ckb from the ring's phase at the window's ends (ckb rises as the phase passes one half). The rings of the coarse command's test cases were moved half a count down, to a quarter count below the middle of fcnt's bins, where q reads the same from any phase. The command test's word 9.3 lies within a count of a tie between bands 10 and 11 of its test set and picked either band with the new counter, so the test uses 9.4. The crossing sets' coarse codes were chosen by the vco bench with the earlier counter, and the logic bench's crossing cases still pick the same codes. The vco bench was not rerun.

## Runs

| run | commit | result |
|---|---|---|
| `signoff sim signoff/tonra.toml logic --out build/runs/logic_before` | e66fa91 | failures = 1 in 28 cases, the 0.70 case at gain 3 (wanted 3.69) |
| `signoff sim signoff/tonra.toml logic --out build/runs/logic` | a95d546 | failures = 0 in 28 cases, the 0.70 case at gain 4 (wanted 3.69, +8.4 % of loop gain), gain_error_worst_pct = 10.58 (cold start at NFRAC 9.6, code 2 for 1.54) |
| the same bench in a copy of a95d546 with tests/faults/band_search_farther.patch | a95d546 and the patch | failures = 45 in 28 cases, 11 cases missed |
| toy-counter bench (`ctest -R logic`) | 4d9792b | 171 passed |
| toy-counter bench, copies with rb1 and rb0 swapped or N_ck = 2 q + qp | 563f26c | each failed on the calibration difference |

Every run is of the model with the Verilated logic on tests/cases/tonra_tt.params, except the toy-counter bench, which is a logic simulation with no analog.
