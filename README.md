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
div_clk --------> tdc (window, gated ring, counter, hold) ----+     retime (fine code)
                                                                         v
div_clk <- divider (TSPC 2/3 prescaler, counter) <---- ck_div <- dco (taps, fine bank) -> outbuf -> clk_out
```

## Getting started

```
make main
make test
```

`make main` installs the Python packages, builds the logic's co-simulation library and the
Verilog-A DCO, and runs the loop bench at the typical corner with the whole transistor lock run,
writing the lock transient and the DCO tuning curves to `doc/plots/`; by the rates below it takes about 100 minutes
of CPU. `make test` runs the unit tests. Sign-off is `make signoff`
(`signoff run signoff/rangecount.toml`), which runs every bench at the three corners; its loop
bench makes only the first 24 cycles of the transistor lock run (see below).

## Results

The figures below come from development runs of the benches that sign-off runs,
`python3 -m rangecount.bench blocks --corner CORNER`: at tt with this revision's logic, at ss and
ff with the logic before its last changes (the divider held in restart while the DCO is off, the
DCO kept off during a restore's gain solve, and the reference monitor's restart with the DCO);
ss and ff were not run again after them; the source of each is the schematic (transistor-level leaves with junction areas and
wire estimates) or the behavioural model fitted to those benches. No figure comes from an
extracted layout, because nothing is drawn yet. `.ci/run` in a fresh clone of commit 5f74d8a
(61 minutes) ended SIGNOFF OPEN. Its figures at tt differ from the table's in the TDC: the two trim
windows read 640 and 632, so one more TDC error (55) and a trim count of 636, from which the logic's
calibrated gains gave a bandwidth of 1.79 to 6.31 MHz and 2.09 dB of peaking over N (model). At ff
it gave 2.37 us, 1.78 to 4.70 MHz and 0.77 dB. Its loop bench reached its 60-minute limit during
the closure run, so no closure figures were printed there.

| Figure | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Source |
|---|---|---|---|---|---|
| Lowest frequency (longest tap, code 255) | <= 300 MHz | 215 MHz | 161 MHz | 283 MHz | schematic |
| Highest frequency (shortest tap, code 0) | >= 600 MHz | 1244 MHz | 902 MHz | 1696 MHz | schematic |
| Least band overlap, 300 to 600 MHz | >= 0.25 | 0.53 | 0.47 | 0.55 | schematic |
| Least fine span over the coarse step | >= 1.25 | 2.01 | 1.74 | 2.13 | schematic |
| Divider errors at 1.15 x top frequency | 0 | 0 | 0 | 0 | schematic |
| TDC stage delay |  | 31.3 ps | 41.3 ps | 23.8 ps | schematic |
| TDC transfer errors | 0 (own row) | 54 | 54 | 54 | schematic |
| Lock time, worst of 16 cold starts | <= 4 us | 2.37 us | not measured | 3.05 us | model |
| Closed-loop bandwidth, least over N | >= 2 MHz | 1.79 MHz | not measured | 1.79 MHz | model |
| Closed-loop bandwidth, greatest over N | <= 4 MHz | 4.68 MHz | not measured | 5.55 MHz | model |
| Peaking, greatest over N | <= 2 dB | 0.77 dB | not measured | 1.10 dB | model |
| Model reference steps leaving tracking | 0 (own row) | 0 of 4 | not measured | not measured | model |
| refbuf delay | < 0.3 ns (plan) | 0.264 ns | 0.306 ns | 0.245 ns | schematic |
| outbuf rise into the stated load | < 150 ps (plan) | 92 ps | 110 ps | 77 ps | schematic |

A "not measured" cell has a reason. At ss the model's fit missed the DCO table by 9.4 ps, so no
model ran there. The model's reference steps at ff stopped on a check of the run's end time that
was too strict for the seven digits that ngspice prints; the check is mended, and at tt all four
step runs now keep tracking. The TDC reads
about four stage delays short on reference-first windows and has a dead zone of about 130 ps, so
most windows of its sweep are more than one LSB off.

### Transistor loop

The transistor loop at the typical corner starts from the codes of the model's cold start at
N = 12 (tap 4, code 187, GAIN 119, trim count 638 at tt): six register writes and a restore,
the gain solve with the DCO off, the divider restart that closes the loop about 18 cycles after
reset, and a 0.5 ns reference phase step 22 cycles after reset. It must show the lock flag rising
after 32 cycles within one TDC step and holding to the end. The whole loop deck holds 1,487
transistors (`tests/test_netlist.py`).

With the DCO running, a simulated nanosecond takes about 4.4 s of CPU (one step is held near
9 ps by the ring's edges, since ngspice cuts trtol to 1 in a deck with XSPICE devices), against
about 0.8 s before the loop closes. A whole lock run of about 80 cycles would therefore take
about 90 minutes of CPU (an estimate from these rates), which with the benches' preparation does not fit CI's 120 minutes. Sign-off's
loop bench (`python3 -m rangecount.bench loop --closure-only`) makes the first 24 cycles of the
lock run, the closure run (30 cycles until the sign-off run of 5f74d8a passed the bench's 60 minutes), and prints its CPU time and time a step; `make main` makes the whole
lock run and plots its transient. The row lock_transistors_typical stays open until a whole run
locks within CI's time (`signoff/pending`).

CPU time of each transistor run (R8), development runs on this machine, one ngspice thread:

| Run | Corner | Reference cycles | CPU | Time points | CPU a step | Outcome |
|---|---|---|---|---|---|---|
| closure, 30 cycles (`bench loop --closure-only` at 5f74d8a) | tt_027C_1v80 | 30 | 1,876 s | 39,261 | 47.8 ms | phase error 475 ps at the last reference edge, still swinging |
| lock (`make main`) | tt_027C_1v80 | up to 82 | not finished here | | | stopped after 68 minutes of CPU to free the cores for CI |
| lock, reltol 2e-3 and bypass (development) | tt_027C_1v80 | 82 | about 73 minutes of wall time on a loaded machine; CPU not recorded | | | no lock; its DCO runs about 1% slow (`doc/failures.rst`) |
| closure and lock | ss_125C_1v71, ff_n40C_1v89 | | not run | | | first loop is closed at tt only |
| step (+1%) and jitter runs | all | | not built | | | listed in `signoff/pending` |

In the closure run the phase error at each reference edge after closure was -422, -305, -242,
-684 (the 0.5 ns step), -611, -438, -164, +107, +291, +404 and +475 ps: the loop swings by
more than the model predicts (peaking 0.77 dB). The TDC's dead zone of about 130 ps and its
short ref-first reads (TDC transfer errors above) are the first suspects; that is not yet shown.
`doc/plots/closure_transient.png` plots these errors; it was drawn from that run's waves by
`python3 -m rangecount.loop_bench WAVES doc/plots/closure_transient.png --run closure`. No lock
transient is shown, because no whole lock run of this revision finished. `doc/plots/tuning_curves.png` shows the DCO bands and fine sweeps at tt (schematic, DCO bench).

Figures not yet met, and every part of the specification not yet built, are listed with their
reasons in `signoff/pending`, which CI prints.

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
| `rangecount/` | block benches, the transistor loop deck, measurements and the bench command that signoff runs |
| `benches/` | the stated clock-tree load |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, logic, design review, design failures, plots |
| `tests/` | unit tests; `tests/cases/` holds inputs written here |
