# Run time of the loop and model benches

Most of the loop bench's CPU goes to the ten-cycle run, the whole top (920 FinFETs) at the 4 ps step of the oscillator decks, and to the settling run. The model bench spends it on its 16 band decks, the divider and transfer decks and the jitter estimate's sensitivity deck. Each deck is one single-threaded ngspice run, and its time is the span between its deck and log files.

| deck | loop tt | loop ss | loop ff | model tt |
|---|---|---|---|---|
| dc, coarse rings, band scan | 37 s | 34 s | 40 s | 33 s |
| band decks (one in the loop, 16 in the model) | 11 s | 11 s | 11 s | 167 s |
| divider | 79 s | 70 s | 79 s | 91 s |
| detector transfer | 55 s | 57 s | 58 s | 72 s |
| settling run | 163 s | 181 s | 172 s | |
| ten-cycle run | 517 s | 438 s | 541 s | |
| sensitivity deck, noise decks, tonra-model jitter | | | | 166 s |
| bench (cpu_s) | 775.4 s | 710.9 s | 816.4 s | 480.2 s |

These are from the spec check of commit 7f53082 (`signoff run signoff/tonra.toml --only spec`, eight jobs on eight cores, schematic, NFRAC 8.825). The model bench took 460.4 s at ss and 521.4 s at ff.

## Changes

The ten-cycle run and the model bench's band and divider decks use KLU in place of the default sparse solver. The waveforms agree within rounding. On the ten-cycle deck of the tt run folder above, run again side by side on an idle machine, the deck took 384 s with KLU against 410 s without, and a band deck took 10.8 s against 11.5 s. The divider deck took 83.2 s against 90.4 s, its FBA line moved by at most 0.25 mV and its delays by about 0.001 ps.

Every deck whose results feed the settling run keeps the default solver. That run's stop rule compares frequency readings near its 50 kHz threshold, and those readings move by about 10 kHz for changes at the level of rounding. With KLU in the divider deck alone, the tt settling run ended 40 ns later (settle_ns 280 against 240), and KLU in the settling run itself did the same and took 148 s against 139 s. The transfer deck also keeps the default solver, because KLU saved only 2.5 % there and moved pd_inl by up to 0.0003 LSB. The sensitivity deck keeps it too (4 % saved, ck moved by up to 20 uV, and the jitter estimate rests on edge shifts of femtoseconds).

The ten-cycle run ends half a nanosecond after the reference edge that closes its ten cycles after the step, instead of at the end of its .tran line 3.2 to 3.6 ns later. Nothing is measured past that edge but the ck rise that closes the period count, which comes within a period. The deck writes 5 to 6 % fewer time points.

| ten-cycle run | tt | ss | ff |
|---|---|---|---|
| time points, before | 16,688 | 15,674 | 18,080 |
| time points, after | 15,704 | 14,866 | 17,010 |
| end of the run, before and after (ns) | 61.50, 57.87 | 61.50, 58.33 | 61.50, 57.86 |

The jitter estimate sweeps nine words instead of 13 (see the note on the jitter estimate), which saves about 5 CPU seconds a corner.

## Figures

After the change, `signoff sim signoff/tonra.toml loop --corner C -j 1` was run at tt, ss and ff (schematic, NFRAC 8.825, three at a time on a shared machine) from the working tree of commit 2fe313a before its last edit, which renamed a variable and leaves an empty line in the loop's divider deck. Every figure of the fits and the settling run is the same as in the spec check of commit 7f53082, to the last printed digit, and so is the parameter file. The ten-cycle figures moved by the amounts below, which is the tolerance stated for this change. The tt column equals the run of the unchanged deck with KLU alone, so the earlier end moves no figure.

| figure | tt before | tt after | ss before | ss after | ff before | ff after | tolerance |
|---|---|---|---|---|---|---|---|
| ten_step_ps | 106.269 | 106.296 | 106.770 | 106.775 | 104.001 | 104.009 | 0.05 ps |
| ten_agreement_pct | 11.8176 | 11.6857 | 13.8199 | 13.8236 | 17.3774 | 17.3768 | 0.2 |
| ten_count_error | 0.41176 | 0.41197 | 0.42941 | 0.42941 | 0.41844 | 0.41848 | 0.001 |
| ten_correction_pct | 93.51 | 93.63 | 97.17 | 97.20 | 96.21 | 96.22 | 0.2 |
| power_mw | 3.262926 | 3.262938 | 3.007477 | 3.007478 | 4.043606 | 4.043606 | 0.001 % |
| ten_bypass_gate_v | 3.93455e-7 | 3.93434e-7 | 3.47245e-5 | 3.47245e-5 | 1.95478e-8 | 1.95371e-8 | 1e-10 V |

