# Divider, counter and weight register, first cut

## Divider

The divider (circuits/div.sp) counts oscillator periods in a TSPC 2/3 prescaler clocked by ck, followed by a two-flop Johnson counter on the falling edge of the prescaler output. Each division cycle therefore holds four prescaler cycles of 2 or 3 periods, and the Johnson output j1 is high for the first two of them. A swallow select gate picks, from the Johnson state, the bit that sets the length of the prescaler cycle under way: one slot in the high half (5 periods high for half = 10) and two slots in the low half (the rest of the modulus). The high time in periods is thus floor(half/2), and an odd half adds half a period in the retiming stage.

Three copies of the output are retimed. FBA is j1 sampled by a TSPC flop on ck, and FBB is FBA sampled again one period later by an identical flop. A latch transparent while ck is low follows each flop, so that for an odd half the output gate holds the output high for half a period more and its falling edge comes from ckb. FBC is taken from the FBB gate through two inverters sized for the weight register. Dummy inverters on the FBA side copy the FBC inverter and the second flop's input, so FBA and FBB see the same loads. Each complement comes through an always-on transmission gate and one inverter, in step with the two inverters of the true output.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 0.7 V supply and ground |
| ck, ckb | in | oscillator clocks from vco_buf |
| mod1, mod0 | in | modulus 8 + mod (0, 1 or 2) |
| half3 to half0 | in | high time in half periods (8, 9 or 10) |
| fba, fbab | out | first feedback edge and its complement |
| fbb, fbbb | out | FBA one oscillator period later, and its complement |
| fbc | out | copy of FBB for the logic and the weight register |

Only half1 and half0 are decoded, because every legal code has half3 = 1 and half2 = 0. The pair mod = 0 with half = 10 never occurs (half = 10 implies NFRAC of 9.5 or more) and gives a modulus of 9.

### Control timing

The modulus and high time are captured inside the divider as j1 rises. That is one period before the rising ck edge that starts FBA, plus the retiming delay, and the captured codes serve the division cycle that begins at that FBA edge. The logic changes the codes within 0.5 ns after a rising FBC edge, and FBC rises one period after FBA, so codes set after FBC edge k are captured at least 6 periods minus 0.5 ns later (about 0.7 ns of setup at 4.8 GHz, after the input gates) and serve cycle k + 1. They are held for 2 periods after the capture before FBC rises again. The observable contract is therefore the one the logic assumes (codes set after FBC edge k serve cycle k + 1), although the capture itself is later than the end of the high time.

| event, tt and 4.8 GHz | time |
|---|---|
| FBA rising edge after the ck edge that samples j1 | 53 ps |
| FBA falling edge, even half | on a rising ck edge, 7 ps later than an exact high time |
| FBA falling edge, odd half | on a falling ck edge, 2 ps later than an exact high time |
| FBB against FBA | one period, within 0.8 ps on both edges at every corner |
| FBC against FBB | 5 ps later, from the heavier load |

### Device count

| cell | FinFETs |
|---|---|
| div | 166 |
| wreg | 176 (11 a bit) |
| fcnt | 128 |

The divider is 16 devices above the aim of 150. The retiming paths with their dummies take 66 devices, the prescaler and Johnson counter 46, and the code capture and swallow select 54.

## Weight register

The weight register (circuits/wreg.sp) holds 16 negative-edge TSPC flops clocked by FBC, each with an output inverter, so t follows d on the falling FBC edge. That edge is one period after FBA falls, and the weights settle long before FBA rises again, so they change only while FBA and FBB are both low. The last TSPC stage has a weak pull-up and a strong pull-down, which keeps the known TSPC output glitch on the falling clock edge small, and that glitch also falls in the window where both feedback lines are low.

## Frequency counter

