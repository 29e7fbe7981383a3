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

RESULTS_TABLE

## Using it

The two commands below do all the set-up on a fresh machine of this project's kind (Debian with ngspice 45, Icarus Verilog, the ASAP7 kit under `PDK_ROOT` and the `signoff` command installed). The first runs the whole loop on transistors at one corner, the second runs every test.

```
make loop CORNER=tt NFRAC=8.825
bash .ci/run
```

`bash .ci/run` installs the Debian packages the build uses and calls `make test`, which builds the measurement library and tool from source, runs `ctest`, then runs `signoff run signoff/tonra.toml` whole and prints `signoff/pending`. Other targets are `make bench BLOCK=vco CORNER=ss` (blocks vco, div, pdpi and driver), `make build` and `make ctest`. A wrong `CORNER`, an `NFRAC` outside 8.0 to 9.6 or an unknown `BLOCK` stops with a message before any simulation.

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
