# Loop bandwidth after a temperature drift

Gain calibration runs once, at the cold start, at whatever temperature the die has then. The loop keeps that gain code while the die moves over -40 to 125 °C, and the tracking path holds vctrl near vpre, so the loop gain follows the detector current times the ring's gain at the calibrated code. The model bench judges a calibration made at the temperature the loop runs at only. This note gives the loop after a drift in either direction, the temperature slope of the detector current that would hold 18 to 32 MHz, and three attempts at that slope. None of them is in the circuits, and the row model-bandwidth-other-temperature stays open.

## Loop gain at a fixed code

The ss corner (125 °C) and the cold crossing (-40 °C) share the process, the supply (0.665 V) and the passives (res_scale and cap_scale 1.2), so their fitted parameter files give the same part at both ends of the range. The ff corner (-40 °C) and a model run at ff and 125 °C with the ff supply (0.735 V) give a second pair. The table lists the detector current at gain code 3 (pd_current) and the ring's gain at vpre in band 8 from these files.

| pair | detector current, -40 and 125 °C (uA) | ratio | ring gain at vpre, -40 and 125 °C (GHz/V) | ratio | loop gain ratio | codes picked, -40 and 125 °C |
|---|---|---|---|---|---|---|
| ss, 0.665 V | 166.1, 156.8 | 0.944 | 1.562, 1.306 | 0.836 | 0.789 | 2, 4 |
| ff, 0.735 V | 272.5, 260.9 | 0.957 | 1.964, 1.764 | 0.898 | 0.860 | 0, 2 |

The ring's gain ratio lies between 0.820 and 0.844 over bands 6 to 12 at ss. At a fixed code the loop gain therefore falls by a factor of 1.27 from -40 to 125 °C at ss and 1.16 at ff. One gain code step is a factor of 1.12 to 1.20 (pd_gain_ratio, 1.19 to 1.21 from code 3 to 4), so the drift at ss is close to two steps and calibration picks code 2 cold and code 4 hot. The detector current follows the core's vgs over its resistor and falls by 4 to 6 %, and the rest is the ring.

## Bandwidth after a drift

`tonra-model figures` on the file of the calibration temperature gives every word's band, coarse code and gain code after its cold start. `tonra-model response` on the other file then gives the linearised loop at those codes, with that file's ring, detector and filter, at vpre (where the tracking path holds vctrl) and at both window ends, each end at the word that locks there in that band as in the row. The words are those of the figures command. The tracking path's own scaling of the ring's gain is left out, as in the note on the bandwidth at the top of the control window.

| calibrated at | running at | least and largest bandwidth (MHz) | least phase margin (deg) |
|---|---|---|---|
| ss, -40 °C | ss, 125 °C | 15.49 to 21.34 | 62.5 |
| ss, 125 °C | ss, -40 °C | 28.83 to 36.40 | 56.6 |
| ff, -40 °C | ff, 125 °C | 18.81 to 22.08 | 60.1 |
| ff, 125 °C | ff, -40 °C | 30.78 to 34.19 | 62.1 |

At ss the part calibrated hot and cooled runs over 32 MHz at every word near vpre, and the part calibrated cold and heated falls under 18 MHz at the window's low end. At ff the first state misses at vpre as well.

## Slope that would hold the row

For a detector current with a slope over temperature, the 125 °C file's pd_current and its calibration steps about vpre (which the same bias sets) were scaled by a factor x against the -40 °C file. The table gives the least and largest bandwidth over every word and point in each direction, with the least phase margin and the codes that calibration picks at 125 °C.

| x | ss, cold to hot | ss, hot to cold (codes) | ff, cold to hot | ff, hot to cold (codes) |
|---|---|---|---|---|
| 1.00 | 15.49 to 21.34 | 28.83 to 36.40 (4) | 18.81 to 22.08 | 30.78 to 34.19 (2) |
| 1.10 | 17.27 to 23.88 | 23.40 to 29.98 (3) | 20.64 to 24.38 | 25.86 to 28.56 (1) |
| 1.15 | 18.18 to 25.16 | 23.40 to 29.98 (3) | 21.58 to 25.56 | 25.86 to 28.56 (1) |
| 1.20 | 19.10 to 26.43 | 20.54 to 29.77 (2, 3) | 22.54 to 26.77 | 22.05 to 28.56 (0, 1) |
| 1.25 | 20.04 to 27.71 | 20.39 to 26.21 (2) | 23.52 to 28.01 | 21.73 to 28.34 (0, 1) |
| 1.30 | 20.99 to 28.97 | 20.39 to 26.21 (2) | 24.51 to 29.26 | 21.65 to 23.76 (0) |
| 1.35 | 21.94 to 30.22 | 20.39 to 26.21 (2) | 25.52 to 30.55 | 21.65 to 23.76 (0) |
| 1.40 | 22.91 to 31.46 | 17.12 to 26.02 (1, 2) | 26.55 to 31.85 | 21.65 to 23.76 (0) |

