# TONRA datasheet

TONRA is a fractional-N ring PLL that clocks a 4.0 to 4.8 GS/s time-interleaved ADC. It multiplies a 500 MHz reference by NFRAC = 8.0 to 9.6, so the output covers 4.0 to 4.8 GHz in steps of 476.8 Hz (a 20-bit fraction). A first-order phase accumulator dithers an 8-to-10 divider, and its residue, requantized to sixteenths of an oscillator period, sets the weights of a hybrid phase/current-mode interpolator (HPC-PI) that is merged into a CML XOR phase detector. The divider's quantization error is cancelled in the charge domain with no calibration of the interpolator, which lets the loop run at a closed-loop bandwidth near 25 MHz. The technique follows R. K. Nandwana et al., "A Calibration-Free Fractional-N Ring PLL Using Hybrid Phase/Current-Mode Phase Interpolation Method", IEEE Journal of Solid-State Circuits, 2015.

The IP is pre-layout on the ASAP7 predictive FinFET kit at 0.7 V ±5 % from -40 to 125 °C. It consists of the analog top (`circuits/tonra.sp`, 880 FinFETs in eleven blocks) and the synthesisable logic (`rtl/`, top `tonra_logic`). No analog block is drawn, so every analog figure below comes from the schematic, with estimated wire loads and junction areas, or from the event-driven model fitted to the schematic at each corner. The logic is placed and routed by the kit's stock OpenROAD flow, and its figures come from that layout (see Logic implementation).

## Block diagram

```
 REF 500 MHz ──► PD-PI (4 CML XORs, 16-unit DAC) ──► LPF (R, C1, C2) ──► VCTRL
                   ▲ FBA   ▲ FBB     ▲ T[15:0]                              │
                   │       │         │ WREG                                 ▼
                 DIV 8..10 (TSPC, retime) ◄── VCO_BUF ◄── VCO (split source, VS, 16 bands)
                   │ FBC ▲ MOD, HALF   └──► FCNT (VCO/2 counter)   └──► DRV ──► ADC clock (50 fF)
                   ▼     │
                 LOGIC (accumulator, requantizer; sequencer, band search, gain calibration, lock, registers)
```

| block | subcircuit | function |
|---|---|---|
| bias | bias | constant-gm bias, detector current DAC (gain[2:0]), preset voltages vpre and vpre ± dV |
| oscillator | vco | four-stage pseudo-differential ring with split source, coarse current code, 15-segment band bank and gate filter |
| oscillator buffer | vco_buf | AC-coupled buffer with replica-inverter bias, ck and ckb |
| divider | div | 8-to-10 multi-modulus divider, TSPC first stage, retimed FBA, FBB one period later, FBC copy |
| counter | fcnt | 10-bit ripple counter of ck/2 in static master-slave toggle flops, for band search, calibration and lock windows |
| weight register | wreg | TSPC register of the 16 thermometer weights, loaded on the falling FBC edge |
| detector and interpolator | pdpi | four CML XORs with current-source loads, 16 weighted tail units, charge pump |
| unity-gain buffer | ugbuf | holds the detector's dummy output at the mean of vctrl |
| loop filter | lpf | R in series with C1, C2 in shunt, preset switches |
| tracking path | track | slow integrator that trims the ring's fixed source so that vctrl returns to vpre |
| output driver | drv | tapered inverter chain into the ADC's 50 fF sampling load |

## Pins and supplies

The IP has one supply. The logic and every analog block run from vdd.

| supply | nominal | range | note |
|---|---|---|---|
| vdd | 0.70 V | 0.665 to 0.735 V | analog top and logic |
| vss | 0 V | | ground |

The user connects the pins below. The reference drives the analog top (ref, refb) and is also the logic's clock (refclk).

| pin | width | direction | function |
|---|---|---|---|
| ref, refb | 1, 1 | in | 500 MHz reference and its complement, rail to rail (the benches drive them through 100 ohm with 20 ps edges) |
| ckout | 1 | out | output clock, 4.0 to 4.8 GHz, into the ADC's 50 fF sampling load |
| rst_n | 1 | in | asynchronous reset of the logic, active low |
| reg_write | 1 | in | register write strobe, taken on the rising refclk edge |
| reg_addr | 4 | in | register address |
| reg_wdata | 24 | in | write data |
| reg_rdata | 24 | out | read data of the addressed register, combinational |

The logic drives the analog top through the nets below, which stay inside the IP.

