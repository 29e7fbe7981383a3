# Buffer swing at the top of the window

The oscillator buffer (vco_buf) couples outp and outn through 10 fF into two inverters that are self-biased at the trip point of a replica. A cross-coupled pair between their outputs (xp and xn) keeps the two sides complementary, and two 12-fin inverters drive ck and ckb. The ring runs from its virtual supply vs, so its swing shrinks with the ring current, and the buffer must restore full swing from whatever the ring gives at the lowest current of the window.

## Failure

At ss, 0.665 V and 125 °C with res_scale and cap_scale at 0.8 and twice the wire loads, the logic picks coarse code 0 and the vco bench stopped in its band table: band 14 at the high end of the window (vctrl 0.477 V) gave no crossing of vdd/2 on ck. This was seen in the runs at twice the loads on commits f97530f and 8bcaf59 (the second from `make wires`), and the seven rows of that crossing had no figure at twice the loads.

## Cause

The ring was running and the buffer was not following it. Copies of the vco bench's band deck were run with the bias in the deck, one band a deck, vctrl stepped from 0.223 to 0.350, 0.477 and 0.500 V and the coarse code at 0, on the circuits of commit 6e5beac (`ngspice -b` in a scratch folder, outside the benches). Over the window at 0.477 V:

| band, wire loads | ring (GHz) | vs (V) | outp (V) | gp (V) | xp (V) | ck (V) |
|---|---|---|---|---|---|---|
| 14, twice | 5.149 | 0.257 | 0.019 to 0.236 | 0.238 to 0.437 | 0.226 to 0.657 | 0.000 to 0.369 |
| 15, twice | 5.307 | 0.257 | 0.019 to 0.236 | 0.238 to 0.437 | 0.269 to 0.660 | 0.000 to 0.214 |
| 13, twice | 5.000 | 0.257 | 0.019 to 0.235 | 0.236 to 0.436 | 0.011 to 0.461 | 0.188 to 0.668 |
| 12, twice | 4.849 | 0.257 | 0.019 to 0.235 | 0.236 to 0.437 | 0.027 to 0.518 | 0.008 to 0.668 |
| 14, stated | 5.233 | 0.257 | 0.019 to 0.236 | 0.233 to 0.440 | 0.057 to 0.549 | 0.000 to 0.668 |

At code 0 and the top of the window vs sits at 0.257 V, so the ring swings only 0.22 V. The coupling keeps about 90 % of it at the first stage's gates (gp), about 0.1 V either side of the 0.338 V trip point. With so little drive the first stage conducts a small part of its full current, while the cross-coupled pair, once it has regenerated, has its full gate drive. At 2 fins against the first stage's 4 the pair therefore held xp and xn part way, on one side or the other from band to band, and ck lost its swing from about 5 GHz at twice the loads. Band 12 at 4.85 GHz, at the top of the range, was already near that edge.

## Attempts

Each was a copy of the same decks at twice the loads with one change to vco_buf. The figure is ck's range over 30 to 32 ns, with vctrl at 0.477 V, in bands 14 and 13 (and 15 and 12 where run). The table above is from the same window.

| change | ck in band 14 (V) | ck in band 13 (V) | other bands |
|---|---|---|---|
| none | 0.000 to 0.369 | 0.188 to 0.668 | band 15: 0.000 to 0.214 |
| cross-coupled pair at 1 fin | 0.000 to 0.669 | 0.000 to 0.669 | band 15 and 12: 0.000 to 0.668 and 0.669 |
| first stage and replica lvt | 0.000 to 0.670 | 0.000 to 0.670 | |
| first stage at 6 fins, replica at 3 | 0.000 to 0.669 | 0.000 to 0.669 | |
| coupling capacitors at 20 fF | 0.015 to 0.668 | 0.000 to 0.668 | |

