# Release run

`signoff run signoff/tonra.toml --release` was run on commit 8f0023b on 2026-12-23, in the clone and build of the CI run of commit d8d71f7 brought forward to 8f0023b (which changes the design review table alone), alone on the 8 cores, from 08:41 to 09:18. It took 37.0 minutes of wall time and 189.5 CPU minutes (187.0 user, 2.5 system). Its last line was:

```
SIGNOFF PASS tonra: 4 passed; not applicable: logic, liberty, arcs, reference, rebuilt
```

| check | result |
|---|---|
| spec | PASS, 73 of 73 items, 1396 s |
| goals | PASS, 1 of 1 (ip_power_mw 3.9617) |
| faults | PASS, 4 of 4, 825 s |
| lock | PASS, 2 of 2 |
| logic, liberty, arcs, reference, rebuilt | N/A (no Liberty is given and the rows judge the model; no rebuilt view is listed) |

Every figure is from the schematics with the stated wire loads, or from the model fitted in the same bench run, or from the routed logic for the flow rows. The lock rows come from the settling run, whose oscillator and divider are behavioural. The jitter figures are estimates from simulated sensitivities and device noise.

## Faults

| fault | patch | caught by |
|---|---|---|
| flow_fbc_port | the fbc clock declared on a mistyped port | flow_clocked, 81 registers with no clock (at most 0) |
| band_search_farther | the band search keeps the farther of its two bracketing bands | logic_bench, 45 failed checks (at most 0) |
| drv_pullup_quarter | the driver's last pull-up written with 32 fins in place of 128 | driver_edge, 69.96 ps at ss (at most 25), 2 of 3 corners outside |
| lpf_c1_tenfold | C1 written as 350 pF in place of 35 pF, planted at a release only | bandwidth_high, 37.51 MHz at ss (at most 32), 1 of 3 corners outside |

## Spec items

Each line is the item as the run printed it, the worst value over its corners or its crossing first.

