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
Verilog-A DCO, and runs the loop bench at the typical corner (25 minutes on three cores in a development
`signoff sim` run of 0e6f84a, 36 minutes beside the other benches in the sign-off run of
efa673b). It
writes the settling run's lock transient and the DCO tuning curves to `doc/plots/`. `make test`
runs the unit tests. Sign-off is `make signoff` (`signoff run signoff/rangecount.toml`), which
runs the block and loop benches at the three corners, the DCO's mismatch bench at tt (eight
samples), the logic bench around the model (`make logic-bench`) and the reset test in Icarus
(`make logic-reset`). `make loop CORNER=NAME` makes the
transistor runs at any corner, and `make lock-whole` makes the whole transistor lock run, about
90 minutes of CPU.

## Results

The figures below come from one sign-off run, `.ci/run` in a fresh clone of commit efa673b
(schematic leaves with junction areas and wire estimates, and the behavioural model fitted to
them). Development runs of `signoff sim` of the same circuits (blocks at tt, ss and ff and loop
at tt on 0e6f84a, dco_match on 0384bf0) and the sign-off run of be395fb, whose changes are
documents and the mismatch bench's step listing, printed the same figures, CPU times aside. No figure
comes from an extracted layout, because nothing is drawn yet.

| Figure | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Source |
|---|---|---|---|---|---|
| Lowest frequency (longest tap, code 255) | <= 300 MHz | 212.7 MHz | 159.5 MHz | 280.0 MHz | schematic |
| Highest frequency (shortest tap, code 0) | >= 600 MHz | 1117.3 MHz | 813.3 MHz | 1514.7 MHz | schematic |
| Least band overlap, 300 to 600 MHz | >= 0.25 | 0.46 | 0.37 | 0.48 | schematic |
| Least fine span over the coarse step | >= 1.25 | 1.75 | 1.50 | 1.87 | schematic |
| Mean fine step at the taps in use | | 1.06 ps | 1.24 ps | 0.86 ps | schematic |
| Largest single-code fine step over the mean | <= 1.1 (own row) | 1.025 | 1.061 | 1.035 | schematic |
| Smallest single-code fine step over the mean | >= 0.9 (own row) | 0.976 | 0.948 | 0.966 | schematic |
| Least band overlap beside the 600 MHz tap, 8 mismatch samples | >= 0.25 | 0.40 | | | schematic with mismatch |
| Smallest single-code frequency step over the mean, 8 mismatch samples | >= 0.1 | -0.27 (unmet) | | | schematic with mismatch |
| Divider errors at 1.15 x top frequency | 0 | 0 | 0 | 0 | schematic |
| TDC stage delay (trim count) | <= 40 ps at ss (plan) | 29.9 ps (668) | 39.0 ps (513) | 22.9 ps (874) | schematic |
| TDC windows more than one LSB off or with the wrong leading flag, of 37 (worst window) | 0 (own row) | 0 (0.72 LSB) | 0 (0.91 LSB) | 0 (0.95 LSB) | schematic |
| TDC reads in the three lock cases that are wrong | 0 (own row) | 0 | 0 | 0 | schematic |
| TDC offset at zero phase | | -4.0 ps | -5.2 ps | -4.5 ps | schematic |
| Ring phase noise at 1 MHz offset, at the lock code of N = 12 | | -101.1 dBc/Hz | -97.4 dBc/Hz | -102.5 dBc/Hz | schematic (impulse sensitivity and .noise) |
| Ring flicker corner | | 248 kHz | 326 kHz | 212 kHz | schematic (impulse sensitivity and .noise) |
| DCO supply power at the lock code of N = 12 | 3 mW (plan) | 0.60 mW | 0.55 mW | 0.64 mW | schematic |
| Random jitter at 600 MHz, 10 kHz to 25 MHz (estimate) | <= 15 ps (12 stretch) | 6.64 ps | 8.75 ps | 5.35 ps | model with simulated noise |
| its TDC, ring, fine-code and reference-path terms | | 3.38, 4.06, 4.02, 0.12 ps | 4.41, 6.27, 4.23, 0.21 ps | 2.59, 3.46, 3.15, 0.10 ps | model with simulated noise |
| Lock time, worst of 16 cold starts | <= 4 us | 2.69 us | 2.53 us | 2.63 us | model |
| Closed-loop bandwidth, least over N = 6 to 12 | >= 2 MHz | 2.73 MHz | 2.16 MHz | 2.84 MHz | model |
| Closed-loop bandwidth, greatest over N | <= 4 MHz | 3.44 MHz | 3.55 MHz | 3.36 MHz | model |
| Peaking, greatest over N | <= 2 dB | 0.63 dB | 0.70 dB | 0.62 dB | model |
| Model reference steps of 1% failing (left tracking, or no lock flag before the step) | 0 (own row) | 0 of 4 | 0 of 4 | 0 of 4 | model |
| Logic bench around the model: failed checks, cases run (no corner; model at tt) | 0, at least 6 | 4, 64 | | | RTL with the model |
| Reset test in Icarus: output bits unknown after reset (no corner) | 0 | 0 | | | RTL |
| refbuf delay | < 0.3 ns (plan) | 0.264 ns | 0.306 ns | 0.245 ns | schematic |
| outbuf rise into the stated load | < 150 ps (plan) | 92 ps | 110 ps | 76 ps | schematic |
| Lock on transistors (settling run locks and holds, held run counts 12 and corrects the right way) | 1 | 1 | not run | not run | settling: dco.va and XSPICE divider with the other blocks on transistors; held: schematic |
| Held run: divided periods without 12 DCO periods, cycles after the step on the wrong side | 0 and 0 | 0 and 0 | not run | not run | schematic |
| Period jitter in lock at 600 MHz, noiseless (held run, cycles 1 to 3) | <= 20 ps pp | 4.70 ps | not run | not run | schematic |
| Reference spur at 600 MHz (held run, cycles 1 to 3) | <= -33 dBc | -38.3 dBc | not run | not run | schematic |
| Power at 600 MHz with outbuf and the stated load (held run, cycles 1 to 3) | <= 22 mW | 1.16 mW | | | schematic |
| Model against transistors, +1% reference step (step run) | <= 20% | 9.0% | not run | not run | schematic and model |