| net | width | from | to | function |
|---|---|---|---|---|
| en | 1 | logic | bias, vco, track | bias and oscillator enable |
| bt14 to bt0 | 15 | logic (bt) | vco | band thermometer, bt[k] = 1 when k >= band |
| cc1, cc0 | 2 | logic (coarse) | vco | coarse current code of the ring's fixed and control sources |
| gain2 to gain0 | 3 | logic | bias | detector current code |
| psel1, psel0 | 2 | logic | bias | preset voltage: 00 vpre, 01 vpre + dV, 10 vpre - dV |
| pre | 1 | logic | pdpi, lpf, vco | preset vctrl to the psel voltage, park the detector, and hold the ring's gate-filter bypass on |
| hold | 1 | logic (track_hold) | track | hold the tracking cell at vpre |
| cnt_en | 1 | logic | fcnt | counter enable, high for exactly one window |
| q9 to q0 | 10 | fcnt | logic (count) | count of the last window, ck rising edges halved and rounded up |
| qp | 1 | fcnt | logic | the count of ck rising edges is odd |
| rb1, rb0 | 2 | fcnt | logic | two-bit count of ckb rising edges in the same window, which with q and qp gives the half-period count of gain calibration |
| mod1, mod0 | 2 | logic | div | modulus - 8 for the next division cycle |
| half3 to half0 | 4 | logic | div | high time in oscillator half periods, round(NFRAC) |
| d15 to d0 | 16 | logic (weight) | wreg | thermometer weights of the interpolator |
| fbc | 1 | div | logic, wreg | divider's third copy, clock of the modulator domain |

## Operating modes

In the fractional mode, which every figure of this datasheet is taken in, NFRAC holds N (8 or 9) in bits [23:20] and the fraction alpha in bits [19:0], and CONTROL has run and pi_en set (0x000003). The modulator picks each division modulus from the accumulator's carry and sets the 16 interpolator weights from its requantized residue, so the interpolated feedback edge follows the fractional phase.

In the integer mode the fraction is written as zero and pi_en is cleared (CONTROL = 0x000001). The modulus then stays at N, the interpolator weights are all zero, and the detector compares FBA alone. Integer words are 8.0 and 9.0 (4.0 and 4.5 GHz). A fractional word with pi_en cleared leaves the divider's quantization error uncancelled in the loop and is not a supported setting. No bench measures the integer mode.

With the band override (CONTROL[2] and the band in CONTROL[6:3]) band search is skipped and bt follows the written band one cycle after the write, in every state. With the gain override (CONTROL[7] and the code in CONTROL[10:8]) gain calibration is skipped and gain follows the written code. Under band override the sequencer counts lock losses, and the fourth loss without a lock held for 8191 cycles sets the lock-loss flag (STATUS[16]) and restarts the attempt. With the coarse override (CONTROL[11] and the code in CONTROL[13:12]) the coarse window is skipped and the ring runs at the written code. The three overrides serve bring-up and test. Band search keeps the target within the reach of the band that it picks, and an override does not.

## Start-up

After power-up the reference must run. rst_n is then released, NFRAC is written, and CONTROL is written with run set. The sequencer enables the bias and oscillator, checks that the ring counts, picks the ring's coarse current code, searches the band, calibrates the detector current and releases the loop. Each step is bounded in reference cycles, and a step that runs out sets the time-out flag (STATUS[10]) and goes to the fault state or back to band search. STATUS[0] reads 1 once a lock window is clean.

| step | reference cycles | time |
|---|---|---|
| BIAS | 25 | 50 ns |
| OSCILLATOR | 20 | 40 ns |
| COARSE | 37 | 74 ns |
| BAND, four windows | 310 | 620 ns |
| BAND, fifth window when needed | 77 | 154 ns |
| CALIBRATE | 340 | 680 ns |
| RELEASE | 16 | 32 ns |
| write of run to release | 750 (827 with the fifth window) | 1.50 us (1.65 us) |
| acquisition to within 500 kHz, then lock windows of 64 cycles | | |

These cycle counts come from the logic's toy-counter bench in Icarus (see the logic manual, section Sequencer). The whole cold start, from the release of reset to an output within 500 kHz with band search included, is the row cold_start, at most 1.89 us over the corners and words (model). After a loss of 20 reference cycles the loop presets vctrl, keeps its band, gain and tracking trim, and relocks within 347 ns at the worst corner (row relock, model).

![Settling run](plots/lock_settling.png)

The settling run of the loop bench at tt and NFRAC 8.825 has the bias, detector-interpolator, unity-gain buffer and filter on transistors, with the oscillator and divider behavioural and fitted in the same bench run. It shows vctrl and C1 through a 100 ps reference step, and the phase error of each reference cycle against the model's (largest gap 4.17 % of the step). The text beside the plot names its run.

![Ten-cycle run](plots/lock_ten_cycle.png)

The ten-cycle run of the same bench run has every block of the analog top on transistors (880 FinFETs), started in the locked configuration. It shows vctrl and C1, and the phase error of each reference cycle after the 100 ps step against the model's from the same state (largest gap 7.08 % of the step).

## Registers

A write takes effect on the rising refclk edge with reg_write high. Addresses 4 to 15 read zero. Writes to STATUS, COUNT and unused addresses are ignored.

| address | name | bits | reset |
|---|---|---|---|
| 0 | NFRAC | [23:20] integer part N (8 or 9), [19:0] fraction alpha | 0x8D3333 (8.825) |
| 1 | CONTROL | [0] run, [1] pi_en, [2] band override enable, [6:3] band override, [7] gain override enable, [10:8] gain override, [11] coarse override enable, [13:12] coarse override | 0x000002 |
| 2 | STATUS, read only | see below | 0x020070 |
| 3 | COUNT, read only | [9:0] count of the last window of any kind, [21:10] last calibration difference D, in half periods | 0 |

