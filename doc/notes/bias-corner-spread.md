# Bias: ring range lost to the resistor spread

The first version of the temperature-compensated bias fed the ring's fixed source from a current of vgs/R, with the core device's density chosen so that band 9 at vctrl 0.35 V held 4.30, 4.32 and 4.29 GHz at -40, 25 and 125 C (tt, a ring deck with a 30 fF load in place of the bench's). The vco bench at ff (`signoff sim signoff/tonra.toml vco --corner ff`, 2026-12-20, schematic) then gave a bottom of band 0 at 4.35 GHz against the 4.0 GHz of range_low, and the bench at ss gave a top of band 15 at 4.84 GHz, only 0.8 % above range_high.

## Cause

A current of vgs/R follows 1/res_scale, and the corners tie the resistor spread to the transistors: ss has res_scale 1.2 and slow devices, ff has 0.8 and fast devices. Both move the ring the same way. The old bias, a weak-inversion constant-gm core with a current close to proportional to absolute temperature, hid this at the three corners because ss is hot and ff is cold, and it failed at the crossings instead. Once the ring frequency no longer moves with temperature, the spread between slow and fast corners at any one temperature had to fit in the band coverage. It needed the ratio of the top of band 15 at ss to the bottom of band 0 at ff to be at least 1.2, and it was 1.11.

The fast corner was made worse by the supply. At vdd 0.735 V the vctrl source (gate at vctrl, source at vdd through 1.05 kOhm) carries more current, and the ring ran 4.6 % faster than at 0.665 V at the same bias current.

## Fix

Three changes together brought the ratio to about 1.3 in the ring deck.

- A supply trim in the bias (Rsub into an NMOS diode, mirrored into vbpv_ref) takes from the ring's source a current that rises with vdd. The ring frequency at ff and -40 C now moves by under 1 % between 0.665 and 0.735 V.
- The band bank's capacitors were raised by 10 %, which lowers band 0 and leaves band 15 (no segment on) alone. A rise of 20 % was tried first. It widened the range further but cut the least band overlap at ss to 24.7 %, below the 30 % of band_overlap (vco bench at ss, 2026-12-20).
- The bias current was set so that the top of band 15 at ss and the bottom of band 0 at ff keep about the same share of margin.

The spread is still the largest term in the range. A current that does not follow the resistors (or one that rises at slow corners) would give the range several percent of margin at both ends.
