# Early stop of the settling run

The loop bench's settling run stops 100 ns after the phase step and then every 20 ns, and ends when the frequency error over the last 80 ns is no lower than over the 80 ns that end 20 ns earlier. In the CI run of 2026-12-20 (`bash .ci/run`, `signoff run signoff/tonra.toml`, schematic, NFRAC 8.825) it ended at 140 ns at every corner, and the rows lock_tt and lock were missed.

| corner | error at 100 ns (kHz) | at 120 ns | at 140 ns | freq_error_khz, last 40 cycles | lock_phase (ps) |
|---|---|---|---|---|---|
| tt | 6978 | 153 | 901 | 874 | 19.5 |
| ss | 9603 | 231 | 717 | 718 | 17.5 |
| ff | 4739 | 275 | 805 | 770 | 20.0 |

## Cause

The gain constant of the calibration was lowered in the same change (CAL_DESIGN 3.4, see the logic manual), so the loop ran at gain codes 1 and 2 instead of 4 to 6 and at about 21 to 27 MHz of bandwidth instead of 28 to 40 MHz. The window mean of the frequency error after a phase step is the slope of the phase error over the window. It is not monotonic: it falls through zero as the phase error crosses its overshoot, and its magnitude then rises again for a while. At 120 ns the window straddled that crossing and read 150 to 275 kHz, so the next check, which read more, ended the run. The earlier runs at the higher gain codes had settled before the first check.

## Fix

The stop rule must not take a rise in the magnitude of a signed, ringing quantity as the end of settling. The next attempt keeps running while the error over the last 40 cycles exceeds a tenth of the lock limit, or until the model's own step response, run first from the same preset, has settled to within 1 ps, with SETTLE_LIMIT as the count limit. It was not run before the end of this work, so lock_tt and lock stay in signoff/pending with the figures above.

## Outcome

The settling run now has the behavioural oscillator and divider (see the note on the two runs), so it can run until the step has settled. It reads the frequency error from the move of the oscillator phase's 20 ns mean over 80 ns, every 20 ns from 120 ns after the step, and stops when both that reading and the one 20 ns earlier are below 50 kHz, a tenth of the lock limit, or at 600 ns. In the CI run of 2026-12-20 on commit c8a53a9 it stopped 300, 340 and 220 ns after the step at tt, ss and ff, and lock_tt and lock read 6.6, 20.2 and 27.1 kHz.
