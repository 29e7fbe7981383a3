# Spur bench

The spur bench (`sh benches/spur.sh`, bench `spur`) gives the rows spur_500m and spur_1g, the reference spurs at 500 MHz and 1 GHz offset, at every corner. It runs the bias, the PD-PI, its unity-gain buffer and the filter on transistors, driven at the lock point of each word as the locked loop drives them, and reads the control voltage's lines over a whole period of the modulator's pattern. Each line is turned into a sideband with the oscillator's gain through the VS pole and scaled to the largest oscillator gain times detector current in range. The bench runs NFRAC 8.825 and the word whose high time lies furthest from half a reference period (8.5), each matched and under the fixed mismatch seed with the worst INL at the corner. Each row is the worst level of the four runs. A run of the whole analog top is kept as a cross-check outside CI.

## Lock point

The bench finds each word's lock point with the lock-point functions of benches/lock.sh, which the loop bench uses as well.

1. The static dc deck (benches/decks/dc.sp) gives vbpv, vpre, the two calibration steps at gain code 3, and the detector's current in its two static states at every gain code.
2. One ring deck a band (benches/decks/ring.sp, the ring with its buffer, the driver into 50 fF and the clock loads of the divider and counter) steps vctrl from vpre to the upper and then the lower calibration step. The scan walks down from band 8 until a band lies below 4.0 GHz at vpre and up until one lies above 4.8 GHz.
3. `tonra-meas lock-point` keeps the band nearest the target at vpre, solves that band's quadratic for the target's vctrl and takes Kvco as its slope there. The gain code is the one that gain calibration picks from the same points, with CAL_DESIGN, GAIN_RATIO and the window read from rtl/tonra_logic.sv.
4. The same command sweeps 201 targets across 4.0 to 4.8 GHz, each in the band that band search gives it and with the code that calibration picks there, and returns gain_scale, the largest Kvco x I(code) / I(3) over the product at the run's own lock point (never below 1).

The VS pole comes from the same ring decks. `tonra-meas step` reads the time constant of the per-period frequency after each calibration step of every scanned band, and the bench keeps the highest pole, which leaves the most of a control tone at the oscillator. The poles of one corner lie within 10 % of each other.

## Worst-INL seed

Every fixed seed (1 to $SIGNOFF_MISMATCH_SEEDS) is drawn by mismatch_cells in benches/common.sh over the whole netlist, exactly as the PD-PI bench draws it, so seed n is the same die in both benches. For the matched netlist and each seed a dc deck holds out at each word's lock-point vctrl with its gain code, ref and FBA high, FBB low and every weight bit high. Each unit's tail current then reaches out through its FBB side, and the transfer at weight w is the sum of the tail currents of units 0 to w - 1. `tonra-meas inl-worst` takes the end-point INL of these transfers and names the seed with the largest. At tt seed 1 read 0.0486 LSB this way against 0.0480 LSB from 17 operating points of the whole sweep, at a seventeenth of the CPU time. The bench prints the chosen seed (inl_seed) and its INL (inl_seed_lsb).

## Detector runs

Each run includes the matched netlist or the seed's and holds these blocks:

| block | connection |
|---|---|
| bias | gain code of the lock point, psel 00 |
| PD-PI | park and the filter's preset low, out into the filter through a 0 V source that measures its current |
| unity-gain buffer | from vctrl to dmy |
| filter | vctrl, preset low |
| wire loads | 1 fF times wire_scale on every net between blocks, as in circuits/tonra.sp |

The oscillator's control pass gate and the tracking cell's input pair, which also load vctrl at the top, are left out.

The reference and its complement, FBA, FBB and their complements come from sources behind 100 ohm with 20 ps edges, and the 16 weight bits from sources behind 1 kohm with 20 ps edges. Their timing is the modulator's. benches/cosim/modulator_sequence.sv clocks benches/cosim/loop_logic.sv (with rtl/tonra_modulator.sv) and prints the weight and the modulus and high time that each FBC edge sets up. `tonra-meas feedback` places the FBA edges one modulus of oscillator periods apart at the word's exact period on the modulator's 20-bit grid, FBB one period after FBA, and each high for its high time. It shifts them so that the interpolated edge FBA + w/16 Tvco lies, on average over the window, a quarter reference period after the reference, and it checks that every interpolated edge stays within one weight step of its line, which a modulus paired with the wrong weight breaks. The first 20 edges after reset are skipped. The weights change 50 ps after FBB falls, since the weight register follows the falling FBC edge.

