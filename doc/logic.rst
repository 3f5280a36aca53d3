Logic
=====

The logic is synthesizable SystemVerilog in ``rtl/``. The top module is ``rangecount_logic``
(parameter ``TAPS``, which must equal the DCO's tap count: 24 for this analog block; the
default of 30 does not match it). ``rangecount_cosim`` packs it into one input and one output
vector for d_cosim. Everything runs on the rising edge of ``ref_clk`` except the TDC read (the
decoded window and phase), the loop filter and the ``tdc_trim`` line, which are clocked on the
falling edge, and the
reference monitor, the no-reference timeout and the divided-edge counter, which are clocked on
``div_clk``. ``rst_n`` is asserted asynchronously and released through a two-flop synchroniser
on ``ref_clk``. The divided-edge counter uses the same synchronised reset. The DCO can be running when it is released
(see Timeouts), but the counter is a Gray code, so a release next to a divided edge leaves one of
two neighbouring counts, and no count is used before the first search window. The no-reference
timeout is reset by ``rst_n`` alone.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Function
   * - ``rangecount_logic``
     - reset synchroniser, divide-ratio sampling, divided-edge counter, code outputs
   * - ``rangecount_sequencer``
     - trim, seed, search, fine gain, close, tracking control, ``cal_err``
   * - ``rangecount_divide``
     - radix-4 divider, two quotient digits a clock
   * - ``rangecount_sum``
     - carry-save sum of several rows ending in a Kogge-Stone adder
   * - ``rangecount_tdc_read``
     - TDC decode and mid-riser phase, read on the falling edge, ``tdc_trim``
   * - ``rangecount_loop_filter``
     - proportional-integral filter on the falling edge, gains as sums of shifts, noise-shaped
       fine code
   * - ``rangecount_lock_detect``
     - lock and loss of lock, cycle-slip count
   * - ``rangecount_ref_monitor``
     - reference monitor on ``div_clk``
   * - ``rangecount_ref_timeout``
     - no-reference timeout on ``div_clk``
   * - ``rangecount_registers``
     - register port

TDC readout
-----------

``tdc_cnt``, ``tdc_ph`` and ``tdc_lead`` are sampled on every falling edge of ``ref_clk``. The window
in stage delays is D = 14 cnt + k, where k = popcount(ph) when ph0 = 1, k = 0 when ph = 0, and
k = 14 - popcount(ph) otherwise. The phase is read as a mid-riser in half steps,
p = +(2D + 1) when ``tdc_lead`` = 1 (reference edge first, divided clock late, DCO slow) and
p = -(2D + 1) when ``tdc_lead`` = 0. It is then folded into one reference period using the trim
count C: p - 2C when p > C, p + 2C when p < -C. The fold makes the reading independent of which
reference edge the TDC paired with the divided edge, which is not known after a divider restart.

The pins settle a few ns after the rising edge, so the decode and the fold have less than half a
period. Every folded value is therefore either a sign or a sum 14 cnt + K + k, where K is a
constant of the trim count registered on the falling edge before. The sums of 14 cnt and K are
formed while the stage count k is decoded from a table of the seven phase bits, and the low four
bits of 14 cnt + K are registered for each value of the count's three low bits. The stage count
then adds into the low four bits, and its carry selects the upper bits.

A positive phase always lowers the fine code, because the DCO frequency falls as the code rises.

Start-up
--------

The sequence after reset is as follows.

#. Idle for six cycles while the first ``div_ratio`` sample is accepted. ``lock`` is low, and so
   is ``cal_err`` unless the no-reference timeout has raised it. The DCO is still running at its
   longest tap with N = 8 and ``tdc_trim`` high (see Timeouts). ``div_restart`` is high whenever
   ``dco_en`` is low, so that with no divided clock the phase detector opens no TDC window.
#. Trim. ``tdc_trim`` rises after the falling edge that follows entry, so the TDC counts the
   next full reference period. The window is read at the third falling edge and ``tdc_trim``
   falls after that edge, between TDC trim windows. The count C must lie within 200 to 1700.
#. Seed. The first tap is t0 = round((8C - 4 N HEAD) / (N RHO)), which is
   round((C / 2N - h) / rho) with RHO = 16 rho and HEAD = 4 h. It is clamped to 0 to TAPS - 1.
