# Place and route of the calibration logic

The calibration logic in rtl/ (top channel_logic) is placed and routed by the stock OpenROAD flow (ORFS) of the machine, platform ihp-sg13g2, in $FLOW_HOME. The flow's own scripts and platform files are used as installed. Our part is the design configuration in flow/ (config.mk, the SDC, the track and global-route settings and the timing script) and scripts/logic_flow.sh, which runs the flow and then OpenSTA on the routed block.

`make flow-bench` runs both and prints the three figures with bronze_spot/flow_report.py. The sign-off runs the same target as the command bench flow, once, with no analog corner. The work folder is build/flow, or the run's own folder under signoff. Each run empties it first, since ORFS would otherwise keep the results of an older run whose files look current.

The flow synthesises rtl/ itself (Yosys with the slang front end), so the routed netlist is not the one of scripts/synth_logic.tcl that the benches simulate. The kit clock gate sg13g2_lgcp_1 is kept under its instance name clock_gate.

## Settings

| Variable | Value | Why |
|---|---|---|
| LIB_FILES | sg13g2_stdcell_typ_1p20V_25C.lib | synthesis maps on the typical view, as the project's own synthesis does |
| CORNERS | slow fast | the flow repairs at both ends |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C.lib | the kit's slow 1.2 V-class view, from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C.lib | the kit's fast 1.2 V-class view, from the same folder |
| CORE_UTILIZATION | 40 % | a core of 83 by 79 um for about 220 synthesised cells |
| PLACE_DENSITY | 0.60 | |
| MAKE_TRACKS | flow/make_tracks.tcl | pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 binds the tree's leaves too |
| CTS_BUF_DISTANCE | 100 um | |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells |
| SKIP_CTS_REPAIR_TIMING | not set | no port budget follows the clock tree, so the flow repairs after the tree as it stands |
| NUM_CORES | 1 | set by scripts/logic_flow.sh |

## Constraints

The clock clk has a period of 500 ns, with an uncertainty of 0.2 ns for setup and 0.05 ns for hold. Every input is driven by sg13g2_buf_2, and every output carries 10 fF. The fanout limit is 8.

| Ports | Constraint |
|---|---|
| pd, object_any, obj, win, share | launched on clk at 0 ns, 10 ns at most to any endpoint, no hold check |
| winner, passed, no_object | 10 ns at most from any start point, no hold check |
| code, cal_done, cal_fail | output delay 250 ns (max) and 0 ns (min) against clk |

The decision inputs come from level_down and pd from outside, none with a clock of its own, and the decisions are combinational from them and from cal_done. A plain bound therefore replaces the clocked check on these paths. The SDC sets the 5 % derate, early and late, that the timing below uses.

## Timing and figures

After routing, OpenSTA reads the routed netlist (6_final.v), the SDC and the flow's OpenRCX extraction (6_final.spef) with clocks propagated, once with the slow Liberty and once with the fast one, one corner a session. Each session writes its report to sta_slow.rpt or sta_fast.rpt in the work folder.

| Figure | Source |
|---|---|
| route_violations | DRC errors plus antenna-violating nets, from the detailed router's metrics (5_2_route.json) |
| slow_slack_ns | worst setup or hold slack over every path group, slow corner |
| fast_slack_ns | the same at the fast corner |

flow_report refuses a missing report, a report of the other corner, a missing section, a slack line that it cannot read, "No paths found", any warning of check_setup (such as unconstrained endpoints), and a driver without parasitics other than the clock tree's dummy loads, which drive no net.

## Results

The figures come from `signoff sim signoff/bronze_spot.toml flow --corner tt` on 2026-12-25, on the routed layout with its extracted parasitics.

| Row | Limit | Figure | Worst path |
|---|---|---|---|
| flow_routing | at most 0 | 0 | |
| flow_slack_slow | at least 0 ns | 0.368 ns | hold, countdown[0] flop to itself |
| flow_slack_fast | at least 0 ns | 0.123 ns | hold, countdown[0] flop to itself |

The worst setup slack is 7.593 ns at the slow corner, from the cal_done flop to winner[2] against the 10 ns bound. The flow's own last report gave 7.593 ns for setup and 0.120 ns for hold over both corners. The block has 259 cells (25 flops, the clock gate, 13 clock buffers and 61 buffers from port buffering and repair) and 922 fill cells in a core of 6,592 um2 and a die of 119 um square. The detailed router reached no violation in its fourth pass.

Two earlier runs of the logic with 20 flops (`signoff sim signoff/bronze_spot.toml flow --corner tt --out build/signoff/flow`, 2026-12-24) took 102 s and 119 s of wall time and 108 s and 125 s of CPU time (user and system) on one core, while the machine's load average stood between 0.5 and 2.1 on its 8 cores. Detailed routing took 33 s of a run and global routing 10 s. The flow alone, run by hand with NUM_CORES = 2, took 86 s and gave the same databases, step by step.

The routed netlist of that run also passed the logic testbench once, outside the bench, with 64 cases passed and no unknowns after reset (`iverilog -g2012 -s channel_logic_tb` on the kit's cell models, 6_final.v and tests/logic/channel_logic_tb.sv).

## What is left out

- LVS. The flow's `make lvs` does no LVS as installed. The platform sets no KLAYOUT_LVS_FILE, so the target writes "LVS not supported on this platform" and exits 0. With KLAYOUT_LVS_FILE pointed at the platform's lvs/sg13g2.lvs, KLayout stops at once with "'source': No layout loaded", because the deck reads other variable names than the ones the flow passes. The routed logic is therefore not compared with its netlist.
- DRC with the kit's deck is not part of the bench. The flow's `make drc` on 6_final.gds reports 15 errors, all of them density rules (AFil, GFil, M1 to M5 j/k, M1Fil to M5Fil, TM1 and TM2 c/d), which a block of this size without fill cannot meet.
- The parasitics come from one set of OpenRCX rules, the flow's nominal one, at both corners. No minimum or maximum RC is extracted, and only the 5 % derate covers the wires.