The run starts from an operating point with C1, vctrl and dmy at the lock point's vctrl, and settles four reference cycles. The detector's static offset moves the lock phase away from quadrature by 40 to 110 ps (from the offset of the loads against half the tail current and from the high time), so the run finds it. Over a calibration of 10 cycles at 8.825 or 4 at 8.5 it takes the mean current into the filter and moves the reference by it over the XOR's slope of 2 I / Tref, with I the detector current of the gain code, less the mean residue of the interpolated edges over those cycles. It settles three cycles and repeats the step once. A single step left 4 to 6 ps, because the slope is about 5 % off, and the second leaves under 2 ps (phase_left_ps, from the window's mean current). Three cycles after the second step the window begins. It holds 40 reference cycles at 8.825, whose pattern repeats every 40 cycles, and 8 at 8.5, four patterns of 2. The filter's mean is not held, so vctrl drifts by the little mean current left. The cubic of the fit takes the drift out. The transient steps at most 40 ps (see the note on the run time of the spur bench).

## Measurement

`tonra-meas ripple` resamples vctrl on a grid of 1000 points a reference period and fits it, by least squares, to a cubic in time plus a sine and a cosine at every line k fref / N for k = 1 to 2N, with N the pattern's length in reference cycles. The lines are orthogonal over a whole number of patterns, so each is read at its own level. The command refuses a window that holds no whole number of patterns (four cycles at 8.825, for example), where a fit of unresolved lines returns their vector sum. The levels at fref and 2 fref are

    L = 20 log10(Kvco V / (f |1 + j f / fvs|) / 2) + 20 log10(gain_scale)

for a line of V volts at offset f and the VS pole fvs, which is the first sideband of the oscillator's narrow-band frequency modulation. The command also prints the largest other line from fref / 2 up (other_mhz, other_mv). Lines below fref / 2 lie within the loop's reach, and the cubic shares the window with them.

`tonra-meas spur --period N` fits a clock's rising edges the same way, which the cross-check uses. The ctest cases spur and spur_tool check both fits with known lines. Two lines 12.5 MHz apart (500 and 512.5 MHz in the phase of a clock, 500 and 487.5 MHz in a voltage, at unequal levels and in both orders) read back each at its own level over 40 cycles, to 3e-5 rad or 2 uV. The same data over four cycles are refused, and in the unresolved four-cycle fit the 500 MHz level is off by more than 10 %. A line through a 250 MHz pole reads -68.78 dBc to 0.01 dB. The feedback arithmetic is checked at 8.5 edge by edge, and a sequence with its moduli swapped, a sequence too short, a word outside 8.0 to 9.6, a missing file and a garbled line fail.

## Figures

The figures below come from `signoff sim signoff/tonra.toml spur --corner C --out /tmp/spur/C` at tt, ss and ff on 2026-12-21, with the bench of commit 9565308 (schematic, wire loads and junction areas as in the netlist). The tt run repeated on commit 2bae84c gave the same levels. Levels are in dBc after the scale. The raw levels lie 20 log10(gain_scale) lower.

