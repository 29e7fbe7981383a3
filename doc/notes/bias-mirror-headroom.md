# Bias: mirror errors from unequal drain voltages

Three faults of the same kind were found in DC runs of the second bias at tt (ngspice operating points of the bias alone with copies of a pdpi unit tail, a pdpi load and the ring source, 2026-12-20, schematic).

| fault | what the run showed | cause | fix |
|---|---|---|---|
| tail current followed the supply | a unit tail copy carried 14.3 uA at vdd 0.665 V and 16.2 uA at 0.735 V | the rvt diodes of the dac and feed stages sat at 0.5 V while their copies had 0.2 to 0.3 V across them, and long FinFETs still have a finite output resistance | slvt diodes for dac_n, feed_p and vbpv_ref, whose gate voltage is near the drain voltage of their copies, and feed_p at 0.5 uA a fin |
| gain steps shrank at high codes | the tail went up by only 1.07 from code 6 to 7, and the code 7 step was 1.63 of code 3 | the PMOS feed of vbn had about 0.2 V across it at code 7 | lower density in feed_p and its copies, so that they stay saturated |
| calibration steps did not follow the code | at code 7 the steps were 1.56 of their size at code 3 while the tail was 1.80 | the 48-fin switches of the step sources dropped about 35 mV at 0.76 mA | 192-fin switches; the steps now track the tail within 3.5 % at code 7 |

At ss and 125 C the tail still gains only 1.07 from code 6 to 7 (vco bench at ss), because the vbn feed has 0.2 V left at the low supply. The calibration steps come from the same vbn, so gain calibration sees the real step and picks its code on it.
