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

Figures are from the release run, `signoff run signoff/tonra.toml --release` on commit f842ab9 on 2026-12-22, alone on 8 cores, on schematics with the stated wire loads and junction areas. It ended SIGNOFF PASS: the spec check met 71 of 71 items, the goal passed, and the faults check caught all four planted faults (see the release note). No analog block is drawn, so no analog figure comes from an extracted layout. The flow rows come from the logic placed and routed by the kit's stock OpenROAD flow, with the flow's own extraction. Model figures come from the event-driven model with its parameters fitted at the corner in the same bench run. The jitter is an estimate from simulated sensitivities and device noise (see the note on the jitter estimate). The loop rows come from the two runs that serve for the whole transistor loop (see the note on the two runs): the settling run, with the bias, detector, buffer and filter on transistors and the oscillator and divider behavioural and fitted in the same bench run, and the ten-cycle run of the whole transistor deck in the locked configuration, compared with the model from the same state. The spur rows come from the bias, detector, buffer and filter on transistors driven at each word's lock point over a whole modulator pattern, matched and under the worst-INL seed (see the note on the spur bench).

The logic picks the ring's coarse current code at cold start: code 1 at tt, 2 at ss and 0 at ff (see the design note on the coarse code). Every bench that runs the ring picks it from its own decks in the same way.

| row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 4.0 | 2.934 | 2.978 | 3.360 | schematic, vco bench | met |
| range_high (GHz) | at least 4.8 | 5.623 | 5.977 | 5.801 | schematic, vco bench | met |
| band_overlap (%) | at least 30 | 57.5 | 35.5 | 69.4 | schematic, vco bench | met |
| pdpi_inl (LSB, worst of 10 seeds and both window ends) | at most 0.5 | 0.158 | 0.196 | 0.130 | schematic, pdpi bench | met |
| spur_500m (dBc, worst of NFRAC 8.825 and 8.5, matched and worst-INL seed) | at most -32 | -53.5 | -59.0 | -48.5 | schematic, spur bench (detector and filter), scaled to the largest oscillator gain in range with the VS pole | met |
| spur_1g (dBc, same) | at most -32 | -50.7 | -56.5 | -44.7 | same | met |
| driver_edge (ps) | at most 25 | 11.2 | 19.4 | 6.7 | schematic, driver bench | met |
| driver_duty (%) | 45 to 55 | 51.0 | 51.5 | 50.5 | schematic, driver bench | met |
| bandwidth_low (MHz) | at least 18 | 21.2 | 22.7 | 22.2 | model, model bench | met |
| bandwidth_high (MHz) | at most 32 | 29.0 | 27.9 | 24.9 | model, model bench | met |
| phase_margin (deg) | at least 55 | 61.9 | 59.8 | 61.9 | model, model bench | met |
| cold_start (us) | at most 2.0 | 1.83 | 1.89 | 1.77 | model, model bench | met |
| relock (ns) | at most 400 | 268 | 347 | 238 | model, model bench | met |
| jitter (ps rms, estimate) | at most 5.0 | 3.27 | 2.51 | 3.13 | model, model bench (estimate) | met |
| jitter_stretch (ps rms, estimate) | at most 3.5 | 3.27 | 2.51 | 3.13 | same | met |
| lock_tt (kHz) | at most 500 | 10.3 |  |  | schematic with behavioural oscillator and divider, loop bench settling run | met |
| lock (kHz) | at most 500 | 10.3 | 55.5 | 76.8 | same | met |
| lock_phase (ps) | at most 30 | 13.6 | 13.9 | 14.5 | same | met |
| model_agreement (%) | at most 20 | 4.77 | 6.67 | 4.49 | model against the settling run, 100 ps step from lock | met |
| power_analog (mW) | at most 32 | 3.26 |  |  | schematic, loop bench ten-cycle run (every block on transistors), over the ten cycles after the step | met |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 6 cases, 0 unknowns | 0, 29, 0 | | | logic bench around the model, Icarus reset test | met |
| flow_setup (ns) | at least 0 | 0.0294 |  |  | routed logic, flow bench, worst of the slow and fast corners with a 5 % derate | met |
| flow_hold (ns) | at least 0 | 0.0252 |  |  | same | met |
| flow_drc | 0 violations | 0 |  |  | routed logic, the detailed router's count after its last iteration | met |
| flow_clocked (project row) | 0 registers with no clock | 0 |  |  | flow bench, OpenSTA | met |
| power_logic (mW) | at most 32 | 0.654 |  |  | routed logic at tt, OpenROAD estimate with the activities of a loop locked at NFRAC 8.825 | met |
| ip_power_mw (goal) | at most 32 | 3.917 | | | power_analog + power_logic | met |