The ring's frequency moved by under 0.2 % in every attempt. Larger coupling capacitors left ck short of the lower rail in band 14. The pair at 1 fin was kept, because it adds neither the first stage's static current (lvt) nor input capacitance on the ring (6 fins), and the pair still holds xp and xn complementary at the corners.

## Fix and runs

The cross-coupled pair is 1 fin a device from commit 6110078 on. The vco bench was then run at the crossing at twice the loads:

    signoff sim signoff/tonra.toml vco --corner ss --at res_scale=0.8 --at cap_scale=0.8 --at temp=125 --at vdd=0.665 --at wire_scale=2 -j 1 --out build/runs/vco-low-w2

on commit 6110078 (schematic), and every row of the crossing has its figure there:

| row | limit | figure |
|---|---|---|
| range_low_ss_passives_low (GHz) | at most 4.0 | 3.326 |
| range_high_ss_passives_low (GHz) | at least 4.8 | 5.683 |
| band_overlap_ss_passives_low (%) | at least 30 | 58.37 |
| lock_over_temperature_ss_passives_low (mV) | at least 0 | 109.87 |
| lock_over_temperature_seeds_ss_passives_low (mV) | at least 0 | 78.62 |
| bias_mismatch_ss_passives_low (%) | at most 5 | 2.219 |

Band 14 at 0.477 V reads 5.150 GHz and band 15 5.304 GHz. The run took 266.5 CPU seconds (cpu_s).

The runs below were made at the stated loads on commits a225415 to 6744ff2, which change only benches/spur.sh and notes after commit 6110078, so their circuits are those of the fix. Each is `signoff sim signoff/tonra.toml BENCH --corner C -j 1` with the crossing's `--at` options where one is named. The release run's figures are given beside them.

| bench, corner | figures | release run | CPU (s) |
|---|---|---|---|
| vco, ss with the passives at -20 % | 3.335 to 5.769 GHz, 57.19 %, drift margin 109.87 and 78.62 mV, bias mismatch 2.219 % | 3.336 to 5.770 GHz, 57.16 %, 109.9 and 78.62 mV, 2.219 % | 312.2 |
| vco, tt | 2.934 to 5.622 GHz, 57.50 %, drift margin 123.56 and 91.71 mV, bias mismatch 3.467 % | 2.934 to 5.623 GHz, 57.5 %, 123.6 and 91.7 mV, 3.47 % | 301.8 |
| driver, ss | transition 19.35 ps, duty 51.80 % | 19.35 ps, 51.47 % | 86.7 |
| driver, ff | transition 6.66 ps, duty 50.36 % | 6.7 ps, 50.5 % | 71.5 |
| div, ss | moduli 8.0002, 8.9999 and 10.0003, skews -0.716 and -0.517 ps, no dynamic, register or counter error | the same moduli, skews -0.75 and -0.51 ps | 174.3 |
| spur, ff | spur_500m -48.58 dBc, spur_1g -44.78 dBc | -48.5 dBc, -44.69 dBc | 168.2 |

The weaker pair moves the duty cycle by 0.33 % at most. The runs that signoff added to the vco bench at tt with the crossings' parameters were stopped.

The bench's measurement was not changed. Band search could not pick band 14 at this crossing in any case. A target in 4.0 to 4.8 GHz locks in the band whose frequency at vpre is nearest, band 10 or 11 at the top of the range here (4.72 and 4.86 GHz at twice the loads), while band 14 runs at 5.33 GHz at vpre.

## Benches that the change moves

vco_buf is in the decks of the vco, driver, div, model, loop and spur benches, so every row of those benches can move at every corner and crossing. The runs above and the spur bench's cross-checks (see the note on the spur bench) are the only ones made on the changed buffer. The vco bench at ss, ff and the other crossings, the driver bench at tt, the div bench at tt and ff, the spur bench at tt and ss, and the model and loop benches were not rerun, so the release run's figures stand for the earlier buffer until a whole run is made.
