# Slow vctrl tracking path

The tracking cell (`track`) keeps vctrl at vpre while the loop is locked, so that the ring's drift over temperature is taken by its fixed source instead of by the control window. An OTA compares vctrl with vpre and integrates the difference on a 15 pF capacitor (node trim). The trim voltage steers a differential pair whose tail is about 20 % of the vbpv diode current. One side of the pair sources into the vbpv diode node through a PMOS mirror, the other sinks from that node directly, and the two are equal at trim = vpre. A trim above vpre therefore takes current from the vbpv diode, the ring's fixed source (Nfix) follows at 3.5 times, and the ring slows. The loop then lowers vctrl until it is back at vpre. The sign is that of design review R3-1: vctrl above vpre means that the ring at vpre runs fast, so the trim lowers the ring source current.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| en | in | low turns every branch off, and the cell then draws leakage only (7 nA at tt) |
| pre | in | high holds trim at vpre through a transmission gate |
| vctrl | in | the loop's control voltage, into the OTA |
| vpre | in | the bias's preset voltage, the reference of the OTA and of the steering pair |
| vbpv | in, out | gate of the ring's fixed source, which the cell copies for its own bias and into which it puts the trim current |
| trim | out | integrator node, for the testbench |

## Design

The cell makes its own bias from a 4-fin copy of the vbpv diode into an NMOS diode, so both tails follow the ring current over corners and temperature. The detector's vbn is not used because its current follows the gain code. Because the tail follows the diode current, the range is compressed on the sourcing side (about -11 to -17 % of the ring source) and stretched on the sinking side (+13 to +23 %).

The OTA has three mirrors, so trim can swing to within about 0.1 V of either rail whatever vctrl is. A five-transistor OTA was tried first and could not pull trim below vpre less its input vgs, which left only 71 % of the upward range at ff and 125 C. The input pair is lvt in weak inversion with a tail of about 0.1 uA, for a transconductance of 1.1 to 2.1 uS.

The steering pair is slvt (48 fins, l = 84 nm) on a 160-fin tail. The source mirror's diode has 21 fins, near the vbpv diode's density at full current, so that its drain stays above the pair's common source and the sinking device turns fully off. The mirror's output has one fin fewer, which cancels the pair's offset at balance, where the two drains sit at different voltages. The cell holds the ring source within 0.3 % of its value without the cell when trim is at vpre.

Operating points of the bias and cell with a copy of the ring source at 0.28 V (schematic, 2026-12-20) give these changes of the ring source current at the two ends of trim:

| corner, temperature | trim at vpre | trim at vss | trim at vdd |
|---|---|---|---|
| tt, 25 C | +0.03 % | +18.5 % | -14.8 % |
| tt, -40 C | +0.11 % | +18.2 % | -14.8 % |
| tt, 125 C | -0.11 % | +19.3 % | -14.8 % |
| ss, -40 C | -0.05 % | +13.1 % | -13.2 % |
| ss, 125 C | -0.27 % | +12.6 % | -11.0 % |
| ff, -40 C | +0.23 % | +20.8 % | -15.8 % |
| ff, 125 C | +0.06 % | +23.1 % | -16.6 % |

The ring's frequency moves by only about half the change of the fixed source current, because the vctrl source also feeds VS. At vpre the trim moves the ring by +7.6 to +11.6 % and -6.7 to -10 %, depending on corner and temperature.

