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
Verilog-A DCO, and runs the loop bench at the typical corner (46 minutes beside the other
benches in the sign-off run of c1083e9). It
writes the settling run's lock transient and the DCO tuning curves to `doc/plots/`. `make test`
runs the unit tests. Sign-off is `make signoff` (`signoff run signoff/rangecount.toml`), which
runs the block and loop benches at the three corners, the DCO's mismatch bench at tt (eight
samples), the logic bench around the model (`make logic-bench`) and the reset test in Icarus
(`make logic-reset`). `make loop CORNER=NAME` makes the
transistor runs at any corner, and `make lock-whole` makes the whole transistor lock run, about
90 minutes of CPU.

## Results

The figures below come from one sign-off run, `.ci/run` in a fresh clone of commit c1083e9
(schematic leaves with junction areas and wire estimates, and the behavioural model fitted to
them). No figure comes from an extracted layout, because nothing is drawn yet.

| Figure | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Source |
|---|---|---|---|---|---|
| Lowest frequency (longest tap, code 255) | <= 300 MHz | 210.8 MHz | 157.9 MHz | 277.5 MHz | schematic |
| Highest frequency (shortest tap, code 0) | >= 600 MHz | 1037.8 MHz | 758.0 MHz | 1403.0 MHz | schematic |
| Least band overlap, 300 to 600 MHz | >= 0.25 | 0.40 | 0.33 | 0.43 | schematic |
| Least fine span over the coarse step | >= 1.25 | 1.61 | 1.42 | 1.71 | schematic |
| Mean fine step at the taps in use | | 0.97 ps | 1.17 ps | 0.78 ps | schematic |
| Largest single-code fine step over the mean | <= 1.1 (own row) | 1.023 | 1.025 | 1.026 | schematic |
| Smallest single-code fine step over the mean | >= 0.9 (own row) | 0.955 | 0.979 | 0.917 | schematic |
| Least band overlap beside the 600 MHz tap, 8 mismatch samples | >= 0.25 | 0.33 | | | schematic with mismatch |
| Smallest single-code frequency step over the mean, 8 mismatch samples | >= 0.1 | 0.70 | | | schematic with mismatch |
| Divider errors at 1.15 x top frequency | 0 | 0 | 0 | 0 | schematic |
| TDC stage delay (trim count) | <= 40 ps at ss (plan) | 29.9 ps (668) | 39.0 ps (513) | 22.9 ps (874) | schematic |
| TDC windows more than one LSB off or with the wrong leading flag, of 37 (worst window) | 0 (own row) | 0 (0.65 LSB) | 0 (0.91 LSB) | 0 (0.95 LSB) | schematic |
| TDC reads in the three lock cases that are wrong | 0 (own row) | 0 | 0 | 0 | schematic |
| TDC hold register load, after the window | | 1.02 to 1.42 ns | 1.39 to 1.92 ns | 0.74 to 1.03 ns | schematic |
| TDC clear, after the window | | 1.58 to 2.24 ns | 2.14 to 3.08 ns | 1.17 to 1.63 ns | schematic |
| Consecutive TDC windows of 10 to 19 ns read wrong, of 12 | 0 (own row) | not run (4) | not run (12) | not run (1) | schematic, development runs by make tdc-long |
| TDC offset at zero phase | | -3.3 ps | -5.3 ps | -3.9 ps | schematic |
| Ring phase noise at 1 MHz offset, at the lock code of N = 12 | | -100.8 dBc/Hz | -97.8 dBc/Hz | -102.5 dBc/Hz | schematic (impulse sensitivity and .noise) |
| Ring flicker corner | | 240 kHz | 252 kHz | 224 kHz | schematic (impulse sensitivity and .noise) |
| DCO supply power at the lock code of N = 12 | 3 mW (plan) | 0.95 mW | 0.95 mW | 1.38 mW | schematic |
| Random jitter at 600 MHz, 10 kHz to 25 MHz (estimate) | <= 15 ps (12 stretch) | 6.53 ps | 8.83 ps | 5.73 ps | model with simulated noise |
| its TDC, ring, fine-code and reference-path terms | | 3.39, 4.22, 3.64, 0.13 ps | 4.42, 5.93, 4.83, 0.20 ps | 2.59, 3.48, 3.76, 0.10 ps | model with simulated noise |
| Lock time, worst of 16 cold starts | <= 4 us | 2.67 us | 2.70 us | 2.72 us | model |
| Closed-loop bandwidth, least over N = 6 to 12 | >= 2 MHz | 2.88 MHz | 2.94 MHz | 2.46 MHz | model |
| Closed-loop bandwidth, greatest over N | <= 4 MHz | 3.39 MHz | 3.78 MHz | 4.40 MHz | model |
| Peaking, greatest over N | <= 2 dB | 0.62 dB | 0.61 dB | 0.66 dB | model |
| Model reference steps of 1% failing (left tracking, or no lock flag before the step) | 0 (own row) | 0 of 4 | 0 of 4 | 0 of 4 | model |
| Logic bench around the model: failed checks, cases run (no corner; model at tt) | 0, at least 6 | 4, 64 | | | RTL with the model |
| Reset test in Icarus: output bits unknown after reset (no corner) | 0 | 0 | | | RTL |
| refbuf delay | < 0.3 ns (plan) | 0.264 ns | 0.306 ns | 0.245 ns | schematic |
| outbuf rise into the stated load | < 150 ps (plan) | 92 ps | 110 ps | 76 ps | schematic |
| Lock on transistors (settling run locks and holds, held run counts 12 and corrects the right way) | 1 | 1 | 1 | 1 | settling: dco.va and XSPICE divider with the other blocks on transistors; held: schematic |
| Settling run: cycles from closure to the lock flag | | 49 | 49 | 50 | settling run |
| Held run: divided periods without 12 DCO periods, cycles after the step on the wrong side | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | schematic |
| Fine-code updates in the held run's nine quiet cycles | at least 2 (plan) | 2 | 5 | 5 | schematic |
| Period jitter in lock at 600 MHz, noiseless (quiet cycles) | <= 20 ps pp | 2.81 ps | 3.76 ps | 5.15 ps | schematic |
| Reference spur at 600 MHz from clk_out's edge times (quiet cycles) | <= -33 dBc (-35 stretch) | -64.2 dBc | -68.7 dBc | -66.4 dBc | schematic |
| Power at 600 MHz with outbuf and the stated load (quiet cycles) | <= 22 mW at tt | 1.52 mW | 1.47 mW | 2.00 mW | schematic |
| Model against transistors, +1% reference step (held run) | <= 20% | 8.9% | 3.7% | 18.3% | schematic and model |