| item | status | figure as printed |
|---|---|---|
| range_low | pass | 3.3968 GHz (at most 4) at ff; 3 values from 2.9688 to 3.3968 |
| range_high | pass | 5.6977 GHz (at least 4.8) at tt; 3 values from 5.6977 to 6.0591 |
| band_overlap | pass | 37.78 % (at least 30) at ss; 3 values from 37.78 to 69.71 |
| pdpi_inl | pass | 0.196 LSB (at most 0.5) at ss; 3 values from 0.1296 to 0.196 |
| spur_500m | pass | -48.36735 dBc (at most -32) at ff; 3 values from -58.479 to -48.367 |
| spur_1g | pass | -44.5214 dBc (at most -32) at ff; 3 values from -55.942 to -44.521 |
| driver_edge | pass | 19.35 ps (at most 25) at ss; 3 values from 6.66 to 19.35 |
| driver_duty | pass | 51.71 % (at least 45, at most 55) at ss; 3 values from 50.37 to 51.71 |
| bandwidth_low | pass | 21.319 MHz (at least 18) at ss; 3 values from 21.319 to 23.053 |
| bandwidth_high | pass | 29.4045 MHz (at most 32) at ss; 3 values from 24.057 to 29.404 |
| phase_margin | pass | 59.1513 deg (at least 55) at ss; 3 values from 59.151 to 62.085 |
| cold_start | pass | 1.86 us (at most 2) at ss; 3 values from 1.752 to 1.86 |
| relock | pass | 225 ns (at most 400) at ff; 3 values from 167 to 225 |
| jitter | pass | 3.23413 ps (at most 5) at tt; 3 values from 2.4138 to 3.2341 |
| lock_tt | pass | 11.54603 kHz (at most 500) at tt |
| lock | pass | 73.73315 kHz (at most 500) at ff; 3 values from 11.546 to 73.733 |
| lock_phase | pass | 14.6452 ps (at most 30) at tt; 3 values from 13.868 to 14.645 |
| model_agreement | pass | 6.61756 % (at most 20) at ss; 3 values from 5.3312 to 6.6176 |
| power_analog | pass | 3.303634 mW (at most 32) at tt |
| logic_bench | pass | 0 (at most 0) at tt |
| logic_cases | pass | 29 (at least 6) at tt |
| logic_reset | pass | 0 (at most 0) at tt |
| flow_setup | pass | 0.0326 ns (at least 0) at tt |
| flow_hold | pass | 0.0232 ns (at least 0) at tt |
| flow_drc | pass | 0 (at most 0) at tt |
| power_logic | pass | 0.6581 mW (at most 32) at tt |
| range_low_fast_hot | pass | 3.7427 GHz (at most 4) at ff temp=125 vdd=0.665 |
| range_high_fast_hot | pass | 6.1995 GHz (at least 4.8) at ff temp=125 vdd=0.665 |
| band_overlap_fast_hot | pass | 63.74 % (at least 30) at ff temp=125 vdd=0.665 |
| range_low_slow_cold | pass | 2.9159 GHz (at most 4) at ss temp=-40 vdd=0.665 |
| range_high_slow_cold | pass | 6.1499 GHz (at least 4.8) at ss temp=-40 vdd=0.665 |
| band_overlap_slow_cold | pass | 45.17 % (at least 30) at ss temp=-40 vdd=0.665 |
| range_low_ss_passives_low | pass | 3.3854 GHz (at most 4) at ss cap_scale=0.8 res_scale=0.8 |
| range_high_ss_passives_low | pass | 5.8877 GHz (at least 4.8) at ss cap_scale=0.8 res_scale=0.8 |
| band_overlap_ss_passives_low | pass | 61.03 % (at least 30) at ss cap_scale=0.8 res_scale=0.8 |
| range_low_ff_passives_high | pass | 3.0551 GHz (at most 4) at ff cap_scale=1.2 res_scale=1.2 |
| range_high_ff_passives_high | pass | 6.1571 GHz (at least 4.8) at ff cap_scale=1.2 res_scale=1.2 |
| band_overlap_ff_passives_high | pass | 60.33 % (at least 30) at ff cap_scale=1.2 res_scale=1.2 |
| lock_over_temperature | pass | 37.87 mV (at least 0) at ff; 3 values from 37.87 to 121.22 |
| lock_over_temperature_seeds | pass | 6.7 mV (at least 0) at ff; 3 values from 6.7 to 89.37 |
| track_unity | pass | 117.16 kHz (at most 200) at ff; 3 values from 65.09 to 117.16 |
| bias_mismatch | pass | 4.167 % (at most 5) at ff; 3 values from 2.821 to 4.167 |
| lock_over_temperature_ss_passives_low | pass | 109.87 mV (at least 0) at ss cap_scale=0.8 res_scale=0.8 |
| lock_over_temperature_seeds_ss_passives_low | pass | 78.62 mV (at least 0) at ss cap_scale=0.8 res_scale=0.8 |
| lock_over_temperature_ff_passives_high | pass | 94.53 mV (at least 0) at ff cap_scale=1.2 res_scale=1.2 |
| lock_over_temperature_seeds_ff_passives_high | pass | 60.79 mV (at least 0) at ff cap_scale=1.2 res_scale=1.2 |
| bias_mismatch_fast_hot | pass | 3.1 % (at most 5) at ff temp=125 vdd=0.665 |
| bias_mismatch_slow_cold | pass | 3.84 % (at most 5) at ss temp=-40 vdd=0.665 |
| bias_mismatch_ss_passives_low | pass | 2.219 % (at most 5) at ss cap_scale=0.8 res_scale=0.8 |
| bias_mismatch_ff_passives_high | pass | 4.967 % (at most 5) at ff cap_scale=1.2 res_scale=1.2 |
| coarse_step | pass | 0 % (at most 0.2) at ss |
| coarse_step_ff_passives_high | pass | 0.0007 % (at most 0.2) at ff cap_scale=1.2 res_scale=1.2 |
| coarse_drift | pass | 0 % (at most 0.05) at ss |
| coarse_drift_ff_passives_high | pass | 0.0004 % (at most 0.05) at ff cap_scale=1.2 res_scale=1.2 |
| div_modulus_8 | pass | 8.0002 (at least 7.99, at most 8.01) at tt; 3 values from 8.0002 to 8.0002 |
| div_modulus_9 | pass | 8.9999 (at least 8.99, at most 9.01) at tt; 3 values from 8.9999 to 8.9999 |
| div_modulus_10 | pass | 10.0003 (at least 9.99, at most 10.01) at ss; 3 values from 10 to 10 |
| div_dynamic | pass | 0 (at most 0) at tt; 3 values from 0 to 0 |
| div_skew_rise | pass | -0.716 ps (at least -2, at most 2) at ss; 3 values from -0.716 to -0.439 |
| div_skew_fall | pass | -0.517 ps (at least -2, at most 2) at ss; 3 values from -0.517 to -0.322 |
| wreg_timing | pass | 1 (at least 1) at tt; 3 values from 1 to 1 |
| fcnt_count | pass | 0 (at most 0) at tt; 3 values from 0 to 0 |
| pdpi_inl_rms | pass | 0.1142 LSB (at most 0.15) at ss; 3 values from 0.073 to 0.1142 |
| pdpi_parked | pass | 0.379 uA (at most 1) at ss; 3 values from 0.187 to 0.379 |
| preset_hold | pass | 2.96 mV (at most 5) at ff; 3 values from 1.91 to 2.96 |
| ten_cycle_count | pass | 0.4579155 periods (at least -1, at most 1) at ff; 3 values from 0.42096 to 0.45792 |
| ten_cycle_correction | pass | 93.35 % (at least 0) at ss; 3 values from 93.35 to 103.38 |
| ten_cycle_agreement | pass | 7.01838 % (at most 20) at ss; 3 values from 1.9774 to 7.0184 |
| ten_cycle_step | pass | 109.65 ps (at least 85, at most 115) at ss; 3 values from 106.19 to 109.65 |
| ten_cycle_baseline_drift | pass | 0.05875376 ps/cycle (at least -0.2, at most 0.2) at ss; 3 values from -0.043808 to 0.058754 |
| ten_cycle_baseline_phase | pass | -7.97478 ps (at least -30, at most 30) at ss; 3 values from -7.9748 to -2.0172 |
| ten_cycle_bypass | pass | 3.4711e-05 V (at most 0.07) at ss; 3 values from -3.0776e-09 to 3.4711e-05 |
| flow_clocked | pass | 0 (at most 0) at tt |