#. Search. The DCO is enabled at the seed tap with the fine code at 128. Each window asserts
   ``div_restart`` for one cycle, released on the ``ref_clk`` edge two cycles after the tap
   change. The phase is read at the 2nd to 10th falling edges after the release. The eight
   differences between successive readings, each folded into one period, add up to the phase
   drift over eight cycles, E (half steps). Divided edges are counted over the same eight cycles.
   The drift and the count are registered with the last reading, and the window is judged on the
   edge after it, with RHO N (2k - 1) for the tap moves k registered at the window's start.
   If that count is 5 or less or 11 or more, E = (8 - count) 2C is used instead. One tap moves the
   eight-cycle drift by U = 2 RHO N half steps, so the tap moves by round(E / U) (at most 7),
   downwards for positive E. The tap is accepted when round(E / U) = 0, which is the nearest-tap rule.
   At tap 0 or TAPS - 1 a target outside the taps is accepted when 8 abs(E) <= 5 U, within the
   fine range. At most four windows are run.

   RHO is a register default, and the ring's tap step can be a few percent larger, so a target
   near the midpoint of two taps can read abs(E) >= U / 2 at both. When a window would move the
   tap one step straight back to the tap of the window before, the search ends at whichever of
   the two read the smaller abs(E), and the fine gain is measured at that tap.

   A reference-first TDC window longer than about half a period closes after the falling edge
   that should read it, so that edge reads the previous window again and one difference is lost.
   A reading that repeats the one before exactly, with a phase above C / 2 half steps, is taken as
   such a repeat, and the window is read for one more cycle (at most three more), so that E
   always spans eight differences. Divided edges are counted over the first eight cycles only. A
   slow ramp can repeat a reading as well, and its extra cycle then adds less than one TDC step.
#. Fine gain. A second window is run at fine code 64 (when E > 0) or 192, so that the ramp moves
   towards zero, and read as the search windows are. The difference of the two drifts gives
   K = N dt_fine / t_lsb, stored as
   GAIN = 256 K = (difference + 2) / 4. GAIN must lie within 8 to 255.
#. Solve. The divider forms R = 2^20 / GAIN. From it: the proportional gains Kp = 0.30 / K
   and 0.20 / K as sums of shifts (see Loop filter), the codes per coarse step
   32 RHO N / GAIN, and the predicted code 128 -/+ abs(E) R / 2^16.
#. Close. The integrator is loaded with the predicted code, which also undoes the fine-gain step.
   The divider is restarted on a ``ref_clk`` edge one cycle later and tracking begins.

Tracking
--------

The filter uses readings from the second falling edge after the restart onwards. The reading
taken at a falling edge is applied at the next falling edge, where the retime block takes the
code, so the loop latency is 1.5 reference cycles. The filter computes

   I = I - Ki p,   code = I - Kp p

with I held in codes with 16 fractional bits and the phase clamped to +/-511 half steps. For the
first 40 updates G = Kp K = 0.30 and Ki = Kp / 8, then G = 0.20 and Ki = Kp / 64. At the switch,
the change of the proportional term is folded into the integrator so that the code does not jump.
The integrator stops only at its own range, 0 and 255. While the output is pinned it goes on
integrating, so a code held at an end runs the integrator to a tap step instead of leaving the loop
in TRACK without lock. When ``lock`` falls, the fast gear runs again for 40 updates, as after a tap
step, so a reference step that the fine range absorbs relocks in about 60 cycles with no search.
The fraction of the output is noise-shaped (first order), so the code alternates
between two neighbouring values and the mean DCO period is not rounded to a whole code.

When the integrator falls below 8 and a lower tap exists, the tap moves down one step and the
integrator rises by the codes per step. Above 247 the tap moves up and the integrator falls by the
same amount. Moves are at least 16 cycles apart.

Loop filter
-----------

