# Run time of the PD-PI bench

A corner of the PD-PI bench runs two window decks, 22 transfer decks (the matched circuit and ten seeds at each end of the window) and the park deck. In the spec check of commit 7f53082 (`signoff run signoff/tonra.toml --only spec`, eight jobs on 8 cores) the bench took 366.5 s at tt, 362.5 s at ss and 367.0 s at ff. At tt the two window decks took 45 s, the transfer decks 303 s (13 to 15 s each) and the park deck 22 s, from the times of their logs.

A transfer deck spends its time in the devices. A copy of the matched deck at the low end at tt, run alone with `rusage all`, took 3158 time points and 10,022 Newton iterations in the transient and 369 in the operating point. Of its 14.8 s, 13.2 s went to loading the BSIM-CMG devices, 0.74 s to factoring and 0.20 s to solving the matrix. The maximum step of 20 ps sets about 2160 of the time points, and the edges the rest.

## Changes

The transfer and park decks now use the KLU solver. It factors and solves their matrices faster and needs fewer iterations for the operating point, and the decks accepted the same time points as before at tt, ss and ff, except seed 9 at the high end at tt (3161 against 3163). The load of the devices is unchanged, so the saving is small (see CPU time).

The window decks keep the default solver. They start under uic from an operating point, and the one that KLU solved gave them slightly different time points (2854 against 2852 at the low end at tt) and 3.6 % more Newton iterations, which cost more than the faster factoring saved. Saving only the vectors that each deck writes was tried as well and dropped, because it saved no measurable CPU.

## Changes to the time axis

Neighbouring codes differ by about 3 uA in their mean current, while out carries 100 to 200 uA for a few tens of picoseconds around each edge of the reference, and these edges fall on the boundaries between codes. At tt, 0.005 LSB is 0.014 uA, about a ten-thousandth of that current, which is finer than the 20 ps step integrates it. The integration error sits at single codes (as the note on the INL rms records for code 11 at tt), and any change to the time points moves it from one code to another. The copies below, of the decks of the same spec check, were rejected for this reason.

| change | time points | figures |
|---|---|---|
| transfer, maximum step 25 ps (matched, low end, tt) | 2819 against 3158 | code 14 moved by 0.215 uA (0.077 LSB), DNL by 0.043 LSB, INL rms by 0.0025 LSB |
| transfer, maximum step 40 ps (the whole bench at tt and ss, stopped during the seeds at the high end) | 2297 against 3158 | a seed's INL moved by up to 0.019 LSB (seed 5, low end, tt), its INL rms by up to 0.0041 LSB and the matched DNL at the high end by 0.045 LSB |
| transfer, three lead cycles in place of four (matched, low end, tt) | 3016 | codes 11 and 12 exchanged 0.177 uA (0.063 LSB) |
| transfer, two lead cycles | 2874 | code 0 moved by 0.104 uA, the INL rms by 0.0059 LSB and the LSB by 0.010 uA |
| window, maximum step 20 ps (low end, tt) | 1826 against 2854 | dmy's extremes moved by up to 0.34 mV and the least tail vds of units 0, 5, 10 and 15 by 0.57 mV |

A 40 ps step would take away 27 % of the transfer decks' time points, but it moves single seeds by four times the tolerance of the INL figures. The window decks at 20 ps would save about 10 s a deck and were left at 10 ps, because their figures would then move by more than 0.1 mV.

## Results

Before: the spec check of commit 7f53082 above. After: `signoff sim signoff/tonra.toml pdpi --corner C -j 1 --out build/runs/NAME` (schematic, ten seeds) on commit 25a035e at tt, ss, ff and the crossing of the slow transistors with the passives at -20 % (`--corner ss --at res_scale=0.8 --at cap_scale=0.8 --at temp=125 --at vdd=0.665`), runs g_tt, g_ss, g_ff and g_low. The same runs on commit 8e23a5e, which also had .save lines, read the same figures to the last digit. The crossing's before figures are those of the note on the steering gate drivers (commit c5f7991, whose bench and circuits are those of commit 7f53082), which records pdpi_inl, pdpi_inl_rms and the two matched INL rms figures.

The tolerances are 0.0001 LSB on every INL and DNL figure, 0.001 uA on every code current and LSB, 0.1 mV on every window voltage and 0.01 mW on the power, and the park and preset figures must read the same to the digits printed. Every figure is within them. At tt, ss and ff the window, park and preset figures read exactly as before, the code currents moved by at most 0.0001 uA (iout_hi_w10_ua at ss), and every INL and DNL figure reads the same to four places.

| figure | tt | ss | ff | ss, passives -20 % |
|---|---|---|---|---|
| inl_lsb | 0.1581 | 0.1960 | 0.1296 | 0.2777 |
| inl_rms_lsb | 0.0827 | 0.1142 | 0.0730 | 0.1814 |
| dnl_lsb | 0.1767 | 0.1610 | 0.1661 | 0.1553 |
| inl_matched_lsb | 0.0686 | 0.1024 | 0.0561 | 0.1980 |
| inl_rms_matched_lo_lsb, inl_rms_matched_hi_lsb | 0.0505, 0.0214 | 0.0744, 0.0320 | 0.0411, 0.0109 | 0.1404, 0.0489 |
| parked_current_ua | 0.187 | 0.379 | 0.208 | 0.338 |
| preset_hold_mv | 1.91 | 2.06 | 2.96 | 1.77 |
| vds_tail_min (V) | 0.0982 | 0.0976 | 0.0940 | 0.0978 |
| ripple_pp_mv | 41.5 | 26.4 | 63.0 | 47.7 |

## CPU time

The after runs were made two at a time on a machine shared with other simulation jobs at a load of 4 to 12 on 8 cores, where seed 10 at the high end at ss took 22 s in one run and 40 s in a run beside it. Their cpu_s (391.9 s at tt, 379.3 s at ss, 476.0 s at ff and 476.4 s at the crossing) cannot resolve a change of a few percent against the 366.5, 362.5 and 367.0 s of the spec check. The saving was therefore taken from copies of the matched transfer deck at the low end at tt, run before and after side by side in three pairs with `rusage all`. The after deck was that of commit 8e23a5e, whose .save line changes none of the figures in the table.

| per transfer deck | before | after |
|---|---|---|
| time points, transient iterations | 3158, 10,022 | 3158, 10,022 |
| operating point iterations | 369 | 272 |
| factor and solve (s) | 0.94, 1.02, 1.06 | 0.59, 0.75, 0.78 |
| device load (s) | 11.8, 12.9, 14.5 | 11.4, 15.7, 15.6 |
| whole deck (s) | 13.3, 14.5, 16.2 | 12.5, 17.2, 17.1 |

The device load, which the change does not touch, varied by a third with the machine's load. The factoring, solving and the shorter operating point save about 0.4 s a transfer deck, about 3 % of its CPU and about 10 s a corner.

## Not met

The bench saves about 10 s of its 366 s a corner and stays far above the 4.5 CPU minutes a corner aimed at. The transfer decks hold over 80 % of its time, and only fewer time points would take a large part of it away, which the tolerance of the INL figures does not allow with the codes measured as they are. Measuring each code between instants away from the reference edges might let a coarser step hold the figures, but it changes the method and every INL figure, and it was not tried.