| figure | tt | ss | ff |
|---|---|---|---|
| bands scanned | 7 to 12 | 8 to 15 | 2 to 8 |
| VS pole (MHz) | 268 | 172 | 460 |
| 8.825: band, gain code, vctrl (V) | 10, 1, 0.384 | 13, 4, 0.337 | 5, 0, 0.352 |
| 8.825: Kvco (GHz/V), gain scale | 1.61, 1.29 | 1.29, 1.09 | 1.94, 1.07 |
| 8.5: band, gain code, vctrl (V) | 9, 1, 0.380 | 12, 4, 0.307 | 4, 0, 0.365 |
| 8.5: Kvco (GHz/V), gain scale | 1.56, 1.33 | 1.24, 1.14 | 1.87, 1.11 |
| worst-INL seed, its INL (LSB) | 4, 0.134 | 4, 0.095 | 4, 0.167 |
| lock phase from quadrature, 8.825 and 8.5 matched (ps) | 83.8, 104.1 | 44.1, 57.2 | 87.7, 109.0 |
| 8.825 matched: 500 MHz, 1 GHz | -62.1, -50.1 | -68.1, -56.8 | -56.9, -43.5 |
| 8.825 seed: 500 MHz, 1 GHz | -62.4, -50.3 | -68.3, -56.9 | -55.4, -43.8 |
| 8.5 matched: 500 MHz, 1 GHz | -53.1, -50.1 | -59.4, -56.9 | -47.8, -43.5 |
| 8.5 seed: 500 MHz, 1 GHz | -53.3, -50.3 | -59.6, -57.0 | -48.1, -43.8 |
| ripple at 1 GHz, 8.825 matched (mV) | 11.6 | 12.1 | 15.4 |
| ripple at 500 MHz, 8.5 matched (mV) | 2.26 | 2.34 | 2.90 |
| largest other line, 8.825 matched | 1.57 mV at 250 MHz | 1.56 mV at 250 MHz | 2.04 mV at 250 MHz |
| spur_500m (limit -32) | -53.1 | -59.4 | -47.8 |
| spur_1g (limit -32) | -50.1 | -56.8 | -43.5 |

Both rows are met at every corner, by 11.5 dB or more, and ff is the worst corner for both. The 1 GHz line comes from the XOR's ripple at twice the reference and is the same at both words within 0.1 dB. The 500 MHz line is the larger at 8.5, where the divider's high time of 9 half periods is 58.8 ps longer than half a reference period. The worst-INL seed moves every level by under 1.5 dB and lowers those at 8.5, so the 500 MHz line at 8.5 does not grow with the INL of the 0/8 weight pattern. At 8.825 the largest fractional line lies at 250 MHz. It belongs to the jitter row, not to these rows.

## Whole-top cross-check

`make spur-cross CORNER=C` runs the bench with SPUR_MODE=cross. It finds the lock point of 8.825 as above, or of the one word that SPUR_WORDS gives, and runs the whole analog top on transistors from it (lock.sh's top_deck, the modulator in d_cosim), with the reference placed at quadrature 3 ns in. Two reference cycles after the placement it fits the clock's rising edges over four cycles, as the bench did before, and over whole patterns of at least 8 cycles of the same run (the 40 cycles of 8.825, four patterns of 2 at 8.5), and prints both with the same scale. Over the same cycles it also fits the whole top's vctrl as the detector bench does (cross_whole_vctrl_spur_500m_dbc and cross_whole_vctrl_spur_1g_dbc, with the run's Kvco, VS pole and scale), so the clock's lines can be compared with the part that vctrl explains, and the bias's vbpv net at 500 MHz and 1 GHz (cross_whole_vbpv_500m_mv, cross_whole_vbpv_1g_mv).

The counter stands out of this run, as in the bench before: cnt_en stays low and no figure reads the count, so a subcircuit of its clock gate loads ck and holds its outputs low. With the counter on transistors and its TSPC nodes held at zero by held_nodes, the whole top's operating point did not converge at ff, although it did at tt.

