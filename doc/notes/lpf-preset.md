# Filter preset speed

The first preset path (a 1.4 kOhm ladder in the bias and 32-fin lvt switches in the filter) took 65 ns at tt and 87 ns at ss to bring the filter from 0.20 V to within 10 mV of vpre, because 35 pF behind about 1 kOhm has a 35 to 40 ns time constant.

The ladder is now 700 Ohm end to end, its enable and psel switches were enlarged until their drop is about 25 mV, and the filter's switch on the capacitor node is an slvt pair of 48 fins. The same step now settles in 31 ns at tt, 45 ns at ss and 20 ns at ff. The psel steps were compressed to +-52 mV by the switch drops before the resize and are now +-99 mV at tt.
