# Model

The model is an event-driven C++17 simulator of the whole loop around the Verilated `tonra_logic`. Each analog block is reduced to the few equations below, with parameters fitted at one corner by the model bench, and the logic runs as its own RTL. The model computes the rows that transistors can't reach in CI time (bandwidth, phase margin, cold start, relock) and the phase-step response that is compared with the transistor loop. It is built by CMake as `build/bin/tonra-model`, with the logic bench as `build/bin/tonra-logic-bench`.

## Blocks

| block | file | state |
|---|---|---|
| reference | model/reference.cpp | edge times, outages, phase moves |
| detector and interpolator | model/detector.cpp | none (current from the present levels) |
| filter | model/filter.cpp | vctrl, voltage on C1 |
| oscillator | model/oscillator.cpp | phase, vs, gate filter |
| divider and WREG | model/divider.cpp, model/loop.cpp | count, modulus, weight register |
| counter | model/counter.cpp | ck edges since the window opened, the ring's phase at its ends |
| logic | model/control.cpp | Verilated tonra_logic |
| loop | model/loop.cpp | event queue, records |

### Reference

The reference is a 50 % square wave whose cycle k rises at t0 + k Tref. An outage removes N rising edges. Stuck high keeps the last rising edge and holds the level high until the falling edge that follows the missing cycles. Stuck low holds the level low from the last falling edge to the next rising edge. A move shifts every later edge by a given time. The logic's refclk is the reference itself, so the reference domain stops during an outage, as it does in silicon.

### Detector and interpolator

Unit j of the 16 takes FBB when j < w and FBA otherwise, w being the weight held in WREG. The net current into the filter is

i = I3 g(c) (1/2 - n/16) + Ioff g(c)

where I3 is the total tail current at gain code 3 (pd_current), g(c) the ratio of code c to code 3, n the number of units whose feedback differs from the reference, and Ioff the offset at quadrature. The mean is therefore +I/2 in phase, zero at quadrature and -I/2 in anti-phase, a slope of -I/pi per radian, and the model covers cycle slips because the XOR has no frequency acquisition of its own. The INL table delays both feedback edges seen by the detector by inl(w) Tvco/16, which moves the interpolated edge by inl(w) LSB. While pre is high the current is pd_parked, and with en low it is zero. The current is also cut when vctrl has reached vdd (sourcing) or ground (sinking), because the sources have no headroom there.

### Filter

R and C1 in series and C2 in shunt on vctrl make a two-state linear network. With the current constant between events it advances in closed form, exp(A t) and its integral by Sylvester's formula over the two real eigenvalues. Without the preset the difference d = vctrl - v(C1) relaxes with tau = R C1 C2 / (C1 + C2) toward I R C1 / (C1 + C2), and the total charge rises as I t. While pre is high the node of C1 is pulled to the psel voltage through preset_r, and vctrl follows it through R. The psel voltage is vpre, or cal_step up and down at the present gain code, and zero while the bias is off.

### Oscillator

vs follows vctrl through the first-order VS pole, tau = 1/(2 pi vs_pole), with vctrl taken as a ramp over each step. The frequency is f(band, vs), linear between the band table's points, extended linearly beyond its ends and never below 100 MHz. The phase integrates f by the trapezoidal rule, and a rising edge falls where the phase reaches one, found from the quadratic phase within the step. The ring starts vco_start after en rises and stops when en falls.

The band table holds the ring at one coarse code, coarse_code. At another code C the table is scaled by R(C, band), the ratio of the coarse point of code C to that of coarse_code at the same band. R is interpolated linearly in its logarithm over the band index between those of bands 0, 8 and 15 that have points at both codes, and holds beyond the outer ones, so a ratio given at band 8 alone holds at every band. Kvco takes the same scale. A code with no point at band 8, or whose band 8 lacks coarse_code's own point, cannot be used, and the oscillator then stops the run with an error. The ring and the counter run at the code that the logic drives. A new code takes effect at once, with no settling of its own, because the logic sets it at the end of the coarse window while the loop is parked (pre high), when the gate filter's bypass holds the filter's node at vbpv. The ring then follows the code through the VS pole alone (about 1 ns), inside the 8-cycle settle before band search's first count.

The band table is measured with pre high, where the gate filter's bypass ties the fixed source's gate to vbpv. Once pre falls the gate settles to its leakage offset through the filter and the ring slows. The oscillator carries the share g of that step, 0 while pre is high and rising as 1 - exp(-t/tau) while en is high and pre is low, and the ring runs at f(band, vs) (1 - s g) with s and tau from the gate_filter line. A ring placed in lock by the step commands starts with g at 1. Without the line s is 0. The model bench fits s and tau on transistors at its lock point and writes the line before the figures. The note on gate-filter settling in the model gives the fits and the effect on the cold start and relock.

### Divider, weight register and counter

The divider counts rising ring edges. The edge that ends a cycle of modulus M places the feedback edges.

| edge | time |
|---|---|
| FBA rising | E + d_FBA(M) |
| FBB rising | FBA + Tvco + skew, with skew = d_FBB - d_FBA - 1/div_frequency |
| FBC rising | FBB + d_FBC - d_FBB |
| falling edges | the rising edge plus half x Tvco/2 |

Tvco is the ring period of the moment, so FBB stays one period after FBA at any frequency. Without div_frequency the skew is taken as zero. The modulus and high time for the next cycle are those that the logic presents when the cycle ends, which holds the divider's contract that codes set after FBC edge k serve cycle k + 1. WREG takes the logic's weights on the falling FBC edge.

The counter counts the ring's rising edges N_ck while cnt_en is high, holds when it falls, and clears when it rises. ckb rises as the ring's phase passes one half, so the count of ckb edges follows from the phase at the window's ends,

