# Run time of the oscillator and driver benches

Most of the CPU time of the oscillator (vco) and driver benches went to parts of the decks that no figure reads. Every ring deck simulated the whole bias block although the ring sees only the dc level of vbpv, every ring deck waited 20 ns for that bias to settle, and the runs at the two temperature crossings made the drift and tracking tables that only the rows at the corners read. The benches now avoid all three. The decks that read the bias's other outputs or its response to the tracking cell keep the real bias.

## vbpv from the bias's operating point

The ring takes vbpv through the oscillator's one-fin pass gate into the gate of its fixed source and draws no dc from it. The bias deck now prints vbpv at gain code 011 and psel 00 with its output resistance, from a 1 uA ac probe at 1 kHz, and every band deck, seed deck and other-temperature band deck feeds vbpv from a source at that voltage behind that resistance. A seed deck takes both from its own seed's bias deck, and a band deck at another temperature from a bias deck at that temperature. The impedance of the bias at vbpv stays within 4 % of its dc value up to 1 GHz (383 ohm at dc, 370 ohm at 1 GHz, 298 ohm at 10 GHz, tt, schematic), so the resistor also stands for it at the ring's ripple.

| corner | vbpv (V) | output resistance (ohm) |
|---|---|---|
| tt | 0.3046 | 383 |
| ss | 0.2649 | 575 |
| ff | 0.3522 | 248 |
| ss, -40 °C, 0.665 V | 0.2521 | 381 |
| ff, 125 °C, 0.665 V | 0.2962 | 376 |

The trim decks keep the bias, because the tracking cell steers the ring source through the bias's vbpv diode and takes its steering reference from vpre. The driver bench runs one operating point of the bias and feeds both of its decks the same way.

## First window

Without the bias the first window waits only for the ring. The ring starts 5 to 8 ns after the supply ramp and then approaches its final frequency with a time constant of about 1.4 ns. A deck of three rings (bands 0, 8 and 15 at the low end of the usable window, vbpv from a source) gave these differences from the frequency over 18.5 to 20 ns, each over the 1.5 ns that ends at the time given (schematic, 2026-12-21):

| ring | 12 ns | 14 ns | 16 ns |
|---|---|---|---|
| tt, band 0 | -0.096 % | -0.024 % | -0.006 % |
| tt, band 15 | -0.101 % | -0.028 % | -0.004 % |
| ss, -40 °C, 0.665 V, band 0 | +0.410 % | +0.065 % | +0.017 % |
| ss, -40 °C, 0.665 V, band 15 | +0.055 % | -0.021 % | -0.008 % |

A deck fed from the operating point therefore opens its first window at 16 ns, and a deck with the bias in it still at 20 ns. The check that the 1.5 ns before the first window runs within 0.5 % of the window's frequency is unchanged, and vco_settling_pct reports the worst of it as before. The driver bench's two decks also open at 16 ns, and keep their own check over the nanosecond before the window.

## Crossing runs

The bench reads the corner's own temperature and supply from the corners of the limits file and compares them with the temperature and supply that signoff passes. Where they differ, the run is a crossing. It then runs the bias, the band table and the extreme seeds, prints their figures, and skips the drift and tracking tables. A corner that is missing from the limits file, or listed there twice or without vdd or temp, stops the bench. A run that changes only resistors or capacitors (the passive crossings) is not a crossing in this sense and makes the whole sequence, apart from the coarse step's cold starts (see Coarse step runs, below).

## Tables at the other end of the temperature range

The deck at each end of -40 to 125 °C that is not the corner's own temperature used to run the near bands at three vctrl points with the tracking cell off, then the trim ends, all with the bias in the deck. The three-point tables now run in a deck of their own with vbpv from a bias deck at that temperature, and the trim ends run in a second deck with the bias and the cell, in the same order as the deck at the corner's own temperature (each band with the trim at vss, two unmeasured slots, each band with the trim at vdd).

## Trim ends in every other band

The trim decks keep the bias, so they cost the most for each nanosecond simulated. They now run the trim ends in every other near band and in the last, and vco_trims.awk gives each band in between the geometric mean of its two neighbours' frequencies with the trim at vss and at vdd. The band segments are sized for equal frequency ratios, and in the committed runs at tt, ss and ff (every band measured) that mean came within about 0.1 % of each measured band's trim frequency, and within 0.04 % for most. The same data, with every other band dropped and filled in this way, give the same drift_margin_mv at all three corners and a track_unity_khz at most 0.06 kHz lower.

Carrying over a neighbour's share of the reach (trim frequency over the band's frequency at vpre) was tried on the same data and rejected. The band tables approach the vpre point from below in one band and from above in the next, and after 2 ns of settling the two directions still differ by several tenths of a percent (Not done, below), so the share of a neighbour carried that difference into the band that was not run (track_reach_up_pct read 8.26 % in place of 7.63 % at ss).

