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
runs the block and loop benches at the three corners, the divider alone at fast devices, 125 C
and 1.89 V (bench `divider`), the DCO's mismatch bench at tt (eight samples), the logic bench around the model (`make logic-bench`), the reset test in Icarus
(`make logic-reset`) and the logic's stock OpenROAD flow (bench `logic_flow`, `flow/README.md`). `make loop CORNER=NAME` makes the
transistor runs at any corner, and `make lock-whole` makes the whole transistor lock run, about
90 minutes of CPU.

## Results

The figures below come from one sign-off run, `.ci/run` in a fresh clone of commit c1083e9
(schematic leaves with junction areas and wire estimates, and the behavioural model fitted to
them). The rows marked ba682bb come from `.ci/run` in a fresh clone of that commit, the first with
the prescaler's mode input next to xa. The rows marked 17d2511 come from development `signoff sim` runs of the blocks and loop
benches on that commit at each corner, after the DCO law was mended (a3762b6) and with the restore
run described under Lock on transistors. No figure comes from an extracted layout, because
nothing is drawn yet.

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
| Divider errors at fast devices, 125 C, 1.89 V: N = 6 to 12 at N x 50 MHz and at 690 MHz | 0 (own row) | | | 0 | schematic, signoff sim run of the divider bench on c67873f |
| TDC stage delay (trim count) | <= 40 ps at ss (plan) | 29.9 ps (668) | 39.0 ps (513) | 22.9 ps (874) | schematic |
| TDC windows more than one LSB off or with the wrong leading flag, of 37 (worst window) | 0 (own row) | 0 (0.65 LSB) | 0 (0.91 LSB) | 0 (0.95 LSB) | schematic |
| TDC reads in the three lock cases that are wrong | 0 (own row) | 0 | 0 | 0 | schematic |
| TDC hold register load, after the window | | 1.02 to 1.42 ns | 1.39 to 1.92 ns | 0.74 to 1.03 ns | schematic |
| TDC clear, after the window | | 1.58 to 2.24 ns | 2.14 to 3.08 ns | 1.17 to 1.63 ns | schematic |
| Consecutive TDC windows of 10 to 19 ns read wrong, of 12 | 0 (own row) | not run (4) | not run (12) | not run (1) | schematic, development runs by make tdc-long |
| TDC offset at zero phase | | -3.3 ps | -5.3 ps | -3.9 ps | schematic |
| Ring phase noise at 1 MHz offset, at the lock code of N = 12 | | -100.8 dBc/Hz | -97.8 dBc/Hz | -102.5 dBc/Hz | schematic (impulse sensitivity and .noise) (17d2511) |
| Ring flicker corner | | 239 kHz | 252 kHz | 225 kHz | schematic (impulse sensitivity and .noise) (17d2511) |
| DCO supply power at the lock code of N = 12 | 3 mW (plan) | 0.95 mW | 0.95 mW | 1.37 mW | schematic (17d2511) |
| Random jitter at 600 MHz, 10 kHz to 25 MHz (estimate) | <= 15 ps (12 stretch) | 6.53 ps | 8.63 ps | 5.24 ps | model with simulated noise (792f6b8) |
| its TDC, ring, fine-code and reference-path terms | | 3.39, 4.22, 3.65, 0.13 ps | 4.42, 5.93, 4.45, 0.20 ps | 2.59, 3.46, 2.96, 0.10 ps | model with simulated noise (792f6b8) |
| Lock time, worst of 16 cold starts | <= 4 us | 2.41 us | 2.42 us | 2.73 us | model (.ci/run of ba682bb) |
| Closed-loop bandwidth, least over N = 6 to 12 | >= 2 MHz | 3.01 MHz | 2.94 MHz | 2.83 MHz | model (.ci/run of ba682bb) |
| Closed-loop bandwidth, greatest over N | <= 4 MHz | 3.37 MHz | 3.16 MHz | 3.22 MHz | model (.ci/run of ba682bb) |
| Peaking, greatest over N | <= 2 dB | 0.61 dB | 0.61 dB | 0.62 dB | model (792f6b8) |
| Model reference steps of 1% failing (left tracking, or no lock flag before the step) | 0 (own row) | 0 of 4 | 0 of 4 | 0 of 4 | model |
| Logic bench around the model: failed checks, cases run (no corner; model at tt) | 0, at least 6 | 2, 71 | | | RTL with the model (ab0782d) |
| Reset test in Icarus: output bits unknown after reset (no corner) | 0 | 0 | | | RTL |
| Routed logic: router DRC, antenna and unrouted violations (no corner; slow and fast Liberty) | 0 | 0 | | | stock OpenROAD flow, signoff sim run of ab0782d |
| Routed logic: worst setup slack at the slow and fast Liberty, 5% derate | >= 0 | -1.614 ns (slow), +5.148 ns (fast) | | | stock OpenROAD flow, signoff sim run of ab0782d |
| Routed logic: worst hold slack at the slow and fast Liberty | >= 0 | +0.262 ns (slow), +0.080 ns (fast) | | | stock OpenROAD flow, signoff sim run of ab0782d |
| refbuf delay | < 0.3 ns (plan) | 0.264 ns | 0.306 ns | 0.245 ns | schematic |
| outbuf rise into the stated load | < 150 ps (plan) | 92 ps | 110 ps | 76 ps | schematic |
| Lock on transistors (settling run locks and holds, held run counts 12 and corrects the right way) | 1 | 1 | 1 | 1 | settling: dco.va and XSPICE divider with the other blocks on transistors; held: schematic (.ci/run of ba682bb) |
| Settling run: cycles from closure to the lock flag | | 50 | 49 | 50 | settling run (.ci/run of ba682bb) |
| Held run: divided periods without 12 DCO periods, cycles after the step on the wrong side | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | schematic, held runs of .ci/run of ba682bb |
| Fine-code updates in the held run's nine quiet cycles | at least 2 (plan) | 3 | 4 | 4 | schematic, held runs of .ci/run of ba682bb |
| Period jitter over the held run's nine quiet cycles, 600 MHz, noiseless | <= 20 ps pp | 4.29 ps | 3.14 ps | 2.45 ps | schematic, held runs of .ci/run of ba682bb |
| Reference spur at 600 MHz from clk_out's edge times (quiet cycles) | <= -33 dBc (-35 stretch) | -67.5 dBc | -60.8 dBc | -67.8 dBc | schematic, held runs of .ci/run of ba682bb |
| Power at 600 MHz with outbuf and the stated load (quiet cycles) | <= 22 mW at tt | 1.51 mW | 1.47 mW | 1.97 mW | schematic, held runs of .ci/run of ba682bb |
| Model against transistors, +1% reference step (held run) | <= 20% | 3.8% | 3.5% | 1.3% | schematic and model, held runs of .ci/run of ba682bb |

