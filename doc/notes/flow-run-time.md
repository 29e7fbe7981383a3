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

Not tried yet: the global router's layer adjustment (0.25 on asap7) and fewer tie cells.

Fix for the fault's share: the flow bench now reads the SDC onto the synthesised netlist before the floorplan and stops there when a register has no clock, so the planted fault of the mistyped fbc port costs only synthesis (41 s of wall time and 0.7 CPU minutes by hand), and CI plants it. The flow itself runs with NUM_CORES = 4 by default, which at the end of a CI run, when most benches have ended, shortens its wall time (11.5 minutes at 4 cores against 18.4 at 2, the same CPU). The flow's own CPU, about 30 minutes, stays over the share first planned for it and is recorded in the note on the run time of the CI run.
