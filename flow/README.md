# Control logic flow

The control logic `mahos_ctrl` (`rtl/mahos_ctrl.sv`) is placed and routed by
the stock OpenROAD flow scripts for sky130hd, with a 20 ns clock on `clk`.
The flow synthesizes the RTL itself, times and repairs it at a slow and a
fast corner with a 5% derate, routes it, and runs the flow's sky130hd DRC
deck on the final GDS. A run takes about two and a half minutes on two
threads.

## Running

You need `FLOW_HOME` (the stock flow's `flow` folder) and `PDK_ROOT` set, and
`make`, `openroad`, `yosys` and `klayout` on your PATH. From the project's
root:

```
tclsh flow/run.tcl
tclsh flow/report.tcl build/flow
```

`run.tcl` empties `build/flow`, runs the flow's stages in turn with
`NUM_CORES=2`, and writes the whole log to `build/flow/flow.log`. The routed
netlist is `build/flow/results/sky130hd/mahos_ctrl/base/6_final.v`, and
`build/flow/flow.stamp` is written once every stage has passed. Nothing is
written under `FLOW_HOME`. The DRC runs on one thread from a copy of the
flow's deck in `build/flow/deck`. That deck checks the interconnect, via
and grid rules only (its front-end rules are switched off), so the final DRC
count does not cover the cells' own layers.

## Constraints

Port budgets count from the mean clock arrival at the registers, so the SDC
is read again after the clock tree is built (`post_cts.tcl`), before timing
is repaired.

| Port | Direction | Budget, min / max, ns | Driver or load |
|---|---|---|---|
| clk | input | clock, 20 ns | inv_4 |
| en, range_hi, rst_n | input | 0.5 / 4.0 | inv_2 |
| cmp | input | 0.2 / 5.0 after the rising edge | nor2_1 |
| on_a | output | 0.0 / 4.0 | 0.1 pF |
| on_b | output | 0.0 / 4.0 | 0.2 pF |
| low_on | output | 0.0 / 4.0 | 1.0 pF |
| hold_rst, ready | output | 0.0 / 4.0 | 0.01 pF |

`cmp` changes just after each rising edge of `clk` and is captured on the
falling edge, so it has half a period for setup. The loads are estimates of
the switch gates in mahos_core. The clock uncertainty is 0.2 ns for setup and
0.05 ns for hold.

The slow corner is `ss_100C_1v60` and the fast corner `ff_n40C_1v95`, the
kit's nearest sky130_fd_sc_hd views to the specification's range. Both
corners share the flow's single extraction rule set. Hold is repaired with a
margin of 0.1 ns. The tie cell `conb_1` gets a free site on each side
(`padding.tcl`), because it breaks the npc.2 spacing rule beside some cells.

## Figures

`report.tcl` prints three figures:

| Figure | Source |
|---|---|
| violations | `detailedroute__route__drc_errors` and `detailedroute__antenna__violating__nets` of the detailed routing metrics (`logs/.../5_2_route.json`), plus the final DRC count (`reports/.../6_drc_count.rpt`) |
| slack_slow_ns, slack_fast_ns | the smaller of the worst setup and hold slack of each corner (`reports/.../6_corner_slack.rpt`) |

The flow's own finish metrics give only the worst slack over both corners.
`corner_slack.tcl` therefore runs at the end of the final report, after the
routed design is extracted and its parasitics are read, and writes each
corner's worst slack and worst paths. Setup includes recovery and hold
includes removal. The reader checks that the worse of the two corners agrees
with `finish__timing__setup__ws` and `finish__timing__hold__ws` of the finish
metrics (`logs/.../6_report.json`) within 1 ps. It fails when a file, a
corner or a number is missing or cannot be read.