The ff run below is `make spur-cross CORNER=ff` on commit 2bae84c (2026-12-21, schematic). The tt run was made on commit 9565308 with the counter on transistors (fcnt among the bench's cells), before the stand-in. Levels are in dBc after the scale, and the detector bench's row at 8.825 is from the figures above.

| figure | tt | ff |
|---|---|---|
| four cycles: 500 MHz, 1 GHz | -48.5, -48.1 | -48.0, -42.1 |
| 40 cycles: 500 MHz, 1 GHz | -46.5, -48.8 | -48.1, -42.3 |
| 40 cycles: vctrl at 500 MHz and 1 GHz (mV) | 0.78, 11.6 | 1.11, 15.3 |
| 40 cycles: largest other line | -65.4 at 300 MHz | -56.1 at 300 MHz |
| frequency error over the 40 cycles (kHz) | 3699 | 530 |
| detector bench, 8.825 matched: 500 MHz, 1 GHz | -62.1, -50.1 | -56.9, -43.5 |
| CPU, whole bench (s) | 1001.5 | 823.8 |

At 1 GHz the whole top and the detector bench agree within 1.3 dB. At 500 MHz the four-cycle fit read 2 dB below the resolved line at tt and within 0.1 dB of it at ff. The resolved 500 MHz line of the whole top lies 9 dB (ff) and 16 dB (tt) above the detector bench's, although the whole top's vctrl carries the same 500 MHz line as the detector bench's within 0.1 mV. That part of the line therefore reaches the clock other than through vctrl and the oscillator's gain, which the detector bench leaves out by its definition. Its path is the divider's load on the ring and its buffer (see below). Every level stays at least 10 dB within the limit of -32 dBc. The tt run was still settling (3.7 MHz of frequency error over the window), so its figures are the less certain.

### Path of the 500 MHz line

The path was found with diagnostic copies of the cross-check deck, each with one path cut, which `SPUR_CUT` selects in the cross mode:

    SPUR_MODE=cross SPUR_CUT=CUT signoff sim signoff/tonra.toml spur --corner ff --out build/runs/NAME

The bench writes a copy of circuits/tonra.sp into the run folder (tonra_cut.sp) with the cut, and the deck includes that copy in place of the product's top. Nothing else in the deck changes. The cuts are outside CI and the product.

| SPUR_CUT | cut |
|---|---|
| none | the cross-check as it is |
| divider | the divider is clocked through ideal voltage copies of ck and ckb, and ck and ckb drive fixed inverters with the fins of the divider's clock gates instead (31 on ck, 4 on ckb), so the ring and its buffer see the same load in every cycle whatever the divider's state and modulus |
| vbpv | the ring's vbpv pin is held by an ideal source at the static operating point's vbpv (0.3521 V at ff), apart from the bias's vbpv net, which keeps the tracking cell and its wire load |
| clkbuf | the divider is clocked through two rvt inverters on each of ck and ckb (3p and 2n fins, then 10p and 8n, on ck; 1p and 1n, then 2p and 1n, on ckb), and a fixed inverter of 15p and 11n fins on ck makes up the divider's 31 fins, so the ring and its buffer see the load of the ring decks and a fixed one. It stands for a clock buffer in front of the divider |

Every deck drives vdd from one ideal source, so the ring and the divider share no supply impedance and a separate ring supply cannot change the run. That cut was not run.

The runs below are at ff on commit 9edfb02 (2026-12-21, schematic), each in one thread, two at a time, with a load average of 5 to 13 on the machine, these runs included. The lock point is that of the current ring (band 8, gain code 0, vctrl 0.401 V, Kvco 1.86 GHz/V, gain scale 1.10, VS pole 392 MHz), not that of the table above. The last column is the uncut cross-check at twice the wire loads (`--at wire_scale=2`, as `make wires` sets it), whose lock point is band 8, vctrl 0.382 V, Kvco 1.88 GHz/V and VS pole 405 MHz. Levels are in dBc after the scale and come from the 40-cycle fit.

| figure | none | divider | vbpv | none, wire_scale 2 |
|---|---|---|---|---|
| clock at 500 MHz | -47.8 | -56.8 | -47.7 | -48.3 |
| clock at 500 MHz, four cycles | -47.9 | -57.1 | -47.9 | -49.2 |
| clock at 1 GHz | -43.2 | -43.4 | -43.2 | -43.4 |
| vctrl at 500 MHz (mV) | 0.95 | 0.95 | 0.95 | 0.92 |
| vctrl's sideband at 500 MHz | -58.4 | -58.4 | -58.4 | -58.4 |
| clock above vctrl's sideband at 500 MHz (dB) | 10.6 | 1.6 | 10.8 | 10.1 |
| vbpv net at 500 MHz (nV) | 2.1 | 1.7 | 1.5 | 2.5 |
| largest other line | -55.7 at 300 MHz | -56.4 at 300 MHz | -56.3 at 300 MHz | -56.2 at 300 MHz |
| frequency error over the 40 cycles (kHz) | 2418 | 2435 | 2472 | 4398 |
| CPU, whole bench (s) | 481.0 | 508.1 | 494.6 | 479.8 |

The divider cut removes the excess: the clock's 500 MHz line falls by 9.1 dB to within 1.6 dB of vctrl's sideband, while vctrl's own line and the 1 GHz line stay within 0.2 dB. Holding the ring's vbpv ideal changes the line by 0.1 dB, and the bias's vbpv net carries only nanovolts at 500 MHz. The rest of the line therefore comes from the divider's clock gates, whose load and kickback on ck and ckb depend on the divider's state within each reference cycle and so move the clock's edges in a pattern that repeats at the reference. These runs do not separate the pull on the ring from the delay of the buffer's edges, since the cut removes both. The line is part of the product's clock, and the detector bench does not contain it. At twice the wire loads the line is 0.6 dB lower (-48.3 dBc), so the doubled loads cost nothing at 500 MHz. The 500 MHz line stays at least 15.7 dB and the 1 GHz line 11.2 dB within the limit of -32 dBc in every run. The 300 MHz line does not follow the divider cut. The whole bench took 8 to 8.5 CPU minutes in each run, of which the scan took 68 s.

### Corners, the word 8.5 and a clock buffer

The cross-check was run at tt, ss and ff at 8.825 and at ff at 8.5, each in one thread, the two ff runs at 8.825 side by side and the two at 8.5 beside a vco or driver bench run, with the commands below (schematic, 2026-12-22). Every run was on commit a225415 or 0c36ef6, which differ in notes alone, and whose oscillator buffer has its cross-coupled pair at 1 fin (see the note on the buffer swing). The same tt run on commit 6e5beac, with the earlier buffer, read the 500 MHz line at -46.7 dBc as well (-48.4 dBc over four cycles, 1 GHz at -49.8 dBc, vctrl's sideband at -62.5 dBc, 472.8 CPU seconds).

    SPUR_MODE=cross signoff sim signoff/tonra.toml spur --corner C -j 1 --out build/runs/NAME
    SPUR_MODE=cross SPUR_WORDS=8.5 signoff sim signoff/tonra.toml spur --corner ff -j 1 --out build/runs/NAME
    SPUR_MODE=cross SPUR_CUT=clkbuf ... (the same commands with the cut)

Levels are in dBc after the scale, from the fit over whole patterns.

| figure | tt, 8.825 | ss, 8.825 | ff, 8.825 | ff, 8.5 | ff, 8.825, clkbuf | ff, 8.5, clkbuf |
|---|---|---|---|---|---|---|
| band, gain code, vctrl (V) | 10, 1, 0.383 | 9, 4, 0.388 | 8, 0, 0.403 | 6, 0, 0.342 | 8, 0, 0.403 | 6, 0, 0.342 |
| Kvco (GHz/V), gain scale, VS pole (MHz) | 1.61, 1.28, 249 | 1.25, 1.08, 184 | 1.86, 1.10, 392 | 1.88, 1.09, 392 | 1.86, 1.10, 392 | 1.88, 1.09, 392 |
| cycles fitted | 40 | 40 | 40 | 8 | 40 | 8 |
| clock at 500 MHz | -46.7 | -47.5 | -47.3 | -43.5 | -59.1 | -47.9 |
| clock at 500 MHz, four cycles | -47.7 | -48.7 | -45.3 | -43.5 | -59.3 | -48.3 |
| vctrl's sideband at 500 MHz | -62.4 | -68.0 | -54.3 | -48.5 | -56.9 | -49.0 |
| clock above vctrl's sideband at 500 MHz (dB) | 15.7 | 20.6 | 7.0 | 5.0 | -2.2 | 1.1 |
| clock at 1 GHz | -50.2 | -56.0 | -43.6 | -43.5 | -43.8 | -43.5 |
| vctrl's sideband at 1 GHz | -50.8 | -56.6 | -44.9 | -44.9 | -44.9 | -44.9 |
| largest other line | -62.3 at 300 MHz | -64.5 at 300 MHz | -62.0 at 300 MHz | -56.7 at 250 MHz | -57.1 at 300 MHz | -58.5 at 250 MHz |
| frequency error over the window (kHz) | 3103 | 5733 | 1667 | 13100 | 569 | 13769 |
| CPU, whole bench (s) | 436.7 | 430.8 | 469.8 | 249.6 | 490.9 | 249.1 |

The excess of the clock's 500 MHz line over vctrl's sideband is found at every corner and at both words, 5.0 to 20.6 dB. The clock's line itself lies at -46.7 to -47.5 dBc at 8.825 at every corner, while vctrl's sideband moves with the corner's gain and pole, so the excess is largest where the detector's own line is smallest. At 8.5 the line is -43.5 dBc, the highest level of every run, 11.5 dB within the limit of -32 dBc. The 1 GHz line of the clock follows vctrl's within 1.5 dB everywhere, so only the 500 MHz line carries the divider's part.

With the clock buffer of the clkbuf cut the clock's 500 MHz line falls by 11.8 dB at 8.825 and 4.4 dB at 8.5, to within 1.1 dB of vctrl's sideband or below it, and the 1 GHz line stays within 0.2 dB. A buffer in front of the divider therefore mends the path. It has not been made a block of the product. Its input must carry the fins of the divider's clock gates, so that the ring decks of the lock-point functions (benches/decks/ring.sp) and the vco bench keep their load. Its delay of two inverters adds to the feedback path, whose divider the model bench fits, for itself and the loop bench, from a deck that clocks the divider from ck directly (benches/model.sh), and the div bench does not contain it. Those benches would have to take the buffer in before it can be judged.

### What the spur rows hold

The rows spur_500m and spur_1g are the detector bench's, so they hold the control voltage's ripple from the bias, PD-PI, buffer and filter on transistors, turned into sidebands through the oscillator's gain, the VS pole and the largest gain in range. They leave out the divider's load on the ring and its buffer and the oscillator's own supply and bias paths, which the whole top holds. The counter is in neither, since the whole top carries only a stand-in of its clock gates. The whole top's worst 500 MHz line, -43.5 dBc at ff and 8.5, lies 5.0 dB above the row's -48.5 dBc at ff in the release run and 11.5 dB within the limit. Every whole-top level of these runs stays at least 11.5 dB within -32 dBc. The path is therefore measured and meets the specification's -32 dBc with that margin at every corner and both words, and it is no longer listed as open. The buffer stays a way to gain margin, not a repair.

### Cost and CI

The cross-check took 430.8 to 490.9 CPU seconds a run at 8.825, of which the scan took 51.6 to 77.4 s, and 249.6 s at 8.5, whose window is 8 cycles. Run at 8.825 at the three corners it would add about 23 CPU minutes to CI, which takes 130 to 190 CPU minutes today against a budget of 200, so it is not in CI. The run at ff and 8.5, which gave the highest level, costs about 4.2 CPU minutes and would fit as a project row, with a limit of -32 dBc on cross_whole_spur_500m_dbc. It has not been added.

## CPU time

The bench prints cpu_scan_s (dc deck, band scan and lock points), cpu_inl_s (the seed decks), w1_cpu_s and w2_cpu_s (both runs of a word) and cpu_s. With commit 4a046fc a detector run at 8.825 covers 140 ns and one at 8.5 covers 52 ns. Run side by side at tt, the matched decks took 34.2 s and 13.7 s, and the whole bench took 181.5 to 221.7 s a corner at a load of 8 to 12 (see the note on the run time of the spur bench). The time limit of 22 minutes in signoff/tonra.toml was set for the slower bench before that commit.
