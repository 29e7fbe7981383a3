# TONRA

TONRA is a fractional-N ring PLL that clocks a 4.0 to 4.8 GS/s time-interleaved ADC. A 500 MHz reference is multiplied by NFRAC = 8.0 to 9.6. A first-order phase accumulator dithers an 8-to-10 divider, and its residue, requantized to sixteenths of an oscillator period, sets the weights of a hybrid phase/current-mode interpolator (HPC-PI) that is merged into a CML XOR phase detector. The divider's quantization error is cancelled in the charge domain with no calibration of the interpolator, so the loop can run at a 25 MHz closed-loop bandwidth. The design is pre-layout on the ASAP7 predictive FinFET kit at 0.7 V ±5 %, -40 to 125 °C. The technique follows R. K. Nandwana et al., "A Calibration-Free Fractional-N Ring PLL Using Hybrid Phase/Current-Mode Phase Interpolation Method", IEEE Journal of Solid-State Circuits, 2015.

```
 REF 500 MHz ──► PD-PI (4 CML XORs, 16-unit DAC) ──► LPF (R, C1, C2) ──► VCTRL
                   ▲ FBA   ▲ FBB     ▲ T[15:0]                              │
                   │       │         │ WREG                                 ▼
                 DIV 8..10 (TSPC, retime) ◄── VCO_BUF ◄── VCO (split source, VS, 16 bands)
                   │ FBC ▲ MOD, HALF   └──► FCNT (VCO/2 counter)   └──► DRV ──► ADC clock (50 fF)
                   ▼     │
                 LOGIC (accumulator, requantizer; sequencer, band search, gain calibration, lock, registers)
```

## Results

The figures below are from the CI run of commit d8d71f7 on a clean clone (`bash .ci/run`, empty HOME, alone on 8 cores), which ended SIGNOFF PASS: 73 of 73 spec items met, the goal met and 3 of 3 planted faults caught. Every analog figure is from the schematics with the stated wire loads and junction areas, since no analog block is drawn. Model figures come from the event-driven model fitted in the same bench run. The jitter is an estimate from simulated sensitivities and device noise.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| range_low (GHz) | at most 4.0 | 2.969 | 3.019 | 3.397 | vco bench |
| range_high (GHz) | at least 4.8 | 5.698 | 6.059 | 5.862 | vco bench |
| band_overlap (%) | at least 30 | 58.70 | 37.78 | 69.71 | vco bench |
| pdpi_inl (LSB) | at most 0.5 | 0.158 | 0.196 | 0.130 | pdpi bench, worst of 10 seeds and both window ends |
| spur_500m (dBc) | at most -32 | -53.31 | -58.48 | -48.37 | spur bench (detector and filter on transistors, largest oscillator gain in range) |
| spur_1g (dBc) | at most -32 | -50.49 | -55.94 | -44.52 | same |
| driver_edge (ps) | at most 25 | 11.22 | 19.35 | 6.660 | driver bench |
| driver_duty (%) | 45 to 55 | 51.10 | 51.71 | 50.37 | driver bench |
| bandwidth_low (MHz) | at least 18 | 22.69 | 21.32 | 23.05 | model bench |
| bandwidth_high (MHz) | at most 32 | 28.51 | 29.40 | 24.06 | model bench |
| phase_margin (deg) | at least 55 | 62.04 | 59.15 | 62.09 | model bench |
| cold_start (us) | at most 2.0 | 1.814 | 1.860 | 1.752 | model bench, with the gate filter's settling fitted in the same run |
| relock (ns) | at most 400 | 205.0 | 167.0 | 225.0 | model bench |
| jitter (ps rms, estimate) | at most 5.0 (stretch 3.5) | 3.234 | 2.414 | 3.087 | model bench, worst of 9 words, 10 INL seeds and the matched divider's skew bound |
| lock (kHz) | at most 500 | 11.55 | 34.59 | 73.73 | loop bench, settling run (behavioural oscillator and divider, the rest on transistors) |
| lock_phase (ps) | at most 30 | 14.65 | 13.87 | 14.00 | same |
| model_agreement (%) | at most 20 | 5.331 | 6.618 | 5.802 | model against the settling run |
| power_analog (mW) | at most 32 | 3.302 | | | loop bench, ten-cycle run (every block on transistors) |
| power_logic (mW) | at most 32 | 0.658 | | | routed logic, OpenROAD estimate |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0, 29, 0 | | | logic bench around the model, Icarus reset test |
| flow_setup, flow_hold (ns) | at least 0 | 0.033, 0.023 | | | routed logic, slow and fast corners, 5 % derate |
| flow_drc | 0 | 0 | | | routed logic |

