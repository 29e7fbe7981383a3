# Filter preset speed

The first preset path (a 1.4 kOhm ladder in the bias and 32-fin lvt switches in the filter) took 65 ns at tt and 87 ns at ss to bring the filter from 0.20 V to within 10 mV of vpre, because 35 pF behind about 1 kOhm has a 35 to 40 ns time constant.

The ladder is now 700 Ohm end to end, its enable and psel switches were enlarged until their drop is about 25 mV, and the filter's switch on the capacitor node is an slvt pair of 48 fins. The same step now settles in 31 ns at tt, 45 ns at ss and 20 ns at ff. The psel steps were compressed to +-52 mV by the switch drops before the resize and are now +-99 mV at tt.

The pdpi bench prints C1's distance from a new psel level 20 ns after the step (preset_error_20ns_mv, 19.5 mV at ss in the CI run of commit c8a53a9, with a preset resistance of 246 Ohm from the 63 % point). Gain calibration does not count there. The sequencer holds each psel level for 24 reference cycles (48 ns) before its 128-cycle count window opens (see the logic manual). With the same first-order settling, C1 is then about 19.5 x exp(-28 / 10.3) = 1.3 mV from its level, and the error averaged over the 256 ns window is under 0.1 mV, against calibration steps of about 99 mV. The model's cold start holds the same preset resistance from the model bench's dc deck (166, 217 and 126 Ohm at tt, ss and ff) and the logic's own timing, so its calibration results include this settling.
