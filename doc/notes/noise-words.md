# Jitter decks at every word

The model bench's jitter part (benches/noise.sh) runs its decks at the lock point of the bench's own word, and that ring noise serves every word of the jitter sweep. `make noise-words CORNER=C` runs the same decks at the lock point of each word of a grid instead: sixteenths from 8.0 to 9.6 at tt, eighths at ss and ff, 9.6 included. The model bench makes its fits as usual, and its NOISE_WORDS hook then calls noise.sh once a word, in its own folder (word_W), with NOISE_DECKS_ONLY set. Every deck runs (sensitivity, ring noise, detector noise, clock stage, seed currents), and tonra-model jitter takes that word alone over a 1 us run, so the printed figures are the random part through the loop of that word with the ring noise of its own lock point. The 100 us spur runs are left out. Every figure below is an estimate from simulated sensitivities and device noise, on the schematic.

## Runs

| corner | command | commit | words run | failed | CPU |
|---|---|---|---|---|---|
| tt | `make noise-words CORNER=tt`, ended by hand during 9.0 | d77f9d9 | 16 (8.0 to 8.9375) | 8.8125 | 1669 s for 15 words |
| tt | `NOISE_WORDS="8.8125 9.0000 9.0625 ... 9.6000" signoff sim signoff/tonra.toml model --corner tt --out build/noise-words/tt-rest`, ended by hand during 9.375 | 0c947a1 | 7 (8.8125 to 9.3125) | 9.1875 | 708 s for 6 words |
| tt | `NOISE_WORDS="8.8125 9.1875 9.3750 9.4375 9.5000 9.5625 9.6000" signoff sim signoff/tonra.toml model --corner tt --out build/noise-words/tt-last` | 45322b9 | 7 | none | 804 s for 7 words |
| ss | `make noise-words CORNER=ss` | d77f9d9 | 14 | none | 24.6 min for the run, 1463 s for the words |
| ff | `make noise-words CORNER=ff`, started on 0c947a1, with noise.sh changed to that of 45322b9 during 8.875 | 0c947a1, then 45322b9 | 14 | 8.875 | 32.1 min for the run, 1843 s for 13 words |
| ff | `NOISE_WORDS="8.8750" signoff sim signoff/tonra.toml model --corner ff --out build/noise-words/ff-last` | 45322b9 | 1 | none | 113 s |

Every word of the three grids has run at least once without failure, and every word that failed has run again on commit 45322b9, the deck as it now stands. The CPU time of a word is the jitter_cpu_s that noise.sh prints (user and system time of its decks and of tonra-model). A whole run's time also holds the fits, which came from build/fits, where earlier runs of the same decks had left them. The machine ran other benches at the same time, so a word took 90 to 160 CPU seconds, against 83 s for the same word on a quieter machine. The commits differ only in the sensitivity deck's start and current tolerance, and 8.8125 at tt, run on two of them, agrees within 0.01 ps.

## Failures

| run | word, band, vctrl | failure | cause and fix |
|---|---|---|---|
| ss, before 32488ed | 9.125, 14, 0.3892 V | no ck slew | The 40 % and 60 % crossings of ck were each taken as the first rise after 10 ns. When 10 ns fell inside a rising edge above 40 %, the 60 % crossing came first and the slew was negative. The 60 % crossing is now taken after the 40 % one. |
| tt, d77f9d9 | 8.8125, 10, 0.3874 V | timestep too small at 12.324 ns, trouble at vbt0#branch | The run stops at the corner of the first charge kick on vs. Moving the kick by 0.1 ps moves the stop with it, and itl4 = 100 does not help. With the band sources replaced by 1 ohm ties the trouble moves to ven#branch, and with en tied as well to vbpv#branch. These sources drive gates only, so their current is the gates' displacement current, which the convergence test held to the default abstol of 1 pA. With abstol at 100 pA (0c947a1) the word runs. |
| tt, 0c947a1 | 9.1875, 11, 0.3803 V | timestep too small at 12.229 ns, trouble at vbt0#branch | The same stop at the first vs kick. With abstol at 10 nA (45322b9) the word runs. The gear method also ran it, but the project's decks use trap. The ring's currents are about 1 mA, so reltol (1e-4) sets their tolerance at about 100 nA, and 10 nA does not loosen it. |
| ff, 0c947a1 | 8.875, 5, 0.3359 V | syntax error in noise.sh | Not a failure of the deck: noise.sh was changed while the run read it. The word ran again on 45322b9. |

