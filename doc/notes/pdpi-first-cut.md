# PD-PI, buffer, filter and bias: first cut

The detector is a CML XOR with PMOS current-source loads that also act as the charge pump. Sixteen unit tails (nmos_rvt l=336n nfin=16 at vbn) each steer through their own slvt switch pair to an FBA side or an FBB side, set by t[j] and its complement made in the cell. Each side has its own feedback pair, and all 32 pairs meet in one shared ref quad that connects the current to out while ref and the feedback differ and to dmy otherwise. Out is the filter node (vctrl), so a late feedback pulls vctrl down and the oscillator speeds up.

Because every unit has its own feedback pair, a unit's switch drop does not depend on how many units sit on its side, and the ref quad always carries all 16 units. This takes the place of the two extra XORs of the architecture, whose task was to keep the load current constant (see pdpi-switch-drop.md). The buffer holds the mean of dmy at vctrl. A 1.2 pF capacitor on dmy takes the dmy leg's 1 GHz current, so dmy ripples as much as vctrl but in anti-phase.

## Blocks

| block | ports as built | FinFETs |
|---|---|---|
| pdpi | vdd vss ref refb fba fbab fbb fbbb t15 ... t0 vbn vbp out dmy | 150 |
| ugbuf | vdd vss vbn in out | 12 |
| lpf | vdd vctrl vss pre vpre | 6 |
| bias | vdd vss en gain2 gain1 gain0 psel1 psel0 vbn vbp vbpv vpre | 37 |

The filter gained a vdd port for the inverter of its preset switches.

## Bias

A constant-gm core (R = 5.4 kOhm x res_scale, 4:1 NMOS ratio) feeds a gain DAC of 7 + 1 + 2 + 4 units into the lvt PMOS diode at vbp. Half of the DAC current is mirrored into the vbn diode, and the PD-PI loads carry about 8 units each at the density of the vbp diode, so the loads follow the gain code with the tails. The vbpv diode is fed from an slvt mirror near weak inversion (see bias-vbpv-feed.md). A 700 Ohm ladder between an enable header and footer gives vpre at vdd/2, and psel adds a resistor on the upper or lower side for the ±100 mV steps. With en low the core, ladder and outputs are clamped off.

| corner | vbn (V) | vbp (V) | vbpv (V) | unit current (uA) | vbpv current (uA) | vpre at psel 00, 01, 10 (V) | bias power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0.437 | 0.336 | 0.142 | 12.2 | 19.5 | 0.350, 0.449, 0.251 | 0.70 |
| ss | 0.449 | 0.302 | 0.070 | 11.8 | 17.7 | 0.331, 0.418, 0.241 | 0.53 |
| ff | 0.424 | 0.370 | 0.212 | 12.7 | 20.2 | 0.369, 0.475, 0.264 | 0.96 |

The gain code is linear in its bits. Measured at a tail with 0.3 V across it, codes 0 and 7 give 0.72 and 1.35 of the code 3 current at tt (0.74 and 1.28 at ss, 0.71 and 1.38 at ff), against 0.75 x 2^(code/7). psel 11 gives vpre at mid-supply. The preset brings the filter from 0.20 V to within 10 mV of vpre in 31 ns at tt, 45 ns at ss and 20 ns at ff.

## Loop filter

R = 1.6 kOhm, C1 = 35 pF and C2 = 1.2 pF, each scaled by its corner parameter. With Kpd = I/pi for I = 192 uA, Kvco = 1.5 GHz/V, N = 8.8, the VS pole at 250 MHz and the detector's averaging delay of Tref/4, the open loop crosses over at 16.1 MHz with 62.8 deg of phase margin, and the closed loop has a -3 dB bandwidth of 26.3 MHz with 1.2 dB of peaking. At N = 8.0 and 9.6 the bandwidth is 29.4 and 23.7 MHz. With the passives at +20 % and the VS pole at 180 MHz (ss, same current) the margin is 57.5 deg and the bandwidth 33.4 MHz, which the gain calibration must bring back.