## Open project rows

signoff/pending holds four project rows, which signoff prints but does not judge. Each has its analysis and its recorded attempts.

| row | figure | attempts |
|---|---|---|
| model-bandwidth-other-temperature | a loop calibrated at 125 °C and run at -40 °C reaches 36.40 MHz at ss, 0.665 V, and one calibrated cold and heated 15.49 MHz at the window's low end (model) | three, a ptat share of the gain dac's current; each held the bandwidth after a drift but weakened pdpi_inl_rms at code 3, the jitter at -40 °C or bias_mismatch with high passives (note on the loop bandwidth after a temperature drift) |
| crossing-model-ff-passives-high-jitter | jitter 3.838 ps (estimate) against the 3.5 ps stretch goal at ff with the passives at +20 %; the 5 ps row is met | three on the detector's tail bias (note on the jitter at fast devices with high passives) |
| crossing-pdpi-ss-passives-low | pdpi_inl_rms 0.1814 LSB (limit 0.15) at ss with the passives at -20 % | three (design note on the steering gate drivers) |
| ten-cycle-gain-patches | the model's oscillator gain at 1.10 and 0.90 reads ten_agreement_pct 6.98 and 3.62 % at tt, not over 20 % | runs on commits d895fbb and 62e2473; the model alone moves by 5.0 to 5.5 % of the step for a 10 % gain error, so the row cannot see it (note on the ten-cycle run started in lock) |

