# Bias, second cut

The bias feeds the ring's fixed source (vbpv), the detector's tails and loads (vbn, vbp) and the filter preset (vpre). Its ports are unchanged, and every output is still clamped off while en is low.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| en | in | enables the core, the ladder and every output |
| gain2, gain1, gain0 | in | detector current code, 0 to 7 |
| psel1, psel0 | in | 00 vpre, 01 vpre + dV, 10 vpre - dV |
| vbn | out | gate of the pdpi unit tails |
| vbp | out | gate of the pdpi loads |
| vbpv | out | gate of the ring's fixed source |
| vpre | out | preset voltage for the filter |

## Core

One core sets every current. A follower (Ncoren2) holds Rcore at the gate-source voltage of Ncoren1, which carries a copy of the same current, so the core current is vgs(Ncoren1)/Rcore, about 55 uA at tt. Because vgs falls with temperature, the current does too, and the density of Ncoren1 (112 fins at l = 336 nm, near 0.45 uA a fin) sets how fast. That slope was chosen so that the ring, whose own frequency at a fixed current rises with temperature, runs at about the same frequency from -40 to 125 C. The core current follows 1/res_scale, so the detector current times a resistor of the filter's kind depends on the transistors only.

The core's PMOS pair and every copy of it are slvt, so that the core's PMOS gate stays above about 0.35 V at 0.665 V and -40 C as the follower needs, and 672 nm long for matching. A weak pull-up and Nkick start the core, and the kick lets go once Rcore carries current.

## Ring source

A copy of the core current (Nvbpvsrc) feeds an slvt diode (vbpv_ref), whose mirror feeds the vbpv diode (pmos_slvt, l = 168 nm, 128 fins). The ring's fixed source (Nfix, 448 fins) mirrors that diode at 3.5 times, about 1.0 mA at tt. Both moved to slvt at 168 nm, which leaves the vbpv feed about 0.25 V at ss instead of 0.07 V and makes the pair large enough to match.

A supply trim (Rsub into an rvt diode, mirrored into vbpv_ref) takes a current that rises with vdd from the ring's source. It cancels the rise of the vctrl source's current with vdd, which made the ring 4.6 % faster at 0.735 V than at 0.665 V at ff (see the note on the ring range lost to the resistor spread).

## Detector bias and gain code

The gain DAC has two stages. The first adds 0.21 and 0.45 of its base current for gain0 and gain1 (PMOS copies of the core into dac_n). The second doubles the current for gain2 (NMOS copies of dac_n into the vbp diode and into feed_p). Four levels made by adding two currents cannot be exactly geometric, so the third step of each group of four is smaller than the others, and the top step is cut at low supply.

The vbp diode (pmos_lvt, l = 84 nm, 256 fins) has the density of the pdpi loads, so that an 8-fin load copy carries about one unit tail current. The vbn diode is 16 unit tails. feed_p mirrors the second stage into vbn and into the up-step source.

## Preset and calibration steps

vpre comes from a 200 + 200 ohm ladder between an enable header and footer, so it sits at vdd/2 with about 110 ohm of source resistance (100 ohm of resistor and the two ladder switches) and 1.75 mA in the ladder at tt. The calibration steps drive a replica of the detector current into that ladder: an up-step source mirrors feed_p and a down-step sink mirrors vbn, each about 64 unit tails, switched in by psel0 and psel1. The step is dV = I(code) x 110 ohm, so the count difference of the calibration measures I x R x Kvco. A parked detector residue of 5 uA moves vpre by about 0.5 mV.

The steps reach C1 through the filter's preset switch. In transients of the bias and filter alone (not part of a bench, 2026-12-20, schematic), 20 ns after psel changed C1 had covered 96 to 98 % of a step at tt, 87 to 92 % at ss (-40 and 125 C) and 98 to 100 % at ff. With the first ladder of 350 + 350 ohm the same runs gave 89 to 91 % at tt and 76 to 80 % at ss, so the ladder was lowered at the cost of 0.5 mW.