The fine bank is 255 copies of one one-code cell, so every single-code step, carries included,
stays within 0.92 to 1.03 of the mean at the swept taps and every corner without mismatch. The
model's period law has a weight for each unit and bit of the bank and is fitted on the taps in use
(fit residual 0.48, 1.49 and 0.52 ps at tt, ss and ff). The bandwidth and peaking rows take K as
the mean fine step of that law over the code changes of each N's locked model run, with the gains
that the logic calibrated at that N. At ff and N = 12 the model locks at codes 158 to 160 of
tap 7, across the carry from 159 to 160, where the law's step is 1.25 times the calibrated one
(K 0.517 against 0.414), so the greatest bandwidth is 4.40 MHz and bandwidth_high fails at ff.
Tap 7 is the swept tap at ff, where the bench measured that carry at 0.79 ps; the law of that
revision fitted the line weights jointly with the tap terms and with fixed bit weights, and put
1.22 ps on it. The law is mended in a3762b6 (weights from the swept tap, a bit gain at each count
of units); a development replay of the model on this run's DCO tables gives 2.76 to 3.16 MHz at
ff, which no sign-off run has confirmed yet (see the failure notes).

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
transistors by the two runs that the specification allows in its place, at tt, ss and ff. Both
start from the codes of the model's cold start at N = 12, restored through the register port:

| Run | What is behavioural | Start | Length | Figures |
|---|---|---|---|---|
| settling | dco.va and the XSPICE divider, fitted to the corner's DCO and divider benches; refbuf, the TDC, retime, outbuf with the stated load, the boundary cells and the logic (d_cosim) are as in the loop deck | restore, fast gear, 0.5 ns reference phase step after closure | until the lock flag has held 8 cycles, at most 70 tracked cycles | settling_lock, settling_lock_cycles |
| held | nothing but the logic | restore in the slow gear; the run pauses after cycle 0's divided edge, measures the divider's restart latency in its control block, moves the reference from cycle 1 on by it (alter of the source's PWL) and resumes | quiet cycles 1 to 9, +1% reference frequency step at cycle 10, cycles 10 to 20 after it | held_count_errors, held_sign_errors, held_quiet_updates; period jitter, spur and power over the quiet cycles; model_error_pct against the model's same run |

loop.lock is 1 when the settling run holds lock to its end, the held run counts N DCO periods in
every divided period, and every cycle after its step holds the fine code, against its value
before the step, on the side that corrects the error. The spur is the 50 MHz component of
clk_out's phase, taken from its rising-edge times over the nine quiet cycles with the clock's own
frequency and phase fitted out, so a steady drift reads nothing. The held run would start from
the settling run's final codes, but the two runs in a row do not fit CI's time, so they start
together from the model's codes, and the settling run's final codes are printed beside them. The
held run solves with KLU and device bypass at 200 time steps a DCO cycle; a DCO deck at these
settings gave the DCO bench's periods within 0.11% with the first fine bank (not checked again
with this one). Its register writes run on a 400 MHz reference while the DCO is off, because
ngspice keeps one step limit for the whole run.