The fine bank is 255 copies of one one-code cell, so every single-code step, carries included,
stays within 0.95 to 1.06 of the mean at every corner without mismatch, and the model's loop
runs at its calibrated gain wherever the code dithers. The model's period law has a weight for
each unit and bit of the bank and is fitted on the taps in use (fit residual 0.58, 1.11 and
0.92 ps at tt, ss and ff). The bandwidth and peaking rows take K as the mean fine step over the
code changes of each N's locked model run, with the gains that the logic calibrated at that N.

rj_ps is an estimate from simulated sensitivities and device noise, through the linear loop
with the gains that the logic calibrated at N = 12; it is not measured on a noisy transient. The
ring's L(f) comes from 50 charge kicks in one transient (the impulse sensitivity function) and
.noise at bias points taken from that transient over one cycle, at the DCO setting of the model's
lock at N = 12 (doc/ring_noise.rst). The TDC term is the mid-riser quantiser at the corner's LSB,
the fine-code term the logic's first-order noise shaping at the fitted step of the lock code,
and the reference-path term applies the ring's own jitter per unit of delay to the refbuf and
divider delays, because neither block has a .noise run of its own. The 40,000-cycle cross-check
of the same loop is not run in sign-off.

With the kit's mismatch on, the bank stays monotonic in every dco_match sample because its
one-code switch has four times the minimum gate area: the smallest single-code step is the carry
from 191 to 192 in sample 8, where 63 cells are set against each other. A bank of minimum switches
stepped the wrong way there (-0.27 of the mean). The fault fault_fine_unit_halved halves the
copies of each of the seven thermometer units, and fault_tdc_lead_swapped swaps the arbiter sides
of the TDC's leading flag, which its own short command at tt (`make tdc-lock`: TDC, DCO, divider
and retime runs, the fit and one model cold start at N = 12) shows as a model that does not lock.
Every unmet figure and every part not yet built is listed with its reason in `signoff/pending`,
which CI prints.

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
run's final codes, but settling and held in a row (54 and 29 minutes of CPU at tt in the sign-off
run of 092a823) did not fit CI's time beside the other benches, so the three runs start together from the model's codes,
and the settling run's final codes are printed beside them. The held and step runs solve with
KLU and device bypass at 200 time steps a DCO cycle; a DCO deck at these settings gave the DCO
bench's periods within 0.11% with the first fine bank (not checked again with this one). The held run's register writes run on a 400 MHz reference while
the DCO is off, because ngspice keeps one step limit for the whole run. Sign-off makes the three
runs at tt only; at ss and ff the loop bench does not make them yet, and they are listed open.

