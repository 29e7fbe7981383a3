# Noise on the gate of the ring's fixed source

## Cause

The jitter estimate was 6.82, 5.47 and 6.88 ps at tt, ss and ff against 5.0 ps, and about 6 ps of it was the ring's noise entering through its supply node vs (see the note on the jitter estimate). The gate of the ring's fixed source (gfix, 448 fins, a 3.5 times copy of the bias's vbpv diode) took vbpv through the oscillator's one-fin enable pass gate, about 14 kohm at tt, with only its own gate capacitance on it. The pass gate's thermal noise and the current noise of the bias's core, vbpv mirror and diode therefore reached the gate flat to about 100 MHz, and the fixed source's 8.3 mS turned them into current into vs. At 10 MHz they were 1.3e-10 A/sqrt(Hz) (pass gate) and 1.1e-10 A/sqrt(Hz) (bias), against about 7e-11 for the sixteen stage devices of the ring together.

## Change

The gate is now low-passed near 1 MHz. A 160 kohm resistor (Rfix) follows the pass gate, and 1 pF (Cfix) goes from gfix to vdd, so that the gate follows the source's supply above the pole. The pole is 0.91 MHz at tt, 0.63 MHz at ss and 1.43 MHz at ff with the corner's passive scales, which is at least five times the tracking loop's unity gain (at most 120 kHz) and well below the loop bandwidth (21 to 29 MHz).

At enable, gfix is released from vdd and must fall about 0.4 V, which takes microseconds through Rfix. A transmission gate of 32 slvt fins a side (Nbypn, Nbypp) therefore ties gfix to vbpv until a ramp node crosses the threshold of a NOR gate with enb. The ramp is 0.5 pF charged by a one-fin copy of the vbpv diode, so it starts only once the bias pulls vbpv down, and the bypass opens 58 ns (ff) to 118 ns (ss) after enable. While the bypass is closed, the capacitor loads the bias's vbpv node, whose diode (about 400 ohm) sets the settling, so Cfix is kept small and the filter's resistance is made large instead.

The first cut had 20 kohm and 5 pF. Its jitter estimate at tt was 1.7 ps random, but the ring was still settling 15 ns after enable, where the model bench's divider deck measures the divider delays. At tt that deck read the ring 1.5 % slow and FBB 14 ps late, which made the fitted skew wrong and the spur estimate at NFRAC 8.99 6.1 ps (the event model's own run gave 2.3 ps), and at ss the deck failed with one FBA edge in its first window. With 1 pF the ring settles as fast as it did without the filter (see below).

## Start-up

A deck of the bias and the ring with its buffer and ck load (band 8, vctrl 0.35 V, en rising at 2 ns from an operating point with en low, 4 ps steps, 300 ns, schematic, 2026-12-21) gives the ring's frequency in 10 ns bins after en, against the last bin:

| bin after en | ss | ff |
|---|---|---|
| 8 to 18 ns | -1.10 % | -0.08 % |
| 18 to 28 ns | +0.06 % | +0.09 % |
| 88 to 98 ns | +0.16 % | -0.03 % |
| bypass opens | 118 ns | 58 ns |
| 118 to 128 ns | +0.13 % | -0.02 % |
| 288 to 298 ns, the reference | 3.5122 GHz | 4.8433 GHz |

The first band search window opens 106 ns after en (BIAS 25 cycles, the oscillator check of 20 cycles and the band settle of 8 cycles, see the start-up table in the logic manual), so BIAS_CYCLES is unchanged. At ss the last bin is not yet final, because after the bypass opens gfix moves to its leakage offset (below) with the filter's 250 ns time constant. The operating point puts it 0.87 mV below vbpv against 0.45 mV at 300 ns, and about 0.36 % of frequency a millivolt gives a final value about 0.15 % below the last bin. The ring is then within 0.31 % of its final frequency when band search starts, and it drifts by that much over the first band windows, about one count in 282. At ff the opening step is 0.13 % and settled by 300 ns.

The same deck started from zero with uic, as the model bench's divider deck is, gave at ss -1.36, -0.47 and -0.15 % in the 2.5 ns bins from 15, 17.5 and 20 ns after en without the filter, and -0.84, -0.27 and -0.07 % with it.

## Leakage through the filter

The fixed source's gate leaks 0.9 nA at ff, 1.8 nA at tt and 3.4 nA at ss (mostly gate to channel), which drops 0.12, 0.3 and 0.87 mV across Rfix and the pass gate. The fixed source's current is then 0.12, 0.23 and 0.48 % lower than without the filter, and the model bench's band tables are lower by at most 0.17 % at tt and 0.29 % at ss than in the last CI run. Band search and the tracking cell take this up like any other offset of the ring.

