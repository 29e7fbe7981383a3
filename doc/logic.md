# Logic

The logic is synthesisable SystemVerilog under `rtl/`, one module a file, with `tonra_logic` at the top. Control runs on the 500 MHz reference (refclk). The modulator runs on FBC, a copy of the divider's output, so that its modulus and weights are synchronous with the divider. A small feedback monitor also runs on FBC, because it must act while the reference, and with it refclk, is missing. Configuration crosses from the reference domain only while the modulator is held.

rst_n is asserted asynchronously and released in each domain through two flops of that domain's own clock. FBC does not run until the oscillator starts, so the FBC domain leaves reset two FBC edges after the ring's first cycles.

| module | clock | function |
|---|---|---|
| tonra_logic | both | top, reference Gray count, crossings |
| tonra_registers | refclk | register block, modulator copy and its hold request |
| tonra_sequencer | refclk | start-up steps, count windows, lock and relock |
| tonra_band_search | refclk | successive approximation over band[3:0] |
| tonra_gain_calibration | refclk | calibration steps and the choice of gain[2:0] |
| tonra_lock_detector | refclk | count and phase test of each lock window |
| tonra_feedback_monitor | fbc | reference watchdog, phase sample, hold synchroniser |
| tonra_modulator | fbc | accumulator, requantizer, modulus and weights |
| tonra_synchronizer | either | two-flop synchroniser with a reset value |

## Ports

| port | width | direction | function |
|---|---|---|---|
| refclk | 1 | in | 500 MHz reference, control domain |
| fbc | 1 | in | divider's third copy, modulator domain |
| rst_n | 1 | in | asynchronous reset, active low |
| en | 1 | out | bias and oscillator enable |
| bt | 15 | out | band thermometer, bt[k] = 1 when k >= band |
| coarse | 2 | out | coarse current code of the ring's fixed source, to the vco's cc1 and cc0 |
| gain | 3 | out | detector current code |
| psel | 2 | out | preset voltage: 00 vpre, 01 vpre + dV, 10 vpre - dV |
| pre | 1 | out | preset vctrl to the psel voltage, park the detector and hold the ring's gate-filter bypass on |
| track_hold | 1 | out | hold the tracking cell at vpre (hold of the analog top) |
| cnt_en | 1 | out | fcnt enable, high for exactly one window |
| count | 10 | in | fcnt q[9:0], ceil(N_ck / 2) of the N_ck ck edges in the window |
| qp | 1 | in | fcnt qp, its ck prescaler, N_ck mod 2 |
| rb | 2 | in | fcnt rb1 and rb0, ceil(N_ckb / 2) mod 2 and N_ckb mod 2 of the N_ckb ckb edges |
| mod | 2 | out | modulus - 8 for the next division cycle |
| half | 4 | out | high time in oscillator half periods, round(NFRAC) |
| weight | 16 | out | thermometer weights to WREG d[15:0] |
| reg_write | 1 | in | register write strobe |
| reg_addr | 4 | in | register address |
| reg_wdata | 24 | in | write data |
| reg_rdata | 24 | out | read data |

en, bt, coarse, gain, psel and cnt_en come straight from refclk flops. pre is the OR of the sequencer's preset, which is a refclk flop, and the FBC watchdog's flag. track_hold is the sequencer's preset alone, so a missing reference presets C1 but leaves the tracking cell running. mod and weight come from FBC flops, half is decoded from the modulator's copy of NFRAC, and reg_rdata is a multiplexer of register flops.

## Parameters