Every phase margin is 58.2° or more. The row holds with 1 MHz to spare for x from 1.20 to 1.35 at ss and from 1.10 to 1.35 at ff, which is a detector current 1.13 to 1.27 times higher at 125 °C than at -40 °C, against 0.944 and 0.957 now. From x = 1.30 calibration at ff and 125 °C picks code 0 at every word, the bottom of its range, because the slope then adds more loop gain than the ring at ff loses.

A2 below reached x = 1.22 at ss and 1.29 at ff (from the dc deck of the bias). The model bench at ss and at the cold crossing on its commit gives the ss pair directly, and its figures lie within 1.5 % of the scaled files' at x = 1.221 (19.50 to 29.43 MHz).

## Design of the attempts

The bias gains a second core for the detector. Nptatn2 (2048 fins) and Nptatn1 (128 fins, l = 672 nm, slvt) run in weak inversion, and about 75 mV across Rptat (6.4 kOhm x res_scale) at ss and -40 °C sets a current that rises as the absolute temperature, 1.68 times from -40 to 125 °C. Its pmos mirror is degenerated by 3.3 kOhm x res_scale, which cuts its share of the current's offset by about 2.5. Each part of the gain dac (base, gain0, gain1) becomes a long copy of Ncorep2 beside a degenerated copy of the new diode, so every code keeps its ratio. The core's own current, which sets the ring's fixed source and its slope over temperature, is untouched. The new devices follow every other device in the cell, so the mismatch seeds draw for the rest of the bias what they drew before. Start-up has its own kick (Nptatkickp, Nptatkickn, Nptatkick), since ptat_x sits near 0.24 V, lower than core_y.

The detector current at code 3 from the dc deck of the model bench (benches/decks/dc.sp with the bias of each commit, run outside the bench on the other cells of the run base-ss):

| corner, temperature | f064748 (uA) | A1 | A2 | A3 |
|---|---|---|---|---|
| ss, -40 °C | 168.7 | 165.7 | 167.1 | 132.9 |
| ss, 125 °C | 163.0 | 189.5 | 197.1 | 166.5 |
| tt, 25 °C | 209.0 | 223.6 | 230.4 | 184.1 |
| ff, -40 °C | 272.7 | 270.0 | 273.1 | 216.3 |
| ff, 125 °C | 264.6 | 323.8 | 342.6 | 277.6 |
| ratio 125 to -40 °C at ss and ff | 0.966, 0.970 | 1.144, 1.199 | 1.180, 1.254 | 1.253, 1.283 |

A1 and A2 hold the current at -40 °C and raise it hot, so the codes picked cold stay where they were and the codes picked hot fall by one to two. The downstream mirrors (Ndacn, Nvbp, Nvbn and the loads) then run at the density they ran at before in the cold, where the bias_mismatch row has least room (4.967 % at ff, -40 °C with the passives high). A3 holds the current at 125 °C instead and lowers it cold.

## Attempts

| change | commit | command | figure |
|---|---|---|---|
| A1: ptat core, gain dac parts of 212, 45 and 95 fins on the core and 517, 110 and 233 on the ptat core, about a third ptat at -40 °C | 55d7969 | model bench at ss and at the cold crossing (`--out build/runs/a1-ss`, `a1-cold`) | x = 1.18; after a drift 22.91 to 29.38 MHz (hot to cold) and 18.73 to 26.00 MHz (cold to hot), least margin 59.9°, 0.73 MHz left at the low end; rows met |
| A2: ptat share about 40 %, parts of 186, 40 and 84 fins and 663, 141 and 298 | 0450a67 | model bench at tt, ss, ff and the cold crossing, pdpi bench at tt and ss, vco bench at tt | x = 1.22 at ss; after a drift 20.23 to 29.10 MHz and 19.73 to 27.36 MHz, least margin 60.0°; every row met, but pdpi_inl_rms reads 0.0957 and 0.136 LSB at tt and ss against 0.083 and 0.114, and jitter 2.880 and 3.103 ps at the cold crossing and ff against 2.854 and 3.088 |
| A3: A2 with 4 pF on ptat_p and every dac part scaled by 1/1.30, so that code 3 carries at 125 °C the current it carried before | 44b2b19 | vco bench at ff with the passives high (-40 °C, 0.735 V), pdpi bench at ss, model bench at ss and the cold crossing | x = 1.30 at ss (dc deck); bias_mismatch 5.209 % (limit 5, tail current), and the bench then stopped on the tracking cell's dc sweep under seed 4; bandwidth_low 17.72 MHz at the cold crossing (missed), after a drift 21.51 to 28.04 MHz and 17.81 to 29.50 MHz; pdpi_inl 0.1985 and pdpi_inl_rms 0.1164 LSB at ss |