## Runs

The model bench (`signoff sim signoff/tonra.toml model --corner C -j 1`) and the vco bench (`signoff sim signoff/tonra.toml vco --corner C -j 1`) ran on commit 5a17ee6 with this oscillator on 2026-12-21, schematic. Jitter figures are estimates from the model. The CI figures are those of the second CI run (commit d29f6d5, the same figures as the first), and the jitter figures before the change are those of the note on the jitter estimate.

| figure | tt | ss | ff | before (tt, ss, ff) |
|---|---|---|---|---|
| jitter_ps | 3.28 | 2.58 | 3.22 | 6.82, 5.47, 6.88 |
| worst word, seed, skew | 8.005, 9, -2 ps | 8.99, 9, -2 ps | 8.01, 9, -2 ps | |
| random, of it | 2.05 | 1.77 | 2.54 | 6.30, 5.25, 6.35 |
| oscillator | 1.49 | 1.26 | 2.08 | 6.15, 5.10, 6.19 |
| oscillator through vs | 1.37 | 0.90 | 2.03 | 6.12, 5.02, 6.18 |
| detector, buffer and bias | 1.40 | 1.24 | 1.46 | 1.38, 1.24, 1.42 |
| fractional spurs (event model) | 2.56 (2.56) | 1.87 (1.56) | 1.98 (1.97) | 2.61, 1.56, 2.64 |
| free-running ring at 1 MHz | -81.9 dBc/Hz | -83.9 dBc/Hz | -78.7 dBc/Hz | -69.7, -71.9, -69.2 dBc/Hz |
| jitter_cpu_s | 163.8 | 156.4 | 203.7 | |
| model bench, CPU seconds | 694 | 677 | 762 | |

| row | tt | ss | ff | last CI (tt, ss, ff) |
|---|---|---|---|---|
| bandwidth_low (MHz) | 21.4 | 21.0 | 22.4 | 20.7, 20.4, 22.1 |
| bandwidth_high (MHz) | 28.8 | 25.7 | 24.4 | 26.9, 24.0, 23.7 |
| phase_margin (deg) | 62.2 | 60.6 | 62.2 | 62.6, 61.2, 62.1 |
| cold_start (us) | 1.676 | 1.802 | 1.650 | 1.68, 1.77, 1.65 |
| relock (ns) | 293 | 337 | 241 | 293, 341, 241 |
| vco_start (ns, fitted) | 9.21 | 11.73 | 6.99 | 9.46, 11.09, 7.39 |

The detector's current at gain code 3 is 3.9 % (tt) and 5.1 % (ss) higher than in the CI run, from the cascoded switches, which raises the bandwidths. The oscillator change moves the band tables by under 0.3 %. The model bench was run again at tt and ff on commit fbc9455, which carries this oscillator and a later change to the detector's cascode bias. It gave jitter_ps 3.28 and 3.21 ps and met every model row, in 741 and 818 CPU seconds.

| vco bench row | tt | ff | last CI (tt, ff) |
|---|---|---|---|
| range_low (GHz) | 2.938 | 3.623 | 2.940, 3.624 |
| range_high (GHz) | 5.632 | 6.214 | 5.631, 6.214 |
| band_overlap (%) | 57.7 | 69.1 | 56.8, 69.6 |
| lock_over_temperature (mV) | 123.6 | 95.2 | 123.6, 95.2 |
| lock_over_temperature_seeds (mV) | 91.7 | 64.1 | not in that run |
| track_unity (kHz) | 86.1 | 121.6 | 86.2, 119.5 |
| bias_mismatch (%) | 3.47 | 4.17 | 3.47, 4.17 |
| vco bench, CPU seconds | 915 | 829 | |

Each vco bench also ran its crossing rows at 125 and -40 degrees C and 0.665 V, all met. At tt the range was 3.027 to 5.630 and 2.839 to 5.473 GHz, and at ff 3.910 to 6.433 and 3.681 to 6.228 GHz (the locked crossing row at ff, 125 degrees C, has 3.910 to 6.426 GHz in the last CI). Every deck's settling check passed, the largest change before the first window being 0.05 %.

The filter's effect is taken at 10 MHz and held flat by the estimate. With a plain type-II loop of 21 to 29 MHz bandwidth and 61 degrees of phase margin, a density cut by a single pole at 0.63 to 1.43 MHz integrates to 0.38 to 0.72 of what its 10 MHz value held flat gives (a one-off numerical integration, not a bench), so the simplification does not favour the filter. The filter's pole also sits in the tracking loop, 10 to 12 times above its unity gain, which costs that loop 5 to 6 degrees of phase margin.
