# Counter retention

The logic counts windows of 64 reference cycles (128 ns) for band search and lock and of 136 cycles (272 ns) for gain calibration, and reads the count 6 ns after cnt_en falls. Bit k of the ripple counter is clocked by bit k-1, whose state rests for 2^(k-1) periods of ck/2 (183 ns for bit 9 at 2.8 GHz), and every bit rests after the window until the next one clears it. Each bit must therefore hold its state for as long as its clock rests, at 125 °C on any devices.

## Circuit

Every stage of fcnt, the two prescalers and the eleven count bits, is a static C2MOS master-slave toggle flop. Its master and slave nodes are each driven by a clocked inverter in both phases of the clock, the input inverter in one and the hold inverter, fed back from the following inverter, in the other. No node floats while a clock rests. Skew between a clock and its inverse overlaps only the pull-ups or only the pull-downs of the two latches, which cannot pass a state through both.

- **Prescalers.** The ck/2 and ckb/2 prescalers are clocked by the NAND's output (gkb) with its inverse (gck). They toggle on the rising edge of the gated clock. While the gate is closed the master follows the slave, so a pulse counts as it starts and needs no write of the master before it. A first pulse that the opening gate cuts short therefore counts as it did in the earlier counter.
- **Bits.** Bit 0 and the ckb count's bit toggle on the rising edge of their prescaler. Bit k toggles on the falling edge of q of bit k-1, with that bit's slave node as the clock's inverse.
- **Clear.** As en rises, clrn clears the slave of every stage (2 fins, a pmos against two nmos in series) and clr clears the master of bits 1 to 9 (1 fin, against two pmos in series), whichever phase the bit's clock is in. en_late follows enb_late through three inverters, so the gates open two stages after the clear ends.
- **Unchanged.** The outputs and the count format (q, qp, rb1, rb0), the clear on the rising edge of en, the hold after its falling edge and the load on ck and ckb are as before. The load on ck and ckb is the one NAND input of each clock, 1 fin of each type.

Every device is 1 fin at 21 nm except the clear devices and their 2 fin drivers, the 84 nm delay stages, and the prescalers' 2 fin input and output inverters with their 2 fin clock inverters (gck and gkb2 from the NAND's gkb), so that a prescaler's slave flips and its master follows within the 75 ps halves of a 6.6 GHz clock at ss. The counter has 324 FinFETs (164 before).

## Bench

The div bench counts long windows in decks of the counter alone, with ck and ckb from the real buffer as in its count deck and en from 100 ohm with 20 ps edges. Each deck has the following windows, 23 ns apart:

- a 10 ns window, from which it takes the en to en_late delays;
- two short windows placed clear of runts, one opening with ck high and one with ckb high;
- the long windows.

Every window is read 2, 6 and 20 ns after en falls, and every miss at any read counts in fcnt_long_misses. The windows run at 125 °C only, where a held bit leaks most:

| run | windows |
|---|---|
| ss corner (0.665 V, 125 °C) | 64, 128 and 272 ns at 2.8 GHz; 64 ns at 6.6 GHz |
| tt and ff at 0.735 V and 125 °C (row fcnt_long_windows_hot) | 64, 128 and 272 ns at 2.8 GHz |

2.8 GHz is the slow end of the ring's reach, where a bit's clock rests longest. 6.6 GHz is the fast end, where the prescalers and the low bits toggle fastest.

## Figures

All figures are from the schematic.

| run | circuit | fcnt_long_misses |
|---|---|---|
| ss corner: 2.8 GHz windows; 6.6 GHz window; count deck | this one, the bench's decks run outside signoff | 0; 0; 0 (fcnt_errors) |
| tt and ff at 0.735 V and 125 °C | without the gated-clock inverters and with 1 fin prescaler inputs, div bench outside CI | 0 and 0 (379.6 and 386.7 CPU s) |
| tt and ff at 0.665 V and 125 °C (no row; outside CI) | as above | 0 and 0 |
| ss corner, 6.6 GHz window | as above | 8 (the prescaler missed a third of the pulses, N_ck 44 for 66) |
| tt at 0.735 V and 125 °C | the dynamic counter of commit 71cc532 | 18 |

The count deck's rows (fcnt_count) were met at tt, ss and ff on the earlier revision, and at ss on this one. fcnt_power_mw, counting at 4.8 GHz, read 0.0289, 0.0258 and 0.0332 mW at tt, ss and ff on the earlier revision (0.0183 mW at tt for the dynamic counter), and the idle counter 4.5e-5 mW at tt. The CI run gives the figures of this circuit at every corner.

The planted bug tests/faults/fcnt_slave_hold_missing.patch, which leaves out the slave hold inverters of bits 5 to 9, read fcnt_long_misses 6 at both hot crossings (earlier revision, outside CI), so the row catches a bit that floats while its clock rests.
