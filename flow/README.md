# koulock logic flow

The control logic (logic/*.sv, top koulock_logic) through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME) on sky130hd: Yosys with the slang frontend, floorplan, placement, clock tree, routing and the final report, timed at a slow (ss_100C_1v60) and a fast (ff_n40C_1v95) corner in one session. `flow/run` starts it from anywhere, with one make job and two OpenROAD threads, and writes everything to build/flow. Further arguments go to the flow's make. The flow's `make lvs` fails as installed and is not run.

| File | Contents |
|---|---|
| config.mk | Design, sources, slang frontend, 35 % utilisation, both corners, setup and hold margins of 0.1 ns, two threads |
| koulock_logic.sdc | ref_clk 32 ns, mon_clk 10 ns, 5 % derates, port delays 20 % of ref_clk, 10 fF loads, 10 ns bounds on the crossings and the asynchronous inputs |
| run | The flow's make with its output folders under build/flow |

Synthesis leaves out Yosys's generic ABC pass (SYNTH_ARGS -noabc): in the flow it ran past 13 minutes and was stopped, where make -C logic synth spends 91 s in it. The flow's own ABC maps to the cells after it.

| Figure | Value | Source |
|---|---|---|
| Setup slack, slow corner | 1.199 ns | finish__timing__setup__ws, worst over both corners, its path at slow |
| Hold slack, fast corner | 0.103 ns | finish__timing__hold__ws, worst over both corners, its path at fast |
| Setup slack fast, hold slack slow | not reported | the flow reports the worst over both corners |
| Routing DRC violations | 0 | detailedroute__route__drc_errors |
| Core area | 190,583 um2 | finish__design__core__area, 41 % in cells |
| Standard cells | 10,346 | 2,511 of them tap cells, fill cells aside (18,114) |
| Wall clock, user CPU | 14 min 47 s, 1565 s | time -v of flow/run |

Run of 0af342a (a comment changed since), 2026-12-24, flow/run on two threads, figures from the flow's metrics of 6_report and 5_2_route.

Not done: the flow bench that prints flow.setup_slack_slow_ns, flow.hold_slack_slow_ns, flow.setup_slack_fast_ns, flow.hold_slack_fast_ns and flow.route_violations for signoff, with each corner's slack alone. Port delays count from the ideal clock, not from the mean clock arrival with the SDC read again after the clock tree. No equivalence check and no LVS.