The transistor runs at tt in the sign-off run of efa673b started from tap 4, fine code 131, GAIN 108 and trim count 668 (the model's cold start at
N = 12). The measured restart latency was -533 ps. Before the restore the logic runs the DCO at
its longest tap for a few nanoseconds after reset release, as it does with no reference.

Held run, each tracked cycle (schematic; the 0.3 ns reference step lands at cycle 4):

| Cycle | Reference edge (ns) | Phase error (ps) | TDC read (LSB, lead) | TDC read (ps) | DCO periods | Fine code |
| 0 | 186.589 | -22.2 | -0.5, 0 | -15 |  | 131 |
| 1 | 206.589 | -45.6 | -1.5, 0 | -45 | 12 | 131 |
| 2 | 226.589 | -69.2 | -2.5, 0 | -75 | 12 | 132 |
| 3 | 246.589 | -90.7 | -3.5, 0 | -105 | 12 | 132 |
| 4 | 266.889 | -401.7 | -13.5, 0 | -404 | 12 | 133 |
| 5 | 286.889 | -406.6 | -13.5, 0 | -404 | 12 | 137 |
| 6 | 306.889 | -381.0 | -12.5, 0 | -374 | 12 | 138 |
| 7 | 326.889 | -323.0 | -10.5, 0 | -314 | 12 | 137 |
| 8 | 346.889 | -263.3 | -8.5, 0 | -254 | 12 | 136 |
| 9 | 366.889 | -217.2 | -7.5, 0 | -225 | 12 | 136 |
| 10 | 386.889 | -177.7 | -6.5, 0 | -195 | 12 | 135 |

The TDC reads each error within one LSB (30 ps) and every divided period holds 12 DCO periods. From
cycle 5, the first whose code the step's reading can move, the fine code stays above 133, its
value in cycle 4. Before the step the phase drifts by about 23 ps a cycle in the negative
direction (the divided edge falls further behind the reference each cycle, so the transistor DCO
runs slightly slow at the model's code of 131), and the window of cycles 1 to 3 holds one code
update (131 to 132). The reference spur of those cycles (-38.3 dBc) mostly reflects that drift.

Step run, phase error at each tracked cycle against the model's same run (the +1% step lands at
cycle 2):

