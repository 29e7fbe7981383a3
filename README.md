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

Figures are from the CI run of `signoff run signoff/tonra.toml` on 2026-12-20 (run "CI 2026-12-20" below), on schematics with the stated wire loads and junction areas. No layout exists, so no figure comes from an extracted layout. The worst corner is given where a row holds at every corner.

| row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 4.0 | 3.048 | 2.629 | 3.461 | schematic, vco bench | met |
| range_high (GHz) | at least 4.8 | 5.726 | 5.217 | 5.985 | schematic, vco bench | met |
| band_overlap (%) | at least 30 | 62.3 | 39.1 | 74.0 | schematic, vco bench | met |
| pdpi_inl (LSB, worst of 10 seeds) | at most 0.5 | 0.302 | 0.347 | 0.390 | schematic, pdpi bench | met |
| spur_500m (dBc) | at most -32 | | | | | pending: the spur bench is not built yet |
| spur_1g (dBc) | at most -32 | | | | | pending: the spur bench is not built yet |
| driver_edge (ps) | at most 25 | 11.2 | 19.4 | 6.7 | schematic, driver bench | met |
| driver_duty (%) | 45 to 55 | 50.9 | 51.5 | 50.5 | schematic, driver bench | met |
| bandwidth_low (MHz) | at least 18 | | | | | pending: the model is not built yet |
| bandwidth_high (MHz) | at most 32 | | | | | pending: the model is not built yet |
| phase_margin (deg) | at least 55 | | | | | pending: the model is not built yet |
| cold_start (us) | at most 2.0 | | | | | pending: the model and the start-up logic are not built yet |
| relock (ns) | at most 400 | | | | | pending: the model and the relock logic are not built yet |
| jitter (ps rms, estimate) | at most 5.0 | | | | | pending: the model and its noise estimate are not built yet |
| jitter_stretch (ps rms, estimate) | at most 3.5 | | | | | stretch row, pending with jitter |
| lock_tt (kHz) | at most 500 | 45.8 | | | schematic, loop bench | met |
| lock (kHz) | at most 500 | 45.8 | 1376 | 65.1 | schematic, loop bench | met at tt and ff; pending at ss, where the loop was still settling at the end of the run (see the note on lock at ss) |
| lock_phase (ps) | at most 30 | 12.7 | 24.6 | 12.9 | schematic, loop bench | met |
| model_agreement (%) | at most 20 | | | | | pending: the model is not built yet |
| power_analog (mW) | at most 32 | 1.97 | | | schematic, loop bench | met |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 6 cases, 0 unknowns | | | | | pending: the logic bench is not built yet |
| flow_setup, flow_hold, flow_drc, power_logic | slack at least 0, 0 violations, at most 32 mW | | | | | pending: the flow script is not built yet |
| ip_power_mw (goal) | at most 32 | | | | | pending: needs power_logic |

The loop bench starts each corner from a band and vctrl found by tuning runs of the same deck, with the feedback 100 ps late against quadrature, and measures over the last 40 reference cycles of a 200 ns settling run at NFRAC 8.825. Its interpolator is on: the divider's own edge spread (residue) was 222 ps peak to peak at tt, and the interpolated phase error 12.7 ps. The whole tt bench took 1550 s of CPU on a deck of 754 FinFETs (see the note on the run time of the transistor loop).

Project rows from the design review, all met at tt, ss and ff in the same run: the divider counts 8, 9 and 10 (within 0.0003 of a period), changes its modulus every cycle with no error, spaces FBB one oscillator period after FBA to within 0.74 ps on both edges (at most 2 ps), WREG changes its weights only while FBA and FBB are low, and the counter counts ck/2 to within one.

## Using it

The two commands below do all the set-up on a fresh machine of this project's kind (Debian with ngspice 45, Icarus Verilog, the ASAP7 kit under `PDK_ROOT` and the `signoff` command installed). The first runs the whole loop on transistors at one corner, the second runs every test.

```
make loop CORNER=tt NFRAC=8.825
bash .ci/run
```

`bash .ci/run` installs the Debian packages the build uses and calls `make test`, which builds the measurement library and tool from source, runs `ctest`, then runs `signoff run signoff/tonra.toml` whole and prints `signoff/pending`. Other targets are `make bench BLOCK=vco CORNER=ss` (blocks vco, div, pdpi and driver), `make build` and `make ctest`. A wrong `CORNER`, an `NFRAC` outside 8.0 to 9.6 or an unknown `BLOCK` stops with a message before any simulation. The CI run of 2026-12-20 took 156 CPU minutes and 33 minutes of wall time on 8 cores (about 80 minutes on 2), most of it in the three loop runs and the three pdpi mismatch runs.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine kind (`signoff help`). It runs the benches of `signoff/tonra.toml` at the tt, ss and ff corners of `signoff/tonra.limits.toml` and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. Rows that are not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI prints. While that list has rows, the last line reads SIGNOFF OPEN.

## Layout of the sources

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block (vco, vco_buf, div, fcnt, wreg, pdpi, ugbuf, lpf, bias, drv), `tonra.sp` wiring them with their wire loads, and `behavioural/` models of the oscillator, divider and detector |
| `rtl/` | synthesisable SystemVerilog of the modulator (accumulator, requantizer, thermometer decode, high time) |
| `benches/` | POSIX shell benches run by `signoff`, the d_cosim wrappers of the logic, and the behavioural loop |
| `src/`, `tools/` | the C++17 measurement library and `tonra-meas`, which every bench uses for edges, periods, frequency and phase error, and power |
| `tests/` | ctest unit tests of the measurement code, the modulator's self-checking bench, the behavioural loop test, and their inputs in `tests/cases/` |
| `doc/` | the design review table (`doc/design_review.rst`) and notes on design failures and run times (`doc/notes/`) |
