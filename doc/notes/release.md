# Release run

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

## Faults

| fault | patch | caught by |
|---|---|---|
| flow_fbc_port | the fbc clock declared on a mistyped port | flow_clocked, 81 registers with no clock (at most 0) |
| band_search_farther | the band search keeps the farther of its two bracketing bands | logic_bench, 45 failed checks (at most 0) |
| drv_pullup_quarter | the driver's last pull-up written with 32 fins in place of 128 | driver_edge, 69.96 ps at ss (at most 25), 2 of 3 corners outside |
| lpf_c1_tenfold | C1 written as 350 pF in place of 35 pF, planted at a release only | bandwidth_high, 35.71 MHz at ss (at most 32), 2 of 3 corners outside |

## Spec items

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

## Open project rows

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
