# Gate-filter settling in the model

The ring's fixed source takes its gate gfix from vbpv through the gate filter (160 kohm and 1 pF, see the note on the noise on the gate of the ring's fixed source). While pre is high the bypass ties gfix to vbpv, and every deck of the model bench that measures the ring (band table, coarse points, divider) holds pre high. When pre falls at the release of the loop, the bypass opens and gfix moves to its leakage offset above vbpv through the filter, so the ring slows by a few tenths of a percent over a few hundred nanoseconds. That falls inside the cold start and the relock that the model judges, and the model had no state for it.

## Model

The oscillator now carries the gate's state g, the share of its step reached since the bypass opened. The ring runs at f(band, vs) (1 - s g), with s the gate_filter step of the parameter file. While en is high and pre is low, g follows 1 - exp(-t/tau). While pre is high, g is 0, because the bypass settles gfix through vbpv's 400 ohm within a nanosecond. A ring placed in lock by the step commands starts with g at 1. A file without a gate_filter line has s = 0, which is the model as it was.

## First fit

A deck per corner gave s and tau at the model bench's lock point of NFRAC 8.825. It held the ring of benches/decks/ring.sp (with its buffer and loads) in the bench's band, coarse code and vctrl, vbpv at the dc deck's value, pre high until 8 ns and low after it, for 408 ns with 4 ps steps. The ring's frequency over 10 ns windows ending 100, 200, 300 and 400 ns after the release, and gfix - vbpv at those times, are each fitted with one exponential through the two ratios of successive differences. The deck was run outside the benches on the header and netlist of each corner's model bench run of commit 6e5beac.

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

On commit 7d3a5cc the model bench did not yet write the gate_filter line, so the bench's own figures stayed those of the model without the state. The model bench was run again on that commit at tt, ss and ff, and every line of its figures and of its jitter estimate came out as in the run on commit 6e5beac, but for the new jitter_unlocked_words = 0. The runs at ss and ff on commit 6e5beac read the model from the worktree while the change of the note on the jitter word without lock was being built, so their jitter part already ran with it. Their figures are those of the model as it was.

| run | commit | cold_start_us | relock_ns | jitter_ps (estimate) | CPU (s) |
|---|---|---|---|---|---|
| model bench at tt | 6e5beac | 1.826 | 268 | 3.2734 | 470.1 |
| model bench at ss | 6e5beac | 1.89 | 347 | 2.5061 | 453.5 |
| model bench at ff | 6e5beac | 1.77 | 238 | 3.1301 | 518.0 |
| model bench at tt | 7d3a5cc | 1.826 | 268 | 3.2734 | 474.9 |
| model bench at ss | 7d3a5cc | 1.89 | 347 | 2.5061 | 461.6 |
| model bench at ff | 7d3a5cc | 1.77 | 238 | 3.1301 | 438.0 |

## Fit in the model bench

The model bench fits s and tau at the divider deck's point (the band nearest the target at vpre, its coarse code and the target's vctrl) after its detector transfer, and appends `gate_filter S TAU` to its parameter file before `tonra-model figures`, so the cold start, the relock and the jitter estimate all carry the state. Two decks of 10 ns with 4 ps steps hold the ring of the ring fragment at that point with pre low, the bypass open and vbpv at the dc deck's value. The operating point starts gfix 2.5 mV above vbpv in one deck and 2.5 mV below it in the other. Each deck gives the mean of gfix - vbpv over 4 to 6 ns and over 8 to 10 ns, and the ring's frequency over 8 to 10 ns.

gfix is a first-order node, dv/dt = (v_settled - v) / tau, so the slopes of the two decks against their levels give tau and the settled offset v_settled. The frequency against the level of gfix gives the gain k, the share of the frequency at vbpv per volt, and s = -k v_settled. `tonra-model gate-filter` does this arithmetic and fails when gfix does not settle toward a level, when a deck's gfix lies on the other side of vbpv from its start, or when a run is missing. The bench prints gate_step_pct, gate_tau_ns and gate_offset_mv as info lines, and a deck that gives no gfix level or no frequency fails the bench.

The start of 2.5 mV is set by the curvature of the gate leakage in gfix. The straight line through the two decks takes it up as an error of the offset that grows with the square of the start, while tau and k hold within 0.5 %. The offsets below are from the short decks at the points of the table that follows.