## Figures

All figures come from `signoff sim signoff/tonra.toml vco -j 1 --corner C --at temp=T --at vdd=V` on 2026-12-20 (schematic, corner wire loads). The vco bench prints the bias figures from operating points of the bias alone with copies of a unit tail (0.2 V across it), an 8-fin load (at vdd/2) and the ring source (at 0.28 V).

| figure | tt, 25 C, 0.70 V | ss, 125 C, 0.665 V | ff, -40 C, 0.735 V | ss, -40 C, 0.665 V | ff, 125 C, 0.665 V |
|---|---|---|---|---|---|
| unit tail copy at code 3 (uA) | 12.09 | 9.21 | 15.75 | 10.15 | 13.49 |
| 8-fin load copy at code 3 (uA) | 12.31 | 9.46 | 15.95 | 10.41 | 13.70 |
| ring source copy (mA) | 1.032 | 0.838 | 1.224 | 0.946 | 1.153 |
| bias power (mW) | 2.03 | 1.50 | 2.76 | 1.60 | 2.20 |
| vpre (V) | 0.350 | 0.331 | 0.369 | 0.332 | 0.333 |
| up and down step at code 3 (mV) | 92.8, 87.1 | 85.9, 80.8 | 95.9, 90.6 | 94.5, 86.5 | 82.8, 78.8 |
| up and down step at code 0 (mV) | 58.9, 55.9 | 56.7, 54.2 | 60.2, 57.6 | 59.5, 55.3 | 54.0, 52.1 |
| up and down step at code 7 (mV) | 158.4, 150.6 | 136.1, 125.5 | 173.3, 165.6 | 161.2, 148.1 | 136.6, 128.8 |
| I(0) to I(7) over I(3) | 0.635, 0.756, 0.887, 1, 1.207, 1.417, 1.632, 1.805 | 0.668, 0.783, 0.902, 1, 1.200, 1.361, 1.509, 1.616 | 0.629, 0.750, 0.883, 1, 1.214, 1.443, 1.688, 1.899 | 0.631, 0.753, 0.885, 1, 1.205, 1.414, 1.623, 1.787 | 0.660, 0.775, 0.897, 1, 1.212, 1.393, 1.571, 1.707 |
| geometric mean step r | 1.161 | 1.134 | 1.171 | 1.160 | 1.145 |
| worst seed: tail, load, ring (%) | 3.18, 3.47, 2.16 | 2.37, 2.82, 1.49 | 3.85, 4.17, 2.85 | 3.40, 3.84, 2.21 | 2.73, 3.10, 1.89 |
| fmin_ghz (at most 4.0) | 2.940 | 2.417 | 3.624 | 2.267 | 3.910 |
| fmax_ghz (at least 4.8) | 5.630 | 5.000 | 6.214 | 4.903 | 6.426 |
| overlap_pct (at least 30) | 56.8 | 32.7 | 69.6 | 39.7 | 62.4 |
| drift_margin_mv (at least 0) | -88.0 | -58.0 | -112.5 | -58.4 | -105.9 |
| drift_freq_pct, worst band at vpre | 6.10 | 4.11 | 7.93 | 3.69 | 6.86 |
| vco and buffer power near 4.4 GHz (mW) | 0.849 | 0.672 | 1.063 | 0.700 | 0.938 |
| vco bench CPU time | 9 min 14 s | 7 min 15 s | 7 min 52 s | 6 min 24 s | 7 min 33 s |

fmin_ghz and fmax_ghz are the worse of the matched bias and of the seed that gives the fastest (band 0) or slowest (band 15) ring. The bias currents follow the corner: the detector current at ss and 125 C is about 0.76 of tt and at ff and -40 C about 1.30, because it follows 1/res_scale. Times a resistor of the filter's kind it stays within 0.89 to 1.04 of tt over the five runs.

### Temperature