| STATUS bits | field |
|---|---|
| [0] | locked |
| [4:1] | band |
| [7:5] | gain code |
| [8] | band error low (target below the reach of band 0) |
| [9] | band error high (target above the reach of band 15) |
| [10] | step time-out |
| [11] | gain calibration out of range |
| [15:12] | sequencer state (0 IDLE, 1 BIAS, 2 OSCILLATOR, 3 BAND, 4 CALIBRATE, 5 RELEASE, 6 ACQUIRE, 7 LOCKED, 8 RELOCK, 9 FAULT, 10 COARSE) |
| [16] | lock-loss flag under band override |
| [18:17] | coarse code in use |

A write of NFRAC restarts band search when the sequencer is in band search or a later state, including the fault state. Clearing run returns the sequencer to idle from any state. The error flags are sticky. They are cleared when run starts the sequencer from idle and when a write of NFRAC restarts band search.

## Loop

| parameter | value | source |
|---|---|---|
| reference | 500 MHz | |
| division ratio | 8.0 to 9.6, modulus 8 to 10 | |
| frequency step | 476.8 Hz (500 MHz / 2^20) | |
| interpolator | 16 units, one LSB is a sixteenth of the oscillator period, 13.0 to 15.6 ps | |
| loop filter | R = 1.6 kOhm, C1 = 35 pF, C2 = 1.2 pF, each ±20 % over the corners | circuits/lpf.sp |
| detector current at gain code 3 | 200 uA, codes 0 to 7 at 0.65 to 1.75 times it | model bench at tt (tests/cases/tonra_tt.params, 2026-12-20, schematic) |
| pole of the oscillator's control path | 245 MHz | same run |
| closed-loop bandwidth | 21.1 to 28.9 MHz over corners, words, bands and window ends | rows bandwidth_low and bandwidth_high (model) |
| phase margin | at least 60.5° | row phase_margin (model) |
| coarse current code | 0.9, 1.0, 1.4 and 1.8 times the ring's source current of code 1, chosen at cold start from one 32-cycle count of band 8 at vpre (tt takes code 1, ss code 2, ff code 0) | design note on the coarse code, vco bench |
| lock window | 64 reference cycles, a count within 2 of 32 x NFRAC and a steady phase sample | logic manual, section Lock detection |
| tracking path | unity-gain frequency at most 121.6 kHz | row track_unity (schematic) |

The gain calibration counts the oscillator at vpre + dV and vpre - dV, where dV is a replica of the detector current in a resistor of the filter's kind, so the count difference measures I x R x Kvco. Each window of 136 reference cycles is counted in half periods of the ring, from fcnt's q, its prescaler bit qp and its two ckb bits rb. The code steps alone hold the loop gain within +7.7 and -7.2 % of its design value, and the uneven steps of the current DAC (1.10 to 1.21 at tt) move a few words further, up to +10.6 % in the logic bench (gain_error_worst_pct = 10.58, model with the Verilated logic on the typical set, commit a95d546). The count itself is within two half periods, and the difference is at least 59 of them over the calibration's range, where a count is 1.7 % of the loop gain (see the logic manual, section Gain calibration).

![Tuning curves](plots/tuning.png)

The tuning curves of the 16 bands at tt, ss and ff come from the model bench's band decks (schematic, stated wire loads), which run the ring, its buffer, the clock gates and the driver into the sampling load on transistors at five vctrl points across the usable window. The range and overlap rows come from the vco bench, whose decks carry their own clock loads and whose range rows take the worse of the matched bias and the extreme mismatch seeds, so the ends of these curves are not those rows (band 0's top at tt reads 2.905 GHz here against range_low 2.938 GHz). The text beside the plot names its runs.

## Performance

Every row of the specification and every row that the project added is listed below with its limit, its worst figure over the corners and the corner that gave it, its margin in the row's unit, and its source. The source names the kind of figure and the bench that made it. A schematic figure comes from transistors in ngspice with the stated wire loads and junction areas. A model figure comes from the event-driven model, whose parameters the same bench fits to the schematic at that corner. The ten-cycle run is the whole transistor deck started in lock for ten reference cycles after a phase step, which serves with the settling run in place of the whole transistor loop (see the note on the two runs). The rows lock_tt, lock, lock_phase and model_agreement come from the settling run, in which the bias, detector, buffer and filter are transistors and the oscillator and divider are behavioural, fitted in the same bench run, although the source that the locked rows give reads schematic. The jitter rows are estimates from simulated sensitivities and device noise, because ngspice's devices are silent in transient. The column on twice the wire loads gives the worst figure and margin of the same row with every wire load doubled, from the report on wire loads.

