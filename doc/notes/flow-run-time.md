# Run time of the flow bench

The flow bench must share a CI machine with the ngspice benches, within about 12 CPU minutes and 15 minutes of wall time at NUM_CORES=2. It does not. The runs below were made with other jobs loading the 8-core machine (load average 5 to 12). The third is `signoff sim signoff/tonra.toml flow --corner tt` at commit 194ea6d, whose flow ran to the end and gave the second run's figures exactly, but whose figures signoff could not read, because they still carried the bench's prefix. The fourth is the fault of the mistyped fbc port applied to a copy of that commit, run by hand.

| run | settings | cores | CPU | wall |
|---|---|---|---|---|
| first, ripple adders | CORE_UTILIZATION 45, PLACE_DENSITY 0.60 | 4 | 34.9 min | 14.0 min |
| second, carry lookahead (flow/config.mk as committed in 194ea6d) | CORE_UTILIZATION 35, PLACE_DENSITY 0.50 | 2 | 37.3 min | 22.0 min |
| third, under signoff sim | same | 2 | 29.9 min | 18.4 min |
| fourth, the fault's copy | same, fbc unclocked | 2 | 30.4 min | 18.8 min |

In the second run the detailed router took 24.5 of the 37.3 CPU minutes and 12.7 minutes of wall time. Its first two iterations, with 1014 and 80 violations left, took 10.0 and 11.1 CPU minutes, and it ended clean after its fourth. Pin access, which global routing and detailed routing each compute afresh, took 2.7 CPU minutes each time for 5325 instances in 191 unique patterns. Everything before global routing took 4.3 CPU minutes, about 9 s of each stage being the reading of both corners' Liberty.

The block has 384 flip-flops, all DFFASRHQNx1 because every register has an asynchronous reset, and the floorplan's tie repair adds one TIEHI cell for each unused set input (386 cells). The lower placement density of the second run did not make routing easier: its first iteration left 1014 violations against 798 in the first run.

Not tried yet: a higher density with the first run's utilisation at 2 cores, the global router's layer adjustment, and fewer tie cells.
