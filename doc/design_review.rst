Design review findings
======================

The plan was reviewed before design work by readers who had only the requirements and the plan, working concrete cases by hand. A second reading of the plan added cases R2-1 to R2-3. Later readings of the landed design added R3-1 to R3-5, R4-1 to R4-7 (R4-5 to R4-7 from the lesser findings of that reading) R5-1 to R5-5, and R6-1 to R6-6 (R6-3 to R6-6 from the lesser findings of that reading). The table keeps each finding with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the covering part is not built yet, the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The first loop (320 uA, 2.2 kOhm, 16 pF, 0.5 pF, 1 GHz/V) crosses over at 24.7 MHz but has a closed-loop -3 dB bandwidth of 42.8 MHz, above 32 MHz.
     - blocks bandwidth_high and phase_margin
     - Crossover near 16 MHz for a 25 MHz closed-loop bandwidth (16 x 12 uA, 1.6 kOhm, 35 pF, 1.2 pF). The model reports the -3 dB point of the closed-loop response.
     - ctest model_linear (the first loop returns 42.7 MHz and 60.2° with a 0.5 ns averaging delay and a 250 MHz VS pole, 34.1 MHz and 70.2° as a plain type-II loop). The model bench's bandwidth and phase margin rows at tt, ss and ff.
   * - DR-2
     - A ring starved wholly by the vctrl PMOS has 4 to 25 GHz/V, which leaves the loop with negative margin.
     - blocks bandwidth, margin, spurs, lock
     - Split source: a fixed PMOS on vbpv carries most of the ring current, the vctrl PMOS the rest.
     - vco bench: Kvco at both window ends and at vpre for every band, at tt, ss and ff.
   * - DR-3
     - Kvco at ±20 % alone gives 19.8 to 32.4 MHz, and a constant-gm current with an unrelated resistor moves I x R further.
     - blocks bandwidth rows
     - The bias resistor is the filter's kind. Start-up gain calibration sets gain[2:0] from counts at vpre ± 100 mV.
     - The bias resistor is of the filter's kind. The model bench sweeps the calibrated loop over five words, every band's vpre word and both window ends at tt, ss and ff.
   * - DR-4
     - ±I/2 at 1 GHz into 0.5 pF gives 157 to 243 mV of ripple, whose lows take the tails out of saturation at the window ends.
     - blocks range, overlap, INL at the window ends
     - Resized filter (41 mV at tt, 64 mV at ff). Band spans are measured over the window less the ripple.
     - pdpi bench with the real filter and buffer at both ends of the usable window: extremes of out and dmy and the tail VDS.
   * - DR-5
     - A binary switched-load bank gives 3.2 % steps at band 0 and 5.8 % at band 15, so overlap falls to 15 % at ss and bands 14 and 15 leave a gap at +20 % capacitance.
     - blocks band_overlap
     - Fifteen thermometer segments sized for equal frequency ratios.
     - vco bench overlap_pct at tt, ss and ff.
   * - DR-6
     - Band search keeps one band low for 34 % of targets at tt and cannot flag a target below band 0.
     - blocks cold_start and lock
     - Count ck/2 in fcnt, a fifth window that keeps the nearer band, an error flag at band 0 or 15 beyond reach.
     - fcnt counted in the div bench. The logic bench's band-search cases: every band boundary, targets beyond band 0 and band 15 (flag, no false lock).
   * - DR-7
     - A fixed high count of four periods puts a 53 uA, -31.8 dBc line at 500 MHz at NFRAC 9.6.
     - blocks spur_500m
     - High time of round(NFRAC) half periods, falling edge retimed on ckb.
     - div bench duty at each high-time code. The spur bench on the whole analog top at 8.825 and at 8.5, the word whose high time lies furthest from Tref/2 (see the note on the spur bench), with the level scaled to the largest oscillator gain in range: rows spur_500m and spur_1g.
   * - DR-8
     - Sixteen WREG clock pins on FBB against 1 fF on FBA skew FBB by 8 to 30 ps, a 3.2 ps rms sawtooth at NFRAC 8.01.
     - degrades jitter, blocks it above 12 ps
     - FBA and FBB carry equal loads. A third copy, FBC, clocks the logic and WREG.
     - div bench skew of (FBB - FBA) - Tvco on both edges at tt, ss and ff. The model bench's jitter estimate sweeps nine words, 8.01 and 9.01 among them, with both signs of the rows' 2 ps skew bound (see the note on the jitter estimate).
   * - DR-9
     - 0.2 LSB rms of INL is 4.0 ps through the closed-loop peak, and the budget came to 4.46 ps against 5 ps.
     - degrades jitter margin
     - Design target 0.15 LSB rms for the worst seed at every corner. The first detector reached 0.20 to 0.24 LSB, because its tails' output conductance took in out's 1 GHz ripple and dmy's wander with the code. The on steering switch of each unit is now its tail's cascode (see the note on the PD-PI's INL rms).
     - Project row pdpi_inl_rms on the pdpi bench, the worst INL rms over the fixed seeds and both window ends: 0.112, 0.134 and 0.096 LSB at tt, ss and ff. The model bench's jitter estimate takes each fixed seed's INL table at the corner and reports the worst.
   * - DR-10
     - Sixteen kit flip-flops in WREG put about 850 FinFETs in the loop deck, 14 to 35 minutes a corner.
     - blocks CI time
     - WREG of hand-drawn TSPC flops, the deck near 600 FinFETs, the tt run timed first.
     - Loop bench cpu_s and finfet_devices (858 with the tracking cell and the counter, above the 600 of the fix) in the notes on the run time of the transistor loop and of the CI run. The whole transistor loop took 37 to 46 CPU minutes a corner, so the loop bench now makes the two runs that serve in its place: a settling run with the behavioural oscillator and divider and the ten-cycle run of the whole transistor deck in the locked configuration (rows ten_cycle_count, ten_cycle_correction and, since R4-2, ten_cycle_agreement, see the note on the two runs).
   * - R2-1
     - Relock keeps the band. After a write of 9.6 while locked at 8.0, or heating, a reference loss leaves the loop in a band that cannot reach the target, until reset.
     - blocks relock and lock over temperature
     - Restart at band search when NFRAC is written and when relock has not reached lock within a set time.
     - Logic bench cases: a write of 9.6 while locked at 8.0 restarts band search, and a relock that times out returns to band search.
   * - R2-2
     - Calibration measures Kvco alone, so I x R drift with temperature and the NFRAC ratio move the bandwidth to 0.71 to 1.47 times nominal.
     - blocks bandwidth rows
     - Calibration steps from a replica of the detector current in a resistor of the filter's kind, so the counts measure I x R x Kvco, with the target scaled by NFRAC and a wider gain range.
     - The bias's calibration steps (a replica of the tail current into the 110 ohm vpre source). Logic bench cases with I x R at 0.7 and 1.45 of nominal, and the model bench's bandwidth rows.
   * - R2-3
     - A fit on the matched interpolator reports about 2.4 ps while a mismatch seed with 0.5 LSB of sine-shaped INL gives over 5 ps for a word near an integer.
     - can hide a jitter miss
     - The jitter row uses the INL table and FBA/FBB skew of each mismatch seed at that corner and reports the worst.
     - The model bench's jitter estimate takes each seed's INL table (the matched dynamic table plus the seed's unit tail currents from an operating point, checked against the pdpi bench's transient seed tables at ss) and both signs of the 2 ps skew bound, and reports the worst (see the note on the jitter estimate).
   * - R3-1
     - The ring followed a bias current that rose with temperature: band 9 at vctrl 0.35 V ran at 3.68, 4.41 and 5.20 GHz at -40, 25 and 125 °C, band 15 topped out at 4.05 GHz at ss, 0.665 V and -40 °C, band 0 bottomed at 4.63 GHz at ff, 0.665 V and 125 °C, and a locked loop lost lock after 14 to 25 °C of warming.
     - breaks range at the crossings and lock under warming
     - The ring's fixed source takes a vgs/R current whose temperature slope holds the ring frequency, with a supply trim, and the band bank was raised by 10 %. A slow tracking cell integrates vctrl against vpre and steers up to about 20 % of the ring source's diode current, so vctrl returns to vpre while the loop is locked. The vco bench waits for the ring to start.
     - vco bench rows range and overlap at slow and cold and at fast, hot and low supply, lock_over_temperature (vctrl of a loop locked at either end of -40 to 125 °C stays in the usable window at the other end with the tracking path, no band change) and track_unity (the tracking loop's unity-gain frequency at most 200 kHz). See the note on the slow vctrl tracking path.
   * - R3-2
     - The PD-PI's INL reached 0.56 LSB at the low end of the usable window at ss on matched devices, while the bench measured only at vdd/2.
     - breaks pdpi_inl inside the window
     - Tails at four times the W/L from a local mirror, wider steering and reference switches for headroom. The pdpi bench reports the worst INL over both window ends and every fixed seed, with lead cycles for each code.
     - pdpi bench inl_lsb (row pdpi_inl) and inl_rms_lsb at tt, ss and ff.
   * - R3-3
     - Fixed seed 1 on the bias moved the detector tail by 73 % and the ring's fixed current by 30 % at ff.
     - breaks range_low and bandwidth_high on a sample
     - Core, DAC and mirror devices four to sixteen times larger. The gain DAC has near-geometric steps.
     - vco bench bias_mismatch_pct (row bias_mismatch) over every fixed seed, and range at the extreme seeds' bias.
   * - R3-4
     - Band search and calibration counted against a live detector held by a soft preset, so both bracketing bands locked onto the target and calibration read Kvco 41 % low at tt and zero at ss.
     - corrupts cold start and bandwidth
     - The preset also parks the detector (tails and loads off), and the preset switch was made stiffer. The calibration steps come from a replica of the detector current in a resistor of the filter's kind.
     - pdpi bench parked_current_ua and preset_hold_mv. The logic bench's band search and calibration cases around the model.
   * - R3-5
     - Lock on equal counts in consecutive windows never held at fractional words (282.4 counts of ck/2 in 64 cycles at 8.825), so relock preset a locked loop.
     - breaks lock and relock at most words
     - Each window's count is compared with 32 x NFRAC within two counts, the reference sampled on FBC must read the same every cycle, and vctrl is preset only while the reference is missing.
     - logic bench cases: lock held at 8.825, 8.0005 and 9.5999, dropped on a slip and on a missing reference.
   * - R4-1
     - The band plan cannot cover 4.0 to 4.8 GHz where the resistors and the devices spread apart. At ff, 0.735 V and -40 °C with the passives at +20 % band 15 reaches 4.26 GHz at the window's end and 4.00 GHz at vpre, because the ring's fixed current is a vgs over a resistor and falls as about R^-1.5, while a uniform shift of the bank that mends it breaks the fast, hot, low-supply crossing (bottom 3.910 GHz).
     - breaks range at two crossings, lock impossible there
     - A two-bit coarse current code on the ring's fixed and control sources (0.9, 1.0, 1.4 and 1.8 times code 1), chosen by the logic from one 32-cycle count of band 8 at vpre before band search, so that band 8 lands near 4.22 GHz at every corner and crossing (see the design note on the coarse code). Override and status in CONTROL[13:11] and STATUS[18:17]; the model scales its band table by the measured coarse points.
     - vco bench rows range_low, range_high and band_overlap at the four crossings, bias_mismatch at each, lock_over_temperature and lock_over_temperature_seeds at the two passive crossings, in every CI run; logic bench cases on the four crossings' band tables with the target swept over 4.0 to 4.8 GHz; the figures at twice the wire loads in the note on the corner crossings.
   * - R4-2
     - The only whole-transistor run started under uic with the ring's gate-filter bypass closed (the ramp needs about 76 ns, the run lasted about 42 ns), its first error was about 160 ps because the ring was off frequency, and nothing compared it with the model, whose settling-run comparison uses the model's own oscillator table and divider.
     - model checked against transistors only where both use the same oscillator
     - The ten-cycle run starts from an operating point in the locked configuration (gate filter in with its bypass open, tracking cell running, C1 and vctrl at the locked C1), settles ten cycles, runs five as a baseline and takes the 100 ps step (now twelve and six, see R6-1). The model runs the same ten cycles from the same band, gain code, C1 and vctrl with its modulator in the same state (see the note on the two runs).
     - Loop bench rows ten_cycle_agreement (largest per-cycle gap as a share of the step, at most 20 %), ten_cycle_step (85 to 115 ps) and ten_cycle_bypass (bypass gate below 0.07 V) at tt, ss and ff, with ten_cycle_count and ten_cycle_correction.
   * - R4-3
     - The model and loop benches shared their fitting decks through a cache under build/fits keyed by a hash of the deck's text, which broke the rule that benches share no results, held neither the kit's model files nor the simulator in its key, and survived every run.
     - breaks the rule that benches share no results
     - The cache is removed. Each bench runs its own decks in its own run folder from shared deck fragments (benches/decks) and functions (benches/lock.sh); the loop bench fits only its lock point's band (see the note on the fits of the model and loop benches).
     - The CI run on a clean clone with its CPU time by bench (see the note on the run time of the CI run).
   * - R4-4
     - The spur bench fitted the clock's edges over four reference cycles (125 MHz resolution) two cycles after a preset. At 8.825 the word's lines, 12.5 MHz apart, fell inside that window, and a fit of unresolved lines returns their vector sum, which can cancel. At 8.5 the 500 MHz line comes mostly from the 0/8 weight pattern, which depends on INL, and no mismatch seed was run.
     - the spur margin may read low
     - The spur rows come from the bias, PD-PI, buffer and filter on transistors driven at each word's lock point by the modulator's sequence, over a whole pattern (40 cycles at 8.825, 8 at 8.5) after the lock phase is found, matched and under the seed with the worst INL at the corner, scaled by the largest oscillator gain in range with the VS pole. ``tonra-meas ripple`` refuses a window that holds no whole pattern. The whole-top run stays as a cross-check (see the note on the spur bench).
     - Spur bench rows spur_500m and spur_1g at tt, ss and ff; ctest spur and spur_tool (two lines 12.5 MHz apart read back over 40 cycles in either order, four cycles refused); ``make spur-cross CORNER=ff`` run once, four-cycle and 40-cycle fits recorded in the spur note.
   * - R4-5
     - A reference outage raised pre, which also shorted the tracking integrator to vpre and threw away its temperature correction, and the model leaves the tracking path out of relock.
     - loses the temperature correction on every outage
     - The tracking cell has a hold of its own (``track_hold``, the sequencer's preset alone), so an outage presets only C1 and, with vctrl at vpre, the tracking amplifier sees no input and holds. The model's manual gives the tracking path's time constant (1.31 us at ff) against the relock time (at most 337 ns).
     - Logic bench case: an outage of 20 cycles leaves ``track_hold`` low throughout and relocks. Icarus reset test.
   * - R4-6
     - The lock detector's tolerance of two counts is about 0.7 % of frequency, and a loop railed under band override restarted ACQUIRE's limit without end.
     - a railed loop never reports its fault
     - The tolerance is stated in frequency in the logic manual (31.25 MHz at the output, 0.65 to 0.78 % over the words). Under band override the fourth lock loss ends the attempt, sets STATUS[16] and, after the second retry, enters FAULT.
     - Logic bench cases: override at the nearest band holds lock 12 us with no flag; a band 0.1 % short of the target sets the flag at 4.06 us and reaches FAULT.
   * - R4-7
     - lock_over_temperature missed (-30.85 mV) at ss with the passives at -20 % was not listed as open, INL rms at the crossings had no figure after the cascoded tails, and bias_mismatch was never judged at ff with the passives at +20 %.
     - open rows not listed
     - The pdpi bench was run at the four crossings on the present detector. Every miss is listed.
     - The pdpi bench at the four crossings on commit a649f9a, by the commands that ``make crossings BLOCK=pdpi`` now runs (see the note on the corner crossings). ``signoff/pending`` lists crossing-vco-ss-passives-low, crossing-bias-ff-passives-high, crossing-pdpi-ff-passives-high (INL 0.9711 LSB), crossing-pdpi-ff-hot and crossing-pdpi-ss-passives-low.
   * - R5-1
     - The coarse code was applied 164 ns after en, after the enable ramp had opened the gate filter's bypass (60 to 120 ns), and the switched parts' gate charge settled through the 160 kOhm filter while band search counted. At ss, band 8, code 1 to 2: gfix - vbpv -2.39 mV at 180 ns and -0.23 mV at 420 ns, the ring 1.9 % fast at 180 ns against a band step of about 3.5 %. The tracking cell's two-fin hold switch also preset its 15 pF integrator with a time constant near 170 ns, so the ring drifted by 1.4 % across the first band-search window whatever the code.
     - band search can keep the farther band; eats the lock-over-temperature margin
     - The bypass is held on while pre is high (ring check, coarse window, band search, calibration), so the code step settles through vbpv and the VS pole in a few nanoseconds, and the filter goes in at the release of the loop. The tracking cell's hold switch is 24 lvt fins a side, which presets the integrator within 0.1 % of the ring's settled current by 90 ns at ss. No cold-start time is added, and the model has no settling for the step (see the design note on the coarse step).
     - vco bench rows coarse_step (at most 0.2 %) and coarse_drift (at most 0.05 %) at ss and at ff with the passives at +20 %: cold starts from the supply ramp with the bias, preset and tracking cell on transistors, stepped and held. Logic bench case: target at the midpoint of two bands at code 2 after the logic's own coarse change.
   * - R5-2
     - Gain calibration counted ck/2 over two 128-cycle windows. With I x R at 0.70 of nominal D = 27 counts and one count moved the code by 0.25, so the logic picked 3 where 3.69 was wanted, the logic bench failed that case, and the planted band-search fault could catch nothing.
     - loop gain 11 % off; blocks a planted fault
     - fcnt gives its ck prescaler's state and a two-bit count of ckb edges, and calibration counts half periods over 136-cycle windows: D = 115 at 0.70 of nominal, 0.058 of a code a count, 32 ns more cold start (see the note on the resolution of the gain calibration).
     - Logic bench with the 0.70 case unchanged (gain 4, no failure in 28 cases); the band-search fault caught by the logic bench in the faults check; div bench row fcnt_count judging q, qp and rb against the counted edges; toy-counter bench ctest logic.
   * - R5-3
     - At ff, 0.735 V, -40 °C with the passives at +20 % the PD-PI read INL 0.97 LSB and INL rms 0.25 LSB, because one unit's b-side steering gate, pulled up by a one-fin pmos from vcas, reached vcas about 1 ns late; the INL rms read 0.156 and 0.203 LSB at two other crossings.
     - INL limit broken at a crossing
     - The steering gates' pull-ups are 4-fin lvt pmos and the b-side pull-down a 2-fin lvt nmos, so the slowest gate over the ten seeds rises in 0.11 ns at both -40 °C crossings. vcas dips by under 1 mV at a switch and was not stiffened. At ss with the passives at -20 % the remaining INL rms comes from the unity-gain buffer's dmy ripple through the steering cascodes (see the design note on the steering gate drivers).
     - ``make crossings BLOCK=pdpi`` and the pdpi bench at tt, ss and ff on commit c5f7991, in the note on the corner crossings: INL at most 0.278 LSB everywhere; INL rms met at every corner and at three crossings, 0.1814 LSB at ss with the passives at -20 % after three recorded attempts, listed in ``signoff/pending``.
   * - R5-4
     - The logic bench's crossing sets carried the typical set's detector current and calibration steps, and the model's bandwidth and phase margin had never been taken at a crossing, where code 3 raises the control gain 1.5 times. A model bench run at ss, 0.665 V, -40 °C stopped at a band deck that found no starting point.
     - bandwidth unknown where the code is 3
     - Each crossing set is the model bench's fitted parameter file at its crossing, whole (``make crossing-sets``, scripts/crossing_params.sh), so its cold starts calibrate against the crossing's own detector current and steps. The band decks' start holds the bypass logic as it settles, which gave the slow and cold crossing its operating point.
     - Logic bench crossing cases with their own calibration (all four pass, each word's gain code checked against the set's steps). The model bench at the four crossings on commit 1e91658, in the note on the corner crossings: every row met but bandwidth_low at the slow and cold crossing (16.19 MHz) and the jitter stretch goal at ff with the passives at +20 % (3.754 ps), both listed in ``signoff/pending``.
   * - R5-5
     - A clean-clone CI run of commit e66fa91 on 8 idle cores took 246.6 CPU minutes and 38.0 minutes, against the specification's 30 minutes; total CPU bounds the wall time, so reordering the benches did not serve.
     - landing time; slows every change
     - The decks trimmed where a figure provably stays (the spur bench's step, the ten-cycle run's end, the KLU solver on the ten-cycle, band, divider, transfer and park decks, nine jitter words), the coarse step's cold starts run only where their rows are read and beside the rest of the vco bench, and the crossing rows started before the divider's. A smaller flow block and a routing limit saved nothing and were reverted.
     - The CI run of commit f842ab9 on a clean clone: 188.0 CPU minutes and 28.3 minutes, SIGNOFF PASS, every figure within its stated tolerance of the spec check of commit 7f53082 (note on the run time of the CI run).
   * - R6-1
     - The ten-cycle run started C1, the zero node and vctrl at the settling run's locked C1, which holds the behavioural ring of the band table at the target. With the reference held low the XOR pulled vctrl about 6 mV below C1, so the first edge came 19 to 30 ps early, and the loop removed that through the 56 ns zero. The baseline's mean phase error read -119.9, -105.2 and -91.6 ps over cycles 0-4, 5-9 and 10-14 at tt, and the gap to the model was a ramp of about 1 ps a cycle, most of the 11.69 % (tt) and 17.38 % (ff) of ten_cycle_agreement.
     - the only per-cycle comparison of model and transistors did not measure the model
     - Two short runs of the whole-top deck come first: one gives the gate filter's node its settled offset above vbpv, and one counts the whole top's ring over a divider cycle with vctrl clamped, from which ``tonra-model ring-lock`` gives the ring's own locked vctrl. C1, the zero node, vctrl and the static blocks start there, vctrl is clamped until the reference starts, and the model starts at its own lock and locks for whole patterns of the word more. Twelve settling cycles take out the start error against the whole top's own locked phase (2 to 8 ps, time constant near 10 ns), and the baseline's six edges span five cycles, over which the residue's pattern at NFRAC 8.825 moves the ring's count by at most 0.12 ps a cycle at rest, against 0.29 over four (see the note on the ten-cycle run started in lock).
     - Project rows ten_cycle_baseline_drift (the ring's periods over the baseline, -0.2 to 0.2 ps a cycle) and ten_cycle_baseline_phase (-30 to 30 ps) at tt, ss and ff in every CI run. In the loop bench runs of commit 62e2473 at tt, ss and ff, and again in the CI run of commit d8d71f7, the phase reads -6.41, -7.97 and -2.02 ps and the drift -0.044, 0.059 and -0.003 ps a cycle (0.254, 0.304 and 0.653 in the CI run of commit 9098b52, with five settling cycles and a four-cycle count), and ten_cycle_agreement reads 2.30, 7.02 and 1.98 % (was 11.69, 13.82 and 17.38). The deliberate test bug patches tests/patches/model_gain_high.patch and model_gain_low.patch (model gain 1.10 and 0.90) read ten_agreement_pct 6.98 and 3.62 % at tt on commit 62e2473 (10.81 and 1.40 % on commit d895fbb), so neither fails the 20 % row. From the model alone a 10 % gain error moves the step response by 5.0 to 5.5 % of the step, a quarter of the limit. Both stay listed as ten-cycle-gain-patches.
   * - R6-2
     - The release was cut while bandwidth_low read 16.19 MHz at ss, 0.665 V, -40 °C (NFRAC 9.6, vctrl at the window's top, where the ring's gain was 0.65 of its gain near vpre) with no attempt recorded, and four of the seven listed rows had none.
     - the release gate was not met
     - The ring's control source has three times the fins with 10 % more degeneration and its pass gate 3 fins, so the gain at the window's top holds up in weak inversion. The row reads 20.26 MHz at the crossing. Every other listed row was mended or given its attempts: the buffer's cross-coupled pair at 1 fin (twice the wire loads at ss with low passives), the ADC load as one fragment scaled with cap_scale, a jitter word that never locks printed as a failing figure, the divider's clock path measured at tt, ss, ff and 8.5 (at least 11.5 dB inside -32 dBc), and three recorded attempts on the jitter stretch goal at ff with high passives. The states the loop reaches at the window's top were named, and the loop calibrated at one temperature and run at the other was found to reach 36.7 MHz.
     - The model bench at tt, ss, ff and the four crossings on commit 7a7e264 (note on the bandwidth at the top of the control window). ``signoff/pending`` lists model-bandwidth-other-temperature with its analysis and three recorded attempts (a ptat share of the gain dac, each of which weakened the PD-PI's linearity at code 3, the jitter at -40 °C or bias_mismatch with high passives; see the note on the loop bandwidth after a temperature drift), the jitter stretch goal with three attempts, and the PD-PI's INL rms at ss with low passives with three.
   * - R6-3
     - The lock rows (lock_tt, lock, lock_phase) read "transistors, schematic" while they come from the settling run with a behavioural oscillator and divider.
     - a figure's source misstated
     - The rows' text is in the locked limits, which the project cannot change. The README and the datasheet name the settling run for these rows.
     - README results table and datasheet.
   * - R6-4
     - The coarse thresholds 102, 122 and 146 date from the floor count, and the counter now reads ceil(N_ck / 2), half a count higher.
     - coarse code picked off its rule
     - Re-derived with the ceil count: COARSE_DOWN 145, the other two unchanged. No corner or crossing changes its code, and the least margin is 6.66 counts (4.4 %) at ss with low passives (see the note on the coarse thresholds for the ceil count).
     - Logic testbench at counts 145 and 146, the model's coarse command test, the logic bench (0 failures in 29 cases).
   * - R6-5
     - The gate filter's settling (0.2 to 0.5 % of frequency with 150 to 290 ns after each release of pre) falls inside the cold start and relock that the model judges, and the model had no gate-filter state.
     - lock times may read short
     - The model's oscillator carries the gate's state from an optional gate_filter line. With the step and time constant fitted at tt, ss and ff the worst cold start moves by at most 10 ns and the worst relock by 2 to 14 ns, both earlier (see the note on the gate-filter settling in the model). The model bench fits the step and time constant from two 10 ns ring decks with pre low at its lock point (``tonra-model gate-filter``, within 1.3 % and 0.1 % of a 408 ns fit) and writes the line before the figures.
     - ctest model_oscillator, model_fit and the gate-filter command test; the model bench's gate_step_pct, gate_tau_ns and gate_offset_mv at tt, ss and ff in every CI run.
   * - R6-6
     - The README carried the history of changes and long paragraphs ahead of its results.
     - hard to read
     - The README gives the results first, in tables, and the history of changes is in the release note.
     - README.
   * - R6-7
     - At 125 °C on typical and fast devices the counter's dynamic upper bits leaked away in long windows.
     - band search fails
     - Static C2MOS toggle flops; prescalers toggle on the gated rising edge.
     - div rows fcnt_long_windows and fcnt_long_windows_hot.