## CPU time

Every run below is `signoff sim signoff/tonra.toml BENCH --corner C -j 1` on 2026-12-21 (schematic). The committed benches ran at tt from the project tree, and at ss, ff and the crossings from a clean export of commit 7bbd3b9, with `--at temp=T --at vdd=V` at the corner's own temperature and supply or at the crossing, so that each command ran one point. The changed benches ran the same way from clean exports of commits c88b74c and 49c03f0. The machine was shared with other simulation jobs at a load of 6 to 8 on 8 cores, and at most two of these runs ran at once. Deck times are the spans between the files of the run folder, and bench times are the user plus system time of the whole command.

| deck | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bias operating points (matched, ten seeds) | 5 | 6 | 5 | 7 | 8 | 12 |
| bands_low | 102 | 67 | 101 | 53 | 130 | 64 |
| bands_high | 128 | 70 | 139 | 72 | 133 | 73 |
| seed_top | 33 | 19 | 35 | 22 | 46 | 21 |
| seed_bottom | 29 | 12 | 27 | 12 | 33 | 14 |
| tracking cell and bias operating points at both ends | 13 | 8 | 8 | 7 | 7 | 5 |
| trim deck at the corner's own temperature | | | 83 | 51 | 121 | 74 |
| band table at the other end (before, part of its trim deck) | | 47, 60 | | 40 | | 49 |
| trim deck at the other end | 206, 177 | 74, 74 | 201 | 54 | 267 | 62 |
| whole bench | 698 | 438 | 601 | 319 | 752 | 375 |

Deck times are in seconds. At tt both ends of the temperature range are other ends (-40 °C, then 125 °C). The times after the change come from commit 49c03f0, which also runs the trim ends in every other near band (next section). Commit c88b74c alone took the ss run to 7.1 CPU minutes.

| bench and point | before (min) | after (min) |
|---|---|---|
| vco, tt | 11.6 (spans between files) | 7.3 |
| vco, ss | 10.0 | 5.3 |
| vco, ff | 12.5 | 6.3 |
| vco, ss at -40 °C and 0.665 V | 9.1 | 2.9 |
| vco, ff at 125 °C and 0.665 V | 11.7 | 2.8 |
| driver, tt | 3.3 | 1.4 |
| driver, ss | 3.2 | 1.8 |
| driver, ff | 3.6 | 1.9 |

The committed vco run at tt was stopped after its tt point, because `signoff sim` without `--at` went on to the tt point at both crossings, so its time is the span between the first and last files of the point. The crossing runs after the change are of commit c88b74c. Commit 49c03f0 changes only the drift tables, which a crossing does not run. In the driver bench the search deck fell from 70.5 to 31.5 s at tt and the drive deck from 123.1 to 51.7 s. Runs of commit 01ead8d at tt, whose benches differ from those above in comments only, printed the same figures digit for digit in 6.0 CPU minutes (vco) and 1.5 (driver), which shows the spread of the shared machine.

`signoff/tonra.toml` now gives the vco bench 22 minutes and the driver bench 6, about three times the slowest run above.

## Figures

Every figure is from the schematic. The first value of each pair is the committed bench's, the second the changed bench's, from the runs above.

### vco

| figure (row) | tt | ss | ff | ss, -40 °C, 0.665 V | ff, 125 °C, 0.665 V |
|---|---|---|---|---|---|
| fmin_ghz (range_low, at most 4.0) | 2.9397, 2.9395 | 2.4174, 2.4184 | 3.6239, 3.6242 | 2.2666, 2.2666 | 3.9104, 3.9106 |
| fmax_ghz (range_high, at least 4.8) | 5.6305, 5.6309 | 4.9999, 5.0055 | 6.2136, 6.2137 | 4.9033, 4.9035 | 6.4260, 6.4321 |
| overlap_pct (band_overlap, at least 30) | 56.82, 57.03 | 32.68, 32.43 | 69.61, 69.54 | 39.71, 39.94 | 62.44, 62.42 |
| drift_margin_mv (lock_over_temperature, at least 0) | 123.57, 123.57 | 110.63, 110.63 | 95.23, 95.23 | not run after | not run after |
| track_unity_khz (track_unity, at most 200) | 86.19, 86.19 | 65.55, 65.47 | 119.53, 119.47 | not run after | not run after |
| bias_mismatch_pct (bias_mismatch, at most 5) | 3.467, 3.467 | 2.821, 2.821 | 4.167, 4.167 | 3.840, 3.840 | 3.100, 3.100 |
| vco_settling_pct | 0.0720, 0.0784 | 0.1165, 0.0986 | 0.0647, 0.0669 | 0.1135, 0.0143 | 0.0987, 0.0058 |

