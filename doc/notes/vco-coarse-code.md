# Coarse current code of the ring

The band bank spans about a factor of two at every corner, but the ring's fixed source current is a vgs over a resistor and falls as about R^-1.5, and the band capacitors follow cap_scale. Where the resistors and capacitors sit at +20 % with fast devices, the whole bank moved down by a factor of 1.8 against the fast, hot, low-supply crossing, and no placement of the bank covered 4.0 to 4.8 GHz at both (design review R4-1). A fixed-source current that does not follow the resistor would still leave the capacitors, so the ring now has a coarse current code on its fixed and control sources, chosen by calibration before band search.

## Circuit

The fixed source is split into a base of 404 fins and three switched parts of 44, 180 and 180 fins, all on gfix. A decoder in the ring turns on part a from code 1, part b from code 2 and part c at code 3, so codes 0 to 3 give 0.90, 1.00, 1.40 and 1.80 times the current of code 1, which is the 448 fins of the earlier ring. The switches sit in the drains, between each part and vs, so vs sees the step at once. A part's gate charge still moves as its drain leaves vdd for vs, and with the gate filter's bypass open that charge settled through the 160 kOhm filter for about 300 ns, while band search counted (design review R5-1). The filter's bypass is therefore held on while the loop is parked, so the code step settles through vbpv within nanoseconds (see the design note on the coarse step).

The ring's frequency rises as about the 0.6th power of its current, because vs rises with the current. The steps of current therefore grow upward, so that the top code reaches far enough at fast devices with high passives.

The control source is split as well (72, 8, 20 and 20 fins, each with its own degeneration resistor and drain switch), so that the bands keep their overlap at the higher codes. Its parts add 1.0, 1.25 and 1.5 times the gain of code 1 at codes 1 to 3, less than the fixed source's steps, because a gain scaled with the whole current put the detector current's calibration out of range at fast devices with high passives. In the first cut only the fixed source had a code, and at the slow, cold crossing the logic picked code 2, each band tuned over a smaller share of its frequency, and the least overlap of the bands that cover 4.0 to 4.8 GHz fell from 41.2 % at code 1 to 28.0 %, under the 30 % row (vco bench at commit 334a133). With the control source split in the fixed source's own proportions (72, 8, 32 and 32 fins) the logic bench's cold starts at fast devices with high passives, code 3, raised the gain calibration's range flag at every word (gain -2.24 to -2.78 GHz/V at vpre, commit 3a674bc). With the final split the slow, cold crossing keeps 41.5 % of overlap and those cold starts pass.

## Measured steps

Band 8 at 0.35 V, ring and buffer on the bias, schematic, one deck a condition (ad hoc decks on the first cut of the circuit, with code 0 at 0.8 of code 1 and no code on the control source, 2026-12-21). The thresholds below were set from these:

| condition | code 1 (GHz) | code 0 | code 2 | code 3 |
|---|---|---|---|---|
| tt | 4.138 | 0.881 | 1.221 | 1.423 |
| ss | 3.519 | 0.899 | 1.187 | 1.373 |
| ff | 4.850 | 0.877 | 1.231 | 1.439 |
| ss, 0.665 V, -40 °C | 3.346 | 0.866 | 1.249 | 1.487 |
| ff, 0.665 V, 125 °C, passives -20 % | 5.136 | 0.901 | 1.184 | 1.345 |
| ss, 0.665 V, 125 °C, passives -20 % | 4.719 | 0.905 | 1.176 | 1.333 |
| ff, 0.735 V, -40 °C, passives +20 % | 2.886 | 0.875 | 1.242 | 1.468 |

The other codes are given as ratios to code 1.

## Calibration rule

The range rows need the bottom of band 0 below 3.883 GHz and the top of band 15 above 4.944 GHz, 3 % inside 4.0 and 4.8 GHz. In the vco bench's band tables before the change, band 0's bottom sat at 0.66 to 0.76 of band 8's frequency at vpre and band 15's top at 1.26 to 1.49 of it, the narrowest spread being that of the fast, hot, low-supply crossing. Band 8 at vpre must therefore run between 3.883 / 0.763 = 5.09 GHz and 4.944 / 1.255 = 3.94 GHz at the chosen code.