The counter (circuits/fcnt.sp) is a ripple of eleven negative-edge TSPC toggle flops, a ck/2 stage followed by the ten count bits q9 to q0, which are read from the storage nodes of the flops. Bits q5 to q9 use 42 nm devices so that they hold their state through a 64 reference cycle window at 125 °C (see the note on counter retention). The ck input is gated by en. When en rises, a clear pulse from three slow inverters (84 nm) and a NAND resets every bit, and the clock gate opens at the end of the pulse. When en falls, the clock stops and the count holds, so the logic can read a count that no longer moves.

Note that this departs from a plain clear while en is low. A ripple counter that is still counting can't be read safely from the reference domain, so the count is held after the window and cleared at the start of the next one. The last carry takes up to 0.84 ns at ss, and the held count lasts at least 50 ns at ss and 125 °C, so the logic must read it between 2 ns and 20 ns after en falls.

## Testbench

benches/div.sh runs three decks at the corner given. The oscillator outputs are 15 ps pulse edges behind 100 ohm, fed through the real vco_buf, so ck and ckb carry the edges and drive of the real buffer. The divider drives the real weight register on FBC, and each of fba, fbab, fbb and fbbb carries a PD-PI stand-in of 1 fF of gate plus 1 fF of wire, because pdpi is not among the cells of this bench. A ring of digital flops clocked by FBC stands in for the logic and presents one modulus, high time and weight word per cycle, 450 ps after each rising FBC edge, through 1 kohm and 20 ps edges.

The 4.8 GHz deck runs static blocks of 8, 9 and 10 (with their own high times) and then a modulus that changes every cycle, with high time changes among them. The 4.0 GHz deck repeats a shorter program. The period and high time of every cycle are checked against the codes presented after the FBC edge before it, and the weight register is checked at every falling FBC edge. The counter deck counts 10 ns and then 4 ns at 4.8 GHz and reads each count 2 ns after en falls.

The TSPC loops of the three cells give ngspice no operating point with the supply up, so every deck starts with uic (the loop deck ramps its supply from zero instead).

## Results

Schematic, pre-layout, run with `signoff sim signoff/tonra.toml div` on 2026-12-20.

| figure | tt | ss | ff |
|---|---|---|---|
| count_m8, count_m9, count_m10 at 4.8 GHz | 8.0002, 8.9999, 10.0000 | 8.0002, 8.9998, 10.0000 | 8.0001, 8.9999, 10.0000 |
| same at 4.0 GHz | 8.0001, 8.9997, 10.0000 | 8.0001, 8.9996, 10.0000 | 8.0003, 8.9998, 10.0000 |
| duty_h8, duty_h9, duty_h10 (%) | 50.40, 50.12, 50.32 | 50.51, 50.22, 50.40 | 50.32, 50.06, 50.25 |
| skew_rise_ps, skew_fall_ps | -0.54, -0.42 | -0.74, -0.52 | -0.44, -0.34 |
| skew_fbc_ps | 5.07 | 6.31 | 4.43 |
| fcnt_count (24 expected), second window (9.6 expected) | 24, 10 | 24, 9 | 24, 10 |
| wreg_ok, dyn_errors | 1, 0 | 1, 0 | 1, 0 |
| div, wreg, fcnt power at 4.8 GHz (uW) | 18.5, 7.3, 7.9 | 16.3, 7.4, 7.0 | 21.5, 7.7, 8.9 |
| fcnt power with en low (nW) | 5.7 | 25 | below 1 |
| CPU time of the bench (s) | 322 | 293 | 339 |

The power of the three blocks is far below their 2 mW share. The bench prints a small negative idle power for the counter at ff, which is below the resolution of the measurement. The count figures differ from whole numbers only by the edge interpolation of the measurement.

## Open points

- The divider has 166 devices against an aim of 150, and the counter 128 against 100. The three cells hold 470 FinFETs, most of the loop deck's budget of 600.
- The counter holds its count while en is low and clears it when en rises, as described above, and the logic must read it in that window.
- The bench has no PD-PI on the feedback lines and no output driver on ck. Adding pdpi to the cells of the div bench would let the real switch gates load fba to fbbb.
- The corner crossings (slow and cold, fast and hot at low supply) were not run.