The logic bench passes every case, the gain calibration with I x R at 0.70 of nominal among them (gain 4 for a wanted 3.69), since calibration counts half periods (see below).

The model bench sweeps the calibrated loop over NFRAC 8.0, 8.5, 8.825, 9.0, 9.6 and the vpre word of every band in range, each at its lock point and at both ends of the usable window, and its jitter estimate over 9 words from 8.0 to 9.6 (8.002, 8.005, 8.01, 8.99 and 9.01 among them) with each fixed seed's INL table and both signs of the 2 ps skew bound. The loop bench runs at NFRAC 8.825 in the coarse code, band and gain code that the logic's calibration rules pick from the bench's own scans (code 1, band 10 and gain 1 at tt, code 2, band 9 and gain 4 at ss, code 0, band 8 and gain 0 at ff), and measures lock over the last 40 reference cycles of the settling run, which ends 240 to 300 ns after a 100 ps step taken from lock. The ten-cycle run settles ten cycles, takes a baseline of five and the same 100 ps step, and the model runs the same cycles from the same band, gain code, C1, vctrl and modulator state. The INL is taken at both ends of the usable window (0.223 and 0.477 V at tt and ss, 0.232 and 0.468 V at ff) under each of 10 fixed seeds. The spur bench runs NFRAC 8.825 over its whole 40-cycle pattern and 8.5, the word whose high time lies furthest from half a reference period, over two patterns of two cycles.

Project rows, all met at every corner they carry in the same run:

| row | limit | tt | ss | ff | crossing |
|---|---|---|---|---|---|
| div_modulus_8, 9, 10 (periods) | within 0.01 | 8.0002, 8.9999, 10.0003 | 8.0002, 8.9999, 10.0003 | 8.0001, 8.9999, 10.0002 | |
| div_dynamic, fcnt_count (errors) | 0 | 0, 0 | 0, 0 | 0, 0 | |
| div_skew_rise, div_skew_fall (ps) | within 2 | -0.57, -0.40 | -0.75, -0.51 | -0.52, -0.38 | |
| wreg_timing | 1 | 1 | 1 | 1 |  |
| bias_mismatch (%, worst fixed seed) | at most 5 | 3.47 | 2.82 | 4.17 | 3.84 slow and cold, 3.10 fast and hot, 2.22 slow with low passives, 4.97 fast with high passives |
| pdpi_inl_rms (LSB, worst of 10 seeds and both window ends, design review DR-9) | at most 0.15 | 0.083 | 0.114 | 0.073 |  |
| pdpi_parked (uA) | at most 1 | 0.19 | 0.38 | 0.21 |  |
| preset_hold (mV) | at most 5 | 1.91 | 2.06 | 2.96 |  |
| range at slow and cold (ss, 0.665 V, -40 °C, code 2) | 4.0 to 4.8 GHz covered, overlap at least 30 % | | | | 2.901 to 6.091 GHz, 41.5 % |
| range at fast, hot, low supply (ff, 0.665 V, 125 °C, code 0) | same | | | | 3.688 to 6.101 GHz, 62.2 % |
| range at slow, low passives (ss, passives at -20 %, code 0) | same | | | | 3.336 to 5.770 GHz, 57.2 % |
| range at fast, high passives (ff, passives at +20 %, code 3) | same | | | | 3.023 to 6.107 GHz, 61.0 % |
| lock_over_temperature (mV, with the tracking path) | at least 0 | 123.6 | 110.6 | 58.0 | 109.9 slow with low passives, 94.5 fast with high passives |
| lock_over_temperature_seeds (mV, less the tracking cell's worst offset under the fixed seeds) | at least 0 | 91.7 | 78.2 | 26.8 | 78.6, 60.8 |
| track_unity (kHz) | at most 200 | 85.4 | 70.3 | 119.4 |  |
| ten_cycle_count (periods against 10 x NFRAC) | -1 to 1 | 0.41 | 0.43 | 0.42 |  |
| ten_cycle_correction (% of the step) | at least 0 | 93.6 | 97.2 | 96.2 |  |
| ten_cycle_agreement (largest per-cycle gap against the model, % of the step, design review R4-2) | at most 20 | 11.69 | 13.82 | 17.38 |  |
| ten_cycle_step (first cycle's error after the step, ps) | 85 to 115 | 106.3 | 106.8 | 104.0 |  |
| ten_cycle_bypass (gate of the oscillator's gate-filter bypass at the first reference edge, V) | at most 0.07 | 3.9e-7 | 3.5e-5 | 2.0e-8 |  |
| coarse_step (band 8 in the first band-search window after the coarse step against the code held, design review R5-1, %) | at most 0.2 | | 0.0000 | | 0.0032 fast with high passives |
| coarse_drift (the held ring's two window halves, %) | at most 0.05 | | 0.0001 | | 0.0001 fast with high passives |

Every row that ran at twice the stated wire loads held there, and every end of the range kept more than 3 % of margin, at the corners and the crossings (see the report on wire loads, from `make wires` on commits 6eac5d9 and 8bcaf59, whose circuits are those of the release). The vco bench at ss with the passives at -20 % stops at twice the loads, because band 14 at the top of the window gives no full-swing ck, so the seven rows of that crossing have no figure there, which stays listed. The CI run of commit f842ab9 on a clean clone took 188.0 CPU minutes and 28.3 minutes of wall time on 8 cores, within the specification's aim of 30 minutes and the budget of 200 CPU minutes, and ended SIGNOFF PASS (see the note on the run time of the CI run, which gives the CPU of every bench run). The ring has a two-bit coarse current code, which the logic picks at cold start from one count of band 8 at vpre (see the design note on the coarse code), so that 4.0 to 4.8 GHz stays covered at the four corner crossings. The vco bench's rows hold range, overlap and bias mismatch there, and the drift over temperature at the two passive crossings, in every run. The driver, divider and PD-PI benches were run at the crossings outside CI on the final ring (see the note on the corner crossings). Of the PD-PI's crossing misses, only its INL rms at ss with the passives at -20 % stays listed (see below).

### Changes since commit 2515cb3

The work after the CI run of commit 2515cb3 changed the design in five places (see the design review table, R5-1 to R5-4). The table gives each change with the bench runs made while it was built. The release run above holds all of them.

| change | run | figures |
|---|---|---|
| the ring's gate-filter bypass held on while pre is high, so a coarse step settles through vbpv; the tracking cell's hold gate at 24 lvt fins, so its integrator presets before the coarse window (design note on the coarse step) | vco bench at ss and at ff with the passives at +20 %, commit 44fcb38, schematic | coarse_step 0.0000 and 0.0031 %, coarse_drift 0.0001 and 0.0001 % (limits 0.2 and 0.05 %); lock_over_temperature 110.64 and 94.53 mV, lock_over_temperature_seeds 78.17 and 60.79 mV |
| gain calibration on a half-period count (fcnt's prescaler state and a two-bit ckb count), 136-cycle windows (note on the resolution of the gain calibration) | logic bench, commit 9324685 | 0 failures in 29 cases, the 0.70 case at gain 4 for a wanted 3.69, worst loop-gain error 10.58 % |
| | model bench at ss, commit 7c6f05a, model | bandwidth 22.69 to 27.85 MHz, phase margin 59.80°, cold start 1.89 us, relock 347 ns, jitter 2.487 ps (estimate) |
| | div bench at tt, ss and ff, commit dcef6de, schematic | fcnt_count 0 errors with qp and rb judged against the counted edges, every div row met |
| ten_cycle_count from interpolated edges | loop bench at tt, commit 08fa9a4 | 0.431 periods (limit -1 to 1) |
| the PD-PI's steering gate drivers at 4 lvt fins (pull-ups) and 2 (b-side pull-down), so that no unit's gate reaches vcas late at a crossing (design note on the steering gate drivers) | pdpi bench at tt, ss, ff and the four crossings, commit c5f7991, schematic | pdpi_inl_rms 0.083, 0.114 and 0.073 LSB at the corners; at ff with the passives at +20 % INL 0.129 LSB and INL rms 0.059 LSB (were 0.971 and 0.252); INL rms 0.1814 LSB at ss with the passives at -20 % stays listed |

The model bench was run at the four crossings on commit 1e91658 (note on the corner crossings). Every row is met there but the lowest bandwidth at slow devices, -40 °C and the low supply, 16.19 MHz at NFRAC 9.6 with vctrl at the usable window's high end, where the oscillator's gain is 0.65 of its gain near vpre, and the jitter stretch goal at fast devices with the passives at +20 % (3.754 ps against 3.5 ps). Both are listed. The whole top's excess 500 MHz line was traced to the divider's clock load on the ring and its buffer (note on the spur bench), which is listed as well.

## Using it

The commands below do all the set-up on a fresh machine of this project's kind (Debian with ngspice 45, Icarus Verilog, Verilator, the ASAP7 kit under `PDK_ROOT` and the `signoff` command installed). The first fits what the loop's two runs need at one corner (the static blocks, a scan of the bands around the target, the lock point's band, the divider and the detector's transfer) and runs them there (the settling run with the behavioural oscillator and divider, and the ten-cycle run of the whole transistor deck, each against the model), the second fits every block at a corner and runs the event-driven model through one event, and the third runs every test. Before it builds, the first command installs whichever Debian packages of `packages.txt` are missing (CMake, g++, FFTW, Python 3 with matplotlib and a few shell tools), which needs root, and every target that builds does the same.

```
make loop CORNER=tt NFRAC=8.825
make model CORNER=tt NFRAC=8.825 EVENT=refloss:20
bash .ci/run
```

`bash .ci/run` installs the Debian packages the build uses and calls `make test`, which builds the measurement library, the model around the Verilated logic and the tools from source, runs `ctest`, then runs `signoff run signoff/tonra.toml` whole and prints `signoff/pending`. `EVENT` takes coldstart, refloss:N, step:PS and nfrac:VALUE. Other targets are `make bench BLOCK=vco CORNER=ss` (blocks vco, div, pdpi and driver), `make -j 2 crossings BLOCK=pdpi` (one bench at the four corner crossings, two at a time, into build/crossings), `make -j 2 crossing-sets` (the model bench at the four crossings, into build/crossings/model, which rewrites the logic bench's crossing sets in tests/cases), `make noise-words CORNER=tt` (the jitter estimate's sensitivity and noise decks at the lock point of every word of a grid), `make spur-cross CORNER=ff` (the spur bench's cross-check on the whole analog top), `make wires` (every bench at twice the stated wire loads, which writes the table of the report on wire loads into build/wires/table.md), `make power-blocks` (the loop bench at tt with a supply probe on every analog block, into build/power-blocks), `make datasheet SHEET_RUN="..."` (the datasheet's rows from a whole run's values.csv, and its area table), `make flow` (the logic through the stock OpenROAD flow into build/flow, see the flow manual), `make plots` (the model bench at tt, ss and ff and the loop bench at tt into build/plots, each with a run record, and the flow into build/flow, then the plots of `doc/plots/` with a text file each that names the run; `make -j 4 plots` runs the four benches side by side, and `make plot-figures` remakes the plots from the runs already there, the layout plot from build/flow), `make build` and `make ctest`. A wrong `CORNER`, an `NFRAC` outside 8.0 to 9.6, an unknown `EVENT` or an unknown `BLOCK` stops with a message before any simulation.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine kind (`signoff help`). It runs the benches of `signoff/tonra.toml` at the tt, ss and ff corners of `signoff/tonra.limits.toml` and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. Rows that are not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI prints. A row keyed by one of signoff's items (NAME:CHECK:ITEM) keeps the last line at SIGNOFF OPEN while that item fails. The project's own rows, keyed with no colon, are printed but not judged by `signoff`, so a run can end SIGNOFF PASS while they stand, and no release is made while one does. The release run, `signoff run signoff/tonra.toml --release` on commit f842ab9, was made alone on the machine and ended SIGNOFF PASS in 36.9 minutes and 200.4 CPU minutes. The project's rows that stand in `signoff/pending` are listed in the release note with their figures, and not every one of them has yet been shown out of reach.

The faults check of `signoff/tonra.toml` plants four bugs, each in a copy of the project and never in the product, and each must turn a met row into a failed one with a figure. The slips in the circuits and the logic are patches under `tests/faults/`, and their figures and run times are in the note on the planted faults. The filter fault is planted only by `signoff run signoff/tonra.toml --release`, not in CI, because the faults check starts once every bench has ended and this fault reruns the model bench at three corners, which took the release run's faults check to 14.1 minutes against 2.7 in CI. The release run on commit f842ab9 caught it on bandwidth_high (35.71 MHz at ss).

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