The period jitter row covers the nine quiet cycles and whatever code changes they held. Across a fine-code
carry in lock the period jitter is 16.9 ps at tt (held run of 17d2511, whose quiet code moved
between 79 and 81, across the carry of bit 4 against bits 0 to 3). At ss and ff the code changes
of the quiet cycles were not read, nor at tt in the held run of .ci/run of ba682bb.

The fine bank is 255 copies of one one-code cell, so every single-code step, carries included,
stays within 0.92 to 1.03 of the mean at the swept taps and every corner without mismatch. The
model's period law has a weight for each unit and bit of the bank, fitted at the swept tap, and a
gain of the binary bits at each count of units on; the tap terms are then fitted on the taps in
use with those weights held (fit residual 0.51, 1.51 and 0.47 ps at tt, ss and ff, 17d2511). The
bandwidth and peaking rows take K as the mean fine step of that law over the code changes of each
N's locked model run, with the gains that the logic calibrated at that N. In the sign-off run of
c1083e9 the law of that revision put the carry from 159 to 160 at tap 7 at 1.22 ps where the bench
measured 0.79 ps, and the greatest bandwidth at ff was 4.40 MHz, over the specification's 4 MHz
(see the failure notes). The period that holds a change of a unit or of bit 4 is off by up to
about 10 ps, which the static steps do not show (`fine_carry_transient`).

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
start from the codes of the model's cold start at N = 12, restored through the register port. The
held run first runs its own deck alone to cycle 0's divided edge (the restore run), reads the ring
period at the model's fine code, and restores the code that the law's local step puts at N periods
in a reference period. The law comes from DCO decks at a 10 ps step, which at ff read about 0.4%
longer than at 3 ps, and the held deck lands between the two, about 0.2% (five codes of the fine
bank) below the law:

