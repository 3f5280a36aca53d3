Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases through it by hand and by z-domain calculation. A second review of the revised plan added
cases S1 to S4. Each row gives the failing case, its severity, the fix, and the test or run that
covers it. Where the covering part is not built yet, the row names the entry in
``signoff/pending`` that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Cold start at N = 12: the search leaves up to a quarter band and the divider phase anywhere
       in one period. With Ki/Kp = 1/64 alone the slowest pole is z = 0.983, so lock comes 5 to
       7 us after reset.
     - misses lock_time
     - Integrator preloaded from the last window, gain step undone, divider restarted at closure,
       fast gear (G = 0.30, Ki/Kp = 1/8) for 40 cycles.
     - blocks: model cold starts at N = 6 and 12 from eight start phases, worst printed as
       lock_time_us. Logic bench case: pending (``logic_bench``).
   * - R2
     - One coarse tap moves the period by 2 t_cell, so a bank sized for t_cell leaves gaps.
     - misses fine_span, band_overlap
     - Span of 1.34 coarse steps at the slow corner, step at most t_lsb/24, segmented 8-bit bank.
     - blocks: fine sweeps at the shortest and longest taps in use (dco_fine_span_steps,
       dco_overlap_min) at every corner. Mismatch bench: pending (``dco_match``).
   * - R3
     - A 1% reference step peaks near 1 ns, so "4 cycles above 8 LSB" threw the loop back to the
       search.
     - breaks lock and model agreement
     - Lock falls only above 1.5 ns for 4 cycles; tracking continues; re-search only on a cycle
       slip or a pinned code with no tap left.
     - blocks: model steps of +1% and -1% at N = 6 and 12 must stay in tracking
       (model_step_failures). Logic bench 5% slip case: pending (``logic_bench``).
   * - R4
     - The TDC result was read at the rising edge while the next window could already be open.
     - breaks the lock flag
     - Hold register loaded at the window's end, read on the falling edge of ref_clk.
     - blocks: TDC bench with the divided clock 20 ps, 0.5 ns and 2 ns ahead, read through the kit
       cells at the falling edge (tdc_lock_read_errors).
   * - R5
     - Open-loop windows with a drifting phase clip at half a period, so K could be wrong by a
       factor of 3.
     - breaks calibration
     - Divider restarted at the start of every window, 8-cycle windows, K from the difference of
       two ramps.
     - blocks: the calibrated GAIN at every N from 6 to 12 feeds the bandwidth and peaking rows.
       Logic bench with swept start phase: pending (``logic_bench``).
   * - R6
     - A sign-and-count TDC has a 2 LSB zero code, so ring noise wanders freely.
     - misses random_jitter
     - Mid-riser readout; TDC ring of minimum-length lvt inverters.
     - pytest: an ideal TDC gives the ring term alone; sign-and-count reads at least 1.8 times
       the mid-riser. rj_ps from .noise and the impulse sensitivity: pending (``ring_noise``).
   * - R7
     - Ending the search only in the middle half of a band leaves a third of each step to no tap.
     - breaks calibration
     - Nearest tap: the one whose fine-range centre lies within half a coarse step.
     - blocks: model cold starts at every N from 6 to 12. Logic bench target sweep across a band:
       pending (``logic_bench``).
   * - R8
     - The planned loop deck held about 2,000 transistors and the loop bench took 98 to 114
       minutes a corner.
     - breaks CI's time limit
     - Deck within 1,500 transistors, separate short transistor runs, one accepted step timed.
     - loop: CPU time and time a step of each transistor run, recorded in the README. The whole
       lock run still takes about 90 minutes of CPU at tt, so sign-off makes its first 24 cycles
       (closure_cpu_s, closure_step_ms) and the main job makes it whole; the row
       lock_transistors_typical is open (``signoff/pending``).
   * - R9
     - With the reference lost, the logic on ref_clk froze with lock high; with no reference at
       power-up, cal_err never rose.
     - wrong lock flag
     - Reference monitor on the divided clock; timeout for the power-up case.
     - Monitor built. Power-up timeout not built (``no_reference_timeout``); logic bench case
       pending (``logic_bench``).
   * - S1
     - A tap change in tracking reaches the ring at once while the compensating fine code waits
       for the retime register, so for half a reference cycle six DCO periods are 140 ps short
       with lock still high.
     - misses period_jitter in a drift
     - Retime the taps with the fine code at a DCO phase where the handover is glitch-free;
       measure codes per step during calibration.
     - Not built: the taps are not retimed (``tap_change_in_lock``).
   * - S2
     - The bandwidth rows used the intended gains, not the ones the logic calibrates, so a K
       misread at one N went unseen.
     - misses bandwidth_high
     - Rows computed from the GAIN that the logic calibrates at each N.
     - blocks: one model cold start at every N from 6 to 12; the logic's GAIN sets Kp and Ki and
       the fitted DCO and TDC set the true K (bandwidth_min_mhz, bandwidth_max_mhz, peaking_db).
   * - S3
     - With no reference at power-up the reset synchroniser never releases, the ring only runs in
       a window, and cal_err never rises.
     - wrong error flag
     - Timeout released from raw rst_n, TDC ring forced on until the first reference edges,
       cal_err set asynchronously.
     - Not built (``no_reference_timeout``).
   * - S4
     - No run puts the extracted TDC front end back into the loop, so a larger extracted LSB or a
       changed loop gain would go unseen.
     - misses random_jitter, lock
     - Analog configuration of the drawn block with a t_lsb row; model fitted to the extracted
       netlist; a transistor loop run with it.
     - Not built: the front end is not drawn yet (``tdc_frontend_layout``).
