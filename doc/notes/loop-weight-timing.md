# Interpolator weights one cycle late in the behavioural loop

The first behavioural loop (behavioural oscillator, divider and detector around the modulator RTL, NFRAC 8.825, tt parameters) locked in frequency, but the interpolated phase error over the last 40 reference cycles was 207 ps, about the whole divider residue (222 ps peak to peak). The weight sampled at each FBA edge belonged to the previous edge.

Cause: the behavioural divider took the modulus at the end of the high time and applied it to the cycle already under way. The modulator computes the modulus and the weight one edge ahead (on the FBC edge after edge k it sets up cycle k+1 and the weight of edge k+1), which assumes the divider applies a modulus to the next cycle.

Fix: the behavioural divider now holds the codes taken at the end of the high time until the next rising output edge, as the transistor divider does. The same run then gave a phase error of 20.7 ps and a frequency error of 77 kHz (`benches/loop_beh.sh`, NFRAC 8.825). The ctest `loop_behavioural` keeps this case.
