# Jitter at fast devices with high passives

At ff, 0.735 V and -40 C with res_scale and cap_scale at 1.2, the jitter estimate misses the 3.5 ps stretch goal and meets the 5 ps row. On commit 1e91658 it read 3.754 ps. The model bench at the crossing on commit 6e5beac, `env -u EVENT -u NOISE_WORDS NFRAC=8.825 signoff sim signoff/tonra.toml model --corner ff --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40 --at vdd=0.735 -j 1 --out build/runs/high_base` (the options of `make crossing-set-high`, 497 CPU seconds), reads 3.838 ps at NFRAC 8.005, mismatch seed 7 and an FBB skew of -2 ps. Every figure in this note is an estimate from the model and from simulated sensitivities and device noise on the schematic.

## By source

| part | crossing (ps) | ff corner, same commit (ps) |
|---|---|---|
| jitter_ps | 3.838 | 3.130 |
| worst word, seed, skew | 8.005, 7, -2 ps | 8.01, 7, -2 ps |
| random part | 2.455 | 2.361 |
| oscillator | 1.594 | 1.834 |
| of it through vs | 1.527 | |
| detector, buffer and bias | 1.863 | 1.483 |
| filter resistor | 0.123 | |
| divider | 0.022 | |
| reference (assumed source) | 0.057 | |
| fractional spurs and residue | 2.950 | 2.055 |
| the same, matched table at the fitted skew | 1.992 | 1.057 |
| the event model's own run of the worst case | 2.943 | |

The spurs carry 59 % of the variance and the detector 24 %. Both are larger than at the ff corner. The model bench's matched INL table at the crossing is about twice that of the ff corner (0.51 LSB at code 1 and 0.33 at code 3, against 0.22 and 0.15), and the detector's current noise reaches the output through a filter resistor 1.5 times as large (1.92 against 1.28 kohm) at gain code 0. Of the detector's noise at 10 MHz, 80 % is that of the tail bias chain that sets vtail (Nmirror 23 %, Nmirrorout 23 %, Nvtail 20 % and Ncopy 14 % of the variance), which reaches every unit tail alike.

## By word

`tonra-model jitter` on the run's parameter and noise files with the nine words of the sweep and the four that it leaves out (`--words 8.0,8.0005,8.002,8.005,8.01,8.02,8.5,8.825,8.98,8.99,9.002,9.01,9.6`, 20 CPU seconds, commit 1b5edb5) gives the following, in ps. The random part uses the ring noise of the bench's lock point for every word.

| word | jitter | spurs | random |
|---|---|---|---|
| 8.0 | 2.455 | 0.000 | 2.455 |
| 8.0005 | 3.734 | 2.813 | 2.455 |
| 8.002 | 3.798 | 2.898 | 2.455 |
| 8.005 | 3.838 | 2.950 | 2.455 |
| 8.01 | 3.745 | 2.828 | 2.455 |
| 8.02 | 3.468 | 2.451 | 2.455 |
| 8.5 | 2.460 | 0.000 | 2.460 |
| 8.825 | 2.582 | 0.803 | 2.454 |
| 8.98 | 3.415 | 2.377 | 2.452 |
| 8.99 | 3.590 | 2.622 | 2.452 |
| 9.002 | 3.539 | 2.552 | 2.451 |
| 9.01 | 3.496 | 2.493 | 2.451 |
| 9.6 | 2.527 | 0.619 | 2.450 |

The four words left out of the sweep stay below its worst word, so the sweep keeps the worst case at this crossing as well. Every word from 8.0005 to 8.01 and 8.99 and 9.002 misses 3.5 ps. Removing the detector's whole share would bring 8.005 to 3.35 ps, and bringing its spurs down to those of the matched table at the fitted skew would bring it to 3.16 ps.

The decks were also run at the lock point of five of those words, each with its own ring noise, by the model bench's NOISE_WORDS hook at the crossing (`env -u EVENT NOISE_WORDS="8.0005 8.005 8.02 8.98 9.002" NFRAC=8.825 signoff sim signoff/tonra.toml model` with the crossing's options, `-j 1 --out build/runs/high_words`, commit 7d3a5cc). No word failed. That mode prints no jitter_ps, so signoff reports the two jitter rows as not measured in that run.

| word | band, vctrl | random (ps) | oscillator (ps) | of it through vs (ps) | detector (ps) | ISF rms (s/C) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 8.0005 | 6, 0.3566 V | 2.491 | 1.646 | 1.576 | 1.864 | 423 | 117 |
| 8.005 | 6, 0.3554 V | 2.486 | 1.639 | 1.574 | 1.863 | 418 | 116 |
| 8.02 | 6, 0.3514 V | 2.493 | 1.653 | 1.580 | 1.862 | 440 | 119 |
| 8.98 | 9, 0.3829 V | 2.477 | 1.636 | 1.576 | 1.855 | 421 | 125 |
| 9.002 | 9, 0.3777 V | 2.471 | 1.630 | 1.568 | 1.852 | 419 | 138 |