| Run | What is behavioural | Start | Length | Figures |
|---|---|---|---|---|
| settling | dco.va and the XSPICE divider, fitted to the corner's DCO and divider benches; refbuf, the TDC, retime, outbuf with the stated load, the boundary cells and the logic (d_cosim) are as in the loop deck | restore, fast gear, 0.5 ns reference phase step after closure | until the lock flag has held 8 cycles, at most 70 tracked cycles | settling_lock, settling_lock_cycles |
| held | nothing but the logic | restore in the slow gear at the restore run's fine code; the run pauses after cycle 0's divided edge, measures the divider's restart latency in its control block, moves the reference from cycle 1 on by it (alter of the source's PWL) and resumes | quiet cycles 1 to 9, +1% reference frequency step at cycle 10, cycles 10 to 20 after it | held_count_errors, held_sign_errors, held_quiet_updates; period jitter, spur and power over the quiet cycles; model_error_pct against the model's same run |

loop.lock is 1 when the settling run holds lock to its end, the held run counts N DCO periods in
every divided period, and every cycle after its step holds the fine code, against its value
before the step, on the side that corrects the error. The spur is the 50 MHz component of
clk_out's phase, taken from its rising-edge times over the nine quiet cycles with the clock's own
frequency and phase fitted out, so a steady drift reads nothing. The settling run's final codes
come from dco.va, whose law carries the DCO table's step bias, so they would not start the held
run in lock either, and the two runs in a row do not fit CI's time. The held run solves with KLU
and device bypass at 200 time steps a DCO cycle. At ff a DCO deck alone at these settings read
tap 7 about 0.15% shorter than the DCO bench's 10 ps step, and the held deck, whose step falls
further wherever the TDC and the logic switch, about 0.3% shorter (development decks of 7d85f3a),
so the restore run takes the held deck's own period. Its register writes run on a 400 MHz
reference while the DCO is off, because ngspice keeps one step limit for the whole run.

Figures of the development `signoff sim` runs of the loop bench on 17d2511, one a corner (schematic):

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| model's codes: tap, fine, GAIN, trim | 4, 79, 101, 668 | 1, 111, 94, 513 | 7, 158, 107, 874 |
| restore run: ring period at the model's code, restored fine code | 1666.10 ps, 80 | 1666.89 ps, 111 | 1662.76 ps, 163 |
| restart latency, moved into the reference | -508 ps | -234 ps | -684 ps |
| settling: final phase error, final tap and fine code | 8 ps, 4, 78 | 13 ps, 1, 111 | 7 ps, 7, 159 |
| settling: CPU, time points | 1,518 s, 115,185 | 1,672 s, 103,230 | 2,104 s, 125,919 |
| restore: CPU, time points | 493 s, 24,326 | 416 s, 23,758 | 419 s, 25,716 |
| held: CPU, time points | 1,234 s, 74,944 | 1,644 s, 72,691 | 1,817 s, 81,659 |

Each run has one ngspice thread, beside other benches on the same eight cores, so its CPU time
rises with the machine's load. The restore run comes before the held run, beside the settling
run.

