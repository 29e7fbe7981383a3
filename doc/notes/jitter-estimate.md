# Jitter estimate

The jitter row (at most 5.0 ps, 10 kHz to 100 MHz, worst word, fractional spurs included) was first missed. The estimate was 6.82 ps at tt, 5.47 ps at ss and 6.88 ps at ff, and in each corner the ring's noise entering through its supply node vs made most of it. The oscillator's low-pass on the gate of its fixed source (attempt 4 below) brings it to 3.28, 2.60 and 3.21 ps (`signoff sim signoff/tonra.toml model --corner C` on commit 3e024d6, 2026-12-21, schematic, estimates), so the row and the stretch row are met at every corner.

The sensitivity deck now includes the ring with its clock loads, its driver and the 50 fF sampling load from benches/decks/ring.sp, starts from the shared ring_ic with the bypass logic held as settled, and holds branch currents to 10 nA. On commit 45322b9 the model bench at tt (`NFRAC=8.825 signoff sim signoff/tonra.toml model --corner tt --out /tmp/noise/tt`, schematic, estimate) gives 3.29 ps (random part 2.05 ps, spurs 2.56 ps, worst word 8.005, seed 9) against 3.28 ps in the CI run, with jitter_cpu_s of 132.5 on a machine running other benches.

## Runs

The figures below are those before the oscillator's change, from `signoff sim signoff/tonra.toml model --corner C` on commit be907e2 (2026-12-21, schematic). All figures are estimates from the model.

| figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps | 6.82 | 5.47 | 6.88 |
| worst word, seed, skew | 8.005, 6, -2 ps | 8.01, 5, +2 ps | 8.01, 4, -2 ps |
| random, of it | 6.30 | 5.25 | 6.35 |
| oscillator | 6.15 | 5.10 | 6.19 |
| oscillator through vs | 6.12 | 5.02 | 6.18 |
| detector, buffer and bias | 1.38 | 1.24 | 1.42 |
| filter resistor | 0.11 | 0.12 | 0.10 |
| divider | 0.04 | 0.07 | 0.02 |
| reference (assumed source) | 0.06 | 0.06 | 0.06 |
| fractional spurs and residue | 2.61 | 1.56 | 2.64 |
| the same, matched table | 1.77 | 1.00 | 1.70 |
| largest line | -28.2 dBc at 2.5 MHz | -32.3 dBc at 5 MHz | -27.5 dBc at 5 MHz |
| free-running ring at 1 MHz | -69.7 dBc/Hz | -71.9 dBc/Hz | -69.2 dBc/Hz |
| jitter_cpu_s | 107.3 | 106.8 | 126.1 |

An earlier sweep of 17 words took up to 170 CPU seconds at tt and was cut to 13. The 4 words left out (8.0002, 8.001, 8.998 and 9.005) came within 0.06 ps of their neighbours at tt. The linear figure for the spurs and the event model's own run of the worst case agreed within 0.01 ps at every corner.

## Words of the sweep

Most of the jitter part's time goes to its decks. tonra-model jitter itself, with 13 words and the check run, took 17.5 to 23.6 CPU seconds a corner on the parameter and noise files of the grid runs (see the note on the jitter decks at every word). On those files the worst word is 8.005 at tt, 8.99 at ss and 8.01 at ff, and the near-integer words come to the following jitter_ps, in ps.

| word | tt | ss | ff |
|---|---|---|---|
| 8.0005 | 3.17 | 2.43 | 3.15 |
| 8.002 | 3.22 | 2.45 | 3.17 |
| 8.005 | 3.28 | 2.47 | 3.21 |
| 8.01 | 3.24 | 2.43 | 3.23 |
| 8.02 | 2.98 | 2.30 | 3.10 |
| 8.98 | 2.99 | 2.55 | 3.12 |
| 8.99 | 3.10 | 2.64 | 3.16 |
| 9.002 | 2.96 | 2.56 | 3.02 |
| 9.01 | 2.99 | 2.54 | 3.07 |

The tt column uses the noise file of word 8.0 (band 7) and ss that of 8.75 (band 13), both from commit d77f9d9, and ff that of 8.5 (band 4) from commit 0c947a1. Leaving out 8.0005, 8.02, 8.98 and 9.002 keeps the worst word of every corner and gives the same jitter_ps, so the sweep now holds the other nine words. On the parameter and noise files of the tt model run of the spec check of commit 7f53082, tonra-model jitter took 16.5 CPU seconds with 13 words and 11.1 with nine, and every line of its output other than those of the four words was the same.