The commands are `env -u EVENT -u NOISE_WORDS NFRAC=8.825 signoff sim signoff/tonra.toml model --corner C -j 1 --out build/runs/NAME` (with `--at temp=-40 --at vdd=0.665` at the cold crossing), `signoff sim signoff/tonra.toml pdpi --corner C -j 1 --out build/runs/NAME` and `signoff sim signoff/tonra.toml vco --corner ff --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40 --at vdd=0.735 -j 1 --out build/runs/a3-vco-ffph`. The netlists are those of the three commits, and copies are kept in build/attempts.

## Why none is in the circuits

Every bench that judges the detector does so at gain code 3, whatever code calibration would pick. A slope over temperature moves the code-3 current at one end of the range or the other by 15 to 25 %, and each end has a row with little room.

- Hot. The pdpi bench's linearity worsens with the detector current. The worst deck of the bench run of A2 at tt (seed 4, window's low end, 0.1748 LSB) was rerun with the bias matched and the detector's seed kept. It reads 0.1746 LSB with A2's bias, 0.1588 LSB with the bias of f064748, and 0.1563 LSB with A2's bias at code 2, whose current is near that of f064748 at code 3. The linearity at the calibrated code is therefore unchanged, but the rows read worse, and pdpi_inl_rms at ss comes within 0.014 LSB of its limit. The crossing with low passives at ss already misses that row.
- Cold. The bias_mismatch row reads 4.967 % at ff, -40 °C with the passives high (limit 5). Lowering the cold current, as A3 does, puts the downstream mirrors deeper into weak inversion and takes that crossing over the limit. It also moves the codes picked cold from 2 to 3 and 4 at the cold crossing, where code 3 at the window's top reads 17.72 MHz.
- Noise. The ptat core's own noise reaches the detector, 23 to 27 % of the detector's noise density at 10 MHz in the model bench's detector deck at ss and at the cold crossing on A2. The detector's share of the jitter estimate rose from 1.463 to 1.494 ps at ff and from 1.259 to 1.288 ps at the cold crossing. With 4 pF on ptat_p (A3), the tail current's noise integrated from 10 kHz to 25 MHz comes back within 0.7 % of f064748's, relative to the current, at ss and ff and -40 °C (ad hoc noise deck of the bias and one tail copy), and the detector's share of the jitter estimate reads 1.083 and 1.227 ps at ss and the cold crossing, against 1.099 and 1.259 ps before. The core then settles 130 to 330 ns after en, against 22 to 32 ns without the capacitor, which is still well ahead of gain calibration.

A slope held within these rows would need the downstream mirrors of the bias larger, for less mismatch at a lower cold current, or a detector whose linearity holds at 20 % more current at ss, or benches that judge the detector at the code calibration picks.

## Other routes

- A calibration aimed off centre. No signal on the die tells the calibration its temperature, so it cannot aim at the middle of the range that a drift can reach. The spread over the window at ss (1.30 at the cold crossing), the drift (1.27) and a code step (up to 1.20) multiply to 1.98, more than the 1.78 between 18 and 32 MHz.
- Recalibration in lock. Gain calibration opens the loop and steps vctrl from the preset ladder, which would stop the ADC clock.
- A gain code step by the logic. The logic sees no measure of temperature or of the loop gain while locked. The trim voltage of the tracking path follows the ring's drift, but the logic cannot read it.
- A slope on the filter resistor. ASAP7 has no resistor models, and the kit's ideal resistors have none.

## Runs

Every figure is the model's, fitted on the schematics in the same bench run, unless the text names an ad hoc deck (schematic). The runs were made on 2026-12-23, two at a time, on a machine shared with other simulation jobs.