| parameter | default | meaning |
|---|---|---|
| GAIN_RATIO | 1.16 | ratio r of the detector current between adjacent gain codes |
| CAL_DESIGN | 14.45 | design calibration difference D per unit of NFRAC, in half periods of the ring over a 136-cycle window at gain code 3 |
| CAL_WINDOW | 136 | calibration window in reference cycles |
| LOCK_TOLERANCE | 2 | largest difference in counts between a lock window and 32 x NFRAC |
| REACH_SHIFT | 5 | an end band reaches 2^-REACH_SHIFT of the target count beyond its vpre count |
| WATCHDOG_LIMIT | 6 | FBC cycles without a reference edge before the reference counts as missing |
| COARSE_WINDOW | 32 | coarse window in reference cycles |
| COARSE_UP2 | 102 | a coarse count below this gives code 3 |
| COARSE_UP1 | 122 | a coarse count below this, and not below COARSE_UP2, gives code 2 |
| COARSE_DOWN | 145 | a coarse count above this gives code 0 |

GAIN_RATIO and CAL_DESIGN are real parameters that set constants at elaboration, so a model can override them (Verilator `-G`).

## Registers

A write takes effect on the rising refclk edge with reg_write high. reg_rdata shows the addressed register combinationally, in the same cycle as reg_addr. Addresses 4 to 15 read zero, and writes to STATUS, COUNT and unused addresses are ignored.

| address | name | bits | reset |
|---|---|---|---|
| 0 | NFRAC | [23:20] integer part N (8 or 9), [19:0] fraction alpha | 0x8D3333 (8.825) |
| 1 | CONTROL | [0] run, [1] pi_en, [2] band override enable, [6:3] band override, [7] gain override enable, [10:8] gain override, [11] coarse override enable, [13:12] coarse override | 0x000002 |
| 2 | STATUS, read only | [0] locked, [4:1] band, [7:5] gain, [8] band error low, [9] band error high, [10] step time-out, [11] gain calibration out of range, [15:12] sequencer state, [16] lock-loss flag, set on the fourth lock loss under band override with no lock held for 8191 cycles between them, [18:17] coarse code in use | 0x020070 |
| 3 | COUNT, read only | [9:0] count q of the last window of any kind, [21:10] last calibration difference D in half periods | 0 |

A write of NFRAC restarts band search when the sequencer is in band search or a later state, including a fault. Clearing run returns the sequencer to idle from any state. The error flags are sticky. They are cleared when run starts the sequencer from idle and when a write of NFRAC restarts band search, and the band flags are also replaced at the end of every band search.

With the band override enabled, band search is skipped and bt follows CONTROL[6:3] one cycle after the write, in every state but COARSE. With the gain override enabled, calibration is skipped and gain follows CONTROL[10:8]. With the coarse override enabled, the coarse window is skipped and coarse follows CONTROL[13:12] one cycle after the write, in every state.

## Sequencer

The sequencer waits in idle after reset until run is set. It then enables the bias and oscillator, checks that the ring counts, chooses the coarse code, searches the band, calibrates the gain, and releases the loop. Each step is bounded in reference cycles. A step that runs out sets the time-out flag and goes to the fault state or back to band search, as listed below, and never waits forever.

| code | state | en | pre and track_hold | length or limit (reference cycles) | exit |
|---|---|---|---|---|---|
| 0 | IDLE | 0 | 1 | until run | BIAS |
| 1 | BIAS | 1 | 1 | 25 | OSCILLATOR |
| 2 | OSCILLATOR | 1 | 1 | 16-cycle windows until the count is at least 16, limit 128 | COARSE (BAND under the coarse override), or FAULT with the time-out flag |
| 10 | COARSE | 1 | 1 | one window of 32 + 3 cycles, limit 63 | BAND, or FAULT with the time-out flag |
| 3 | BAND | 1 | 1 | 4 or 5 windows of 8 + 64 + 3 cycles, limit 511 | CALIBRATE, FAULT on a band error, or FAULT with the time-out flag |
| 4 | CALIBRATE | 1 | 1 | 2 windows of 24 + 136 + 3 cycles and 10 compare cycles, limit 511 | RELEASE, or FAULT with the time-out flag |
| 5 | RELEASE | 1 | 1 | 16, psel back to 00 | ACQUIRE |
| 6 | ACQUIRE | 1 | 0 | lock windows, limit 1023 | LOCKED on a clean window, else BAND with the time-out flag, and FAULT after the second retry |
| 7 | LOCKED | 1 | 0 | lock windows | ACQUIRE on a failed window, and under band override BAND with the lock-loss flag on the fourth loss (FAULT after the second retry) |
| 8 | RELOCK | 1 | 0 | lock windows, limit 511 | LOCKED on a clean window, else BAND with the time-out flag |
| 9 | FAULT | 1 | 1 | until NFRAC is written or run is cleared | BAND or IDLE |

