# Slow oscillator start-up in simulation

After power-up the ring took about 9 ns to oscillate, and its current was still rising at 13 ns. Two causes were found. A 200 fF decoupling capacitor on the fixed source's gate, with the 112-fin gate of that source, loaded the bias block's vbpv diode, whose small-signal resistance made a time constant of about 3 ns. The ring itself, being exactly symmetric in simulation, rose in its common-mode rest (outp equal to outn) until numerical noise grew into the differential mode.

The gate capacitor was removed, since the gate capacitance of the source already filters the ring ripple. A 0.5 fF capacitor on one ring node (s1p) breaks the symmetry. The ring now oscillates 2 ns after the supply ramp and its frequency is within 0.1 % of the final value 6.5 ns after it, which is where the benches start to measure.