Every row is still met. The bias figures (gain ratios, calibration steps, currents, bias power, the seeds and their extremes) are the same digit for digit at every point, because their decks did not change. The other figures moved as follows.

- Band frequencies moved by at most 0.025 % at tt, 0.016 % at ff, 0.041 % at ss at -40 °C and 0.014 % at ff at 125 °C, and by up to 0.085 % at ss, apart from the first two slots of each deck at ss and at ff at 125 °C (below). This is the resolution of a frequency taken over 1.5 ns at a 4 ps step. In two otherwise identical decks of bands 0 to 7 at tt, one with the bias and one with vbpv from a source, every point agreed within 0.03 %.
- kvco moved by up to 1.1 % at tt and ff and up to 5.6 % at ss, as it is a second-order difference of those frequencies.
- power_mw moved by at most 0.25 %, preset_vctrl by at most 0.2 mV, and preset_band not at all.
- Of the drift figures without a row, track_reach_up_pct and track_reach_down_pct moved by at most 0.10 % points, track_used_pct by at most 0.4 % points, and drift_untracked_margin_mv by up to 2.2 mV. The band tables at the other end now come from a deck without the bias.

At ss, and at ff at 125 °C and 0.665 V, the first two or three slots of every committed deck were still following the bias, which settles over about 20 ns there. The committed bench's own check shows it: the ring moved 0.10 to 0.12 % (ss) and 0.08 to 0.10 % (ff, 125 °C) in the 1.5 ns before the first window, against 0.003 to 0.015 % after the change. The first slot of each deck now reads 0.09 to 0.12 % higher at these two points, and the second 0.02 to 0.08 % higher. fmax_ghz is the first slot of seed_top, so it rose by 0.11 % at ss and 0.09 % at ff at 125 °C. These are the better readings. The trim deck at the corner's own temperature at ss keeps the bias and still reads its first slot about 0.1 % low, which vco_settling_pct (0.0986) reports.

The overlap moved by +0.21, -0.25 and +0.23 % points at tt, ss and ss at -40 °C, more than 1 % of its distance to the limit at ss (0.027 points) and more than 0.1 % of the value at the crossing. The overlap divides a difference of two band edges by a band's span of about 7 % of its frequency, so 0.01 % of frequency at each edge moves it by 0.3 points. The committed bench's own data show the same spread: with each window starting 0.1, 0.2 or 0.3 ns later (1.4 to 1.2 ns long) the same runs give an overlap of 57.00, 57.07 and 57.23 % at tt (56.82 % as measured), 32.68, 33.53 and 33.53 % at ss (32.68 %), and 40.21, 40.21 and 40.59 % at ss at -40 °C (39.71 %). The changed figures lie inside that spread. The overlap cannot be held to within a few hundredths of a point by this measurement, before or after the change.

### driver

| figure (row) | tt | ss | ff |
|---|---|---|---|
| transition_ps (driver_edge, at most 25) | 11.22, 11.22 | 19.35, 19.35 | 6.66, 6.66 |
| duty_pct (driver_duty, 45 to 55) | 51.02, 51.04 | 51.70, 51.69 | 50.48, 50.48 |
| power_mw | 0.2232, 0.2232 | 0.2189, 0.2189 | 0.2294, 0.2294 |

The band search chose the same bands at every corner (7 and 12 at tt, 11 and 15 at ss, 2 and 8 at ff). The duty cycle moved by 0.02 % points at tt, half of what 1 % of its distance to the limit allows.

## Not done

- The overlap moved by more than the 1 % of its distance to the limit at ss, and by more than 0.1 % at the slow and cold crossing (see the figures). No change of the decks can meet that, because the measurement does not resolve it.
- The band tables do not settle at their vpre point. At ss the frequency there still moves by about 0.2 % between the two halves of its 1.5 ns window, toward the point before it (bands 8 to 15, commit 49c03f0, `--corner ss`), and the trim ends suggest about 0.7 % between a point approached from below and one approached from above. Every figure that uses the middle point (kvco at vpre, the frequency at vpre, preset_vctrl, the band tables of the drift rows) carries that error. A longer settle would cost time in every deck and move most figures, so it was not changed here.
- The trim decks keep the bias and its 20 ns start. At ss the first trim slot is still read about 0.1 % low, which is what vco_settling_pct reports there (0.0986).
- The times above are single `signoff sim` runs on a shared machine. No whole CI run was made after the change, and in the last CI run the vco bench took 30 to 60 % longer than alone.
- A `signoff sim` run with `--at` at a crossing now reports lock_over_temperature and track_unity as not measured and exits non-zero, because it judges every row at the point given. `signoff run` judges those rows at the corners only.