| Cycle | Transistors (ps) | Model (ps) | Difference (ps) | DCO periods | Fine code |
| 0 | -22.2 | -10.0 | -12.2 |  | 131 |
| 1 | -45.6 | -20.1 | -25.6 | 12 | 131 |
| 2 | +129.3 | +167.9 | -38.5 | 12 | 132 |
| 3 | +309.8 | +355.8 | -46.0 | 12 | 129 |
| 4 | +477.4 | +531.6 | -54.2 | 12 | 126 |
| 5 | +607.6 | +670.5 | -62.9 | 12 | 123 |
| 6 | +699.6 | +772.1 | -72.4 | 12 | 121 |
| 7 | +759.2 | +834.1 | -74.9 | 12 | 119 |
| 8 | +797.5 | +870.8 | -73.3 | 12 | 118 |
| 9 | +813.4 | +894.7 | -81.4 | 12 | 118 |
| 10 | +822.7 | +900.3 | -77.6 | 12 | 117 |
| 11 | +826.0 | +899.8 | -73.8 | 12 | 117 |
| 12 | +822.1 | +892.3 | -70.2 | 12 | 116 |

The settling run at tt raised the lock flag 49 cycles after the loop closed and held it to its
end (settling_lock = 1, final phase error 26 ps, final codes tap 4 and fine 132, one code from the
model's own). `doc/plots/settling_transient.png` shows its phase error at each reference edge
(the 0.5 ns step lands after closure); it was drawn from that run's own waves by
`python3 -m rangecount.settling_run --replot FOLDER --plot doc/plots/settling_transient.png`.
`doc/plots/tuning_curves.png` shows the DCO bands and fine sweeps at tt (DCO bench, schematic),
from a development run of the DCO bench alone on c1083e9, which printed the sign-off run's DCO
figures.

CPU time of each run at tt, one ngspice thread each (sign-off run of efa673b, beside the block
benches of three corners and the mismatch bench on the same eight cores), and the same runs of
the first fine bank in the sign-off run of 092a823:

| Run | CPU | Time points | CPU a step | 092a823: CPU, CPU a step |
|---|---|---|---|---|
| latency (to the first divided edge after the release) | 381 s | 24,045 | 15.9 ms | 860 s, 35.8 ms |
| held (10 tracked cycles) | 719 s | 49,763 | 14.5 ms | 1,737 s, 34.9 ms |
| step (12 tracked cycles) | 782 s | 54,464 | 14.4 ms | 1,841 s, 33.8 ms |
| settling (49 cycles after closure, 8 held) | 1,256 s | 116,000 | 10.8 ms | 3,215 s, 27.7 ms |

The time points barely moved, while the CPU a step fell to between 40% and 45% of the earlier
run's in every run, the settling run too, whose DCO is dco.va in both. The deck grew by 50 device
instances, so the deck does not explain it; the machine and its load during each run are the
likely cause, and were not measured. The development run of 0e6f84a, with fewer benches beside
it, took 272, 640, 740 and 1,033 s.

`.ci/run` of efa673b took 51 minutes of wall time on eight cores: install, build and 530 tests
about 1 minute, the sign-off's benches 36 minutes (the loop bench at tt, whose settling run is the
longest, ended last), and its two faults 14 minutes after them, most of it the eight dco_match
samples of fault_fine_unit_halved. It ended SIGNOFF OPEN with 21 of 32 spec items passed, and
every failing row is on the pending list. The whole transistor lock run (`make lock-whole`) has
not been made for this revision.

The whole loop deck holds 1,559 device instances (`tests/test_netlist.py`, whose bound is 2,000; a
device written with m copies counts once), and the settling deck about 1,000, of which the TDC's
487 are about half of those evaluated at every time point.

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
| `rangecount/` | block benches, the transistor loop decks (settling, held), the logic bench and reset test, measurements and the bench commands that signoff runs |
| `faults/` | the planted faults, one in the logic, one in the DCO's fine bank and one in the TDC's window, patches whose first lines say that they are deliberate test bugs |
| `flow/` | the hand run of the stock OpenROAD flow on the logic (`flow/run.sh`), its constraints and report script |
| `benches/` | the stated clock-tree load |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, logic, ring noise method, design review, design failures, plots |
| `tests/` | unit tests; `tests/rtl/` holds the Verilator bench of the logic and the Icarus reset testbench, `tests/cases/` inputs written here |