The lock rows' text in the locked limits says "transistors, schematic". Their figures come from the settling run, whose oscillator and divider are behavioural and fitted in the same run.

### Project rows

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| ten_cycle_agreement (%, against the model) | at most 20 | 2.301 | 7.018 | 1.977 |
| ten_cycle_baseline_drift (ps a cycle) | -0.2 to 0.2 | -0.044 | 0.059 | -0.003 |
| ten_cycle_baseline_phase (ps) | -30 to 30 | -6.407 | -7.975 | -2.017 |
| ten_cycle_step (ps) | 85 to 115 | 108.4 | 109.7 | 106.2 |
| ten_cycle_count (periods) | -1 to 1 | 0.446 | 0.421 | 0.458 |
| ten_cycle_correction (%) | at least 0 | 99.92 | 93.35 | 103.4 |
| pdpi_inl_rms (LSB) | at most 0.15 | 0.083 | 0.114 | 0.073 |
| lock_over_temperature_seeds (mV) | at least 0 | 89.37 | 78.16 | 6.700 |
| bias_mismatch (%) | at most 5 | 3.467 | 2.821 | 4.167 |
| track_unity (kHz) | at most 200 | 82.06 | 65.09 | 117.2 |

The vco bench also holds range, overlap and bias mismatch at the four corner crossings, and drift over temperature at the two passive crossings, in every run. The divider, counter, weight register and parked-detector rows are met at every corner. Every row with its figure is in the datasheet.

### Open rows

These stand in `signoff/pending`. None is judged by `signoff`, and each has its analysis and its recorded attempts in the note named.

| row | best figure | attempts |
|---|---|---|
| model-bandwidth-other-temperature | a loop calibrated at 125 °C and run at -40 °C reaches 36.40 MHz at ss, 0.665 V, and one calibrated cold and heated 15.49 MHz at the window's low end | three, a ptat share of the detector current (note on the loop bandwidth after a temperature drift) |
| ten-cycle-gain-patches | the model's gain at 1.10 and 0.90 reads ten_agreement_pct 6.98 and 3.62 %, not over 20 % | the row's measure moves by about 5 % of the step for a 10 % gain error (note on the ten-cycle run started in lock) |
| crossing-model-ff-passives-high-jitter | 3.838 ps against the 3.5 ps stretch goal at ff with the passives at +20 % | three (note on the jitter at fast devices with high passives) |
| crossing-pdpi-ss-passives-low | pdpi_inl_rms 0.1814 LSB at ss with the passives at -20 % | three (design note on the steering gate drivers) |

The CI run took 161.5 CPU minutes and 24.8 minutes of wall time (see the note on the run time of the CI run). The release runs and the changes between them are in the release note.

## Using it

The commands below do all the set-up on a fresh machine of this project's kind (Debian with ngspice 45, Icarus Verilog, Verilator, the ASAP7 kit under `PDK_ROOT` and the `signoff` command installed). The first fits what the loop's two runs need at one corner (the static blocks, a scan of the bands around the target, the lock point's band, the divider and the detector's transfer) and runs them there (the settling run with the behavioural oscillator and divider, and the ten-cycle run of the whole transistor deck, each against the model), the second fits every block at a corner and runs the event-driven model through one event, and the third runs every test. Before it builds, the first command installs whichever Debian packages of `packages.txt` are missing (CMake, g++, FFTW, Python 3 with matplotlib and a few shell tools), which needs root, and every target that builds does the same.

```
make loop CORNER=tt NFRAC=8.825
make model CORNER=tt NFRAC=8.825 EVENT=refloss:20
bash .ci/run
```

