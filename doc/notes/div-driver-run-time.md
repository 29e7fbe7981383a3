# Run time of the divider and driver benches

Both benches spent most of their CPU time on resolution and start-up that no figure needed. The divider decks ran at a maximum step of about a hundredth of the clock period, which set nearly every time point, and the driver bench paid the 20 ns start-up of the bias twice at a 1 ps step, once for each band. The benches now print the CPU time of each deck (fast_cpu_s, slow_cpu_s and count_cpu_s for the divider, search_cpu_s and drive_cpu_s for the driver) and of the whole command (cpu_s), as user plus system time of the children of the bench.

## Divider bench

The three decks are unchanged except for their maximum step. The 4.8 GHz deck and the counter deck now step at most 4 ps and the 4.0 GHz deck at most 5 ps, which is 52 and 50 steps a clock period. Before, these were 2 ps and 2.5 ps. At tt the committed 4.8 GHz deck wrote 22,916 time points for 41 ns, only 12 % more than the step limit alone gives, so the limit and not the truncation error control chose the time points. The new deck writes 12,762, and the 4.0 GHz and counter decks fell in the same proportion (13,497 to 7,498 and 12,848 to 7,113). The edges of ck, the feedback lines and the weight bits still get the shorter steps that the truncation error control asks for. A maximum step of 10 ps was tried on all three decks and rejected, because it moved count_m8 from 8.0002 to 7.9988 and skew_rise_ps by 0.32 ps at tt.

The programs, windows, loads and clock sources are as before. The start-up cycles were kept, because a shorter start-up had given irregular first cycles before (the four 8:8 cycles date from that fix), and the counter deck must count its two full windows.

## Driver bench