The CI run of commit d8d71f7 on a clean clone (`bash .ci/run`, empty HOME) took 161.5 CPU minutes and 24.8 minutes and ended SIGNOFF PASS with 3 of 3 faults (note on the run time of the CI run).

## Changes between commits 9098b52 and 8f0023b

| change | run | figures |
|---|---|---|
| the ten-cycle run settles for twelve cycles and its baseline holds six edges, so that the start error against the whole top's own locked phase has decayed and the drift's count spans the residue's wrap (note on the ten-cycle run started in lock, attempt 6) | loop bench at tt, ss and ff, commit 62e2473, schematic | ten_cycle_baseline_drift -0.044, 0.059 and -0.003 ps a cycle (was 0.254, 0.304 and 0.653), ten_cycle_agreement 2.30, 7.02 and 1.98 % |
| the gate filter's start in the loop bench from `tonra-model gate-start` in place of shell arithmetic | loop bench at tt, commit bb69459, schematic | the same shift (0.834 mV) and figures as on commit 62e2473 |
| the model bench fits the gate filter's step and time constant from two 10 ns ring decks and writes them into the parameter file (note on the gate-filter settling in the model) | model bench at tt, ss and ff, commit 6fe3ee2, model | relock 205, 167 and 225 ns (were 216, 169 and 226), cold start within 10 ns, bandwidth and phase margin unchanged |
| three attempts on a temperature slope of the detector current, none kept (note on the loop bandwidth after a temperature drift) | model, pdpi and vco benches on commits 55d7969, 0450a67 and 44b2b19 | see the open rows |
| the driver and divider benches at the four crossings on the present ring and buffer (note on the corner crossings) | commit 873ed28, schematic | every row met |

## Release run of commit f842ab9

`signoff run signoff/tonra.toml --release` was run on commit f842ab9 on 2026-12-22, in a clone with the build of the CI run of the same commit, alone on the 8 cores. It took 36.9 minutes of wall time and 200.4 CPU minutes (197.7 user, 2.7 system). Its last line was:

```
SIGNOFF PASS tonra: 3 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt
```

| check | result |
|---|---|
| spec | PASS, 71 of 71 items, 1370 s |
| goals | PASS, 1 of 1 (ip_power_mw) |
| faults | PASS, 4 of 4, 844 s |
| lock, logic, liberty, arcs, reference, rebuilt | N/A (no Liberty is given and the rows judge the model; there is no lock folder to compare; no rebuilt view is listed) |

Every figure is from the schematics with the stated wire loads, or from the model fitted in the same bench run, or from the routed logic for the flow rows. The jitter figures are estimates from simulated sensitivities and device noise.

### Faults

| fault | patch | caught by |
|---|---|---|
| flow_fbc_port | the fbc clock declared on a mistyped port | flow_clocked, 81 registers with no clock (at most 0) |
| band_search_farther | the band search keeps the farther of its two bracketing bands | logic_bench, 45 failed checks (at most 0) |
| drv_pullup_quarter | the driver's last pull-up written with 32 fins in place of 128 | driver_edge, 69.96 ps at ss (at most 25), 2 of 3 corners outside |
| lpf_c1_tenfold | C1 written as 350 pF in place of 35 pF, planted at a release only | bandwidth_high, 35.71 MHz at ss (at most 32), 2 of 3 corners outside |

### Spec items

Each line is the item as the run printed it, the worst value over its corners or its crossing first.