The failure first reported, a singular matrix at xvco.fast_b and vbpv#branch with node voltages of NaN, was not reproduced. The sensitivity deck's operating point and its first 2 ps were run at every band and 40 values of vctrl from 0.215 to 0.488 V, at tt with the deck as it was (the ring without the driver and the sampling load) and at ff with the present start. All 640 points converged in both sweeps, as did 176 coarser points at each corner with either deck. Every one of them needed ngspice's dynamic gmin stepping. The present start takes the ring from ring_ic in benches/lock.sh and holds the bypass logic as it stands once settled after enable (ramp and fast_x high, fast low, fast_b high), so that the operating point does not rest on the ramp, which only a 2 uA source feeds. The stops above also name vbpv#branch among the gate-only sources, so the reported failure may be of the same kind.

## Results

The random part runs from 1.86 to 2.07 ps at tt, 1.69 to 1.87 ps at ss and 2.52 to 2.61 ps at ff. The model bench's own lock point at 8.825 gives 2.05 ps at tt (commit 45322b9), within 0.02 ps of the largest word's. At tt the words split into two groups about 0.15 ps apart, in which the detector's share is about 1.38 or about 1.26 ps and the oscillator's about 1.50 or about 1.38 ps, and the ISF rms stays within 463 to 529 s/C across the range. Columns are the printed figures jitter_random_estimate_ps, jitter_estimate_oscillator_ps, jitter_estimate_oscillator_source_ps, jitter_estimate_detector_ps, isf_rms_s_per_c, vco_free_1mhz_estimate_dbc and jitter_cpu_s.

### tt