The table gives the sequencer's preset, which pre and track_hold both follow. pre also rises while the reference is missing. The modulator is held in every state in which the preset is high. RELEASE waits for the preset to bring vctrl back from vpre - dV to vpre before the detector is unparked.

The toy-counter bench (tests/logic/logic_tb.sv, `ctest -R logic`, Icarus Verilog 13.0, on commit 4d9792b, 2026-12-21, logic simulation with no analog) gives this cold start from the write of run. The 8-cycle band settle allows for the ring's response to a band change, which is about 1 ns through the VS pole. The 24-cycle calibration settle (48 ns) is about three time constants of the preset at ss, which settles from 150 mV to 10 mV in 45 ns, and the remaining error is averaged over the 272 ns window.

| step | cycles | time |
|---|---|---|
| BIAS | 25 | 50 ns |
| OSCILLATOR | 20 | 40 ns |
| COARSE | 37 | 74 ns |
| BAND, four windows | 310 | 620 ns |
| BAND, fifth window when needed | 77 | 154 ns |
| CALIBRATE | 340 | 680 ns |
| RELEASE | 16 | 32 ns |
| write of run to release | 750 (827 with the fifth window) | 1.50 us (1.65 us) |

This leaves about 350 ns of the 2 us cold start for acquisition and settling to within 500 kHz, which the model must show. The 136-cycle calibration windows cost 16 cycles (32 ns) more than the earlier 128-cycle ones (see the design note on the gain calibration's resolution).

## Count windows

Every measurement is one count window. cnt_en is held low during the settle time, high for exactly the window length, and low again. fcnt clears on the rising edge of cnt_en and holds its count after the falling edge. The count, qp and rb are taken together on the third refclk edge after cnt_en falls, 6 ns later, inside the 2 to 20 ns in which fcnt's ripple outputs are valid. fcnt's flops are static, and the div bench reads windows of 64, 128 and 272 ns at all three times, at its corners and at 125 °C on typical and fast devices at both supply ends (see the note on counter retention). Lock windows run back to back with no settle time, one every 68 cycles.

| window | settle | length | count at the target |
|---|---|---|---|
| oscillator check | 0 | 16 | f x 16 ns |
| coarse | 0 | 32 | f x 32 ns |
| band search | 8 | 64 | 32 x NFRAC |
| calibration | 24 | 136 | 68 x NFRAC in q, 272 x NFRAC half periods in S |
| lock | 0 | 64 | 32 x NFRAC |

Since fcnt counts ck/2, a window of W reference cycles counts f x W x 1 ns in q, to within one count. Band search, the coarse window and the lock detector use q alone. Gain calibration also reads qp and rb and counts half periods (see Gain calibration). In the 136-cycle window q stays below 1024 and S below 4096 up to 7.5 GHz, and a wrap would still cancel in the 12-bit calibration difference.

## Coarse current code

The ring's fixed and control sources each have a base and three switched parts, which a decoder in the ring turns on from cc1 and cc0. The code 2 x cc1 + cc0 sets the ring's speed at every band, about 0.93, 1.00, 1.24 and 1.45 times that of code 1 at tt. The code is chosen once per start from idle, before band search, from one count of the ring at band 8 and code 1 with vctrl preset to vpre and the detector parked. The ring check before it also runs at band 8, so the band does not change at the window's start, except under the band override, whose band is replaced by band 8 for the window alone.

The window has no settle time and counts N = q at band 8. Since q = ceil(N_ck / 2), N lies between f x 32 ns - 0.5 and f x 32 ns + 1, whatever the ring's phase at the window's start, so a count of T or more is certain from f x 32 ns = T - 0.5 and impossible below T - 1. The frequencies below are taken at T - 0.75, where either count is equally likely. The code is then

| count | code | band 8 at code 1 |
|---|---|---|
| N < COARSE_UP2 (102) | 3 | below 3.16 GHz |
| COARSE_UP2 <= N < COARSE_UP1 (122) | 2 | 3.16 to 3.79 GHz |
| COARSE_UP1 <= N <= COARSE_DOWN (145) | 1 | 3.79 to 4.54 GHz |
| N > COARSE_DOWN | 0 | above 4.54 GHz |

The thresholds bring band 8 at vpre nearest 4.22 GHz at the chosen code and are derived for the ceil count (see the design note on the coarse code). coarse is 1 from reset, is set to 1 when run starts the sequencer from idle, and takes the chosen code at the end of the window, when the sequencer moves to band search. The code is then held through band search, calibration, lock, relock, fault, a write of NFRAC, a failed acquisition and an outage, all of which restart at most band search. It is also held in idle, so STATUS keeps the last code after run is cleared, and the ring is off there.

An outage during the window aborts it, and a new window starts once the reference returns, because a window that ran without refclk counts too long. The window's limit of 63 cycles, which restarts with the window, ends in the fault state with the time-out flag. Under the coarse override the sequencer goes from the ring check straight to band search and never enters COARSE, and setting the override during the window leaves COARSE at once without a new code.

## Band search

The target count is 32 x NFRAC. With 15 fraction bits it is NFRAC's own 24-bit word, so the comparisons carry NFRAC's whole fraction. Band search runs with vctrl preset to vpre and the detector parked.

A higher band is faster. The search starts at band 8 and tries one bit a window, from bit 3 to bit 0. A trial whose count is below the target keeps its bit. The last kept trial is the lower bracket and the last rejected trial is the upper bracket, one band above it, so both bracketing counts are known after four windows except when every trial was rejected. In that case band 0 has not been counted, and a fifth window counts it. The nearer of the two brackets, by distance from the target count, is kept, and a tie keeps the lower band (DR-6).

When only one bracket exists the result is band 0 or band 15. The band error low flag is set when the count of band 0 lies more than target/32 (REACH_SHIFT = 5) above the target, and the band error high flag when the count of band 15 lies more than target/32 below it. Either error sends the sequencer to the fault state, where pre stays high and no lock is asserted. target/32 is 3.1 %, about the least reach of the ±130 mV usable window at the end bands (about 1.2 GHz/V at band 15 at ss in the schematic vco bench, 3.1 % of 5.05 GHz).

## Gain calibration

Calibration counts one 136-cycle window at psel = 01 (vpre + dV, the slower step) and one at psel = 10 (vpre - dV), at gain code 3. dV is the replica of the detector current at the present code in a resistor of the filter's kind. Each window is measured in half periods of the ring, as S = N_ck + N_ckb, the rising edges of ck and of ckb while cnt_en is high. fcnt gives N_ck = 2 q - qp and the two low bits of N_ckb, (2 rb1 - rb0) mod 4. ck and ckb alternate, so N_ckb lies within one edge of N_ck, and

N_ckb = N_ck + ((2 rb1 - rb0 - N_ck + 1) mod 4) - 1.

S resolves half a ring period, four times the resolution of q. The difference

D = S(10) - S(01) = |Kvco| x Irep x Rrep x CAL_WINDOW x 8 ns

is proportional to I x R x Kvco, the loop gain's own product (review case R2-2). D scales linearly with the window, with dV and with |Kvco|. D / NFRAC is therefore proportional to the loop gain I x R x Kvco / NFRAC. S and D are 12 bits wide, so a wrap of the counter between the two windows cancels.

CAL_DESIGN is D / NFRAC at the design loop gain, in half periods over a 136-cycle window. Its value of 14.45 is the earlier 3.4 counts of ck/2 over 128 cycles times 4 x 136 / 128, so the loop gain that calibration aims at is unchanged. The 3.4 was set on the model with the block fits of the model bench at tt, ss and ff (`signoff sim signoff/tonra.toml model --corner C`, schematic, 2026-12-20), so that the calibrated closed-loop bandwidth sits near the middle of 18 to 32 MHz at every corner: 20.7 to 26.9 MHz at tt, 20.4 to 24.0 MHz at ss and 22.1 to 23.7 MHz at ff over the swept words and both window ends. Calibration then picks codes 1 and 2 at tt, 3 at ss and 0 at ff. The first value, 4.7, was taken from the first-cut oscillator and the earlier, smaller calibration steps, and put the bandwidth at 28 to 40 MHz at tt once the second bias was in.

GAIN_RATIO is the mean step of the bias's gain DAC at tt, whose codes give 0.635, 0.756, 0.887, 1, 1.207, 1.417, 1.632 and 1.805 of the code 3 current (vco bench at tt, 2026-12-20).

The current steps are geometric with ratio r = GAIN_RATIO, so code c gives D x r^(c - 3). The code is

c = 3 + round(log_r(CAL_DESIGN x NFRAC / D)),

found without logarithms by counting the nine boundaries j = 0 to 8 with D x r^(j - 3.5) < CAL_DESIGN x NFRAC and subtracting one. The boundaries are constants with 12 fraction bits, and CAL_DESIGN has 8 (14.449 for 14.45). One product is formed a cycle and compared in the next, so the comparison takes 10 cycles. When no boundary or all nine lie below, the wanted code is outside 0 to 7. The code is then clamped to 0 or 7 and the calibration range flag is set, and the sequencer goes on to release the loop. A difference of 2048 or more in 12 bits is a negative one and counts as zero, which asks for code 7 and sets the flag.

### Accuracy

The code steps alone leave the loop gain within r^±0.5 of its design value, +7.7 % and -7.2 % at r = 1.16. The DAC's steps are uneven, 1.10 to 1.21 between neighbouring codes at tt, and a code whose step is larger than r moves the loop gain further from the design value near its boundaries.

The count adds little to this. S of each window lies within one count of 2 f x CAL_WINDOW / fref whatever the ring's phase at the window's start, so D lies within two counts of its exact value. One count moves the loop gain by 1/D and the code by log(1 + 1/D) / log(r). D is smallest where calibration asks for code 7.5 at NFRAC 8.0, CAL_DESIGN x 8.0 / r^4.5 = 59, where a count is 1.7 % of the loop gain and 0.11 of a code. With I x R at 0.70 of nominal on the typical set, D is 115 and a count 0.058 of a code. The cold starts on that set have D of 147 to 173.

The logic bench prints the loop gain that each calibrated case ends at, D x I(code) / I(3) against CAL_DESIGN x NFRAC with the model's own D and DAC, and the worst of them as gain_error_worst_pct. `signoff sim signoff/tonra.toml logic --out build/runs/logic` on commit a95d546 (model with the Verilated logic, typical set tests/cases/tonra_tt.params) gave:

| case | wanted code | D, model and logic | code | loop gain against design |
|---|---|---|---|---|
| cold start at NFRAC 8.0 | 1.37 | 147.3, 148 | 1 | -2.8 % |
| cold start at NFRAC 8.825 | 1.39 | 161.9, 161 | 1 | -3.2 % |
| cold start at NFRAC 9.6 | 1.54 | 172.3, 173 | 2 | +10.6 % |
| I x R at 0.70 of nominal | 3.69 | 115.2, 116 | 4 | +8.4 % |
| I x R at 0.40 of nominal | 7.45 | 65.9, 65 | 7 | -8.2 % |
| worst (gain_error_worst_pct) | | | | +10.58 % |

The worst case is NFRAC 9.6, whose wanted code lies 0.04 above the boundary between codes 1 and 2, where the DAC's step is 1.17. The bandwidth rows absorb it (21.4 to 28.8 MHz over the words of `tonra-model figures` on the same set, see the model manual). The case at 1.45 of nominal asks for code -1.03 and is clamped to 0 with the range flag.

| case in the toy-counter bench | D | code |
|---|---|---|
| 1.64 GHz/V at NFRAC 8.825 | 177 | 1 |
| 1.0 GHz/V | 107 | 4 |
| 1.07 GHz/V, wanted code 3.68 | 115 | 4 |
| 3.3 GHz/V | 355 | 0, flagged |
| 0.5 GHz/V | 54 | 7, flagged |
| -0.3 GHz/V | -31 (4065 in 12 bits) | 7, flagged |

## Lock detection

In ACQUIRE, LOCKED and RELOCK the sequencer runs 64-cycle lock windows back to back. A window is clean when its count lies within LOCK_TOLERANCE = 2 counts of 32 x NFRAC, with NFRAC's fraction (281 to 284 at NFRAC 8.825), and the phase test has held since the previous verdict. Lock is asserted on the first clean window and dropped on the first failed one.

The phase test samples refclk on the rising edge of FBC, through two FBC flops and two refclk flops. In lock the raw FBC edge lies between a quarter reference period and a quarter period less one oscillator period after the reference edge, so every sample reads the same value (review case R3-5). A frequency error lets the feedback edge walk across the reference, and the sample changes. The test needs no particular value, only a steady one.

The count test alone accepts a steady error of up to 2 counts in 64 ns, 31.25 MHz at the output for every word. This is 1/(16 NFRAC) of the frequency, 0.78 % at 8.0, 0.71 % at 8.825 and 0.65 % at 9.6. The count of a steady frequency f is the integer just below f x 64 ns or the one above it. At 8.825 (4.4125 GHz, counts 281 to 284 pass) a window is therefore always accepted from -21.9 to +25.0 MHz (-0.50 to +0.57 %) and always rejected beyond -37.5 and +40.6 MHz (-0.85 and +0.92 %). An error near the tolerance also moves the phase sample every NFRAC/(2 x error), 141 ns at 31.25 MHz, so most of its windows fail the phase test as well.

A failed window in LOCKED leaves the loop running. The sequencer goes to ACQUIRE with the detector live, and only a missing reference presets vctrl. ACQUIRE has a limit of 1023 cycles, after which band search restarts. After two such restarts without a held lock the sequencer stops in the fault state.

A loop railed within the count tolerance passes the windows in which its phase sample stays still and fails the others, so lock comes and goes and each loss starts ACQUIRE's limit again. Without an override, band search keeps the target within the reach of the chosen band and the tracking path follows temperature. Under band override nothing else ends it, so the sequencer counts the lock losses. The fourth loss (LOCK_LOSSES = 4) ends the attempt as ACQUIRE's limit does. It sets the lock-loss flag (STATUS[16]) and returns to band search, which the override turns into calibration and a new release, or stops in the fault state after the second retry. The retries and the losses are cleared only by a lock held for 8191 cycles (LOCK_HELD, 16.4 us) and by the events that clear the error flags. A railed loop can hold lock that long only when its error is below NFRAC/(2 x 16.4 us), under 300 kHz at any word, which is inside the 500 kHz of the cold-start row.

## Reference loss and relock

The reference domain has no clock while the reference is missing, so the watchdog runs on FBC. A 2-bit Gray count of refclk edges crosses into the FBC domain through two flops. The reference counts as missing once more than WATCHDOG_LIMIT = 6 FBC cycles pass with no change of that count. The flag then raises pre, which presets vctrl and parks the detector, and holds the accumulator, while band, gain and the rest of the reference domain keep their values. track_hold stays low. With vctrl at vpre the tracking cell's integrator has no input and keeps its correction, so the loop relocks on a ring that is still trimmed for the die's temperature. The first change of the Gray count after the reference returns clears the flag, so pre falls and the loop runs again within about three FBC cycles.

The fastest FBC is the fastest band divided by 8, 709 MHz at ff in the schematic vco bench, which sees a reference edge at least every two FBC cycles. Six cycles therefore never trigger while the reference runs. A running loop's FBC near 500 MHz flags a missing reference after 7 to 9 FBC cycles (14 to 18 ns), well inside a 20-cycle (40 ns) loss, and the slowest FBC of band search, about 270 MHz at ss (band 0 divided by 10), within about 33 ns. A Gray count rather than a toggle is used so that an FBC slower than the reference still sees a change.

Each outage also toggles a flag that crosses back to the reference domain. When the reference returns, the sequencer sees the toggle, drops lock and enters RELOCK, or restarts band search if the outage fell in band search or calibration. RELOCK has a limit of 511 cycles, after which band search restarts (review case R2-1), as it does on every write of NFRAC.

## Modulator

`tonra_modulator` holds a 20-bit phase accumulator. On each rising FBC edge it advances by alpha, the fraction of NFRAC, and sets up the next cycle: the modulus (mod = N - 8 plus the carry of the accumulator plus alpha) and the interpolator weight of the next divider edge.

| port | width | direction | function |
|---|---|---|---|
| clk | 1 | in | FBC |
| rst_n | 1 | in | asynchronous reset, active low |
| hold | 1 | in | holds the accumulator and requantizer |
| pi_en | 1 | in | interpolator enable, low forces every weight to zero |
| nint | 4 | in | integer part N of NFRAC (8 or 9) |
| alpha | 20 | in | fraction of NFRAC, 477 Hz a step |
| mod | 2 | out | modulus - 8 for the next division cycle |
| half | 4 | out | high time in oscillator half periods, round(NFRAC) |
| therm | 16 | out | thermometer code of the weight w in 0 to 16 |

The modulator keeps acc + alpha in a register of its own (acc_next), which a held modulator keeps up to date, so that no FBC path chains two 20-bit additions. The first edge after a reset without hold repeats the residue once.

The weight is a first-order error-feedback requantization of 16 times the accumulator. The integer part of 16 acc plus the last error is w, and its fraction is the new error. w therefore differs from 16 acc by less than one LSB, and the difference is first-order shaped.

The divider takes mod and half at the end of its high time and applies them to the cycle that starts at its next rising edge. WREG loads the weights on the falling FBC edge, while FBA and FBB are both low, and the detector uses them at the next FBA and FBB edges. With these two timings the weight that reaches the detector belongs to the edge it is applied to (see the note on the weight timing of the behavioural loop).

The modulator reads NFRAC and pi_en from a copy in the register block. The copy changes only after the hold request has been high for 8 refclk cycles, and the request stays high until the copy has been still for 8 more, so the FBC side always samples a settled word. A change of NFRAC or pi_en raises the request by itself, even in a running loop, and holds the accumulator for about 16 reference cycles.

## Clock domains and timing

| signal | from | to | crossing |
|---|---|---|---|
| hold request | refclk | fbc | two-flop synchroniser, reset high |
| NFRAC and pi_en copy | refclk | fbc | quasi-static, changes only while the modulator is held |
| reference Gray count | refclk | fbc | two-flop synchroniser, one bit changes an edge |
| refclk as data | refclk | fbc | phase sample, two flops |
| outage toggle and phase sample | fbc | refclk | two-flop synchroniser |
| count, qp and rb | fcnt | refclk | quasi-static, taken together 6 ns after cnt_en falls |

The flow must treat the copy, the count with qp and rb, and refclk-as-data as timing exceptions (false paths into the FBC and refclk flops that sample them), and time everything else in its own clock.

FBC runs at the band's frequency divided by the modulus while the loop is unlocked, up to 709 MHz at ff in band 15. The FBC logic is held but not gated until the loop is released. It stays clocked, so it must hold timing at the fastest FBC, taken as 750 MHz (1.33 ns). The FBC domain contains the synchronisers, a 4-bit watchdog counter, the phase sample and the modulator, whose longest paths are single 20-bit additions and a 20-bit comparison. After routing, the stock OpenROAD flow leaves 55 ps of setup slack at the slow corner and 26 ps of hold slack at the fast one, with a 5 % derate, over both clocks (see the flow manual). A rough synthesis outside the project (Yosys with the stock flow's Kogge-Stone carry map and its ABC speed script, ASAP7 RVT SS libraries, ideal clocks and no wire loads, 2026-12-20) gave 188 ps of setup slack on FBC at 1.333 ns and 555 ps on refclk at 2 ns, for about 450 um2 of cells.

