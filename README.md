# rangecount

rangecount is an integer-N all-digital PLL for SKY130 at 1.8 V. It multiplies a 50 MHz reference
by N = 6 to 12 and delivers 300 to 600 MHz into a sky130_fd_sc_hd clock-tree load. A ring DCO with
coarse taps and switched fine loads is locked by a counting ring-oscillator TDC and a
proportional-integral filter that runs at the reference rate. Before the loop closes, the TDC ring
counts one reference period to measure the corner's cell delay, which seeds the coarse tap, and
counts of divided-clock edges size the remaining search steps. The analog blocks are hand-written
SPICE on the kit's devices, the logic is synthesizable SystemVerilog co-simulated with ngspice
through d_cosim and Verilator, and the behavioural model is an ngspice loop driven by Python.

```
ref_in -> refbuf -> ref_clk ----------------------------------+-----> logic (SystemVerilog)
                      |                                       |          | taps, fine code
                      v                                       |          v
div_clk --------> tdc (window, arbiter, gated ring, counter) --+     retime (fine code)
                                                                         v
div_clk <- divider (TSPC 2/3 prescaler, counter) <---- ck_div <- dco (taps, fine bank) -> outbuf -> clk_out
```

## Getting started

```
make main
make test
```

`make main` installs the Python packages, builds the logic's co-simulation library and the
Verilog-A DCO, and runs the loop bench at the typical corner (about 68 minutes on three cores in the sign-off run of 092a823). It
writes the settling run's lock transient and the DCO tuning curves to `doc/plots/`. `make test`
runs the unit tests. Sign-off is `make signoff` (`signoff run signoff/rangecount.toml`), which
runs the block and loop benches at the three corners, the DCO's mismatch bench at tt (eight
samples), the logic bench around the model (`make logic-bench`) and the reset test in Icarus
(`make logic-reset`). `make loop CORNER=NAME` makes the
transistor runs at any corner, and `make lock-whole` makes the whole transistor lock run, about
90 minutes of CPU.

## Results

The figures below come from one sign-off run, `.ci/run` in a fresh clone of commit 092a823
(schematic leaves with junction areas and wire estimates, and the behavioural model fitted to
them). No figure comes from an
extracted layout, because nothing is drawn yet.

