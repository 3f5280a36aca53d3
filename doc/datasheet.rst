rangecount datasheet
====================

rangecount is an integer-N all-digital PLL for SKY130 at 1.8 V (sky130A, sky130_fd_pr devices).
It multiplies a 50 MHz reference by N = 6 to 12 and drives 300 to 600 MHz into a stated
sky130_fd_sc_hd clock-tree load. The loop is a ring DCO with coarse taps and switched fine loads,
a gated counting ring-oscillator TDC with a leading/lagging flag, a TSPC divider, and synthesizable logic
that runs a proportional-integral filter at the reference rate. Before the loop closes, the TDC
ring counts one reference period, which measures the corner's stage delay and seeds the coarse
tap; counts of divided edges then size each search step. Every figure below names its source
(schematic or model) and the run that produced it. Nothing has been laid out yet, so no figure
comes from an extracted layout.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - vdd, vss
     - supply
     -
     - 1.8 V within 5%
   * - ref_in
     - in
     - 1
     - 50 MHz from a 50 ohm source, 1 ns 10-90% edges; the internal reference clock rises on the
       falling edge of ref_in, because the Schmitt input stage inverts
   * - div_ratio
     - in
     - 4
     - N, 6 to 12; other values raise cal_err and keep the DCO off
   * - rst_n
     - in
     - 1
     - asserted asynchronously, released through two flops on the reference clock; until the
       first reference edges release the logic, rst_n alone runs the DCO at its longest tap
   * - reg_addr, reg_wdata, reg_wr
     - in
     - 4, 8, 1
     - register port, sampled on the rising edge of the reference clock
   * - reg_rdata
     - out
     - 8
     - register read data (registers in the logic reference)
   * - clk_out
     - out
     - 1
     - N x 50 MHz into the stated load
   * - lock
     - out
     - 1
     - high after 32 reference cycles with the phase error within one TDC step
   * - cal_err
     - out
     - 1
     - calibration could not succeed, no reference within about 1 us of reset release, the
       reference was lost at closure or in tracking, or the loop failed to lock after two tracking
       timeouts