## Verification

| test | what it checks | result |
|---|---|---|
| tests/logic/modulator_tb.sv (ctest modulator) | mean modulus, residue, requantizer error, thermometer, high time | 36 passed |
| tests/logic/logic_tb.sv (ctest logic) | registers, band search over 41 words at four band tables (26 of them beyond an end band), the fifth window, a count tie, calibration codes and range flag with qp and rb from the toy counter (each calibration window starting at its own ring phase, so that the ckb count runs one behind, even and one ahead, and COUNT's D equal to the toy's own half-period difference and within two counts of the exact one), a difference near 115 whose code is that of the exact difference, a negative difference, lock held at 1.6 counts and dropped at 2.6 counts either way, a slip with the count right, relock after an outage with track_hold low throughout, lock loss without preset, NFRAC restart and the modulator's new mean modulus, overrides, a loop 15 MHz off under band override (12 lock losses, the lock-loss flag, fault), time-outs, a word written late in band search, the coarse code at counts 101, 102, 121, 122, 145 and 146 and within each bin (a 32-cycle window, code 1 throughout it, STATUS and COUNT), lock at code 3 and the code kept through a new word, an outage in the coarse window, the coarse override and the coarse time-out, idle | 171 passed |
| benches/logic_reset.sh | output bits and register bits unknown after reset with every flop starting unknown, and the four registers against their reset values | reset_unknowns = 0, no wrong value |

Copies of the logic with a tie that keeps the upper band, with twice the band reach, with twice the lock tolerance, or with the phase test left out each failed this bench, and so did copies whose half-period count swapped rb1 and rb0 or took N_ck as 2 q + qp (commit 563f26c). The logic bench closed around the model is part of the model. The logic bench here uses a toy oscillator and counter. Its bands are geometric at 3.6 % a step with a linear gain, and its loop either locks in quadrature at once or rails at the window's end, so it tests the logic's decisions and not the loop's dynamics.

The reset test runs tonra_logic in Icarus with both clocks running, holds rst_n low for five reference cycles, and counts the output bits and the bits of each register read that are X or Z in reset, one cycle after release and 20 cycles after release. A register that reads other than its reset value at any of these points stops the test. A copy of the logic without the reset of the modulator's modulus gave reset_unknowns = 2, and a copy without the reset of the gain output gave 3.

`verilator --lint-only -Wall`, `iverilog -g2012 -Wall` and Yosys `read_slang` followed by `synth` pass on the whole logic with no warnings. The generic Yosys synthesis has 4269 cells, most of them in the calibration multipliers (3737 before the half-period count, which widened D, its product and the upper window's count by 2 bits each).