The runs of the sign-off run of c1083e9:

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| start codes: tap, fine, GAIN, trim | 4, 78, 101, 668 | 1, 111, 94, 513 | 7, 160, 106, 874 |
| restart latency, moved into the reference | -555 ps | -234 ps | -735 ps |
| settling: final phase error, final tap and fine code | 2 ps, 4, 78 | 17 ps, 1, 111 | 5 ps, 7, 159 |
| settling: CPU, time points | 2,108 s, 115,382 | 1,997 s, 103,675 | 1,768 s, 125,065 |
| held: CPU, time points | 1,917 s, 75,087 | 1,886 s, 72,691 | 1,593 s, 81,970 |

Each run has one ngspice thread, beside the block benches of three corners and the mismatch
bench on the same eight cores, so its CPU time rises with the machine's load.

Held run at tt, each tracked cycle (schematic; the model column is the behavioural loop's same
run; the +1% reference step lands at cycle 10):

| Cycle | Reference edge (ns) | Phase error (ps) | Model (ps) | TDC read (LSB, lead) | TDC read (ps) | DCO periods | Fine code |
|---|---|---|---|---|---|---|---|
| 0 | 187.122 | -573.7 | -72.1 | -19.5, 0 | -584 |  | 78 |
| 1 | 206.566 | -38.5 | -9.0 | -0.5, 0 | -15 | 12 | 78 |
| 2 | 226.567 | -58.4 | -13.4 | -1.5, 0 | -45 | 12 | 78 |
| 3 | 246.567 | -79.8 | -17.9 | -2.5, 0 | -75 | 12 | 79 |
| 4 | 266.567 | -95.5 | -16.9 | -3.5, 0 | -105 | 12 | 79 |
| 5 | 286.567 | -104.0 | -15.2 | -3.5, 0 | -105 | 12 | 80 |
| 6 | 306.567 | -107.0 | -19.7 | -3.5, 0 | -105 | 12 | 80 |
| 7 | 326.567 | -103.6 | -24.2 | -3.5, 0 | -105 | 12 | 80 |
| 8 | 346.567 | -101.1 | -23.2 | -3.5, 0 | -105 | 12 | 80 |
| 9 | 366.566 | -98.9 | -21.5 | -3.5, 0 | -105 | 12 | 80 |
| 10 | 386.368 | +101.0 | +172.0 | +2.5, 1 | +75 | 12 | 80 |
| 11 | 406.170 | +302.4 | +365.5 | +9.5, 1 | +284 | 12 | 77 |
| 12 | 425.972 | +484.7 | +547.5 | +16.5, 1 | +494 | 12 | 73 |
| 13 | 445.774 | +624.1 | +688.6 | +20.5, 1 | +614 | 12 | 70 |
| 14 | 465.576 | +724.5 | +789.3 | +24.5, 1 | +734 | 12 | 67 |
| 15 | 485.378 | +788.2 | +860.8 | +26.5, 1 | +793 | 12 | 65 |
| 16 | 505.180 | +822.3 | +903.4 | +27.5, 1 | +823 | 12 | 64 |
| 17 | 524.982 | +838.5 | +920.5 | +27.5, 1 | +823 | 12 | 63 |
| 18 | 544.784 | +851.1 | +924.1 | +28.5, 1 | +853 | 12 | 63 |
| 19 | 564.586 | +849.6 | +921.5 | +28.5, 1 | +853 | 12 | 63 |
| 20 | 584.388 | +848.4 | +913.2 | +28.5, 1 | +853 | 12 | 62 |

Cycle 0 holds the restart latency itself, which is moved into the reference from cycle 1 on.
From cycle 1 the phase error grows more negative (the divided edge falls further behind the
reference each cycle), so the transistor DCO runs slightly slow at the model's code of 78, and
the fine code rises to 80 by cycle 5. The loop then holds a standing error of about -100 ps
(3.5 LSB), where the model holds about -20 ps; the cause of that offset is not found. The quiet
cycles hold two code updates at tt and five at ss and ff. After the step the code falls and the
error settles near +850 ps, on the side that corrects it, and every divided period holds 12 DCO
periods. The settling run raised the lock flag 49 cycles after the loop closed at tt and ss and
50 at ff and held it to its end. `doc/plots/settling_transient.png` shows the settling run at tt
of this sign-off run, drawn from its own waves by `python3 -m rangecount.settling_run --replot
FOLDER --plot doc/plots/settling_transient.png`.
`doc/plots/tuning_curves.png` shows the DCO bands and fine sweeps at tt (DCO bench, schematic),
from a development run of the DCO bench alone on c1083e9, which printed the sign-off run's DCO
figures.

`.ci/run` of c1083e9 took 93 minutes of wall time on eight cores: install, build and 618 tests
about 1 minute, the sign-off's benches 73 minutes (4,378 s; the loop bench at ff, which waited
for a free job slot until the mismatch samples ended, ended last) and its three faults 19 minutes
(1,161 s). It ended SIGNOFF FAIL: of 33 spec items 25 passed, and bandwidth_high failed at ff
(4.40 MHz against 4 MHz), a row met at ff before the bank of larger cells and not on the pending
list (see the failure notes). Every other failing row is on the pending list. The whole
transistor lock run (`make lock-whole`) has not been made for this revision.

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
