# Lock at ss

The row lock holds the frequency error over the last 40 reference cycles of the settling run to 500 kHz at every corner. It is met at tt and ff and missed at ss. Each attempt was run with `benches/loop.sh` at NFRAC 8.825 on schematics.

| attempt | start of the run | settling | ss result |
|---|---|---|---|
| 1 | supply ramp, vctrl pulled to about 0.08 V before the reference started | 200 ns | 176 kHz, phase error 13.7 ps (met) |
| 2 | no operating point, vctrl and C1 preset from tuning runs that start the same way | 200 ns | 1376 kHz, phase error 24.6 ps (missed) |

Attempt 1 was dropped because the same start left ff slipping cycles at 33 MHz (see the note on loop runs that did not start from their preset). In attempt 2 the output approached its target slowly over the whole window: 4.4099 GHz at 120 ns and 4.4116 GHz at 200 ns, against 4.4125 GHz. vctrl sat at 0.373 V against a preset of 0.331 V. At ss the filter zero is slow (R C1 = 1.92 kOhm x 42 pF = 81 ns), and C1 had to travel about 40 mV.

Two causes were found. The tuning runs relate the preset on C1 to the frequency measured while vctrl is disturbed by the detector's start-up, so the preset carries that disturbance. The detector's net current at quadrature, +9.2 uA at ss according to the pdpi bench, also sets vctrl about 18 mV above C1 in lock. The next attempt presets C1 to the mean vctrl that gives the target in the tuning runs, less the detector's offset times R, so that C1 starts near its final value.
