# Loop runs that did not start from their preset

The first loop bench ramped the supply from zero in 100 ps and set vctrl and the filter capacitor with `.ic`, which ngspice applies to the operating point at zero supply. During the ramp the detector and buffer pulled vctrl down to about 0.08 V, where it stayed until the reference started. Tuning runs with the preset path on (psel 00, 01, 10) measured vctrl before the bias and the filter's switch had settled, 0.265 V at ff instead of 0.369 V.

At tt and ss the loop still pulled in from there within the 300 and 200 ns runs (27 kHz and 176 kHz over the last 40 reference cycles). At ff it did not: after 200 ns the output sat at 4.385 GHz against 4.4125 GHz and slipped cycles, with a residue of 2 ns peak to peak, because an XOR detector gives no net current while it slips and so has no frequency acquisition of its own.

Fix: every loop run now starts with the supply up and no operating point (`uic`), from vctrl and the filter capacitor at their preset, as the sequencer leaves them. vctrl then stays within about 20 mV of its preset while the reference is held. Band and vctrl are tuned from runs that start the same way, with a second run at the chosen vctrl to correct the preset, so the frequency at the first reference edge is close to the target at every corner.