| start (mV) | tt offset (mV) | ss offset (mV) | ff offset (mV) |
|---|---|---|---|
| 10 | 0.555 | 1.430 | 0.216 |
| 5 | 0.571 | 1.445 | 0.248 |
| 2.5 | 0.575 | 1.449 | 0.256 |
| long run | 0.577 | 1.429 | 0.259 |

### Against the long run

The first fit's table above is of the oscillator before commits 79002b9 and 7a7e264 widened the control source and its pass gate, and at other lock points, so the long deck was run again at the short fit's points on the header and netlist of each corner's model bench run of commit f064748 (runs before-tt, before-ss and before-ff below). It holds pre high until 8 ns and low after it, for 408 ns with 4 ps steps. The settled offset and tau of gfix come from 10 ns means ending 100, 200, 300 and 400 ns after the release, through the two ratios of successive differences, which agree within 0.001. The gain comes from a straight line of the frequency against gfix over 38 windows of 10 ns from 20 to 400 ns after the release, whose worst residual is 0.04 MHz. The long s is the offset times that gain. The frequency's own exponential through the same four windows gives the last two columns, but its two ratios differ by up to 0.016, which moves its step by a few percent.

| corner | band, code, vctrl | s short (%) | s long (%) | tau short (ns) | tau long, gfix (ns) | gain short (% a mV) | gain long (% a mV) | s from the frequency (%) | tau from the frequency (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9, 1, 0.3182 V | 0.2793 | 0.2801 | 213.2 | 213.2 | 0.4858 | 0.4854 | 0.292 | 213.9 |
| ss | 8, 2, 0.2955 V | 0.4583 | 0.4525 | 286.4 | 286.6 | 0.3163 | 0.3168 | 0.456 | 285.3 |
| ff | 7, 0, 0.3570 V | 0.1783 | 0.1797 | 153.8 | 153.8 | 0.6967 | 0.6947 | 0.187 | 154.2 |

The short fit comes within 1.3 % of the long one on s and within 0.1 % on tau at every corner. Its two decks took 9.9, 11.3 and 10.6 CPU s at tt, ss and ff, against 239, 218 and 205 CPU s for the long deck alone. These are schematic figures. The long deck and the short decks at starts of 5 and 10 mV ran outside the benches on the same headers and netlists, and the short fit at 2.5 mV is that of the bench's own decks in the runs after-tt, after-ss and after-ff below, which gave the same figures as the same decks run outside the bench.

## Bench runs with the fit

The figures below are from the model bench, `env -u EVENT -u NOISE_WORDS NFRAC=8.825 signoff sim signoff/tonra.toml model --corner C -j 1 --out build/runs/NAME`, before on commit f064748 (NAME before-C) and after on commit 6fe3ee2 (NAME after-C), at tt, ss and ff. They are from the model fitted to schematic decks in the same run, and the jitter is an estimate.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| gate_step_pct | | 0.2793 | | 0.4583 | | 0.1783 |
| gate_tau_ns | | 213.2 | | 286.4 | | 153.8 |
| gate_offset_mv | | 0.575 | | 1.449 | | 0.256 |
| cold_start_us | 1.812 | 1.814 | 1.85 | 1.86 | 1.754 | 1.752 |
| relock_ns | 216 | 205 | 169 | 167 | 226 | 225 |
| bandwidth_min_mhz | 22.69 | 22.69 | 21.32 | 21.32 | 23.05 | 23.05 |
| bandwidth_max_mhz | 28.51 | 28.51 | 29.40 | 29.40 | 24.06 | 24.06 |
| phase_margin_deg | 62.04 | 62.04 | 59.15 | 59.15 | 62.09 | 62.09 |
| jitter_ps (estimate) | 3.2345 | 3.2341 | 2.4147 | 2.4138 | 3.0876 | 3.0867 |
| cpu_s | 531.2 | 449.8 | 506.8 | 427.8 | 559.2 | 574.4 |

Every row of the model bench is met at the three corners after the change. The cold start of single words moves by -22 to +14 ns and the worst word of each corner by at most 10 ns, and the relock comes 1 to 11 ns earlier. The bandwidth and phase margin rows are unchanged, and the jitter estimate moves by less than 0.001 ps. The lock point's vctrl at NFRAC 8.825 is lower by 4.1 mV at ff, 7.2 mV at tt and 17.1 mV at ss. The runs before-tt, before-ss and before-ff shared the machine with the long and short decks above and with a rebuild of the tools, so the differences of cpu_s between them and the after runs are not those of the fit, whose two decks take about 11 CPU s a corner.
