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
Verilog-A DCO, and runs the loop bench at the typical corner, writing the lock transient and the
DCO tuning curves to `doc/plots/`. `make test` runs the unit tests. Sign-off is `make signoff`
(`signoff run signoff/rangecount.toml`), which runs every bench at the three corners.

## Results

The figures below come from development runs of the benches that sign-off runs,
`python3 -m rangecount.bench blocks --corner CORNER`, made at each corner just before this
revision; the source of each is the schematic (transistor-level leaves with junction areas and
wire estimates) or the behavioural model fitted to those benches. No figure comes from an
extracted layout, because nothing is drawn yet. A whole `signoff run` of this revision was not
completed here; CI runs it on every landing.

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
| Model reference steps leaving tracking | 0 (own row) | not measured | not measured | not measured | model |
| refbuf delay | < 0.3 ns (plan) | 0.264 ns | 0.306 ns | 0.245 ns | schematic |
| outbuf rise into the stated load | < 150 ps (plan) | 92 ps | 110 ps | 77 ps | schematic |

A "not measured" cell has a reason. At ss the model's fit missed the DCO table by 9.4 ps, so no
model ran there. The model's reference steps at tt and ff stopped on a check of the run's end time that was too strict for the seven
digits that ngspice prints; the check is mended and a single step run since passes. The TDC reads
about four stage delays short on reference-first windows and has a dead zone of about 130 ps, so
most windows of its sweep are more than one LSB off.

The transistor loop at the typical corner (bench loop) starts from the codes of the model's cold
start at N = 12 with a 0.5 ns reference phase step, and must show the lock flag rising after 32
cycles within one TDC step and holding to the end. The whole loop deck holds 1,487 transistors
(`tests/test_netlist.py`). One accepted time step of the whole deck took about 60 ms at tt with the
DCO stopped (60 ns development run, 1,997 accepted steps in 120 s), so the lock run, about
48,000 steps at 50 steps a DCO cycle, takes about an hour of CPU. For that reason the transistor
loop runs at tt only so far, and the lock run ends once the flag has held for nine cycles. The
lock run's CPU time and its time a step are printed by the loop bench (lock_cpu_s, lock_step_ms);
no lock run of this revision finished within the development session, so none is recorded here.
`doc/plots/tuning_curves.png` shows the DCO bands and fine sweeps at tt (schematic, DCO bench).
`make main` writes the lock transient to `doc/plots/lock_transient.png`.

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
