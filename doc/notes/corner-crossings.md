# Corner crossings

The corners of the specification put process, supply and temperature at their ends together: ss at 0.665 V and 125 °C with resistors and capacitors at +20 %, and ff at 0.735 V and -40 °C with both at -20 %. The range of every quantity also allows crossings that no corner covers. Each block's shortest bench was run once at four of them, outside CI, with `signoff sim` and `--at`. Every figure below comes from the schematic (transistors, with junction areas and wire loads), and every run had its own output folder.

| crossing | process | vdd (V) | temp (°C) | res_scale, cap_scale |
|---|---|---|---|---|
| slow and cold | ss | 0.665 | -40 | 1.2 |
| fast and hot at low supply | ff | 0.665 | 125 | 0.8 |
| slow, low passives | ss | 0.665 | 125 | 0.8 |
| fast, high passives | ff | 0.735 | -40 | 1.2 |

| bench | blocks | crossings run |
|---|---|---|
| div | div, fcnt, wreg | all four |
| driver | drv | all four |
| pdpi | pdpi, ugbuf, lpf | all four |
| vco | vco, vco_buf, bias | the two passive crossings (its own project rows hold range and overlap at the two temperature crossings in CI) |
| model | every analog block, fitted into the loop model | all four |

The runs were made on clean exports of the named commits while other blocks were still changing, so a run names the commit whose files it used. The command of a run is `signoff sim signoff/tonra.toml BENCH --corner C --at ... -j 1 --out FOLDER`, and `make -j 2 crossings BLOCK=BENCH` runs the four of a bench into build/crossings. CPU time is user plus system time of the whole command, ngspice included, on one core. The pdpi runs at commit a649f9a were made on 2026-12-21, two at a time on a machine shared with other simulation jobs, those at commit c5f7991 on 2026-12-22, two at a time, and every other run on 2026-12-20.

## Oscillator with the coarse code

The ring now has a coarse current code, chosen by the logic before band search (see the design note on the coarse code). The vco bench calibrates it as the logic does, from the ring at code 1, band 8 and vpre, and measures every band at the chosen code. Its range, overlap and bias mismatch rows run at all four crossings in CI, and its drift rows at the two passive crossings. The runs below were made outside CI with `make crossing-NAME BLOCK=vco` and `signoff sim`, each on a clean export of the named commit, on 2026-12-21. At a crossing `signoff sim` also runs the points where the rows' own crossings combine with the one given, and those were stopped once the crossing itself had ended, unless listed.

| crossing | commit | code | band 8 at code 1 (GHz) | range (GHz) | overlap (%) | bias mismatch (%) | drift margin (mV), with seeds |
|---|---|---|---|---|---|---|---|
| slow and cold | f97530f | 2 | 3.345 | 2.901 to 6.091 | 41.47 | 3.840 | not run at a crossing of temperature |
| fast and hot at low supply | 3a674bc | 0 | 5.136 | 3.689 to 6.102 | 60.57 | 3.100 | not run at a crossing of temperature |
| slow, low passives | 3a674bc | 0 | 4.727 | 3.337 to 5.771 | 56.67 | 2.219 | 109.86, 78.61 |
| fast, high passives | f97530f | 3 | 2.881 | 3.023 to 6.107 | 61.07 | 4.967 | 94.55, 60.82 (release run of commit 5d5aafa) |
| ss corner (for comparison) | f97530f | 2 | 3.513 | 2.978 to 5.977 | 35.53 | 2.821 | 110.63, 78.16 |

Codes 0 and 1 use neither of the parts that commit f97530f changed, so the runs of commit 3a674bc at code 0 stand for the final ring. The range is the worse of the matched bias and the extreme seeds', as in the rows. At every crossing both ends keep more than 3 % of margin at the stated wire loads (the nearest is the bottom of the fast, hot crossing, 7.8 % under 4.0 GHz). Their figures at twice the wire loads are under Wire loads below.

Earlier cuts of the coarse code failed at the crossings, and their runs are in the design note's attempts. With only the fixed source coded, the slow, cold crossing at code 2 had 28.0 % overlap (commit 334a133). With code 0 at 0.8 of code 1, band 15 at the slow crossing with low passives gave no full-swing ck at the window's high end (commit c4aa1ed).

### Wire loads

The vco bench was run at each crossing with twice the stated wire loads (`signoff sim signoff/tonra.toml vco ... --at wire_scale=2`, commit f97530f, outside CI):

| crossing | code | range (GHz) | overlap (%) | margin under 4.0 and over 4.8 GHz |
|---|---|---|---|---|
| slow and cold | 2 | 2.894 to 5.994 | 42.93 | 27.7 %, 24.9 % |
| fast and hot at low supply | 0 | 3.678 to 6.020 | 61.74 | 8.1 %, 25.4 % |
| slow, low passives | 0 | no figure | | the bench stopped |
| fast, high passives | 3 | 3.016 to 6.021 | 62.03 | 24.6 %, 25.4 % |

At the slow crossing with low passives and code 0, band 14 at the high end of the window (about 5.1 GHz) gave no full-swing ck, and the bench stopped there. The ring was running with 0.22 V of swing, and the buffer's cross-coupled pair held the first stage's outputs part way (see the note on the buffer swing). With the pair at 1 fin a device (commit 6110078) the same run gives every row of the crossing:

| crossing | commit | code | range (GHz) | overlap (%) | drift margin (mV), with seeds | bias mismatch (%) | CPU (s) |
|---|---|---|---|---|---|---|---|
| slow, low passives, twice the wire loads | 6110078 | 0 | 3.326 to 5.683 | 58.37 | 109.87, 78.62 | 2.219 | 266.5 |

At fast devices with high passives the range was measured, and the tracking cell's first operating point then failed to converge, which the bench's 1 pS shunt on the tracking decks prevents from commit 5d5aafa on; its drift figures at twice the wire loads were not made.

The logic bench's four crossing sets (tests/cases/tonra_slow_cold.params and the like) were first written from these runs' band tables and coarse points, with the typical set's other parameters. They now come whole from the model bench at each crossing (see Model bench below).

## Block benches on the final ring

The driver and divider benches were run again at the four crossings on commit f97530f, whose oscillator is the final one, with `make -j 4 crossings BLOCK=driver` and then `BLOCK=div`, outside CI on 2026-12-21. The driver bench calibrates the coarse code itself and chose the same codes as the vco bench (2, 0, 0 and 3 at slow and cold, fast and hot, slow with low passives and fast with high passives). Every row was met. CPU is the bench's own cpu_s, ngspice included.

| bench | crossing | figures | CPU (s) |
|---|---|---|---|
| driver | slow and cold | transition 15.29 ps, duty 51.52 % | 184.1 |
| driver | fast and hot at low supply | transition 9.53 ps, duty 50.84 % | 178.7 |
| driver | slow, low passives | transition 15.11 ps, duty 51.71 % | 164.5 |
| driver | fast, high passives | transition 8.41 ps, duty 50.40 % | 191.3 |
| div | slow and cold | moduli 8.0002, 8.9999, 10.0002; skew -0.637 and -0.492 ps; no counter, register or dynamic error | 390.3 |
| div | fast and hot at low supply | moduli 8.0002, 8.9998, 10.0002; skew -0.615 and -0.459 ps; no error | 333.3 |
| div | slow, low passives | moduli 8.0002, 8.9998, 10.0002; skew -0.759 and -0.515 ps; no error | 335.9 |
| div | fast, high passives | moduli 8.0001, 8.9999, 10.0001; skew -0.459 and -0.443 ps; no error | 392.7 |

Both benches were run again on commit 873ed28 with the same commands on 2026-12-23, four at a time beside two other simulations, after the ring's control source was widened (commit 7a7e264) and the buffer's cross-coupled pair cut to 1 fin (commit 6110078). The driver bench chose the same coarse codes, and every row was met.

