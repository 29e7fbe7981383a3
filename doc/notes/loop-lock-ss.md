# Lock at ss

The row lock holds the frequency error over the last 40 reference cycles of the settling run to 500 kHz at every corner, and lock_phase holds the interpolated phase error there to 30 ps. It was met at tt and ff and missed at ss by the first loop bench. Every attempt below was run at NFRAC 8.825 on schematics. Attempt 3 was run as `signoff sim signoff/tonra.toml loop --corner ss` on 2026-12-20, with the circuits as committed at 16:23 UTC that day.

| attempt | bench | start of the run | settling | ss result |
|---|---|---|---|---|
| 1 | `benches/loop.sh` | supply ramp, vctrl pulled to about 0.08 V before the reference started | 200 ns | 176 kHz, phase error 13.7 ps (met) |
| 2 | `benches/loop.sh` | no operating point, vctrl and C1 preset from tuning runs that start the same way | 200 ns | 1376 kHz, phase error 24.6 ps (missed) |
| 3 | `benches/model.sh loop` | C1 and vctrl at the fitted table's vctrl for the target, band 12 and gain code 6 from the model's cold start, reference started at 15.4 ns | 260 ns, until the frequency error stopped falling | 50.2 kHz, phase error 12.6 ps (met) |

Attempt 1 was dropped because the same start left ff slipping cycles at 33 MHz (see the note on loop runs that did not start from their preset). In attempt 2 the output approached its target slowly over the whole window: 4.4099 GHz at 120 ns and 4.4116 GHz at 200 ns, against 4.4125 GHz. vctrl sat at 0.373 V against a preset of 0.331 V. At ss the filter zero is slow (R C1 = 1.92 kOhm x 42 pF = 81 ns), and C1 had to travel about 40 mV.

## Cause

The first version of this note put part of the 40 mV down to the detector's offset, which it said held vctrl 18 mV above C1 in lock. That is wrong. In lock the mean current through R is zero, so the mean of vctrl equals the voltage on C1. The offset current is cancelled by a phase offset instead: the feedback settles at I_off x Tref / (2 I) from quadrature, about 59 ps at ss for the +9.2 uA of the pdpi bench against a detector current near 157 uA. The lock figures take the phase error about its mean, so that offset does not count against lock_phase.

The whole 40 mV came from the preset. The tuning runs related the frequency to a vctrl that the detector's start-up was still moving, so C1 started where no lock point was.

## Fix

The loop bench now presets from the model bench's fits made in the same run. The band table measures each band's frequency against a vctrl held by a source, with the ring loaded as in the loop, so the table's vctrl for the target is where vctrl and C1 both sit in lock. C1 and vctrl start there, the band and gain code are those that the logic picks in the model's cold start, and only the phase step is left to settle. The run goes on until the frequency error over the last 40 reference cycles stops falling (see the note on the run time of the transistor loop).

## Attempt 3

The settling run's checks read 3094, 314, 200, 143, 133, 113, 82, 55 and 69 kHz over the 40 reference cycles before each check, from 100 ns after the first reference edge in steps of 20 ns. The run ended at 260 ns, and the lock figures over its last 40 reference cycles were 50.2 kHz and 12.6 ps, with a phase offset of +35.7 ps and 2.65 mW. The whole bench took 3589 s of CPU (59.8 min), above the 30 minutes a corner of the specification.

The first phase error was 336 ps instead of 100 ps. The bias starts from zero and the oscillator ran at 3.89 GHz over 10 to 12 ns and 4.12 GHz over 12 to 14 ns against 4.4125 GHz, so the feedback period grew between the FBA edge from which the reference was placed and the step two cycles later. The loop then overshot to 4.48 GHz at 20 ns, and it was within 0.1 MHz of the target by 100 ns. Lock at ss is met by this run, but from a larger step than intended, and the model, which starts in lock, agrees with it only to 76.9 % of the step.

## Attempt 4

The loop bench now makes two runs in place of the whole transistor loop (see the note on the two runs). The settling run starts from an operating point at the fitted table's vctrl, locks for 60 cycles, takes a 100 ps step and runs until settled. In the CI run of 2026-12-20 on commit c8a53a9 it read 20.2 kHz and 14.0 ps at ss (band 13, gain code 3), with the step settled 340 ns after it, and the ten cycles of the whole transistor deck corrected 89.6 % of their first phase error.

The loop bench has since stopped taking the model bench's fits. It makes its own and picks the band and gain code by the logic's rule from its own scan of the bands (see the note on the fits of the model and loop benches).