| run | commit | corner | bandwidth_low (MHz) | bandwidth_high (MHz) | phase margin (deg) | cold start (us) | relock (ns) | jitter (ps) | gain codes | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| base-ss | f064748 | ss | 21.32 | 29.40 | 59.15 | 1.850 | 169 | 2.415 | 4 | 494.5 |
| base-cold | f064748 | ss, -40 °C, 0.665 V | 20.39 | 26.46 | 61.16 | 1.882 | 387 | 2.854 | 2 | 551.7 |
| base-ff | f064748 | ff | 23.05 | 24.06 | 62.09 | 1.754 | 226 | 3.088 | 0 | 566.9 |
| base-ffhot | f064748 | ff, 125 °C | 25.63 | 28.37 | 61.42 | 1.864 | 216 | 2.842 | 2 | 512.9 |
| a1-ss | 55d7969 | ss | 20.75 | 28.74 | 59.46 | 1.850 | 169 | 2.281 | 3 | 549.3 |
| a1-cold | 55d7969 | ss, -40 °C, 0.665 V | 19.94 | 25.87 | 61.40 | 1.880 | 388 | 2.884 | 2 | 617.0 |
| a2-tt | 0450a67 | tt | 21.48 | 27.71 | 62.26 | 1.824 | 201 | 3.232 | 0, 1 | 584.5 |
| a2-ss | 0450a67 | ss | 19.73 | 29.44 | 59.16 | 1.848 | 167 | 2.260 | 2, 3 | 517.0 |
| a2-ff | 0450a67 | ff | 23.06 | 24.04 | 62.07 | 1.766 | 226 | 3.103 | 0 | 600.0 |
| a2-cold | 0450a67 | ss, -40 °C, 0.665 V | 20.12 | 26.11 | 61.30 | 1.890 | 389 | 2.880 | 2 | 587.3 |
| a3-ss | 44b2b19 | ss | 18.26 | 30.12 | 58.87 | 1.832 | 167 | 2.321 | 3, 4 | 378.8 |
| a3-cold | 44b2b19 | ss, -40 °C, 0.665 V | 17.72 (missed) | 27.96 | 60.53 | 1.892 | 389 | 2.991 | 3, 4 | 433.9 |

The pdpi bench on commit 0450a67 gave pdpi_inl 0.1748 and 0.2193 LSB, pdpi_inl_rms 0.0957 and 0.136 LSB, pdpi_parked 0.227 and 0.531 uA and preset_hold 1.94 and 2.27 mV at tt and ss (482.6 and 493.0 CPU s), every row met. The figures before the change are those of the CI run of commit 9098b52 (0.158, 0.196, 0.083 and 0.114 LSB), whose pdpi and bias netlists are those of f064748.

The vco bench at tt with A2's bias (commit 0450a67's netlist, 1034 CPU s) met every row it measured: range 2.969 to 5.698 GHz, band_overlap 58.70 %, lock_over_temperature 121.03 mV, lock_over_temperature_seeds 89.18 mV, track_unity 82.07 kHz and bias_mismatch 3.145 %, with bias_mismatch 2.089, 3.863, 2.624 and 3.499 % at the four crossings' temperature, supply and passives on the tt process. The coarse step and drift rows printed no figure at tt, as before. Its bias drew 2.111 mW at code 3.

On commit 44b2b19 (A3) the pdpi bench at ss gave pdpi_inl 0.1985 and pdpi_inl_rms 0.1164 LSB (344.1 CPU s), within 2 % of f064748's, since code 3 carries 2 % more at 125 °C than before. The vco bench at ff with the passives high (4.5 minutes, wall) printed bias_mismatch_pct 5.209 from its seeds and then stopped, because the tracking cell's dc sweep under seed 4 found no operating point (timestep too small at the bias's enable_b). The same deck with A2's bias or with f064748's converges (ad hoc rerun), so the failure comes with A3's bias. It was not run down.

The bias_mismatch figures below come from an ad hoc deck that repeats the vco bench's bias deck at code 3 under its ten fixed seeds (the worst of tail, load and ring current). It gives 4.166 % at ff on f064748, as the CI run's vco bench.

| corner or crossing | f064748 | A2 | A3 |
|---|---|---|---|
| tt | 3.467 | 3.145 | 3.501 |
| ss | 2.821 | 1.878 | 2.366 |
| ff | 4.166 | 4.029 | 4.384 |
| ff, 125 °C, 0.665 V | 3.100 | 2.223 | 2.656 |
| ss, -40 °C, 0.665 V | 3.839 | 3.638 | 4.041 |
| ss, low passives | 2.219 | 1.843 | 1.792 |
| ff, high passives | 4.967 | 4.827 | 5.209 (missed) |

The bias grows from 314.6 to 461.9 um2 in A2 (scripts/area.py), and A3 adds 4 pF. At tt and code 3 A2's bias draws 3.02 mA against 2.90 mA, because code 3 carries 10 % more at 25 °C, and the ptat core itself takes about 25 uA.

## Not run

- The vco bench on A1, at ss and ff on A2, and at tt on A3, and the loop, spur, driver and div benches on every attempt. The spur bench scales its lines to the largest oscillator gain times detector current in range, which the slope moves.
- The model bench at the other crossings, and any model run at tt away from 25 °C, so the tt pair was not analysed.
- The logic bench's sets in tests/cases, which hold the bias of earlier commits.
