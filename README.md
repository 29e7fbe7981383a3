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

Figures are from the CI run of `bash .ci/run` on a clean clone on 2026-12-20 (commit c8a53a9), which ran `signoff run signoff/tonra.toml` whole on schematics with the stated wire loads and junction areas and ended SIGNOFF OPEN, with every row that failed listed in `signoff/pending`. A second CI run on commit d29f6d5, which adds a change to the model's code that leaves its step traces the same byte for byte and a shared check file of two ctests, printed the same figures. No layout exists, so no figure comes from an extracted layout. Model figures come from the event-driven model with its parameters fitted at the corner in the same bench run. The loop rows come from the two runs that serve for the whole transistor loop (see the note on the two runs): the settling run, with the bias, detector, buffer and filter on transistors and the oscillator and divider behavioural and fitted in the same bench run, and ten reference cycles of the whole transistor deck started in lock.

| row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 4.0 | 2.940 | 2.417 | 3.624 | schematic, vco bench | met |
| range_high (GHz) | at least 4.8 | 5.631 | 5.000 | 6.214 | schematic, vco bench | met |
| band_overlap (%) | at least 30 | 56.8 | 32.7 | 69.6 | schematic, vco bench | met |
| pdpi_inl (LSB, worst of 10 seeds and both window ends) | at most 0.5 | 0.173 | 0.212 | 0.160 | schematic, pdpi bench of 2026-12-21 | met |
| spur_500m, spur_1g (dBc) | at most -32 | | | | | pending: the spur bench is not built yet |
| driver_edge (ps) | at most 25 | 11.2 | 19.4 | 6.7 | schematic, driver bench | met |
| driver_duty (%) | 45 to 55 | 51.0 | 51.7 | 50.5 | schematic, driver bench | met |
| bandwidth_low (MHz) | at least 18 | 20.7 | 20.4 | 22.1 | model, model bench | met |
| bandwidth_high (MHz) | at most 32 | 26.9 | 24.0 | 23.7 | model, model bench | met |
| phase_margin (deg) | at least 55 | 62.6 | 61.2 | 62.1 | model, model bench | met |
| cold_start (us) | at most 2.0 | 1.68 | 1.77 | 1.65 | model, model bench | met |
| relock (ns) | at most 400 | 293 | 341 | 241 | model, model bench | met |
| jitter (ps rms, estimate) | at most 5.0 | 3.28 | 2.58 | 3.22 | model, model bench of 2026-12-21 | met |
| jitter_stretch (ps rms, estimate) | at most 3.5 | 3.28 | 2.58 | 3.22 | same | met |
| lock_tt (kHz) | at most 500 | 6.6 | | | schematic with behavioural oscillator and divider, loop bench settling run | met |
| lock (kHz) | at most 500 | 6.6 | 20.2 | 27.1 | same | met |
| lock_phase (ps) | at most 30 | 14.1 | 14.0 | 14.7 | same | met |
| model_agreement (%) | at most 20 | 5.97 | 5.63 | 6.86 | model against the settling run, 100 ps step from lock | met |
| power_analog (mW) | at most 32 | 3.23 | | | schematic, loop bench ten-cycle run (every block on transistors) | met |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 6 cases, 0 unknowns | 0, 20, 0 | | | logic bench around the model, Icarus reset test | met |
| flow_setup, flow_hold, flow_drc, power_logic | slack at least 0, 0 violations, at most 32 mW | | | | | pending: the flow script is not built yet |
| ip_power_mw (goal) | at most 32 | | | | | pending: needs power_logic |

The model bench sweeps the calibrated loop over NFRAC 8.0, 8.5, 8.825, 9.0, 9.6 and the vpre word of every band in range, each at its lock point and at both ends of the usable window. The loop bench runs at NFRAC 8.825 in the band and gain code that the model's cold start picks (10 and 1 at tt, 13 and 3 at ss, 5 and 0 at ff), and measures lock over the last 40 reference cycles of the settling run, 220 to 340 ns after a 100 ps step taken from lock. The INL is taken at both ends of the usable window (0.223 and 0.477 V at tt and ss, 0.232 and 0.468 V at ff) under each of 10 fixed seeds. The PD-PI's INL rows come from `signoff sim signoff/tonra.toml pdpi --corner C -j 1` on 2026-12-21, after the detector's tails were cascoded, and not from that CI run. The jitter rows come from `signoff sim signoff/tonra.toml model --corner C -j 1` on 2026-12-21, after the filter on the gate of the ring's fixed source, and not from that CI run.

Project rows, all met at every corner they carry in the same run:

| row | limit | tt | ss | ff | crossing |
|---|---|---|---|---|---|
| div_modulus_8, 9, 10 (periods) | within 0.01 | 8.0002, 8.9999, 10.0003 | 8.0002, 8.9999, 10.0003 | 8.0001, 8.9999, 10.0002 | |
| div_dynamic, fcnt_count (errors) | 0 | 0, 0 | 0, 0 | 0, 0 | |
| div_skew_rise, div_skew_fall (ps) | within 2 | -0.57, -0.40 | -0.75, -0.51 | -0.52, -0.38 | |
| wreg_timing | 1 | 1 | 1 | 1 | |
| bias_mismatch (%, worst fixed seed) | at most 5 | 3.47 | 2.82 | 4.17 | |
| pdpi_inl_rms (LSB, worst of 10 seeds and both window ends, design review DR-9) | at most 0.15 | 0.112 | 0.134 | 0.096 | |
| pdpi_parked (uA) | at most 1 | 0.21 | 0.38 | 0.18 | |
| preset_hold (mV) | at most 5 | 1.91 | 2.06 | 2.96 | |
| range at slow and cold (ss, 0.665 V, -40 °C) | 4.0 to 4.8 GHz covered, overlap at least 30 % | | | | 2.267 to 4.903 GHz, 39.7 % |
| range at fast, hot, low supply (ff, 0.665 V, 125 °C) | same | | | | 3.910 to 6.426 GHz, 62.4 % |
| lock_over_temperature (mV, with the tracking path) | at least 0 | 123.6 | 110.6 | 95.2 | |
| track_unity (kHz) | at most 200 | 86.2 | 65.6 | 119.5 | |
| ten_cycle_count (periods against 10 x NFRAC) | -1 to 1 | -0.25 | -0.25 | -0.25 | |
| ten_cycle_correction (% of the first cycle's error) | at least 0 | 92.1 | 89.6 | 103.2 | |

`make loop` at NFRAC 8.0 and 9.6 at tt, ss and ff met every loop row (see the note on the transistor loop at the ends of the word range). The whole CI run took 265.5 CPU minutes and 43.2 minutes of wall time on 8 cores (247.7 and 40.7 in the second run), above the 200 CPU minutes that keep a 2-core machine within 120 minutes (see the note on the run time of the CI run), and that stays listed. Every block's shortest bench was also run once at the four corner crossings outside CI (see the note on the corner crossings). The oscillator fails there at ff with the passives at +20 %, which stays listed.

## Using it

The commands below do all the set-up on a fresh machine of this project's kind (Debian with ngspice 45, Icarus Verilog, Verilator, the ASAP7 kit under `PDK_ROOT` and the `signoff` command installed). The first fits every block at one corner and runs the loop's two runs there (the settling run with the behavioural oscillator and divider, and ten reference cycles of the whole transistor deck), the second fits every block at a corner and runs the event-driven model through one event, and the third runs every test.

```
make loop CORNER=tt NFRAC=8.825
make model CORNER=tt NFRAC=8.825 EVENT=refloss:20
bash .ci/run
```

`bash .ci/run` installs the Debian packages the build uses and calls `make test`, which builds the measurement library, the model around the Verilated logic and the tools from source, runs `ctest`, then runs `signoff run signoff/tonra.toml` whole and prints `signoff/pending`. `EVENT` takes coldstart, refloss:N, step:PS and nfrac:VALUE. Other targets are `make bench BLOCK=vco CORNER=ss` (blocks vco, div, pdpi and driver), `make build` and `make ctest`. A wrong `CORNER`, an `NFRAC` outside 8.0 to 9.6, an unknown `EVENT` or an unknown `BLOCK` stops with a message before any simulation.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine kind (`signoff help`). It runs the benches of `signoff/tonra.toml` at the tt, ss and ff corners of `signoff/tonra.limits.toml` and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. Rows that are not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI prints. While that list has rows, the last line reads SIGNOFF OPEN.

## Layout of the sources

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block (vco, vco_buf, div, fcnt, wreg, pdpi, ugbuf, lpf, bias, drv, track), `tonra.sp` wiring them with their wire loads, and `behavioural/` models of the oscillator, divider and detector |
| `rtl/` | synthesisable SystemVerilog of the logic, top `tonra_logic`: sequencer, band search, gain calibration, lock detector, reference watchdog, register block and modulator (see `doc/logic.md`) |
| `model/` | the event-driven C++17 model around the Verilated logic, its command `tonra-model` (which also does the model bench's fit arithmetic) and the self-checking logic bench (see `doc/model.md`) |
| `benches/` | POSIX shell benches run by `signoff`: the block benches, `model.sh` (block fits, the model's figures, and the loop's two runs with the comparison), the logic bench, and the d_cosim wrappers of the modulator and of the settling run's phase-domain divider |
| `src/`, `tools/` | the C++17 measurement library and `tonra-meas`, which every bench uses for edges, periods, frequency and phase error, traces and power |
| `tests/` | ctest unit tests of the measurement code and the model, the logic's self-checking Icarus benches, the behavioural loop test, and their inputs in `tests/cases/` |
| `doc/` | the logic and model manuals, the design review table (`doc/design_review.rst`) and notes on design failures, corner crossings and run times (`doc/notes/`) |
