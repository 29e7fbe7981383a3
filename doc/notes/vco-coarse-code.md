# Coarse current code of the ring

The band bank spans about a factor of two at every corner, but the ring's fixed source current is a vgs over a resistor and falls as about R^-1.5, and the band capacitors follow cap_scale. Where the resistors and capacitors sit at +20 % with fast devices, the whole bank moved down by a factor of 1.8 against the fast, hot, low-supply crossing, and no placement of the bank covered 4.0 to 4.8 GHz at both (design review R4-1). A fixed-source current that does not follow the resistor would still leave the capacitors, so the ring now has a coarse current code on its fixed and control sources, chosen by calibration before band search.

## Circuit

The fixed source is split into a base of 404 fins and three switched parts of 44, 180 and 180 fins, all on gfix. A decoder in the ring turns on part a from code 1, part b from code 2 and part c at code 3, so codes 0 to 3 give 0.90, 1.00, 1.40 and 1.80 times the current of code 1, which is the 448 fins of the earlier ring. The switches sit in the drains, between each part and vs, so vs sees the step at once. A part's gate charge still moves as its drain leaves vdd for vs, and with the gate filter's bypass open that charge settled through the 160 kOhm filter for about 300 ns, while band search counted (design review R5-1). The filter's bypass is therefore held on while the loop is parked, so the code step settles through vbpv within nanoseconds (see the design note on the coarse step).

The ring's frequency rises as about the 0.6th power of its current, because vs rises with the current. The steps of current therefore grow upward, so that the top code reaches far enough at fast devices with high passives.

The control source is split as well (216, 24, 60 and 60 fins since the source was widened for the gain at the top of the window, see the note on the bandwidth at the top of the control window; 72, 8, 20 and 20 fins before, each part with its own degeneration resistor and drain switch), so that the bands keep their overlap at the higher codes. Its parts add 1.0, 1.25 and 1.5 times the gain of code 1 at codes 1 to 3, less than the fixed source's steps, because a gain scaled with the whole current put the detector current's calibration out of range at fast devices with high passives. In the first cut only the fixed source had a code, and at the slow, cold crossing the logic picked code 2, each band tuned over a smaller share of its frequency, and the least overlap of the bands that cover 4.0 to 4.8 GHz fell from 41.2 % at code 1 to 28.0 %, under the 30 % row (vco bench at commit 334a133). With the control source split in the fixed source's own proportions (72, 8, 32 and 32 fins) the logic bench's cold starts at fast devices with high passives, code 3, raised the gain calibration's range flag at every word (gain -2.24 to -2.78 GHz/V at vpre, commit 3a674bc). With the final split the slow, cold crossing keeps 41.5 % of overlap and those cold starts pass.

## Measured steps

Band 8 at 0.35 V, ring and buffer on the bias, schematic, one deck a condition (ad hoc decks on the first cut of the circuit, with code 0 at 0.8 of code 1 and no code on the control source, 2026-12-21). The first thresholds were set from these:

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

The logic counts the ring at code 1 and band 8 with vctrl preset, in one 32-cycle window (0.7 % a count), and picks a code that brings band 8 near 4.22 GHz. The boundary between codes k and k + 1 lies where the two codes put band 8 equally far from 4.22 GHz by ratio, at 4.22 GHz / sqrt(r_k r_k+1) at code 1, r being a code's frequency over that of code 1. Code 0 moves the ring by only about 7 %, and only the fast, hot, low-supply crossing needs it, so its boundary sits higher, 10 % above tt, where both code 0 and code 1 keep the window.

The count q is ceil(N_ck / 2) of the ck edges in the 64 ns window (see the note on the half-period count). Over the ring's phase at the window's opening it reads between f x 32 ns - 0.5 and f x 32 ns + 1, so a rule N < T changes code at f x 32 ns = T - 0.75 and a rule N > D at D + 0.25, the middle of the half count over which either code can be read. Each threshold is the integer that puts this point nearest its boundary. With the ratios of the final ring at tt (r = 0.9346, 1.2375 and 1.4499 for codes 0, 2 and 3, code 1 at 4.1339 GHz, vco bench at tt on commit 6e5beac):

| boundary | band 8 at code 1 (GHz) | f x 32 ns | exact threshold | parameter |
|---|---|---|---|---|
| codes 3 and 2 | 4.22 / sqrt(1.2375 x 1.4499) = 3.151 | 100.82 | 101.57 | COARSE_UP2 = 102 |
| codes 2 and 1 | 4.22 / sqrt(1.2375) = 3.794 | 121.39 | 122.14 | COARSE_UP1 = 122 |
| codes 1 and 0 | 1.10 x 4.1339 = 4.547 | 145.51 | 145.26 | COARSE_DOWN = 145 |

| count N at code 1 | band 8 at code 1 | code |
|---|---|---|
| below 102 | below 3.16 GHz | 3 |
| 102 to 121 | 3.16 to 3.79 GHz | 2 |
| 122 to 145 | 3.79 to 4.54 GHz | 1 |
| above 145 | above 4.54 GHz | 0 |

The first thresholds, 102, 122 and 146, were set from the first cut's steps at tt in the table above, with the count taken as f x 32 ns and no allowance for its rounding, while q still read floor(N_ck / 2). COARSE_DOWN became 145 when they were derived again for the ceil count (see the note on the coarse thresholds for the ceil count).

