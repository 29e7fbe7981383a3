# Fits shared by the model and loop benches

The model and loop benches both fit every block at their corner before they do their own work: the bias and detector at dc, sixteen band decks, the divider deck and the detector's transfer. In the CI run of 2026-12-20 (commit d29f6d5) those fits took 13 to 15 minutes a corner in each bench, about 80 of the run's 248 CPU minutes, for the same decks run twice.

Two changes remove most of that cost.

- The band decks hold vbpv at the bias's operating point (from the dc deck, gain code 3, psel 00) instead of running the bias. The bias is static there and reaches the ring only through the pass gate onto its source gate. `signoff sim signoff/tonra.toml model --corner tt` (schematic, 2026-12-21) gave band tables within 1.3e-5 of the CI run's, VS poles within 0.4 % and the same model figures (cold start 1.70 against 1.68 us, one event step), with the sixteen band decks in 4.2 minutes instead of about 6.5 alone.
- A fitting deck's outputs are kept under build/fits by a hash of the deck's text (with the run folder's path taken out) and of the header and cells it includes. A bench takes a lock on the hash, runs the deck if no finished copy is there, and otherwise copies the outputs and the log. The two benches start together (they are listed first), so one runs each deck while the other waits on it, and any change of a circuit, the corner or the deck makes a new hash. The settling and ten-cycle runs, the bias operating point and the jitter decks stay the loop's and the model's own.

`signoff sim signoff/tonra.toml loop model --corner tt -j 2` (commit 92e7e93's script, 2026-12-21, on a machine loaded with other runs) then took 17.1 CPU minutes for the loop bench (cpu_s 1024, of which the fits about 9.5 minutes) and under one for the model bench, which found every fitting deck done. The loop's figures moved within what the slightly different band table explains: lock 9.0 against 6.6 kHz, phase error 13.3 against 14.1 ps, agreement 5.91 against 5.97 %, ten-cycle count -0.25 and correction 92.2 against 92.1 %.

The ten-cycle run still spends about 15 ns before its reference starts. Under uic the devices' own internal nodes start at zero, which no .ic can reach. In a 1.5 ns trial with a full snapshot of the ring's and buffer's nodes and the bias and tracking cell's operating point as initial conditions, the ring ran for 0.8 ns and then stopped while vbpv rose from 0.22 to 0.5 V, and restarted only after about 7 ns. An operating point of the whole deck (without uic, with rshunt at 1e12 ohm for the dynamic flops) did not converge.