| word | band | vctrl (V) | random (ps) | oscillator (ps) | of it through vs (ps) | detector, buffer and bias (ps) | ISF rms (s/C) | ring at 1 MHz (dBc/Hz) | CPU (s) | commit |
|---|---|---|---|---|---|---|---|---|---|---|
| 8.0000 | 7 | 0.3370 | 2.04 | 1.48 | 1.38 | 1.40 | 504 | -82.8 | 136 | d77f9d9 |
| 8.0625 | 7 | 0.3171 | 2.02 | 1.47 | 1.36 | 1.39 | 508 | -82.8 | 122 | d77f9d9 |
| 8.1250 | 8 | 0.3969 | 2.07 | 1.54 | 1.43 | 1.38 | 529 | -82.4 | 136 | d77f9d9 |
| 8.1875 | 8 | 0.3766 | 2.06 | 1.54 | 1.42 | 1.37 | 513 | -82.4 | 97 | d77f9d9 |
| 8.2500 | 8 | 0.3562 | 2.05 | 1.52 | 1.41 | 1.37 | 516 | -82.5 | 91 | d77f9d9 |
| 8.3125 | 8 | 0.3367 | 2.02 | 1.46 | 1.35 | 1.39 | 505 | -82.6 | 106 | d77f9d9 |
| 8.3750 | 8 | 0.3174 | 2.01 | 1.45 | 1.34 | 1.39 | 476 | -82.6 | 131 | d77f9d9 |
| 8.4375 | 9 | 0.4002 | 2.07 | 1.54 | 1.43 | 1.37 | 525 | -82.1 | 112 | d77f9d9 |
| 8.5000 | 9 | 0.3806 | 1.91 | 1.43 | 1.32 | 1.26 | 512 | -82.2 | 117 | d77f9d9 |
| 8.5625 | 9 | 0.3609 | 1.89 | 1.41 | 1.31 | 1.26 | 491 | -82.3 | 124 | d77f9d9 |
| 8.6250 | 9 | 0.3417 | 1.90 | 1.39 | 1.28 | 1.28 | 512 | -82.2 | 116 | d77f9d9 |
| 8.6875 | 9 | 0.3230 | 1.87 | 1.37 | 1.27 | 1.28 | 499 | -82.3 | 93 | d77f9d9 |
| 8.7500 | 9 | 0.3043 | 1.86 | 1.35 | 1.25 | 1.27 | 484 | -82.4 | 107 | d77f9d9 |
| 8.8125 | 10 | 0.3874 | failed: the sensitivity run stopped (timestep too small) | | | | | | | d77f9d9 |
| 8.8125 | 10 | 0.3874 | 2.06 | 1.53 | 1.41 | 1.37 | 518 | -81.8 | 108 | 0c947a1 |
| 8.8125 | 10 | 0.3874 | 2.06 | 1.53 | 1.41 | 1.37 | 518 | -81.8 | 135 | 45322b9 |
| 8.8750 | 10 | 0.3684 | 2.04 | 1.51 | 1.39 | 1.36 | 514 | -81.9 | 92 | d77f9d9 |
| 8.9375 | 10 | 0.3494 | 2.02 | 1.46 | 1.35 | 1.39 | 495 | -82.0 | 88 | d77f9d9 |
| 9.0000 | 10 | 0.3313 | 1.88 | 1.37 | 1.27 | 1.27 | 485 | -82.0 | 120 | 0c947a1 |
| 9.0625 | 10 | 0.3131 | 1.86 | 1.36 | 1.25 | 1.27 | 499 | -82.0 | 114 | 0c947a1 |
| 9.1250 | 11 | 0.3987 | 2.04 | 1.51 | 1.39 | 1.37 | 507 | -81.7 | 110 | 0c947a1 |
| 9.1875 | 11 | 0.3803 | failed: the sensitivity run stopped (timestep too small) | | | | | | | 0c947a1 |
| 9.1875 | 11 | 0.3803 | 1.90 | 1.42 | 1.31 | 1.26 | 494 | -81.6 | 124 | 45322b9 |
| 9.2500 | 11 | 0.3619 | 1.89 | 1.42 | 1.30 | 1.25 | 508 | -81.6 | 130 | 0c947a1 |
| 9.3125 | 11 | 0.3439 | 1.87 | 1.36 | 1.24 | 1.28 | 492 | -81.8 | 126 | 0c947a1 |
| 9.3750 | 11 | 0.3264 | 1.86 | 1.35 | 1.24 | 1.27 | 463 | -81.8 | 130 | 45322b9 |
| 9.4375 | 11 | 0.3089 | 1.86 | 1.36 | 1.24 | 1.26 | 496 | -81.7 | 130 | 45322b9 |
| 9.5000 | 12 | 0.3958 | 1.89 | 1.40 | 1.29 | 1.25 | 503 | -81.4 | 101 | 45322b9 |
| 9.5625 | 12 | 0.3780 | 1.88 | 1.40 | 1.28 | 1.25 | 473 | -81.4 | 90 | 45322b9 |
| 9.6000 | 12 | 0.3673 | 1.88 | 1.41 | 1.29 | 1.25 | 491 | -81.4 | 95 | 45322b9 |

### ss