## Largest source

The ring's sensitivity to charge on vs is about -580 s/C at tt, the same at both kicks, so a current noise into vs moves the ring's frequency directly. At the vs sense of the ring deck the largest densities at 10 MHz are those of the pass gate that carries vbpv to the fixed source's gate (Nfgn 1.2e-10 A/sqrt(Hz), Nfgp 5.2e-11) and of the bias's core and vbpv devices (Ncorep2 8.3e-11, Nvbpvsrc 5.8e-11, Rcore 5.1e-11), each multiplied by the fixed source's transconductance. The ring's own stages give about 1.7e-11 a device. The oscillator's share through vs is 6.1 of its 6.2 ps at tt.

## Attempts

Attempts 1 to 3 add capacitors to a copy of the run's netlist and run the noise decks again on the same sensitivity run (the capacitors do not move the ring's edges, since vbpv is held in that deck). None of those three is in the circuits.

| attempt | tt | ss | ff |
|---|---|---|---|
| 1. 5 pF from the fixed source's gate (gfix) to vdd in the oscillator, a pole of the pass gate's resistance near a few MHz | 3.33 ps (oscillator 1.53) | 2.36 ps (oscillator 1.27) | 3.68 ps (oscillator 2.13) |
| 2. attempt 1 and 10 pF from the detector's tail gate line (vtail) to vss | 3.11 ps (detector 0.70) | not run | not run |
| 3. 20 pF on gfix and 10 pF on vtail | 2.83 ps (oscillator 0.83) | not run | not run |
| 4. in the oscillator: 160 kohm and 1 pF on gfix behind the pass gate, a pole near 0.9 MHz at tt, with a bypass that holds gfix at vbpv for the first 58 (ff) to 118 ns (ss) after enable | 3.28 ps (oscillator 1.49) | 2.58 ps (oscillator 1.26) | 3.22 ps (oscillator 2.08) |

With attempt 1 the row is met at every corner and the stretch row at tt and ss. The fractional spurs (2.6 ps at tt and ff) are then the largest part. The white noise of each device is taken from 10 MHz and assumed flat, so the attempts' low-pass on gfix is counted as if it held across the band, which favours them above the pole and penalises them below it, where the loop suppresses the ring anyway. Attempt 4 is the change made to the oscillator, run as the whole model bench at each corner on commit 5a17ee6 with the oscillator changed, a commit that also carries the detector's cascoded switches (see the note on the noise on the gate of the ring's fixed source).

## Ring not settled before the kicks

The first sensitivity runs (the same benches on commit bdae19e) started their kicks 4 ns after the ring's start. At ss the ring started only at 5.1 ns and its period was still falling from 245.7 to 225.5 ps over the first kicks, so the period drift read as a sensitivity of about 6100 s/C, ten times the tt figure, and the estimate came to 18.9 ps. At tt the lead's period still moved from 226.81 to 226.39 ps and gave 7.44 ps. The kicks now start 10 ns after the ring's start, after 10 free periods, and tonra-model jitter fails when the two halves of that lead differ in period by more than 3e-4.

## Seed INL from unit currents

The estimate takes each seed's INL as the matched dynamic table plus the end-point error of its 16 unit tail currents from an operating point. At ss, against the pdpi bench's transient seed tables with out at the window's low end (`signoff sim signoff/tonra.toml pdpi --corner ss`, 2026-12-20, the netlist of that run), the seed-induced part of the INL (seed table less the matched table) and the operating-point estimate differ by 0.004 to 0.008 LSB rms over the 17 codes for all 10 seeds, while that part itself is 0.012 to 0.043 LSB rms. The largest INL of each seed agrees within 0.011 LSB. The operating points were taken at vctrl 0.2230 V with the run's own netlist and the pdpi bench's seed rule.

## Left out

The divider's own mismatch is not simulated and is not in the estimate. The div bench's rows bound the matched divider's FBA/FBB skew at 2 ps, and both signs of that bound are taken for every seed. The band bank's switches and plates reach the ring only through its capacitors and are not counted. The ring's noise is taken at the bench's own lock point and serves every word. The note on the jitter decks at every word gives the random part at each word's own lock point. The divider is four clock stages, each at its trip point, which is an upper estimate.