N_ckb = N_ck + [phase at the end >= 1/2] - [phase at the start >= 1/2],

and the counter gives fcnt's outputs q = ceil(N_ck / 2) mod 1024, qp = N_ck mod 2, rb1 = ceil(N_ckb / 2) mod 2 and rb0 = N_ckb mod 2. Before the half-period count the model took q as floor(N_ck / 2), which reads half a count below fcnt on average.

### Logic

The adapter drives refclk, fbc, count, qp, rb and the register port of the Verilated `tonra_logic` and reads its outputs. Verilator starts every flop at zero, the reset synchronizers' outputs among them, so a falling rst_n alone would reset no flop behind them. The adapter therefore runs both clocks with rst_n high for three cycles before it lowers rst_n, and the logic leaves construction in its reset state. A register write is presented before a rising refclk edge and taken down after it, and the port otherwise selects STATUS. The counter's outputs are refreshed before every refclk edge. track_hold is read with the other outputs and drives nothing, because the model has no tracking path (see Not modelled). For the phase-step command the logic is replaced by the Verilated `tonra_modulator` alone, with the band and gain held and the detector live.

### Event loop

Events are reference edges, ring edges, the detector's FBA and FBB edges, FBC edges and the start of the ring. Between events the loop advances in steps of at most 20 ps, so that vs and the ring phase follow vctrl closely. The oscillator's phase is sampled once per reference period for the frequency measurements. A run stops with an error when it exceeds its count of events (50 million by default).

## Linearised loop

The open-loop gain is

L(s) = (I/pi) Z(s) (2 pi |Kvco| / s) / N x exp(-s Td) / (1 + s / (2 pi f_vs))

with Z(s) = (R + 1/(s C1)) || 1/(s C2), I the detector current at the calibrated code, Kvco the band table's slope at the lock point, N = NFRAC, Td = Tref/4 the detector's averaging delay and f_vs the VS pole. The bandwidth is the first frequency at which |L/(1 + L)| falls below 1/sqrt(2), and the phase margin is 180 deg plus the unwrapped phase of L at |L| = 1. Both are found on a log grid of 400 points a decade from 1 kHz and refined by bisection.

## Parameter file

The model bench writes the file at each corner. It is text with one item a line, `#` starts a comment, and numbers are in SI units without ngspice's suffixes. A missing key, a number that does not parse, a repeated key, an incomplete table or a band with fewer than 5 points or short of the usable window is an error.

| line | meaning |
|---|---|
| `corner NAME` | tt, ss or ff |
| `vdd V`, `temp C`, `fref HZ` | the corner |
| `filter R C1 C2` | ohm, F, F, from the netlist with the corner's scales |
| `band B VCTRL FREQ` | frequency of band B at vctrl, at least 5 points a band across the usable window |
| `vs_pole HZ` | pole of the oscillator's control path |
| `vco_start S` | time from en to the ring's first full-swing cycle |
| `window LOW HIGH` | usable control window, V |
| `pd_current A` | total detector tail current at gain code 3 |
| `pd_gain_ratio CODE RATIO` | current at CODE over that at code 3, 8 lines, 1 at code 3 |
| `pd_offset A` | mean current into the filter at quadrature, code 3 |
| `pd_inl CODE LSB` | interpolator INL for codes 0 to 16 |
| `pd_parked A` | mean current into the filter with the detector parked |
| `preset_r OHM` | resistance of the preset from the psel voltage to C1 |
| `vpre V` | psel 00 |
| `cal_step CODE UP DOWN` | psel 01 and 10 at each gain code, 8 lines |
| `div_delay MOD FBA FBB FBC` | delays from the ring edge that ends the count, MOD 8, 9 and 10 |
| `div_frequency HZ` | ring frequency of the div_delay fit (optional, sets the FBB skew) |
| `fcnt_divide 2` | the counter counts ck/2 |
| `coarse_code C` | coarse code at which the band lines were measured (optional, 1 by default) |
| `coarse C B VCTRL FREQ` | frequency of band B at code C and vctrl, at vpre, for band 8 and optionally bands 0 and 15 (one vctrl a band) |
| `gate_filter STEP TAU` | share of frequency by which the ring slows once the gate filter settles after pre falls, and its time constant in s (optional, no settling by default) |

tests/cases/tonra_tt.params is the typical set that the logic bench reads. It was written by the model bench at tt, and its first line names that run. Its coarse lines are band 8 at vpre at every code, measured by the same run. The logic bench's own test reads a frozen copy of an earlier typical set, tests/cases/logic_known.params, so that a new fit does not move its known answers. tests/cases/crossing_synthetic_slow.params stands in for a crossing in that test. It is made by tests/model/synthetic_crossing.sh from the frozen set with the ring at 0.66 of its speed at every code and the band table moved to code 3, which the logic chooses there. The model's unit tests read their own copy, tests/cases/model_known.txt, whose numbers their known answers are tied to, so that a new fit does not move them.

## Command

