# Gate-filter settling in the model

The ring's fixed source takes its gate gfix from vbpv through the gate filter (160 kohm and 1 pF, see the note on the noise on the gate of the ring's fixed source). While pre is high the bypass ties gfix to vbpv, and every deck of the model bench that measures the ring (band table, coarse points, divider) holds pre high. When pre falls at the release of the loop, the bypass opens and gfix moves to its leakage offset above vbpv through the filter, so the ring slows by a few tenths of a percent over a few hundred nanoseconds. That falls inside the cold start and the relock that the model judges, and the model had no state for it.

## Model

The oscillator now carries the gate's state g, the share of its step reached since the bypass opened. The ring runs at f(band, vs) (1 - s g), with s the gate_filter step of the parameter file. While en is high and pre is low, g follows 1 - exp(-t/tau). While pre is high, g is 0, because the bypass settles gfix through vbpv's 400 ohm within a nanosecond. A ring placed in lock by the step commands starts with g at 1. A file without a gate_filter line has s = 0, which is the model as it was.

## Fit

A short deck per corner gives s and tau at the model bench's lock point of NFRAC 8.825. It holds the ring of benches/decks/ring.sp (with its buffer and loads) in the bench's band, coarse code and vctrl, vbpv at the dc deck's value, pre high until 8 ns and low after it, for 408 ns with 4 ps steps. The ring's frequency over 10 ns windows ending 100, 200, 300 and 400 ns after the release, and gfix - vbpv at those times, are each fitted with one exponential through the two ratios of successive differences. The deck was run outside the benches on the header and netlist of each corner's model bench run of commit 6e5beac.

| corner | band, code, vctrl | s (%) | tau from the frequency (ns) | tau from gfix (ns) | gfix - vbpv settled (mV) | frequency per mV (%) |
|---|---|---|---|---|---|---|
| tt | 10, 1, 0.384 V | 0.315 | 214 | 213 | 0.58 | 0.55 |
| ss | 9, 2, 0.389 V | 0.500 | 288 | 287 | 1.43 | 0.35 |
| ff | 7, 0, 0.331 V | 0.195 | 145 | 154 | 0.26 | 0.75 |

The two ratios of each fit agree within 0.01 at tt and ss and within 0.08 at ff. The same ring started from its operating point with pre low (gfix at its leakage offset from the start) ran 0.50 % (ss), 0.29 % (tt) and 0.15 % (ff) slower than with pre high, with both rings read over 6.5 to 7.5 ns. The ss corner's header has the passives at +20 % and 125 C, which is why its step and time constant exceed the 0.31 % and 250 ns given for ss in the note on the noise on the gate.

## Runs

The before figures are those of the model bench, `env -u EVENT -u NOISE_WORDS NFRAC=8.825 signoff sim signoff/tonra.toml model --corner C -j 1 --out DIR`, on commit 6e5beac. The after figures are `tonra-model figures` on commit 7d3a5cc, on the parameter file of the same run with the line `gate_filter S TAU` of the table added (tau from gfix). Both are from the model.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| cold_start_us | 1.826 | 1.818 | 1.89 | 1.88 | 1.77 | 1.77 |
| relock_ns | 268 | 259 | 347 | 333 | 238 | 236 |
| bandwidth_min_mhz | 21.24 | 21.24 | 22.70 | 22.70 | 22.24 | 22.24 |
| bandwidth_max_mhz | 28.99 | 28.99 | 27.88 | 27.88 | 24.85 | 24.85 |
| phase_margin_deg | 61.88 | 61.88 | 59.79 | 59.79 | 61.92 | 61.92 |

The cold start of single words moves by -18 to +16 ns, and the worst word of each corner by at most 10 ns. The relock comes 2 to 14 ns earlier. During the outage pre holds the bypass, so the ring returns to its bypassed frequency, and after the release the drift of at most 0.5 % over 150 to 290 ns is tracked by a loop of 21 to 29 MHz bandwidth. The worst cold start moves by at most 0.5 % and the worst relock by at most 4 %, both earlier, so the lock time does not move toward its limits. The bandwidth and phase margin rows are unchanged, because their worst cases stay at the same words and window ends. The lock point's vctrl is lower by 4 mV at ff, 8 mV at tt and 17 to 19 mV at ss, which is the ring's slowing through Kvco.

The model bench itself does not yet write the gate_filter line, because its fit deck is not in benches/model.sh, so the bench's figures stay those of the model without the state. The model bench was run again on commit 7d3a5cc at tt, ss and ff, and every line of its figures and of its jitter estimate came out as in the run on commit 6e5beac, but for the new jitter_unlocked_words = 0. The runs at ss and ff on commit 6e5beac read the model from the worktree while the change of the note on the jitter word without lock was being built, so their jitter part already ran with it. Their figures are those of the model as it was.

| run | commit | cold_start_us | relock_ns | jitter_ps (estimate) | CPU (s) |
|---|---|---|---|---|---|
| model bench at tt | 6e5beac | 1.826 | 268 | 3.2734 | 470.1 |
| model bench at ss | 6e5beac | 1.89 | 347 | 2.5061 | 453.5 |
| model bench at ff | 6e5beac | 1.77 | 238 | 3.1301 | 518.0 |
| model bench at tt | 7d3a5cc | 1.826 | 268 | 3.2734 | 474.9 |
| model bench at ss | 7d3a5cc | 1.89 | 347 | 2.5061 | 461.6 |
| model bench at ff | 7d3a5cc | 1.77 | 238 | 3.1301 | 438.0 |

To carry the state in every run, the bench would run the two decks above at its lock point after the divider deck (3.7 CPU minutes for both at ss) and add the fitted line to its parameter file before the figures.