The logic counts the ring at code 1 and band 8 with vctrl preset, in one 32-cycle window (the count is 32 times the frequency in GHz, 0.7 % resolution), and picks a code that brings band 8 near 4.22 GHz. The boundaries between codes 1, 2 and 3 lie at the geometric means of neighbouring codes' frequencies. Code 0 moves the ring by only about 5 %, and only the fast, hot, low-supply crossing needs it, so its boundary sits higher, 10 % above tt, where both code 0 and code 1 keep the window.

| count N at code 1 | band 8 at code 1 | code |
|---|---|---|
| below 102 | below 3.19 GHz | 3 |
| 102 to 121 | 3.19 to 3.81 GHz | 2 |
| 122 to 146 | 3.81 to 4.59 GHz | 1 |
| above 146 | above 4.59 GHz | 0 |

tt (4.12 GHz at code 1) sits at least 8 % inside code 1's bin, so the typical part keeps the ring of the earlier design. ss and the slow, cold crossing take code 2, the fast crossing with high passives code 3, and ff, the fast, hot, low-supply crossing and the slow crossing with low passives code 0.

The window costs 32 cycles and the counter's read, about 74 ns of cold start. The code is chosen again only at a cold start, so relock, a new word and a restarted band search keep it.

## The final ring

Band 8 at vpre by code, in GHz, with the code that the logic picks (schematic, the runs named, 2026-12-21). The model bench's deck carries the driver and its sampling load, the vco bench's the clock gates alone.

| condition | run | code 0 | code 1 | code 2 | code 3 | picked |
|---|---|---|---|---|---|---|
| tt | model bench at tt, commit f97530f | 3.850 | 4.122 | 5.103 | 5.968 | 1 |
| ss | vco bench at ss, commit f97530f | 3.324 | 3.521 | 4.235 | 4.930 | 2 |
| ss, 0.665 V, -40 °C | vco bench, commit f97530f | 3.110 | 3.345 | 4.225 | 5.036 | 2 |
| ff, 0.735 V, -40 °C, passives +20 % | vco bench, commit f97530f | 2.672 | 2.882 | 3.651 | 4.361 | 3 |
| ff, 0.665 V, 125 °C, passives -20 % | vco bench, commit 3a674bc | 4.849 | 5.136 | | | 0 |
| ss, 0.665 V, 125 °C, passives -20 % | vco bench, commit 3a674bc | 4.477 | 4.727 | | | 0 |

Codes 0 and 1 of commit 3a674bc are those of the final ring, whose later changes touched only parts b and c and the decoder's holding resistors. At the picked code band 8 runs at 4.12 to 4.85 GHz, inside the 3.94 to 5.09 GHz window everywhere, the nearest edge being the fast, hot crossing's 5 % under the top.

## Attempts

| commit | code 0 | control source | result |
|---|---|---|---|
| 334a133 | 0.8 | one part, no code | slow and cold at code 2: overlap 28.0 %, under 30 % |
| c4aa1ed | 0.8 | split with the code | slow and cold overlap 47.5 %; slow with low passives at code 0: band 15 at the window's high end gave no full-swing ck (the buffer's output stayed above 0.49 V), so the vco bench stopped |
| 3a674bc | 0.9 | split with the code | slow with low passives at code 0: range met, drift margin 109.86 mV; fast with high passives at code 3: the logic bench's cold starts raise the gain calibration's range flag |
| f97530f | 0.9 | parts b and c at 20 fins | every crossing met at the stated wire loads; at twice them the slow crossing with low passives stops at band 14 (see the note on the corner crossings), which the buffer's cross-coupled pair at 1 fin mends from commit 6110078 on (see the note on the buffer swing) |
| 5d5aafa | 0.9 | the same | the release run's model, loop and spur benches stopped at ff: at code 0 the inner nodes of the decoder's stacks floated, and the ring decks that start from an operating point found none at -40 C; 10 Mohm now holds each node (commit 2515cb3) |