| command | prints |
|---|---|
| `tonra-model figures PARAMS` | bandwidth_min_mhz, bandwidth_max_mhz, phase_margin_deg, cold_start_us, relock_ns, and the band, coarse code, gain, lock point and per-point figures of each word |
| `tonra-model run PARAMS --nfrac X --event E [--trace FILE]` | the event's figures, locked, band, coarse and gain at the end of the run, and a short trace (lines starting `trace:`) |
| `tonra-model step PARAMS --nfrac X --band B --gain G [--coarse C] --vctrl V --step-ps P --cycles N --trace FILE [--lock-cycles L --baseline K]` | cycles, first_error_ps, last_error_ps; the trace has one line `cycle time_s phase_error_s` a reference cycle; the coarse code is coarse_code unless given |
| `tonra-model response PARAMS --nfrac X --band B --gain G [--coarse C] --vctrl V` | bandwidth_mhz, phase_margin_deg and kvco_ghz_per_v of the linearised loop at codes given by hand, for a state that the figures command does not reach, such as a calibration made at another temperature |
| `tonra-model coarse FILE` | coarse_code and coarse_count, the code that the Verilated logic chooses from reset and the count of its coarse window, with the ring at FILE's points for the band and code the logic drives; FILE holds `fref`, an optional `coarse_code` and `coarse` lines, the line of code 1 at band 8 among them |
| `tonra-model compare MODEL_TRACE TRANSISTOR_TRACE --step-ps P [--baseline K]` | agreement_pct, worst_cycle, cycles |
| `tonra-model fit-params --bands FILE --transfer FILE --dc FILE --divider FILE --resistance OHM --c1 F --c2 F --target HZ --corner C --vdd V --temp T --fref HZ --vs-pole HZ --vco-start S --window-low V --window-high V --div-ghz F --comment TEXT --out PARAMS` | nothing; it writes the parameter file from the model bench's tables, and no file when a table is missing or garbled or the transfer rises with the weight |
| `tonra-model preset --bands FILE --target HZ --band B` | band, vctrl and vs of the target in band B, linear between the fitted points |
| `tonra-model preset --bands FILE --target HZ --nearest VPRE` | the same in the band whose frequency at VPRE is nearest the target |
| `tonra-model netlist-value NETLIST SUBCKT NAME --scale S` | value, of an R or C in SUBCKT written as `{VALUE*res_scale}` or `{VALUE*cap_scale}`, times S |
| `tonra-model pwl-table --bands FILE --band B --target HZ` | the band's vctrl and frequency offset pairs, each led by a comma, for a pwl() source |
| `tonra-model fba-cycles --divider FILE --target HZ` | fba_cycles, the FBA delay at modulus 8 in periods of the target |
| `tonra-model correction TRACE --cycles N` | correction_pct, the share of the phase error of cycle 0 in a trace that is gone by cycle N - 1 |
| `tonra-model jitter PARAMS NOISE [--length S] [--words LIST] [--spectrum FILE]` | jitter_ps and the figures of the jitter estimate (see Jitter); exit status 3 when a word's cold start never settled |

The exit status is 0 on success, 1 when a figure can't be made (no lock, no settling, event limit) and 2 on bad input or usage. figures exits 3 when it gave up on a cold start or a relock, after every figure has been printed (see below).

