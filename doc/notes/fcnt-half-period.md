# Half-period count in the frequency counter

Gain calibration takes the difference of two counts of ck/2 over 128-cycle windows, and at 0.70 of nominal I x R one count moves the gain code by 0.25 (design review R5-2). The counter therefore also gives the parity of its ck count and the two low bits of a count of ckb over the same window. From these the logic forms S = N_ck + N_ckb, the number of rising edges of the gated ck plus those of the gated ckb. ck and ckb alternate, so S counts half periods of the oscillator, four times finer than the count of ck/2. A 10 ns window at 4.8 GHz and tt gives S = 97 where q reads 24.

## Outputs

| port | meaning |
|---|---|
| q9 to q0 | ceil(N_ck / 2) mod 1024, the rising edges of the ck/2 prescaler, which is 0 after the clear |
| qp | N_ck mod 2, the prescaler's state |
| rb1 | ceil(N_ckb / 2) mod 2 |
| rb0 | N_ckb mod 2 |

N_ck is the number of rising edges of ck that the gate passes in the window, and N_ckb the same for ckb. The logic takes N_ck = 2 q - qp. Because |N_ckb - N_ck| <= 1 in any window, N_ckb is the one of N_ck - 1, N_ck and N_ck + 1 whose residue mod 4 is (2 rb1 - rb0) mod 4. Every output is valid from 2 ns to 20 ns after en falls.

Before this change bit 0 clocked on ck2 itself and toggled on its falling edges, so q read floor(N_ck / 2), as the event-driven model's counter did (q = edges / 2). A window of 19 ck edges at ss read 9 then and reads 10 now (fcnt_count_again of the div bench).

## Circuit

ckb has a gate of its own on the late enable, a NAND with a one-fin device on the clock input and an inverter, as ck has. Both clocks now carry the same counter load. The gated ckb drives a copy of the ck/2 prescaler.

Bit 0 clocks on the inverse of ck2, so it toggles on ck2's rising edges. qp is that inverse inverted once more by a one-fin inverter, which drives the port and its wire. On the ckb side the same pair of inverters gives rb0, and a bit like bit 0 gives rb1.

The clock of bit 0 and of the rb1 bit is high while the counter clears, because the prescalers clear to 0. Their middle node is then predischarged, so these two bits are cleared by a two-fin nmos on the output, driven by clr, the inverse of clrn. The other bits keep their clear device on the middle node.

In bits 1 to 4 the stage-1 nmos on the clock and the two pmos of stages 2 and 3 that hold a high bit are 42 nm long (see the section on holding the count). The counter has 164 FinFETs and 179 fins, against 128 and 141 before.

## Pulses at the window ends

An en_late edge that falls inside a high phase of ck or ckb leaves the gate a short pulse, which the prescaler may or may not count. This was measured with the counter and the div bench's clocks at 4.8 GHz, in 22 windows of three periods whose openings stepped by 10 ps through one period (an ad hoc deck on the fcnt of commit 4e2d6cc, schematic, the outputs read 1 ns after en_late fell). The overlap is measured between the clock's and en_late's crossings of vdd/2.

| corner | pulse at the opening, dropped up to / counted from | pulse at the closing, dropped up to / counted from |
|---|---|---|
| tt | 20.9 / 35.1 ps | 18.7 / 24.5 ps |
| ss | 32.0 / 52.0 ps | 30.3 / 36.0 ps |
| ff | 17.0 / 27.0 ps | 11.5 / 17.2 ps |
| ss, 0.665 V, -40 °C | 22.7 / 42.8 ps | 22.9 / 32.7 ps |

In every window the counts were consistent, N_ckb within one of N_ck. The div bench therefore takes a pulse that overlaps the window by 5 ps or less as never counted and one of 65 ps or more as always counted.

## Check in the div bench

The count deck runs the counter at 4.8 GHz behind the real clock buffer. Its windows are en high from 3 to 13 ns and from 16 to 20 ns, as before, and two placed windows. The deck stops after the first window, takes the delays from en to en_late from it, and places the third window to open 17 ps after a rising edge of ck and the fourth 17 ps after a rising edge of ckb. Each closes 87 ps after a later rising edge of the same clock. The third window then holds N_ck = 7 and N_ckb = 6, and the fourth 8 and 9.

For every window, tonra-meas counter reads q, qp, rb1 and rb0 2 ns after en falls and compares N_ck and N_ckb with the count of each clock's pulses that overlap the window from en_late's rise to its fall. A pulse between the two limits above widens the range by one. Any count outside its range is a miss, and the misses add to div.fcnt_errors with the earlier check of q against ck/2. The check fails to run unless one window that starts with ck high and one that starts with ck low have exact ranges on both clocks.

