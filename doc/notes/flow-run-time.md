# Run time of the flow bench

The flow bench must share a CI machine with the ngspice benches, within about 12 CPU minutes and 15 minutes of wall time at NUM_CORES=2. It does not. The runs below were made with other jobs loading the 8-core machine (load average 5 to 12). The third is `signoff sim signoff/tonra.toml flow --corner tt` at commit 194ea6d, whose flow ran to the end and gave the second run's figures exactly, but whose figures signoff could not read, because they still carried the bench's prefix. The fourth is the fault of the mistyped fbc port applied to a copy of that commit, run by hand.

| run | settings | cores | CPU | wall |
|---|---|---|---|---|
| first, ripple adders | CORE_UTILIZATION 45, PLACE_DENSITY 0.60 | 4 | 34.9 min | 14.0 min |
| second, carry lookahead (flow/config.mk as committed in 194ea6d) | CORE_UTILIZATION 35, PLACE_DENSITY 0.50 | 2 | 37.3 min | 22.0 min |
| third, under signoff sim | same | 2 | 29.9 min | 18.4 min |
| fourth, the fault's copy | same, fbc unclocked | 2 | 30.4 min | 18.8 min |
| fifth, copy of commit 9adf3d0 | CORE_UTILIZATION 45, PLACE_DENSITY 0.60 | 2 | 34.6 min | 20.3 min |
| sixth, copy of commit 9adf3d0, beside the fifth | CORE_UTILIZATION 55, PLACE_DENSITY 0.70 | 2 | 38.6 min | 22.4 min |

In the second run the detailed router took 24.5 of the 37.3 CPU minutes and 12.7 minutes of wall time. Its first two iterations, with 1014 and 80 violations left, took 10.0 and 11.1 CPU minutes, and it ended clean after its fourth. Pin access, which global routing and detailed routing each compute afresh, took 2.7 CPU minutes each time for 5325 instances in 191 unique patterns. Everything before global routing took 4.3 CPU minutes, about 9 s of each stage being the reading of both corners' Liberty.

The block has 384 flip-flops, all DFFASRHQNx1 because every register has an asynchronous reset, and the floorplan's tie repair adds one TIEHI cell for each unused set input (386 cells). The floorplan barely moves the router's work. The first iterations left 1014, 1173 and 1138 violations at utilisations of 35, 45 and 55 %, each of the first two iterations took 8 to 11 CPU minutes in every run, and the denser floorplans needed four and six iterations. All routed runs met every flow row (setup 0.065 and 0.052 ns, hold 0.027 and 0.024 ns, no violations, 0.587 and 0.585 mW in the fifth and sixth). flow/config.mk keeps 35 % and 0.50, the cheapest of the three.

Not tried yet: the global router's layer adjustment (0.25 on asap7).

Fix for the fault's share: the flow bench now reads the SDC onto the synthesised netlist before the floorplan and stops there when a register has no clock, so the planted fault of the mistyped fbc port costs only synthesis (41 s of wall time and 0.7 CPU minutes by hand), and CI plants it. The flow itself runs with NUM_CORES = 4 by default, which at the end of a CI run, when most benches have ended, shortens its wall time (11.5 minutes at 4 cores against 18.4 at 2, the same CPU). The flow's own CPU, about 30 minutes, stays over the share first planned for it and is recorded in the note on the run time of the CI run.

## Smaller block and fewer routing layers (design review R5-5)

The aim was the flow bench within 12 CPU minutes with every flow row met. It was not reached, and nothing below was kept.

In the spec check of commit 7f53082 (`signoff run signoff/tonra.toml --only spec`, 8 jobs on 8 cores) the flow bench took 20.0 CPU minutes, of which the detailed router took 14.3. Its first two iterations route the whole block and took 4.8 and 5.9 minutes, and its pin access took 1.1 minutes, as did the pin access of global routing. Everything before global routing took 2.7 minutes.

Two changes were run with `signoff sim signoff/tonra.toml flow -j 1 --out build/runs/NAME` at NUM_CORES = 4, one flow at a time, while other jobs kept the machine at a load average of 6 to 12. Commit 7f53082 was run the same way from an archive of it (`git archive 7f53082`) for a baseline on the same machine.

- Commit 5670b23 formed CAL_DESIGN x NFRAC in the gain calibration by shift and add, one bit of the 12-bit constant a cycle during the upper window, in place of the constant multiplier, and took the reset off the product, the upper window's count and the wanted value, each of which is written before it is read. The flow's synthesis gave 4050 cells against 4813. The logic bench (29 cases) and the reset test printed the same lines as commit 7f53082, `make ctest` passed 36 of 36, and the model bench at ss printed its 170 figures unchanged (cold_start_us = 1.89), because no cycle moved.
- Commit b29e01a set MAX_ROUTING_LAYER = M5 on top of it. The routed block used M2 to M4 and 185 um of M5 before.

| run (folder) | commit | instances | first two iterations (CPU min) | detailed routing (CPU min) | cpu_s (min) | setup (ns) | hold (ns) | power (mW) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| spec check | 7f53082 | 5894 | 4.8 + 5.9 | 14.3 | 20.0 | 0.0294 | 0.0252 | 0.6544 | 663.32 |
| flow_base | 7f53082 | 5894 | 5.4 + 6.3 | 15.0 | 20.7 | 0.0294 | 0.0252 | 0.6544 | 663.32 |
| flow_rtl | 5670b23 | 5089 | 4.6 + 4.7 | 14.5 | 21.2 | 0.0400 | 0.0259 | 0.6155 | 577.67 |
| flow_m5 | b29e01a | 5093 | 4.1 + 4.4 | 13.6 | 19.7 | 0.0454 | 0.0274 | 0.6185 | 578.53 |

Every run met every flow row with no router violation. The two runs of commit 7f53082 gave the same figures, so the router is deterministic and only its CPU time moves with the load, here by 0.7 minutes. The smaller block cut the first two iterations by 13 to 21 %, but the router then needed six iterations to clear its last violation, against four for commit 7f53082, and the stages before routing took 1.0 minute more under the heavier load. Neither change saved CPU beyond the spread of the runs, so both were reverted.

Two settings failed outright. `-top_routing_layer` given to the detailed router through DETAILED_ROUTE_ARGS stops it with DRT-0510, because the router already takes its layers from set_routing_layers. ABC_AREA = 1 gave 4804 cells against 4050 from the speed script on the RTL of commit 5670b23, so it was not routed.

The router's first two iterations and its two pin accesses cost about 13 CPU minutes for this block whatever the floorplan, layers or cell count tried so far, so a flow of 12 CPU minutes needs those iterations far cheaper than any setting tried here made them.
