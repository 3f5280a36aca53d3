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
Verilog-A DCO, and runs the loop bench at the typical corner (about 70 minutes on three cores). It
writes the settling run's lock transient and the DCO tuning curves to `doc/plots/`. `make test`
runs the unit tests. Sign-off is `make signoff` (`signoff run signoff/rangecount.toml`), which
runs the block and loop benches at the three corners. `make loop CORNER=NAME` makes the
transistor runs at any corner, and `make lock-whole` makes the whole transistor lock run, about
90 minutes of CPU.

## Results

The figures below come from one sign-off run, `.ci/run` in a fresh clone of commit 4af7916
(schematic leaves with junction areas and wire estimates, and the behavioural model fitted to
them), except where a row says otherwise. In that run the DCO sweep at ss stopped on a collapsed
ngspice time step, so the DCO figures at ss come from a development run of the same bench with
the sign-off run's own header (`dco_figures`, same circuits), and the divider was not run at ss;
the bench now runs such a deck once more with its code changes moved by 1.3 ps. No figure comes
from an extracted layout, because nothing is drawn yet.

| Figure | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Source |
|---|---|---|---|---|---|
| Lowest frequency (longest tap, code 255) | <= 300 MHz | 214.8 MHz | 161.0 MHz (development run) | 282.7 MHz | schematic |
| Highest frequency (shortest tap, code 0) | >= 600 MHz | 1243.6 MHz | 902.0 MHz (development run) | 1694.7 MHz | schematic |
| Least band overlap, 300 to 600 MHz | >= 0.25 | 0.53 | 0.47 (development run) | 0.55 | schematic |
| Least fine span over the coarse step | >= 1.25 | 2.00 | 1.74 (development run) | 2.13 | schematic |
| Largest single-code fine step over the mean | <= 1.1 (own row) | 2.25 | 3.07 (development run) | 1.64 | schematic |
| Smallest single-code fine step over the mean | >= 0.9 (own row) | 0.70 | 0.73 (development run) | 0.73 | schematic |
| Divider errors at 1.15 x top frequency | 0 | 0 | not run | 0 | schematic |
| TDC stage delay (trim count) | <= 40 ps at ss (plan) | 29.4 ps (680) | 38.2 ps (524) | no figure | schematic |
| TDC windows more than one LSB off or with the wrong lead, of 37 | 0 (own row) | 7 | 19 | no figure (trim windows 890 and 1786) | schematic |
| TDC reads in the three lock cases that are wrong | 0 (own row) | 0 | 1 | no figure | schematic |
| TDC offset at zero phase | | 12.5 ps | 21.9 ps | no figure | schematic |
| Lock time, worst of 16 cold starts | <= 4 us | 2.48 us | no model | no model | model |
| Closed-loop bandwidth, least over N = 6 to 12 | >= 2 MHz | 2.50 MHz | no model | no model | model |
| Closed-loop bandwidth, greatest over N | <= 4 MHz | 3.25 MHz | no model | no model | model |
| Peaking, greatest over N | <= 2 dB | 0.66 dB | no model | no model | model |
| Model reference steps of 1% leaving tracking | 0 (own row) | 0 of 4 | no model | no model | model |
| refbuf delay | < 0.3 ns (plan) | 0.264 ns | 0.306 ns | 0.245 ns | schematic |
| outbuf rise into the stated load | < 150 ps (plan) | 92 ps | 110 ps | 76 ps | schematic |
| Lock on transistors (settling run locks and holds, held run counts 12 and corrects the right way) | 1 | 1 (held run measured again from its waves, see below) | not run | not run | settling: dco.va and XSPICE divider with the other blocks on transistors; held: schematic |
| Held run: divided periods without 12 DCO periods, cycles after the step on the wrong side | 0 and 0 | 0 and 0 | not run | not run | schematic |
| Period jitter in lock at 600 MHz, noiseless (held run, cycles 1 to 3) | <= 20 ps pp | 0.65 ps | not run | not run | schematic |
| Reference spur at 600 MHz (held run, cycles 1 to 3) | <= -33 dBc | -65.1 dBc | not run | not run | schematic |
| Power at 600 MHz with outbuf and the stated load (held run, cycles 1 to 3) | <= 22 mW | 1.05 mW | | | schematic |
| Model against transistors, +1% reference step (step run) | <= 20% | 5.3% | not run | not run | schematic and model |

"No model" means that the model was not fitted at that corner: at ss the period law misses the
DCO table by more than two fine steps at the shortest taps in use, and at ff the TDC gives no
trim count. The bandwidth and peaking rows take K as the mean fine step over the code changes of
each N's locked model run, with the gains that the logic calibrated at that N (K over the locked
codes 0.233 at N = 6 to 0.508 at N = 12 at tt). Every unmet figure and every part not yet built
is listed with its reason in `signoff/pending`, which CI prints.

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
run's final codes, but settling (about 60 minutes of CPU at tt) and held (about 27) in a row do not
fit CI's time beside the other benches, so the three runs start together from the model's codes,
and the settling run's final codes are printed beside them. The held and step runs solve with
KLU and device bypass at 200 time steps a DCO cycle; a DCO deck at these settings gives the DCO
bench's periods within 0.11%. The held run's register writes run on a 400 MHz reference while
the DCO is off, because ngspice keeps one step limit for the whole run. Sign-off makes the three
runs at tt only; at ss and ff they take about two more hours of CPU each and are listed open.

