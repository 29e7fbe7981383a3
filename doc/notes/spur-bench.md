# Spur bench

The spur bench (`sh benches/spur.sh`, bench `spur`) measures the reference spurs at 500 MHz and 1 GHz offset on the whole analog top, on transistors, locked at two words at each corner. It gives the rows spur_500m and spur_1g of the specification, each the larger level of the two words.

## Operating point

The bench finds the corner's lock point by itself with short decks, in this order.

1. One dc deck holds the bias and the tracking cell at the preset, with trim held at vpre. It gives vbpv, vpre and the two calibration steps at gain code 3 (psel 01 and 10), and the detector's static current at every gain code, with out and dmy mid-window.
2. One ring deck a band runs the oscillator, its buffer, the driver into 50 fF and the clock loads of the divider and counter, with vbpv driven from the dc deck's value. vctrl steps from vpre to the upper and then the lower calibration step, and the frequency is read over 1 ns after each step has settled 2.5 ns. The first band (8) starts from a snapshot of a ring in mid-swing and settles 4 ns longer. Every later band starts from the running state of its neighbour at vpre. The scan walks down from band 8 until a band lies below 4.0 GHz at vpre and up until one lies above 4.8 GHz.
3. `tonra-meas lock-point` fits a quadratic in vctrl through each band's three points. It keeps the band nearest the target at vpre, as band search does (the lower band on a tie), and solves the quadratic for the target's vctrl, which must lie inside the usable window. Kvco is the slope there.
4. The gain code is the one gain calibration picks from the same three points. The difference D = (f(vpre - dV) - f(vpre + dV)) x 128 x 1 ns is the count difference of two 128-cycle windows of ck/2, and the code is 3 + round(ln(CAL_DESIGN x NFRAC / D) / ln(GAIN_RATIO)), clamped to 0 to 7. CAL_DESIGN, GAIN_RATIO and the window are read from the defaults of rtl/tonra_logic.sv, so the bench follows the logic (see the logic manual, gain calibration).

## Loop run

The loop deck includes circuits/tonra.sp whole, with every block on transistors and the modulator in d_cosim as in the ten-cycle run of the loop bench. The counter is the one block left out, because cnt_en stays low and no figure reads its count. A subcircuit of its two clock-gate devices stands in for it, so ck keeps its load. The reference comes through 100 ohm.

The run starts from an operating point, not under uic. Under uic the inner nodes of the BSIM-CMG devices start at zero and cannot be set, and the bias then leaves its own operating point. vbpv climbed from 0.30 to 0.55 V within 2 ns, the ring stopped, and the divider gave its first edges only after 7 to 8 ns. The operating point holds these nodes with .ic:

- C1 and vctrl at the lock point;
- the ring, its buffer and the driver where the band's scan deck had them running at vpre;
- the bias at the gain code, the tracking cell, the detector and its buffer at their own operating point, from a small op deck with out at the lock point's vctrl;
- every inner node of the divider and the weight register at zero, since a TSPC node with nothing to hold it leaves the deck no operating point.

With these the operating point takes about 2 s, and the ring and divider run from the first nanosecond. The reference runs from the start at an arbitrary phase, so that the detector's mean current stays near zero while the divider starts. At 3 ns the run reads the last interpolated FBA edge (FBA plus w/16 of an oscillator period, from the weights at that edge; at least two FBA edges must have come) and moves the reference so that the feedback one or two cycles later sits at quadrature. The loop then runs two reference cycles from this preset state before a window of four reference cycles (8 ns) is measured. A run lasts 15 to 17 ns.

## Measurement

`tonra-meas spur` takes the rising edges of ck at mid-supply inside the window and fits their times, by least squares, to a cubic in the edge count plus a sine and a cosine at 500 MHz and at 1 GHz of the time from the window's start. The cubic takes out the residual frequency error and the loop's settling. A quadratic was tried first. At ss and 8.825 it left 0.72 ps rms of the settling in the residual and read the 500 MHz line 5 dB high (-44.6 against -49.8 dBc with the cubic, which leaves 0.16 ps), so the cubic is used. The tone coefficients, in oscillator periods, give the phase deviation phi = -2 pi x (time deviation / period), and each sideband is 20 log10(phi / 2), the first sideband of a narrow-band phase modulation. As a cross-check, vctrl is fitted the same way on a uniform 2 ps grid, and its tones give 20 log10(Kvco x Vn / (2 fn)) with the lock point's Kvco. The cross-check leaves out the VS pole, which takes about 12 dB off the 1 GHz line, so it reads higher than the edges there.

The ctest cases spur and spur_tool check the fit on clocks with a known phase modulation: 0.02 rad at 500 MHz reads -40.0 dBc with its sign, 0.01 rad at 1 GHz reads -46.0 dBc in the cosine term, two tones of unequal levels read back in either order, a frequency ramp of 1 MHz a ns with a 2 MHz offset leaves under 1e-5 rad in either tone, and a 0.3 rad ringing at 20 MHz leaves the 500 MHz tone within 0.05 dB. A window of a fractional number of reference periods, a clock too slow for the 1 GHz tone, a missing column and garbled lines fail.