The filter runs on the falling edge of ``ref_clk``. Its path starts at the TDC read on one falling
edge and ends at the next, where both its own registers and the retime block take the new code, so
it has a whole reference period. The window and the folded phase are decoded from the TDC's pins
before that edge, in the half period after the hold register settles, so the filter's period holds
the filter alone. The fine lines are therefore driven combinationally from
registers clocked on the falling edge, and the retime register must take them on that falling
edge of ``ref`` (the reference buffer's output), as it does. The lines start to change one clock
insertion delay, one clock-to-output delay and one boundary buffer after the edge, which is the
retime register's hold margin. A retime clocked instead by the first gated ring edge after the
falling edge would need the code held past that edge: the fine lines would then come from a
register row on the falling edge, and the ring gate must open no earlier than that row's
clock-to-output and boundary buffer delay after the edge.

Each update at a falling edge uses the controls that the sequencer set at the rising edge before
it. The filter takes them, and the gain terms and codes per step, on the falling edge a period
earlier, so they have a whole period too. A tap step is decided from the level of that same
falling edge, so it is taken on the rising edge between and enters the sums last, with half a
period. The candidates (no step, step down, step up, and the output at either end) are formed
side by side, each as one carry-save sum of the shifted error terms ending in a Kogge-Stone adder,
and then selected. A negative term enters as the complement of the error, and the carries that its
negation needs are counted with the coefficients and registered with them, so -e costs no adder.

Kp has no multiplier. It is a sum of three signed powers of two in 1/1024 code per half step,
applied as shifts of the clamped phase, and Ki is the same sum shifted right by 3 (fast gear) or
6 (slow gear). The sequencer chooses the terms in three cycles after the division. The targets are
2 G R / 2^16 with four fraction bits, G = 0.30 and 0.20, and each term is the power of two nearest
to what the terms before it leave (the upper one when the remainder lies past 1.5 times the lower).
Terms below 1/1024 are dropped, so every term of Ki stays a whole shift. Three such terms come
within 2.33% of any target, and within 2.17% for every GAIN from 8 to 255 (worst at GAIN 229).
The model takes the same terms from each GAIN (``model.loop.gains_from_code``).

The slow gear is centred at G = 0.20, not 0.19. The plan's 0.19 assumes single-code fine steps
within 0.9 to 1.1 of the mean, which the first fine bank does not meet (0.69 to 2.25 at tt). In
the model at tt the loop at N = 11 locks across a step of 0.76 of the mean. With the codes that
the model locks at there, the terms for G = 0.19 give a least bandwidth of 1.92 MHz, below the
specification's 2 MHz (``model.loop`` applied to the codes locked in the sign-off run of 7fb16bc,
with the slow multiplier for 0.19), and those for
0.20 give 2.02 MHz (sign-off run of 092a823). The centre moves to 0.19 with a fine
bank whose steps hold that range.

.. list-table:: Gain term format (``fast_terms`` and ``slow_terms``, three each)
   :header-rows: 1

   * - Bits
     - Field
   * - 5
     - term used
   * - 4
     - negative
   * - 3:0
     - shift: the term is 2^shift / 1024 code per half step

Lock
----

``lock`` rises after 32 consecutive readings with D = 0 (p = +/-1, an error within one TDC step).
It falls after 4 consecutive readings above 1.5 ns, a limit of C x 154 / 1024 half steps.
Tracking goes on through such excursions. The search is entered again, from the present tap, on a
cycle slip (the divided-edge count over 16 cycles is 14 or less, or 18 or more), when the fine
code has been pinned for 16 cycles at an end tap, or on the TRACK timeout (see Timeouts). A wrap of
the folded phase also counts as a slip: a reading beyond C / 2 half steps on one side right after
one beyond it on the other.

Divided edges are counted on ``div_clk`` in a 3-bit Gray code and read on ``ref_clk``. Sampling
``div_clk`` itself on ``ref_clk`` would see no edges in lock, because both clocks have the same
frequency.

Reference monitor
-----------------

