# Step limit not restarted with band search

The sequencer counted the cycles of each step from the change of state. A write of NFRAC during band search restarts the search but leaves the state as it is, so the count went on from the first start. A word written 300 cycles into band search left 211 of the 511-cycle limit for a search that takes 310 to 387, and the sequencer stopped in the fault state with the time-out flag set. The same held for an outage during RELOCK.

Fix: the step count also restarts whenever the count window is aborted, which every restart inside a step does. The logic bench (`ctest -R logic`, Icarus, 2026-12-20) keeps the case: with the fix the late word reaches calibration with no flag, and a copy of the logic without it ends in the fault state.