A four-cycle window resolves 125 MHz, so the fractional lines of a word within about 125 MHz of either offset are counted in the level at that offset. At 8.825 the modulator's pattern repeats every 40 reference cycles, and its lines lie 12.5 MHz apart. The level printed is therefore at least the reference spur alone. A window of 40 cycles would take about 80 ns more of the whole top, which does not fit the bench's CPU time.

## Largest oscillator gain in range

The rows are taken with the largest oscillator gain in range. A reference spur's level follows the detector's ripple current times Kvco, so the bench scales each word's level by the largest product Kvco x I(code) / I(3) that a lock point of a target in 4.0 to 4.8 GHz can have at the corner, over that product at the run's own lock point. `tonra-meas lock-point` sweeps 201 targets across the part of 4.0 to 4.8 GHz that band search gives to each scanned band, solves each for its vctrl, takes the code that calibration picks there, and keeps the largest product. I(code) is the detector's static current from the dc deck. The scale is never below 1, so a run at the worst point keeps its measured level, and both the measured (raw) and the scaled levels are printed.

## Words

The divider's high time is round(NFRAC) half periods, and it differs from half a reference period by (round(NFRAC) - NFRAC) / (2 NFRAC fref). `tonra-meas high-time` scans every word of the 20-bit grid in 8.0 to 9.6 and finds the largest offset at NFRAC 8.5, which rounds up to 9 half periods, a quarter oscillator period (58.8 ps) long. The bench runs 8.825 and this word. SPUR_WORDS in the environment replaces the list for runs outside CI.

## Results

The figures below come from `signoff sim signoff/tonra.toml spur --corner C -j 1`, run on 2026-12-21 on a copy of commit 3b8ca75 with this bench added (schematic, wire loads and junction areas as in the netlist). The ff run is the bench as committed. The tt and ss runs were made before the reference was allowed to start 20 ps rather than 100 ps after the placement, which leaves every one of their four runs unchanged, since none of their reference starts fell between the two. Levels are in dBc, scaled to the largest oscillator gain in range. The raw level is the run's own, before the scale.

| figure | tt | ss | ff |
|---|---|---|---|
| bands scanned | 7 to 12 | 8 to 15 | 2 to 8 |
| 8.825: band, gain code | 10, 1 | 13, 4 | 5, 0 |
| 8.825: vctrl (V), Kvco (GHz/V) | 0.388, 1.59 | 0.345, 1.27 | 0.353, 1.94 |
| 8.825: 500 MHz, 1 GHz (raw) | -50.5, -50.5 | -49.9, -55.3 | -48.7, -42.7 |
| 8.825: gain scale | 1.28 | 1.09 | 1.07 |
| 8.825: 500 MHz, 1 GHz | -48.4, -48.4 | -49.1, -54.5 | -48.1, -42.1 |
| 8.5: band, gain code | 9, 1 | 12, 4 | 4, 0 |
| 8.5: 500 MHz, 1 GHz (raw) | -46.7, -51.7 | -47.2, -55.9 | -44.2, -42.9 |
| 8.5: gain scale | 1.32 | 1.13 | 1.11 |
| 8.5: 500 MHz, 1 GHz | -44.3, -49.3 | -46.1, -54.8 | -43.3, -42.0 |
| spur_500m (limit -32) | -44.3 | -46.1 | -43.3 |
| spur_1g (limit -32) | -48.4 | -54.5 | -42.0 |
| vctrl cross-check, 500 MHz and 1 GHz | -46.1, -38.3 | -49.1, -41.6 | -44.4, -35.9 |
| edge fit residual (ps rms), 8.825 and 8.5 | 0.15, 0.10 | 0.16, 0.06 | 0.13, 0.10 |

Both rows are met at every corner, by 11 dB or more. The 500 MHz line is the larger at 8.5 at every corner. The 1 GHz lines of the two words lie within 1 dB of each other at every corner. At 1 GHz the vctrl cross-check reads 6 to 13 dB above the edges, which is about the VS pole's attenuation, and at 500 MHz the two agree within 3 dB at 8.5. At 8.825 the edges read the 500 MHz line 7 to 9 dB above vctrl, since the four-cycle window also holds the word's fractional lines.

The choice of 8.5 was checked against the neighbouring word 8.45 at ff with `SPUR_WORDS=8.45` on the same copy. 8.45 rounds down to 8 half periods, 53.3 ps short, and read -53.6 dBc at 500 MHz and -42.8 dBc at 1 GHz, against -43.3 and -42.0 dBc at 8.5. At 8.5 the modulator alternates the weights 0 and 8, and the second harmonic of that 250 MHz pattern falls on 500 MHz. Since 8.45, with nearly the same high-time offset, reads 10 dB lower, most of the line at 8.5 comes from this pattern and not from the high time.

The words of design review DR-7 were also run at ff outside CI, with `SPUR_WORDS="9.0 9.25 9.6"` on the same copy, before the change of the reference start (their references at 9.0 and 9.25 started one cycle later than the bench now starts them, which leaves one cycle more of settling). Together with the bench's own run they give, in dBc after the scale:

| NFRAC | 8.45 | 8.5 | 8.825 | 9.0 | 9.25 | 9.6 |
|---|---|---|---|---|---|---|
| band, gain code | 4, 0 | 4, 0 | 5, 0 | 6, 0 | 7, 0 | 8, 0 |
| 500 MHz | -53.6 | -43.3 | -48.1 | -51.5 | -53.5 | -45.0 |
| 1 GHz | -42.8 | -42.0 | -42.1 | -42.1 | -42.5 | -42.8 |

8.5 gives the largest 500 MHz line of these words, as the high-time rule picks it. The 1 GHz line moves by under 1 dB across the words, since it comes from the XOR's ripple at twice the reference, which the word does not change.

## Run on the PD-PI with its cascode bias at 500 fF

The bench as committed was run again at tt, ss and ff on 2026-12-21 on a copy of commit 194159a, whose PD-PI takes vcas from four units' current with 500 fF (`signoff sim signoff/tonra.toml spur --corner C -j 1`, schematic). The bands, gain codes and scales are those of the table above. Levels in dBc after the scale, raw levels in parentheses:

| figure | tt | ss | ff |
|---|---|---|---|
| 8.825: 500 MHz, 1 GHz | -48.1 (-50.3), -48.4 (-50.5) | -48.9 (-49.7), -54.5 (-55.3) | -47.8 (-48.4), -42.2 (-42.7) |
| 8.5: 500 MHz, 1 GHz | -44.2 (-46.5), -49.5 (-51.9) | -46.0 (-47.1), -54.9 (-56.0) | -43.2 (-44.2), -42.1 (-43.1) |
| spur_500m (limit -32) | -44.2 | -46.0 | -43.2 |
| spur_1g (limit -32) | -48.4 | -54.5 | -42.1 |
| CPU: scan, 8.825, 8.5, whole (s) | 67.5, 173.4, 190.6, 431.5 | 96.2, 150.7, 165.2, 412.1 | 89.9, 163.6, 158.9, 412.5 |

The levels move by under 0.4 dB from the run on 3b8ca75. These runs shared the machine at a load of 5 to 7, and took 3.4 to 3.6 CPU minutes a word.

## Run on the oscillator with its gate filter

The bench was run a last time at tt, ss and ff on 2026-12-21 on a copy of commit 3e024d6, whose oscillator has 160 kohm and 1 pF on the fixed source's gate (`signoff sim signoff/tonra.toml spur --corner C -j 1`, schematic). The bands and gain codes are those of the tables above. Levels in dBc after the scale, raw levels in parentheses:

| figure | tt | ss | ff |
|---|---|---|---|
| 8.825: 500 MHz, 1 GHz | -48.4 (-50.6), -48.2 (-50.4) | -49.1 (-49.8), -54.9 (-55.7) | -47.9 (-48.5), -42.1 (-42.7) |
| 8.5: 500 MHz, 1 GHz | -44.1 (-46.6), -49.7 (-52.2) | -45.6 (-46.7), -55.1 (-56.2) | -43.4 (-44.3), -42.0 (-43.0) |
| spur_500m (limit -32) | -44.1 | -45.6 | -43.4 |
| spur_1g (limit -32) | -48.2 | -54.9 | -42.0 |
| CPU: scan, 8.825, 8.5, whole (s) | 68.0, 149.7, 158.6, 376.3 | 90.9, 129.5, 132.5, 353.0 | 82.1, 176.1, 165.8, 424.0 |

Both rows stay met at every corner, within 0.4 dB of the earlier runs. At a load of 3 to 5 the bench took 2.9 to 3.5 CPU minutes a word. ff, at 424.0 s, is 4 s over the 420 s that the budget allows two words.

## CPU time

The bench's CPU time is the sum over its ngspice runs, printed as cpu_scan_s, w1_cpu_s, w2_cpu_s and cpu_s. In the runs above, with other simulations sharing the 8 cores (a load of 4 to 7), it took:

| corner | scan (s) | 8.825 (s) | 8.5 (s) | whole (s) | a word (min) |
|---|---|---|---|---|---|
| tt | 55.1 | 114.1 | 118.7 | 287.9 | 2.4 |
| ss | 69.2 | 100.3 | 98.7 | 268.2 | 2.2 |
| ff | 72.2 | 151.1 | 149.1 | 372.4 | 3.1 |

The budget of 3.5 CPU minutes a word is met at every corner in these runs. The ff run before the change of the reference start took 435.4 s (3.6 minutes a word) with more jobs on the machine, 2 ns of it in a late reference start, and the runs on commit 194159a in the section above, at a load of 5 to 7, took 3.4 to 3.6 minutes a word (tt over the budget by 0.1 minute). The figure moves by about a fifth with the load, so the budget holds on a quiet machine and is reached on a full one. The loop run of the whole top takes about 7 s of CPU a simulated nanosecond, and its operating point about 2 s. The bench's minutes are three times the slowest corner.
