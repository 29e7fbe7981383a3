# Model

The event-driven C++ model around the Verilated logic is not built yet. It will share the measurement library under `src/`. These rules bind it:

- Bandwidth is the -3 dB point of the closed-loop response, not the open-loop crossover. A unit test runs the first loop of the design review (320 uA, 2.2 kOhm, 16 pF, 0.5 pF, 1 GHz/V), which must return 42.8 MHz.
- Its parameters are fitted at each corner from block simulations made in the same run: band tables, the VS pole, the PD-PI gain, offset and INL table, separate FBA and FBB delays, the counter, and the filter values read from the netlist.
- The jitter row is computed with the INL table and the FBA/FBB skew of every mismatch seed at that corner, and the worst seed is reported. A fit on the matched interpolator alone can report about 2.4 ps where a seed with 0.5 LSB of sine-shaped INL gives more than 5 ps for a word near an integer.
- Random jitter is an estimate from simulated sensitivities and device noise, and is reported as such.
