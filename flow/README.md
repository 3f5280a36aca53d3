# Logic flow

The logic (`rangecount_logic`) is taken through the stock OpenROAD-flow-scripts (`$FLOW_HOME`) on
sky130hd, from synthesis to the routed and filled design. The flow is repaired and timed at the
kit's slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty in one run, with a 5% derate in
`constraint.sdc`, which times the fine lines against the falling edge of `ref_clk` where the retime
register takes them. The tap count comes from `python3 -m rangecount.netlist --taps`.

    python3 -m rangecount.logic_flow [--work DIR] [--cores N] [--minutes M] [--cts]

The sign-off bench `logic_flow` runs the same command in its own folder. Without `--work` the flow
is placed in `$SIGNOFF_DIR`, or else in `build/flow`. `--cores` is the flow's `NUM_CORES` (3 by
default) and `--minutes` the time-out of the flow and its report together (60 by default). With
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

The hand run of the flow on RTL 94fe194 took 88 minutes on two cores. `config.mk` places the
cells at a density of 0.10 over the placer's lower bound (0.51, which timing-driven placement
raised to 0.58) in place of 0.60, and leaves out the flow's own metrics reports. Neither touches
the constraints, the Liberty corners, the margins or the timing repair.

The table gives the steps of the signoff sim run of `logic_flow` on fc9c7fb (`NUM_CORES=3`), which
took 33.2 minutes of wall time while another OpenROAD flow ran on the machine. An earlier
development run of the stock settings on the same RTL (3fc5921), before that flow started, took
28.6 minutes.

| Step | fc9c7fb (s) | Stock (s) | Work in fc9c7fb |
|---|---|---|---|
| synthesis | 58 | 53 | |
| floorplan | 54 | 45 | setup repair (47 s) |
| placement | 94 | 111 | |
| clock tree | 171 | 162 | setup and hold repair (165 s) |
| global route | 477 | 406 | pin access (143 s), setup and hold repair (301 s) |
| detailed route | 1056 | 864 | 7093 violations at the first pass (7363 stock); antenna repair and a second pass |
| finish | 33 | 39 | |

The run of fc9c7fb printed no violation, a worst setup slack of -12.457 ns at the slow corner and
+2.500 ns at the fast corner, and hold slacks of +0.346 and +0.126 ns. The stock run gave -12.514,
+2.521, +0.292 and +0.100 ns. The lower density shortened the placement steps but left nearly as
many violations at the router's first pass, so these two runs do not show a gain in run time.

A setup repair confined to the worst 5% of failing endpoints (`TNS_END_PERCENT = 5`) brought a
signoff sim run on 3fc5921 with the same density down to 23.2 minutes, but left the worst setup
slack 0.40 ns lower at the slow corner (-12.853 ns) and 0.15 ns lower at the fast corner, so it
is not used.

A signoff sim run of `logic_flow` on ab0782d, the RTL restructured for timing, took 36.9 minutes
(2216 s) on three cores with little else running: global route 447 s and detailed route 1203 s
(4630 violations at the first pass). It printed no violation, a worst setup slack of -1.614 ns at
the slow corner and +5.148 ns at the fast corner, and hold slacks of +0.262 and +0.080 ns.