## Bench

benches/pdpi.sh runs the window ends and the static transfer. For the window ends, vctrl starts at 0.20 V plus half the ripple and at 0.50 V less half the ripple (41 mV at tt and ss, 64 mV at ff), and the weight register steps w through 0, 8 and 16 with FBA led by w/16 of an oscillator period, so the interpolated edge stays at quadrature. The static transfer holds vctrl's mean at vdd/2 with a 1 uH inductor beside the filter, steps w from 0 to 16 with FBB one oscillator period (226.6 ps) after FBA, and averages the out current over one reference cycle per code. The mismatch runs repeat it for each seed with a threshold offset on every device of the deck. INL and DNL are against the endpoint line.

Results from `signoff sim signoff/tonra.toml pdpi --corner C` on 2026-12-20 (schematic, 10 seeds). The ss run used the bias before its ladder switches were resized, which changes only vpre's psel steps and the ladder's share of the power.

| figure | tt | ss | ff |
|---|---|---|---|
| out_min_lo, out_max_lo (V) | 0.223, 0.266 | 0.245, 0.281 | 0.221, 0.274 |
| dmy_min_lo, dmy_max_lo (V) | 0.248, 0.299 | 0.288, 0.325 | 0.240, 0.295 |
| out_min_hi, out_max_hi (V) | 0.453, 0.499 | 0.456, 0.493 | 0.437, 0.494 |
| dmy_min_hi, dmy_max_hi (V) | 0.444, 0.506 | 0.444, 0.500 | 0.431, 0.494 |
| vds_tail_min (V) | 0.151 | 0.153 | 0.161 |
| ripple_pp_mv | 45.3 | 36.7 | 56.7 |
| power_mw (pdpi, ugbuf, bias, filter) | 0.88 | 0.70 | 1.16 |
| lsb_ua | -2.33 | -2.22 | -2.49 |
| iout at w = 0, 8, 16 (uA) | 20.6, 1.6, -16.7 | 27.6, 9.2, -8.0 | 18.4, -2.0, -21.5 |
| inl_matched_lsb, dnl_matched_lsb | 0.168, 0.056 | 0.263, 0.217 | 0.188, 0.062 |
| inl_lsb, dnl_lsb (worst seed) | 0.302, 0.115 | 0.347, 0.286 | 0.390, 0.139 |
| inl_rms_lsb (worst seed) | 0.170 | 0.257 | 0.215 |
| wall time (s) | 943 | 1025 | 1044 |

The runs shared the machine with other simulations, so the wall time is close to the CPU time of the single-threaded ngspice runs. About a third of it goes to the two window runs, which carry the weight register's 176 devices.

## Open items

- dmy follows the mean of vctrl, but its 1 GHz ripple is in anti-phase, so the two loads see VDS that differ by up to about the ripple amplitude at the FB edges. At the low window end at ss the buffer also leaves dmy about 40 mV above vctrl.
- The static offset at quadrature (iout at w = 8) is +1.6 uA at tt and +9.2 uA at ss, because the loads and the tails lose current differently with VDS. The loop locks slightly off quadrature to absorb it.
- The gain DAC is binary and compresses at the top code, so it spans 0.72 to 1.35 rather than 0.75 to 1.5.
- vbpv carries 17.7 uA at ss against its 20 uA, and its current moves by about 30 % (one sigma) with mismatch in the bias.
- The PD-PI has 150 devices against about 100 planned, and the vbn diode is nmos_rvt l=336n nfin=16 (the W/L of l=42n nfin=2) to match the long tails.
- The static transfer drives t from sources behind 1 kOhm. Only the window runs use the weight register.
- The first code step at ss is 0.22 LSB too large in the matched run, which may be settling of the buffer after the lead cycles rather than the detector. It has not been separated yet.
