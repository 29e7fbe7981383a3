# Run time of the transistor loop

The loop bench no longer runs the whole transistor loop described here. Two runs serve in its place (see the note on the two runs), and this note keeps the figures that led to them.

The loop bench (`sh benches/model.sh loop`) fits every block at the corner and then runs the whole transistor deck (circuits/tonra.sp with the modulator in d_cosim, 786 FinFETs) from the fitted preset until the phase step has settled. The figures below are from `signoff sim signoff/tonra.toml loop --corner tt` on 2026-12-20 (schematic, NFRAC 8.825), with the circuits as committed at 16:23 UTC that day. The machine was shared with five other simulation jobs, which slows a single-threaded ngspice run by an estimated 1.5 times.

| part | simulated time | CPU time |
|---|---|---|
| dc deck (bias, detector, filter) | operating points | 16 s |
| 16 band decks | 20.2 ns each (21.4 ns since the window was widened to 1.0 ns for the slowest bands at ss) | about 10 min |
| divider deck | 37 ns | about 3.5 min |
| detector transfer deck | 73 ns | about 2.5 min |
| settling run | 14 ns of bias settling, then 180 ns after the first reference edge | about 37 min |
| whole bench | | 3195 s (53.2 min) |

The settling run costs about 11 s of CPU a nanosecond, against 5.6 s for the first loop bench on a quiet machine. The run saves only the 25 vectors that the measurements read, and its time step is the 4 ps of every oscillator deck, since a longer step moves the band table's frequencies by 0.13 % (6 ps against 4 ps, band 8 at tt). The XSPICE bridges were left as they were.

## Settling

The first loop bench stopped at a fixed 200 ns. The settling run now stops at 100 ns after the first reference edge and then every 20 ns, and ends when the frequency error over the last 40 reference cycles is no lower than over the 40 cycles that end 20 ns earlier, with a limit of 400 ns. At tt the errors at the successive checks were 655, 141, 102, 64 and 84 kHz, so the run ended 180 ns after the edge. At ss they were 3094, 314, 200, 143, 133, 113, 82, 55 and 69 kHz, and the run ended at 260 ns.

| figure | tt | ss |
|---|---|---|
| freq_error_khz (last 40 reference cycles) | 17.9 | 50.2 |
| phase_error_ps | 12.8 | 12.6 |
| phase_offset_ps | -48.8 | 35.7 |
| residue_pp_ps | 221.8 | 221.9 |
| power_mw | 2.96 | 2.65 |
| band, gain code (the model's cold start) | 9, 4 | 12, 6 |
| first phase error after the step (step_ps) | 230 | 336 |
| settling after the first reference edge (ns) | 180 | 260 |
| agreement_pct (model against transistors) | 70.7 | 76.9 |
| cpu_s | 3195 | 3589 |

The ss run was made with `--out` in its own folder at the same time as the tt run. The ff loop was not run, because a run takes about an hour of wall time on the shared machine and the session had no hour left.

The whole bench takes 53 CPU minutes at tt and 60 at ss, above the 30 minutes a corner beyond which the specification's two-run substitute (a behavioural settling run plus ten reference cycles on transistors) serves in place of the whole transistor loop. The fits alone take about 16 minutes of it, and the settling run about 37. A run to the 400 ns limit would take about 90 minutes.

## Start of the settling run

The step was meant to be 100 ps, but the first reference edge found the feedback 230 ps late. The reference is placed at 12 ns from the last FBA edge before it, assuming the feedback keeps its period over the next two cycles. The bias starts from zero (the TSPC flops leave ngspice no operating point, so the run starts with `uic`) and was still settling at 12 ns. The oscillator ran at 4.15 GHz over 10 to 12 ns and 4.29 GHz over 12 to 14 ns against 4.4125 GHz, so the feedback period grew over those two cycles, and the loop then overshot to 4.51 GHz at 20 ns before it settled near 40 ns. The same transient is why the first 40-cycle window after the edge read 15.4 MHz. The model starts in lock at the preset, which is the main reason for the 70.7 % disagreement: its phase error falls from 245 ps to 49 ps in the first reference cycle, while the transistor loop takes about seven cycles. Holding the reference longer does not mend this, because the detector's offset current (-10 uA at tt) then moves C1 by about 0.3 mV a nanosecond. A step applied to a loop that has first locked with the reference running (an `alter` of the reference's delay by the step) would match the model's start, at the cost of the locking time.