A 2-bit Gray count on ``ref_clk`` is synchronised to ``div_clk``. When two successive divided edges
see no change, the reference is declared lost. ``lock`` is gated low at once and the codes hold,
since the logic on ``ref_clk`` is stopped. The testbench measures the drop three or four divided
periods after the first missing reference edge, depending on which side of the last reference edge
the divided edge falls. When the reference returns, the loss is acknowledged on ``ref_clk`` two
cycles later. In the close step and in tracking ``cal_err`` is then set with cause 6, and in
tracking the lock count restarts. In a search or fine-gain window the window is run again from cycle
0 and ``cal_err`` is left as it was, because the calibration recovers. A loss acknowledged while the
gains are solved after the fine-gain window leaves ``cal_err`` low as well. A window that ended in
the cycle before the acknowledgement may have used a phase read across the gap, so its decision
(tap, window count, state and any error it raised) is undone and that window is run again at its own
tap. A window that ended on the first edge after the gap used readings from before it, and its
decision stands. A reference that stops while the divider is held in restart, in the cycle that
starts a window or with the DCO off, is not seen, because the monitor counts on divided edges. The
window then starts when the reference returns, so its readings are clean, and ``cal_err`` stays low.
The monitor's ``div_clk`` side is held reset while the sequencer keeps the DCO off and judges from
its fourth divided edge after the DCO starts, once its samples are all reference counts.

Timeouts
--------

With no reference edges nothing on ``ref_clk`` leaves reset. From the release of ``rst_n`` until the
synchronised reset is released, the logic therefore drives ``dco_en`` high, every tap line high (the
longest tap), ``div_p`` = 4 and ``div_s`` = 0 (N = 8), ``div_restart`` low and ``tdc_trim`` high.
``tdc_trim`` holds the phase detector clear, since a divided edge would otherwise open a TDC window
that only a reference edge could close. The fine lines pass the retime register, which has no reset,
so the fine code is whatever that register holds. A counter on ``div_clk``, reset by ``rst_n``
alone, counts divided edges until it sees the synchronised reset released. On its 29th edge it
raises ``cal_err`` with cause 6. In the behavioural loop with the DCO law fitted at tt by the loop
bench of the sign-off run of 4e61840 (schematic benches, fitted on taps 4 to 16), the divided period
at the longest tap is 34.8 ns and ``cal_err`` rose 1.007 us after reset release, at N = 6 and 12
alike. The DCO keeps running afterwards. A ``cal_err`` from this timeout holds until ``rst_n``,
even when the reference arrives later and the loop locks.

