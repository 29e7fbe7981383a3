# Divider counted 9 with the modulus code at 0

The first divider netlist divided by 9 with mod = 0 and half = 8 at tt and 4.8 GHz, while the other codes looked right at first sight.

The gate that forms the second swallow bit, y = mod1 + mod0 and not half1, had its pull-up network drawn wrongly. The mod0 and mod1 devices were in parallel and in series with the half1 device, where mod0 and the inverted half1 must be in parallel and in series with mod1. With mod = 0 and half1 low, the gate left y high, and the prescaler swallowed one period in the first low slot of every cycle.

The pull-up network was redrawn as the dual of the pull-down network. Every pair of modulus and high time that was run (seven of them) then gave 8, 9 or 10 periods with the right high time.
