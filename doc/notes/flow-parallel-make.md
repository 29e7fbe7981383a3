# The flow under a parallel make

`make -j 4 plots` stopped in the flow right after the floorplan, with "No rule to make target 2_1_floorplan.sdc, needed by 2_floorplan.sdc" in orfs.log (commit 9910dc6). The stock flow's Makefile writes that file as a side product of the floorplan's first step and has no rule of its own for it. flow/flow.sh called that Makefile with the jobserver of the calling make in MAKEFLAGS, so the stock flow ran its targets in parallel and asked for the file before the step that writes it had ended. Under `signoff run`, which `make test` starts without -j, the flow never saw a jobserver, so CI was not affected.

flow/flow.sh now calls the stock flow with MAKEFLAGS and MFLAGS removed from its environment. OpenROAD still takes its threads from NUM_CORES.
