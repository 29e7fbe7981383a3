# PD-PI and bias: matching

With unit tails of nmos_rvt l=42n nfin=2 (15.6 mV threshold sigma) the unit currents spread by about 19 % (one sigma), and the first mismatch seed gave 0.41 LSB INL at tt. The bias chain built from 1- to 4-fin l=42n devices moved the detector current by up to a factor of two between seeds, because the constant-gm core divides its offset by an I x R of only about 60 mV.

The unit tails and the vbn diode are now nmos_rvt l=336n nfin=16 (same W/L, 1.4 mV sigma), and the core, gain DAC and their mirrors are 4 to 16 times larger in area. Three seeds at tt then gave 0.17 to 0.21 LSB INL. The detector current still moves by about 20 % (one sigma) with mismatch in the bias, which the start-up gain calibration absorbs.