`signoff sim signoff/tonra.toml model --corner C -j 1` was run at tt, ss and ff on commit 2fe313a in the same way. The model's rows read the same figures as in the spec check, cold_start_us (1.826, 1.89, 1.77) and relock_ns (268, 347, 238) among them, but for the changes below. The band table moved by at most one unit in its seventh digit (6e-7), and the fitted divider delays by at most 0.0011 ps.

| figure | tt before | tt after | ss before | ss after | ff before | ff after | tolerance |
|---|---|---|---|---|---|---|---|
| vs_pole in the parameter file (MHz) | 230.917710 | 230.917712 | 169.504023 | 169.504014 | 362.612216 | 362.622883 | 5e-5 of the figure |
| vco_start_ns | 9.308854 | 9.308860 | 10.83209 | 10.83209 | 7.529663 | 7.529664 | 1e-5 ns |
| fba_delay_m8_ps | 71.11583 | 71.11501 | 99.80574 | 99.80570 | 51.86276 | 51.86268 | 0.002 ps |
| bandwidth_min_mhz | 21.2394 | 21.2394 | 22.7042 | 22.7042 | 22.2361 | 22.2357 | 0.001 MHz |
| phase_margin_deg | 61.8847 | 61.8847 | 59.7887 | 59.7887 | 61.9164 | 61.9163 | 0.001 deg |
| jitter_ps | 3.27341 | 3.27340 | 2.50603 | 2.50606 | 3.13008 | 3.13007 | 0.0001 ps |

The tonra.params files of the crossings in tests/cases were made by this bench and were not made again. Made now, they would differ from the files of the old bench by these amounts.

The machine carried other simulations at a load of 8 to 10 during these runs, against eight jobs in the spec check, and the divider deck at ss took 216 s against 70 s. The loop bench's cpu_s came to 765.6 s at tt, 716.8 s at ss and 827.7 s at ff, so it shows no saving, while the ten-cycle deck itself took 452, 393 and 497 s against 517, 438 and 541 s. The model bench's came to 656.0, 629.1 and 677.9 s against 480.2, 460.4 and 521.4 s, with jitter_cpu_s at 153.8, 138.6 and 161.2 s against 123.7, 109.8 and 129.5 s for fewer words, so those runs give no measure of the saving. The savings above are from the decks run side by side.

For a comparison under one load, the loop bench of commit 7f53082 and that of commit 2fe313a were run side by side at tt outside signoff (`sh benches/model.sh loop` with the environment, header and netlist of the tt run above, in folders of their own under build/exp), with one other simulation on the machine and a load of 7 to 8. Their figures equal those of the spec check and of the tt run above. cpu_s came to 812.6 s before and 695.4 s after (14 % less), and the ten-cycle deck took 413 s and 319 s. The model bench was run the same way at tt, the two side by side at a load of about 7: cpu_s came to 578.0 s before and 567.0 s after (2 % less), the band decks took 219 s and 210 s, the divider deck 115 s and 111 s, and jitter_cpu_s read 147.5 s and 149.0 s.

## Not changed

The ten-cycle run settled ten cycles until it was started in lock on the whole top's own ring (see the note on the ten-cycle run started in lock). Its baseline then moved about 2 ps a cycle, because the first reference edge came 19 to 30 ps early after the reference was held low, and the drift set most of the gap to the model (11.7 % at tt and 17.4 % at ff, spec check of commit 7f53082). It now settles five cycles after a short probe run of the same deck, and the bench took 11 to 15 CPU seconds less a corner in the runs of that note.

The band decks keep their 7 ns start. At tt the ring's frequency still rises by 0.04 % a nanosecond over 5 to 7 ns in bands 0, 10 and 15, so a shorter start would move the first point of every band.

A maximum step of 10 ps in the transfer deck took 38.7 s against 60.9 s, but it moved the 17 code currents by 24 to 70 nA (up to 0.025 LSB), so the deck keeps 5 ps.

The loop bench's target of 8.5 CPU minutes a corner and the model bench's 6.5 are not met by these changes. Side by side at tt, the loop bench fell by 14 % and the model bench by 2 %.