The first reference edge clears the count asynchronously, so a reference that starts just before
the 29th divided edge raises no error. The DCO then keeps its longest tap and N = 8 through idle
and trim, until the sequencer first restarts the divider for a search window or stops with an
error. Until then the count restarts at every change of a 2-bit Gray count of reference edges,
synchronised to ``div_clk``, so a reference that stops after the hand-over and before the first
search window still raises ``cal_err`` with cause 6 (1.26 to 1.29 us after the last edge in the
RTL bench, in idle, trim, seed and the seed's division at N = 6 and 12).

TRACK has a timeout too. It counts cycles without ``lock`` since the closure or since ``lock``
last fell. After 256 such cycles the search is entered again from the present tap, as after a
cycle slip. When the next closure also goes 256
cycles without lock, ``cal_err`` is set with cause 7 and the sequencer stops with the DCO off. A
lock clears the count of timeouts, as do a new ratio, a restore and a recalibration.

Errors
------

``cal_err`` is set with one cause bit and holds until reset, a new divide ratio, or a CTRL write,
except the no-reference timeout, which holds until ``rst_n``. For the calibration causes and the
second TRACK timeout the sequencer stops with the DCO off.

.. list-table:: Error causes (register CAUSE)
   :header-rows: 1

   * - Bit
     - Cause
   * - 0
     - trim count outside 200 to 1700
   * - 1
     - target beyond tap 0 or TAPS - 1
   * - 2
     - no divided edge in a window
   * - 3
     - no accepted tap after four windows
   * - 4
     - fine gain outside 8 to 255 (measured or restored)
   * - 5
     - divide ratio outside 6 to 12 (the DCO is held off)
   * - 6
     - no reference within 29 divided edges of reset release, or reference lost in the close
       step or in tracking
   * - 7
     - no lock within 256 cycles of two closures in a row

``div_ratio`` is accepted after two equal samples. A new valid ratio clears the integrator to code
128, drops ``lock`` and starts again from the seed, or from the trim when none has been made.

Registers
---------

Writes are sampled on the rising edge of ``ref_clk`` while ``reg_wr`` is high, one register a
cycle, and writes on consecutive cycles are all kept. ``reg_rdata`` is combinational from
``reg_addr``, so STATUS and CAUSE can be read with no reference. Unlisted addresses read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Description
   * - 0x0
     - CTRL
     - W
     - 0
     - bit 0 restore: take the values written to TAP, FINE and GAIN, solve the loop gains with
       the DCO off, then start the DCO and go to the close step (divider restart, fast gear,
       tracking). bit 1 with bit 0 (0x03): the same restore, but tracking runs in the slow gear
       (G = 0.20, Ki = Kp / 64) from its first update, with no gear change, until a new ratio, a
       recalibration or a search. bit 1 alone: recalibrate from the trim. Reads 0.
   * - 0x1
     - TAP
     - R/W
     - 0
     - read: coarse tap in use. write: tap for restore
   * - 0x2
     - FINE
     - R/W
     - 0
     - read: fine code in use. write: code for restore
   * - 0x3
     - GAIN
     - R/W
     - 0
     - read: K in 1/256 step per fine code per reference cycle, measured or restored. write: value
       for restore
   * - 0x4
     - RHO
     - R/W
     - 41
     - t_cell / t_lsb in 1/16 units (default from the tt blocks bench of the sign-off run of
       c393679: 76.59 ps / 29.94 ps)
   * - 0x5
     - HEAD
     - R/W
     - 74
     - (t_0 + half the fine load at code 128) / t_lsb in 1/4 units, since the search starts at
       code 128 (default from the same run: 488.42 ps plus 128 fine codes of 0.974 ps halved,
       over 29.94 ps)
   * - 0x6
     - STATUS
     - R
     - 0
     - bits 3:0 state (0 idle, 1 trim, 2 seed, 3 search, 4 fine gain, 5 solve, 6 close, 7 track,
       8 invalid ratio, 9 error), bit 4 ``lock``, bit 5 ``cal_err``, bit 6 reference lost, bit 7
       slow gear
   * - 0x7
     - CAUSE
     - R
     - 0
     - error causes, one bit each (see Errors)
   * - 0x8
     - TRIM_LO
     - R/W
     - 0x9B
     - trim count C, bits 7:0
   * - 0x9
     - TRIM_HI
     - R/W
     - 0x2
     - trim count C, bits 10:8 (reset value 667)
   * - 0xA
     - PHASE
     - R
     - 0
     - last phase reading in half steps, signed, saturated to -128 to 127
   * - 0xB
     - STEP
     - R
     - 0
     - codes per coarse step
   * - 0xC
     - WINDOWS
     - R
     - 0
     - search windows in the last search
   * - 0xD
     - SEED
     - R
     - 0
     - seed tap

TRIM_LO and TRIM_HI are the two bytes of the trim count register itself. A write changes its own
byte on the edge that samples it, so the bytes of two writes on consecutive cycles combine in
either order. The trim step loads the measured count into the same register. The load waits
while the port writes (a write sampled on that edge or the one before), so a written byte is never
overwritten by the load in the middle of a restore burst. A restore uses the count in the register,
the last measured one or the value written there, to fold the phase and set the loss-of-lock
limit. In the RTL bench, every optional register and CTRL written back to back from the 3rd to
the 8th edge after release keep the written count (637), and the loop locks. The transistor runs
write from the 3rd edge.

Ports
-----

.. list-table:: ``rangecount_cosim`` vectors
   :header-rows: 1

   * - Bits
     - Signal
   * - din[0], din[1], din[2], din[3]
     - ``ref_clk``, ``rst_n``, ``div_clk``, ``tdc_lead``
   * - din[10:4], din[17:11]
     - ``tdc_cnt[6:0]``, ``tdc_ph[6:0]``
   * - din[21:18], din[25:22], din[33:26], din[34]
     - ``div_ratio[3:0]``, ``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_wr``
   * - dout[0], dout[1], dout[2]
     - ``dco_en``, ``div_restart``, ``tdc_trim``
   * - dout[5:3], dout[6]
     - ``div_p[2:0]``, ``div_s``
   * - dout[13:7], dout[18:14]
     - fine thermometer ft[6:0] (ftj = code[7:5] > j), fine binary fb[4:0] = code[4:0]
   * - dout[19], dout[20], dout[28:21]
     - ``lock``, ``cal_err``, ``reg_rdata[7:0]``
   * - dout[28+TAPS-1:29]
     - tap thermometer th[TAPS-2:0] (th[i] = tap > i)

``div_p`` and ``div_s`` are N / 2 and N mod 2 of the accepted ratio, and 0 when it is invalid.

Verification
------------

``tests/test_rtl.py`` builds ``tests/rtl/tb_rangecount.sv`` with Verilator and runs it around a
behavioural plant: a DCO with period 2 (t 70 ps + 450 ps) + 0.75 ps c and a seeded +/-1 ps
white jitter, a start delay drawn from the seed, a divider with restart and 150 ps of delay, and a
flip-flop TDC with 30 ps stages, the cnt/ph format and a hold register. The reference starts at a
phase drawn from the seed. For the TRACK timeout the plant's fine step about code 128 is four
times the calibrated one while the sequencer is in TRACK. The search cases place the target by
changing the plant's 450 ps head delay, to 548.73 ps and 470.33 ps.

The results below are from a run of ``tests/test_rtl.py`` on ab0782d (plant as above, no analog
model).

.. list-table:: Bench results
   :header-rows: 1

   * - Case
     - Result
   * - cold start, N = 6, seeds 1 to 3
     - lock after 2.71, 2.76, 2.77 us
   * - cold start, N = 12, seeds 1 to 3
     - lock after 2.49, 2.44, 2.43 us
   * - restore through the register port, N = 6 and 12
     - lock 0.97 and 1.27 us after the CTRL write
   * - all writable registers written on consecutive cycles, both orders, N = 6 and 12
     - each reads back, trim counts 637 and 466 in use, lock after the restore
   * - every optional register and CTRL written back to back from the 3rd to the 8th edge after
       release, N = 6
     - written trim count 637 in use, lock 1.21 to 1.47 us after release
   * - ``div_ratio`` = 5
     - ``cal_err`` high, ``dco_en`` low
   * - no reference, N = 6 and 12
     - DCO at the longest tap and N = 8, ``cal_err`` on the 29th divided edge, 1.15 us after
       reset release (the plant's longest tap is 4.96 ns a cycle), CAUSE 0x40; lock once the
       reference starts, ``cal_err`` held until ``rst_n``
   * - reference starting 1 ns after each divided edge from 24 to 28 of the no-reference
       timeout, N = 6 and 12
     - ``cal_err`` never rises, lock 3.39 to 3.91 us after release
   * - reference stopping after the hand-over, in idle, trim, seed and the seed's division,
       N = 6 and 12
     - DCO kept at the longest tap, ``cal_err`` with CAUSE 0x40 1.26 to 1.29 us after the last
       reference edge
   * - reference stopped in lock, N = 6
     - ``lock`` low 80 ns after the first missing edge, relock when the reference returns
   * - reference stopped for 12 cycles in the first search window, N = 6 and 12
     - window restarted 4 cycles after the return at its own tap (2 cycles when the window had
       ended on the first edge after the gap), ``cal_err`` low, CAUSE 0x00, lock
   * - the same, stopped in the window's restart cycle, N = 6 and 12
     - loss not seen, the window starts after the gap, ``cal_err`` low, lock
   * - target 0.62 of the plant's tap step from the centre of tap 4, which runs slow, with RHO
       written as 48, so the window's ramp runs past half a period, N = 12, seeds 1 to 8
     - tap 4 in one window, E 554 to 556 half steps against the plant's 555.5, GAIN 77 to 78
       against 76.8
   * - target halfway between taps 4 and 5 with RHO written as 36 (tap step 864 half steps
       against the plant's 896), N = 12, seeds 1 to 3
     - tap 4 after two windows, E -448 to -450 half steps against the plant's -448, GAIN 77,
       ``cal_err`` low, lock
   * - the same, reference stopped for 12 cycles at cycle 7 or 12 of the second window, seed 2
     - at cycle 7 the window runs again at its own tap 5, and at cycle 12 its decision stands
       (the ramp at tap 5), each 4 cycles after the return, ``cal_err`` low, lock
   * - plant gain four times the calibrated one in tracking, N = 6 and 12
     - search again 256 cycles after the first closure, ``cal_err`` with CAUSE 0x80 and the DCO
       off 256 cycles after the second; with the gain right after the first timeout, lock
   * - plant fine gain raised four times 40 cycles after the first lock, N = 6 and 12
     - lock falls, search again 256 cycles without lock, ``cal_err`` with CAUSE 0x80 at the
       second closure's timeout (11.4 and 12.1 us)

Timing
~~~~~~

The logic is timed by the sign-off bench ``logic_flow`` (``python3 -m rangecount.logic_flow``,
described in ``flow/README.md``). It runs the stock OpenROAD flow on sky130hd through routing,
repairs and times the design at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners
with a 5% derate, and reads the routed design with the flow's extraction. ``ref_clk`` has 20 ns,
the TDC pins settle within 2 ns of its rising edge, and the fine lines must reach the retime
register 1 ns before the falling edge of ``ref`` at the boundary, so that path also loses the
clock tree's insertion delay (about 2.7 ns at the slow corner).

To meet the period at the slow corner the paths are built as follows, and the loop latency stays
1.5 reference cycles.

* Each search window is judged on the edge after its last reading, from the registered drift and
  edge count, with RHO N (2k - 1) registered at the window's start.
* Each filter candidate is one carry-save sum of shifted error terms ending in a Kogge-Stone
  adder (``rangecount_sum``), with -e as ~e and its carries counted with the coefficients.
* The divider takes two base-4 quotient digits a clock from three compares side by side, 5 cycles
  for 18 bits, with no barrel shift.
* The TDC fold forms its values side by side (see TDC readout).
* The drift sum takes the phase last, and RHO N, the codes per step, the ramp's code offset and
  the gain targets are registered.

.. list-table:: Routed logic, worst slack (ns)
   :header-rows: 1

   * - RTL, run
     - Setup, slow
     - Hold, slow
     - Setup, fast
     - Hold, fast
     - Router, antenna, unrouted
   * - 94fe194, hand run on two cores (88 minutes)
     - -12.59
     - +0.33
     - +2.57
     - +0.12
     - 0
   * - fc9c7fb (the RTL of 19488cf with the sequence repairs), signoff sim run of ``logic_flow``
     - -12.457
     - +0.346
     - +2.500
     - +0.126
     - 0
   * - 9c20cac (registered search, candidate sums, divider), development run on two cores
     - -2.004
     - +0.454
     - +5.116
     - +0.123
     - 0
   * - ab0782d (and the side-by-side fold), signoff sim run of ``logic_flow``
     - -1.614
     - +0.262
     - +5.148
     - +0.080
     - 0

Setup at the slow corner still misses. On ab0782d the worst path runs from the TDC read's error
register on the falling edge through five full-adder cells of a candidate's carry-save sum (1.0 to
1.4 ns each at ss), the Kogge-Stone adder, the compare and select of the candidates and the
output clamp to ``fine_therm[3]``, about 17.6 ns of logic after 2.8 ns of clock insertion. The
run took 36.9 minutes on three cores, most of it in global (447 s) and detailed routing
(1203 s). The flow's mapper does not see the half-period and boundary budgets,
so it leaves ripple structures in sums that the RTL does not build as prefix adders. In the quick
loop of Yosys and OpenSTA used while restructuring (no placement), the TDC fold went from -5.2 to
-0.8 ns and the filter stayed within -0.6 to +0.1 ns of its period. The row stays in
``signoff/pending`` with its figure, and the attempts are in the failure notes.

Logic bench
~~~~~~~~~~~

``python3 -m rangecount.logic_bench`` (sign-off bench ``logic``) runs the RTL through d_cosim in
the behavioural loop (dco.va, the XSPICE divider and TDC) with the tt parameters in
``model/params_tt.json``, generated from the tt blocks bench of the sign-off run of c393679. The
loop bench at tt holds those parameters to its own fit within 1% (row ``committed_model``). Each
case is judged on what the logic must do, and in every case the lock flag is checked against the
model's true phase error. The flag may rise only after 32 cycles within exactly one TDC step, and
must fall one cycle after four readings past 1.5 ns. Both bounds are widened by the model TDC's
skew, which the bench measures at the start of each run from windows around one step and 1.5 ns
(0.26 ps). A case that cannot run or be judged prints NOT JUDGED and fails the run. A case that
fails stays in. The outcomes below are from a development run of ab0782d (71 cases, 302 s of CPU
on two processes), which printed ``failures = 2`` and ``cases = 71``.

.. list-table:: Logic bench cases
   :header-rows: 1

   * - Case
     - Outcome
   * - cold start, N = 6, eight start phases over a period
     - pass, lock 2.13 to 2.41 us, tap 15 in one window, GAIN 51 (model 50)
   * - cold start, N = 9, eight phases
     - pass, lock 2.05 to 2.20 us, tap 7 in one window, GAIN 75 to 76 (model 75)
   * - cold start, N = 12, eight phases
     - pass, lock 1.96 to 2.19 us, tap 4 in one window, GAIN 101 (model 101)
   * - target moved across one band in eighths, N = 6, 9 and 12
     - pass, one window in 23 cases and two in one (N = 12, halfway), lock 1.92 to 2.66 us
   * - +1% and -1% reference steps, N = 6 and 12
     - pass, peaks 0.93 to 0.97 ns, tracking kept and lock held
   * - +2% and -2% reference steps, N = 6 and 12
     - pass, peaks 1.86 to 2.05 ns, no slip and no search, lock again 63 to 71 cycles after the
       step, WINDOWS unchanged
   * - +5% and -5% reference steps, N = 12
     - pass, peaks 4.61 and 5.11 ns, no search, lock again 71 and 66 cycles after the step, tap 4
       to 3 and 4 to 4
   * - +5% and -5% reference steps, N = 6
     - fail: no slip and no search, lock again 83 cycles after the step, but the tap goes from 15
       to 13 and to 16, where the model's fine range puts the new target at tap 14 and 15. While
       the code is pinned at the end of tap 15 the phase runs to 6.69 and 5.08 ns, and the fast
       gear unwinds it with a frequency swing that carries the integrator past the next tap's
       step threshold.
   * - restore from registers, fast and slow gear
     - pass, lock 1.42 and 2.66 us
   * - restore after the first lock with GAIN a quarter of the model's K, N = 12
     - pass, lock at 11.20 us after 10 divider restarts, ``cal_err`` low
   * - reference lost for 2 us in lock
     - pass, lock falls 3.0 divided periods after the first missing edge, ``cal_err`` set
   * - reference lost for 0.4 us in the search
     - pass, the window restarts, lock 1.76 us after release, one window, ``cal_err`` low
   * - no reference from power-up
     - pass, DCO at the longest tap, ``cal_err`` 1.04 us after release
   * - ``div_ratio`` 9 to 12 in tracking
     - pass, restart at the seed tap, lock 2.02 us after the change
   * - ``div_ratio`` 13 at power-up, then 12
     - pass, ``cal_err`` 0.12 us after release, no divider set to 13, lock 2.10 us after the change
   * - calibration that cannot succeed (shortest tap short of the target)
     - pass, ``cal_err`` 1.00 us after release, CAUSE 0x02
   * - back-to-back writes of every register
     - pass, each reads back
   * - plant gain three times its calibration
     - pass, the lock flag last rose at 12.34 us, 8 divider restarts, ``cal_err`` high at the end

The planted logic fault (``faults/integrator_kept.patch``), which keeps the integrator, the tap
and the gains when a new ratio arrives in tracking, fails the ratio change case. Because the
bench already misses on the clean RTL, sign-off judges the fault by that case alone
(``--fail-on-miss``), which passes on a clean copy.

``python3 -m rangecount.logic_reset`` (sign-off bench ``logic_reset``) compiles the RTL with
Icarus, asserts reset with every input driven and X on the data inputs, starts the clocks 500 ps
later, so that no clock edge meets the reset's first fall, and then runs the logic with a ring,
divider and TDC model through trim, search and lock at N = 8 and a change to 12. It counts output
bits that are X or Z after reset and after release (0 on ab0782d). The planted fault
``faults/dco_enable_unreset.patch`` removes the reset of the sequencer's DCO enable and must fail
this bench. A patched copy of ab0782d counted 2 unknown outputs (``dco_en`` and
``div_restart`` in reset). With the clocks started in the same time step as the reset, a patched
copy of 19488cf counted 0, because the unknown state fell to a default branch that cleared the
enable.