`bash .ci/run` installs the Debian packages the build uses and calls `make test`, which builds the measurement library, the model around the Verilated logic and the tools from source, runs `ctest`, then runs `signoff run signoff/tonra.toml` whole and prints `signoff/pending`. `EVENT` takes coldstart, refloss:N, step:PS and nfrac:VALUE. Other targets are `make bench BLOCK=vco CORNER=ss` (blocks vco, div, pdpi and driver), `make -j 2 crossings BLOCK=pdpi` (one bench at the four corner crossings, two at a time, into build/crossings), `make -j 2 crossing-sets` (the model bench at the four crossings, into build/crossings/model, which rewrites the logic bench's crossing sets in tests/cases), `make noise-words CORNER=tt` (the jitter estimate's sensitivity and noise decks at the lock point of every word of a grid), `make spur-cross CORNER=ff` (the spur bench's cross-check on the whole analog top), `make wires` (every bench at twice the stated wire loads, which writes the table of the report on wire loads into build/wires/table.md), `make power-blocks` (the loop bench at tt with a supply probe on every analog block, into build/power-blocks), `make datasheet SHEET_RUN="..."` (the datasheet's rows from a whole run's values.csv, and its area table), `make flow` (the logic through the stock OpenROAD flow into build/flow, see the flow manual), `make plots` (the model bench at tt, ss and ff and the loop bench at tt into build/plots, each with a run record, and the flow into build/flow, then the plots of `doc/plots/` with a text file each that names the run; `make -j 4 plots` runs the four benches side by side, and `make plot-figures` remakes the plots from the runs already there, the layout plot from build/flow), `make build` and `make ctest`. A wrong `CORNER`, an `NFRAC` outside 8.0 to 9.6, an unknown `EVENT` or an unknown `BLOCK` stops with a message before any simulation.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine kind (`signoff help`). It runs the benches of `signoff/tonra.toml` at the tt, ss and ff corners of `signoff/tonra.limits.toml` and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. Rows that are not met are listed in `signoff/pending`, which CI prints. A row keyed by one of signoff's items (NAME:CHECK:ITEM) leaves the verdict at SIGNOFF OPEN while it fails, and rows keyed with no colon are the project's own, printed but not judged. No release is made while a row is listed, unless analysis and three recorded attempts show it out of reach and the locked limits carry it as such. The last release, `signoff run signoff/tonra.toml --release` on commit 8f0023b (2026-12-23, alone on 8 cores, 37.0 minutes), ended SIGNOFF PASS with 73 of 73 spec items, the goal and 4 of 4 faults caught. The release run of commit 9098b52 before it ended SIGNOFF FAIL on ten_cycle_baseline_drift, so no release was made from it (see the release note).

The faults check of `signoff/tonra.toml` plants four bugs, each in a copy of the project and never in the product, and each must turn a met row into a failed one with a figure. The slips in the circuits and the logic are patches under `tests/faults/`, and their figures and run times are in the note on the planted faults. The filter fault is planted only by `signoff run signoff/tonra.toml --release`, not in CI, because the faults check starts once every bench has ended and this fault reruns the model bench at three corners, which took the release run's faults check to 13.8 minutes against 2.3 in CI.

| fault | caught by | row |
|---|---|---|
| C1 of the loop filter written as 350 pF in place of 35 pF (`lpf_c1_tenfold.patch`) | model bench, release runs only | bandwidth_high |
| the driver's last pmos written with 32 fins in place of 128 (`drv_pullup_quarter.patch`) | driver bench | driver_edge |
| band search keeps the farther of its two bracketing bands (`band_search_farther.patch`) | logic bench | logic_bench |
| the fbc clock declared on a mistyped port in the flow's SDC, so that no fbc register is clocked (`flow_fbc_port.patch`) | flow bench, which stops after synthesis | flow_clocked |

## Layout of the sources

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block (vco, vco_buf, div, fcnt, wreg, pdpi, ugbuf, lpf, bias, drv, track), `tonra.sp` wiring them with their wire loads, and `behavioural/` models of the oscillator, divider and detector |
| `flow/` | the OpenROAD flow of the logic: its configuration, SDC, bench script, measurement and figure scripts, and the layout plot's script (see `doc/flow.md`) |
| `rtl/` | synthesisable SystemVerilog of the logic, top `tonra_logic`: sequencer, band search, gain calibration, lock detector, reference watchdog, register block and modulator (see `doc/logic.md`) |
| `model/` | the event-driven C++17 model around the Verilated logic, its command `tonra-model` (which also does the model bench's fit arithmetic) and the self-checking logic bench (see `doc/model.md`) |
| `benches/` | POSIX shell benches run by `signoff`: the block benches, the spur bench on the detector and filter, `model.sh` (the model bench's fits, figures and the jitter estimate of `noise.sh`, and the loop bench's own fits, two runs and comparisons), the logic bench, `common.sh` and `lock.sh` (the functions that put the analog top at a lock point), `decks/` (deck fragments that several benches include: the ring with its loads, the static blocks at dc), and the d_cosim wrappers of the modulator and of the settling run's phase-domain divider |
| `src/`, `tools/` | the C++17 measurement library and `tonra-meas`, which every bench uses for edges, periods, frequency and phase error, traces and power |
| `tests/` | ctest unit tests of the measurement code and the model, the logic's self-checking Icarus benches, the behavioural loop test, and their inputs in `tests/cases/` |
| `doc/` | the datasheet, the logic and model manuals, the design review table (`doc/design_review.rst`) and notes on design failures, corner crossings and run times (`doc/notes/`) |
| `scripts/` | the generators of the plots of `doc/plots/` (tuning curves, the loop's two runs against the model, phase noise), of the table of the report on wire loads, and of the datasheet's rows and area tables |