Held run at tt, each tracked cycle (schematic; the model column is the behavioural loop's same
run from the model's own code; the +1% reference step lands at cycle 10):

| Cycle | Reference edge (ns) | Phase error (ps) | Model (ps) | TDC read (LSB, lead) | TDC read (ps) | DCO periods | Fine code |
|---|---|---|---|---|---|---|---|
| 0 | 187.122 | -504.6 | -36.1 | -16.5, 0 | -494 |  | 80 |
| 1 | 206.613 | +6.8 | +13.7 | -0.5, 0 | -15 | 12 | 80 |
| 2 | 226.613 | +9.6 | +20.5 | -0.5, 0 | -15 | 12 | 80 |
| 3 | 246.613 | +12.6 | +27.4 | +0.5, 1 | +15 | 12 | 81 |
| 4 | 266.613 | +20.6 | +28.5 | +0.5, 1 | +15 | 12 | 79 |
| 5 | 286.614 | +30.7 | +29.1 | +0.5, 1 | +15 | 12 | 80 |
| 6 | 306.613 | +17.4 | +35.9 | +0.5, 1 | +15 | 12 | 80 |
| 7 | 326.613 | +20.5 | +42.8 | +0.5, 1 | +15 | 12 | 79 |
| 8 | 346.613 | +24.4 | +44.0 | +0.5, 1 | +15 | 12 | 80 |
| 9 | 366.613 | +12.0 | +38.9 | +0.5, 1 | +15 | 12 | 80 |
| 10 | 386.415 | +212.7 | +231.8 | +6.5, 1 | +195 | 12 | 80 |
| 11 | 406.217 | +413.5 | +424.7 | +13.5, 1 | +404 | 12 | 76 |
| 12 | 426.019 | +589.8 | +600.2 | +19.5, 1 | +584 | 12 | 73 |
| 13 | 445.821 | +724.6 | +740.3 | +24.5, 1 | +734 | 12 | 70 |
| 14 | 465.623 | +825.8 | +838.6 | +27.5, 1 | +823 | 12 | 67 |
| 15 | 485.425 | +889.2 | +901.9 | +29.5, 1 | +883 | 12 | 65 |
| 16 | 505.227 | +923.5 | +941.6 | +30.5, 1 | +913 | 12 | 64 |
| 17 | 525.029 | +939.6 | +957.7 | +31.5, 1 | +943 | 12 | 64 |
| 18 | 544.831 | +949.5 | +962.4 | +31.5, 1 | +943 | 12 | 62 |
| 19 | 564.633 | +951.7 | +961.1 | +31.5, 1 | +943 | 12 | 63 |
| 20 | 584.435 | +945.3 | +954.2 | +31.5, 1 | +943 | 12 | 62 |

Cycle 0 holds the restart latency itself, which is moved into the reference from cycle 1 on.
From the restored code the loop holds the phase within one LSB through the quiet cycles, where
the model, from its own code, holds 14 to 44 ps. Restored at the model's code the held runs of
c1083e9 held a standing error of about -100 ps at tt, and that of 7d85f3a one of -240 ps at ff,
where it lost lock (see the failure notes). After the step the code falls and the error settles
near +950 ps, on the side that corrects it, and every divided period holds 12 DCO periods. At tt
the quiet code moves between 79 and 81, so bit 4 switches against bits 0 to 3, and the periods
that hold those changes are +6.6 and -10.3 ps off the median, which gives the 16.9 ps of period
jitter (`fine_carry_transient` in the pending list). The settling run raised the lock flag 49
cycles after the loop closed at tt and ss and 50 at ff and held it to its end.
`doc/plots/settling_transient.png` shows the settling run at tt of the sign-off run of c1083e9,
drawn from its own waves by `python3 -m rangecount.settling_run --replot FOLDER --plot
doc/plots/settling_transient.png`.
`doc/plots/tuning_curves.png` shows the DCO bands and fine sweeps at tt (DCO bench, schematic),
from a development run of the DCO bench alone on c1083e9, which printed the sign-off run's DCO
figures.

`.ci/run` of c1083e9 took 93 minutes of wall time on eight cores: install, build and 618 tests
about 1 minute, the sign-off's benches 73 minutes (4,378 s; the loop bench at ff, which waited
for a free job slot until the mismatch samples ended, ended last) and its three faults 19 minutes
(1,161 s). It ended SIGNOFF FAIL: of 33 spec items 25 passed, and bandwidth_high failed at ff
(4.40 MHz against 4 MHz), a row met at ff before the bank of larger cells and not on the pending
list (see the failure notes). Every other failing row is on the pending list. `.ci/run` of
7d85f3a, with the mended law, took 74 minutes (4,467 s) and ended SIGNOFF FAIL: of
33 spec items 23 passed, bandwidth_high passed at every corner, and lock_transistors,
period_jitter and model_agreement failed at ff (0, 24.8 ps and 21.7%), rows met there before, from
the held run's start five codes off its lock code. The restore run mends that (17d2511); it adds
about 420 to 600 s of CPU ahead of each held run. `.ci/run` of c393679, which holds it, took
80 minutes (4,794 s) and ended SIGNOFF OPEN: install, build and 630 tests under a minute, the
sign-off's benches 59 minutes (3,521 s) and its three faults 21 minutes (1,233 s). Of 33 spec
items 26 passed, every failing row is on the pending list, and the rows marked 17d2511 above
read the same figures in it. `.ci/run` of 792f6b8, with the logic's sequence repairs, its timing
restructure and the flow bench, was stopped after 66 minutes, once the held run at ss had given no
figures (see the failure notes). By then the blocks benches at the three corners, the mismatch
bench, the logic bench, the reset test and the flow bench had ended, and the rows marked 792f6b8
above are their figures; the transistor-run rows keep those of 17d2511. With the start check
mended, development held runs (`python3 -m rangecount.loop_bench --held`, the loop inputs and the
held run without the settling run) on the logic of 792f6b8 gave, at tt, ss and ff, no count or
sign error, 3, 4 and 4 code updates in the quiet cycles, 4.43, 3.88 and 2.72 ps of period jitter,
-64.8, -76.3 and -69.1 dBc of spur, 1.51, 1.47 and 1.96 mW, and 3.6%, 2.7% and 3.0% against the
model (schematic, 1,244, 1,151 and 1,476 s of CPU for the held runs).
`.ci/run` of ba682bb took about 112 minutes of wall time (install, build and 774 tests about
3 minutes, the sign-off's benches 5,137 s and its four faults 1,375 s) and ended SIGNOFF OPEN: of
35 spec items 32 passed and every failing row is on the pending list. Its settling runs took
3,281, 2,887 and 2,984 s of CPU at tt, ss and ff and its held runs 2,192, 2,110 and 1,911 s, and
the loop bench at ff, which waited for a free job slot until 35 minutes in, ended last.
The whole transistor lock run (`make lock-whole`) has not been made for this revision.

The whole loop deck holds 1,559 device instances (`tests/test_netlist.py`, whose bound is 2,000; a
device written with m copies counts once), and the settling deck about 1,000, of which the TDC's
487 are about half of those evaluated at every time point.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list. It also needs ngspice 45 (with XSPICE and d_cosim), OpenVAF,
Verilator, Icarus Verilog (the reset test), OpenROAD-flow-scripts in `$FLOW_HOME` (the bench `logic_flow`), Python 3.11 with numpy, scipy, matplotlib and pytest,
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
| `flow/` | the stock OpenROAD flow of the logic, run by the bench `logic_flow` (`rangecount/logic_flow.py`): its settings, constraints and report script |
| `benches/` | the stated clock-tree load |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, logic, ring noise method, design review, design failures, plots |
| `tests/` | unit tests; `tests/rtl/` holds the Verilator bench of the logic and the Icarus reset testbench, `tests/cases/` inputs written here |