| Figure | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Source |
|---|---|---|---|---|---|
| Lowest frequency (longest tap, code 255) | <= 300 MHz | 214.8 MHz | 161.0 MHz | 282.6 MHz | schematic |
| Highest frequency (shortest tap, code 0) | >= 600 MHz | 1243.4 MHz | 901.8 MHz | 1694.2 MHz | schematic |
| Least band overlap, 300 to 600 MHz | >= 0.25 | 0.53 | 0.47 | 0.55 | schematic |
| Least fine span over the coarse step | >= 1.25 | 2.00 | 1.74 | 2.13 | schematic |
| Largest single-code fine step over the mean | <= 1.1 (own row) | 2.25 | 3.02 | 1.63 | schematic |
| Smallest single-code fine step over the mean | >= 0.9 (own row) | 0.69 | 0.73 | 0.72 | schematic |
| Divider errors at 1.15 x top frequency | 0 | 0 | 0 | 0 | schematic |
| TDC stage delay (trim count) | <= 40 ps at ss (plan) | 29.9 ps (668) | 39.0 ps (513) | 22.9 ps (874) | schematic |
| TDC windows more than one LSB off or with the wrong leading flag, of 37 (worst window) | 0 (own row) | 0 (0.72 LSB) | 0 (0.91 LSB) | 0 (0.95 LSB) | schematic |
| TDC reads in the three lock cases that are wrong | 0 (own row) | 0 | 0 | 0 | schematic |
| TDC offset at zero phase | | -4.0 ps | -5.2 ps | -4.5 ps | schematic |
| Lock time, worst of 16 cold starts | <= 4 us | 2.65 us | 3.12 us | 2.61 us | model |
| Closed-loop bandwidth, least over N = 6 to 12 | >= 2 MHz | 2.02 MHz | 2.83 MHz | 2.40 MHz | model |
| Closed-loop bandwidth, greatest over N | <= 4 MHz | 3.01 MHz | 7.01 MHz | 4.24 MHz | model |
| Peaking, greatest over N | <= 2 dB | 0.72 dB | 3.50 dB | 0.67 dB | model |
| Model reference steps of 1% failing (left tracking, or no lock flag before the step) | 0 (own row) | 0 of 4 | 0 of 4 | 0 of 4 | model |
| Logic bench around the model: failed checks, cases run (no corner; model at tt) | 0, at least 6 | 4, 64 | | | RTL with the model |
| Reset test in Icarus: output bits unknown after reset (no corner) | 0 | 0 | | | RTL |
| refbuf delay | < 0.3 ns (plan) | 0.264 ns | 0.306 ns | 0.245 ns | schematic |
| outbuf rise into the stated load | < 150 ps (plan) | 92 ps | 110 ps | 76 ps | schematic |
| Lock on transistors (settling run locks and holds, held run counts 12 and corrects the right way) | 1 | 1 | not run | not run | settling: dco.va and XSPICE divider with the other blocks on transistors; held: schematic |
| Held run: divided periods without 12 DCO periods, cycles after the step on the wrong side | 0 and 0 | 0 and 0 | not run | not run | schematic |
| Period jitter in lock at 600 MHz, noiseless (held run, cycles 1 to 3) | <= 20 ps pp | 0.54 ps | not run | not run | schematic |
| Reference spur at 600 MHz (held run, cycles 1 to 3) | <= -33 dBc | -41.4 dBc | not run | not run | schematic |
| Power at 600 MHz with outbuf and the stated load (held run, cycles 1 to 3) | <= 22 mW | 1.05 mW | | | schematic |
| Model against transistors, +1% reference step (step run) | <= 20% | 4.7% | not run | not run | schematic and model |

The model now runs at every corner: its period law has a weight for each unit and bit of the
fine bank and is fitted on the taps in use (fit residual 0.62, 1.98 and 0.77 ps at tt, ss and
ff). The bandwidth and peaking rows take K as the mean fine step over the code changes of each
N's locked model run, with the gains that the logic calibrated at that N. Where that run dithers
across a carry of the first fine bank, K is up to twice the calibrated value (N = 6 at ss, codes
95 to 97, 0.45 against 0.23), which is what puts the greatest bandwidth and the peaking at ss over
their limits. Every unmet figure and every part not yet built is listed with its reason in
`signoff/pending`, which CI prints.

The DCO's mismatch bench (`python3 -m rangecount.match_bench`, bench dco_match) is not in that
run. signoff runs it once for each of eight mismatch samples at tt, each with its own seed. In a
development run of `signoff sim` on commit fe315b1 (schematic), the least overlap of the bands
beside the 600 MHz tap was 0.49 of the narrower band (sample 6, limit 0.25), and the smallest
single-code frequency step was 0.64 of the mean (sample 5, limit 0.1). Each sample's figures are
in the datasheet (Results). A sample takes about 2.7 minutes of CPU. The fault
fault_fine_unit_halved halves the width of the fine bank's seven thermometer units, and on it
the same eight samples gave a least overlap of 0.05 to 0.15, which signoff caught as a failure of
band_overlap_mismatch. That judgement comes from signoff's faults check in a run whose other
benches were left out of an uncommitted copy of the configuration, and the fault's eight samples
took 20 minutes one after another on one core.

## Lock on transistors

A whole transistor lock run takes about 90 minutes of CPU a corner, so sign-off shows lock on
transistors by the two runs that the specification allows in its place, and a third run for the
model comparison. All three start from the codes of the model's cold start at N = 12, restored
through the register port:

| Run | What is behavioural | Start | Length | Figures |
|---|---|---|---|---|
| settling | dco.va and the XSPICE divider, fitted to the corner's DCO and divider benches; refbuf, the TDC, retime, outbuf with the stated load, the boundary cells and the logic (d_cosim) are as in the loop deck | restore, fast gear, 0.5 ns reference phase step after closure | until the lock flag has held 8 cycles, at most 200 | settling_lock, settling_lock_cycles |
| held | nothing but the logic | restore in the slow gear, reference shifted by the measured restart latency | 10 tracked cycles, 0.3 ns phase step at cycle 4 | held_count_errors, held_sign_errors, period jitter, spur and power over cycles 1 to 3 |
| step | nothing but the logic | as held | 12 tracked cycles, +1% reference frequency step at cycle 2 | model_error_pct against the model's same run |

loop.lock is 1 when the settling run holds lock to its end, the held run counts N DCO periods in
every divided period, and every cycle after its step holds the fine code, against its value
before the step, on the side that corrects the error. The held run would start from the settling
run's final codes, but settling (about 62 minutes of CPU at tt) and held (about 30) in a row do not
fit CI's time beside the other benches, so the three runs start together from the model's codes,
and the settling run's final codes are printed beside them. The held and step runs solve with
KLU and device bypass at 200 time steps a DCO cycle; a DCO deck at these settings gives the DCO
bench's periods within 0.11%. The held run's register writes run on a 400 MHz reference while
the DCO is off, because ngspice keeps one step limit for the whole run. Sign-off makes the three
runs at tt only; at ss and ff they take about two more hours of CPU each and are listed open.

The transistor runs at tt in the sign-off run of 092a823 started from tap 4, fine code 185,
GAIN 124 and trim count 668 (the model's cold start at N = 12). The measured restart latency was
-545 ps. Before the restore the logic runs the DCO at its longest tap for a few nanoseconds after
reset release, as it does with no reference.

Held run, each tracked cycle (schematic; the 0.3 ns reference step lands at cycle 4):

| Cycle | Reference edge (ns) | Phase error (ps) | TDC read (LSB, lead) | TDC read (ps) | DCO periods | Fine code |
|---|---|---|---|---|---|---|
| 0 | 186.577 | -13.1 | -0.5, 0 | -15 |  | 185 |
| 1 | 206.577 | -27.7 | -0.5, 0 | -15 | 12 | 185 |
| 2 | 226.577 | -41.4 | -0.5, 0 | -15 | 12 | 185 |
| 3 | 246.577 | -55.5 | -1.5, 0 | -45 | 12 | 185 |
| 4 | 266.877 | -370.0 | -12.5, 0 | -374 | 12 | 186 |
| 5 | 286.877 | -377.7 | -12.5, 0 | -374 | 12 | 190 |
| 6 | 306.877 | -351.0 | -12.5, 0 | -374 | 12 | 190 |
| 7 | 326.877 | -293.3 | -10.5, 0 | -314 | 12 | 191 |
| 8 | 346.877 | -230.0 | -7.5, 0 | -225 | 12 | 189 |
| 9 | 366.877 | -170.5 | -6.5, 0 | -195 | 12 | 189 |
| 10 | 386.877 | -125.8 | -4.5, 0 | -135 | 12 | 188 |

The TDC reads each error within one LSB (30 ps) and every divided period holds 12 DCO periods. From
cycle 5, the first whose code the step's reading can move, the fine code stays above 186, its
value in cycle 4. Before the step the phase drifts by about 14 ps a cycle, because the model's
code of 185 leaves the transistor DCO slightly slow, and the reference spur of cycles 1 to 3
(-41.4 dBc) mostly reflects that drift.

Step run, phase error at each tracked cycle against the model's same run (the +1% step lands at
cycle 2):