| item | status | figure as printed |
|---|---|---|
| range_low | pass | 3.3601 GHz (at most 4) at ff; 3 values from 2.9338 to 3.3601 |
| range_high | pass | 5.6234 GHz (at least 4.8) at tt; 3 values from 5.6234 to 5.9767 |
| band_overlap | pass | 35.54 % (at least 30) at ss; 3 values from 35.54 to 69.42 |
| pdpi_inl | pass | 0.196 LSB (at most 0.5) at ss; 3 values from 0.1296 to 0.196 |
| spur_500m | pass | -48.50164 dBc (at most -32) at ff; 3 values from -58.996 to -48.502 |
| spur_1g | pass | -44.68946 dBc (at most -32) at ff; 3 values from -56.512 to -44.689 |
| driver_edge | pass | 19.35 ps (at most 25) at ss; 3 values from 6.66 to 19.35 |
| driver_duty | pass | 51.47 % (at least 45, at most 55) at ss; 3 values from 50.53 to 51.47 |
| bandwidth_low | pass | 21.2394 MHz (at least 18) at tt; 3 values from 21.239 to 22.704 |
| bandwidth_high | pass | 28.9865 MHz (at most 32) at tt; 3 values from 24.853 to 28.986 |
| phase_margin | pass | 59.7887 deg (at least 55) at ss; 3 values from 59.789 to 61.916 |
| cold_start | pass | 1.89 us (at most 2) at ss; 3 values from 1.77 to 1.89 |
| relock | pass | 347 ns (at most 400) at ss; 3 values from 238 to 347 |
| jitter | pass | 3.2734 ps (at most 5) at tt; 3 values from 2.5061 to 3.2734 |
| lock_tt | pass | 10.29523 kHz (at most 500) at tt |
| lock | pass | 76.75162 kHz (at most 500) at ff; 3 values from 10.295 to 76.752 |
| lock_phase | pass | 14.46619 ps (at most 30) at ff; 3 values from 13.647 to 14.466 |
| model_agreement | pass | 6.66518 % (at most 20) at ss; 3 values from 4.4886 to 6.6652 |
| power_analog | pass | 3.262938 mW (at most 32) at tt |
| logic_bench | pass | 0 (at most 0) at tt |
| logic_cases | pass | 29 (at least 6) at tt |
| logic_reset | pass | 0 (at most 0) at tt |
| flow_setup | pass | 0.0294 ns (at least 0) at tt |
| flow_hold | pass | 0.0252 ns (at least 0) at tt |
| flow_drc | pass | 0 (at most 0) at tt |
| power_logic | pass | 0.6544 mW (at most 32) at tt |
| range_low_fast_hot | pass | 3.6875 GHz (at most 4) at ff temp=125 vdd=0.665 |
| range_high_fast_hot | pass | 6.1008 GHz (at least 4.8) at ff temp=125 vdd=0.665 |
| band_overlap_fast_hot | pass | 62.21 % (at least 30) at ff temp=125 vdd=0.665 |
| range_low_slow_cold | pass | 2.9008 GHz (at most 4) at ss temp=-40 vdd=0.665 |
| range_high_slow_cold | pass | 6.0905 GHz (at least 4.8) at ss temp=-40 vdd=0.665 |
| band_overlap_slow_cold | pass | 41.45 % (at least 30) at ss temp=-40 vdd=0.665 |
| range_low_ss_passives_low | pass | 3.3362 GHz (at most 4) at ss cap_scale=0.8 res_scale=0.8 |
| range_high_ss_passives_low | pass | 5.7702 GHz (at least 4.8) at ss cap_scale=0.8 res_scale=0.8 |
| band_overlap_ss_passives_low | pass | 57.16 % (at least 30) at ss cap_scale=0.8 res_scale=0.8 |
| range_low_ff_passives_high | pass | 3.0227 GHz (at most 4) at ff cap_scale=1.2 res_scale=1.2 |
| range_high_ff_passives_high | pass | 6.1069 GHz (at least 4.8) at ff cap_scale=1.2 res_scale=1.2 |
| band_overlap_ff_passives_high | pass | 61.04 % (at least 30) at ff cap_scale=1.2 res_scale=1.2 |
| lock_over_temperature | pass | 57.98 mV (at least 0) at ff; 3 values from 57.98 to 123.56 |
| lock_over_temperature_seeds | pass | 26.81 mV (at least 0) at ff; 3 values from 26.81 to 91.71 |
| track_unity | pass | 119.38 kHz (at most 200) at ff; 3 values from 70.28 to 119.38 |
| bias_mismatch | pass | 4.167 % (at most 5) at ff; 3 values from 2.821 to 4.167 |
| lock_over_temperature_ss_passives_low | pass | 109.87 mV (at least 0) at ss cap_scale=0.8 res_scale=0.8 |
| lock_over_temperature_seeds_ss_passives_low | pass | 78.62 mV (at least 0) at ss cap_scale=0.8 res_scale=0.8 |
| lock_over_temperature_ff_passives_high | pass | 94.53 mV (at least 0) at ff cap_scale=1.2 res_scale=1.2 |
| lock_over_temperature_seeds_ff_passives_high | pass | 60.79 mV (at least 0) at ff cap_scale=1.2 res_scale=1.2 |
| bias_mismatch_fast_hot | pass | 3.1 % (at most 5) at ff temp=125 vdd=0.665 |
| bias_mismatch_slow_cold | pass | 3.84 % (at most 5) at ss temp=-40 vdd=0.665 |
| bias_mismatch_ss_passives_low | pass | 2.219 % (at most 5) at ss cap_scale=0.8 res_scale=0.8 |
| bias_mismatch_ff_passives_high | pass | 4.967 % (at most 5) at ff cap_scale=1.2 res_scale=1.2 |
| coarse_step | pass | 0 % (at most 0.2) at ss |
| coarse_step_ff_passives_high | pass | 0.0032 % (at most 0.2) at ff cap_scale=1.2 res_scale=1.2 |
| coarse_drift | pass | 0.0001 % (at most 0.05) at ss |
| coarse_drift_ff_passives_high | pass | 0.0001 % (at most 0.05) at ff cap_scale=1.2 res_scale=1.2 |
| div_modulus_8 | pass | 8.0002 (at least 7.99, at most 8.01) at tt; 3 values from 8.0001 to 8.0002 |
| div_modulus_9 | pass | 8.9999 (at least 8.99, at most 9.01) at tt; 3 values from 8.9999 to 8.9999 |
| div_modulus_10 | pass | 10.0003 (at least 9.99, at most 10.01) at tt; 3 values from 10 to 10 |
| div_dynamic | pass | 0 (at most 0) at tt; 3 values from 0 to 0 |
| div_skew_rise | pass | -0.747 ps (at least -2, at most 2) at ss; 3 values from -0.747 to -0.52 |
| div_skew_fall | pass | -0.513 ps (at least -2, at most 2) at ss; 3 values from -0.513 to -0.376 |
| wreg_timing | pass | 1 (at least 1) at tt; 3 values from 1 to 1 |
| fcnt_count | pass | 0 (at most 0) at tt; 3 values from 0 to 0 |
| pdpi_inl_rms | pass | 0.1142 LSB (at most 0.15) at ss; 3 values from 0.073 to 0.1142 |
| pdpi_parked | pass | 0.379 uA (at most 1) at ss; 3 values from 0.187 to 0.379 |
| preset_hold | pass | 2.96 mV (at most 5) at ff; 3 values from 1.91 to 2.96 |
| ten_cycle_count | pass | 0.4294132 periods (at least -1, at most 1) at ss; 3 values from 0.41197 to 0.42941 |
| ten_cycle_correction | pass | 93.63 % (at least 0) at tt; 3 values from 93.63 to 97.2 |
| ten_cycle_agreement | pass | 17.3768 % (at most 20) at ff; 3 values from 11.686 to 17.377 |
| ten_cycle_step | pass | 106.775 ps (at least 85, at most 115) at ss; 3 values from 104.01 to 106.78 |
| ten_cycle_bypass | pass | 3.47245e-05 V (at most 0.07) at ss; 3 values from 1.9537e-08 to 3.4725e-05 |
| flow_clocked | pass | 0 (at most 0) at tt |
| ip_power_mw (goal) | pass | 3.9173 (at most 32) |