The table is generated by `make datasheet` from signoff's values.csv of the CI run of commit 9098b52 on a clean clone (`bash .ci/run`, 2026-12-22, alone on the machine), together with the area table. The column on twice the wire loads comes from the report on wire loads, whose runs are on earlier circuits (see below the table).

<!-- begin rows: generated by scripts/datasheet.py; edit the script or its inputs, not this table -->

Rows of the specification:

| row | limit | worst (where) | margin | source | twice the wire loads: worst (where), margin | status |
|---|---|---|---|---|---|---|
| range_low | at most 4 GHz | 3.397 (ff) | 0.6032 | schematic, vco bench | 3.351 (ff wire_scale=2.0), 0.6488 | met |
| range_high | at least 4.8 GHz | 5.698 (tt) | 0.8977 | schematic, vco bench | 5.54 (tt wire_scale=2.0), 0.7397 | met |
| band_overlap | at least 30 % | 37.78 (ss) | 7.78 | schematic, vco bench | 36.62 (ss wire_scale=2.0), 6.62 | met |
| pdpi_inl | at most 0.5 LSB | 0.196 (ss) | 0.304 | schematic, pdpi bench | 0.198 (ss wire_scale=2.0), 0.302 | met |
| spur_500m | at most -32 dBc | -48.37 (ff) | 16.37 | schematic, spur bench | -48.29 (ff wire_scale=2.0), 16.29 | met |
| spur_1g | at most -32 dBc | -44.52 (ff) | 12.52 | schematic, spur bench | -44.48 (ff wire_scale=2.0), 12.48 | met |
| driver_edge | at most 25 ps | 19.35 (ss) | 5.65 | schematic, driver bench | 21.52 (ss wire_scale=2.0), 3.48 | met |
| driver_duty | at least 45 and at most 55 % | 51.71 (ss) | 3.29 | schematic, driver bench | 51.28 (ss wire_scale=2.0), 3.72 | met |
| bandwidth_low | at least 18 MHz | 21.32 (ss) | 3.319 | model, model bench | 21.5 (tt wire_scale=2.0), 3.5 | met |
| bandwidth_high | at most 32 MHz | 29.4 (ss) | 2.596 | model, model bench | 28.68 (tt wire_scale=2.0), 3.324 | met |
| phase_margin | at least 55 deg | 59.15 (ss) | 4.151 | model, model bench | 59.82 (ss wire_scale=2.0), 4.821 | met |
| cold_start | at most 2 us | 1.86 (ss) | 0.14 | model, model bench | 1.886 (ss wire_scale=2.0), 0.114 | met |
| relock | at most 400 ns | 225 (ff) | 175 | model, model bench | 290 (ss wire_scale=2.0), 110 | met |
| jitter | at most 5 ps | 3.234 (tt) | 1.766 | model, estimated from simulated sensitivities and device noise, model bench | 3.334 (tt wire_scale=2.0), 1.666 | met |
| jitter_stretch (stretch) | at most 3.5 ps | 3.234 (tt) | 0.2659 | model, estimate, model bench | not run | met, stretch |
| lock_tt | at most 500 kHz | 11.55 (tt) | 488.5 | schematic, loop bench | 46.16 (tt wire_scale=2.0), 453.8 | met |
| lock | at most 500 kHz | 73.73 (ff) | 426.3 | schematic, loop bench | 46.16 (tt wire_scale=2.0), 453.8 | met |
| lock_phase | at most 30 ps | 14.65 (tt) | 15.35 | schematic, loop bench | 14.99 (ss wire_scale=2.0), 15.01 | met |
| model_agreement | at most 20 % | 6.618 (ss) | 13.38 | model against the schematic, loop bench | 8.105 (ss wire_scale=2.0), 11.9 | met |
| power_analog | at most 32 mW | 3.304 (tt) | 28.7 | schematic, loop bench | 3.315 (tt wire_scale=2.0), 28.69 | met |
| logic_bench | at most 0 | 0 (tt) | 0 | logic bench | not run | met |
| logic_cases | at least 6 | 29 (tt) | 23 | logic bench | not run | met |
| logic_reset | at most 0 | 0 (tt) | 0 | logic bench | not run | met |
| flow_setup | at least 0 ns | 0.0326 (tt) | 0.0326 | flow bench | not run | met |
| flow_hold | at least 0 ns | 0.0232 (tt) | 0.0232 | flow bench | not run | met |
| flow_drc | at most 0 | 0 (tt) | 0 | flow bench | not run | met |
| power_logic | at most 32 mW | 0.6581 (tt) | 31.34 | OpenROAD estimate, flow bench | not run | met |
| ip_power_mw (goal) | at most 32 | 3.962 (tt) | 28.04 | power_analog + power_logic | not run | met |

Rows of the project:

| row | limit | worst (where) | margin | source | twice the wire loads: worst (where), margin | status |
|---|---|---|---|---|---|---|
| range_low_fast_hot | at most 4 GHz | 3.743 (ff temp=125 vdd=0.665) | 0.2573 | schematic, vco bench | 3.678 (ff temp=125 vdd=0.665 wire_scale=2.0), 0.3222 | met |
| range_high_fast_hot | at least 4.8 GHz | 6.199 (ff temp=125 vdd=0.665) | 1.399 | schematic, vco bench | 6.02 (ff temp=125 vdd=0.665 wire_scale=2.0), 1.22 | met |
| band_overlap_fast_hot | at least 30 % | 63.74 (ff temp=125 vdd=0.665) | 33.74 | schematic, vco bench | 62.8 (ff temp=125 vdd=0.665 wire_scale=2.0), 32.8 | met |
| range_low_slow_cold | at most 4 GHz | 2.916 (ss temp=-40 vdd=0.665) | 1.084 | schematic, vco bench | 2.894 (ss temp=-40 vdd=0.665 wire_scale=2.0), 1.106 | met |
| range_high_slow_cold | at least 4.8 GHz | 6.15 (ss temp=-40 vdd=0.665) | 1.35 | schematic, vco bench | 5.994 (ss temp=-40 vdd=0.665 wire_scale=2.0), 1.194 | met |
| band_overlap_slow_cold | at least 30 % | 45.17 (ss temp=-40 vdd=0.665) | 15.17 | schematic, vco bench | 42.94 (ss temp=-40 vdd=0.665 wire_scale=2.0), 12.94 | met |
| range_low_ss_passives_low | at most 4 GHz | 3.385 (ss cap_scale=0.8 res_scale=0.8) | 0.6146 | schematic, vco bench | not run | met |
| range_high_ss_passives_low | at least 4.8 GHz | 5.888 (ss cap_scale=0.8 res_scale=0.8) | 1.088 | schematic, vco bench | not run | met |
| band_overlap_ss_passives_low | at least 30 % | 61.03 (ss cap_scale=0.8 res_scale=0.8) | 31.03 | schematic, vco bench | not run | met |
| range_low_ff_passives_high | at most 4 GHz | 3.055 (ff cap_scale=1.2 res_scale=1.2) | 0.9449 | schematic, vco bench | 3.016 (ff cap_scale=1.2 res_scale=1.2 wire_scale=2.0), 0.9837 | met |
| range_high_ff_passives_high | at least 4.8 GHz | 6.157 (ff cap_scale=1.2 res_scale=1.2) | 1.357 | schematic, vco bench | 6.021 (ff cap_scale=1.2 res_scale=1.2 wire_scale=2.0), 1.221 | met |
| band_overlap_ff_passives_high | at least 30 % | 60.33 (ff cap_scale=1.2 res_scale=1.2) | 30.33 | schematic, vco bench | 62.02 (ff cap_scale=1.2 res_scale=1.2 wire_scale=2.0), 32.02 | met |
| lock_over_temperature | at least 0 mV | 37.87 (ff) | 37.87 | schematic, vco bench | 59.08 (ff wire_scale=2.0), 59.08 | met |
| lock_over_temperature_seeds | at least 0 mV | 6.7 (ff) | 6.7 | schematic, vco bench | 27.91 (ff wire_scale=2.0), 27.91 | met |
| track_unity | at most 200 kHz | 117.2 (ff) | 82.84 | schematic, vco bench | 119.4 (ff wire_scale=2.0), 80.64 | met |
| bias_mismatch | at most 5 % | 4.167 (ff) | 0.833 | schematic, vco bench | 4.167 (ff wire_scale=2.0), 0.833 | met |
| lock_over_temperature_ss_passives_low | at least 0 mV | 109.9 (ss cap_scale=0.8 res_scale=0.8) | 109.9 | schematic, vco bench | not run | met |
| lock_over_temperature_seeds_ss_passives_low | at least 0 mV | 78.62 (ss cap_scale=0.8 res_scale=0.8) | 78.62 | schematic, vco bench | not run | met |
| lock_over_temperature_ff_passives_high | at least 0 mV | 94.53 (ff cap_scale=1.2 res_scale=1.2) | 94.53 | schematic, vco bench | 94.53 (ff cap_scale=1.2 res_scale=1.2 wire_scale=2.0), 94.53 | met |
| lock_over_temperature_seeds_ff_passives_high | at least 0 mV | 60.79 (ff cap_scale=1.2 res_scale=1.2) | 60.79 | schematic, vco bench | 60.79 (ff cap_scale=1.2 res_scale=1.2 wire_scale=2.0), 60.79 | met |
| bias_mismatch_fast_hot | at most 5 % | 3.1 (ff temp=125 vdd=0.665) | 1.9 | schematic, vco bench | 3.1 (ff temp=125 vdd=0.665 wire_scale=2.0), 1.9 | met |
| bias_mismatch_slow_cold | at most 5 % | 3.84 (ss temp=-40 vdd=0.665) | 1.16 | schematic, vco bench | 3.84 (ss temp=-40 vdd=0.665 wire_scale=2.0), 1.16 | met |
| bias_mismatch_ss_passives_low | at most 5 % | 2.219 (ss cap_scale=0.8 res_scale=0.8) | 2.781 | schematic, vco bench | not run | met |
| bias_mismatch_ff_passives_high | at most 5 % | 4.967 (ff cap_scale=1.2 res_scale=1.2) | 0.033 | schematic, vco bench | 4.967 (ff cap_scale=1.2 res_scale=1.2 wire_scale=2.0), 0.033 | met |
| coarse_step | at most 0.2 % | 0 (ss) | 0.2 | schematic, vco bench | 0.0001 (ss wire_scale=2.0), 0.1999 | met |
| coarse_step_ff_passives_high | at most 0.2 % | 0.0007 (ff cap_scale=1.2 res_scale=1.2) | 0.1993 | schematic, vco bench | 0.0012 (ff cap_scale=1.2 res_scale=1.2 wire_scale=2.0), 0.1988 | met |
| coarse_drift | at most 0.05 % | 0 (ss) | 0.05 | schematic, vco bench | 0 (ss wire_scale=2.0), 0.05 | met |
| coarse_drift_ff_passives_high | at most 0.05 % | 0.0004 (ff cap_scale=1.2 res_scale=1.2) | 0.0496 | schematic, vco bench | 0 (ff cap_scale=1.2 res_scale=1.2 wire_scale=2.0), 0.05 | met |
| div_modulus_8 | at least 7.99 and at most 8.01 | 8 (tt) | 0.0098 | schematic, div bench | 8 (tt wire_scale=2.0), 0.0098 | met |
| div_modulus_9 | at least 8.99 and at most 9.01 | 9 (tt) | 0.0099 | schematic, div bench | 9 (tt wire_scale=2.0), 0.0098 | met |
| div_modulus_10 | at least 9.99 and at most 10.01 | 10 (ss) | 0.0097 | schematic, div bench | 10 (ss wire_scale=2.0), 0.0097 | met |
| div_dynamic | at most 0 | 0 (tt) | 0 | schematic, div bench | 0 (tt wire_scale=2.0), 0 | met |
| div_skew_rise | at least -2 and at most 2 ps | -0.716 (ss) | 1.284 | schematic, div bench | -0.629 (ss wire_scale=2.0), 1.371 | met |
| div_skew_fall | at least -2 and at most 2 ps | -0.517 (ss) | 1.483 | schematic, div bench | 1.002 (ss wire_scale=2.0), 0.998 | met |
| wreg_timing | at least 1 | 1 (tt) | 0 | schematic, div bench | 1 (tt wire_scale=2.0), 0 | met |
| fcnt_count | at most 0 | 0 (tt) | 0 | schematic, div bench | 0 (tt wire_scale=2.0), 0 | met |
| pdpi_inl_rms | at most 0.15 LSB | 0.1142 (ss) | 0.0358 | schematic, pdpi bench | 0.1163 (ss wire_scale=2.0), 0.0337 | met |
| pdpi_parked | at most 1 uA | 0.379 (ss) | 0.621 | schematic, pdpi bench | 0.393 (ss wire_scale=2.0), 0.607 | met |
| preset_hold | at most 5 mV | 2.96 (ff) | 2.04 | schematic, pdpi bench | 2.92 (ff wire_scale=2.0), 2.08 | met |
| ten_cycle_count | at least -1 and at most 1 periods | 0.4579 (ff) | 0.5421 | schematic, ten-cycle run, loop bench | 0.4343 (ss wire_scale=2.0), 0.5657 | met |
| ten_cycle_correction | at least 0 % | 93.35 (ss) | 93.35 | schematic, ten-cycle run, loop bench | 92.67 (tt wire_scale=2.0), 92.67 | met |
| ten_cycle_agreement | at most 20 % | 7.018 (ss) | 12.98 | schematic, ten-cycle run, against the model, loop bench | 15.57 (ff wire_scale=2.0), 4.429 | met |
| ten_cycle_step | at least 85 and at most 115 ps | 109.7 (ss) | 5.35 | schematic, ten-cycle run, loop bench | 107.3 (ss wire_scale=2.0), 7.727 | met |
| ten_cycle_baseline_drift | at least -0.2 and at most 0.2 ps/cycle | 0.05875 (ss) | 0.1412 | schematic, ten-cycle run, loop bench | not run | met |
| ten_cycle_baseline_phase | at least -30 and at most 30 ps | -7.975 (ss) | 22.03 | schematic, ten-cycle run, loop bench | not run | met |
| ten_cycle_bypass | at most 0.07 V | 3.471e-05 (ss) | 0.06997 | schematic, ten-cycle run, loop bench | 3.476e-05 (ss wire_scale=2.0), 0.06997 | met |
| flow_clocked | at most 0 | 0 (tt) | 0 | OpenSTA, flow bench | not run | met |

