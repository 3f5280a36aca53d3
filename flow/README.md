# Logic flow

The logic (`rangecount_logic`) is taken through the stock OpenROAD-flow-scripts (`$FLOW_HOME`) on
sky130hd, from synthesis to the routed and filled design. The flow is repaired and timed at the
kit's slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty in one run, with a 5% derate in
`constraint.sdc`, which times the fine lines against the falling edge of `ref_clk` where the retime
register takes them. The tap count comes from `python3 -m rangecount.netlist --taps`.

    python3 -m rangecount.logic_flow [--work DIR] [--cores N] [--minutes M] [--cts]

The sign-off bench `logic_flow` runs the same command in its own folder. Without `--work` the flow
is placed in `$SIGNOFF_DIR`, or else in `build/flow`. `--cores` is the flow's `NUM_CORES` (3 by
default) and `--minutes` the time-out of the flow and its report together (40 by default). With
`--cts` the flow stops after clock tree synthesis, and only the slacks are printed, on placement
parasitics. `flow/run.sh WORK_FOLDER [cts]` is the same command.

## Figures

After the flow, `report.tcl` loads the final database with the flow's extraction (`6_final.spef`)
and both Liberty corners. The bench prints these figures:

| Figure | Source |
|---|---|
| `drc_violations` | the detailed router's last count of violations in `5_2_route.log` |
| `antenna_violations` | nets that `check_antennas` finds on the final database |
| `unrouted_nets` | signal nets with two or more pins and no wire in the final database |
| `violations` | the sum of the three counts above |
| `setup_slack_slow_ns`, `hold_slack_slow_ns` | worst endpoint of every path group at the slow corner |
| `setup_slack_fast_ns`, `hold_slack_fast_ns` | worst endpoint of every path group at the fast corner |

The worst endpoints and the time of each step of the flow are printed as comment lines. The
command exits with 1 and prints no figure when the flow fails or runs out of time, or when a count
or a slack section cannot be read in full. The rest of `report.log` holds the worst paths at both
corners, for reading by hand.

The flow's `make lvs` is not run. As installed it stops in KLayout's netlist reader, because the
kit's CDL describes `sky130_fd_sc_hd__conb_1` with resistors that have no value.

## Run time

The hand run of the flow on RTL 94fe194 took 88 minutes on two cores. A development run of the
stock settings on the same RTL (19488cf, `NUM_CORES=3`) took 28.9 minutes of wall time:

| Step | Time (s) | Work |
|---|---|---|
| synthesis | 50 | |
| floorplan | 92 | setup repair, 992 failing endpoints |
| placement | 102 | |
| clock tree | 146 | setup and hold repair (124 s) |
| global route | 342 | pin access (117 s), setup and hold repair (158 s) |
| detailed route | 941 | 7720 violations at the first pass, 12 minutes to clear; antenna repair and a second pass |
| finish | 36 | |

`config.mk` sets the run-time settings with their reasons.