The window costs 32 cycles and the counter's read, about 74 ns of cold start. The code is chosen again only at a cold start, so relock, a new word and a restarted band search keep it.

## The final ring

Band 8 at vpre by code, in GHz, with the code that the logic picks (vco bench, schematic, 2026-12-22). Each run is `signoff sim signoff/tonra.toml vco --corner C -j 1 --out build/runs/vco_C`, which also runs the crossings of the bench's rows at that corner. The ring's circuits are the same at both commits. The runs of commit 6e5beac picked their codes with COARSE_DOWN at 146, and their counts give the same codes at 145.

| condition | run | code 0 | code 1 | code 2 | code 3 | picked |
|---|---|---|---|---|---|---|
| tt | vco bench at tt, commit 6e5beac | 3.8635 | 4.1339 | 5.1155 | 5.9936 | 1 |
| ss | vco bench at ss, commit 18daae6 | 3.3464 | 3.5430 | 4.2606 | 4.9559 | 2 |
| ff | vco bench at ff, commit 6e5beac | 4.4734 | 4.8030 | 6.0003 | 7.0696 | 0 |
| ss, 0.665 V, -40 °C | vco bench at ss, commit 18daae6 | 3.1311 | 3.3679 | 4.2526 | 5.0653 | 2 |
| ff, 0.665 V, 125 °C, passives -20 % | vco bench at ff, commit 6e5beac | 4.8746 | 5.1641 | 6.1834 | 7.0669 | 0 |
| ss, 0.665 V, 125 °C, passives -20 % | vco bench at ss, commit 18daae6 | 4.5034 | 4.7549 | 5.6504 | 6.4304 | 0 |
| ff, 0.735 V, -40 °C, passives +20 % | vco bench at ff, commit 6e5beac | 2.6446 | 2.8512 | 3.6148 | 4.3226 | 3 |

At the picked code band 8 runs at 4.13 to 4.87 GHz, inside the 3.94 to 5.09 GHz window everywhere, the nearest edge being the fast, hot crossing's 4.2 % under the top.

## Margins

The table gives the count of each condition at code 1 against its nearest threshold. The margin is the distance from f x 32 ns to the nearest value at which some phase of the ring reads the neighbouring code (T - 1 or T - 0.5 for a rule N < T, D or D + 0.5 for N > D), in counts and as a share of the ring's frequency.

| condition | f x 32 ns | count read | code | nearest threshold | margin (counts) | margin (%) |
|---|---|---|---|---|---|---|
| tt | 132.28 | 132 or 133 | 1 | COARSE_UP1 | 10.78 | 8.2 |
| ss | 113.38 | 113 or 114 | 2 | COARSE_UP1 | 7.62 | 6.7 |
| ff | 153.70 | 154 | 0 | COARSE_DOWN | 8.20 | 5.3 |
| ss, 0.665 V, -40 °C | 107.77 | 108 | 2 | COARSE_UP2 | 6.27 | 5.8 |
| ff, 0.665 V, 125 °C, passives -20 % | 165.25 | 165 or 166 | 0 | COARSE_DOWN | 19.75 | 12.0 |
| ss, 0.665 V, 125 °C, passives -20 % | 152.16 | 152 or 153 | 0 | COARSE_DOWN | 6.66 | 4.4 |
| ff, 0.735 V, -40 °C, passives +20 % | 91.24 | 91 or 92 | 3 | COARSE_UP2 | 9.76 | 10.7 |

The nearest is the slow crossing with low passives, 4.4 % above the boundary of codes 0 and 1. Note that the boundaries aim at 4.22 GHz, low in the window. A ring between 3.79 and 3.94 GHz at code 1 keeps code 1, and one between 3.16 and 3.18 GHz takes code 2 at about 3.92 GHz, both under the window's 3.94 GHz, which was taken at the narrowest spread of the bands. No corner or crossing lies there. The model, loop and spur benches count the ring with the driver and its sampling load in the deck, and their code-1 figures lie within 0.4 % of these (model bench at tt, ss and ff on commit 9910dc6, and at the four crossings on commit 1e91658), so every bench picks the codes above.

## Attempts

| commit | code 0 | control source | result |
|---|---|---|---|
| 334a133 | 0.8 | one part, no code | slow and cold at code 2: overlap 28.0 %, under 30 % |
| c4aa1ed | 0.8 | split with the code | slow and cold overlap 47.5 %; slow with low passives at code 0: band 15 at the window's high end gave no full-swing ck (the buffer's output stayed above 0.49 V), so the vco bench stopped |
| 3a674bc | 0.9 | split with the code | slow with low passives at code 0: range met, drift margin 109.86 mV; fast with high passives at code 3: the logic bench's cold starts raise the gain calibration's range flag |
| f97530f | 0.9 | parts b and c at 20 fins | every crossing met at the stated wire loads; at twice them the slow crossing with low passives stops at band 14 (see the note on the corner crossings), which the buffer's cross-coupled pair at 1 fin mends from commit 6110078 on (see the note on the buffer swing) |
| 5d5aafa | 0.9 | the same | the release run's model, loop and spur benches stopped at ff: at code 0 the inner nodes of the decoder's stacks floated, and the ring decks that start from an operating point found none at -40 C; 10 Mohm now holds each node (commit 2515cb3) |
