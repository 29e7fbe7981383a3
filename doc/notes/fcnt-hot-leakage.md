# Counter lost its upper bits at 125 °C on typical and fast devices

## What failed

The counter's bits were TSPC toggle stages, each clocked by the bit below. Bit k's clock rests in one phase for 2^(k-1) periods of ck/2, 183 ns for bit 9 at 2.8 GHz, and while it rests the stage's middle and output nodes float in turn. Their 42 nm devices held a state for a 128 ns window at ss and 125 °C, where leakage is lowest, and the div bench counted windows of 10 ns and 4 ns only, so no bench ever held an upper bit for long.

The div bench now counts windows of the logic's own lengths (see the note on counter retention). On the counter of commit 71cc532, at tt, 0.735 V and 125 °C, its 2.8 GHz windows of 64, 128 and 272 ns missed 4, 4 and 10 times over their reads at 2, 6 and 20 ns after en fell (fcnt_long_misses 18, div bench of commit 66f0b69 on the old circuit, outside CI). A first version of the same deck at tt, 0.70 V and 125 °C (uncommitted) read the 128 ns window as N_ck 1895 for 359 and the 272 ns window as 250 for 762 at 6 ns, and at 6.6 GHz the 128 ns window as 1869 for 845. With the shipped logic such counts end band search at band 0 with the band error flag, and lock is never reported.

## Fix

Every stage is now a static C2MOS master-slave toggle flop: each storage node is driven by a clocked inverter in both phases of its clock, so a bit holds for as long as its clock rests. The outputs, the count format (q, qp, rb1, rb0), the clear on the rising edge of en and the read timing are unchanged, and so is the load on ck and ckb (the two gates of each clock's NAND).

## Attempts

1. Static stages throughout, the prescalers toggling on the falling edge of the gated clock as before and cleared on their master nodes (uncommitted). The count deck at tt read 19 for 20 ck edges in the window that opens with ck high. The clear line now drove the master clears of eleven stages, 22 fins, from a 1 fin inverter, and fell about 50 ps after the gate opened, so the first gated pulse could not write the prescaler's master.
2. The clear inverter at 3 fins and the master clears at 1 fin (uncommitted). tt read right, but at ss the placed windows that open 17 ps after a clock rises read 6 for 7 ck edges and 8 for 9 ckb edges: from its cleared state the master reached only 0.39 V in the 35 ps between the clear's end and the pulse's end.
3. The prescalers toggle on the rising edge of the gated clock and are cleared on their slaves. With the gate closed the master follows the slave, so a pulse counts as it starts with nothing to write before it, and the clear line drives the master clears of bits 1 to 9 alone (2 fin inverter). tt and both hot crossings of tt and ff read right, but at ss the 64 ns window missed one ck edge that the opening gate cut short, because clrn, rising through a 1 fin pmos, still held the slave as the first pulse arrived.
4. en_late follows enb_late through three inverters and clrn rises through 2 fins, so the gates open two stages after the clear ends (uncommitted). At ss the 272 ns window then missed one ckb edge, and the 6.6 GHz window read 44 for 66: the 1 fin prescaler, clocked straight from the NAND, could not flip its slave within a 75 ps pulse.
5. The prescalers' input inverters have 2 fins and their clocks come from two 2 fin inverters after the NAND (gck and gkb2), so the NAND still loads ck and ckb with 1 fin each. At ss every window of the bench's long decks and its count deck reads right (commit 28d2429). This is the circuit now.

## Bench

A first long deck with ideal clocks behind 50 ohm and 25 to 30 ps steps stopped with "timestep too small" at ff. The deck now takes ck and ckb from the real buffer, as the count deck does, with steps of 12 ps at 2.8 GHz and 6 ps at 6.6 GHz. The short windows placed clear of runts open and close at the middles of their spans from the clock's measured high time, because the spans at 6.6 GHz are only about 16 ps wide.
