# PD-PI: steering gate drivers

Each unit steers its tail with two cascode switches whose gates swing from 0 to vcas. The a-side gate (t_b) is driven by an inverter from the weight bit and the b-side gate (t_c) by a buffer from t_b, both on vcas. Their pull-ups are now lvt pmos of 4 fins and the buffer's pull-down an lvt nmos of 2 fins, in place of one fin each. With one fin, the fast crossing with high passives missed both linearity rows and the fast, hot crossing missed the INL rms row, and both now meet them. The slow crossing with low passives still misses pdpi_inl_rms, for a cause that lies outside the drivers.

## Cause at ff, -40 °C with high passives

At ff, 0.735 V and -40 °C with res_scale and cap_scale at 1.2, pdpi_inl read 0.9711 LSB and pdpi_inl_rms 0.2523 LSB (seed 5, high end, commit e66fa91). In a copy of the seed 5 transfer deck at the low end, t11 rises at 32.7 ns and t11_b falls within 40 ps through the rvt pull-down, whose gate sees the full supply. t11_c then takes 0.88 ns to reach 0.9 of vcas (0.335 V), because Nbuf11p is driven by vcas alone and its threshold offset under seed 5 is -75.6 mV (2.4 sigma of a one-fin device at l=21n). While both steering gates are low the unit has no path, its tail pulls unit11 down to 3 mV, and the current lost in that time cancels most of the step (code 12 moved by 0.34 uA instead of about 2.3 uA). Over the ten seeds and 16 units the rise of t_c took 0.20 ns on average and up to 0.88 ns at this crossing, and up to 0.50 ns at the slow and cold crossing.

The bench only raises the weights. In a copy of the transfer deck with the weights falling, the a-side gate rises through the inverter's one-fin pmos, and at the same crossing it took up to 1.11 ns (seed 1, unit 4). In the loop the weights move both ways every reference cycle, so both pull-ups matter.

## Fix

| device | was | now |
|---|---|---|
| Ninv*p (t_b pull-up) | pmos_lvt, 1 fin | pmos_lvt, 4 fins |
| Nbuf*p (t_c pull-up) | pmos_lvt, 1 fin | pmos_lvt, 4 fins |
| Nbuf*n (t_c pull-down, gate at most vcas) | nmos_lvt, 1 fin | nmos_lvt, 2 fins |
| Ninv*n (t_b pull-down, gate at vdd) | nmos_rvt, 1 fin | unchanged |

Four fins halve the offset and give four times the current. In the same copies (edges read from the written points, which lie at most 20 ps apart), the slowest gate of the ten seeds now rises in 0.11 ns at both -40 °C crossings. With the weights falling at the fast crossing with high passives, t_b rises in at most 0.13 ns and t_c falls in at most 0.19 ns. vcas moves by less than 1 mV while a gate switches, so Ccas was left at 500 fF.

slvt drivers of the same sizes were as fast (at most 70 ps), but at 125 °C their leakage loaded vcas by an amount that depends on the code. At the slow crossing with low passives vcas moved by 1.9 mV from code 0 to code 16, against 0.3 mV with lvt, for the same matched INL rms.

Each weight line now carries about 0.18 fF of gate (0.20 fF at ff) in place of 0.08 fF, from the charge drawn in a deck of one unit's inverter and buffer alone at 25 °C. The divider bench's stand-in for the detector is 1 fF of gate and 1 fF of wire on every weight line, so it still covers the load, and its wreg_timing row was run again at ss (see Results).

The stiffer gates also add a small bow of the other sign at both ends of the window. It lowers the matched figures at the low end and raises them at the high end (matched INL rms at the high end 0.010 to 0.021 LSB at tt and 0.060 to 0.077 LSB at the slow and cold crossing). Its mechanism was not run down.

## Slow crossing with low passives

At ss, 0.665 V and 125 °C with the passives at -20 %, the worst INL rms is 0.1814 LSB (seed 7, low end), against 0.2028 LSB with one-fin drivers. The matched transfer at the low end carries most of it (0.140 LSB rms). Out's mean stays within 1 mV of 0.223 V there, while dmy's mean rises by 30 mV from code 0 to code 16, because the buffer carries the dmy leg's change of mean current and holds dmy at out's mean only. The on steering switch then has 65 to 73 mV of vds between its side node (0.174 to 0.186 V) and the unit node (0.109 to 0.113 V), about two kT/q at 125 °C, so it isolates the tail poorly. The unit node follows the side nodes by 4 mV over the codes. The larger detector current at this crossing (an LSB of 2.71 uA against 2.09 uA at the ss corner) deepens the feedback switches' drop and the buffer's error.

These copies of the matched transfer deck at the low end of this crossing, on the drivers of this note, place the cause. The ideal elements were placed in the copies only.

| change to the copy | matched INL rms (LSB) | worst of ten seeds (LSB) |
|---|---|---|
| none | 0.140 | 0.181 |
| dmy forced to out, ripple included | 0.033 | 0.060 |
| dmy held at 0.223 V (neither ripple nor wander) | 0.101 | |
| buffer at twice its fins and current | 0.124 | 0.160 |
| vcas from an ideal source at its own level | 0.137 | 0.169 |
| vcas diode at 48 fins (vcas 50 mV lower, unit node at 0.075 V) | 0.077 | 0.188 |