Figures: bash .ci/run on a clean clone of commit d8d71f7, 2026-12-23, alone on 8 cores (SIGNOFF PASS with 73 of 73 spec items, the goal and 3 of 3 faults).
Twice the wire loads: the two `signoff sim` commands of `make wires` on commits 6eac5d9 and 8bcaf59 (2026-12-22), 162.3 CPU minutes, from the report on wire loads.

<!-- end rows -->

The column at twice the wire loads comes from `make wires` on circuits before the widened control source, the buffer's 1-fin pair and the scaled ADC load, and was not made again on the present circuits. The vco bench at ss with the passives at -20 % and twice the loads, which stopped at band 14 there, reads 3.326 to 5.683 GHz with 58.37 % overlap on commit 6110078 (note on the buffer swing at the top of the window).

Besides the rows, signoff/pending lists these results, each from a run outside CI unless named.

| condition | result |
|---|---|
| ss, 0.665 V, calibrated at 125 °C and run at -40 °C | bandwidth 28.83 to 36.40 MHz, over the 32 MHz row, and 15.49 MHz at the window's low end the other way round (34.19 and 18.81 MHz at ff, 0.735 V), tonra-model response on the model bench's files of commit f064748, three recorded attempts on a temperature slope of the detector current (note on the loop bandwidth after a temperature drift); the row itself holds at the temperature of calibration |
| ff, 0.735 V, -40 °C, passives at +20 % | jitter 3.838 ps (estimate), over the 3.5 ps stretch goal and within the 5 ps row, model bench at commit 6e5beac, three recorded attempts |
| ss, 0.665 V, 125 °C, passives at -20 % | pdpi_inl_rms 0.1814 LSB (limit 0.15), pdpi bench at commit c5f7991, after three recorded attempts (see the design note on the steering gate drivers) |
| tt, the model's oscillator gain at 1.10 and 0.90 (deliberate test bug patches) | ten_cycle_agreement reads 6.98 and 3.62 % against 2.30 % unpatched, so neither fails the 20 % row, loop bench on commit 62e2473 (note on the ten-cycle run started in lock) |