The band search deck is unchanged. The two driver decks, one for the band nearest 4.0 GHz and one for the band nearest 4.8 GHz, are now one deck. It runs the start-up and the first window (20 ns to 23 ns) at the first band exactly as before, then switches the band bits to the second band at 23 ns with 20 ps edges and measures the second band from 26 ns to 29 ns. The second window must pass the same settling check as the first (the ring within 0.5 % of the window's frequency over the nanosecond before it). The step stays at 1 ps. A 2 ps step was tried at tt (drive deck 45 s in place of 83 s in the same pair of runs) and moved transition_ps from 11.22 ps to 11.30 ps. That is more than the 0.06 ps which 1 % of the distance to the 25 ps limit allows at ss, so the 2 ps step was not kept and was not run at ss.

The driver's power is now averaged from the first to the last rising edge at the load inside the window, where it was averaged over the whole 3 ns window. A window that holds 14.5 periods weighs the half period at its end by where the window falls in the cycle, and that alone moved the figure by up to 3 % between two runs of the same band. Measured over whole periods, the power of the committed bench's own data and of the new deck agree within 0.1 % at tt and ss (table below).

## CPU time

Every run below is `signoff sim signoff/tonra.toml BENCH --corner C -j 1` on 2026-12-20 with the circuits of commit a1dd532 (schematic), one run folder each, two at a time. The machine was shared with other simulation jobs at a load of 5 to 10 on 8 cores, and the same deck took up to 45 % longer in one run than in another. Deck times before the change are the spans between the ngspice logs of the committed bench, whose runs were single-threaded with wall time equal to CPU time within 1 %. Bench times are user plus system time of the whole command. The driver bench was run twice at tt and ss after the change, the second time at a load near 10, and both are listed. The first tt and ss runs differ from the committed bench only in the power measurement described above, which takes no simulation.

Time points do not depend on the load. The driver deck writes 29,018 points where the two committed decks wrote 46,024, and the search deck is unchanged at 14,727, so the simulation work of the driver bench is about 27 % less. That is short of the 40 % aimed at, because the search deck, a quarter of the old bench, is bound by its own 4 ps step (50 steps a cycle at 5 GHz), and both decks need the 20 ns start-up.

| bench | deck | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| div | fast (41 ns) | 263 s | 157 s | 294 s | 142 s | 363 s | 197 s |
| div | slow (30 ns) | 150 s | 91 s | 195 s | 93 s | 190 s | 130 s |
| div | count (23 ns) | 40 s | 25 s | 34 s | 27 s | 69 s | 43 s |
| div | whole bench | 479 s | 290 s | 583 s | 286 s | 665 s | 393 s |
| driver | search (58.5 ns at 4 ps) | 63 s | 56 s, 78 s | 59 s | 49 s, 75 s | 121 s | 89 s |
| driver | drive, both bands | 172 s (2 x 23 ns) | 83 s, 121 s (29 ns) | 151 s (2 x 23 ns) | 108 s, 155 s (29 ns) | 247 s (2 x 23 ns) | 120 s |
| driver | whole bench | 237 s | 139 s, 200 s | 210 s | 158 s, 231 s | 356 s | 209 s |

## Figures

Every printed figure is listed, before and after, at each corner. Skew and count figures come from the 4.8 GHz and 4.0 GHz decks, the counter figures from the counter deck.

### div

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| count_m8 | 8.0002 | 8.0002 | 8.0002 | 8.0002 | 8.0001 | 8.0001 |
| count_m9 | 8.9999 | 8.9999 | 8.9998 | 8.9999 | 8.9999 | 8.9999 |
| count_m10 | 10.0002 | 10.0003 | 10.0003 | 10.0003 | 10.0001 | 10.0002 |
| duty_h8_pct | 50.404 | 50.402 | 50.508 | 50.510 | 50.316 | 50.321 |
| duty_h9_pct | 50.122 | 50.120 | 50.218 | 50.215 | 50.064 | 50.072 |
| duty_h10_pct | 50.319 | 50.318 | 50.401 | 50.403 | 50.250 | 50.252 |
| count_m8_4g0 | 8.0001 | 8.0001 | 8.0001 | 8.0001 | 8.0003 | 8.0000 |
| count_m9_4g0 | 8.9997 | 8.9997 | 8.9996 | 8.9996 | 8.9998 | 8.9998 |
| count_m10_4g0 | 10.0002 | 10.0002 | 10.0003 | 10.0003 | 10.0003 | 10.0001 |
| skew_rise_ps | -0.539 | -0.572 | -0.740 | -0.747 | -0.444 | -0.520 |
| skew_fall_ps | -0.424 | -0.397 | -0.520 | -0.513 | -0.343 | -0.376 |
| skew_fbc_ps | 5.073 | 5.045 | 6.309 | 6.312 | 4.429 | 4.374 |
| fcnt_count | 24 | 24 | 24 | 24 | 24 | 24 |
| fcnt_expected | 24.0 | 24.0 | 24.0 | 24.0 | 24.0 | 24.0 |
| fcnt_count_again | 10 | 10 | 9 | 9 | 10 | 10 |
| fcnt_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| wreg_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| dyn_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| div_power_mw | 0.018465 | 0.018492 | 0.016332 | 0.016338 | 0.021481 | 0.021607 |
| wreg_power_mw | 0.0073085 | 0.0072911 | 0.0073605 | 0.0073544 | 0.0077282 | 0.0077577 |
| fcnt_power_mw | 0.0078766 | 0.0078772 | 0.0069627 | 0.0069768 | 0.0089414 | 0.0089442 |
| fcnt_idle_power_mw | 5.7e-06 | 4.8e-06 | 2.5e-05 | 2.6e-05 | -7.9e-07 | 5e-06 |

### driver

The bands are those of the unchanged search (7 and 12 at tt, 11 and 15 at ss, 2 and 8 at ff). The row "power_mw, whole periods" holds the power of the committed bench's own data files, averaged over whole periods as the new bench does.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| transition_ps | 11.22 | 11.22 | 19.35 | 19.35 | 6.66 | 6.66 |
| duty_pct | 51.04 | 51.02 | 51.70 | 51.70 | 50.48 | 50.48 |
| power_mw | 0.2180 | 0.2232 | 0.2131 | 0.2189 | 0.2241 | 0.2294 |
| power_mw, whole periods | 0.2232 | | 0.2187 | | 0.2294 | |

The tt figures before the change come from the ngspice data of the committed bench's run, measured with the bench's own tonra-meas commands, because that run's script was edited while it ran and stopped after its last deck. They equal the figures of the CI run of commit 17266a8.

The count figures differ from whole numbers only by the interpolation of the edges. count_m10 at tt and ff and count_m9 at ss moved by 0.0001 period (0.02 ps), the last printed digit, which is about 1 % of their distance to the limit. The skew figures moved by at most 0.076 ps (skew_rise_ps at ff), inside the 0.2 ps allowed. count_m8_4g0 and count_m10_4g0 at ff moved by 0.0003 and 0.0002, which no row holds. The driver's duty cycle moved by 0.02 % at tt and its transition time not at all, against 0.04 % and 0.14 ps allowed there. The power figures of the divider, register and counter moved by less than 1 %, and the counter's idle power stays below the resolution of the measurement, as before.

## Not done

The driver bench is about 27 % cheaper by time points, not the 40 % aimed at. The search deck still starts the bias from a supply ramp and waits 20 ns, and so does the driver deck. An operating point with the ring nodes held by initial conditions could shorten both start-ups, but it was not tried, because an operating point of the buffer and driver chain did not converge before (see the note on oscillator decks without a converged operating point).