| bench | crossing | figures | CPU (s) |
|---|---|---|---|
| driver | slow and cold | transition 15.29 ps, duty 51.68 % | 101.3 |
| driver | fast and hot at low supply | transition 9.53 ps, duty 50.91 % | 84.4 |
| driver | slow, low passives | transition 15.11 ps, duty 52.03 % | 86.5 |
| driver | fast, high passives | transition 8.41 ps, duty 50.22 % | 87.5 |
| div | slow and cold | moduli 8.0002, 8.9998, 10.0000; skew -0.589 and -0.472 ps; no counter, register or dynamic error | 245.1 |
| div | fast and hot at low supply | moduli 8.0002, 8.9998, 10.0000; skew -0.661 and -0.466 ps; no error | 231.2 |
| div | slow, low passives | moduli 8.0002, 8.9998, 10.0000; skew -0.724 and -0.512 ps; no error | 195.7 |
| div | fast, high passives | moduli 8.0002, 8.9999, 10.0000; skew -0.590 and -0.342 ps; no error | 257.3 |

The pdpi bench was run at the four crossings on the same commit with `make -j 4 crossings BLOCK=pdpi`. Its blocks did not change after commit a649f9a, and it printed the figures of those runs again, so it gave the three misses below (pdpi_inl 0.9711 LSB with high passives at ff, and pdpi_inl_rms 0.1555, 0.2028 and 0.2523 LSB at the fast, hot crossing and at both passive crossings). They were mended in part by the sized steering drivers (see PD-PI with sized steering drivers).

| crossing | pdpi_inl (LSB) | pdpi_inl_rms (LSB) | parked (uA) | preset hold (mV) | CPU (s) |
|---|---|---|---|---|---|
| slow and cold | 0.2884 | 0.1369 | 0.233 | 1.81 | 878.7 |
| fast and hot at low supply | 0.2524 | 0.1555 (missed) | 0.293 | 2.45 | 862.5 |
| slow, low passives | 0.3004 | 0.2028 (missed) | 0.338 | 1.77 | 843.2 |
| fast, high passives | 0.9711 (missed) | 0.2523 (missed) | 0.174 | 2.08 | 858.6 |

## PD-PI with sized steering drivers

The steering gates' pull-ups are lvt pmos of 4 fins and the b-side pull-down an lvt nmos of 2 fins from commit c5f7991 on (see the design note on the steering gate drivers). The pdpi bench was run at the four crossings with `make -j 2 crossings BLOCK=pdpi` on that commit, which writes build/crossings/pdpi/cold, hot, low and high, and at tt, ss and ff with `signoff sim signoff/tonra.toml pdpi --corner C -j 1 --out FOLDER`, outside CI on 2026-12-22. Every figure comes from the schematic. The worst run is the seed and end of the window that the bench's worst-case report names. CPU is the bench's cpu_s on a machine shared with other jobs.

