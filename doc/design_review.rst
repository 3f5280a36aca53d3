Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases through it by hand and by z-domain calculation. A second review of the revised plan added
cases S1 to S4. The first loop as built was then reviewed against its own sign-off run (F1 to
F12), and the revised plan once more through a cycle model of the loop (F13 to F17). The loop
locked on transistors at the typical corner was reviewed against a clean-clone sign-off run with
short single-threaded runs of its own (F18 to F33), and the plan revised from it once more
(F34 to F38). Each row
gives the failing case, its severity, the fix, and the test or run that covers it. Where the
covering part is not built yet, the row names the entry in ``signoff/pending`` that holds it
open.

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
       lock_time_us. Logic bench: cold starts at N = 6, 9 and 12 from eight phases, all passing
       (sign-off run of be395fb).
   * - R2
     - One coarse tap moves the period by 2 t_cell, so a bank sized for t_cell leaves gaps.
     - misses fine_span, band_overlap
     - Span of 1.34 coarse steps at the slow corner, step at most t_lsb/24, segmented 8-bit bank.
     - blocks: fine sweeps at the shortest and longest taps in use (dco_fine_span_steps,
       dco_overlap_min) at every corner. dco_match: eight mismatch samples at tt, least overlap
       of the bands beside the 600 MHz tap (overlap_min) and the smallest single-code frequency
       step (fine_step_min_ratio).
   * - R3
     - A 1% reference step peaks near 1 ns, so "4 cycles above 8 LSB" threw the loop back to the
       search.
     - breaks lock and model agreement
     - Lock falls only above 1.5 ns for 4 cycles; tracking continues; re-search only on a cycle
       slip or a pinned code with no tap left.
     - blocks: model steps of +1% and -1% at N = 6 and 12 must stay in tracking
       (model_step_failures). Logic bench: +1% and -1% steps pass; the 5% step neither slips
       nor relocks within 4 us (listed miss, ``logic_bench``).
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
       Logic bench with swept start phase: GAIN 124 or 125 against the model's 125 at N = 12 in
       every phase, and within one of the model's at N = 6 and 9 (sign-off run of be395fb).
   * - R6
     - A sign-and-count TDC has a 2 LSB zero code, so ring noise wanders freely.
     - misses random_jitter
     - Mid-riser readout; TDC ring of minimum-length lvt inverters.
     - pytest: an ideal TDC gives the ring term alone; sign-and-count reads at least 1.8 times
       the mid-riser. blocks: rj_ps at every corner, an estimate from simulated sensitivities and
       device noise (the ring's ISF from charge kicks and .noise at the cycle's bias points, the
       TDC's LSB, the fine code's shaped error and the reference path, through the z-domain loop).
   * - R7
     - Ending the search only in the middle half of a band leaves a third of each step to no tap.
     - breaks calibration
     - Nearest tap: the one whose fine-range centre lies within half a coarse step.
     - blocks: model cold starts at every N from 6 to 12. Logic bench target in eighths of a
       band at N = 6, 9 and 12: all 24 cases lock, the halfway target on either neighbouring tap
       (sign-off run of be395fb).
   * - R8
     - The planned loop deck held about 2,000 transistors and the loop bench took 98 to 114
       minutes a corner.
     - breaks CI's time limit
     - Deck within 1,500 transistors, separate short transistor runs, one accepted step timed.
     - loop: CPU time and time points of the settling and held runs at tt, ss and ff
       (settling_cpu_s, held_cpu_s), recorded in the README; the whole loop deck's transistor
       count is held by ``tests/test_netlist.py``.
   * - R9
     - With the reference lost, the logic on ref_clk froze with lock high; with no reference at
       power-up, cal_err never rose.
     - wrong lock flag
     - Reference monitor on the divided clock; timeout for the power-up case.
     - Logic bench: reference lost for 2 us in lock (lock falls four divided periods after the
       first missing edge); no reference from power-up (cal_err 1.01 us after release).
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
     - As F8 and F17.
   * - S4
     - No run puts the extracted TDC front end back into the loop, so a larger extracted LSB or a
       changed loop gain would go unseen.
     - misses random_jitter, lock
     - Analog configuration of the drawn block with a t_lsb row; model fitted to the extracted
       netlist; a transistor loop run with it.
     - Not built: the front end is not drawn yet (``tdc_frontend_layout``).
   * - F1
     - TDC windows up to about 150 ps read zero: the sampler and counter clear was released 140
       to 200 ps after the ring started.
     - breaks tdc_transfer and the lock flag
     - The clear is a fixed pulse after the load that ends before the next window can open; the
       samplers wait at rest behind closed gates and open with the window.
     - blocks: TDC sweep of both signs from 0 to 2 ns with points at 20, 50 and 100 ps, every
       corner (tdc_errors, row tdc_transfer).
   * - F2
     - A +68 ps reference-first window read as lagging: the leading-flag flop sampled ref through a minimum
       pass gate on div's edge.
     - the loop sits off zero
     - Leading flag from an arbiter on the two detector outputs.
     - The same sweep checks the flag on every window (tdc_errors).
   * - F3
     - Reference-first windows read about 47 ps short, because ref and div met different input
       stages and loads, and the bench drove both from kit buffers unlike the loop.
     - tdc_transfer, model_agreement
     - Identical input stages with equal loads; the bench drives ref from refbuf and div from the
       divider's output stage.
     - blocks: TDC offset at zero phase, every corner (tdc_offset_ps).
   * - F4
     - Fine-bank carries stepped up to 2.6 times the mean step (code 31 to 32 at tt), so a loop
       dithering across a carry ran at twice its gain.
     - bandwidth_high, peaking
     - Every single-code step within 0.9 to 1.1 of the mean at every corner.
     - blocks: largest and smallest single-code step over the mean (dco_step_max_ratio,
       dco_step_min_ratio), every corner, met by the bank of copies of one cell (F18).
   * - F5
     - The DCO bench never set fine bits 0 and 1 apart, so the fit gave them equal weights, and
       the bandwidth rows took K from a one-code slope at one snapshot of a dithering code.
     - bandwidth_low, bandwidth_high, peaking
     - Codes that set every bit apart; a law with a weight for each unit and bit, fitted on the
       taps in use; the fit fails below full rank and prints its residual; K is the mean step
       over the code changes of each N's locked model run.
     - blocks: bandwidth and peaking over N = 6 to 12 with the calibrated gains, every corner;
       pytest of the weighting (``tests/test_bench.py``) and the rank check.
   * - F6
     - The filter path from the falling-edge TDC read to the code needs about 81 ns of kit
       logic in a 10 ns half period.
     - logic_setup_slow, logic_setup_fast
     - A whole period for the filter; Kp and Ki as short sums of shifts.
     - Built: the filter runs from one falling edge to the next, with Kp and Ki as three signed
       shifts (RTL bench: every GAIN from 8 to 255 within 2.17%, and every update against the
       filter's equations). A routed hand flow run gave -12.59 ns of setup slack at the slow
       corner (Logic, Timing), so the timing rows stay pending
       (``rangecount:spec:logic_setup_slow``).
   * - F7
     - A tap step in tracking reached the DCO on the rising edge while its compensating fine code
       waited for the falling edge, so six periods ran 153 ps short.
     - period_jitter, reference_spur
     - Taps and fine code through the retime register together.
     - Not built (``tap_change_in_lock``).
   * - F8
     - With no reference at power-up every flop stays in reset, so cal_err never rises; a
       reference lost during the search is acted on only in tracking.
     - the cal_err port
     - rst_n alone starts the DCO at its longest tap, and a timeout on the divided clock raises
       cal_err.
     - RTL bench (``tests/test_rtl.py``): no reference from power-up at N = 6 and 12, a
       reference lost in every cycle of the first and second search windows, and a loss in lock.
       A reference that stops after the hand-over and before the first search is not caught
       (``reference_lost_before_search``).
   * - F9
     - TRIM_LO and TRIM_HI written on consecutive cycles left 667 instead of 638.
     - wrong phase fold in a restored run
     - Written bytes kept in their own register.
     - RTL bench: back-to-back writes of every writable register in both orders, each read
       back.
   * - F10
     - TRACK had no exit but a cycle slip, so a loop that never held 32 cycles stayed there with
       lock and cal_err both low.
     - a silent failure
     - Re-search after 256 cycles without lock, then cal_err.
     - RTL bench: a plant whose gain is three times its calibration searches again 256 cycles
       after closure and raises cal_err (cause bit 7) at the second timeout.
   * - F11
     - The whole transistor lock run takes about 90 minutes of CPU a corner, so sign-off ran a
       24-cycle closure run that ended inside the fast gear.
     - lock_transistors_typical, lock_transistors, power, period_jitter, reference_spur,
       model_agreement
     - The specification's two runs: settling (dco.va and the XSPICE divider fitted to the
       corner's benches, every other block on transistors) and a held run on transistors alone
       started in lock, with nine quiet cycles and then the +1% reference step. A restore run of
       the held deck sets its fine code, because at ff the law put the ring's lock code five codes
       off the held deck's (sign-off run of 7d85f3a, which lost lock there).
     - loop: settling and held runs at tt, ss and ff (loop.lock, held_count_errors,
       held_sign_errors, model_error_pct).
   * - F12
     - The shortest ring reaches 902 MHz at ss on the schematic, while extracted rings run at
       0.45 to 0.8 of it.
     - range_high once the DCO is drawn
     - Shorten the head or the tap-node load before the DCO is drawn.
     - Not built: the DCO is not drawn (``dco_layout_range``).
   * - F13
     - Inside one LSB an integer fine code moves too seldom, so the phase drifts out of the lock
       window.
     - lock_time
     - First-order noise shaping of the integrator's fraction into the fine code.
     - blocks: model cold starts from eight phases at N = 6 and 12, every corner (lock_time_us,
       model_cold_failures); logic bench: cold starts from eight phases at N = 6, 9 and 12 all
       lock within 2.65 us (sign-off run of be395fb, logic and its model parameters unchanged
       since 092a823).
   * - F14
     - A fine step of 1.5 times the mean at the lock code gives G = 0.30; 0.5 times gives 0.10.
     - bandwidth_low, bandwidth_high, peaking
     - Single-code steps within 0.9 to 1.1 of the mean; G centred at 0.19.
     - As F4. G stays centred at 0.20: with the first fine bank, 0.19 would have put the least
       bandwidth at tt below 2 MHz (Logic, Loop filter), and 0.19 has not been tried with the bank
       of copies, whose least bandwidth at 0.20 is 2.16 MHz at ss.
   * - F15
     - Codes per step taken from K can miss by 19 codes at ss, a 1.9% frequency step at each tap
       step in tracking.
     - lock flag
     - Codes per step measured to 5% from adjacent taps; fast gear for 40 cycles after a step.
     - Not built (``tap_change_in_lock``).
   * - F16
     - A tap change landing while the wavefront is between the old and new taps gives a runt or
       an uncompensated period.
     - period_jitter, cycle slip
     - Taps and fine code clocked by a gated edge of the ring itself.
     - Not built (``tap_change_in_lock``).
   * - F17
     - With ref_in idle at power-up the DCO is off, so a timeout on the divided clock never
       counts.
     - the cal_err port
     - rst_n alone enables the DCO; the timeout's only reset is rst_n.
     - RTL bench: no reference from power-up, cal_err on the 29th divided edge (1.15 us with the
       bench's plant); behavioural model at tt, 1.01 us.

   * - F18
     - The first fine bank's carries stepped 2.25 to 3.02 times the mean step and down to 0.69,
       so near a carry K doubled and the model gave 7.01 MHz and 3.50 dB at ss.
     - bandwidth_high, peaking, fine_step rows
     - Every line a number of copies of one one-code cell (1 to 16 for the bits, 32 for each
       unit), driven by a minimum inverter and then one sized to its copies; the DCO bench drives
       the lines as the loop does and loads ck_div with the prescaler's input.
     - blocks: dco_step_max_ratio and dco_step_min_ratio at every corner, then bandwidth_min_mhz,
       bandwidth_max_mhz and peaking_db at every corner. With mismatch, dco_match holds the
       smallest single-code step over eight samples (fine_step_min_ratio), met with a one-code
       switch of four times the minimum gate area. The period that holds a carry's change is
       off by up to about 10 ps (``fine_carry_transient``). With that switch the model's bandwidth
       at ff and N = 12 was 4.40 MHz, over bandwidth_high, at a carry that the law of that run put
       at 1.22 ps where the bench measured 0.79 ps (sign-off run of c1083e9). With the law's fit
       mended in a3762b6 the sign-off run of 7d85f3a met bandwidth_high at every corner, and a
       development signoff sim run of the blocks bench on 17d2511 gives 2.76 to 3.16 MHz at ff.
   * - F19
     - The held run's spur over three reference cycles is spectral leakage of the phase drift: a
       clean clock drifting 14 ps a cycle reads -41.5 dBc, and a real 12 ps modulation reads
       -37.0 to -30.2 dBc by its phase.
     - reference_spur judged on drift
     - Spur from clk_out's edge times over at least 8 whole reference cycles with the linear
       drift removed.
     - loop: ref_spur_dbc from the held run's nine quiet cycles at tt, ss and ff; pytest
       (``tests/test_measure.py``): a clean clock drifting 14 and 28 ps a cycle either way reads
       below -60 dBc, a 12 ps modulation reads -32.9 dBc within 1 dB at four phases, and fewer
       than 8 cycles fail.
   * - F20
     - The held run's jitter window holds one fine code throughout, so its 0.54 ps is the ring at
       a constant code.
     - period_jitter understated
     - A quiet window of at least 8 cycles in lock holding at least two code updates, counted.
     - loop: held_quiet_updates over the held run's nine quiet cycles at tt, ss and ff.
   * - F21
     - At ss the TDC loads 2.2 to 3.6 ns after the window and clears until 7.1 ns, so windows
       over about 12.4 ns are read a cycle late or lost.
     - the search at ss, lock_time in the model
     - Counter latches cleared directly, load about 1.5 ns after the window, clear ended before
       the next window can open; the model takes the bench's load and clear times.
     - blocks: consecutive windows of 10 to 19 ns of both signs, every corner
       (tdc_long_window_errors, row tdc_long_windows); the model's TDC takes the bench's load,
       clear and sign. The counter's slaves are cleared directly and the load and clear come
       earlier, but windows that open within about 1 ns of the last one's end still read wrong
       (``rangecount:spec:tdc_long_windows``).
   * - F22
     - Setup at the slow Liberty corner fails in six path groups, not two (-11.96 ns by Yosys and
       OpenSTA against the routed -12.59 ns).
     - logic_setup_slow
     - Registered sums for each search decision, one sum of shifts per filter candidate, a
       two-bit-a-clock divider, side-by-side fold candidates.
     - Built, with a radix-4 divider. The sign-off bench ``logic_flow`` runs the stock flow and
       prints the five flow rows; a signoff sim run on ab0782d gave -1.614 ns at the slow corner
       (from -12.457), so the row is still listed (``rangecount:spec:logic_setup_slow``), and met
       the other four.
   * - F23
     - After its first lock the loop can stay in TRACK for ever with lock and cal_err low.
     - the cal_err port, lock flag
     - The integrator holds only at its own limits, every fold wrap counts as a slip, and the
       TRACK timeout is re-armed whenever lock falls.
     - RTL bench (``tests/test_rtl.py``): the plant's fine gain raised four times 40 cycles
       after the first lock at N = 6 and 12 searches again 256 cycles after lock falls and
       raises ``cal_err`` (CAUSE 0x80) at the second closure's timeout. Logic bench:
       gain_four_times_after_lock ends in lock or ``cal_err`` within the timeouts.
   * - F24
     - A reference that starts after the 26th or 27th divided edge of the no-reference timeout
       sets cal_err in the first search window.
     - the cal_err port
     - The timeout's count stops asynchronously at the first reference edge.
     - RTL bench: the reference starting 1 ns after each divided edge from 24 to 28 at N = 6 and
       12 locks with ``cal_err`` low.
   * - F25
     - The reset test passes with the DCO enable's reset removed, because the clocks start in
       the same time step as rst_n.
     - logic_reset cannot fail on an unreset enable
     - Clocks start after reset is asserted; the unreset-enable patch is a case that must fail.
     - logic_reset: fault_dco_enable_unreset must fail ``spec:logic_reset``, and the reset
       test's unit test asserts 0 unknown outputs on the RTL.
   * - F26
     - The ring drew 0.51 mW at tt and 0.35 mW at ss, so its phase noise decides random jitter,
       and it had never been simulated.
     - random_jitter at ss
     - Phase noise from charge kicks (the impulse sensitivity) and .noise at the cycle's bias
       points, at every corner; the ring widened for the stretch row if the estimate needs it.
     - blocks: ring_pn_1mhz_dbc, ring_flicker_corner_khz and dco_power_mw at the lock code of
       N = 12, and rj_ps, at every corner; pytest of the combination against the textbook white
       and flicker levels. The estimate meets the stretch row at every corner, so the ring is not
       widened.
   * - F27
     - The budget left out the fine code's first-order noise shaping.
     - random_jitter understated
     - A term for the shaped code error in the linear budget; the cycle run with the logic's
       shaping at the lock code.
     - blocks: rj_fine_ps beside the other sources of rj_ps. The cycle run's comparison within
       15% is not built (``rj_cycle_cross_check``).
   * - F28
     - RHO and HEAD defaults from a 31 ps TDC put the seed one tap high at four ratios at tt.
     - lock_time margin
     - Defaults from the present benches.
     - RHO 41 and HEAD 74 from the tt blocks bench of the sign-off run of c393679. Logic bench
       (windows printed per case): one window at N = 6, 9 and 12 at tt; with the ff parameters of
       .ci/run of 792f6b8 one at N = 12 and two at N = 6 (``seed_defaults_ff``).
   * - F29
     - The settling run stops at 200 tracked cycles, past its bench's time, and prints nothing
       until it ends.
     - a failure becomes a time-out
     - Settling capped near 70 tracked cycles, each run printing its figures as it ends.
     - loop: the settling run stops at 70 tracked cycles and times out at 4,800 s; pytest
       (``tests/test_bench.py``): each run's figures print while the other goes on, and a failed
       run keeps the other's.
   * - F30
     - A pending row covers every corner, so a row met at tt can regress there with exit 0.
     - a met row no longer fails CI
     - Rows of the project's own limited to the corners where each is met.
     - With transistor runs at tt, ss and ff, period_jitter, reference_spur and model_agreement
       are judged at every corner and none is pending, so no such row is needed now.
   * - F31
     - Rows of this table claimed listed misses and corners that the runs did not show.
     - sign-off honesty
     - Each cell states what its run shows now.
     - R1, R5 and R7 give the logic bench's cases as its sign-off run printed them, R8 and F11
       the corners that the loop bench runs.
   * - F32
     - The logic bench takes the model's parameters from a committed fit, and two benches use
       committed divider edge times.
     - the model's parameters not from the same run
     - The tt block benches and fit made in the same run, or the committed fit held to this
       run's by a row.
     - loop at tt: committed_model_difference_pct, held to 1% by the row ``committed_model``;
       the TDC bench and the settling run measure q3's edge in a run of the divider alone
       (tdc_q3_edge_ps, settling_q3_edge_ps).
   * - F33
     - The logic bench's lock judge is 10% loose.
     - logic_bench narrower than the rule
     - Exactly one TDC step and 1.5 ns, plus the model's measured TDC skew.
     - Logic bench: the skew is measured at the start of each run and printed; pytest
       (``tests/test_logic_bench.py``) fails records at 1.05 LSB and 1.55 ns. A case that cannot
       be judged prints NOT JUDGED and fails the run.
   * - F34
     - A ring widened for noise while its fixed loads stay runs faster at its longest tap
       (313.8 MHz at ff at four times the width).
     - range_low at ff
     - Each widening adds taps from the longest ring at ff; the head is not lengthened.
     - No widening was needed (F26), so the range rows at every corner hold the ring as it is.
   * - F35
     - The planned deck is over a 1,700 bound by the plan's own parts.
     - test_netlist, every CPU estimate
     - The bound is the planned deck's count, 2,000.
     - ``tests/test_netlist.py`` holds the loop deck within 2,000; the CPU a time step of the
       held and settling runs follows from the loop bench's held_cpu_s, held_timepoints,
       settling_cpu_s and settling_timepoints, recorded in the README.
   * - F36
     - Faults run after every bench, so a fault judged by a blocks-bench row would rerun that
       bench at three corners and take CI past 120 minutes.
     - CI's time limit
     - Each fault aimed at a short command.
     - fault_fine_unit_halved is judged by the dco_match bench alone, and fault_tdc_lead_swapped
       by a command of its own at tt (``make tdc-lock``: short TDC, DCO, divider and retime runs,
       the fit and one model cold start at N = 12, about 3 minutes).
   * - F37
     - A TRACK timeout re-armed whenever lock falls would force a search after a 5% step.
     - a tracked step becomes a search
     - The fast gear for 40 cycles whenever lock falls.
     - Logic bench: +/-2% and +/-5% reference steps at N = 6 and 12 must relock within 100
       cycles with no search within a TRACK timeout, WINDOWS unchanged and the tap where the
       model's fine range puts the new target.
   * - F38
     - The retime register lands the code a delay d after the falling reference edge, up to 0.21
       of a cycle, which the model's 1.5 cycles leave out.
     - bandwidth_high once taps are retimed
     - The model takes d for each N and corner from the update-phase sweep.
     - Not built (``tap_change_in_lock``).
   * - F39
     - At ff, 125 C and 1.89 V each even N divided by N + 1: the prescaler's stack nodes shared
       charge onto its floating first stage.
     - wrong output frequency
     - Static mode input moved next to that node.
     - Bench divider, row divider_fast_hot.
