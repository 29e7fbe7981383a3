# Ripple carries in the routed modulator

The first run of the stock flow on the logic (flow/config.mk with the platform's defaults for adders, CORE_UTILIZATION 45, PLACE_DENSITY 0.60, NUM_CORES=4, outside signoff, 2026-12-21) missed setup on FBC. The worst path ran from the hold synchroniser through the accumulator's input multiplexer and the 20-bit sum into modulator.acc_next[19]. After global routing the flow's own repair left it at -123 ps at the slow corner against the 1333 ps period, and the routed netlist, timed alone at the slow corner with the 5 % derate, read -39 ps.

The platform's ADDER_MAP_FILE makes Yosys extract full adders and map each sum bit to an FAx1 cell, so every 20-bit addition and the 20-bit comparison became a ripple chain of about 13 full adders and inverters, 40 ps a stage at the slow corner. Sizing and buffering cannot shorten a chain of that depth by 120 ps.

Fix: flow/config.mk sets ADDER_MAP_FILE empty, so Yosys maps the additions through its default Brent-Kung carry lookahead and ABC restructures them for the 1333 ps target. The synthesised area grew from 471 um2 to 555 um2, and the floorplan's timing repair started with 140 ps of setup slack on FBC. The figures of the routed run are in the flow manual.
