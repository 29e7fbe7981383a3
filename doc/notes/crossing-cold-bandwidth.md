# Bandwidth at the top of the control window, slow and cold

The ring's control source is a degenerated slvt pmos (Nctl with its coded parts a, b and c) whose gate follows vctrl. At ss, 0.665 V and -40 °C the usable window's top (0.477 V) leaves it little gate drive, and it runs in weak inversion there, where its transconductance falls with its current and the degeneration no longer sets the gain. Gain calibration measures the ring between its two steps around vpre (0.246 and 0.427 V at this crossing), so it does not see the top segment. The model bench's bandwidth_low row at this crossing read 16.19 MHz against 18 MHz, at the window's top in band 11.

The control source now has three times the fins with 10 % more degeneration, and the pass gate onto its gates has 3 fins. The row reads 20.26 MHz at the crossing.

## Runs

Every figure below is the model's, fitted on the schematic by the model bench in the same run (`signoff sim signoff/tonra.toml model OPTIONS -j 1 --out build/runs/NAME` with `env -u EVENT -u NOISE_WORDS NFRAC=8.825`). The cold crossing's options are `--corner ss --at temp=-40 --at vdd=0.665`, with res_scale and cap_scale at 1.2 from the ss corner. The runs were made on 2026-12-22, two at a time, on a machine shared with other simulation jobs.

| run | commit | circuit | bandwidth_low (MHz) | bandwidth_high (MHz) | phase margin (deg) | cold start (us) | relock (ns) | jitter (ps, estimate) | vs pole (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| slow and cold | 6e5beac | before | 16.1862 (missed) | 25.8261 | 61.37 | 1.876 | 309 | 2.873 | 204.6 | 486.7 |
| ss | 6e5beac | before | 22.7042 | 27.8820 | 59.79 | 1.890 | 347 | 2.506 | 169.5 | 437.2 |
| slow and cold | 79002b9 | control source widened | 21.0031 | 26.8370 | 59.89 | 1.878 | 387 | 2.884 | 156.0 | 576.9 |
| slow and cold | 7a7e264 | and its pass gate at 3 fins | 20.2609 | 26.4416 | 61.29 | 1.884 | 387 | 2.858 | 215.6 | 434.2 |
| ss | 7a7e264 | the same | 20.9011 | 29.3144 | 59.23 | 1.842 | 169 | 2.521 | 172.9 | 414.3 |

## State at the window's top

The row judges every word at its lock point and at both ends of the usable window, in the band, coarse code and gain code that the word's cold start chose at the same temperature. The loop reaches the window's top in none of those states at this crossing.

- Band search keeps the band whose frequency at vpre is nearest the word, so the lock point lies within about half a band's step of vpre. The row's worst point, band 11 at 0.477 V (NFRAC 9.4126 on commit 6e5beac), is a word that cold-starts into band 10 and locks at 0.315 V, where the loop's bandwidth is 25.11 MHz.
- Once locked, the tracking path returns vctrl to vpre, less the ota's offset (at most 32 mV under the fixed seeds).
- Temperature moves the ring at vpre by -1.4 to +0.5 % from 125 °C to -40 °C in bands 6 to 12 (bands 0 and 15 by -3.0 and +1.7 %), which the trim's reach of about 7 % takes up. vctrl reaches a window end only with the trim at its end, and then in the direction of the drift.

The states that the loop does reach differ from the row's in the gain code. The ss corner (125 °C) and the cold crossing share the process, the supply and the passives, so their fitted parameter files give the loop calibrated at one temperature and running at the other. `tonra-model response` gives the linearised loop at the codes of the cold start of one file with the other file's ring, detector and filter, at vpre and at both window ends, over the words of the figures command. The calibration picks gain code 4 at every word at 125 °C and code 2 at -40 °C, because the detector current times the ring's gain at a fixed code falls by about 1.16 squared from -40 to 125 °C.

| calibrated at | running at | bandwidth at vpre (MHz) | at the window's low end | at its high end | least phase margin (deg) |
|---|---|---|---|---|---|
| -40 °C | -40 °C (the row) | 25.28 to 25.83 | 23.97 to 24.35 | 16.19 to 16.52 | 61.4 |
| 125 °C | 125 °C (the ss corner) | 27.10 to 27.88 | 22.70 to 23.39 | 25.27 to 25.97 | 59.8 |
| 125 °C | -40 °C | 35.24 to 35.92 | 33.57 to 34.28 | 22.85 to 23.35 | 56.8 |
| -40 °C | 125 °C | 19.61 to 20.19 | 16.45 to 16.74 | 18.27 to 18.79 | 62.9 |

These come from the parameter files of the two runs on commit 6e5beac. The row covers the first two lines only. A part calibrated hot and then cooled keeps vctrl near vpre and runs at up to 35.9 MHz, over the 32 MHz of bandwidth_high. A part calibrated cold and heated stays above 18 MHz near vpre, and falls to 16.5 MHz only at the low end, which it reaches only with the trim at its end. The trim's own scaling of the ring's gain (its current moves the fixed source by up to 13 %) is left out of these figures, because the model has no tracking path.

On commit 7a7e264 the same four states read:

| calibrated at | running at | bandwidth at vpre (MHz) | at the window's low end | at its high end | least phase margin (deg) |
|---|---|---|---|---|---|
| -40 °C | -40 °C (the row) | 25.78 to 26.44 | 23.86 to 24.48 | 20.26 to 20.47 | 61.3 |
| 125 °C | 125 °C (the ss corner) | 27.47 to 28.61 | 20.90 to 21.41 | 28.35 to 29.31 | 59.2 |
| 125 °C | -40 °C | 35.88 to 36.70 | 33.44 to 34.24 | 28.65 to 28.94 | 56.7 |
| -40 °C | 125 °C | 19.89 to 20.74 | 15.20 to 15.56 | 20.55 to 21.27 | 62.5 |

The change mends the row and leaves the cross-temperature states as they were. These are not rows of the configuration, and they stay listed. The loop after a drift on later commits, the slope of the detector current that would hold it and three attempts at that slope are in the note on the loop bandwidth after a temperature drift.

## Attempt

The row needed about 11 % more loop gain at the window's top with the gain near vpre unchanged, since a calibration that raises the gain everywhere would take tt's 29.0 MHz over 32 MHz. The band tables of the logic bench's sets in tests/cases (the model bench's fitted files, the typical set on commit f97530f and the crossing sets on commit 1e91658) give the top segment's gain against the gain that calibration measures, as the median over the bands:

| set | top segment against the calibration span | upper half against the calibration span |
|---|---|---|
| tt | 0.89 | 0.96 |
| slow and cold | 0.70 | 0.95 |
| fast and hot | 0.90 | 0.98 |
| slow, low passives | 0.87 | 0.98 |
| fast, high passives | 0.94 | 0.97 |

A calibration step taken on the side of vpre where the word will lock sees the upper half at most, which lies within 2 % of tt's ratio at this crossing, and a word locking below vpre would be judged at the top with a code from the lower half, which is worse. Steps that reach the top segment need gain codes 5 to 7 during calibration, which put them beyond the window at tt and with high passives at ff, where the model bench fits no band points. No calibration change was run.

A dc sweep of the control source alone into vs held at 0.32 V (an ad hoc deck, not kept) gave its gain at 0.475 V against that at 0.30 V as 0.44 with 72 fins, 0.54 with 144, 0.59 with 216 and 0.63 with 288, at the cold crossing and code 2. With 216 fins and the resistors 10 % higher its gain at 0.30 V moved by +3 % at the cold crossing and at tt and by -1.5 % with high passives at ff, so the gain codes that calibration picks stay where they were.

| change | commit | command | figure |
|---|---|---|---|
| Nctl 72 to 216 fins, parts a, b and c 8, 20 and 20 to 24, 60 and 60 fins, their resistors 10 % higher | 79002b9 | model bench at the cold crossing (`--out build/runs/model-cold-a1`) | bandwidth_low 21.0031 MHz, met; vs pole 204.6 to 156.0 MHz, relock 387 ns |
| the same, with the pass gate onto gctl (Ncgn, Ncgp) at 3 fins | 7a7e264 | the same (`--out build/runs/model-cold-a1b`) | bandwidth_low 20.2609 MHz, met; vs pole 215.6 MHz |

The first run mended the row, but the three times larger gate load on gctl behind its one-fin pass gate took the vs pole from 204.6 to 156.0 MHz and the phase margin from 61.4 to 59.9°. The pass gate at 3 fins puts that pole back near 1 GHz. The relock rose from 309 to 387 ns at the crossing in both runs. The ring now runs about 1 % faster, so NFRAC 8.825 falls in band 8 at 0.264 V, 68 mV under vpre, where it fell in band 9 at 0.369 V before, and the relock starts from vctrl preset to vpre.

## Checks

The model bench was run on commit 7a7e264 at tt, ss and ff and at the four crossings, and the vco bench at tt and ff (commit 7a7e264) and at ss (commit 79002b9, whose ring differs from the final one only in the pass gate, which carries no dc current). Every bandwidth row is met. The figures before the change are those of the release run (commit f842ab9) at the corners and of the crossing runs on commit 1e91658 (see the note on the corner crossings), with the cold crossing from the run on commit 6e5beac above.

