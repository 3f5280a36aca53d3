Design failures
===============

Each failure met while the blocks, the logic and the benches were built, with its cause and fix.
Open items are also listed in ``signoff/pending``.

Reference and output buffers
----------------------------

refbuf too slow at first
   The first Schmitt stage took 0.55 ns at tt, because the 1 ns input edge gave the small stacked
   devices little overdrive near the threshold. The stack was widened to 8/28 um, the feedback
   devices lengthened to 0.5 um and the first inverter's pull-down strengthened (0.264 ns).

refbuf delay above 0.3 ns when cold (open)
   At tt and -40 C the input must fall to about 0.54 V before the Schmitt output rises, giving
   0.342 ns (0.447 ns at ss and -40 C). Weaker or longer feedback, a smaller first inverter and a
   narrower stack each moved it by 0.01 ns or less. A different Schmitt form is needed.

Two-finger devices rejected by the models
   A 6 um nfet with ``nf=2`` stopped the simulation at ff and -40 C ("u0 not positive").
   The fingers were dropped and the shared-drain areas written into ``ad`` and ``pd``.

Unbalanced output edges
   The first outbuf rose in 114 ps and fell in 80 ps at tt. The last pfet was widened from 12.3 to
   16 um.

Divider and retime register
---------------------------

First divided edge too early after a restart
   With the output taken from a counter state bit, no reset state gave the first edge exactly N
   periods after restart, because at P = 6 the counter has no state outside its cycle. A separate
   output flop, reset low, now forms the divided clock.

Extra count after a restart
   Holding the second prescaler flop high through restart made its output dip at the first clock
   edge after release, which clocked the counter once too often. The flop is now reset low and
   the counter flops' resets work while their clock is held high.

DCO
---

Tap node too slow
   Minimum-size series pass pairs needed about 400 ps to charge the common tap node. One
   transmission gate a cell with a separate one-hot select and shared tap-side drains replaced
   them.

Twice-minimum-length pfets too slow
   A fanout-of-one pull-up at twice the minimum length took 77 ps, as much as the whole cell was
   allowed. The pfets went to minimum length and the first inverter's nfet kept twice the minimum.

Fine bank with a poor on/off ratio
   Pfet varactors switched by their source and drain kept about 45% of their load when off.
   Switch and gate-capacitor loads replaced them.

Fine code not monotonic
   In the first cut the five binary bits together loaded the ring more than one 32-LSB unit
   (code 31 gave a longer period than code 32), because the minimum switches' junction and overlap
   capacitance did not scale with the capacitor.

Period moved by the time step
   The measured period changed by about 1% between 30, 60 and 120 steps a cycle, which scattered
   the coarse steps by up to 25 ps. Every point of the code table now uses one fixed step.

TDC
---

First static-timing cut did not count consistently
   The first TDC used dynamic flip-flops, keepers on the ring and counter nodes, single-device
   pass gates and a slow sampling edge. Its two trim windows of one run decoded to different counts
   at every corner (22 and 470 at tt). Keepers that fought the counter and the samplers, weak pass
   levels and samples taken during a 100 ps edge were the causes found. The block was redesigned
   with static latches and flip-flops and full transmission gates only.

Phase detector paired the wrong edges after a divider restart
   The reference edge that releases the divider opened a window with no divided edge to close it.
   When the first divided edge then came just ahead of the next reference edge, every window paired
   a reference edge with the following divided edge, reading +19.8 ns, and the loop slid a whole
   cycle (model, tt, N = 6). The phase detector is now held reset while the divider restarts.

Logic
-----

No divided edges counted
   Sampling div_clk on ref_clk sees no edges once both clocks share a frequency, so the search
   window counted none and raised cal_err. A 3-bit Gray counter on div_clk, read on ref_clk,
   counts them.

Lock delayed by whole fine codes
   With integer codes (exact code 88.9) the loop sat on the D = 0 and D = 1 boundary, restarting
   the 32-cycle count, and lock took up to 4.4 us at N = 12. The fraction of the code is now
   noise-shaped to first order, so the code alternates between its two neighbours. The loop
   analysis showed the same fault as 23 to 33 ps of random jitter at a 60 ps LSB without shaping.

Integrator wind-up after a restart
   After a restart the divided edge lands up to one DCO period early, 3.3 ns at N = 6, which
   pinned the fine code and wound up the integrator. The integrator now holds while the code is
   pinned.

Fast gear overshoot
   G = 0.30 with Ki/Kp = 1/8 overshoots by about 55% with 1.5 cycles of latency. It settles in
   about 15 cycles and was kept.

Tools and benches
-----------------

Co-simulation bits above 31 corrupted
   ngspice 45's Verilator shim shifts a 32-bit int to reach a vector bit, so din[34] (reg_wr) and
   the tap lines above dout[31] were read and written wrongly. The build places a copy of the
   shim with 64-bit shifts beside the sources, where vlnggen looks first.

Co-simulation library that fails to load is silent
   With a relative path, ngspice printed "Cannot open shared library", gave no error and left the
   logic outputs low. Decks use absolute paths and the model's runner fails on that message.

vlnggen options taken by ngspice
   ``ngspice -b vlnggen -Wno-fatal`` made ngspice read -W as its own option, and with .sv sources
   vlnggen writes a bare ``.so``. The build passes Verilator's options after ``--`` and renames the
   library.