The ring's fixed source takes its gate through the oscillator's enable pass gate and a 160 kOhm, 1 pF low-pass, a pole near 1 MHz (see the note on the noise on the gate of the ring's fixed source). A bypass ties the gate to vbpv for the first 58 to 118 ns after enable. The pole sits ten times above the path's unity gain, which costs the path about 5 degrees of phase margin, and it filters the cell's noise.

## Tracking loop

Around the locked loop, a change of trim moves the ring frequency, the loop moves vctrl to hold the frequency, and the OTA integrates that vctrl. The unity-gain frequency is

f_u = (gm / (2 pi C)) x (dI/dtrim x df/dI) / |Kvco|

with gm the OTA's transconductance, C the capacitance of the trim node, dI/dtrim the slope of the ring source current at balance, df/dI the ring frequency's change over the trim's full range divided by the change of source current, and Kvco the band's slope at vpre. The bench computes it from the cell's operating points and the band tables at each end of -40 to 125 C and prints the largest over the bands near 4.0 to 4.8 GHz. The project row track_unity holds it at or below 200 kHz, 1/100 of the least closed-loop bandwidth after gain calibration (20 MHz), and the runs below give 66 to 133 kHz.

The model omits the path. At about 1/150 of the loop bandwidth or less, it changes the closed-loop response to a phase step by well under 1 %. During band search and gain calibration pre holds trim at vpre, so the counts see the nominal ring. After the loop is released the OTA can move trim by at most its tail current over C (about 7 mV/us), which moves the ring by under 0.5 % in the 0.3 us of acquisition that the cold-start and relock runs hold, and the loop takes that up with a few mV of vctrl.

## Bench

The vco bench's row lock_over_temperature now judges the loop with the tracking path. At each end of -40 to 125 C that is not the corner's own temperature, one deck runs the bands near 4.0 to 4.8 GHz at three vctrl points with the cell off, then every band at vpre with trim forced to vss, then every band at vpre with trim forced to vdd. Two unmeasured slots follow each step of trim, because of the pass gate's pole at the ring's source gate (the decks end before the gate filter's bypass opens). At the corner's own temperature (ss at 125 C, ff at -40 C) the band table of the corner serves, and a second deck runs the trim ends alone. Forcing trim to a rail gives the same ring current as the OTA driven to saturation by 20 mV of vctrl to within 1 % of the range (track_saturation_pct), and the reach is scaled by that share.

vco_drift.awk takes both tables and both sets of trim points. A target from 4.0 to 4.8 GHz in 10 MHz steps locks at one end in the band whose frequency at vpre is nearest. At either end, vctrl returns to vpre less the OTA's systematic offset while the target lies within the trim's reach at vpre in that band. Otherwise the trim saturates and vctrl is where the band's curve, scaled by the saturated trim's ratio at vpre, meets the target. The figure drift_margin_mv is the least distance of vctrl to the usable window at both ends over every target and both directions, with no band change. The bench also prints the figure without the path (drift_untracked_margin_mv) and the share of the trim's reach used at the worst target (track_used_pct, above 100 when the trim saturates).

| figure | meaning |
|---|---|
| drift_margin_mv | least distance of vctrl to the usable window with the path |
| drift_untracked_margin_mv | the same without the path |
| track_used_pct | largest share of the trim's reach needed by a target |
| track_unity_khz | largest unity-gain frequency of the tracking loop |
| track_reach_up_pct, track_reach_down_pct | least frequency reach of the trim at vpre, either way |
| track_offset_mv | distance of the tracked vctrl from vpre (the OTA's systematic offset) |
| track_centre_pct | change of the ring source with trim at or held at vpre |
| track_saturation_pct | share of the rail-forced range that the saturated OTA reaches |

## Figures

Runs of `signoff sim signoff/tonra.toml vco --corner C -j 1` on 2026-12-20 (schematic, corner wire loads).

| figure | tt | ss | ff | ss, -40 C, 0.665 V | ff, 125 C, 0.665 V |
|---|---|---|---|---|---|
| drift_margin_mv (at least 0) | 123.6 | 110.6 | 95.2 | 110.6 | 102.8 |
| drift_untracked_margin_mv | -89.8 | -55.2 | -133.1 | -55.6 | -90.3 |
| drift_freq_pct, worst band at vpre | 6.16 | 3.96 | 8.12 | 3.59 | 6.71 |
| track_used_pct | 87.0 | 78.1 | 100.1 | 79.2 | 94.5 |
| track_unity_khz (at most 200) | 86.2 | 65.6 | 119.5 | 65.6 | 133.1 |
| track_reach_up_pct | 9.41 | 7.63 | 10.04 | 7.60 | 9.14 |
| track_reach_down_pct | 7.75 | 6.67 | 8.07 | 6.82 | 7.68 |
| track_offset_mv | 3.33 | 2.81 | 3.80 | 2.81 | 3.33 |
| track_centre_pct | 0.12 | 0.20 | 0.18 | 0.20 | 0.13 |
| vco bench time, one job (min:s) | 9:19 | 7:40 | 11:07 | 6:34 | 8:04 |

At every corner the path returns vctrl to vpre for every target, except at ff where the worst target needs 100.1 % of the trim's reach and vctrl stays within a fraction of a mV of vpre. The tables at 0.665 V that `signoff sim` also runs at tt (-40 and 125 C) and at ff (-40 C) give 111.2, 111.2 and 102.8 mV, with 90.5, 90.5 and 133.0 kHz. Every other figure that the bench prints (range, overlap, Kvco, power, the bias and its seeds, at tt, ss, ff and both crossings) is the same, digit for digit, as in the CI run of 2026-12-20.

The times are wall times of one job on the shared machine, against 9:14, 7:15 and 7:52 in the note on the second cut of the bias. The bench now runs at every corner the near bands at both trim ends at both ends of the temperature range, two to three slots a band more than before, and at ss and ff a second deck at the corner's own temperature. At ff, with eight bands near 4.0 to 4.8 GHz, that is 3.3 minutes more, above the 1.5 minutes aimed at.

## Failures found while designing

- The first steering pair had a 7-fin source mirror and 32-fin pairs at l = 42 nm. At full current the mirror's diode sat at 0.47 V of vsg at 125 C, its drain pulled the pair's common source down, and the sinking device stayed on with 8 uA, so the trim lowered the ring source by only 5.8 % at tt and 125 C and 2.2 % at ss and 125 C. benches/vco.sh run by hand at tt (2026-12-20) gave drift_margin_mv = -11.75 with the trim's downward frequency reach at 125 C of 2.7 %. The mirror went to 21 and 20 fins, the pair to 48 fins at l = 84 nm and the tail to 160 fins, which gives the table above.
- The bench's first trim points stepped trim, and switched the cell on and off, one slot before each measured window. The 2 ns pole at the ring's source gate left the ring unsettled, so the same reach read 7.8 % in one band and 5.8 % in the next at tt and -40 C. The trim points now run in blocks with two unmeasured slots after each step, and the first measured slot after a step settles within 0.01 % of ring power.
- With a 10 pF integrator, track_unity_khz was 179 kHz at ff (bench run by hand, 2026-12-20), too near the 200 kHz row. The integrator went to 15 pF.
- A cold operating point of the cell with trim forced to vss did not converge at tt, -40 C and 0.665 V (the crossing run of `signoff sim` stopped there). The bench now reaches each end of trim by a dc sweep from the balanced state.

## Not run or not met

- The OTA's offset under mismatch was first estimated at about 12 mV (one sigma) from its input pair (lvt, 4 fins, l = 168 nm) and mirrors. It is now run under every fixed seed (see the offset under mismatch, below). The steering pair's mismatch only moves the trim's balance point, which the integrator takes out.
- The noise that the steering pair and its mirror add to the vbpv node was not estimated. It enters the ring through the gate filter's 1 MHz pole, and the loop suppresses it within its bandwidth.
- The loop bench's ten-cycle run has the cell in the top level. It starts without an operating point and sets trim to vpre in its initial conditions, because a trim left at 0 V would put the ring source up to 23 % high. In the CI run of 2026-12-20 on commit c8a53a9 it corrected 92.1, 89.6 and 103.2 % of its first phase error at tt, ss and ff, and the loop drew 3.23 mW at tt (3.18 mW without the cell in a run of the same deck earlier that day). Over ten reference cycles the integrator cannot move, so these runs do not show the path tracking.
- At ff the vco bench's time rose by 3.3 minutes, more than the 1.5 minutes a corner that was aimed at (see the figures). Running the trim ends in every other band only, with the reach taken as flat between them (it varies by under 0.3 % between bands at tt), would halve the added time.
- The pdpi bench was not rerun. It does not include the cell.

## Offset under mismatch

A locked loop with the tracking path settles where the ota leaves the integrator still, which is vpre plus the ota's offset. The vco bench now finds that offset under every fixed seed applied to the tracking cell alone, from a dc sweep of vctrl around vpre with trim held at vpre (a cold operating point did not converge under seed 2 at ff), and takes the worst off the drift margin as the row lock_over_temperature_seeds. `signoff sim signoff/tonra.toml vco --corner ff` (2026-12-21, schematic, commit ee92e62's bench) gave offsets of -15.6 to 31.2 mV over the 10 seeds (seed 8 the worst) and 64.1 mV of margin against the matched 95.2 mV. Seed 8 gave 32.1 and 32.7 mV at tt and ss in the same deck outside the bench.