The stated load is a 400 um trunk of 1 um met2 (40 fF, the kit's met2 resistor of 1 x 400 um,
40 fF) into four sky130_fd_sc_hd__clkbuf_16, each driving a 100 fF kit MIM capacitor from its own
supply. The kit's netlist gives the clkbuf_16 about 7 fF of input capacitance, not the 30 fF that
the plan assumed.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Leaf
     - Design
     - Devices
   * - refbuf
     - 6-transistor Schmitt stage and two inverters
     - 10
   * - dco_cell
     - two inverters on a pfet header rail, a one-hot select decoded from the thermometer lines,
       a small transmission gate to the common tap node; the selected cell and the next two are
       powered
     - 15 a cell, 24 cells
   * - dco_head
     - enable NAND closing the ring from the tap node, taper and bank driver, one fixed cell, output
       taps to the divider and outbuf
     - 20
   * - dco_fine
     - 255 copies of one one-code cell (a minimum switch whose channel and source junction are
       the load, with a keeper that holds an off cell's source at vdd): 1, 2, 4, 8 and 16 copies
       for the binary bits and 32 for each of the 7 thermometer units; every line is a minimum
       inverter, then one inverter a cell
     - 72
   * - tdc_window
     - ref and div through equal two-inverter input stages, static phase detector with directly
       reset slaves, held in reset by restart, trim toggle, leading-flag arbiter (cross-coupled NAND pair)
       with a holding latch, load pulse, and a clear pulse from the end of the load that restart
       also holds
     - 153
   * - tdc_frontend
     - NAND-gated ring of seven low-threshold stages and seven transmission-gate samplers held
       at rest by the window's clear
     - 81
   * - tdc_counter
     - 7-bit ripple counter clocked by the stage-6 sample, each slave cleared directly, 15-bit
       hold register
     - 253
   * - div_prescaler
     - TSPC 2/3 prescaler with restart
     - 34
   * - div_counter
     - programmable counter, N = 2P + S, separate output flop
     - 72
   * - retime
     - 12-bit dynamic master-slave register on the falling reference edge (pass gates into
       inverters with no keepers, clocked every reference cycle)
     - 100
   * - outbuf
     - four tapered inverters
     - 8

The whole loop deck holds 1,559 device instances, within its bound of 2,000 (a device written with m
copies counts once): the eleven leaves, 59 sky130_fd_sc_hd__buf_1 cells at
the logic boundary and the four clkbuf_16 of the load.

Results
-------

The figures at the three corners, each with its source, are those of the README's Results
table, from one sign-off run (``.ci/run`` in a fresh clone of commit c1083e9), except those of
the transistor loop, which come from ``.ci/run`` of ba682bb.
At the typical corner they gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run and source
   * - DCO range, shortest tap at code 0 and longest (24 taps) at code 255
     - 1037.8 to 210.8 MHz
     - DCO bench, schematic
   * - least band overlap between 300 and 600 MHz, least fine span
     - 0.40 of a band, 1.61 coarse steps
     - DCO bench, schematic
   * - mean fine step, largest and smallest single-code step over the mean
     - 0.97 ps, 1.023 and 0.955
     - DCO bench, schematic
   * - ring phase noise at 1 MHz and flicker corner, at the lock code of N = 12 (tap 4, code 79)
     - -100.8 dBc/Hz, 239 kHz
     - ring noise bench (50 charge kicks and .noise at the cycle's bias points), schematic,
       development signoff sim run of the blocks bench on 17d2511
   * - DCO supply power at that code
     - 0.95 mW
     - ring noise bench, schematic (17d2511)
   * - random jitter at 600 MHz, 10 kHz to 25 MHz, an estimate from simulated sensitivities and
       device noise (TDC, ring, fine code, reference path)
     - 6.53 ps (3.39, 4.22, 3.65, 0.13 ps)
     - model (linear loop) with the ring noise bench and TDC bench (.ci/run of 792f6b8)
   * - divider errors, N = 6 to 12 at 1.15 times the top frequency
     - 0
     - divider bench, schematic
   * - retime clock-to-output
     - 223 ps
     - retime bench, schematic
   * - TDC stage delay, trim count, offset at zero phase
     - 29.9 ps, C = 668, -3.3 ps
     - TDC bench, schematic
   * - TDC windows more than one LSB off, of 37
     - 0 (worst 0.65 LSB)
     - TDC bench, schematic
   * - TDC hold register load and clear, after the window
     - 1.02 to 1.42 ns, 1.58 to 2.24 ns
     - TDC bench, schematic
   * - refbuf duty and delay, outbuf rise into the stated load
     - 50%, 0.264 ns, 92 ps
     - buffer benches, schematic
   * - lock time, worst of 16 cold starts at N = 6 and 12
     - 2.41 us
     - model fitted to the benches above, with the logic of 792f6b8 (its .ci/run)
   * - bandwidth over N = 6 to 12, peaking
     - 3.01 to 3.37 MHz, 0.61 dB
     - model, with the logic's calibrated gains (.ci/run of 792f6b8)
   * - held run at N = 12: period jitter over the nine quiet cycles, reference spur, power
     - 4.29 ps pp, -67.5 dBc, 1.51 mW
     - held run with its restore run, schematic (.ci/run of ba682bb)
   * - period jitter across a fine-code carry in lock (quiet code 79 to 81, bit 4 against bits 0
       to 3); the code changes of the quiet cycles above were not read
     - 16.9 ps pp
     - held run of 17d2511 (development signoff sim run), schematic
   * - held run against the model, +1% reference step
     - 3.8% (greatest per-cycle difference over the model's peak)
     - held run, schematic and model (.ci/run of ba682bb)
   * - settling run at N = 12 (dco.va and XSPICE divider, other blocks on transistors)
     - lock flag 50 cycles after closure, held to the end
     - settling run (.ci/run of ba682bb)
   * - lock on transistors (settling and held runs) at tt, ss and ff
     - 1, 1, 1
     - settling and held runs (.ci/run of ba682bb)

At ss the random-jitter estimate is 8.63 ps, with the ring at -97.8 dBc/Hz at 1 MHz
and 0.95 mW, and at ff 5.24 ps (.ci/run of 792f6b8, stopped after these benches had ended). The ring is therefore not widened for noise: it
meets the specification's stretch figure of 12 ps at every corner.
At fast devices, 125 C and 1.89 V the divider counts every period right for N = 6 to 12, at
N x 50 MHz and at 690 MHz (divider bench, schematic, signoff sim run on c67873f).

The bandwidth over N is 2.94 to 3.16 MHz at ss and 2.83 to 3.22 MHz at ff, and the worst lock
time is 2.42 us at ss and 2.73 us at ff (.ci/run of ba682bb), with at most 0.62 dB of peaking
(.ci/run of 792f6b8). Every other row of the Results table is met at every corner or listed in
``signoff/pending``.

DCO with mismatch
~~~~~~~~~~~~~~~~~

The mismatch bench (``dco_match``) simulates the ring with the kit's device mismatch switched on,
at tt, one sample a run with the sample's own seed. It measures codes 0 and 255 at the tap whose
band middle lies nearest 600 MHz (the logic's nearest-tap rule) and at the taps on either side,
and sweeps the fine code at that tap over the DCO bench's sweep codes at its 3 ps step. Each
overlap is a share of the narrower band of its pair. Each fine step is a single-code change of
frequency over the mean change from code 0 to 255, so it differs from the DCO bench's steps,
which are taken in period. The sign-off run of c1083e9 (eight samples, schematic, the bank of
copies of one cell of four times the minimum gate area) gave:

.. list-table::
   :header-rows: 1

   * - Sample
     - Tap
     - Band at the tap (MHz)
     - Overlap with the band below
     - Overlap with the band above
     - Smallest fine step over the mean
     - Largest fine step over the mean
   * - 1
     - 4
     - 628.6 to 543.2
     - 0.403
     - 0.471
     - 0.857
     - 1.17
   * - 2
     - 4
     - 630.1 to 545.5
     - 0.411
     - 0.414
     - 0.856
     - 1.24
   * - 3
     - 4
     - 629.2 to 544.8
     - 0.464
     - 0.333
     - 0.835
     - 1.12
   * - 4
     - 4
     - 629.1 to 543.6
     - 0.450
     - 0.400
     - 0.844
     - 1.20
   * - 5
     - 4
     - 628.7 to 544.0
     - 0.420
     - 0.357
     - 0.861
     - 1.20
   * - 6
     - 4
     - 629.0 to 543.7
     - 0.417
     - 0.404
     - 0.846
     - 1.22
   * - 7
     - 4
     - 626.1 to 541.5
     - 0.407
     - 0.492
     - 0.780
     - 1.18
   * - 8
     - 4
     - 624.4 to 540.5
     - 0.372
     - 0.454
     - 0.695
     - 1.14

The least overlap is 0.33 of a band (sample 3), against the specification's 0.25, and the
smallest single-code step is 0.695 of the mean (sample 8, the carry from 191 to 192), against
0.1, so the bank is monotonic in every sample. The one-code switch has four times the minimum
gate area, which spreads a cell's weight by about 1.3% where the minimum switch spread it by about
5% and gave a step the wrong way (-0.27 of the mean) in the same sample. The largest fine steps
of 1.12 to 1.24 of the mean are frequency steps, which fall with the square of the period along
the sweep, so they are not judged against the DCO bench's period-step rows.

Changes from the sub-threshold original
---------------------------------------

The design carries the ADPLL of the course project "All-Digital PLL (ADPLL)", ECE 7332, Spring
2011, which locked a 500 kHz sensor clock from a 50 kHz reference at 0.4 V, to SKY130 at 1.8 V and
300 to 600 MHz.

Supply and rate
   The original ran its gates below threshold at 0.4 V, where a stage takes nanoseconds. At 1.8 V a
   stage takes tens of picoseconds, so the DCO runs a thousand times faster and the loop closes at
   50 MHz. The corners now span a delay ratio of about 2.2, so the coarse range is set by taps and
   the seeded search finds the tap at each corner instead of a fixed table.

Fine tuning
   The original tuned its fine stage with shunt-capacitor delay cells. Here the fine bank is an
   8-bit bank of 255 copies of one switched one-code load behind a bank driver that is in the ring
   at every tap, sized to span more than 1.25 coarse bands at every corner, so adjacent bands
   overlap. Because every code is the same cell, each single-code step that the DCO bench sweeps,
   carries included, stays within 0.9 to 1.1 of the mean step. At ff the law fitted in the
   sign-off run of c1083e9 put the carry from 159 to 160 at tap 7 (the swept tap, measured at
   0.79 ps) at 1.22 ps, and the model's bandwidth there missed its limit (see Results); with the
   law's fit mended, the sign-off run of 7d85f3a met bandwidth_high at every corner. The period
   that holds a change of a unit or of bit 4 is off by up to about 10 ps at tt and ff, which the
   static steps do not show (see Results).

TDC readout
   The original counted ring pulses between two rising edges with a 9-bit counter and a
   leading/lagging flag. Here the ring's every phase is also sampled at the window's end, which
   refines the count to one stage delay, and the reading is taken as a mid-riser,
   (count + 1/2) LSB with the leading/lagging sign, so that the loop has no dead zone. The flag comes from
   an arbiter on the two detector outputs, which resolves windows of a few picoseconds. A hold
   register keeps the reading until the next window ends, and the logic reads it on the falling
   reference edge.

Device choice
   The original used the process's standard-threshold devices below threshold. Here
   nfet_01v8_lvt serves where speed sets the range or the resolution (the DCO's gates, the fine
   switches, the TDC ring), and standard devices elsewhere.

What was run and what was not
-----------------------------

Run: every leaf bench at tt during design; in the sign-off run of c1083e9, the DCO, divider,
retime, TDC and buffer benches, the ring noise bench (impulse sensitivity and .noise) and the
behavioural model at tt, ss and ff, the settling and held runs of the loop at tt, ss and ff, the
DCO's mismatch bench at tt and the three planted faults (each figure above names its run); in
the sign-off run of c393679 the same, with the held runs' restore runs, which gave the figures
marked 17d2511. Not
run in sign-off: the TDC's consecutive long windows (``make tdc-long``, development runs only),
the whole transistor lock run for this revision (``make lock-whole``), the 40,000-cycle
cross-check of the random-jitter estimate, a .noise run of the reference buffer and divider of
their own, any layout or extraction, and the block benches at the crossings of the
specification's ranges, but for the divider bench at fast devices, 125 C and 1.89 V. Outside
the benches, a TDC transfer run at ss, -40 C and 1.71 V read windows of 0.5 to 4.5 ns more than
one LSB off, so the TDC fails its one-LSB row at that crossing.
The logic's self-checking bench around the model, its reset test in Icarus and the stock
OpenROAD flow of the logic (bench ``logic_flow``) run in sign-off (see the logic document). A
signoff sim run of that bench on ab0782d routed the logic with no violation, with a worst setup
slack of -1.614 ns at the slow corner, which is still listed, and met setup at the fast corner
and hold at both (logic document, Timing). Area is not
reported, because nothing is drawn. Each open item is in ``signoff/pending``.