The output is within 500 kHz when the mean frequency over the 64 reference cycles ending at a sample (the logic's own lock window, 128 ns) lies within 500 kHz of NFRAC x fref, and it has settled at the first such sample after which every sample stays within it to the end of the run. The time is the end of that window, so it is late by up to the window's length. A shorter window is not used because the interpolator's INL makes a slow phase wander at words near an integer. At NFRAC 8.0135 with a fitted tt INL table of 0.18 LSB, a 16-cycle window reads up to 370 kHz of frequency error in lock, which is a fractional spur and belongs to the jitter row. The run must hold it for at least 0.5 us after a cold start and 0.3 us after a relock, or the figure fails. A run starts with rst_n released at time zero, and NFRAC and CONTROL (run and pi_en) are written on the fifth and sixth rising refclk edges, after the reset synchronizer.

figures runs a cold start at NFRAC 8.0, 8.5, 8.825, 9.0 and 9.6 and at the vpre word of every band that lies between 8.0 and 9.6, each for 4 us. For each it reads the band and gain that the logic chose and the lock point (the mean voltage on C1 over the last 100 ns), and judges the linear loop there and at both ends of the usable window in the same band and gain, wherever the word at that end lies between 8.0 and 9.6. cold_start_us is the slowest word. relock_ns is the worse of two runs at 8.825 that lock for 3 us and then lose 20 reference cycles stuck high or stuck low, measured from the reference's first edge after the outage.

A cold start or relock that never settles is printed at the simulated time at which it was given up, the end of its run (4 us after reset for a cold start, 1.5 us after the reference's return for a relock, and 3 us after reset for a relock that found no lock before the outage). These times lie beyond the limits of cold_start_us and relock_ns, so the row fails on its figure. A line before the figure names the attempt and the reason (for example `relock with the reference stuck high did not settle: the output holds its target for only 126.000000 ns; relock_high_ns is the 1500 ns at which it was given up`). A word whose cold start was given up has no band, gain or response figures, and the bandwidth and margin rows are taken over the other words. They are left out when no word settled. The command goes on to the other words and the relocks and then exits 3. The model bench takes status 3 as figures made and goes on, and any other non-zero status stops it.

The events of run are coldstart, refloss:N (both stuck levels), step:PS (the reference moved PS earlier after 3 us of lock, so the feedback is late by PS) and nfrac:VALUE (a write of NFRAC after 3 us of lock, timed from the write). locked, band, gain and the trace file come from the run that was made. For refloss:N, which makes two runs, they come from the one with the later relock, whose time relock_ns gives. The `make model CORNER=C NFRAC=X EVENT=E` target checks its arguments and runs the model bench at that corner, which fits the blocks and calls this command.

## Phase-step comparison

The per-cycle phase error of reference cycle k is

e(k) = t(FBA) + (w/16) (t(FBB) - t(FBA)) - t(ref, k) - Tref/4

for the feedback edge nearest a quarter period after the rising reference edge k.

The loop bench compares a step from lock. Both the model (`step` with `--lock-cycles L --baseline K`) and the settling run start at the same codes and vctrl with the first FBA edge at quadrature, run L reference cycles, and then move the reference P early in the middle of its high half, so that the feedback is late by P from the next edge on. Each trace starts K cycles before that edge, which is cycle K. The agreement is the largest |(e_model(k) - m_model) - (e_run(k) - m_run)| over the cycles from K on that both traces hold, as a percentage of |P|, where m is each trace's own mean over cycles 0 to K - 1. The means take out the static phase offset of each, which the step response does not depend on. The comparison is symmetric in its two traces, fewer than 8 compared cycles is an error, and so is a trace that lacks one of its baseline cycles.

Without `--lock-cycles`, the step command starts the loop at the given codes and vctrl with vs at vctrl, the modulator out of reset (weight 0), and the ring phased so that the first FBA lands P after quadrature. Cycle 0 is the first rising reference edge. The detector is live from time zero, as on transistors, so e(0) carries a few picoseconds of the start besides the step. The ten-cycle run on transistors is compared this way, with no baseline.

## Known-answer tests

Each test in tests/model/ is a ctest.

| test | known answer |
|---|---|
| model_linear | the first loop of the design review (320 uA, 2.2 kOhm, 16 pF, 0.5 pF, 1 GHz/V, Kpd = I/pi per radian, N = 8.825) gives 34.1 MHz and 70.2 deg as a plain type-II loop and 42.7 MHz and 60.2 deg with a 0.5 ns averaging delay and a VS pole at 250 MHz, each within 0.05, crossover 24.7 MHz; the planned loop of the PD-PI first cut (192 uA, 1.6 kOhm, 35 pF, 1.2 pF, 1.5 GHz/V, Tref/4, 250 MHz) gives 29.4, 26.3 and 23.7 MHz at N = 8.0, 8.8 and 9.6, and 16.1 MHz, 62.8 deg and 1.2 dB of peaking at 8.8 |
| model_filter | a current step from rest against the analytic charge and R-C1 relaxation within 1 nV, one long step equal to a thousand short ones, the preset's time constant near preset_r (C1 + C2) |
| model_detector | mean current +I/2, 0, -I/2 at 0, Tref/4 and Tref/2, slope -I/pi per radian, weights 8 and 16 move quadrature by half and one ring period, offset and gain ratio scaling, INL shift sign |
| model_oscillator | table interpolation and extrapolation, the floor, edges exactly 1/f apart at constant vctrl, vs at 1 - 1/e of a step after one time constant, a vanishing step leaving vs in place; with code 3 at 1.2, 1.3 and 1.5 times code 1 at bands 0, 8 and 15, the ratio at bands 4 and 12 from the log-linear rule, frequency and Kvco at band 8 scaled by 1.3, edges 1/(1.3 f) apart, a table at code 3 read at code 1 divided by 1.3, and codes without points failing; with a gate filter of 1 % and 200 ns, the state at 1 - 1/e after one time constant with the phase its integral, a bypassed state cleared in one step, a settled gate 1 % slow, no change without the line, and a step beyond 5 %, a missing value or a zero time constant failing |
| model_blocks | 20 missing rising edges for either stuck level, levels during the outage and the return edge, the counter's q, qp and rb with the window opened and closed on either side of the half period (567 ck edges from phase 0.7 to 0.2 read q 284, qp 1, rb 10 and 566 ckb edges, and 564 from 0.1 to 0.6 read q 282, qp 0, rb 11), its hold and clear, moduli taken from the previous cycle's code, FBA delay and the FBB spacing with skew |
| model_compare | a 3 ps gap at one cycle of a 20 ps step reads 15 % in both orders, an inverted response 200 %, identical traces 0 %; against a 10-cycle baseline, traces 30 ps apart in offset agree exactly (150 % without it) and the 3 ps gap reads 15 % in both orders; too few shared cycles, a zero step, a negative baseline, a missing baseline cycle, a garbled, unordered, empty or missing trace fail |
| model_parameters | the typical set reads back, with coarse_code 1 and no coarse points, and coarse lines read back; a missing file, key, gain code or INL code, an ngspice suffix, a word, a negative capacitor, a counter divide other than 2, an unknown corner, a band with no points, a band short of the window, a coarse point given twice, at another vctrl than its band's, of code 4 or short of a value, coarse_code given twice or out of range, a garbled and an empty file fail |
| model_step | the response to +20 and -20 ps steps starts at the step within 0.5 ps against the run with no step, overshoots less than 30 %, is within 30 % after 40 cycles and 5 % after 200, and the locked mean error equals the offset's shift less that of the high time round(NFRAC) Tvco/2; from 100 cycles of lock the same steps appear at the first moved edge within 1.5 ps (the loop has acted for a quarter period), with the same decay, and a lock no longer than its baseline fails |
| model_noise | kicks on a synthetic ring of known sensitivity give it back within 2e-3 of its amplitude; a sine sensitivity h1 sin gives h1^2 S_w / 2 and no flicker term, an offset h0 gives h0^2 K, and the free-running phase noise meets the oscillator tutorial's Gamma_rms^2 S / (2 qmax^2 dw^2) within 1 %; a device between two nodes that move alike adds nothing, between a node and its mirror four times as much; white detector current through a plain type-II loop gives S B / (2 I fref)^2 with B = (wn / 2)(zeta + 1 / (4 zeta)), white ring noise gives W / (8 zeta wn), divider jitter 2 sigma^2 B / fref, each within 1 %; a phase modulation of 0.01 rad at 1.2345 MHz gives a line of 20 log10(0.005) dBc within 0.1 dB and 0.01 / sqrt(2) rad rms within 1 %, while 150 MHz and 1 kHz tones add under 1e-3 of their variance; the loop's answer to a slow 1 ps move of the interpolated edge cancels a ring timing equal to it and doubles one of the other sign; a unit 16 % strong gives its known INL; the worst is picked in both orders; a missing, garbled or short noise file and detector states that miss part of the cycle fail |
| model_command | figures prints its five rows, and run locks from a cold start. On tests/cases/model_relock_fails.txt (C1 2.2 pF, C2 3.6 pF) figures exits 3 with both relocks and relock_ns at 1500 ns, a line for each, and the other rows printed, and on tests/cases/model_cold_start_fails.txt (C1 1.2 pF) with four words and cold_start_us at 4 us, no response figures for those words, and the relocks printed, neither with anything on stderr. After refloss:20 at 8.825 and nfrac:9.4, run prints locked 1 with the band and gain that a cold start at the final word picks (bands 9 and 11 on the test set; 9.3 lies within a count of a tie between bands 10 and 11, so its band depends on the ring's phase at each window), and its trace runs past the relock. compare gives 15 % for a 3 ps gap in a 20 ps step in both orders, a step trace agrees with itself, and bad words, events, files and bands exit 2 |
| model_coarse_command | tonra-model coarse gives codes 3, 2, 2, 1, 1 and 0 at counts 101, 102, 121, 122, 145 and 146 exactly (each ring at f x 32 ns a quarter count below the middle of fcnt's bin, which ceil(N_ck / 2) reads as the same count from any phase), and code 3 at count 92 or 93 from the synthetic crossing's points; a ring too slow for the ring check exits 1; a garbled file, one without the point of code 1 at band 8, a missing file, a parameter file and no file exit 2 |
| logic_bench | tonra-logic-bench on the typical set and the synthetic crossing: no failures in 26 cases, coarse code 1 at tt and 3 on the crossing, the coarse override and band midpoint cases passing, gain code 4 with I x R at 0.70 of nominal, and gain_error_worst_pct the largest loop-gain error of the case lines; with the crossing's coarse_code changed to 2 every one of its 9 words is missed for the code; a missing or garbled crossing file exits 2 |
| crossing_params | scripts/crossing_params.sh on a run folder at the slow and cold crossing gives three comment lines with the script, the crossing, the run's command, commit and date and the header's point, then the parameter file whole; a run without cpu_s or without its record, no parameter file or two, a file at another temperature than its header, one short of a calibration step or a coarse point, and a missing folder fail |
| model_jitter_command | tonra-model jitter exits 2 with no jitter figure on a missing, garbled or short noise file, a noise file missing, a bad word or a run length out of range; on the set with C1 at 1.2 pF and a cut tt noise file, word 9.6 never locks and is printed with its reason above 1 ns as jitter_ps, in both orders of the words, while 8.0 keeps its figure and the breakdown, with exit 3 and nothing on stderr, and exit 0 on the stable set |

## Logic bench

benches/logic.sh runs `tonra-logic-bench tests/cases/tonra_tt.params CROSSING...`, which closes the logic's loops around the model and checks each case, then runs the Icarus reset test (benches/logic_reset.sh) and passes on its reset_unknowns line. The crossing sets are every other tests/cases/tonra_*.params (slow_cold, fast_hot, ss_passives_low and ff_passives_high), and each adds one case. Each is the fitted parameter file of a model bench run at its crossing, whole, so its detector current, gain ratios, INL, calibration steps, band table and coarse points are the crossing's own. `make crossing-set-cold` (and -hot, -low, -high) runs the model bench at the crossing into build/crossings/model/NAME with a run record and then writes the set with scripts/crossing_params.sh, whose first comment lines name the script, the run's command and commit, and the point of the run's header. The script refuses a run that stopped before its figures, one without its record, and a file at another point than its header or short of a coarse point or calibration step. The bench also checks that the vco in the netlist has the 15 band lines that the logic drives. It prints `failures` (missed checks over all cases), `cases` and `gain_error_worst_pct`, and one line per case on stderr. gain_error_worst_pct is the largest loop-gain error of the calibrated cases whose wanted code lies in range, D x I(code) / I(3) against CAL_DESIGN x NFRAC, with D = 2 (f_down - f_up) x 136 / fref from the set's own calibration steps at code 3 and I(code) from its pd_gain_ratio lines. Each of those cases prints its D, the logic's D from COUNT and its loop gain. Each case below but the crossings varies the typical set.

| case | checks |
|---|---|
| cold start at NFRAC 8.0, 8.825 and 9.6 | settled within 2 us, a coarse window run and the code of the set's coarse_code chosen, the nearest band at vpre at that code, the gain code that the calibration difference asks for, lock asserted and held, no flags, lock point inside the window |
| band search across every band boundary | words a quarter, a half and three quarters of the way between adjacent bands' vpre frequencies, within 8.0 to 9.6: the nearest band (either within two counts) and a clean lock at each |
| target beyond band 0 (NFRAC 8.0) and beyond band 15 (NFRAC 9.6) | every band scaled so that the end band misses the target by 10 % over the window, the coarse code held at coarse_code by its override: the band error flag of that end only, band 0 or 15, fault state, no lock ever, detector parked |
| 20 missing reference cycles, stuck high and stuck low | relock state entered, no band search, band and gain kept, lock regained and held, frequency within 400 ns |
| tracking hold through an outage | track_hold high in band search and low in lock at 8.825, then 20 cycles stuck low: pre rises, track_hold stays low (read every 0.25 ns up to 1 us after the return), relock |
| write of NFRAC 9.6 while locked at 8.0 | band search restarted, the coarse code kept, a new and nearest band, clean lock at the new word |
| relock that times out | locked at 8.825, the bands made faster during the outage so that the kept band stays 3 % above the target even with vctrl at the supply: relock state, time-out flag, band search, the coarse code kept, a slower nearest band, lock |
| gain calibration with I x R at 0.7, 1.45 and 0.4 of nominal | the code that the difference D = 2 (f_down - f_up) x 136 / fref asks for with CAL_DESIGN 14.45 (either neighbour within 0.1 of a boundary), the range flag exactly when the wanted code lies outside 0 to 7 |
| register read-back | reset values with coarse code 1, read-back of NFRAC and CONTROL, writes to STATUS and COUNT ignored, unused addresses read zero, band, gain and coarse overrides on the outputs and the coarse override in STATUS, COUNT after a window |
| band override at the nearest band | 8.825 with the band that search would pick set by override: a clean lock held to 12 us, band kept, no lock-loss flag |
| loop railed under band override | the coarse override at coarse_code, the same band with every band scaled so that its frequency at vctrl = 0 lies 0.1 % below the target, which leaves the mean error near 0.3 %, inside the lock detector's two counts: lock asserted and dropped at least four times, the lock-loss flag, the fault state within 20 us, pre and track_hold high |
| interpolator off at 9.0 and 8.825 | no weight ever high; at 9.0 a clean lock with no phase residue, at 8.825 a residue above half a ring period and the mean frequency within 500 kHz over 1 us |
| lock held at 8.825, 8.0005 and 9.5999 | lock within 2.5 us held to 5 us, residue within 2.5 LSB |
| lock dropped on a slip | the reference moved by 0.45 Tref in lock drops lock without a relock, and lock returns |
| coarse override at code 2 | 8.825 with CONTROL[13:11] set to code 2: no coarse window, code 2 in STATUS from the start and on the ring, the nearest band at code 2, a clean lock |
| band midpoint at coarse code 2 | every band scaled so that band 8 at vpre reads 3.5 GHz at code 1 (a count of 112, in the middle of code 2's bin), and the target at the midpoint of the two adjacent bands' vpre frequencies at code 2 that lies nearest NFRAC 8.8: a coarse window at code 1, code 2 in STATUS and on the ring after it, one of the two bracketing bands kept, settled within 2 us, a clean lock |
| crossing | a crossing's own set, cold starts at 9 words from 8.0 to 9.6 (4.0 to 4.8 GHz): each settled within 2 us, at the coarse code that the set's coarse_code names, in the nearest band at vpre at that code, at the gain code that the set's own calibration steps ask for (either neighbour within 0.1 of a boundary), with no flag and lock held |

## Results on the fitted sets

The figures below come from `tonra-model figures` on the parameter files that the model bench wrote at each corner (`signoff sim signoff/tonra.toml model --corner C`, schematic, 2026-12-20), with GAIN_RATIO 1.16 and CAL_DESIGN 3.4 in the logic. The tt file is tests/cases/tonra_tt.params. The logic bench line is from `signoff sim signoff/tonra.toml logic --corner tt` on that file, on commit 1e8b3ad (model with the Verilated logic, reset_unknowns 0).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bandwidth_min_mhz | 20.7 | 20.4 | 22.1 | at least 18 |
| bandwidth_max_mhz | 26.9 | 24.0 | 23.7 | at most 32 |
| phase_margin_deg | 62.6 | 61.2 | 62.1 | at least 55 |
| cold_start_us | 1.68 | 1.77 | 1.65 | at most 2.0 |
| relock_ns | 293 | 341 | 241 | at most 400 |
| logic.failures, logic.cases | 0, 23 | | | 0, at least 6 |

The coarse window was added to the logic after these runs. On the tt set, `tonra-model figures` then gives cold_start_us 1.78 (1.67 to 1.78 over its words, the code 1 at every word) and relock_ns 268, with the bandwidth and margin unchanged, and the logic bench gives 0 failures in 24 cases. The window costs 74 ns of every cold start, so the ss set, which is not kept in the tree and was not rerun, should stay near 1.85 us.

Gain calibration then moved to the half-period count over 136-cycle windows, with CAL_DESIGN 14.45 (see the design note on the gain calibration's resolution). On the tt set `tonra-model figures` gives, on commit a95d546 against a build of commit e66fa91 (model, tt):

| figure | before, e66fa91 | half-period count, a95d546 |
|---|---|---|
| bandwidth_min_mhz | 21.26 | 21.44 |
| bandwidth_max_mhz | 28.80 | 28.80 |
| phase_margin_deg | 61.9 | 61.9 |
| cold_start_us | 1.772 | 1.804 |
| relock_ns | 261 | 261 |

The windows add 32 ns to every cold start. The finer count moves the code at two of the nine words, 9.6 and 9.2665, which now take code 2 where they took 1. The logic bench gives 0 failures in 28 cases (see the logic manual, section Gain calibration). The model bench was not rerun at ss and ff with the new count.

The figures run takes about 1 s of CPU and the logic bench about 5 s. The CI run's own figures are in the README.

## Jitter

The jitter row is an estimate built from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. `tonra-model jitter PARAMS NOISE` combines the random part, which is the device noise of each block carried through the linearised loop, with the fractional spurs of long noiseless runs of the event model. The model bench makes the noise file with benches/noise.sh after its fits, at the lock point of the bench's word (the band whose frequency at vpre is nearest the target, at the vctrl that reaches it), and prints the command's figures.

### Oscillator

The impulse sensitivity h(x) of the ring, the delay of the ring's edges per unit charge injected into a node at phase x of the cycle, comes from one transient of the ring with its buffer, the divider's and counter's clock loads and the driver into the 50 fF sampling load (the deck fragment benches/decks/ring.sp) at the lock point, with vbpv held at the bias's operating point and the gate filter's bypass logic held as settled after enable. The kicks start 10 ns after the ring's start, after a lead of 10 free periods whose two halves must agree in period within 3e-4, because a ring still settling reads as a sensitivity. Two kicks of 20 fC then land on vs 12 periods apart, and eight kicks of 1 fC land on each of s1p, s2p, s3p and outp, 2.5 periods apart and spread over the cycle. The ck edges are fitted with one period for the whole run and one offset between each pair of kicks, taken from the settled edges (the last period or the last third of the interval, whichever is longer, and at least 1.5 periods after the kick). The step of the offset over a kick, divided by its charge, is h at the kick's phase. The n half of the ring is taken as the p half half a period later.

The device noise comes from .noise at 8 points of the cycle. A second deck holds every ring node and vs at its voltage at that point, each through a noiseless 1 ohm sense, with the bias live and vctrl from a source, and reads the noise of every device at each sense at 10 MHz, all generators and the flicker generator alone. A device's noise current flows from drain to source (or through a resistor), so it moves the edges by h(drain) - h(source). A device with neither end on a sensed node, such as the pass gate on the ring source's gate or a bias device, is counted at the sense where it is seen. With S_w the white current density and K the flicker coefficient (S = S_w + K/f), both at each point of the cycle, the ring's timing noise is

S_ring(f) = [ sum over devices of mean(h^2 S_w) + sum over devices of mean(h sqrt(K))^2 / f ] / (2 pi f)^2

in s^2/Hz, the means taken over the cycle. With Gamma = w0 qmax h this is the relation L = Gamma_rms^2 S_w / (2 qmax^2 dw^2) of the tutorial by Lee and Hajimiri (Oscillator Phase Noise: A Tutorial), and its flicker term carries Gamma_dc. The white part is taken as flat, from its value at 10 MHz, which is where the ring's noise counts most in the loop. The ring noise at the bench's lock point serves every word.

### Other sources

| source | what the bench measures | into the loop |
|---|---|---|
| detector, buffer and bias | .noise of out held at the lock point's vctrl through a noiseless sense, in each of the four XOR states of a quadrature lock, a quarter of the cycle each, gain code 3 | white densities add by the time in each state, flicker amplitudes by it; current into the filter |
| filter resistor | none (R from the parameter file, 4kTR at the corner's temperature) | voltage in series with C1, onto vctrl through C2 |
| divider and clock buffers | .noise of one clock stage of the buffer's output size at its trip point, into the ck load, integrated from 1 MHz to 1 THz, and the ck slew of the transient | white timing at each feedback edge, sqrt(4) stages times the stage's rms noise over the slew; a stage at its trip point is noisier than a switching one, so this is an upper estimate |
| reference | the assumed source below | phase at 500 MHz |

The reference is an assumed 500 MHz source, for the datasheet to quote:

| offset | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz and above |
|---|---|---|---|---|---|
| phase noise, dBc/Hz | -110 | -130 | -140 | -150 | -155 |

Each density reaches the output as timing noise through the loop of the lock point (the linearised loop above, at the word's band, gain code and mean voltage on C1). With L(f) the open-loop gain, Z(f) the filter's impedance and G(f) = Kvco / (f_out 2 pi f) / |1 + j f/f_vs| the timing per volt of vctrl,

| source | output timing density |
|---|---|
| oscillator | S_ring / \|1 + L\|^2 |
| detector current S_i | S_i \|Z G\|^2 / \|1 + L\|^2 |
| filter resistor | 4kTR \|Z_C2 / (R + Z_C1 + Z_C2)\|^2 G^2 / \|1 + L\|^2 |
| divider jitter sigma | (2 sigma^2 / fref) \|L / (1 + L)\|^2 |
| reference L_ref(f) | (2 x 10^(L_ref/10) / (2 pi fref)^2) \|L / (1 + L)\|^2 |

Each is integrated from 10 kHz to 100 MHz on a log grid of 100 points a decade.

### Fractional spurs and the requantizer's residue

For each word the event model makes a cold start and then runs 100 us in lock with no noise, which gives bins of 10 kHz, the lower end of the band. The ring's edge delay against the ideal, taken at each reference cycle, less its mean and slope, is Hann-windowed and transformed (FFTW), and its density is summed from 10 kHz to 100 MHz. This holds the requantizer's shaped residue, the matched INL table's spurs and the fitted FBA/FBB skew.

Each mismatch seed changes the interpolator's INL table and the skew. The seed's INL is the matched dynamic table plus the end-point error of its 16 unit tail currents, units 0 to w - 1 on FBB, from an operating point of the detector under the seed's netlist (drawn by the pdpi bench's rule, so the same devices move by the same offsets). The note on the jitter estimate compares this with the pdpi bench's transient seed tables. The skew is taken at both ends of the matched divider's bound from the div bench, +2 ps and -2 ps, for every seed. The div bench runs no mismatch, so the divider's own mismatch is not simulated and is not in the estimate. The run's own spectrum moves by the loop's response to the change of each cycle's interpolated edge, -L/(1 + L) times the transform of (INL_seed(w) - INL(w)) Tvco/16 + (skew - fitted skew) w/16 with w the cycle's weight, so that one run a word serves every seed. The worst word and case are then run again in the event model with the seed's table and skew, and the larger of the two figures is kept.

### Words and figures

The sweep holds 8.0, 8.002, 8.005, 8.01, 8.5, 8.825, 8.99, 9.01 and 9.6, the words near the integers being those whose spurs fall inside the loop's band. jitter_ps is the worst word's sqrt(random^2 + spur^2) with its worst case. A word whose cold start never settles has no jitter. It is printed with a line that gives the reason, at the rms timing error of its ring's edges against the target over the whole 4 us attempt, less its mean, which jitter_ps then takes as the worst. The breakdown is that of the worst word that locked, and the command exits 3 once every figure is printed, which benches/noise.sh and the model bench take as figures made.

| figure | meaning |
|---|---|
| jitter_ps | the row's figure, an estimate |
| jitter_random_estimate_ps | random jitter at the worst word |
| jitter_estimate_oscillator_ps, _detector_ps, _filter_ps, _divider_ps, _reference_ps | each source at the worst word |
| jitter_estimate_oscillator_source_ps | the part of the oscillator's that enters through vs (the ring's source, its gate and the bias) |
| jitter_spur_ps | fractional spurs and residue at the worst word and case, the larger of the event run and the linear figure |
| jitter_spur_event_ps, jitter_spur_linear_ps, jitter_spur_matched_ps | the event run, the linear figure, and the matched table with the fitted skew |
| jitter_worst_word, jitter_worst_seed, jitter_worst_skew_ps | the worst case (seed 0 is the matched table) |
| spur_largest_dbc, spur_largest_mhz | largest line of the event run between 10 kHz and 100 MHz |
| vco_free_1mhz_estimate_dbc, vco_flicker_corner_mhz | the free-running ring at 1 MHz and its flicker corner |
| isf_rms_s_per_c, isf_dc_ratio | rms of h over the kicked nodes, and the ratio of its mean to its rms |
| jitter_WORD_ps, jitter_spur_WORD_ps, jitter_random_estimate_WORD_ps | each word |
| jitter_unlocked_words | words whose cold start never settled |
| jitter_cpu_s | CPU of the bench's jitter part (decks and the command) |

`--spectrum FILE` writes the worst word's output phase noise by source and the spur run's density, which scripts/plot_phase_noise.py plots. `--words` and `--length` change the sweep and the run length.

### Noise file

The noise file is text, one item a line, `#` starts a comment. Densities are the V/sqrt(Hz) that ngspice reports across the sense resistor.

| line | meaning |
|---|---|
| `sense_ohm R`, `noise_frequency HZ` | the sense resistance and the .noise frequency |
| `kick NODE TIME CHARGE`, `edge TIME` | the kicks and the ck rising edges of the sensitivity run |
| `mirror NODE SOURCE SHIFT` | h(NODE, x) = h(SOURCE, x + SHIFT) (optional) |
| `terminals DEVICE PLUS MINUS` | the nodes between which a ring device's noise flows (optional) |
| `source_node NODE` | the ring's supply node, whose share is printed apart (optional) |
| `ring PHASE NODE DEVICE TOTAL FLICKER` | a ring deck density at a sense and point of the cycle |
| `detector WEIGHT DEVICE TOTAL FLICKER` | a detector deck density in a state with its share of the cycle |
| `buffer VRMS SLEW` | a clock stage's integrated noise and the ck slew, V/s |
| `divider_stages N` | stages from ck to the feedback edges |
| `reference OFFSET DBC` | the reference's profile, at least two points |
| `seed N I0 ... I15` | the unit tail currents under seed N |
| `skew_bound S` | the FBB skew taken at both signs |

A missing key, a number that does not parse, an unknown key, detector states that do not cover the cycle or a kick with no settled edge is an error, and the command exits non-zero.

### Results

The figures below come from `signoff sim signoff/tonra.toml model --corner C` on commit 3e024d6 (2026-12-21, schematic), with the oscillator's low-pass on the gate of its fixed source. They are estimates.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| jitter_ps | 3.28 | 2.60 | 3.21 | at most 5.0 (stretch 3.5) |
| jitter_random_estimate_ps | 2.04 | 1.77 | 2.54 | |
| jitter_estimate_oscillator_ps | 1.49 | 1.26 | 2.08 | |
| jitter_estimate_detector_ps | 1.40 | 1.23 | 1.46 | |
| jitter_spur_ps | 2.56 | 1.90 | 1.96 | |
| jitter_worst_word, seed, skew | 8.005, 9, -2 ps | 8.99, 9, -2 ps | 8.01, 9, -2 ps | |
| jitter_cpu_s | 171.8 | 208.2 | 178.9 | about 180 |

The row and the stretch row are met at every corner. The fractional spurs are now the largest part at tt. At ss the event model's own run of the worst case gave 1.59 ps against 1.90 ps from the linear figure, and the larger is kept. The jitter part took 208 CPU seconds at ss in this run, above the 3 CPU minutes planned for it, with the machine loaded by other runs (the same decks took 107 to 126 s on commit be907e2). doc/plots/phase_noise.png shows the output phase noise by source at tt and NFRAC 8.005 with seed 9, from the table beside it. The note on the jitter estimate gives the figures before the oscillator's change and the attempts.

## Not modelled

The event model itself has no device noise (the jitter estimate adds it through the linearised loop), no supply or temperature drift within a run (the logic bench changes the band table by hand for its time-out case), one INL table a run (the jitter estimate runs each seed's table), and it takes the preset as one resistor onto C1, leaving out the small switch on vctrl.

The model leaves out the slow vctrl tracking path (the track cell), which trims the ring's fixed source so that vctrl returns to vpre while the loop is locked. The logic's track_hold holds it at its mid point during band search and gain calibration, and in the 0.3 us after the loop is released it can move the ring by under 0.5 %, which the loop takes up with a few mV of vctrl. A reference outage raises pre but not track_hold. vctrl is then preset to vpre, which gives the integrator no input, so the cell keeps the correction that it has built since band search, and the loop relocks on a ring that is still trimmed for the die's present temperature.

The path is far too slow to take part in a relock, which is why the relock figures come from the model without it. The figures below are from the CI run of commit 5fe504f, track_unity from the vco bench (schematic) and relock from the model bench (model).

| figure | tt | ss | ff |
|---|---|---|---|
| track_unity, largest unity-gain frequency of the tracking path (kHz) | 86.1 | 65.0 | 121.6 |
| its time constant 1/(2 pi f) (us) | 1.85 | 2.45 | 1.31 |
| relock (ns) | 293 | 337 | 241 |

Even at ff the time constant of 1.31 us is more than three times the 400 ns within which the relock must settle, and more than five times the relock itself. The same unity-gain frequencies lie below 1/170 of the least closed-loop bandwidth of that run (21.0 MHz at ss), so the path also leaves the bandwidth, the phase margin and the phase-step response as computed. A die that drifts beyond the cell's range during an outage is covered by the relock time-out and band search, which the logic bench checks with a band table changed by hand.