The transistor runs at tt in the sign-off run of 4af7916 started from tap 4, fine code 186,
GAIN 127 and trim count 680 (the model's cold start at N = 12). That run lost the held run's
figures to a check of the waves' end time that compared it with an unrounded stop time; the
check is mended, and the held figures below come from that run's own waves, measured again with
the mended check (no new simulation). The measured restart latency was -515 ps.

Held run, each tracked cycle (schematic; the 0.3 ns reference step lands at cycle 4):

| Cycle | Reference edge (ns) | Phase error (ps) | TDC read (LSB, lead) | TDC read (ps) | DCO periods | Fine code |
|---|---|---|---|---|---|---|
| 0 | 126.607 | +0.7 | +0.5, 1 | +15 |  | 186 |
| 1 | 146.607 | +0.6 | +0.5, 1 | +15 | 12 | 186 |
| 2 | 166.607 | +0.3 | +0.5, 1 | +15 | 12 | 186 |
| 3 | 186.607 | +0.3 | +0.5, 1 | +15 | 12 | 186 |
| 4 | 206.907 | -299.3 | -10.5, 0 | -309 | 12 | 185 |
| 5 | 226.907 | -304.9 | -10.5, 0 | -309 | 12 | 191 |
| 6 | 246.907 | -281.7 | -8.5, 0 | -250 | 12 | 190 |
| 7 | 266.907 | -216.0 | -6.5, 0 | -191 | 12 | 190 |
| 8 | 286.907 | -157.9 | -5.5, 0 | -162 | 12 | 188 |
| 9 | 306.907 | -112.3 | -4.5, 0 | -132 | 12 | 189 |
| 10 | 326.907 | -76.7 | -2.5, 0 | -74 | 12 | 188 |

The TDC reads each error within about 25 ps and every divided period holds 12 DCO periods. From
cycle 5, the first whose code the step's reading can move, the fine code stays above 185, its
value in cycle 4, on the side that slows the DCO. Step run, phase error at each tracked cycle against the model's same run (the +1% step
lands at cycle 2):

| Cycle | Transistors (ps) | Model (ps) | Difference (ps) | DCO periods | Fine code |
|---|---|---|---|---|---|
| 0 | +0.7 | -9.6 | +10.3 |  | 186 |
| 1 | +0.6 | -19.2 | +19.8 | 12 | 186 |
| 2 | +198.6 | +169.2 | +29.4 | 12 | 186 |
| 3 | +396.2 | +357.7 | +38.5 | 12 | 183 |
| 4 | +574.5 | +532.6 | +41.9 | 12 | 181 |
| 5 | +720.5 | +673.9 | +46.6 | 12 | 177 |
| 6 | +822.7 | +773.6 | +49.0 | 12 | 175 |
| 7 | +880.2 | +845.4 | +34.8 | 12 | 174 |
| 8 | +918.0 | +893.6 | +24.4 | 12 | 173 |
| 9 | +942.5 | +911.0 | +31.6 | 12 | 172 |
| 10 | +952.0 | +915.0 | +37.0 | 12 | 172 |
| 11 | +955.7 | +919.1 | +36.5 | 12 | 171 |
| 12 | +949.1 | +915.5 | +33.7 | 12 | 171 |

The settling run at tt raised the lock flag 54 cycles after the loop closed and held it to its
end (settling_lock = 1, final phase error 0.2 ps, final codes tap 4 and fine 187, against the
model's 186). `doc/plots/settling_transient.png` shows its phase error at each reference edge
(the 0.5 ns step lands after closure); it was drawn from that run's own waves by
`python3 -m rangecount.settling_run --replot FOLDER --plot doc/plots/settling_transient.png`.
`doc/plots/tuning_curves.png` shows the DCO bands and fine sweeps at tt (DCO bench, schematic),
from a development run of an earlier revision with the same DCO circuits.

CPU time of each run at tt, one ngspice thread each (sign-off run of 4af7916, with the block
benches of three corners on the same eight cores):

| Run | CPU | Time points | CPU a step |
|---|---|---|---|
| latency (to the first divided edge after the release) | 571 s | 16,717 | 34.1 ms |
| held (10 tracked cycles) | 1,623 s | 42,487 | 38.2 ms |
| step (12 tracked cycles) | 1,828 s | 47,238 | 38.7 ms |
| settling (54 cycles after closure, 8 held) | 3,615 s | 122,097 | 29.6 ms |

The whole `.ci/run` of 4af7916 took 75 minutes of wall time (231 minutes of CPU) on eight cores;
the loop bench at tt, whose settling run is the longest, sets it.

The whole loop deck holds 1,500 transistors (`tests/test_netlist.py`), and the settling deck about
990, of which the TDC's 478 are about half of those evaluated at every time point.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list. It also needs ngspice 45 (with XSPICE and d_cosim), OpenVAF,
Verilator, Python 3.11 with numpy, scipy, matplotlib and pytest, and the sky130A kit in `$PDK_ROOT`.
All Python packages named in the specification are served.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | the eleven leaf blocks, one subcircuit a file; `spice/levels/` connects them (the analog top is generated by `rangecount/netlist.py`) |
| `rtl/` | the logic; `rangecount_cosim` packs it for d_cosim |
| `model/` | Verilog-A DCO, behavioural loop deck, fit, z-domain loop and noise budget |
| `rangecount/` | block benches, the transistor loop decks (settling, held, step), measurements and the bench command that signoff runs |
| `benches/` | the stated clock-tree load |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, logic, design review, design failures, plots |
| `tests/` | unit tests; `tests/cases/` holds inputs written here |