| corner or crossing | pdpi_inl (LSB) | worst run | pdpi_inl_rms (LSB) | worst run | parked (uA) | preset hold (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.1581 | seed 4, low end | 0.0827 | seed 7, low end | 0.187 | 1.91 | 448.3 |
| ss | 0.1960 | seed 4, low end | 0.1142 | seed 7, low end | 0.379 | 2.06 | 432.0 |
| ff | 0.1296 | seed 8, low end | 0.0730 | seed 8, low end | 0.208 | 2.96 | 473.3 |
| slow and cold | 0.2060 | seed 5, high end | 0.1158 | seed 2, high end | 0.233 | 1.81 | 379.4 |
| fast and hot at low supply | 0.2317 | seed 4, low end | 0.1332 | seed 7, low end | 0.293 | 2.44 | 361.8 |
| slow, low passives | 0.2777 | seed 4, low end | 0.1814 (missed) | seed 7, low end | 0.338 | 1.77 | 388.6 |
| fast, high passives | 0.1292 | seed 3, high end | 0.0589 | seed 8, low end | 0.174 | 2.08 | 399.1 |

Every other row of the bench was met at every corner and crossing. The slow crossing with low passives still misses pdpi_inl_rms (see Failures). The same bench on a clean export of commit e66fa91, run on the same machine, read pdpi_inl 0.1733, 0.2118 and 0.1604 LSB and pdpi_inl_rms 0.1118, 0.1343 and 0.0962 LSB at tt, ss and ff, and 0.9711 and 0.2523 LSB with high passives at ff. The bench's CPU time did not change: run side by side at tt it took 373.5 s after and 382.4 s before, and the decks accepted the same number of time points within 0.02 %.

The spur and loop benches were not run at the crossings. The vco bench's CI rows and the logic bench's crossing cases hold the oscillator and the logic there, and the loop's own rows stand at tt, ss and ff alone.

## Model bench

The model bench fits the loop model from the block decks at the crossing and takes the loop's figures from the model, so every figure in this section is the model's, fitted on the schematic. It was run once at each crossing on commit 5e35570, outside CI, with one command a crossing, `make crossing-set-cold` (and -hot, -low, -high). The command runs `env -u EVENT -u NOISE_WORDS NFRAC=8.825 signoff sim signoff/tonra.toml model OPTIONS -j 1 --out build/crossings/model/NAME` with the crossing's options of the Makefile, writes the run's command and commit beside it, and then writes the logic bench's set for the crossing from the run's fitted parameter file with scripts/crossing_params.sh. `make -j 2 crossing-sets` runs all four, two at a time. The runs at the two passive crossings name the commit "with local changes", which were the sets that the first two runs had written and which the model bench does not read. The runs were made on 2026-12-21, two at a time, and each took 6.6 to 7.4 CPU minutes.

These runs are the first record of the loop at the crossings, and they were made on the present design. The oscillator (the gate filter's bypass held while the loop is parked), the detector's steering drivers and the gain calibration's count (a half-period count, CAL_WINDOW 136) were being changed at the same time, so the figures must be taken again on the final design with the same four commands, which also rewrite the four sets.

| figure | limit | slow and cold | fast and hot | slow, low passives | fast, high passives | ss corner |
|---|---|---|---|---|---|---|
| bandwidth_min_mhz | at least 18 | 16.1578 (missed) | 23.1754 | 19.1263 | 24.3004 | 18.8372 |
| bandwidth_max_mhz | at most 32 | 25.8475 | 26.7029 | 26.4903 | 26.3832 | 27.7854 |
| phase_margin_deg | at least 55 | 61.3796 | 61.4159 | 56.9502 | 62.0129 | 59.9176 |
| cold_start_us | at most 2 | 1.810 | 1.756 | 1.746 | 1.832 | 1.828 |
| relock_ns | at most 400 | 290 | 216 | 225 | 251 | 298 |
| jitter_ps | at most 5 (stretch 3.5) | 2.913 | 2.842 | 2.585 | 3.874 (stretch missed) | 2.527 |
| coarse code | | 2 | 0 | 0 | 3 | 2 |
| band at NFRAC 8.0, 8.825, 9.6 | | 7, 9, 11 | 1, 5, 8 | 4, 8, 10 | 6, 8, 10 | 6, 9, 11 |
| gain code over the words | | 2 | 2 and 3 | 3 and 4 | 0 | 3 and 4 |
| cpu_s | | 433.6 | 399.0 | 403.0 | 441.8 | 395.8 |

The ss column is the same bench at the plain ss corner on the same commit (`env -u EVENT -u NOISE_WORDS NFRAC=8.825 signoff sim signoff/tonra.toml model --corner ss -j 1 --out build/runs/model-ss`). Its bandwidth_min_mhz, phase_margin_deg, cold_start_us and relock_ns are those that the datasheet gives at ss from the CI run of commit 2515cb3, so the mended start of the band decks (see Failures) leaves the corners' figures unchanged. The bands and gain codes are those that the model's cold start picks at each word of the figures run.

Every figure but two is met. At the slow and cold crossing the lowest bandwidth is 16.16 MHz, at NFRAC 9.6 with vctrl at the window's high end in band 11 (coarse code 2, gain code 2). Its lock points give 22.69 MHz at the least and the window's low ends 24.17 MHz. At the fast crossing with high passives the jitter estimate is 3.874 ps, within the 5 ps row but over the 3.5 ps stretch goal. Both are under Failures. Code 3, which raises the control gain 1.5 times, is chosen at the fast crossing with high passives alone, and its bandwidths there lie from 24.30 to 26.38 MHz.

The four commands were run again on commit 1e91658 (`make -j 4 crossing-sets`, 2026-12-22), with the gate filter's bypass held while the loop is parked, the tracking cell's 24-fin hold gate and the half-period gain calibration in place, and the detector's steering drivers not yet changed. The sets in tests/cases come from these runs.

| figure | limit | slow and cold | fast and hot | slow, low passives | fast, high passives |
|---|---|---|---|---|---|
| bandwidth_min_mhz | at least 18 | 16.1866 (missed) | 23.8867 | 19.3398 | 24.3881 |
| bandwidth_max_mhz | at most 32 | 25.8298 | 26.7776 | 26.6498 | 26.6326 |
| phase_margin_deg | at least 55 | 61.3662 | 61.4657 | 56.9573 | 61.9537 |
| cold_start_us | at most 2 | 1.876 | 1.754 | 1.748 | 1.874 |
| relock_ns | at most 400 | 309 | 216 | 228 | 243 |
| jitter_ps | at most 5 (stretch 3.5) | 2.820 | 2.841 | 2.464 | 3.754 (stretch missed) |
| coarse code | | 2 | 0 | 0 | 3 |
| band at NFRAC 8.0, 8.825, 9.6 | | 7, 9, 11 | 1, 5, 7 | 4, 7, 10 | 6, 8, 10 |
| gain code over the words | | 2 | 3 | 3 and 4 | 0 |
| cpu_s | | 477.1 | 440.0 | 434.3 | 491.4 |

The finer calibration leaves the slow and cold crossing's lowest bandwidth where it was, because that figure is set by the oscillator's gain at the window's high end and not by the code's resolution.

### The logic bench's sets

Each crossing set is now the model bench's fitted parameter file of its crossing, whole: its detector current, gain ratios, offset and INL, its calibration steps, filter, band table of five points a band and coarse points. Its first comment lines name scripts/crossing_params.sh, the run's command and commit, and the point of the run's header. Before, the sets carried the typical set's detector current, calibration steps and filter (207.3 uA, 0.44291 and 0.26298 V at gain code 3, 1.6 kohm, 35 pF and 1.2 pF).

| set | pd_current (uA) | cal_step at code 3 (V) | vpre (V) | filter R, C1, C2 |
|---|---|---|---|---|
| slow_cold | 166.2 | 0.42689, 0.24587 | 0.33242 | 1.92 kohm, 42 pF, 1.44 pF |
| fast_hot | 236.5 | 0.41607, 0.25457 | 0.33331 | 1.28 kohm, 28 pF, 0.96 pF |
| ss_passives_low | 206.7 | 0.41383, 0.25448 | 0.33033 | 1.28 kohm, 28 pF, 0.96 pF |
| ff_passives_high | 179.7 | 0.45854, 0.28222 | 0.36835 | 1.92 kohm, 42 pF, 1.44 pF |

The logic bench's crossing case now also checks every word's gain code against the code that the set's own calibration steps ask for, as the cold-start cases do on the typical set. `tonra-logic-bench tests/cases/tonra_tt.params` with the four sets (commit 30e5ea0) passes every crossing case. Only the gain case at 0.70 of nominal I x R on the typical set misses, as listed in signoff/pending.

| set | coarse code | gain code picked | wanted code | slowest cold start (us) |
|---|---|---|---|---|
| slow_cold | 2 | 2 | 2.03 to 2.32 | 1.810 |
| fast_hot | 0 | 3 | 2.66 to 2.81 | 1.768 |
| ss_passives_low | 0 | 3 and 4 | 3.44 to 3.70 | 1.746 |
| ff_passives_high | 3 | 0 | -0.03 to 0.29 | 1.832 |

At the fast crossing with high passives the calibration asks for the bottom of its range, and a wanted code 0.47 lower would raise the range flag.

## Runs

Every run is listed, the failed ones too. A run given --at judges the vco bench's own crossing rows at its own point as well, so each vco run below counts the range and overlap figures three times.

| bench | crossing | commit | command options | CPU (min) | result |
|---|---|---|---|---|---|
| div | slow and cold | 0920087 | `--corner ss --at temp=-40 --at vdd=0.665` | 11.0 | 8 rows met |
| div | fast and hot at low supply | 1adb293 | `--corner ff --at temp=125 --at vdd=0.665` | 11.5 | 8 rows met |
| div | slow, low passives | 0d9d02c | `--corner ss --at res_scale=0.8 --at cap_scale=0.8 --at temp=125 --at vdd=0.665` | 10.7 | 8 rows met |
| div | fast, high passives | de1118d | `--corner ff --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40 --at vdd=0.735` | 10.4 | 8 rows met |
| driver | none (ss corner) | 0920087 | `--corner ss` | 1.1 | 2 not measured, stopped, no ring edge in the first window |
| driver | slow and cold | 0920087 | `--corner ss --at temp=-40 --at vdd=0.665` | 1.1 | 2 not measured, stopped, no ring edge in the first window |
| driver | slow and cold | 0920087, driver bench mended without ck in its output | `--corner ss --at temp=-40 --at vdd=0.665` | 3.2 | 2 not measured, stopped, no ck column |
| driver | slow and cold | 0920087, driver bench of 0d9d02c | `--corner ss --at temp=-40 --at vdd=0.665` | 5.5 | 2 rows met |
| driver | fast and hot at low supply | 0d9d02c | `--corner ff --at temp=125 --at vdd=0.665` | 5.9 | 2 rows met |
| driver | slow, low passives | 77da7f1 | `--corner ss --at res_scale=0.8 --at cap_scale=0.8 --at temp=125 --at vdd=0.665` | 5.5 | 2 rows met |
| driver | fast, high passives | de1118d | `--corner ff --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40 --at vdd=0.735` | 4.7 | 2 rows met, band 15 (4.01 GHz) at both ends, nothing reaches 4.8 GHz |
| driver | none (ss corner) | de1118d | `--corner ss` | 4.7 | 2 rows met |
| driver | none (tt corner) | 2891488 | `--corner tt` | 4.7 | 2 rows met |
| driver | none (ff corner) | 2895bd9 | `--corner ff` | 4.4 | 2 rows met |
| driver | slow and cold | 2895bd9 | `--corner ss --at temp=-40 --at vdd=0.665` | 4.1 | 2 rows met |
| driver | fast and hot at low supply | 2895bd9 | `--corner ff --at temp=125 --at vdd=0.665` | 4.2 | 2 rows met |
| pdpi | slow and cold | 0920087 | `--corner ss --at temp=-40 --at vdd=0.665` | 17.2 | 1 row met |
| pdpi | fast and hot at low supply | 0d9d02c | `--corner ff --at temp=125 --at vdd=0.665` | 17.1 | 1 row met |
| pdpi | slow, low passives | 77da7f1 | `--corner ss --at res_scale=0.8 --at cap_scale=0.8 --at temp=125 --at vdd=0.665` | 15.2 | 1 row met |
| pdpi | fast, high passives | 77da7f1 | `--corner ff --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40 --at vdd=0.735` | 15.4 | 1 row met |
| pdpi | slow and cold | 2895bd9 | `--corner ss --at temp=-40 --at vdd=0.665` | 12.3 | 3 rows met |
| pdpi | fast and hot at low supply | 2895bd9 | `--corner ff --at temp=125 --at vdd=0.665` | 12.2 | 3 rows met |
| pdpi | slow and cold | a649f9a | `--corner ss --at temp=-40 --at vdd=0.665` | 9.8 | 4 rows met |
| pdpi | fast and hot at low supply | a649f9a | `--corner ff --at temp=125 --at vdd=0.665` | 9.3 | 3 rows met, pdpi_inl_rms missed (0.1555 LSB) |
| pdpi | slow, low passives | a649f9a | `--corner ss --at res_scale=0.8 --at cap_scale=0.8 --at temp=125 --at vdd=0.665` | 9.1 | 3 rows met, pdpi_inl_rms missed (0.2028 LSB) |
| pdpi | fast, high passives | a649f9a | `--corner ff --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40 --at vdd=0.735` | 10.3 | 2 rows met, pdpi_inl missed (0.9711 LSB), pdpi_inl_rms missed (0.2523 LSB) |
| pdpi | fast, high passives | e66fa91 | `--corner ff --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40 --at vdd=0.735` | 6.3 | 2 rows met, pdpi_inl missed (0.9711 LSB), pdpi_inl_rms missed (0.2523 LSB) |
| pdpi | slow and cold | c5f7991 | `--corner ss --at temp=-40 --at vdd=0.665` | 6.3 | 4 rows met |
| pdpi | fast and hot at low supply | c5f7991 | `--corner ff --at temp=125 --at vdd=0.665` | 6.0 | 4 rows met |
| pdpi | slow, low passives | c5f7991 | `--corner ss --at res_scale=0.8 --at cap_scale=0.8 --at temp=125 --at vdd=0.665` | 6.5 | 3 rows met, pdpi_inl_rms missed (0.1814 LSB) |
| pdpi | fast, high passives | c5f7991 | `--corner ff --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40 --at vdd=0.735` | 6.7 | 4 rows met |
| vco | slow, low passives | 0d9d02c | `--corner ss --at res_scale=0.8 --at cap_scale=0.8 --at temp=125 --at vdd=0.665` | 11.3 | 10 rows met, lock_over_temperature missed (-77.13 mV) |
| vco | slow, low passives | de1118d | `--corner ss --at res_scale=0.8 --at cap_scale=0.8 --at temp=125 --at vdd=0.665` | 8.3 | 10 rows met, lock_over_temperature missed (-30.85 mV) |
| vco | fast, high passives | 77da7f1 | `--corner ff --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40 --at vdd=0.735` | 5.3 | 11 not measured, stopped, no band covers 4.4 GHz |
| vco | fast, high passives | 2891488 | `--corner ff --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40 --at vdd=0.735` | 4.6 | 11 not measured, stopped, no band covers 4.4 GHz |
| model, NFRAC 8.0 | slow and cold | e66fa91 | `--corner ss --at temp=-40 --at vdd=0.665` | 1.6 (wall time) | 7 not measured, stopped, no operating point in band 6's deck |
| model | fast and hot at low supply | e66fa91, its jitter part with the ring start of 8cb0c06 | `--corner ff --at temp=125 --at vdd=0.665` | 7.0 | 7 rows met, the figures of the run at 5e35570 |
| model | slow and cold | 5e35570 | `--corner ss --at temp=-40 --at vdd=0.665` | 7.2 | 6 rows met, bandwidth_low missed (16.1578 MHz) |
| model | fast and hot at low supply | 5e35570 | `--corner ff --at temp=125 --at vdd=0.665` | 6.7 | 7 rows met |
| model | slow, low passives | 5e35570 | `--corner ss --at res_scale=0.8 --at cap_scale=0.8 --at temp=125 --at vdd=0.665` | 6.7 | 7 rows met |
| model | fast, high passives | 5e35570 | `--corner ff --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40 --at vdd=0.735` | 7.4 | 6 rows met, jitter_stretch missed (3.87404 ps) |
| model | none (ss corner) | 5e35570 | `--corner ss` | 6.6 | 7 rows met |
| model, NFRAC 8.0 | slow and cold | 5e35570 | `--corner ss --at temp=-40 --at vdd=0.665` | 7.1 | 6 rows met, bandwidth_low missed (16.1365 MHz) |

## Figures

Each table holds every figure that the bench printed, one column a run, with its commit where a crossing was run twice. A limit is shown where a row of the configuration holds the figure, and "met" or "missed" is the run's own verdict. "Not judged" marks a row that was added to the configuration after the run was made.

### div

| figure | limit | slow and cold | fast and hot | slow, low passives | fast, high passives |
|---|---|---|---|---|---|
| count_m8 | >= 7.99 and <= 8.01 | 8.0002 (met) | 8.0002 (met) | 8.0002 (met) | 8.0001 (met) |
| count_m9 | >= 8.99 and <= 9.01 | 8.9998 (met) | 8.9998 (met) | 8.9998 (met) | 8.9999 (met) |
| count_m10 | >= 9.99 and <= 10.01 | 10.0002 (met) | 10.0002 (met) | 10.0002 (met) | 10.0001 (met) |
| duty_h8_pct |  | 50.513 | 50.378 | 50.508 | 50.316 |
| duty_h9_pct |  | 50.164 | 50.125 | 50.217 | 50.063 |
| duty_h10_pct |  | 50.406 | 50.297 | 50.401 | 50.249 |
| count_m8_4g0 |  | 8.0004 | 8.0001 | 8.0001 | 8.0003 |
| count_m9_4g0 |  | 8.9999 | 8.9997 | 8.9995 | 8.9998 |
| count_m10_4g0 |  | 10.0004 | 10.0002 | 10.0003 | 10.0003 |
| skew_rise_ps | >= -2 and <= 2 | -0.571 (met) | -0.631 (met) | -0.741 (met) | -0.467 (met) |
| skew_fall_ps | >= -2 and <= 2 | -0.490 (met) | -0.444 (met) | -0.519 (met) | -0.363 (met) |
| skew_fbc_ps |  | 4.707 | 6.051 | 6.307 | 4.433 |
| fcnt_count |  | 24 | 24 | 24 | 24 |
| fcnt_expected |  | 24.0 | 24.0 | 24.0 | 24.0 |
| fcnt_count_again |  | 10 | 10 | 9 | 10 |
| fcnt_errors | <= 0 | 0 (met) | 0 (met) | 0 (met) | 0 (met) |
| wreg_ok | >= 1 | 1 (met) | 1 (met) | 1 (met) | 1 (met) |
| dyn_errors | <= 0 | 0 (met) | 0 (met) | 0 (met) | 0 (met) |
| div_power_mw |  | 0.0154128 | 0.0181875 | 0.0163319 | 0.0214862 |
| wreg_power_mw |  | 0.00589625 | 0.00821886 | 0.00736047 | 0.00772811 |
| fcnt_power_mw |  | 0.00675936 | 0.00755361 | 0.00696253 | 0.00894176 |
| fcnt_idle_power_mw |  | 4.36547e-06 | 4.10588e-05 | 2.52201e-05 | -6.99867e-10 |

### driver

| figure | limit | slow and cold (0920087) | slow and cold (2895bd9) | fast and hot (0d9d02c) | fast and hot (2895bd9) | slow, low passives (77da7f1) | fast, high passives (de1118d) |
|---|---|---|---|---|---|---|---|
| transition_ps | <= 25 | 15.29 (met) | 15.29 (met) | 9.53 (met) | 9.53 (met) | 15.11 (met) | 8.41 (met) |
| duty_pct | >= 45 and <= 55 | 51.73 (met) | 51.84 (met) | 50.78 (met) | 50.82 (met) | 51.59 (met) | 50.52 (met) |
| power_mw |  | 0.2088 | 0.2145 | 0.1910 | 0.1911 | 0.1778 | 0.2334 |

### pdpi

The pdpi figures are those of the runs at commit c5f7991, on the detector with cascoded tails and sized steering drivers (see the note on the INL rms and the cascoded tails and the design note on the steering gate drivers). The runs at commit a649f9a, with one-fin drivers, are summed up under Block benches on the final ring, and the earlier pdpi runs, listed under Runs, were made on the detector before the cascodes and gave an INL rms of 0.19 to 0.25 LSB at every crossing.

| figure | limit | slow and cold | fast and hot | slow, low passives | fast, high passives |
|---|---|---|---|---|---|
| out_min_lo |  | 0.2070 | 0.2063 | 0.1999 | 0.2150 |
| out_max_lo |  | 0.2367 | 0.2557 | 0.2450 | 0.2465 |
| dmy_min_lo |  | 0.2104 | 0.2132 | 0.2064 | 0.2159 |
| dmy_max_lo |  | 0.2499 | 0.2819 | 0.2730 | 0.2520 |
| out_min_hi |  | 0.4610 | 0.4417 | 0.4524 | 0.4511 |
| out_max_hi |  | 0.4909 | 0.4923 | 0.5001 | 0.4826 |
| dmy_min_hi |  | 0.4537 | 0.4312 | 0.4322 | 0.4471 |
| dmy_max_hi |  | 0.4989 | 0.5027 | 0.5027 | 0.4817 |
| vds_tail_min |  | 0.0956 | 0.1023 | 0.0978 | 0.0932 |
| ripple_pp_mv |  | 30.0 | 50.6 | 47.7 | 31.5 |
| power_mw |  | 1.836 | 2.515 | 2.406 | 2.105 |
| inl_matched_lo_lsb |  | 0.0454 | 0.1306 | 0.1980 | 0.0346 |
| dnl_matched_lo_lsb |  | 0.0551 | 0.0745 | 0.0646 | 0.0552 |
| inl_rms_matched_lo_lsb |  | 0.0299 | 0.0914 | 0.1404 | 0.0227 |
| lsb_lo_ua |  | -2.2671 | -3.1908 | -2.7132 | -2.4555 |
| inl_matched_hi_lsb |  | 0.1103 | 0.0446 | 0.0693 | 0.0133 |
| dnl_matched_hi_lsb |  | 0.0384 | 0.0223 | 0.0330 | 0.0098 |
| inl_rms_matched_hi_lsb |  | 0.0771 | 0.0311 | 0.0489 | 0.0054 |
| lsb_hi_ua |  | -2.3095 | -3.3161 | -2.9063 | -2.4887 |
| inl_matched_lsb |  | 0.1103 | 0.1306 | 0.1980 | 0.0346 |
| inl_lsb | <= 0.5 | 0.2060 (met) | 0.2317 (met) | 0.2777 (met) | 0.1292 (met) |
| dnl_lsb |  | 0.1584 | 0.1803 | 0.1553 | 0.1687 |
| inl_rms_lsb | <= 0.15 | 0.1158 (met) | 0.1332 (met) | 0.1814 (missed) | 0.0589 (met) |
| parked_current_ua | <= 1.0 | 0.233 (met) | 0.293 (met) | 0.338 (met) | 0.174 (met) |
| preset_hold_mv | <= 5 | 1.81 (met) | 2.44 (met) | 1.77 (met) | 2.08 (met) |
| preset_hold_c1_mv |  | 2.11 | 0.18 | 0.26 | 0.81 |
| preset_error_20ns_mv |  | 17.63 | 2.90 | 3.80 | 11.84 |
| preset_r_ohm |  | 227 | 181 | 211 | 194 |
| cpu_s |  | 379.4 | 361.8 | 388.6 | 399.1 |

The pdpi bench also prints the detector's mean output current (uA) at every weight code, at the low end (lo) and the high end (hi) of the control window.

| code | slow and cold lo | slow and cold hi | fast and hot lo | fast and hot hi | slow, low passives lo | slow, low passives hi | fast, high passives lo | fast, high passives hi |
|---|---|---|---|---|---|---|---|---|
| 0 | 14.348 | 6.932 | 12.681 | -0.588 | 16.746 | -2.322 | 7.350 | 4.996 |
| 1 | 12.023 | 4.712 | 9.393 | -3.830 | 13.903 | -5.133 | 4.856 | 2.502 |
| 2 | 9.711 | 2.447 | 6.075 | -7.142 | 11.034 | -8.023 | 2.358 | -0.008 |
| 3 | 7.446 | 0.184 | 2.820 | -10.436 | 8.230 | -10.900 | -0.096 | -2.489 |
| 4 | 5.188 | -2.089 | -0.415 | -13.732 | 5.456 | -13.780 | -2.546 | -4.969 |
| 5 | 2.927 | -4.376 | -3.640 | -17.033 | 2.698 | -16.668 | -4.998 | -7.451 |
| 6 | 0.666 | -6.673 | -6.857 | -20.340 | -0.047 | -19.563 | -7.450 | -9.935 |
| 7 | -1.595 | -8.979 | -10.064 | -23.653 | -2.779 | -22.465 | -9.902 | -12.420 |
| 8 | -3.857 | -11.294 | -13.262 | -26.970 | -5.497 | -25.375 | -12.354 | -14.906 |
| 9 | -6.120 | -13.616 | -16.449 | -30.292 | -8.201 | -28.290 | -14.805 | -17.393 |
| 10 | -8.381 | -15.945 | -19.624 | -33.617 | -10.889 | -31.211 | -17.256 | -19.881 |
| 11 | -10.539 | -18.296 | -22.577 | -36.984 | -13.427 | -34.151 | -19.576 | -22.347 |
| 12 | -12.903 | -20.619 | -25.935 | -40.279 | -16.218 | -37.067 | -22.158 | -24.860 |
| 13 | -15.161 | -22.963 | -29.068 | -43.615 | -18.858 | -40.000 | -24.605 | -27.350 |
| 14 | -17.303 | -25.319 | -32.117 | -46.986 | -21.429 | -42.949 | -27.057 | -29.826 |
| 15 | -19.673 | -27.663 | -35.288 | -50.297 | -24.082 | -45.879 | -29.497 | -32.332 |
| 16 | -21.925 | -30.020 | -38.371 | -53.645 | -26.666 | -48.824 | -31.939 | -34.823 |

### vco

| figure | limit | slow, low passives (0d9d02c) | slow, low passives (de1118d) | fast, high passives (77da7f1) | fast, high passives (2891488) |
|---|---|---|---|---|---|
| gain_ratio_c0 |  | 0.7351 | 0.7351 | 0.6254 | 0.6254 |
| gain_ratio_c1 |  | 0.8396 | 0.8396 | 0.7477 | 0.7477 |
| gain_ratio_c2 |  | 0.9339 | 0.9339 | 0.8819 | 0.8819 |
| gain_ratio_c3 |  | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| gain_ratio_c4 |  | 1.2012 | 1.2012 | 1.2141 | 1.2141 |
| gain_ratio_c5 |  | 1.3029 | 1.3029 | 1.4488 | 1.4489 |
| gain_ratio_c6 |  | 1.3801 | 1.3801 | 1.7050 | 1.7050 |
| gain_ratio_c7 |  | 1.4284 | 1.4284 | 1.9289 | 1.9290 |
| gain_r |  | 1.0996 | 1.0996 | 1.1746 | 1.1746 |
| gain_step_min |  | 1.0350 | 1.0350 | 1.1314 | 1.1314 |
| gain_step_max |  | 1.2012 | 1.2012 | 1.2141 | 1.2141 |
| tail_ua |  | 12.138 | 12.138 | 10.257 | 10.256 |
| load_ua |  | 12.441 | 12.441 | 10.262 | 10.262 |
| ring_source_ma |  | 1.1938 | 1.1409 | 0.6721 | 0.6721 |
| bias_power_mw |  | 1.4855 | 1.6080 | 1.3665 | 1.8209 |
| vpre_v |  | 0.3303 | 0.3303 | 0.3684 | 0.3684 |
| cal_up_c0_mv |  | 55.31 | 55.31 | 51.92 | 56.31 |
| cal_down_c0_mv |  | 51.55 | 51.55 | 50.19 | 54.42 |
| cal_up_c1_mv |  | 63.88 | 63.88 | 62.16 | 67.40 |
| cal_down_c1_mv |  | 58.88 | 58.88 | 59.83 | 64.86 |
| cal_up_c2_mv |  | 71.76 | 71.76 | 73.38 | 79.54 |
| cal_down_c2_mv |  | 65.47 | 65.47 | 70.33 | 76.22 |
| cal_up_c3_mv |  | 77.37 | 77.37 | 83.23 | 90.20 |
| cal_down_c3_mv |  | 70.06 | 70.06 | 79.51 | 86.14 |
| cal_up_c4_mv |  | 94.66 | 94.66 | 100.98 | 109.36 |
| cal_down_c4_mv |  | 83.73 | 83.73 | 95.96 | 103.92 |
| cal_up_c5_mv |  | 103.44 | 103.44 | 120.18 | 130.00 |
| cal_down_c5_mv |  | 90.33 | 90.33 | 113.75 | 123.10 |
| cal_up_c6_mv |  | 110.08 | 110.08 | 140.53 | 151.69 |
| cal_down_c6_mv |  | 95.16 | 95.16 | 132.83 | 143.63 |
| cal_up_c7_mv |  | 114.21 | 114.21 | 157.43 | 169.40 |
| cal_down_c7_mv |  | 98.08 | 98.08 | 149.18 | 161.11 |
| mismatch_tail_pct |  | 1.440 | 1.440 | 4.651 | 4.651 |
| mismatch_load_pct |  | 2.889 | 2.219 | 4.967 | 4.967 |
| mismatch_ring_pct |  | 0.633 | 0.677 | 3.945 | 3.945 |
| bias_mismatch_pct | <= 5 | 2.889 (met) | 2.219 (met) | 4.967 (not judged, the bench stopped) | 4.967 (not judged, the bench stopped) |
| ring_slowest_seed |  | 2 | 2 | 2 | 2 |
| ring_fastest_seed |  | 6 | 6 | 6 | 6 |
| ring_slowest_pct |  | -0.633 | -0.677 | -3.945 | -3.945 |
| ring_fastest_pct |  | 0.558 | 0.602 | 3.433 | 3.433 |
| overlap_pct | >= 30 | 53.34 (met) | 57.69 (met) |  |  |
| power_mw |  | 0.9242 | 0.8908 |  |  |
| preset_band |  | 6 | 6 |  |  |
| preset_vctrl |  | 0.3836 | 0.3762 |  |  |
| fmin_matched_ghz |  | 3.4998 | 3.5267 |  |  |
| fmax_matched_ghz |  | 6.2311 | 6.1037 |  |  |
| fmin_seed_ghz |  | 3.5113 | 3.5390 |  |  |
| fmax_seed_ghz |  | 6.2181 | 6.0898 |  |  |
| fmin_ghz | <= 4.0 | 3.5113 (met) | 3.5390 (met) |  |  |
| fmax_ghz | >= 4.8 | 6.2181 (met) | 6.0898 (met) |  |  |
| drift_margin_mv | >= 0 | -77.13 (missed) | -30.85 (missed) |  |  |
| drift_vctrl_mv |  | 146.27 | 100.24 |  |  |
| drift_freq_pct |  | 3.865 | 3.059 |  |  |
| drift_worst_target_ghz |  | 4.690 | 4.660 |  |  |
| drift_worst_band |  | 8 | 8 |  |  |
| vco_settling_pct |  | 0.0147 | 0.0166 |  |  |

The vco bench also prints the frequency (GHz) and the gain (GHz/V) of every band at the low end of the usable window (lo), at vpre (pre) and at the high end (hi).

Slow, low passives, commit 0d9d02c:

| band | f_lo (GHz) | f_pre (GHz) | f_hi (GHz) | kvco_lo (GHz/V) | kvco_pre (GHz/V) | kvco_hi (GHz/V) |
|---|---|---|---|---|---|---|
| 0 | 3.7762 | 3.6329 | 3.4998 | -1.1680 | -1.0881 | -1.0082 |
| 1 | 3.9025 | 3.7512 | 3.6179 | -1.2633 | -1.1206 | -0.9780 |
| 2 | 4.0421 | 3.8904 | 3.7488 | -1.2343 | -1.1544 | -1.0744 |
| 3 | 4.1768 | 4.0168 | 3.8754 | -1.3327 | -1.1866 | -1.0405 |
| 4 | 4.3249 | 4.1644 | 4.0151 | -1.3088 | -1.2198 | -1.1307 |
| 5 | 4.4689 | 4.2998 | 4.1500 | -1.4083 | -1.2556 | -1.1030 |
| 6 | 4.6241 | 4.4543 | 4.2965 | -1.3845 | -1.2899 | -1.1953 |
| 7 | 4.7794 | 4.6002 | 4.4425 | -1.4952 | -1.3262 | -1.1572 |
| 8 | 4.9447 | 4.7658 | 4.5997 | -1.4595 | -1.3583 | -1.2571 |
| 9 | 5.1095 | 4.9211 | 4.7544 | -1.5691 | -1.3981 | -1.2270 |
| 10 | 5.2865 | 5.0977 | 4.9220 | -1.5377 | -1.4349 | -1.3320 |
| 11 | 5.4611 | 5.2624 | 5.0867 | -1.6551 | -1.4740 | -1.2929 |
| 12 | 5.6499 | 5.4516 | 5.2667 | -1.6150 | -1.5088 | -1.4026 |
| 13 | 5.8345 | 5.6259 | 5.4411 | -1.7364 | -1.5487 | -1.3610 |
| 14 | 6.0359 | 5.8272 | 5.6327 | -1.6987 | -1.5874 | -1.4761 |
| 15 | 6.2311 | 6.0121 | 5.8179 | -1.8218 | -1.6270 | -1.4321 |

Slow, low passives, commit de1118d:

| band | f_lo (GHz) | f_pre (GHz) | f_hi (GHz) | kvco_lo (GHz/V) | kvco_pre (GHz/V) | kvco_hi (GHz/V) |
|---|---|---|---|---|---|---|
| 0 | 3.8157 | 3.6655 | 3.5267 | -1.2273 | -1.1380 | -1.0488 |
| 1 | 3.9368 | 3.7786 | 3.6393 | -1.3203 | -1.1710 | -1.0216 |
| 2 | 4.0703 | 3.9114 | 3.7651 | -1.2997 | -1.2016 | -1.1035 |
| 3 | 4.1986 | 4.0314 | 3.8848 | -1.3983 | -1.2355 | -1.0726 |
| 4 | 4.3395 | 4.1721 | 4.0176 | -1.3684 | -1.2672 | -1.1659 |
| 5 | 4.4748 | 4.2992 | 4.1446 | -1.4654 | -1.3002 | -1.1351 |
| 6 | 4.6220 | 4.4463 | 4.2828 | -1.4316 | -1.3355 | -1.2395 |
| 7 | 4.7674 | 4.5816 | 4.4191 | -1.5536 | -1.3711 | -1.1886 |
| 8 | 4.9224 | 4.7381 | 4.5659 | -1.4998 | -1.4035 | -1.3073 |
| 9 | 5.0754 | 4.8812 | 4.7096 | -1.6186 | -1.4399 | -1.2613 |
| 10 | 5.2402 | 5.0461 | 4.8651 | -1.5790 | -1.4765 | -1.3740 |
| 11 | 5.4003 | 5.1968 | 5.0166 | -1.6945 | -1.5110 | -1.3274 |
| 12 | 5.5751 | 5.3714 | 5.1821 | -1.6602 | -1.5471 | -1.4340 |
| 13 | 5.7432 | 5.5298 | 5.3408 | -1.7771 | -1.5845 | -1.3920 |
| 14 | 5.9274 | 5.7142 | 5.5155 | -1.7352 | -1.6214 | -1.5076 |
| 15 | 6.1037 | 5.8798 | 5.6823 | -1.8660 | -1.6590 | -1.4520 |

Fast, high passives, commit 77da7f1:

| band | f_lo (GHz) | f_pre (GHz) | f_hi (GHz) | kvco_lo (GHz/V) | kvco_pre (GHz/V) | kvco_hi (GHz/V) |
|---|---|---|---|---|---|---|
| 0 | 2.1774 | 2.0346 | 1.8995 | -1.2437 | -1.1776 | -1.1116 |
| 1 | 2.2673 | 2.1149 | 1.9782 | -1.3572 | -1.2249 | -1.0927 |
| 2 | 2.3712 | 2.2173 | 2.0699 | -1.3328 | -1.2766 | -1.2205 |
| 3 | 2.4707 | 2.3068 | 2.1587 | -1.4558 | -1.3221 | -1.1884 |
| 4 | 2.5851 | 2.4181 | 2.2597 | -1.4512 | -1.3790 | -1.3068 |
| 5 | 2.6960 | 2.5178 | 2.3578 | -1.5864 | -1.4329 | -1.2795 |
| 6 | 2.8201 | 2.6402 | 2.4689 | -1.5618 | -1.4880 | -1.4143 |
| 7 | 2.9436 | 2.7513 | 2.5789 | -1.7137 | -1.5453 | -1.3769 |
| 8 | 3.0831 | 2.8888 | 2.7040 | -1.6855 | -1.6062 | -1.5269 |
| 9 | 3.2204 | 3.0127 | 2.8253 | -1.8463 | -1.6742 | -1.5020 |
| 10 | 3.3750 | 3.1649 | 2.9649 | -1.8234 | -1.7378 | -1.6522 |
| 11 | 3.5288 | 3.3048 | 3.1020 | -1.9878 | -1.8082 | -1.6286 |
| 12 | 3.7021 | 3.4758 | 3.2586 | -1.9555 | -1.8792 | -1.8030 |
| 13 | 3.8739 | 3.6313 | 3.4128 | -2.1582 | -1.9538 | -1.7493 |
| 14 | 4.0691 | 3.8244 | 3.5896 | -2.1157 | -2.0318 | -1.9478 |
| 15 | 4.2619 | 4.0002 | 3.7646 | -2.3282 | -2.1071 | -1.8859 |

Fast, high passives, commit 2891488:

| band | f_lo (GHz) | f_pre (GHz) | f_hi (GHz) | kvco_lo (GHz/V) | kvco_pre (GHz/V) | kvco_hi (GHz/V) |
|---|---|---|---|---|---|---|
| 0 | 2.1774 | 2.0352 | 1.8994 | -1.2326 | -1.1776 | -1.1227 |
| 1 | 2.2677 | 2.1151 | 1.9782 | -1.3604 | -1.2269 | -1.0934 |
| 2 | 2.3710 | 2.2173 | 2.0698 | -1.3279 | -1.2763 | -1.2248 |
| 3 | 2.4708 | 2.3066 | 2.1586 | -1.4614 | -1.3229 | -1.1844 |
| 4 | 2.5851 | 2.4183 | 2.2604 | -1.4504 | -1.3756 | -1.3009 |
| 5 | 2.6962 | 2.5179 | 2.3576 | -1.5878 | -1.4345 | -1.2812 |
| 6 | 2.8203 | 2.6400 | 2.4687 | -1.5673 | -1.4899 | -1.4125 |
| 7 | 2.9438 | 2.7518 | 2.5790 | -1.7091 | -1.5456 | -1.3821 |
| 8 | 3.0828 | 2.8887 | 2.7035 | -1.6836 | -1.6071 | -1.5306 |
| 9 | 3.2200 | 3.0128 | 2.8258 | -1.8413 | -1.6707 | -1.5001 |
| 10 | 3.3747 | 3.1647 | 2.9647 | -1.8215 | -1.7371 | -1.6527 |
| 11 | 3.5279 | 3.3045 | 3.1020 | -1.9822 | -1.8047 | -1.6272 |
| 12 | 3.7022 | 3.4753 | 3.2586 | -1.9661 | -1.8799 | -1.7936 |
| 13 | 3.8735 | 3.6313 | 3.4129 | -2.1532 | -1.9517 | -1.7502 |
| 14 | 4.0693 | 3.8253 | 3.5896 | -2.1027 | -2.0329 | -1.9632 |
| 15 | 4.2620 | 4.0007 | 3.7645 | -2.3214 | -2.1085 | -1.8956 |

## Failures

### Driver bench before the ring had settled

At commit 0920087 the driver bench stopped at the slow and cold crossing with no ring edge in its first window (band 15, 6.5 to 7.5 ns), and it stopped in the same way at the plain ss corner. The bias of commit cb94b3c, with devices four to sixteen times larger, settles much later after the supply ramp, and the ring's first full swing came at 10.5 ns at the crossing and at 9.9 ns at ss. The driver block itself was not at fault.

The driver bench now opens its first window at 20 ns, as the vco bench does, and fails unless the ring's frequency over the nanosecond before the first window of each deck lies within 0.5 % of that window's (commit 0d9d02c). The driver then met both rows at all four crossings and at the plain tt, ss and ff corners. No crossing row was added, because the plain ss corner fails the same way and holds the mended bench in CI on every run.

The first mended run stopped because the driver decks did not write ck, which the settling check reads, so ck was added to their output before the commit.

### Oscillator range with high passives at ff

At ff with resistors and capacitors at +20 % (commit 77da7f1), no band reaches 4.4 GHz. Band 15 runs at 4.26 GHz at the low end of the control window (0.232 V), 4.00 GHz at vpre and 3.76 GHz at the high end (0.468 V), and band 0 at 2.03 GHz at vpre. The vco bench stops there, so its range, overlap, drift and bias rows are not measured. The driver bench's band search at commit de1118d, whose oscillator and bias files are those of 77da7f1, again found band 15 at 4.01 GHz at vpre, so its figures at this crossing cover 4.0 GHz alone. The vco bench at commit 2891488, with the later bias (its preset ladder and calibration steps changed), stops in the same way with band 15 at 4.26, 4.00 and 3.76 GHz. The bias mismatch figure printed before the stop is 4.967 % against the 5 % limit, the closest of any run.

The ring source current falls faster than the bias resistor rises, and it is lower where the thresholds are low. The bias operating-point deck of the vco bench, run alone on the cells of commit 77da7f1 with only the model file, temperature, supply and scales changed, gives these currents at gain code 3:

| process | vdd (V) | temp (°C) | res_scale | ring source (mA) | detector tail (uA) |
|---|---|---|---|---|---|
| tt | 0.70 | 25 | 1.0 | 1.032 | 12.09 |
| ss | 0.665 | 125 | 1.2 | 0.838 | 9.22 |
| ss | 0.665 | -40 | 1.2 | 0.946 | 10.16 |
| ff | 0.735 | -40 | 0.8 | 1.224 | 15.75 |
| ff | 0.735 | -40 | 1.0 | 0.884 | 12.44 |
| ff | 0.735 | -40 | 1.2 | 0.672 | 10.26 |

cap_scale leaves these currents unchanged. At ff a resistor 20 % above nominal takes 24 % off the ring source, and the ring then runs on less current than at the ss corner, with the band bank capacitors 20 % larger. The coarse code mends this case. The logic picks code 3 at this crossing, and the bands cover 3.023 to 6.107 GHz (see Oscillator with the coarse code).

### Drift of a locked loop with low passives at ss

At ss with resistors and capacitors at -20 %, the vco bench meets range, overlap and bias mismatch but misses its lock-over-temperature row (at least 0 mV). At commit 0d9d02c the least distance of vctrl to the usable window was -77.13 mV, and at commit de1118d, after the bias was re-centred, it was -30.85 mV. In the second run a loop locked at 125 °C near 4.66 GHz in band 8 needs vctrl to move 100.24 mV at -40 °C with no band change, for a 3.06 % frequency drift, and leaves the window. The row holds the temperature compensation of the oscillator (review of the first loop, finding R3-1), and the oscillator and the bias are not mended here, so the case stays listed. The vco bench was not run at the plain ss corner in this work, so whether the low passives make the drift worse is not known from these runs. With the coarse code the logic picks code 0 at this crossing, and the margin is 109.86 mV (78.61 mV less the tracking cell's worst offset), in band 4 near 4.0 GHz with a 2.0 % drift (commit 3a674bc). Why code 0 drifts less was not run down.

### Interpolator INL rms at 0.665 V and 125 °C

At the fast and hot crossing and at the slow, low-passives crossing, both at 0.665 V and 125 °C, the worst INL rms was 0.1555 and 0.2028 LSB with one-fin steering drivers (commit a649f9a), and it is 0.1332 and 0.1814 LSB with the sized drivers (commit c5f7991), against the 0.15 LSB row. Seed 7 at the low end of the window is the worst in all four runs. The matched transfer at the low end carries most of it (0.091 and 0.140 LSB). There dmy's mean rises by about 30 mV from code 0 to code 16 while out's is held, because the buffer carries the dmy leg's change of mean current and does not follow out's 1 GHz ripple. The on steering switch, with only 65 to 73 mV of vds at 125 °C, passes this to the tail. In copies of the transfer deck at the slow crossing with low passives, dmy forced onto out gave 0.033 LSB matched and 0.060 LSB over the seeds, and a buffer of twice the width and current 0.124 and 0.160 LSB. Wider feedback switches and a stiffer vcas gained at most 0.014 LSB, and a lower vcas made the seeds worse. The slow crossing with low passives stays listed, and the attempts are in the design note on the steering gate drivers.

### Interpolator INL with high passives at ff

At ff with resistors and capacitors at +20 %, one unit in six of the ten seeds switched a code late with one-fin steering drivers (commit a649f9a). The INL reached 0.9711 LSB (seed 5, unit 11, high end) against the 0.5 LSB row, and the INL rms 0.2523 LSB. The late units were unit 0 of seed 3, unit 13 of seed 4, unit 11 of seed 5, unit 3 of seed 7, units 1 and 6 of seed 9 and unit 10 of seed 10. Unit 11's b-side gate under seed 5 took 0.88 ns to reach vcas, because its one-fin pull-up is driven by vcas alone and its offset was 2.4 sigma, and the unit had no path while its a-side gate was already off. With 4-fin pull-ups the slowest gate rises in 0.11 ns, and the crossing reads pdpi_inl 0.1292 LSB and pdpi_inl_rms 0.0589 LSB (commit c5f7991, see the design note on the steering gate drivers).

### Model bench band deck with no operating point, slow and cold

At the slow and cold crossing the model bench stopped in the deck of band 6 (tune06.sp), so it printed no model row (`NFRAC=8.0 signoff sim signoff/tonra.toml model --corner ss --at temp=-40 --at vdd=0.665 -j 1`, commit e66fa91). ngspice found no operating point: Newton, gmin stepping and source stepping failed, and the transient operating point stopped with the time step too small at the initial time point, at xvco.enb, with every node NaN. The decks before it in that run (the four coarse decks and bands 0 to 5) had converged, each only after gmin stepping.

The band and coarse decks start from the ring's synthetic snapshot (one stage in mid-swing, the others at the rails, the buffer's latch set to match), which left the gate filter's bypass logic free. The operating point then had to resolve the ramp node, whose only feed is the 2 uA ramp source with its clear device off, and the nor and the wide bypass gate behind it. The jitter part's sensitivity deck already held that logic for this reason. The snapshot now holds it too, as it stands once settled after enable (ramp at vdd, the nor's output low, the bypass open), for every deck that starts from it (commit 8cb0c06). Nothing in the circuit changed. The same state is reached where the free start had converged. Bands 0 to 5 and the coarse points of the run on commit 5e35570 at this crossing agree with those of the failed run within 3.3e-7 at every point (band 0 at 0.223 V 3.099057 GHz in both).

With the held start, every deck of the model bench converged at the four crossings and at ss (38 decks a run, none with a failed step). The failed command, rerun on commit 5e35570, ran to its figures. Most decks still need gmin stepping.

A band deck's first window (6 to 7 ns, vctrl at the window's low end) does not see a settled ring. A copy of band 0's deck of the failed run with vctrl held at 0.223 V for 40 ns reads 3.0991 GHz there and 3.1018 to 3.1029 GHz from 10 to 39 ns, so the first point is about 0.1 % low. The same copy started from the final state of the coarse deck, a running ring, reads 3.1022 GHz in the first window. The band decks were left as they are, because the change would move every corner's band table, and the figures above carry that error.

### Bandwidth at the top of the control window, slow and cold

At ss, 0.665 V and -40 °C the bandwidth at the window's high end (vctrl 0.477 V) was 16.16 to 16.62 MHz at every word that can lock there, against the 18 MHz row. The oscillator's gain fell at the top of the window. In band 11 at code 2 it was 1.70 GHz/V between 0.287 and 0.350 V and 1.11 GHz/V between 0.414 and 0.477 V, 0.65 of it, against 1.77 and 1.53 GHz/V (0.86) at tt. The gain calibration measures the gain between its two steps around vpre (0.246 and 0.427 V at code 3) and picked gain code 2 here, so it could not see the top segment. The control device is a slvt pmos whose gate follows vctrl, and at the low supply and -40 °C it runs in weak inversion at 0.477 V.

The control source now has three times the fins with 10 % more degeneration, and the pass gate onto its gates 3 fins (commit 7a7e264). The model bench at this crossing reads bandwidth_min_mhz 20.2609 MHz. The state in which the loop reaches the window's top, the loop calibrated at the other end of the temperature range, the attempt and the checks at the corners and crossings are in the note on the bandwidth at the top of the control window.

### Jitter estimate with high passives at ff

At ff, 0.735 V and -40 °C with the passives at +20 % the jitter estimate is 3.874 ps, against 2.527 to 2.913 ps at the other crossings and at ss. The 5 ps row is met and the 3.5 ps stretch goal is missed. The lock point is at coarse code 3 and gain code 0, the largest ring current with the smallest detector current. The share of each source was not taken apart in this work.

## Runs not made

- The vco bench at the slow and cold and at the fast and hot crossings. Its own project rows run it there in CI.
- Any run of the oscillator or the bias after a fix for the high-passive case at ff, since none exists yet.
- The div bench after commit de1118d (its blocks did not change after commit 0920087), and the driver bench at the passive crossings with the bias of commit 63a7bc0 or later. The driver bench at the two temperature crossings was run again at commit 2895bd9, and the pdpi bench at all four at commit a649f9a, which holds the cascoded tails, and at commit c5f7991, which holds the sized steering drivers.
- No crossing row was added to the configuration, because the only case mended (the driver bench) fails in the same way at the plain ss corner.
- The model bench at tt and ff after the ring start was mended, and at the crossings at twice the wire loads. Only the ss corner was run.
- The loop and spur benches at any crossing.
