# Model bench: fit arithmetic in tonra-model

The model bench fits every block at the corner from the raw tables that its decks produce, and writes the model's parameter file. The fits are done by tonra-model, in place of the awk programs that the bench script used to hold. The raw tables are unchanged:

| file | line |
|---|---|
| bands.txt | `band vctrl freq vs`, five points a band |
| transfer_codes.txt | the mean detector current of one weight code, codes 0 to 16 |
| dc_codes.txt | `gain CODE SINK SOURCE UP DOWN`, `vpre V`, `parked A B`, `preset V0 V1` |
| div_delays.txt | `modulus fba fba+fbb fba+fbc`, moduli 8, 9 and 10 |

The commands are listed in the Command section of the event-driven model's manual. Their work is as follows:

| command | replaces |
|---|---|
| `netlist-value` | the read of R, C1 and C2 of the lpf, with SPICE suffixes, times res_scale or cap_scale |
| `preset --nearest` | the divider's band (frequency at vpre nearest the target) and the target's vctrl in it |
| `preset --band` | the preset vctrl and vs of the target in the band of the model's cold start |
| `fit-params` | the parameter file: the detector's current, gain ratios, offset, end-point INL, parked current, preset resistance, vpre and calibration steps, with the tables and measured scalars passed through |
| `pwl-table` | the band table of the behavioural oscillator in the settling run |
| `fba-cycles` | the FBA delay at modulus 8 in oscillator cycles, for the settling run |
| `correction` | the ten-cycle correction share, not yet called by the bench |

The definitions have not changed. The INL uses the same end-point line as the PD-PI bench's linearity figures, through the same library function. Two differences in what is accepted were made on purpose. A filter value must be written as `{VALUE*res_scale}` or `{VALUE*cap_scale}`, where the awk took any value and applied the scale, and `meg` is read as 1e6, where the awk read 10meg as 10. A table with a short row, a word in place of a number, a missing gain code, a repeated line or vctrl points out of order is an error, and so is a transfer that rises with the weight or a gain code 3 with no current. A failed fit writes no parameter file.

## Tests

The known-answer tests (model_fit and model_fit_command) use small tables with straight segments. Band presets are checked on a segment whose frequency falls with vctrl and one on which it rises, at targets inside and at the end of a segment, and a target outside the band must fail. The nearest band at vpre is checked for targets below and above the middle band, with the table in either band order. The detector case has an LSB of -2 uA and a bow of 1 uA at mid-code, so pd_current is 140.8 uA, pd_offset is -6 uA and the INL at code 8 is -0.5 LSB, which catches a factor of 2 and a swapped sign. The gain tails are (code + 1) x 10 uA, with the dc table given in both line orders, and a table with sink and source swapped must fail. SPICE values cover f, p, n, u, m, k, meg, upper-case suffixes, unit letters and an exponent, and bad netlist lines, a missing file, a short row and a non-number must each fail with a non-zero exit. The tt raw tables of a loop-bench run made with the awk version, with the parameter file that it wrote, are kept as test cases (fit_tt_*), and fit-params must reproduce that file byte for byte.

## Comparison

The awk programs of the bench script as it stood before this change were run on the raw tables of the loop bench's runs at tt, ss and ff on 2026-12-20 (`benches/model.sh loop`, schematic), beside the new commands on the same tables. The parameter files are identical in all 132 lines at all three corners, and so are the divider's band and vctrl, the preset vctrl and vs, the band table of the behavioural oscillator and FBA_CYCLES. The correction share of the tt ten-cycle trace is 92.73 % by both.

`signoff sim signoff/tonra.toml model --corner tt -j 1` was then run on the schematic on 2026-12-20 with the new bench script, in about 10 minutes of wall time on one thread. The bench does not print its CPU time in the model mode. The awk programs on that run's raw tables give the same parameter file in all 132 lines, and apart from its first line the file is also identical to the one of the tt loop-bench run above. The figures, which come from the model, are the same as those of `tonra-model figures` on the awk version's file:

| figure | awk version | tonra-model |
|---|---|---|
| bandwidth_min_mhz | 20.7 | 20.7 |
| bandwidth_max_mhz | 26.9123 | 26.9123 |
| phase_margin_deg | 62.5754 | 62.5754 |
| cold_start_us | 1.68 | 1.68 |
| relock_ns | 293 | 293 |

The jitter rows were not measured by this run, since the model bench prints no jitter figure yet.

`signoff sim signoff/tonra.toml loop --corner tt -j 1` was run on the schematic on 2026-12-20 with the new bench script (cpu_s 1996.8 on a loaded machine). Its parameter file, lock figures (freq_error_khz 29.217, phase_error_ps 12.613) and comparison with the model (agreement_pct 5.1838) are identical to those of the tt loop-bench run made with the awk version, and its settling deck differs from that run's only in file paths, so the preset, band table and FBA_CYCLES are unchanged. The ten-cycle figures differ (ten_correction_pct 92.17 against 92.73) because the ten-cycle deck itself has changed since that run. The ten-cycle correction share is still computed in awk in the bench script.
