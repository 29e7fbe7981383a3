# Logic flow

The logic (`tonra_logic`, see the logic manual) is placed and routed by the stock OpenROAD-flow-scripts of this machine (`$FLOW_HOME`, OpenROAD 26Q2, Yosys 0.69) on the asap7 platform with the RVT cells. `flow/flow.sh` runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` in a run folder of its own, times the routed result at the slow and the fast corner, one corner loaded in each OpenROAD session, estimates its power with the typical libraries, and prints the figures as `name = value` lines. The constraints are checked first: after synthesis the SDC is read onto the synthesised netlist with the slow libraries, and if any register has no clock the bench prints unclocked_registers and stops before the floorplan, so the other flow rows have no figure and fail. The flow runs with NUM_CORES = 4 unless the environment sets it. `signoff` runs it as the command bench `flow` with no corners, and `make flow` runs it into `build/flow`. Nothing is written into the source tree. `make plot-layout` draws `doc/plots/logic_layout.png` from the routed GDS of `build/flow` with `flow/layout_png.py`, and writes the note beside it that names the run.

## Settings

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | reads the SystemVerilog and folds the real parameters GAIN_RATIO and CAL_DESIGN |
| CORNER | WC | synthesis maps against the slow libraries |
| CORNERS | slow fast, with $(WC_NLDM_LIB_FILES) and $(BC_NLDM_LIB_FILES) | placement, tree and routing repair setup and hold at both corners |
| ABC_CLOCK_PERIOD_IN_PS | 1333 | ABC maps for FBC, the faster clock |
| ADDER_MAP_FILE | empty | carry lookahead instead of the kit's ripple full adders (see the note on ripple carries in the routed modulator) |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 20 ps | margin of the flow's repair over the 5 % derate |
| CORE_UTILIZATION, PLACE_DENSITY, CORE_MARGIN | 35 %, 0.50, 2 um | |

The SDC (`flow/tonra_logic.sdc`, in ps and fF) sets a derate of 5 % on every cell and net delay, early and late, so the flow repairs against the same derate that the figures use. Its port budgets count from the clock at the logic's own port, because the analog top launches and captures every port signal against refclk and FBC as they arrive there, and the logic's clock tree is part of each port path. The SDC therefore does not change once the tree is built, and the flow's own timing repair after clock tree synthesis is kept (no POST_CTS_TCL).

## Clocks and ports

| clock | period | source |
|---|---|---|
| refclk | 2000 ps | the 500 MHz reference |
| fbc | 1333 ps, falling at 666.5 ps | the fastest band divided by 8 while the loop is unlocked, 709 MHz at ff, taken as 750 MHz. The high time is at least 8 oscillator half periods, so FBC never falls before mid-period |

| ports | constraint | derivation |
|---|---|---|
| en, bt, gain, psel, pre, track_hold, cnt_en | output, refclk, max 500 ps | the analog blocks act on levels, and the sequencer waits 8 or more cycles after a change before it counts. cnt_en's window needs both edges on one path. A quarter period is left for the analog top's wires |
| mod, half, weight | output, falling fbc, max 100 ps | the divider takes mod and half at the end of the high time, two inverters ahead of FBC at the logic's port, and WREG loads the weights on the falling FBC edge |
| reg_write, reg_addr, reg_wdata; reg_rdata | input max 800 ps, min 0; output max 800 ps | the host's bus is synchronous to refclk, and the read multiplexer keeps 400 ps |
| count, qp, rb | input, refclk, max 3500 ps, setup multicycle 3, no hold check | fcnt settles 2 ns after cnt_en falls and holds for 18 ns more, and the sequencer reads all three on the third edge after cnt_en's |
| rst_n | false path | it clears only the two reset synchronisers, each of which releases into a stage that still holds its reset value |
| every output | 2 fF | a 1 fF between-block wire, as in the analog top, and one or two gates |

The crossings of the logic manual are false paths into the flops that sample them: the configuration copy into every FBC flop and FBC-timed port, the hold request, the reference Gray count and refclk as data into the first FBC stages, and the outage toggle and phase sample into the first refclk stages. The watchdog's path to pre is false too, because the flag acts while refclk is missing.

## Figures

Setup and hold are taken after routing, on the extracted parasitics of the flow (6_final.spef), with the SDC read again and the clocks propagated, as the worst slack at each corner. flow.setup_slack_ns and flow.hold_slack_ns are the worse of the two corners. flow.route_violations is the detailed router's count after its last iteration, read from its log and checked against its report. flow.unclocked_registers counts the register clock pins that no clock reaches at either corner (OpenSTA's clocks of each pin, the count of check_setup -no_clock), and the row flow_clocked holds it at zero. flow.power_mw is OpenSTA's estimate at the typical libraries with the activity of a locked loop at NFRAC 8.825, stated in `flow/measure.tcl`:

| net | activity |
|---|---|
| refclk, fbc | 500 MHz each (FBC at the reference rate in lock) |
| count[k] | 4.15 / 2^k transitions a reference cycle (fcnt counts 2.21 GHz for 64 of every 68 cycles) |
| qp, rb[0]; rb[1] | 8.3 and 4.15 transitions a reference cycle (the prescalers toggle on every ck and ckb edge) |
| register bus, rst_n | still |
| accumulator, its error register, the weight code | 0.5 a cycle |
| modulus bit 0 | 0.35 a cycle (no carry on 17.5 % of the edges), bit 1 still |
| reference Gray count and its FBC synchroniser | 0.5 a cycle |
| other FBC registers | still (every FBC cycle sees a reference edge, so the watchdog stays at zero) |
| other refclk registers | 0.02 a cycle (the lock windows' counters, about five transitions a cycle over some 300 flops) |

Combinational nets take the activity that OpenSTA propagates from these. No simulation of the logic supplies the activity, so flow.power_mw is an estimate from stated rates.

## Results

The figures below come from `NUM_CORES=4 signoff sim signoff/tonra.toml flow --corner tt` at commit ee1d661 (2026-12-21), on the routed layout with the flow's own extraction, and signoff held every flow row met. The run at NUM_CORES=2 under signoff at commit 194ea6d, whose flow files were the same, gave the same figures to the last digit (see the note on the run time of the flow bench). `doc/plots/logic_layout.png` shows the routing (M2 to M6) of the same run.

| figure | slow (SS, 0.63 V, 100 °C) | fast (FF, 0.77 V, 25 °C) | printed | row |
|---|---|---|---|---|
| setup slack (ns) | 0.0555 | 0.2390 | setup_slack_ns = 0.0555 | flow_setup, met |
| hold slack (ns) | 0.0560 | 0.0257 | hold_slack_ns = 0.0257 | flow_hold, met |
| router violations after the last iteration | | | route_violations = 0 | flow_drc, met |
| registers that no clock reaches (of 384) | 0 | 0 | unclocked_registers = 0 | flow_clocked, met |
| power at tt, locked at NFRAC 8.825 (mW, estimate) | | | power_mw = 0.590 | power_logic, met |
| cell area without fillers and taps (um2) | | | area_um2 = 598.55 | |
| core area (um2) | | | core_area_um2 = 1566.7 | |

After the ring's coarse code was added to the logic (393 registers), the flow bench of the release run of commit 2515cb3 printed setup_slack_ns = 0.0474, hold_slack_ns = 0.0228, route_violations = 0, unclocked_registers = 0, power_mw = 0.6061, area_um2 = 622.27 and core_area_um2 = 1627.14, in 45.7 CPU minutes with another whole run on the machine. With the half-period count of the gain calibration (405 registers), `signoff sim signoff/tonra.toml flow --out build/runs/flow` on commit d3c0359 (NUM_CORES=4, 2026-12-21) printed setup_slack_ns = 0.0294, hold_slack_ns = 0.0252, route_violations = 0, unclocked_registers = 0, power_mw = 0.6544, area_um2 = 663.32 and core_area_um2 = 1740.12, in 18.5 CPU minutes and about 11.5 minutes of wall time, and every flow row was met. Its worst setup path is the register read from reg_addr to reg_rdata at the slow corner. The breakdown below is that of commit ee1d661.

The power divides into 0.204 mW in the registers, 0.196 mW in the combinational cells and 0.190 mW in the two clock trees, with 0.4 uW of leakage. With the analog blocks' 3.26 mW at tt the IP draws 3.85 mW. The routed block is 43.8 um square. The detailed router ended clean after its fourth iteration (1014, 80, 23 and 0 violations).

The run took 29.9 CPU minutes and 11.5 minutes of wall time at NUM_CORES=4, and the run at NUM_CORES=2 took 29.9 CPU minutes and 18.4 minutes, with other jobs on the machine. Both are over the flow's share of a CI run, and most of it is detailed routing (see the note on the run time of the flow bench).

## Verification

`tests/flow/figures_test.sh` (ctest flow_figures) feeds `flow/figures.tcl` known measurement files and router reports from `tests/cases/`. It checks the conversion to ns and mW, the worse corner of setup and hold with either corner worse and in either order, the count of unclocked registers, and the router's count against its report. A missing file, a garbled or missing line, a slack with no constrained path, a register count that differs between the corners, and a report that lists fewer violations than the log all make it fail.

The fault `flow_fbc_port` (tests/faults/flow_fbc_port.patch) declares the fbc clock on a mistyped port, which leaves it virtual, and CI's faults check plants it. Applied to a copy of commit 194ea6d and run by hand with NUM_CORES=2, before the clock check after synthesis existed, the flow ran to the end with no tree on fbc and printed unclocked_registers = 81 (check_setup counts the same 81 clock pins), with setup and hold slacks (0.0389 and 0.0196 ns) still positive, because the unclocked registers drop out of timing. With the clock check, the same patch applied to a copy of the working tree after commit ee1d661 and run by hand (`sh flow/flow.sh`, NUM_CORES=4) stopped after synthesis with unclocked_registers = 81 in 41 s of wall time and 0.7 CPU minutes, so flow_clocked fails.

The flow's `make lvs` fails as installed, so no LVS of the routed logic is claimed.
