# Model fits and the transistor loop

`benches/model.sh` serves two benches. As `model` it fits every block at the corner from short transistor decks made in the same run, writes the model's parameter file (tonra.params in the run folder) and runs `tonra-model figures` on it. As `loop` it makes the same fits and then runs the whole transistor loop from the preset that the fits give, and compares its settling with the model's. Each block in the fit decks is loaded by its next stage, or by a copy of that stage's input devices where the stage itself would add nothing but run time.

## Fits

| parameter | deck | method |
|---|---|---|
| `band` | one deck a band | Ring, buffer, driver into 50 fF, and the clock gates of the divider and counter (35 fins on ck, 4 on ckb), with the bias at gain code 3. vctrl comes from a source behind 100 ohm and steps through five points spread evenly over the usable window. The frequency is the mean over 1.0 ns after 2.6 ns of settling, and the first point is read at 6.0 to 7.0 ns. |
| `vs_pole` | the band decks | A single pole fitted to the per-period frequency after each vctrl step (the time to 63 % of the change), the lowest over all steps of all bands. |
| `vco_start` | divider deck | From en rising at 0.5 ns, with every node at zero before, to the first ck rise through 90 % of the supply that follows a fall through 10 %. |
| `div_delay`, `div_frequency` | divider deck | Ring and buffer at the target frequency drive the divider, whose FBC clocks the weight register. Each feedback line carries the detector's 64 fins of switch gate. The moduli 8, 9 and 10 (high times 8, 9 and 10) are held in turn. FBA is timed from the last rising ck edge before it, FBB and FBC from the same edge. |
| `pd_current`, `pd_offset`, `pd_inl` | transfer deck | The pdpi bench's static transfer on matched devices, with vctrl held at 0.35 V for dc by 1 uH and FBB one target period after FBA. Each weight code is averaged over the second of its two reference cycles. The slope gives the current, I = (LSB current) x 16 x Tref / (2 Tosc), which matches the detector gain I/pi per radian. The endpoint line at w = 8 gives the offset (positive into the filter), and the INL is the signed distance from that line in LSB. |
| `pd_gain_ratio`, `pd_parked` | dc deck | Detector current per gain code as the difference of the out current between its two static states (ref equal to or different from the feedback), and the mean of the two with park asserted. out and dmy are held at 0.35 V. |
| `vpre`, `cal_step` | dc deck | The bias's vpre at psel 00, 01 and 10 for every gain code. |
| `preset_r` | dc deck | The change of C1's node for 10 uA pushed into it with pre high. |
| `filter` | netlist | R, C1 and C2 of the lpf cell, scaled by the corner's res_scale and cap_scale. |

The band decks start from an operating point that holds the ring's nodes at a snapshot of a running ring, so the ring starts within about 2 ns with the bias already settled. The divider deck needs `uic` for its TSPC flops and starts from zero, as the IP does at enable.

## Loop run

The preset is what the logic would leave. The model's cold start (`tonra-model run --event coldstart`, band search and gain calibration in the logic) gives the band and gain code, and vctrl for the target in that band is interpolated from the fitted points. C1, vctrl and dmy start at that voltage and the ring at a running snapshot. The run needs `uic` for the TSPC flops, so the bias starts from zero and takes about 12 ns to settle. The reference is held low until then, which leaves the detector at its offset current while the feedback runs.

At 12 ns the run stops, reads the last FBA edge and its weight, and starts the reference (an `alter` of its pulse) so that the interpolated feedback edge two cycles later comes 100 ps after quadrature. From 100 ns after that reference edge the run stops every 20 ns. It ends when the frequency error over the last 80 ns (40 reference cycles) is no lower than over the window 20 ns earlier, or 400 ns after the edge. The lock figures and power are taken over the last 40 reference cycles. The per-cycle phase error from the first reference edge on (`tonra-meas trace`) is compared with `tonra-model step` from the same preset and the same measured first error.

## Results

Schematic, NFRAC 8.825, 2026-12-20. The tt and ff columns are from `signoff sim signoff/tonra.toml model` with the circuits as committed at 17:23 UTC. The ss column is from the fits of the ss loop run (`signoff sim signoff/tonra.toml loop --corner ss`, circuits as committed at 16:23 UTC, before the bias and oscillator changes of 16:43), with `tonra-model figures` run on its parameter file. The bandwidth and phase margin figures come from the model.

| figure | tt | ss | ff |
|---|---|---|---|
| pd_current (uA) | 199.7 | 149.1 | 265.6 |
| pd_offset (uA) | -10.0 | -10.3 | -13.2 |
| pd_parked (nA) | 0.31 | 38.9 | -0.31 |
| vs_pole (MHz) | 244.5 | 160.7 | 403.8 |
| vco_start (ns) | 9.46 | 10.49 | 7.39 |
| preset_r (ohm) | 166.4 | 318.6 | 125.7 |
| vpre (V) | 0.350 | 0.331 | 0.369 |
| FBA delay at modulus 8 (ps) | 71.3 | 100.0 | 51.9 |
| bandwidth_min_mhz, bandwidth_max_mhz | 28.2, 40.3 | 30.9, 36.0 | 31.6, 38.2 |
| phase_margin_deg | 58.8 | 55.6 | 61.9 |
| cold_start_us, relock_ns | 1.698, 273 | 1.726, 333 | 1.636, 231 |
| CPU time of the model bench (min) | 12.1 | | 13.5 |

bandwidth_high (at most 32 MHz) is missed at every corner with these fits, and jitter_ps is not printed by the model yet.
