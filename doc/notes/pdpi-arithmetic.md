# PD-PI bench: linearity arithmetic

The PD-PI bench takes the mean output current of every weight code in a transfer run and writes it, one line `code current` in uA, to NAME.codes in the run folder. INL and DNL are computed from that file by `tonra-meas inl`, and the worst over several runs by `tonra-meas inl-worst`, in place of the awk program that the bench script used to hold. The definition has not changed. The reference line passes through codes 0 and 16, the LSB is its slope, INL rms is taken over all 17 codes and DNL is each step less one LSB. The detector's current falls with code at both ends of the window, so the LSB is negative (-2.63 uA at the low end at tt) and every error is divided by it. Each run's report (NAME.inl) holds the signed INL and DNL of every code, and matched.inl and seeds.inl name the run that gave each worst figure.

The known-answer tests cover a ramp with a bow of 0.3 LSB at mid-scale, the same bow on a falling ramp, a bow of the opposite sign, a single code half an LSB high, the worst of two unequal runs given in both orders, and a missing file, an empty file, a short row, a non-number, codes out of order and too few codes.

## Runs

`signoff sim signoff/tonra.toml pdpi --corner tt` was run on the schematic on 2026-12-20 with the bench script before and after the change, each from a clean copy of the committed tree. All 62 figures that the bench prints are identical to the last digit. The worst INL over 10 seeds and both window ends is 0.3200 LSB (seed 6 at the low end), which is also the run with the worst INL rms (0.2103 LSB). The worst DNL is 0.1163 LSB (seed 5 at the low end). The two runs took 10.7 and 10.2 CPU minutes, a difference that comes from the load on the machine and not from the arithmetic.

## Bench time

The 22 transfer runs take about 18 s of CPU each, about two thirds of the bench. A maximum step of 40 ps in place of 20 ps was tried on the seed 6 transfer run at the low end at tt. It cut the run from 18.3 to 14.9 CPU seconds, but code 14 moved by 0.14 uA (0.05 LSB) and the run's DNL rose from 0.086 to 0.113 LSB, so the step stays at 20 ps. The bench time has not been reduced.