| Cycle | Transistors (ps) | Model (ps) | Difference (ps) | DCO periods | Fine code |
|---|---|---|---|---|---|
| 0 | -13.1 | -6.3 | -6.8 |  | 185 |
| 1 | -27.7 | -12.6 | -15.1 | 12 | 185 |
| 2 | +156.6 | +179.1 | -22.4 | 12 | 185 |
| 3 | +339.9 | +370.7 | -30.8 | 12 | 183 |
| 4 | +511.4 | +549.8 | -38.4 | 12 | 180 |
| 5 | +650.5 | +694.7 | -44.3 | 12 | 178 |
| 6 | +752.9 | +796.9 | -44.0 | 12 | 176 |
| 7 | +826.3 | +861.3 | -35.0 | 12 | 174 |
| 8 | +871.9 | +902.3 | -30.4 | 12 | 173 |
| 9 | +895.3 | +921.7 | -26.4 | 12 | 173 |
| 10 | +911.8 | +927.8 | -16.0 | 12 | 172 |
| 11 | +920.7 | +933.7 | -13.0 | 12 | 171 |
| 12 | +914.7 | +932.2 | -17.5 | 12 | 172 |

The settling run at tt raised the lock flag 49 cycles after the loop closed and held it to its
end (settling_lock = 1, final phase error 15 ps, final codes tap 4 and fine 185, the model's
own). `doc/plots/settling_transient.png` shows its phase error at each reference edge
(the 0.5 ns step lands after closure); it was drawn from that run's own waves by
`python3 -m rangecount.settling_run --replot FOLDER --plot doc/plots/settling_transient.png`.
`doc/plots/tuning_curves.png` shows the DCO bands and fine sweeps at tt (DCO bench, schematic),
from a development run of an earlier revision with the same DCO circuits.

CPU time of each run at tt, one ngspice thread each (sign-off run of 092a823, with the block
benches of three corners on the same eight cores):

| Run | CPU | Time points | CPU a step |
|---|---|---|---|
| latency (to the first divided edge after the release) | 860 s | 24,041 | 35.8 ms |
| held (10 tracked cycles) | 1,737 s | 49,770 | 34.9 ms |
| step (12 tracked cycles) | 1,841 s | 54,481 | 33.8 ms |
| settling (49 cycles after closure, 8 held) | 3,215 s | 115,973 | 27.7 ms |

The whole `.ci/run` of 092a823 took 70 minutes of wall time on eight cores (install, build, 459
tests and `signoff run`); the loop bench at tt, whose settling run is the longest, sets it. It
ended SIGNOFF OPEN: every failing row is on the pending list. The whole transistor lock run
(`make lock-whole`) has not been made for this revision.

The whole loop deck holds 1,500 transistors (`tests/test_netlist.py`), and the settling deck about
990, of which the TDC's 478 are about half of those evaluated at every time point.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list. It also needs ngspice 45 (with XSPICE and d_cosim), OpenVAF,
Verilator, Icarus Verilog (the reset test), OpenROAD-flow-scripts in `$FLOW_HOME` (the hand flow run), Python 3.11 with numpy, scipy, matplotlib and pytest,
and the sky130A kit in `$PDK_ROOT`.
All Python packages named in the specification are served.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | the eleven leaf blocks, one subcircuit a file; `spice/levels/` connects them (the analog top is generated by `rangecount/netlist.py`) |
| `rtl/` | the logic; `rangecount_cosim` packs it for d_cosim |
| `model/` | Verilog-A DCO, behavioural loop deck, fit, z-domain loop and noise budget; `params_tt.json`, the tt parameters that the logic bench uses (generated by `make logic-params` from a blocks bench log, which it names) |
| `rangecount/` | block benches, the transistor loop decks (settling, held, step), the logic bench and reset test, measurements and the bench commands that signoff runs |
| `faults/` | the planted faults, one in the logic and one in the DCO's fine bank, patches whose first lines say that they are deliberate test bugs |
| `flow/` | the hand run of the stock OpenROAD flow on the logic (`flow/run.sh`), its constraints and report script |
| `benches/` | the stated clock-tree load |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, logic, design review, design failures, plots |
| `tests/` | unit tests; `tests/rtl/` holds the Verilator bench of the logic and the Icarus reset testbench, `tests/cases/` inputs written here |