### Open project rows

signoff/pending holds only project rows, which signoff prints but does not judge, so they do not move the verdict. Each stays open with its figure. Not every one has been shown out of reach by analysis and three recorded attempts, so this release carries them as open work and not as accepted limits.

| row | figure | attempts |
|---|---|---|
| crossing-pdpi-ss-passives-low | pdpi_inl_rms 0.1814 LSB (limit 0.15) at ss with the passives at -20 % | three, in the design note on the steering gate drivers |
| crossing-vco-ss-passives-low-wires | the vco bench stops at band 14 at ss with the passives at -20 % and twice the wire loads | none beyond the coarse code |
| crossing-model-ss-cold-bandwidth | bandwidth_min_mhz 16.19 MHz (limit 18) at ss, -40 °C | none |
| crossing-model-ff-passives-high-jitter | jitter 3.754 ps against the 3.5 ps stretch goal (the 5 ps row is met) | none |
| spur-divider-load | the whole-top 500 MHz line at -47.8 dBc at ff, 10.6 dB above the detector bench's | cut runs only, no fix |
| adc-load-scale | the 50 fF ADC load scaled with cap_scale in the driver bench only | none |
| model-jitter-stops | a cold start that never settles at a jitter word stops the model bench | none |

The CI run of the same commit on a clean clone (`bash .ci/run`, empty HOME) took 188.0 CPU minutes and 28.3 minutes and ended SIGNOFF PASS with 3 of 3 faults (note on the run time of the CI run).

