# Conversion control flow

The conversion logic of the slice (module `control`, which holds the sequencer and the decimator) is taken from RTL to a routed and filled layout by the stock OpenROAD flow (ORFS) of the ihp-sg13g2 platform, on sg13g2_stdcell at 14.8 MHz. The flow bench then times the routed netlist at the slow and the fast Liberty corner and prints the figures that the sign-off compares with its limits.

## Running the bench

Run the bench from the project root:

    python3 flow/flow_bench.py

It runs the flow in `$SIGNOFF_DIR/flow`, or in `build/flow` when SIGNOFF_DIR is unset, and empties that folder first. FLOW_HOME must point at the ORFS flow folder, and make, yosys, openroad, sta and klayout must be on the PATH. The flow uses two threads unless you set NUM_CORES. Progress goes to stderr, the figures to stdout and the whole make output to `flow.log` in the work folder.

To run the flow alone into a folder of your choice, use:

    flow/run_flow.sh WORK_DIR

Every result, log and report is written below WORK_DIR, and nothing below FLOW_HOME. When HOME is unset or cannot be written, the script gives the tools a home inside WORK_DIR. The flow needs no root rights.

A run on two threads took 20 minutes of wall time (`build/run/flow`, with other simulations sharing the machine) and 30.6 CPU minutes of user time, 23.7 of them in detailed routing.

## Figures

| Figure | Meaning |
|---|---|
| `violations` | DRC violations left after detailed routing plus the nets that the final antenna check reports |
| `setup_slack_slow_ns` | worst setup or recovery slack at slow_1p08V_125C |
| `hold_slack_slow_ns` | worst hold or removal slack at slow_1p08V_125C |
| `setup_slack_fast_ns` | worst setup or recovery slack at fast_1p32V_m40C |
| `hold_slack_fast_ns` | worst hold or removal slack at fast_1p32V_m40C |
| `recovery_slack_slow_ns`, `recovery_slack_fast_ns` | recovery slack of the worst path from the synchronised clear, at each corner |
| `removal_slack_slow_ns`, `removal_slack_fast_ns` | removal slack of the worst path from the synchronised clear, at each corner |

The DRC count is the last one in the detailed router's log (`5_2_route.log`), and it must agree with the number of entries in the final DRC report (`5_route_drc.rpt`). The antenna count is taken from the antenna check that follows detailed routing.

Each corner is timed in its own OpenSTA session on `6_final.v` with the flow's extracted `6_final.spef` and `constraint.sdc`. The clock is propagated, and a derate of 0.95 early and 1.05 late is set on cells and nets.

The recovery and removal figures come from `report_checks -path_delay max` and `-path_delay min` from the synchroniser's second flop (`sequencer.synchroniser.clear`, found as in the SDC), whose output clears every other flop. The bench fails unless exactly one such flop is found and each report ends in a recovery or a removal check with one readable slack. These checks are also part of the setup and hold figures, which take the worst of every check.

The bench exits with an error on stderr, and prints no figures, when a tool is missing, the flow fails, a report is missing or a figure cannot be read. A slack beyond 10^6 ns is refused, because OpenSTA gives it when no path is timed.

## Constraints

| Port | Constraint |
|---|---|
| `clk` | 67.5676 ns period |
| other inputs | 13.51 ns input delay (20 % of the period), driven by sg13g2_buf_4 |
| outputs | 13.51 ns output delay (20 % of the period), 10 fF load |

The analog blocks on either side of the logic run from the same clock, and each of them is given a fifth of the period.

`pd` is released asynchronously to `clk`, so its path into the synchroniser's first flop (`sequencer.synchroniser.stage`), the one flop that may go metastable, is a false path. The SDC looks each synchroniser flop up by name among the cells with a register clock pin, because the flow names the tie cell of the first flop's constant input after the flop, and it stops with an error unless it finds exactly one. The path from `pd` into the second flop stays timed for recovery and removal with the input delay above. Its outcome does not matter, because that flop's data input holds the set level while `pd` is released, but it is left timed rather than add a second exception.

## Flow settings

| Variable | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | slow, fast | the stock flow repairs only the corners it is given |
| `HOLD_SLACK_MARGIN` | 0.1 ns | leaves room for the bench's derate at the fast corner |
| `CORE_UTILIZATION` | 35 % | |
| `PLACE_DENSITY` | 0.5 | looser placement, fewer early routing violations |
| `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` | 1 | as above |
| `MAKE_TRACKS` | `make_tracks.tcl` | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, which fit the cells' grid |
| `CTS_CLUSTER_SIZE` | 8 | the Liberty fanout limit of 8 holds on clock nets too |
| `CTS_BUF_DISTANCE` | 100 um | buffers the root of the tree |
| `FASTROUTE_TCL` | `fastroute.tcl` | layer adjustment of 0.3 instead of the platform's 0.05 |
| `FILL_CELLS` | sg13g2_fill_1, _2, _4, _8 | the platform's list without its decap cells |

With the platform's own tracks, pin access took about five times as long and the first routing iteration left about 50 % more violations. The looser placement cut detailed routing from about 12 to 6 minutes.

The flow's LVS step is not run, because it fails as installed.