![Phase noise](plots/phase_noise.png)

The phase-noise plot shows the output phase noise by source at tt and NFRAC 8.005 with seed 7, the jitter row's worst word at tt. It is an estimate from simulated sensitivities and device noise, from the model bench at tt on commit 9910dc6 (`make plot-model-tt`, schematic), whose circuits and decks are those of the release. The table beside it names its run. The jitter rows take each mismatch seed's interpolator INL and both signs of the matched divider's skew bound (2 ps, div bench). The divider's own mismatch is not simulated and is not in the estimate.

## Power

Each analog block's supply power at tt was measured in the loop bench's ten-cycle run, the whole transistor top in the locked configuration at NFRAC 8.825 (band 10, gain code 1), over the ten reference cycles after the phase step, the same window as the row power_analog. For this run the top's blocks are placed at the deck's own level under their hierarchical names, because ngspice's `.probe` reaches only top-level instances, and a probe on each block's supply terminal gives its current. The circuit, its nodes and its sources are those of the CI deck. `tonra-meas block-power` takes each block's mean power and the supply's.

| block | power (mW) | share of the supply |
|---|---|---|
| bias | 1.885 | 57.8 % |
| vco | 0.795 | 24.4 % |
| drv | 0.204 | 6.3 % |
| pdpi | 0.142 | 4.3 % |
| ugbuf | 0.129 | 4.0 % |
| track | 0.042 | 1.3 % |
| vco_buf | 0.041 | 1.3 % |
| div | 0.018 | 0.5 % |
| wreg | 0.004 | 0.1 % |
| fcnt | 0.002 | 0.05 % |
| lpf | 3.3e-7 | |
| sum of the blocks | 3.2626 | |
| supply vdd | 3.2626 | |

The blocks add up to the supply's power within 2.1e-7 mW (6e-6 %), their sum being the larger. Besides the blocks' supply terminals, vdd also reaches the band and gain inputs that the deck ties to it, which carry no probe.

The run was `make power-blocks` (`POWER_BLOCKS=1 signoff sim signoff/tonra.toml loop --corner tt`) on commit a5c2ecf, schematic, one core, 1491 CPU seconds. It predates the ring's coarse code. At tt the logic picks code 1, whose fixed and control sources have the fins of that run's ring, split into parts with drain switches, and the table was not run again. Its row figures at tt match the CI run of commit 635941b (power_analog 3.263 mW against 3.26 mW, lock 40.85 kHz, model_agreement 5.28 %). Its ten-cycle figures differ from that run by little (ten_cycle_agreement 7.55 % against 7.50 %, ten_cycle_step 105.2 ps against 105.1 ps), which was not traced to the flat placement or to the commits between.

The counter's cnt_en is low in the ten-cycle run, so fcnt's figure is that of an idle counter. In the LOCKED state the sequencer runs lock windows back to back and the counter counts, which this run does not measure. The logic draws 0.654 mW at tt (power_logic, from the flow bench of the release run on commit f842ab9, an OpenROAD estimate), so the whole IP draws 3.917 mW, the goal ip_power_mw, against its limit of 32 mW.

## Area

No analog block is drawn on ASAP7, so the area of each block is estimated from its schematic by `scripts/area.py` under the rule below. The rule counts every FinFET, resistor and capacitor of the block's subcircuit and leaves out the wire loads, which stand for wiring and not for devices.

