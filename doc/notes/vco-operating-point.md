# Oscillator decks without a converged operating point

The first oscillator decks stopped before the transient with "Transient op failed, timestep too small" and NaN on every node. Two things caused it. The band bank's floating switches left each pair of capacitor plates with no DC path once the capacitors were opened, and the buffer and driver form a chain of six inverters that all sit at their trip point at DC, which gmin and source stepping could not resolve in the BSIM-CMG OSDI model (each part alone converged, the whole did not).

The plates now have a 100 kOhm resistor each to vss, which is 1 ns with the segment capacitor and does not load the ring. The oscillator and driver benches ramp every supply from zero in 100 ps, so the operating point is the trivial all-zero one and the blocks power up in the transient. A deck that wires the buffer to the driver (the loop deck too) needs the same start, because an `op` of that chain still fails.