| corner or crossing | bandwidth_low (MHz) | bandwidth_high (MHz) | phase margin (deg) | cold start (us) | relock (ns) | jitter (ps, estimate) | gain codes |
|---|---|---|---|---|---|---|---|
| tt | 22.59 (was 21.2) | 24.64 (29.0) | 62.92 (61.9) | 1.820 (1.83) | 216 (268) | 3.225 (3.27) | 1 |
| ss | 20.90 (22.7) | 29.31 (27.9) | 59.23 (59.8) | 1.842 (1.89) | 169 (347) | 2.521 (2.51) | 4 |
| ff | 23.02 (22.2) | 24.03 (24.9) | 62.07 (61.9) | 1.758 (1.77) | 226 (238) | 3.080 (3.13) | 0 |
| slow and cold | 20.26 (16.19) | 26.44 (25.83) | 61.29 (61.37) | 1.884 (1.876) | 387 (309) | 2.858 (2.873) | 2 |
| fast and hot at low supply | 23.22 (23.89) | 27.25 (26.78) | 61.45 (61.47) | 1.890 (1.754) | 216 (216) | 2.821 (2.841) | 2 and 3 |
| slow, low passives | 20.98 (19.34) | 23.08 (26.65) | 59.71 (56.96) | 1.764 (1.748) | 226 (228) | 2.567 (2.464) | 3 |
| fast, high passives | 23.27 (24.39) | 25.80 (26.63) | 62.28 (61.95) | 1.840 (1.874) | 165 (243) | 3.825 (3.754), stretch missed | 0 |

The jitter stretch goal at fast devices with high passives stays missed, 3.825 ps against 3.754 ps before, and stays listed. There the gain calibration now asks for codes 0.07 to 0.31, against -0.03 to 0.29 before, so it stays clear of its range flag. The relock at the cold crossing, 387 ns against 400 ns, is the closest figure. It is set by where NFRAC 8.825 falls in its band, not by the loop's dynamics, and the same word lies 68 mV under vpre there and within 36 mV of it at the other corners and crossings.

The vco bench met every row it measured. The coarse step and coarse drift rows that the configuration holds at ss alone printed no figure at tt and ff, nor their crossing with high passives at tt, because `--corner C` runs every row at C and the ring does not step its code there.

| figure | tt, 7a7e264 | tt before | ss, 79002b9 | ss before | ff, 7a7e264 | ff before |
|---|---|---|---|---|---|---|
| range (GHz) | 2.969 to 5.699 | 2.934 to 5.623 | 3.019 to 6.060 | 2.978 to 5.977 | 3.397 to 5.864 | 3.360 to 5.801 |
| band_overlap (%) | 58.68 | 57.5 | 36.95 | 35.5 | 69.49 | 69.4 |
| range and overlap at -40 °C and 0.665 V (GHz, %) | 2.851 to 5.525, 59.3 | | 2.916 to 6.151, 44.85 | 2.901 to 6.091, 41.5 | 3.438 to 5.878, 66.7 | |
| lock_over_temperature (mV) | 120.21 | 123.6 | 110.64 | 110.6 | 36.47 | 58.0 |
| lock_over_temperature_seeds (mV) | 88.36 | 91.7 | 78.16 | 78.2 | 5.30 | 26.8 |
| track_unity (kHz) | 82.1 | 85.4 | 65.17 | 70.3 | 117.15 | 119.4 |
| bias_mismatch (%) | 3.467 | 3.47 | 2.821 | 2.82 | 4.167 | 4.17 |
| coarse_step, coarse_drift (%) | not measured | | 0, 0 | 0.0000, 0.0001 | 0.003, 0.0001 with high passives | 0.0032, 0.0001 |

At ff, 125 °C and 0.665 V the range is 3.744 to 6.202 GHz, so the nearest end keeps 6.4 % under 4.0 GHz (7.8 % before).

The change costs drift margin at ff. The ring at vpre now moves by 10.04 % over temperature in its worst band (band 5 near 4.06 GHz), where the note on the slow vctrl tracking path gave 8.12 %. The control source, which the trim does not steer, now carries more of the ring's current, which is the likely cause, but it was not run down. The trim saturates (track_used_pct 126.5) and vctrl moves, so lock_over_temperature reads 36.47 mV and lock_over_temperature_seeds 5.30 mV at ff, against 58.0 and 26.8 mV in the release run. Both are met, but the second has little left. Holding the control source's current at vpre at fast devices, with more degeneration than 10 %, was not tried.

## Not run

- The loop, spur, pdpi, driver and div benches. The loop bench fits the ring at its lock point, and the spur bench scales its lines to the largest oscillator gain in range, so both move with this change.
- The vco bench at the four crossings with their own process (`signoff sim --corner C` runs a crossing's rows at C's process), and at twice the wire loads.
- The logic bench's crossing sets in tests/cases were not rewritten (`make crossing-set-NAME` writes them), so they hold the ring before this change.
- The cross-temperature states at tt and ff and at the passive crossings, and any change of the calibration that would hold the loop gain over temperature.