dmy's departure from out, both the anti-phase 1 GHz ripple and the wander of its mean, sets the bow (named in the pending row crossing-pdpi-ss-passives-low). A lower vcas gives the cascodes more vds, but it takes the same amount from the tails, whose higher gds then multiplies the cascodes' offsets, so the seeds read worse.

## Attempts

| attempt | circuit | figure | result |
|---|---|---|---|
| 1 | drivers as above, commit c5f7991 | every crossing: pdpi_inl 0.1292 to 0.2777 LSB, pdpi_inl_rms 0.0589 to 0.1332 LSB, and 0.1814 LSB with low passives | kept, with pdpi_inl_rms missed at the slow crossing with low passives |
| 2 | attempt 1 with all 64 feedback switches at 8 fins, which raises the side nodes | slow crossing with low passives, low end, ten seeds: INL 0.2745 LSB, INL rms 0.1719 LSB (matched 0.129) | misses, and doubles the gate load on every feedback line of the divider |
| 3 | attempt 2 with Ccas at 2 pF, a stiffer vcas | the same: INL 0.2692 LSB, INL rms 0.1679 LSB (matched 0.125); at the low end, INL rms 0.1207 LSB at the fast, hot crossing and 0.0771 LSB at tt | misses, with four times the capacitor |

Attempts 2 and 3 were copies of the bench's transfer decks on the circuit of commit c5f7991, with the bench's seeds and reductions. Attempt 1 was kept, because the others miss as well, gain at most 0.014 LSB and load the divider. No change to the buffer was made in this work.

## Results

Runs of the pdpi bench (schematic, ten seeds, one thread) made on 2026-12-21 and 2026-12-22. After: `make -j 2 crossings BLOCK=pdpi` and `signoff sim signoff/tonra.toml pdpi --corner C -j 1 --out FOLDER` on commit c5f7991. Before: the same command on a clean export of commit e66fa91 at tt, ss, ff and the fast crossing with high passives, and the crossings of commit a649f9a for the other three (same detector, see the note on the corner crossings). The worst run is named as seed and end of the window.

| corner or crossing | before: pdpi_inl, pdpi_inl_rms (LSB) | pdpi_inl (LSB) | pdpi_inl_rms (LSB) | matched INL rms, low and high end (LSB) |
|---|---|---|---|---|
| tt | 0.1733, 0.1118 | 0.1581 (seed 4, low) | 0.0827 (seed 7, low) | 0.0505, 0.0214 |
| ss | 0.2118, 0.1343 | 0.1960 (seed 4, low) | 0.1142 (seed 7, low) | 0.0744, 0.0320 |
| ff | 0.1604, 0.0962 | 0.1296 (seed 8, low) | 0.0730 (seed 8, low) | 0.0411, 0.0109 |
| slow and cold | 0.2884, 0.1369 | 0.2060 (seed 5, high) | 0.1158 (seed 2, high) | 0.0299, 0.0771 |
| fast and hot at low supply | 0.2524, 0.1555 (missed) | 0.2317 (seed 4, low) | 0.1332 (seed 7, low) | 0.0914, 0.0311 |
| slow, low passives | 0.3004, 0.2028 (missed) | 0.2777 (seed 4, low) | 0.1814 (seed 7, low, missed) | 0.1404, 0.0489 |
| fast, high passives | 0.9711 (missed), 0.2523 (missed) | 0.1292 (seed 3, high) | 0.0589 (seed 8, low) | 0.0227, 0.0054 |

pdpi_parked, preset_hold and the other park and preset figures read as before to the last digit shown, except preset_hold at the fast, hot crossing (2.44 against 2.45 mV), and they stay at 0.174 to 0.379 uA and 1.77 to 2.96 mV. The window figures moved by at most 1.3 mV (vds_tail_min at ss). The divider bench at ss on commit c5f7991 (`signoff sim signoff/tonra.toml div --corner ss -j 1`) met wreg_timing and its seven other rows. Its detector is the 1 fF stand-in, so the run confirms that the register meets its timing into that load, which exceeds the new one.

The bench's CPU time did not change. Run side by side at tt, it took 373.5 s on commit c5f7991 and 382.4 s on commit e66fa91, and the transient decks accepted the same number of time points within 0.02 % at tt, ss, ff and the fast crossing with high passives. The other pairs were run at different times, so they differ by the machine's load (cpu_s before and after: tt 378.5 and 448.3 s, ss 431.5 and 432.0 s, ff 434.0 and 473.3 s, fast crossing with high passives 379.7 and 399.1 s).

## Not met or not done

- pdpi_inl_rms at the slow crossing with low passives (0.1814 LSB against 0.15 LSB).
- The bench steps the weights upward only, so the falling edges above come from copies of its transfer deck and no row holds them.
- The loop, model and spur benches were not run on this circuit.