## Coarse step runs

The coarse step rows are judged at ss and at ff with the passives at +20 %, and their two cold starts (308 ns each, with the bias, the filter and the tracking cell on transistors) cost about 230 CPU seconds each, so that the pair takes more than the rest of a run at ss. The bench used to start them in every ss run at the corner's own temperature and supply, so the ss crossing with the passives at -20 % ran them as well, although no row reads coarse_step_pct or coarse_drift_pct there. They now run only where res_scale and cap_scale are both 1.2, which is ss at its own corner and the ff crossing. The report of `signoff run signoff/tonra.toml --only spec` on commit 7f53082 judges the coarse rows at those two points alone. A `signoff sim` run at the ss crossing lists the four coarse rows as not measured, as it does for every row that belongs to another point.

| run | cpu_s, commit 7f53082 | cpu_s, commit d353222 |
|---|---|---|
| ss, passives at -20 % | 760.2 | 310.3 |
| ss | 729.6 | 846.8 |
| ff, passives at +20 % | 788.8 | 876.5 |

The runs of commit 7f53082 are that spec check (eight jobs on 8 cores). The runs of commit d353222 are `signoff sim signoff/tonra.toml vco --corner C --at res_scale=R --at cap_scale=R --at temp=T --at vdd=V -j 1` at each point, made while other jobs held the machine at a load of about 10. Every figure is from the schematic. The runs at ss and at the ff crossing ran the same decks as before, and each printed its 172 figures the same digit for digit, so their 16 % and 11 % more CPU is the heavier load. Scaled by the run at ss, the ss crossing's 310.3 s corresponds to about 267 s in the spec check. At the ss crossing every figure that both runs print is the same digit for digit, and the changed run no longer prints coarse_step_ghz, coarse_held_ghz, coarse_step_pct and coarse_drift_pct (4.485228071 GHz, 4.485228443 GHz, 0.0000 % and 0.0000 % before).

The seven vco runs of that spec check took 3130.8 CPU seconds (tt 280.9, ss 729.6, ff 255.2, ss with the passives at -20 % 760.2, ff with the passives at +20 % 788.8, ss at -40 °C 159.5, ff at 125 °C 156.6). With the ss crossing at about 267 s the bench comes to about 2640 s (44 minutes). This is an estimate from single runs and not a CI run.

### Where the CPU goes

Every transient of the bench steps at its 4 ps maximum throughout (77,017 points in a 308 ns cold start), so a deck's CPU is its length times its circuit's cost per point. In the spec check above the run at ss spent 231 and 234 s in the two cold starts, 38 and 46 s in the band decks, 43 and 64 s in the trim decks at 125 and -40 °C, 50 s in the band table at -40 °C, 22 s in the two seed decks, 11 s in the coarse deck and a few seconds in the operating points and the ten offset sweeps. ngspice's own account of the coarse deck at ss gives 3.04 Newton iterations a point, 90 % of the time in loading the devices and 1.3 % in the matrix solve, so another solver cannot give back more than about 1 %, and all that lies outside the device loads about 9 %.

The rows define the coarse step's reference as a cold start with the code held from the first cycle, and the stepped run must go through the logic's own sequence, so the two cold starts cannot share a prefix or start from an operating point without changing what the rows measure. The runs at ss and at the ff crossing therefore stay at 12 to 13 CPU minutes each, and the bench near 44.

Their wall time is another matter. Signoff starts the crossing runs last, when the loop and model benches still hold most cores, and in the spec check of commit 7f53082 the ff crossing started 19 minutes in and ended the check 13 minutes later. The two cold starts now run as background jobs of the bench, one ngspice thread each, from the moment the coarse code is known, beside the band, seed, trim and drift decks, and the bench waits for both before it reads their windows and prints its cpu figure. A run then ends with the longer of the rest of the bench and one cold start. At the ff crossing with the passives at +20 % (`signoff sim signoff/tonra.toml vco --corner ff --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40 --at vdd=0.735 -j 1` on the decks of commit 1f4fd02, at a load of about 9 on 8 cores) the run took 452 s of wall time and 1096 CPU seconds and printed every figure of the spec check of commit 7f53082 the same digit for digit. The CPU is unchanged by the change itself, and the higher figure is the load.

A 4.6 ps maximum step in the two cold starts at ss (50 steps a cycle at band 8, standalone decks of commit 7f53082) gave 13 % fewer points. Band 8's frequency in the window fell by 0.032 % in both runs (held: 4.295412 to 4.294056 GHz), coarse_step_pct read 0.0002 % and coarse_drift_pct 0.0000 %. It was not kept, because the printed frequencies would move by far more than their resolution to save about a minute in each of the two runs.

