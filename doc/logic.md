# Logic

The logic is synthesisable SystemVerilog under `rtl/`. Control runs on the 500 MHz reference. The modulator runs on FBC, a copy of the divider's FBB, so that its modulus and weights are synchronous with the divider. Configuration crosses from the reference domain only while the accumulator is held.

## Modulator

`tonra_modulator` holds a 20-bit phase accumulator. On each rising FBC edge it advances by alpha, the fraction of NFRAC, and sets up the next cycle: the modulus (mod = N - 8 plus the carry of the accumulator plus alpha) and the interpolator weight of the next divider edge.

| port | width | direction | function |
|---|---|---|---|
| clk | 1 | in | FBC |
| rst_n | 1 | in | asynchronous reset, active low |
| hold | 1 | in | holds the accumulator and requantizer |
| pi_en | 1 | in | interpolator enable; low forces every weight to zero |
| nint | 4 | in | integer part N of NFRAC (8 or 9) |
| alpha | 20 | in | fraction of NFRAC, 477 Hz a step |
| mod | 2 | out | modulus - 8 for the next division cycle |
| half | 4 | out | high time in oscillator half periods, round(NFRAC) |
| therm | 16 | out | thermometer code of the weight w in 0 to 16 |

The weight is a first-order error-feedback requantization of 16 times the accumulator: the integer part of 16 acc plus the last error is w, and its fraction is the new error. w therefore differs from 16 acc by less than one LSB, and the difference is first-order shaped.

The divider takes mod and half at the end of its high time and applies them to the cycle that starts at its next rising edge. WREG loads the weights on the falling FBC edge, while FBA and FBB are both low, and the detector uses them at the next FBA and FBB edges. With these two timings the weight that reaches the detector belongs to the edge it is applied to (see the note on the weight timing of the behavioural loop).

## Functions not built yet

The sequencer, band search, gain calibration, lock detection, relock and the register block are still to be written. Their rules, including those found in the reviews of the plan, are:

- The start-up sequencer runs reset, bias settling, oscillator on, band search, gain calibration, loop release and the wait for lock.
- Band search is a successive approximation over band[3:0] with vctrl at vpre, counting ck/2 in fcnt over 64 reference cycles. A fifth window keeps the nearer of the two bracketing bands. An error is flagged when the result is band 0 or 15 and the count lies beyond that band's reach.
- Gain calibration counts at vpre + 100 mV and vpre - 100 mV. The two steps are made from a replica of the detector current in a resistor of the filter's kind, so that the counts measure I x R x Kvco rather than Kvco alone. The target is scaled by NFRAC, and the gain code range is wide enough for the spread of I x R over temperature.
- The lock detector asserts lock on equal counts over consecutive windows. A count mismatch or a missing reference edge (watchdog on FBC) drops it.
- Relock keeps band and gain, presets vctrl and releases the loop when the reference returns. It returns to band search when NFRAC is written and when relock has not reached lock within a set time, so that a new word or a temperature drift cannot leave the loop in a band that cannot reach the target.
- The register block holds NFRAC, band and gain overrides, interpolator enable, status and error flags, on a synchronous port in the reference domain.
