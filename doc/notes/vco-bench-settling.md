# Oscillator bench: measuring before the ring had settled

The first window of the vco bench started 6.5 ns after the supply ramp. In a ring deck at ss, -40 C and 0.665 V (band 15, vctrl 0.223 V, 2026-12-20, schematic) the ring only began to swing after about 7 ns, ran at 4.55 GHz between 7 and 8.5 ns and settled near 3.4 GHz after 10 ns. The virtual supply VS rises slowly because its 10 pF (12 pF at ss) charges from the fixed source alone, and it overshoots to 0.38 V before the ring starts.

The second bias settles more slowly itself, because its long mirrors put more than a picofarad on the core's PMOS gate. The ring source current of the bias alone was 4.4 % low 10 ns after the supply ramp at ss and 125 C, and within 0.1 % after 20 ns. A bench with a 1 ns check window also stopped at tt with a 1.1 % difference, because band 0 near 3 GHz gives only three periods in 1 ns.

Every deck of the vco bench now waits 20 ns, measures over 1.5 ns, and fails unless the frequency in the 1.5 ns before its first window is within 0.5 % of the first window. It prints the worst of these differences as vco_settling_pct. To keep the CPU time down, one deck runs eight bands in turn with three vctrl points each (upward in one band and downward in the next, so that vctrl holds at a band change), instead of one deck a band with five points.
