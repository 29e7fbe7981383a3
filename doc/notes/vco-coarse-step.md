# Coarse step under the gate filter

The logic applies the coarse code 82 reference cycles (164 ns) after en, at the end of the coarse window, and band search counts band 8 at the new code from 180 to 308 ns. The ring's fixed source gate gfix sits behind the 160 kOhm, 1 pF gate filter, whose bypass the enable ramp opened 60 to 120 ns after en. The code's switches sit in the drains of the switched parts, and a part that turns on leaves the linear region with its drain near vdd and saturates with its drain at vs, so its gate charge moves. With the bypass open that charge settled through the filter. At ss, band 8, vctrl at 0.35 V and the code switched from 1 to 2 at 166 ns, gfix - vbpv read -2.39 mV at 180 ns and -0.23 mV at 420 ns, and the ring ran 1.9 % fast at 180 ns and 1.2 % fast at 300 ns against the code held from the start. With band steps of about 3.5 %, band search near a band's midpoint could then keep the farther band (design review R5-1).

## Fix

The bypass gate is now an and-or-invert of en, the ramp and pre, so the bypass is on while the ramp is low or while pre is high. pre is the sequencer's preset, high from reset through the ring check, the coarse window, band search and calibration, and low from the release of the loop on. gfix is therefore tied to vbpv through the 32-fin transmission gate whenever the logic counts the ring, and the code step settles through vbpv's 400 ohm and the VS pole within a few nanoseconds, inside the 8-cycle band settle. The filter goes in at the release, where the loop absorbs the gate's opening. The ramp still opens the bypass where pre is low at enable, as in benches that tie it low. The fix adds no cold-start time.

The model has no settling for the code change, because under this sequence the ring's response is the VS pole's, which the model already has.

## The tracking cell's hold

The first run of the new bench (held code, cold start from the supply ramp at ss, band 8, the bias, filter preset and tracking cell on transistors) showed the ring drifting by 2 % over the first band-search window whatever the code: 4.58 GHz at 170 to 180 ns and 4.48 GHz at 240 to 308 ns. The tracking cell's integrator node trim (15 pF) is held at vpre through a two-fin rvt transmission gate, whose resistance near mid-rail at ss, 125 °C gave a time constant of about 170 ns. trim read 0.15 V at 90 ns and 0.28 V at 300 ns against vpre at 0.33 V, and the steering pair moved vbpv from 0.241 to 0.254 V over that time. In a bias and tracking-cell deck at ss the copy of the ring's source current was still 7 % above its settled value at 300 ns.

The hold gate is now 24 lvt fins a side. In the same deck the source current lies within 0.1 % of its settled value at 90 ns (the start of the coarse window) and within 0.001 % at 164 ns, at ss, 125 °C and at ss, -40 °C. 8 lvt fins left 0.25 % at 90 ns at ss, and 16 left 0.4 % at -40 °C.

## Rows

The vco bench runs two cold starts from the supply ramp at ss and at ff with the passives at +20 %, with the bias, the filter's preset and the tracking cell on transistors, pre high and band 8: one with the code stepped from 1 at 164 ns to the code that the logic picks, one with that code held from the start. coarse_step is band 8's frequency over the first band-search window (180 to 308 ns) in the first run against the second, at most 0.2 %. coarse_drift is the second run's frequency over the window's first half against its second half, at most 0.05 %, so that the reference is the settled ring.

| run | code | band 8, stepped (GHz) | band 8, held (GHz) | coarse_step | coarse_drift |
|---|---|---|---|---|---|
| ss, the bench's two decks run alone before the hold fix, pre holding the bypass | 1 to 2 | 4.51195 | 4.51186 | 0.002 % | 1.38 % |
| ss, vco bench, commit 44fcb38 | 1 to 2 | 4.29541 | 4.29541 | 0.0000 % | 0.0001 % |
| ff, 0.735 V, -40 °C, passives at +20 %, vco bench, commit 44fcb38 | 1 to 3 | 4.32972 | 4.32985 | 0.0031 % | 0.0001 % |

Both runs are `signoff sim signoff/tonra.toml vco` at the point named, with `-j 1`, on the schematic. The two decks add about 5 CPU minutes to each of the two vco bench runs that carry the rows (691 and 719 CPU seconds in all for those runs). In the same runs lock_over_temperature read 110.64 and 94.53 mV and lock_over_temperature_seeds 78.17 and 60.79 mV, against 110.6 and 94.6, 78.2 and 60.8 mV with the two-fin hold gate, so the larger gate's leakage in lock moves no margin.
