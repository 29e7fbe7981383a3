# ADC sampling load

The driver's output carries the ADC's 50 fF sampling load, which is the subcircuit adc_load in benches/decks/adc_load.sp. Every deck that drives the ADC clock includes it: the ring deck benches/decks/ring.sp, and through it the band and coarse decks of the model, loop and spur benches and the model bench's sensitivity deck, the whole-top deck of the loop bench's ten-cycle run and of the spur bench's cross-check, and the three decks of the driver bench. The load is 50 fF times cap_scale, because the specification gives every capacitor a ±20 % spread over corners and the sampling capacitor is no exception. At tt cap_scale is 1, and the load is 50 fF to round-off (see Round-off at tt below).

## Cause

ring.sp and the whole-top deck wrote a fixed 50 fF, while the driver bench wrote 50 fF times cap_scale. At ss and at the two crossings with the passives at +20 % the driver saw 60 fF in its own bench and 50 fF in the loop decks, and at ff and the two crossings with the passives at -20 % it saw 40 fF and 50 fF.

## Rows that move

| bench | rows | where the load changed |
|---|---|---|
| driver | driver_edge, driver_duty | nowhere, the bench already scaled the load |
| model | bandwidth_low, bandwidth_high, phase_margin, cold_start, relock, jitter, jitter_stretch | ss (60 fF), ff (40 fF) and the four crossings, tt by round-off |
| loop | lock_tt, lock, lock_phase, model_agreement, power_analog and the five ten_cycle rows | ss and ff, tt by round-off |
| spur | spur_500m, spur_1g | ss and ff, tt by round-off |
| vco, pdpi, div, logic | none | their decks carry no sampling load |

The moves are expected to be small, because the ring behind the driver hardly sees the load. In an ad hoc copy of the loop bench's coarse ring deck (benches/lock.sh through ring.sp, on the driver bench's ss header and netlist) band 8 at code 1 ran at 3.540654 GHz with both 50 fF and 60 fF. In copies of the driver bench's coarse deck it moved by less than 1e-8 at ss (60 fF against 50 fF) and by 4.7e-6 at ff (4.842642 GHz with 40 fF against 4.842619 GHz with 50 fF). These decks were run on commit 18daae6, schematic. The coarse code, band and fitted oscillator of each bench should therefore stay where they were, and the rows move only through the driver's own current and edges. The model, loop and spur benches were not run again here.

## Driver bench

`signoff sim signoff/tonra.toml driver --corner C -j 1 --out build/runs/driver_C` on commit 18daae6, schematic:

| corner | coarse code | transition (ps) | duty (%) | power (mW) | cpu_s |
|---|---|---|---|---|---|
| tt | 1 | 11.22 | 51.04 | 0.2229 | 73.8 |
| ss | 2 | 19.35 | 51.47 | 0.2201 | 70.8 |
| ff | 0 | 6.66 | 50.53 | 0.2273 | 75.0 |

These are the release run's figures (11.2, 19.4 and 6.7 ps, 51.0, 51.5 and 50.5 %), as expected, since the driver bench's load did not change.

## Round-off at tt

The loop bench at tt moved although the load there is still 50 fF. The value of the parameter expression differs from the literal 50f only by round-off. In ad hoc copies of the coarse ring deck at tt (benches/lock.sh through ring.sp, commit 73544da, schematic) the expression written in line and the subcircuit gave identical waveforms, both up to 16 nV off the literal's on ck, and the ring ran at 4.134171 GHz in all three. The whole loop's settling amplifies this. The release commit in a clean export (`git archive 6e5beac`) gave the release run's figures again, so the moves below come from the load's round-off and not from the machine.

`NFRAC=8.825 signoff sim signoff/tonra.toml loop --corner tt -j 1 --out build/runs/loop_tt`, schematic:

| figure | commit 6e5beac (export) | commit 73544da |
|---|---|---|
| lock_tt, lock (kHz) | 10.295 | 1.993 |
| lock_phase (ps) | 13.647 | 13.380 |
| model_agreement (%) | 4.767 | 5.116 |
| power_analog (mW) | 3.262938 | 3.262919 |
| ten_cycle_count (periods) | 0.41197 | 0.41246 |
| ten_cycle_correction (%) | 93.63 | 93.68 |
| ten_cycle_agreement (%) | 11.686 | 11.709 |
| ten_cycle_step (ps) | 106.296 | 106.170 |
| ten_cycle_bypass (V) | 3.934e-7 | 3.926e-7 |

Every row stays met with a wide margin. The lock figure, the frequency error over the last 40 reference cycles, moves by 8 kHz on round-off alone, which is its numerical floor in this bench against the 500 kHz limit.