At tt the ring source copy carries 1.063, 1.032 and 0.950 mA at -40, 25 and 125 C (operating points of the bias alone), and band 9 at vctrl 0.35 V runs at 4.171, 4.299 and 4.402 GHz (vco bench at tt, its tables at -40 and 125 C). The first loop's bias gave 3.68, 4.41 and 5.20 GHz there. The slope that holds the ring is not the same at every corner: between -40 and 125 C the worst band near 4.4 GHz moves by 6.1 % at tt, 4.1 % at ss and 7.9 % at ff.

### Gain range against the loop-gain spread

The product I x R x Kvco / NFRAC at gain code 3 was taken over the five runs above and their tables at the other end of -40 to 125 C, for targets of 4.0 to 4.8 GHz in the band that band search picks, with Kvco the slope at the target's vctrl, I the unit tail copy at that temperature and R = 1.6 kOhm x res_scale, and NFRAC 8.0 and 9.6. Kvco ran from 1.19 to 2.12 GHz/V, and the product from its lowest (ss, 125 C, NFRAC 9.6) to its highest (ff, -40 C, NFRAC 8.0) spans 2.44 times. The codes span 0.63 to 1.90 of code 3 at these corners; from the top code at ss and 125 C to the bottom code at ff and -40 C the range is 2.57 times, so a target at the middle of the product's spread is reached with about 5 % to spare at each end, with steps of 1.07 to 1.22. At ss the steps average 1.134, a little below the 1.15 to 1.2 asked for, because the top step is cut by the low supply.

### Mismatch

The vco bench applies sigma(Vt) = 1.2 mV um / sqrt(nfin x 0.070 um x L) to every device of the bias, and only the bias, with the pdpi bench's seeds, and prints the largest change of the tail, load and ring source copies against the matched bias. In operating points at tt with one device at a time moved by one sigma, the largest terms are the vbp diode (1.2 % of the load current), the vbpv diode and vbpv_ref (0.8 and 0.7 % of the ring source), the core's PMOS diode (0.5 to 0.7 % of every current) and the vbn diode (0.6 % of the tail); together they give about 1.2 to 1.5 % a sigma. Seed 1 of the first loop's bias moved the tail by 73 % and the ring source by 30 %; the worst seed now moves any current by at most 4.2 % (ff), against the bias_mismatch row's 5 %. The calibration steps mirror vbn, so errors upstream of vbn move the steps and the tails together and gain calibration takes them out.

## Not met

- lock_over_temperature is missed at every corner (-58 to -113 mV). Band search leaves a target up to half a band step (about 2.2 %) from the band's vpre frequency, and the usable window then allows only 1 to 2 % of further drift, while the ring still moves 3.7 to 7.9 % over -40 to 125 C (worst band near 4.4 GHz, at vpre). The temperature slope that suits tt is too weak at ff and too strong at ss, so no core density meets all three. The slow vctrl tracking path named in design review R3-1 (a vctrl input to the bias that pulls the ring source so that vctrl returns to vpre, well below the loop bandwidth) is needed and is not built. It would add a port vctrl to the bias.
- The range margins are narrow: fmax at ss and -40 C is 2.1 % above 4.8 GHz and fmin at ff and 125 C 2.2 % below 4.0 GHz, both with the worst seed. The band overlap at ss and 125 C is 33 % against 30 % (see the note on the ring range lost to the resistor spread).
- At ss the calibration steps settle onto C1 to only 87 to 92 % within 20 ns (42 pF behind the preset switch and the ladder), and the steps at code 7 are 3 to 5 % smaller than the tail ratio predicts.
- The bias takes about 20 ns to settle after en at ss and 125 C, because its long mirrors load the core.
- The bias draws 1.5 to 2.8 mW, against 0.53 to 0.96 mW for the first loop's bias, mostly in the 1.75 mA ladder and the larger diodes.
- The passives-against-transistors crossings were not run. Neither were the pdpi, div, driver, model and loop benches with the new bias; the vbpv copy in the pdpi bench (an rvt device at 42 nm) no longer matches the ring's source.