## Runs

`signoff sim signoff/tonra.toml div --corner C --out build/runs/div2_C` at commit dcef6de, and the same at commit e66fa91 before the change, schematic:

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| skew_rise_ps | -0.572 | -0.572 | -0.747 | -0.747 | -0.520 | -0.520 |
| skew_fall_ps | -0.397 | -0.397 | -0.513 | -0.513 | -0.376 | -0.376 |
| fcnt_count | 24 | 24 | 24 | 24 | 24 | 24 |
| fcnt_count_again | 10 | 10 | 9 | 10 | 10 | 10 |
| fcnt_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| fcnt_half_period_misses | | 0 | | 0 | | 0 |
| fcnt_exact_high, fcnt_exact_low | | 2, 1 | | 1, 1 | | 1, 1 |
| fcnt_power_mw | 0.00788 | 0.01828 | 0.00698 | 0.01617 | 0.00894 | 0.02101 |
| count_cpu_s | 16.3 | 23.9 | 14.8 | 23.3 | 14.4 | 24.7 |

Every div row is met at the three corners, and the div bench at tt and the hold run below at ss gave the same figures again at commit 6b768f9. The loop bench at tt (`NFRAC=8.825 signoff sim signoff/tonra.toml loop --corner tt --out build/runs/loop_tt`, commit 0ca4c6b, whose circuits are those of commit dcef6de) met its ten rows with the new counter in the whole top, power_analog 3.264 mW. The windows read:

| window | start | tt N_ck / N_ckb (range) | ss | ff |
|---|---|---|---|---|
| 3 to 13 ns | ck low | 48 / 49 (47 to 49) | 48 / 48 (48 to 49) | 48 / 49 (48 to 49) |
| 16 to 20 ns | ck high | 20 / 19 | 19 (19 to 20) / 19 (19 to 20) | 20 (19 to 20) / 19 |
| placed | ck high | 7 / 6 | 7 / 6 | 7 / 6 |
| placed | ck low | 8 / 9 | 8 / 9 | 8 / 9 |

The divider's decks that give the skew rows carry no counter, so the rows cannot move with it. The fast deck at tt with the counter on ck and ckb, en low, read -0.559 ps and -0.399 ps both with the counter of commit e66fa91 (a gate on ck only) and with that of commit dcef6de (ad hoc decks).

## Holding the count

This section describes the counter of commit dcef6de, whose bits were dynamic, and the div bench's FCNT_HOLD run of that time. The bench now counts long windows instead, and the counter's flops are static (see the note on counter retention).

`FCNT_HOLD=1 signoff sim signoff/tonra.toml div --corner ss --out build/runs/div_hold2_ss` at commit dcef6de runs windows 22 ns apart at ss and 125 °C and reads every output 2 ns and 20 ns after en falls. Windows of N_ck = 68, 19, 7 and 8 read without a miss at both times (fcnt_hold_misses_2ns and fcnt_hold_misses_20ns are 0). At 20 ns every high output was above 0.652 V and every low one below 0.122 V.

At commit d9fd5d7, with bits 1 to 4 all at 21 nm and a first window from 3 to 11 ns, the hold run (`--out build/runs/div_hold_ss`) read N_ck = 39 and 20 as 231 and 156 at 20 ns. A held high bit whose clock, the bit below, floats at about 0.12 V after its last edge rests on its floating c_x and c_y nodes, and q4 of the first count and q3 of the second fell 9 ns after en fell. The counter of commit e66fa91 lost q3 of the second window in the same way, 9 ns after en fell (ad hoc deck on that commit's fcnt with the hold run's stimulus), so the low bits did not hold 20 ns before this change either. With only the stage-1 nmos of bits 1 to 4 at 42 nm the bits held 18 ns, and with the two pmos at 42 nm as well they hold past 20 ns (ad hoc decks, then commit dcef6de).

## Attempts on the clear

The first version drove bit 0 from the inverse of ck2 and kept its clear device on the middle node. Its clock was then high through the clear, and at ss the predischarge device held the middle node at 0.43 V against the clear device, so q0 stayed at 0.46 V and the first window read N_ck = 5 for 3 (uncommitted, on commit e66fa91).

The second held the inverse low while clearing, with a NOR of ck2 and clr. The inverse then rose only as the clear ended, when en_late opens the gate, and in windows that start with a clock high bit 0 missed that clock's first edge. At ss N_ck read 2 for 4 in four of the 22 windows, and rb1 was wrong in four others (uncommitted, on commit e66fa91).

The third, at commit 4e2d6cc, is the circuit above with bit 0 and the rb1 bit cleared on their outputs, and it read all 22 windows consistently at tt, ss, ff and ss at -40 °C.
