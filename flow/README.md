# Hand run of the logic through the stock flow

`flow/run.sh WORK_FOLDER` runs OpenROAD-flow-scripts on `rangecount_logic` for sky130hd (tap count from
`python3 -m rangecount.netlist --taps`), repaired and timed at the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) Liberty with a 5% derate, and then prints the routed slacks through `report.tcl`.
`constraint.sdc` times the fine lines against the falling edge of `ref_clk`, where the retime register
takes them.

Neither run below reached routing in its session: both were stopped in routing, so the figures are
those of the flow's own report after clock tree synthesis (placement parasitics, worst of both
corners, the slow one binding).

| RTL | Worst setup slack | Total negative slack | Worst path |
|---|---|---|---|
| before the shift-sum filter (2a88eda) | -38.58 ns | -4713.5 ns | TDC read (falling edge) to the filter's code register (rising edge) |
| shift-sum filter on the falling edge (38fb59e) | -25.91 ns | -4396.9 ns | trim count register (rising edge) through the phase fold and the filter to the fine lines (falling edge) |