## Changes between commits 2515cb3 and f842ab9

The work after the CI run of commit 2515cb3 changed the design in five places (see the design review table, R5-1 to R5-4). The table gives each change with the bench runs made while it was built. The release run of this note holds all of them.

| change | run | figures |
|---|---|---|
| the ring's gate-filter bypass held on while pre is high, so a coarse step settles through vbpv; the tracking cell's hold gate at 24 lvt fins, so its integrator presets before the coarse window (design note on the coarse step) | vco bench at ss and at ff with the passives at +20 %, commit 44fcb38, schematic | coarse_step 0.0000 and 0.0031 %, coarse_drift 0.0001 and 0.0001 % (limits 0.2 and 0.05 %); lock_over_temperature 110.64 and 94.53 mV, lock_over_temperature_seeds 78.17 and 60.79 mV |
| gain calibration on a half-period count (fcnt's prescaler state and a two-bit ckb count), 136-cycle windows (note on the resolution of the gain calibration) | logic bench, commit 9324685 | 0 failures in 29 cases, the 0.70 case at gain 4 for a wanted 3.69, worst loop-gain error 10.58 % |
| | model bench at ss, commit 7c6f05a, model | bandwidth 22.69 to 27.85 MHz, phase margin 59.80°, cold start 1.89 us, relock 347 ns, jitter 2.487 ps (estimate) |
| | div bench at tt, ss and ff, commit dcef6de, schematic | fcnt_count 0 errors with qp and rb judged against the counted edges, every div row met |
| ten_cycle_count from interpolated edges | loop bench at tt, commit 08fa9a4 | 0.431 periods (limit -1 to 1) |
| the PD-PI's steering gate drivers at 4 lvt fins (pull-ups) and 2 (b-side pull-down), so that no unit's gate reaches vcas late at a crossing (design note on the steering gate drivers) | pdpi bench at tt, ss, ff and the four crossings, commit c5f7991, schematic | pdpi_inl_rms 0.083, 0.114 and 0.073 LSB at the corners; at ff with the passives at +20 % INL 0.129 LSB and INL rms 0.059 LSB (were 0.971 and 0.252); INL rms 0.1814 LSB at ss with the passives at -20 % stays listed |

The model bench was run at the four crossings on commit 1e91658 (note on the corner crossings). Every row is met there but the lowest bandwidth at slow devices, -40 °C and the low supply, 16.19 MHz at NFRAC 9.6 with vctrl at the usable window's high end, where the oscillator's gain is 0.65 of its gain near vpre, and the jitter stretch goal at fast devices with the passives at +20 % (3.754 ps against 3.5 ps). Both are listed. The whole top's excess 500 MHz line was traced to the divider's clock load on the ring and its buffer (note on the spur bench), which is listed as well.

## Release run of commit 9098b52

`signoff run signoff/tonra.toml --release` was run on commit 9098b52 on 2026-12-22, in the clone and build of the CI run of the same commit, alone on the 8 cores, from 21:29 to 22:06. It ended `SIGNOFF FAIL tonra (not signed off): 2 passed; failed: spec`. The spec check met 72 of 73 items in 1276 s, and the one failure is ten_cycle_baseline_drift, 0.653 ps a cycle at ff (0.254 and 0.304 at tt and ss, limit -0.2 to 0.2), which is listed with five recorded attempts but has no out-of-reach entry in the locked limits, so a release run cannot pass it. The goal passed (ip_power_mw 3.96), and the faults check caught 4 of 4 planted faults in 959 s, lpf_c1_tenfold among them. No release was made.

## Changes between commits f842ab9 and 9098b52

The work after the release of commit f842ab9 (design review table, R6-1 to R6-6) changed the design in these places, each with the runs that were made while it was built. The release of commit 8f0023b holds all of them.

| change | run | figures |
|---|---|---|
| the ring's control source at three times the fins with 10 % more degeneration, its pass gate at 3 fins (note on the bandwidth at the top of the control window) | model bench at tt, ss, ff and the four crossings, commit 7a7e264, model | bandwidth_low 20.26 MHz at ss, 0.665 V, -40 °C (was 16.19), every bandwidth row met |
| the oscillator buffer's cross-coupled pair at 1 fin (note on the buffer swing at the top of the window) | vco bench at ss with the passives at -20 % and twice the wire loads, commit 6110078, schematic | 3.326 to 5.683 GHz, 58.37 % overlap, where the bench stopped before |
| COARSE_DOWN 145 for the ceil count (note on the coarse thresholds for the ceil count) | logic bench, commit 18daae6 | 0 failures in 29 cases, no code moved at any corner or crossing |
| the ADC's 50 fF load as one fragment, scaled with cap_scale (note on the ADC sampling load) | driver bench at tt, ss and ff, commit 18daae6, schematic | 11.22, 19.35 and 6.66 ps |
| a jitter word whose cold start never settles printed as a failing figure (note on the jitter word without lock) | model bench at tt with C1 at 1.2 pF in a copy, commit d0e11d7 | the bench runs to its end and the jitter row fails on its figure |
| the model's gate-filter state (note on the gate-filter settling in the model) | tonra-model figures with fitted lines, commit 7d3a5cc, model | cold start and relock at most 14 ns earlier |
| the ten-cycle run started in lock on the whole top's own ring (note on the ten-cycle run started in lock) | loop bench at tt, ss and ff on the bench of commit 2bcddd1, schematic | ten_cycle_agreement 3.12, 7.48 and 3.88 % (was 11.69, 13.82 and 17.38), baseline drift 0.254, 0.304 and 0.653 ps a cycle (limit 0.2, listed) |
| the divider's clock path measured on the whole top at tt, ss, ff and NFRAC 8.5 (note on the spur bench) | spur bench cross-check, commits a225415 and 0c36ef6, schematic | the 500 MHz line at -43.5 dBc at worst, 11.5 dB inside -32 dBc |