| word | band | vctrl (V) | random (ps) | oscillator (ps) | of it through vs (ps) | detector, buffer and bias (ps) | ISF rms (s/C) | ring at 1 MHz (dBc/Hz) | CPU (s) | commit |
|---|---|---|---|---|---|---|---|---|---|---|
| 8.0000 | 11 | 0.3651 | 1.85 | 1.36 | 0.96 | 1.24 | 674 | -84.1 | 131 | d77f9d9 |
| 8.1250 | 11 | 0.3174 | 1.81 | 1.31 | 0.94 | 1.24 | 639 | -84.2 | 121 | d77f9d9 |
| 8.2500 | 11 | 0.2688 | 1.74 | 1.28 | 0.91 | 1.17 | 614 | -84.6 | 132 | d77f9d9 |
| 8.3750 | 12 | 0.3648 | 1.84 | 1.35 | 0.95 | 1.23 | 673 | -83.8 | 92 | d77f9d9 |
| 8.5000 | 12 | 0.3190 | 1.77 | 1.26 | 0.90 | 1.24 | 604 | -84.2 | 87 | d77f9d9 |
| 8.6250 | 12 | 0.2724 | 1.75 | 1.30 | 0.91 | 1.16 | 638 | -84.1 | 97 | d77f9d9 |
| 8.7500 | 13 | 0.3731 | 1.84 | 1.36 | 0.95 | 1.23 | 676 | -83.3 | 100 | d77f9d9 |
| 8.8750 | 13 | 0.3286 | 1.77 | 1.25 | 0.90 | 1.24 | 607 | -83.9 | 112 | d77f9d9 |
| 9.0000 | 13 | 0.2846 | 1.75 | 1.30 | 0.91 | 1.16 | 634 | -83.8 | 87 | d77f9d9 |
| 9.1250 | 14 | 0.3892 | 1.87 | 1.40 | 0.94 | 1.23 | 684 | -82.8 | 99 | d77f9d9 |
| 9.2500 | 14 | 0.3459 | 1.76 | 1.24 | 0.89 | 1.24 | 621 | -83.6 | 107 | d77f9d9 |
| 9.3750 | 14 | 0.3037 | 1.77 | 1.28 | 0.89 | 1.22 | 650 | -83.3 | 108 | d77f9d9 |
| 9.5000 | 14 | 0.2586 | 1.69 | 1.25 | 0.87 | 1.13 | 574 | -83.8 | 94 | d77f9d9 |
| 9.6000 | 15 | 0.3783 | 1.78 | 1.30 | 0.90 | 1.22 | 653 | -83.0 | 96 | d77f9d9 |

### ff

| word | band | vctrl (V) | random (ps) | oscillator (ps) | of it through vs (ps) | detector, buffer and bias (ps) | ISF rms (s/C) | ring at 1 MHz (dBc/Hz) | CPU (s) | commit |
|---|---|---|---|---|---|---|---|---|---|---|
| 8.0000 | 2 | 0.3544 | 2.58 | 2.12 | 2.07 | 1.46 | 435 | -79.3 | 144 | 0c947a1 |
| 8.1250 | 3 | 0.3911 | 2.61 | 2.15 | 2.11 | 1.47 | 448 | -79.0 | 130 | 0c947a1 |
| 8.2500 | 3 | 0.3566 | 2.57 | 2.12 | 2.07 | 1.46 | 439 | -79.1 | 139 | 0c947a1 |
| 8.3750 | 4 | 0.3952 | 2.61 | 2.15 | 2.11 | 1.47 | 438 | -78.8 | 148 | 0c947a1 |
| 8.5000 | 4 | 0.3617 | 2.57 | 2.11 | 2.07 | 1.46 | 440 | -78.9 | 135 | 0c947a1 |
| 8.6250 | 5 | 0.4003 | 2.60 | 2.14 | 2.10 | 1.47 | 456 | -78.6 | 157 | 0c947a1 |
| 8.7500 | 5 | 0.3679 | 2.56 | 2.10 | 2.06 | 1.46 | 435 | -78.7 | 140 | 0c947a1 |
| 8.8750 | 5 | 0.3359 | failed: noise.sh edited while it ran | | | | | | | 0c947a1 |
| 8.8750 | 5 | 0.3359 | 2.52 | 2.05 | 2.01 | 1.47 | 432 | -78.7 | 113 | 45322b9 |
| 9.0000 | 6 | 0.3751 | 2.56 | 2.10 | 2.06 | 1.46 | 434 | -78.4 | 138 | 45322b9 |
| 9.1250 | 6 | 0.3438 | 2.52 | 2.05 | 2.00 | 1.47 | 430 | -78.5 | 147 | 45322b9 |
| 9.2500 | 7 | 0.3849 | 2.56 | 2.11 | 2.07 | 1.46 | 444 | -78.2 | 149 | 45322b9 |
| 9.3750 | 7 | 0.3541 | 2.54 | 2.08 | 2.04 | 1.45 | 425 | -78.2 | 145 | 45322b9 |
| 9.5000 | 8 | 0.3955 | 2.56 | 2.10 | 2.06 | 1.46 | 439 | -78.0 | 150 | 45322b9 |
| 9.6000 | 8 | 0.3715 | 2.54 | 2.09 | 2.05 | 1.45 | 431 | -78.0 | 119 | 45322b9 |