With its own ring noise, 8.005 comes to sqrt(2.486^2 + 2.950^2) = 3.858 ps, 0.02 ps above the bench's figure.

## Attempts

The three attempts change the detector's tail bias in a copy of the run's netlist and run the run's detector noise deck again on it, by a script outside the project. The ring, its sensitivity and every other deck are unchanged, because the change does not reach them, and `tonra-model jitter` then runs on the run's parameter file and the noise file with the new detector lines (commit 1b5edb5 of the tool). The detector deck gives the noise at 10 MHz, which the estimate holds flat, so for each attempt the same deck was also run from 100 kHz to 100 MHz and the detector's share was integrated with that spectrum through the same loop at 8.005 (a one-off calculation outside the project, linked against the model library). The corrected figure replaces the flat detector share with the integrated one.

| attempt | change in the pdpi copy | detector (ps) | jitter_ps (ps) | detector with its spectrum (ps) | jitter with it (ps) |
|---|---|---|---|---|---|
| none | the run as it is | 1.863 | 3.838 | 1.838 | 3.83 |
| 1 | 10 pF times cap_scale from vtail to vss | 0.893 | 3.473 | 0.992 | 3.50 |
| 2 | 40 pF times cap_scale from vtail to vss | 0.658 | 3.419 | 0.741 | 3.44 |
| 3 | Nmirror and Nmirrorout degenerated by 5 kohm and Nmirrorcas (four units) by 1.25 kohm, times res_scale | 1.600 | 3.718 | not run | |

With 10 pF the detector's output noise in the state where it drives out falls by 3 % at 1 MHz, 22 % at 3.2 MHz and 57 % at 10 MHz, which puts the pole on vtail near 4 MHz, and with 40 pF it falls by 29 % at 1 MHz, which puts it near 1 MHz. The detector noise left at 10 MHz with either is that of the loads, the park switches and the bias's core. The flat estimate favours a capacitor on vtail, because the loop passes the detector's noise below its bandwidth, where the capacitor removes less. Attempt 1 reaches the goal only on the flat estimate, and attempt 2 meets it by 0.06 ps with the spectrum. Both slow the detector's answer to a change of the gain code, which the logic makes at the end of calibration (from code 3 to code 0 at this crossing) and follows with 16 reference cycles (32 ns) of RELEASE before the loop is released. A deck of the bias and the detector alone in the run's netlist and its copies (the static state with ref high and both feedback lines low, the gain code stepped from 3 to 0 at 10 ns, 610 ns in 20 ps steps) gives the current into out as follows.

| netlist | current at code 3 (uA) | final at code 0 (uA) | within 10 % of the step after | within 1 % after | 32 ns after the step (uA) |
|---|---|---|---|---|---|
| the run's | 99.75 | 64.54 | 17 ns | 27 ns | 64.67 |
| attempt 1 | 99.75 | 64.54 | 158 ns | 290 ns | 100.36 |
| attempt 2 | 99.75 | 68.22 at 600 ns, not settled | 453 ns | 572 ns | 117.49 |
| attempt 3 | 93.67 | 60.99 | 17 ns | 28 ns | 61.13 |

With a capacitor on vtail the detector therefore still runs near the current of code 3 when the loop is released, which raises the loop's gain through the first few hundred nanoseconds of acquisition. Either attempt would need a longer RELEASE in the logic and a cold start checked on transistors, and 48 pF at the crossing is a large capacitor beside the detector.

Attempt 3 lowers the mirror pair's noise at its source instead of filtering vtail, and it settles as the run's netlist does. Its resistors drop about 65 mV, which takes the copy node from 0.440 to 0.375 V and leaves Nmirrorout 0.30 V of source-drain voltage, and the detector's current falls by 6 % at code 3 and 5.5 % at code 0, which the gain calibration would partly take up. The resistors add their own thermal noise, and the detector's share falls only from 1.86 to 1.60 ps. A larger resistance was not tried.

A change of this kind in circuits/pdpi.sp moves the pdpi bench (transfer and INL at the corners and crossings), the spur bench (the detector's ripple into the filter), the loop bench's settling and ten-cycle runs and the model bench (its transfer deck, the detector current it fits and the jitter estimate), and the logic's RELEASE length may have to follow. None of the attempts is in the circuits, so the crossing's figure stays 3.838 ps.
