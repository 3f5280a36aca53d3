# Hand run of the logic through the stock flow

`flow/run.sh WORK_FOLDER` runs OpenROAD-flow-scripts on `rangecount_logic` for sky130hd (tap count from
`python3 -m rangecount.netlist --taps`), repaired and timed at the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) Liberty with a 5% derate, and then prints the routed slacks through `report.tcl`.
`flow/run.sh WORK_FOLDER cts` stops after clock tree synthesis and prints the slacks with placement
parasitics. `constraint.sdc` times the fine lines against the falling edge of `ref_clk`, where the
retime register takes them.

The first two runs were stopped in routing, so their figures are those after clock tree synthesis
(placement parasitics, worst of both corners, the slow one binding). The last was routed.

| RTL | Worst setup slack, slow | Total negative slack | Worst path |
|---|---|---|---|
| before the shift-sum filter (2a88eda) | -38.58 ns | -4713.5 ns | TDC read (falling edge) to the filter's code register (rising edge) |
| shift-sum filter on the falling edge (38fb59e, not merged) | -25.91 ns | -4396.9 ns | trim count register (rising edge) through the phase fold and the filter to the fine lines (falling edge) |
| shift-sum filter with the TDC decoded before the falling edge (94fe194) | -12.78 ns | -2481.8 ns | phase register (falling edge) through the filter to the fine lines (next falling edge); the search's phase-to-tap path follows at -12.56 ns |

For the last run, `report.tcl` on the clock tree stage gave setup slacks of -13.00 ns (slow) and
+2.57 ns (fast) and hold slacks of +0.34 ns (slow) and +0.14 ns (fast). The run then went on to
routing, which ended with no violation, and the routed design (the flow's extraction) gave setup
slacks of -12.59 ns (slow, total -2502.5 ns, at the search's tap register, with the fine lines
at -12.43 ns) and +2.57 ns (fast), and hold slacks of +0.33 ns (slow) and +0.12 ns (fast). The
whole run took 88 minutes on two cores.