| element | area |
|---|---|
| FinFET | (nfin + 2) fin pitches of 27 nm across by L plus one gate pitch of 54 nm along, the two extra fins standing for the diffusion break. The block's FinFETs are then counted twice for wells, taps, spacing and local wiring |
| resistor | a 100 nm wide strip of a 400 ohm/sq resistor layer, R / 400 squares long, with 100 nm of spacing beside it and 200 nm for its two heads. ASAP7 has no resistor device, so the sheet is assumed |
| capacitor | a MOM capacitor at 2 fF/um2. ASAP7 defines no capacitor device, so the density is assumed |

<!-- begin area: generated by scripts/area.py; edit the script or the circuits, not this table -->

| block | FinFETs | fins | FinFETs before the overhead (um2) | resistors | resistors (um2) | capacitors | capacitance (pF) | capacitors (um2) | block (um2) |
|---|---|---|---|---|---|---|---|---|---|
| vco | 93 | 8823 | 25.50 | 75 | 1312.30 | 64 | 12.124 | 6062.1 | 7425.4 |
| vco_buf | 14 | 72 | 0.20 | 2 | 10.08 | 2 | 0.020 | 10.0 | 20.5 |
| div | 166 | 274 | 1.23 | 0 | 0.00 | 0 | 0.000 | 0.0 | 2.5 |
| fcnt | 324 | 371 | 2.09 | 0 | 0.00 | 0 | 0.000 | 0.0 | 4.2 |
| wreg | 176 | 240 | 1.20 | 0 | 0.00 | 0 | 0.000 | 0.0 | 2.4 |
| pdpi | 196 | 4034 | 26.51 | 0 | 0.00 | 1 | 0.500 | 250.0 | 303.0 |
| ugbuf | 12 | 800 | 4.70 | 0 | 0.00 | 1 | 1.200 | 600.0 | 609.4 |
| lpf | 6 | 240 | 0.51 | 1 | 0.12 | 2 | 36.200 | 18100.0 | 18101.1 |
| bias | 58 | 10423 | 156.98 | 4 | 0.67 | 0 | 0.000 | 0.0 | 314.6 |
| drv | 8 | 316 | 0.67 | 0 | 0.00 | 0 | 0.000 | 0.0 | 1.3 |
| track | 27 | 400 | 2.45 | 0 | 0.00 | 1 | 15.000 | 7500.0 | 7504.9 |
| all analog blocks | 1080 | 25993 | 222.06 | 82 | 1323.17 | 71 | 65.044 | 32522.1 | 34289.4 |

<!-- end area -->

Under this rule the analog blocks come to about 0.033 mm2, 98 % of it capacitors. C1 of the loop filter (35 pF), the tracking path's integrator (15 pF) and the oscillator's VS capacitor (10 pF) take most of it. A MOS capacitor would be denser, but C1 sits near vctrl (0.22 to 0.48 V), where a thin-oxide MOS capacitor is far from strong inversion. The routed logic's core is 1566.7 um2 (598.6 um2 of cells, see Logic implementation), so the IP comes to about 0.035 mm2 before the analog blocks are placed and wired.

## Logic implementation

The logic goes through the kit's stock OpenROAD-flow-scripts on the asap7 platform (RVT cells) by `flow/flow.sh`, which the flow bench runs in every CI run. Synthesis maps against the slow libraries, and placement, clock-tree synthesis and routing repair setup and hold at the slow and the fast corner. The routed block is then timed at each corner alone, with a 5 % derate and the flow's own extraction, and its power is estimated with the typical libraries. The SDC, its port budgets against the analog top and its exceptions are described in the flow manual (`doc/flow.md`).

| figure | value | row |
|---|---|---|
| setup slack, worst of slow (SS, 0.63 V, 100 °C) and fast (FF, 0.77 V, 25 °C) | 0.0326 ns | flow_setup, met |
| hold slack, worst of the two | 0.0232 ns | flow_hold, met |
| router violations after the last iteration | 0 | flow_drc, met |
| registers that no clock reaches | 0 | flow_clocked, met |
| power at tt, locked at NFRAC 8.825 (OpenROAD estimate from stated activities) | 0.658 mW | power_logic, met |
| standard-cell area without fillers and taps | 663.3 um2 | |
| core area | 1740.1 um2 | |

The slack and power figures come from the flow bench of the CI run of commit d8d71f7 (routed layout, the flow's own extraction), and the areas from the release run on commit f842ab9, whose logic differed only in COARSE_DOWN. The clocks are refclk at 500 MHz and fbc at 750 MHz, the fastest that the modulator sees while the loop runs unlocked. The power takes fbc at the reference rate, as in lock, and the activities stated in `flow/measure.tcl`. The flow's `make lvs` fails as installed, so no LVS figure is claimed for the logic.

![Logic layout](plots/logic_layout.png)

The layout plot shows the routing (M2 to M6) of the routed block from `make plot-layout` on `make flow` at commit f842ab9, whose figures were the same as those above. The text beside the plot names its run.
