# FBC and calibration paths of the logic

The first complete logic put the modulator's two additions in series: acc + alpha, and then that sum plus the requantizer's error. A rough synthesis of tonra_logic with Yosys (ASAP7 RVT SS libraries, ABC mapping at 1.333 ns, ideal clocks, no wire loads) left 72 ps of setup slack on FBC at 750 MHz, and the same run with ripple carries gave -28.5 ps once a third adder had been added. The calibration's 10 x 16 multiplier and its 42-bit comparison in one refclk cycle left 183 ps at 2 ns.

Fix: the modulator keeps acc + alpha in its own register (acc_next), updated while held, so every FBC path is one 20-bit addition or comparison. The calibration registers each product and compares it in the following cycle, and takes the wanted value, CAL_DESIGN x NFRAC, into a register when calibration starts. With the stock flow's Kogge-Stone carry map and ABC speed script the same rough synthesis gave 188 ps of slack on FBC at 1.333 ns and 555 ps on refclk at 2 ns (2026-12-20). In the stock flow the platform's full-adder map brought the ripple chain back, which carry lookahead fixed (see the note on ripple carries in the routed modulator).

The behavioural loop (`tests/loop/beh_lock.sh`, NFRAC 8.825, 2026-12-20) still locks with the new modulator: 105.9 kHz and 20.4 ps, against 76.7 kHz and 20.7 ps with the old one. The frequency error moves because the first FBC edge after reset, with the modulator not held, now repeats the residue once.
