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

Even N divided by N + 1 at fast devices and heat
   At ff, 125 C and 1.89 V every even N counted one DCO period more (7, 9, 11 and 13 for N = 6, 8,
   10 and 12) at N x 50 MHz and at 690 MHz, while odd N divided right (signoff sim run of the
   divider bench on 9a05cce, schematic). The prescaler's mode branch had its static input s at
   the rail, so with s low its upper devices still joined their stack nodes to xa and charged them
   while xa was high. With xa left low and floating in the high half of ck, b rising shared that
   charge onto xa, the evaluate device discharged ya, and a made one divide-by-3 cycle in every
   output period. The divider bench ran only at the three sign-off corners, whose fast corner is
   cold. s now sits next to xa, so for even N the stack is cut off from xa, and for odd N the
   branch is the former stack with one more node on xa. The divider bench runs at that crossing in
   sign-off (row divider_fast_hot).

DCO
---

Tap node too slow
   Minimum-size series pass pairs in each tap needed about 400 ps to charge the common tap node,
   and decoding the select with two series switches on each side of the tap gate still gave a
   280 to 350 ps rising edge at tt. One small transmission gate a cell, driven by a select that
   the cell decodes from its thermometer lines, replaced them, with drains shared on the tap node.

Twice-minimum-length pfets too slow
   A fanout-of-one pull-up at twice the minimum length took 77 ps, as much as the whole cell was
   allowed. The cell's devices went to minimum length, with lvt nfets.

Fine bank with a poor on/off ratio
   Pfet varactors switched by their source and drain kept about 45% of their load when off.
   Switch and gate-capacitor loads replaced them.

Fine bank on the enable NAND's output
   There the bank spanned 4.6 coarse steps and its off-state load slowed the shortest ring to
   about 528 MHz at ss. The bank moved behind a taper and a bank driver, which are in the ring at
   every tap, and the unit was made smaller.

Too many taps for the budget
   The first tapped ring needed about 29 taps to reach 286 MHz at ff, which at 15 transistors a
   cell passed the DCO's 420. A small first inverter and a strong output inverter raised t_cell
   from 64 to 77 ps at tt and made the head faster, so 24 taps reach about 282 MHz at ff.

Fine code not monotonic
   The bare minimum switches of the two LSBs weigh more than their share of a unit, and the scaled
   copies weigh more than their size at ff, so 31 to 32 read -1.0 ps at ff and 3 to 4 read -0.4
   to -0.7 ps at ss. The scaled bits were sized one by one, the bare switches' floating sources
   lost their contacts, and the unit was made 4% heavier.

Period moved by the time step
   The measured period changed by about 1% between 30, 60 and 120 steps a cycle, and by 2% at ff
   between 10 and 20 ps steps, which scattered the coarse steps by up to 25 ps. Every point of the
   code table now uses one fixed 10 ps step.

Code lines without source impedance
   The DCO bench drove the kit buffers of the code lines from bare PWL sources, and ngspice stopped
   with "timestep too small" at a code change. Each line now has 100 ohm of source impedance.

An out-and-back gate chain in place of the specified ring
   A cut built as a chain of NAND gates running out and back, with turn gates and no tap
   transmission gates or headers, met the range and span but not the structure that the
   specification gives the coarse DCO. It was replaced by the ring of two-inverter cells with
   headers and a one-hot transmission-gate tap select.

One-code cell with a channel load
   The first one-code cell was a minimum lvt switch with an lvt channel load of 0.42/0.15 um, as
   in the two-code cell of the earlier bank of copies. Behind the 3/4.5 um bank driver it gave a
   mean step of 1.87 ps and a fine span of 4.05 coarse steps at ff (development deck at tap 3),
   far above t_lsb/24. The load was dropped, so the switch's own channel and source junction form
   the cell.

Counting prescaler on the DCO bench
   With the divider counting on ck_div, alternate DCO periods at ff differed by about 0.9 ps
   (1136.1 and 1135.2 ps), because the prescaler loads its input differently in its two states.
   That is half a fine step, and a sweep window holds one period of each sense, so the single
   steps would have carried it. The bench holds the divider in restart, where its prescaler
   presents the same gates in every cycle.

Fine lines slower than the sweep's settling
   A line of 32 cells behind one minimum inverter took most of a period to switch on at ss, and
   at a carry the binary cells switch off first, so the first period after the carry from 127 to
   128 was 28 ps short (1565.6 against 1594.2 ps). With half a period of settling the carries
   read 0.80 to 1.10 of the mean at ss (development run, bank driver 3.6/5.4 um). The line's
   input nfet is now lvt, still of minimum size, and each sweep point settles 1.5 periods.

Off cells that kept the ring's level
   With the lines settled, the carries at ss still alternated between 0.92 and 1.08, and the step
   from 31 to 32 read 1.10, 0.95 and 0.95 in three runs that differed only in the sweep's timing
   (development runs). An off cell's source floats, so it kept whatever level the ring left it at
   when its switch opened, and its off load depended on that moment. A minimum pfet a cell, gated
   by the switch gate, now holds the source of an off cell at vdd, and the carries then fell
   smoothly from 1.03 to 0.96 of the mean across the code (development run at ss).

Fine step above t_lsb/24 with the keeper
   The keeper's drain adds to every cell, and behind the 3.6/5.4 um driver the mean step rose to
   1.30 ps at tt, above t_lsb/24 (about 1.25 ps). The bank driver was widened to 4.5/6.75 um
   (1.06 ps at tt).

LVT switches did not fit the law at ff
   With lvt switches a code's weight fell with the bank's load, from 1.06 of the mean step near
   code 0 to 0.93 near code 255 at ff, so the binary bits weigh about 3 ps less with every unit
   on than with none. The law gives each bit one weight, and it missed code 224 by 1.65 ps
   against a bound of 1.45 ps (fit of a development DCO bench table at ff). Standard-threshold
   switches lose less of their weight with the load (1.01 to 0.97 at ff, 1.02 to 0.98 at tt,
   1.05 to 0.96 at ss in development decks), so the cells use them.

Ring restarted with edges in flight
   The DCO bench held the ring off for 0.75 ns across a jump of taps, and at ff the ring at tap 22
   restarted with three edges circulating for about 33 ns, so the sweep stopped on "period still
   moving" (development runs). The ring takes about 1.3 ns to empty at that tap, and it is now
   held off for 2 ns.

Carry transient of the fine bank (open)
   At a carry the DCO period that holds the change can be off. The binary cells switching off
   before the unit's 32 cells are on was the first explanation; the charge sharing described
   below is another, and neither is established. In the DCO bench's sweep at ss (development blocks run of
   1a65279) that period was 56 to 61 ps short at the carries into units 0, 2, 4 and 6 and within
   9 ps at the others, and at ff up to 34 ps short; the size depends on the ring's phase at the
   change. The bench measures after 1.5 periods and the model leaves the transient out. In the
   loop it is a phase step of up to about 1.5 LSB at ss each time the code crosses a carry, and
   no transistor run has been made with this bank. Dummy gates that gave every line's input the
   load of 32 cells cut the worst case at ss only from 56 to 47 ps (development decks at tap 1),
   so the lines' unequal delays are not the main cause, and they are not in the bank.

   On the bank of larger cells at ff, code changes between 159 and 160 at tap 7, made at 16
   phases of the ring, moved the period that holds the change by -4.2 to +9.7 ps, and changes
   between 158 and 164 by up to 4.8 ps (development DCO decks of 7d85f3a at a 5 ps step). In the
   held run at tt (development signoff sim run of 17d2511) the code moved between 79 and 81, so
   bit 4 switched against bits 0 to 3, and the periods that held those changes were +6.6 and
   -10.3 ps off the median, 16.9 ps of period jitter against the specification's 20 ps. In lock
   the retime register loads at the same ring phase every cycle, so the error repeats, but that
   phase follows from the tap and the restart latency and is not chosen. An off cell's source
   sits at vdd behind its keeper, and a switch that closes while the bank's node is low shares
   that charge with the node, which would make the error depend on the phase in this way; no
   deck has yet separated that from the lines' timing.

Bandwidth over the limit at ff with the bank of larger cells
   In the sign-off run of c1083e9 the greatest bandwidth at ff was 4.40 MHz against the
   specification's 4 MHz, at N = 12, where it was 3.36 MHz with the bank of minimum cells. The
   model locks there at tap 7, codes 158 to 160, across the carry from 159 to 160, and the fitted
   law's mean step over those codes gave K = 0.517 against the 0.414 that the logic calibrated
   from its windows, so the loop ran at 1.25 times its gain.

   Cause: the law, not the bank. Tap 7 is the first tap in use at ff, where the DCO bench sweeps
   every carry, and there the single steps read 0.72 to 0.81 ps; the law put 0.33 to 1.31 ps on
   the same carries (the tables of that run read back from its sweep waveforms). Two things went
   into the carries. The fine lines' weights were fitted jointly with the tap terms over every tap
   in use, where only codes 0 and 255 are run and the cubic in the tap misses single taps by up to
   0.5 ps; and the binary bits weigh 4 to 5% more once a unit is on (their sum over codes 0 to 31
   read 23.4 ps, over 32 to 63 24.3 ps), which fixed weights cannot hold, so the fit moved it into
   the unit weights and so into the carries.

   Fix: the lines' weights come from the swept tap's rows alone, and the law gives the bits a gain
   at each count of units on (g_u1 to g_u7, in dco.va too); the tap terms are then fitted to every
   tap with those weights held. On the tables of the c1083e9 run the law's carries at the swept
   tap match the measured ones to 0.001 ps from 63 to 64 on at every corner (31 to 32 is 0.1 ps
   high), and the model at ff, fitted to that run's table, calibrated and locked again, gave
   K = 0.422 over the locked codes at N = 12 against 0.418 calibrated, and a bandwidth of 2.76 to
   3.16 MHz with 0.63 dB of peaking (development replay of the model on the sign-off run's DCO
   figures; not yet a sign-off run).

Held run restored off its lock code at ff
   With the mended law the sign-off run of 7d85f3a met bandwidth_high at ff but lost
   lock_transistors there (one cycle after the step on the wrong side), with 24.8 ps of period
   jitter and 21.7% against the model. The held run restored the model's code, tap 7 and fine 158,
   where the transistor loop needed about 163.5, so its quiet cycles sat at a standing error of
   -240 ps, crossed the carry from 159 to 160 on the way, and the +1% step began from there
   (development signoff sim run of the loop at ff, schematic).

   Cause: the model's absolute period. The DCO table runs at a 10 ps step, and a DCO deck at tap 7
   and code 158 at ff gave 1667.8 ps at 10 ps, 1661.5 ps at 5 ps and 1660.0 ps at 3 ps
   (development decks), so the table and the law read about 0.4% long. The held deck's own step
   control lands between them (1662.8 ps at code 158), about 0.2% or five codes of the fine bank
   below the law (1666.1 ps). The law of c1083e9 happened to misplace its carries at tap 7 enough
   to hide this. The bias shifts the range rows by less than 0.5%, well inside their margins.

   Fix: the held deck first runs on its own to cycle 0's divided edge, measures the ring period at
   the model's code, and the held run restores the fine code that the law's local step gives for
   N periods in a reference period. The model's run keeps the model's own code, so both start in
   lock.

Bank of copies not monotonic with mismatch
   With the kit's mismatch on, the bank of minimum one-code cells gave a smallest single-code
   frequency step of -0.27 of the mean in sample 8 of dco_match and 0.21 to 0.69 in the others
   (sign-off run of efa673b and development signoff sim run of 0384bf0, tt, schematic), against
   0.64 to 0.75 for the first bank, whose units were single wide devices into a gate capacitor.
   Without mismatch the same bank holds 0.95 to 1.06 at every corner. The steps, read again from
   the development run's waveforms, put the wrong-way step at the carry from 191 to 192, where unit
   ft5 switches on and the five binary bits switch off. In every sample the smallest step was a
   carry into a unit (127 to 128 at 0.21 and 0.32, 223 to 224 at 0.33), and no binary step fell
   below 0.77. The line weights of the eight samples put the spread of one cell's weight at about
   5% (one sigma), so a carry, which sets 63 cells against each other, spreads by about 0.4 of the
   mean step.

   The figure is a frequency step, and a constant period step falls in frequency with the square
   of the period along the sweep, so without mismatch the late carries start from about 0.9 of
   the mean and the step from 254 to 255 from about 0.82.

   Two attempts were made on a development branch before either went into the bank:

   #. The switch at 0.84/0.3 um, four times the minimum gate area, with the bank driver at 14/21 um
      to keep the step. dco_match (development signoff sim run, eight samples) gave a smallest
      step of 0.64 of the mean (sample 8, again 191 to 192) and 0.73 to 0.82 in the others, and a
      least overlap of 0.38, so a cell's weight spread by about 1.3%. On the DCO bench every row
      was met (largest single step 1.038, 1.097 and 1.047 and smallest 0.961, 0.933 and 0.964 at
      tt, ss and ff; mean step 1.03, 1.23 and 0.86 ps; fine span 1.71, 1.48 and 1.87; highest
      frequency 1000, 734 and 1339 MHz), but at ss a code's weight fell from 1.097 to 0.933 of the
      mean across the code, next to the specification's 1.1, because the 1.5/2.25 um taper ahead
      of the driver now drove nine times its width.
   #. The same with the taper at 4.5/6.75 um. dco_match gave a smallest step of 0.70 of the mean
      (sample 8, 191 to 192) and 0.78 to 0.86 in the others, and a least overlap of 0.33. On the
      DCO bench the largest single step was 1.021, 1.023 and 1.044 and the smallest 0.955, 0.973
      and 0.919 at tt, ss and ff (mean step 0.97, 1.17 and 0.79 ps; fine span 1.61, 1.42 and
      1.72; least band overlap 0.40, 0.33 and 0.44; 211 to 1038, 158 to 758 and 277 to 1402 MHz).
      The wider taper mends ss, but at ff the first codes now weigh 0.92 to 0.96 of the mean, so
      0.919 is the thinnest margin.

   Both attempts meet fine_monotonic_mismatch and every DCO bench row. The second is the bank
   now. On it dco_match gave 0.695 at worst (sample 8) and a least overlap of 0.333 (sample 3),
   and the blocks benches met every row at tt and ss (development signoff sim runs of ad2c761,
   schematic); the ring noise bench at ff needed a finer time step (see the ring noise notes).

TDC
---

First cut did not count consistently
   The first TDC used dynamic flip-flops, keepers on the ring and counter nodes, single-device
   pass gates and a slow sampling edge. Its two trim windows of one run decoded to different counts
   at every corner (22 and 470 at tt). Keepers that fought the counter and the samplers, weak pass
   levels and samples taken during a 100 ps edge were the causes found. The block was redesigned
   with static latches and flip-flops and full transmission gates only.

Counter counted half the ring cycles
   When a counter flop's master opened it pulled the slave's node down through the pass gate, and
   the small feedback inverter could not restore it. Bit 0's latches, its feedback inverter and
   the stage-6 clock drivers were widened.

Short windows read six stage delays
   The samplers were held transparent during the counter clear, which lasted until the next window
   had opened, so on a window shorter than the clear's release (about 190 ps) they closed at the
   release and not at the window's end. Windows of -80 to +20 ps all read six. The samplers are
   now reset to the ring's rest state during the clear and open only for the window, so such
   windows read zero.

Clear released after the ring started
   The sampler and counter clear, clr = NOR(delay2b, run), was released 140 to 200 ps after the
   ring started, so windows up to about 150 ps read zero and every window of the sign-off sweep
   (55 of 55 at tt) was more than one LSB off. The clear is now a pulse from the end of the load
   to a third delay, and restart holds it too, because without it the counter carried its
   power-up state into the first trim window (782 instead of about 680).

Leading flag wrong on short windows
   The leading-flag flop sampled ref through a minimum pass gate on div's edge, so a +68 ps ref-first
   window read lag. An arbiter, a cross-coupled NAND pair on up and dn, with a NAND latch that
   holds its decision until the next window, replaced it. It has no separate metastability
   filter, because the transistor budget left no room.

Window reopened after the detector reset
   The detector flops' slave nodes were reset only while their clock was high. With div falling
   0.5 ns after ref, dnb stayed low, the XOR reopened for about 150 ps and the -2 ns window read 72
   against 68. pfets on upb and dnb, gated by rstb, now reset the slaves directly. The XOR's
   pull-ups went from 1.26 to 1.68 um, because short windows had closed before its output rose.

Unequal input stages on ref and div
   ref and div met different stages and loads in the window, and the bench drove both from kit
   buffers unlike the loop. Both now pass two equal inverters, dummy gates on the div side carry
   the trim flop's clock load, and the bench drives ref from refbuf and div from the divider's
   own output stage. About 9 ps an edge of offset remained from the pins' edge rates (ref 39 ps,
   div 87 ps 10-90% at tt) until the divider's output stage was made stronger (below).

Samplers read in pairs
   sampleb, made by an inverter from sample, rose 42 ps after sample fell, so a falling ring edge
   had to cross half supply about 48 ps before sample's fall to be caught and a rising edge only
   about 24 ps (characterisation deck at tt, 40 windows). Codes came in pairs, and ref-first
   windows of 454 to 554 ps and 2 ns read up to 1.66 LSB long (7 of 37 windows off at tt, 19 at
   ss). Stage 6's sampler, whose node also carries the counter's clock inverter, caught edges
   about 20 ps earlier than the others. sample is now one inverter from the window's XOR output
   and sampleb two, the trim signal moved into the XOR so that the two closing stacks became one,
   and stage 6's pass gate is 1.0 um. sampleb now trails by 27 ps, and the two senses are caught
   10 ps apart. Taking sampleb from the XOR and sample from the next stage instead led by 57 ps or
   caught rising edges early, with stage 6 reading 12 to 13 LSB off, and widening the old sampleb
   driver left the senses 14 ps apart.

Counter not cleared at ff
   At ff the two trim windows read 890 and 1786. A counter bit whose slave latch is shut is
   cleared only when the bit below it falls, and stage 6's sampler reset took 0.33 ns, after which
   the ripple through six set bits took about 0.65 ns, so the 0.4 ns clear ended first and the
   second window counted on from the first. The clear's pfet is now 4 um long, for a clear of
   1.58 ns that ends 0.65 ns after the ripple, and the trim windows read 875 and 875.

Reading depended on the sign
   ref-first windows read longer than div-first ones, because refbuf's edge at the pin was faster
   than the divider's output stage (39 against 87 ps 10-90% at tt). A weaker ring-start pull-up,
   weaker busy NOR nfets or a wider closing stack each made div-first windows read 1.35 to 2.8 LSB
   short. Lower-threshold input inverters on both inputs took the offset from 12.8 to 11.1 ps, and
   div's detector output on top of the busy NOR's pull-up stack took it to 7.1 ps at tt, 7.5 at ss
   and 1.4 at ff (development bench runs). One window at tt (div first by 47 ps, reads 0) and one
   at ss (ref first by 755 ps, 1.13 LSB long) remained off, ff meeting every window. The
   divider's output stage then went from 0.42/0.84 and 1.0/2.0 um to 1.26/1.26 and 3.5/7.0 um,
   a taper of about 4 with the same device count, and div's edge at the pin became 42 ps at tt
   (refbuf 40), 51 at ss (50) and 37 at ff (34). The busy stack's compensation now over-corrects,
   to an offset of -4.0 ps at tt, -5.2 at ss and -4.5 at ff, but every one of the 37 windows
   reads within one LSB (worst 0.72, 0.91 and 0.95 LSB) and the lock reads are right (TDC
   bench, sign-off run of 7fb16bc). Putting up back on top of the stack instead broke the ss sweep.
   The bench had driven the copied output stage from a 50 ps q3 edge, but the larger first
   inverter slows q3 to 77 ps at tt, 110 at ss and 62 at ff (divider bench, mean of rise and
   fall). The TDC bench and the settling run took these edges for the corner's process from a
   table, and now measure q3's edge in a run of the divider alone at the corner (N = 9 at
   1.2 GHz) before their own decks (77.1 ps at tt, development run, schematic).

TDC bench's numerical trim error
   At ngspice's default trtol of 7 a trim window counted 40 stage delays (5%) fewer than at 5 ps
   steps, and refbuf's edge came 25 ps early, so the earlier trim count of 638 at tt was largely
   numerical. The bench runs at trtol 1 with KLU, as the loop decks do (count 680 at tt).

Trim windows compared too tightly
   Two trim windows of one run read 640 and 642, and later 640 and 636, and the bench required them
   within one count. The logic uses the trim count to about a percent, so the bench now requires
   them within a percent and takes their mean.

Trim disagreement stopped every figure at a corner
   On the CI machine the same tt deck read 640 and 632 (1.25%), where this machine reads 640 and
   636: the second window's phase read moves by a few stage delays between machines. The bench
   stopped on it, so the DCO, divider and loop figures at tt were lost as well. A disagreement
   over a percent now counts as a TDC error under tdc_transfer, and only one over
   a tenth, which leaves no usable count, stops the bench. Why the reads differ by up to eight
   stage delays is open with the dead zone above.

Phase detector paired the wrong edges after a divider restart
   The reference edge that releases the divider opened a window with no divided edge to close it.
   When the first divided edge then came just ahead of the next reference edge, every window paired
   a reference edge with the following divided edge, reading +19.8 ns, and the loop slid a whole
   cycle (model, tt, N = 6). The phase detector is now held reset while the divider restarts.

Long windows read late or lost
   At ss the load began 2.2 ns and the clear ended 7.1 ns after a window, timed by inverters of
   1.2, 1 and 4 um channel, and a counter bit whose slave was shut was cleared only by the ripple
   from the bit below. A window that opened within about 7.6 ns of the last one's end was counted
   from a counter still being cleared, and a short window after a long one was loaded over it
   before the falling-edge read. Each slave now has a clear pfet of its own, the first inverter
   after run is a minimum one, and the load and clear are set by 0.5 and 1.2 um pfets.

   ======  ==============  ===============
   Corner  Load (ns)       Clear (ns)
   ======  ==============  ===============
   tt      1.02 to 1.42    1.59 to 2.24
   ss      1.39 to 1.92    2.14 to 3.08
   ff      0.74 to 1.03    1.17 to 1.64
   ======  ==============  ===============

   Times are from the reference edge that ends the first trim window (TDC bench, schematic,
   development runs of this revision). The sweep, trim and lock reads still meet tdc_transfer and
   tdc_lock_reads at all three corners (worst sweep error 0.65, 0.86 and 0.99 LSB).

Windows that open during the clear (open)
   A window that opens before the last one's clear has ended cuts the clear short and reads wrong.
   In the bench's consecutive windows of 10 to 19 ns, a 19 ns window leaves 1 ns to its neighbour,
   and tdc_long_window_errors reads 4 at tt, 12 at ss and 1 at ff (development runs as above). At
   ff and tt the window after the 1 ns gap reads wrong (-19 ns reads -1056.5 against -831 at ff).
   At ss the divided edge 1 ns after a closing edge falls in the detector's reset (0.53 ns after the
   flops set), so the detector drops it and pairs the next edges wrongly: three windows read about
   3 ns and the next three a window late. A development run at ss with the same load and clear
   read a window 12 LSB short after a 2 ns gap and on time after 3 ns. At tt two windows after gaps
   of 4 and 5 ns also read 2.6 and 5.8 LSB short, with the count right and the phase wrong, a cause
   traced in the note on long windows loaded after the next window opened. Reading 19 ns windows at ss needs a shorter dead time in the detector's
   reset and the ring's stop as well as in the load and clear.

Long windows loaded after the next window opened
   The two tt windows that read 2.6 and 5.8 LSB short are the -15 and +19 ns windows, each the
   last before a 1 ns gap, not the first after a 4 or 5 ns gap. In a development run at tt with
   four short windows before the long ones (TDC bench schedule, schematic) the -15 ns window
   closed at 245.24 ns (up set), its samplers closed at 245.45 ns and run fell at 246.15 ns, after
   the detector's reset and the run extension. The load opened at 246.37 ns, but the next window's
   samplers had opened at 246.34 ns and its ring started at 246.39 ns, which ended the load at
   246.55 ns. The register closed on the old count and on phases of the new window (the -15 ns
   window read 6 LSB short), and no clear came before the -19 ns window, which read -1140.5
   against -635. The +19 ns window read 25 LSB long in this run and the +14 ns window after it was
   lost. The same run at ss showed the divided edge at 246.00 ns dropped while rst was high until
   246.17 ns, 0.84 ns after up set. The load has to start from the window's close rather than from
   the ring's stop, because between the counter's settling and the next window's samplers opening
   there are about 1.1 ns at tt and 0.7 ns at ss, less than the ring's stop takes.

Load armed from the window's close (tried, not kept)
   The load was started from a latch, arm, set in the first three gate delays of each window and
   cleared by a stack of up, dn and delay2b, so that it fell as the window closed, and only once
   the last load and clear had been cut short, which keeps a window too short to move xo loading.
   The detector's reset was given a 1.26 um release nfet and 1.68 um pull-ups, and the busy pull-up
   and the second run-extension inverter were doubled, to stop the ring within a 1 ns gap. With
   0.84 um set pfets arm rose only to 0.79 V at ss against its keeper and no load came. With 2.1 um
   set pfets and a keeper of 2 um length it was set.

   At ss the load then opened 0.57 ns after up set and closed 1.45 ns after the closing reference
   edge, against 1.92 ns before. The divided edge 1 ns after a close was still dropped, since rst
   rose 0.52 ns after up set (0.43 before, as the wider release devices load rstb) and fell 0.84 ns
   after it, as before, so the long windows still read 12 errors. The sweep read 5 windows wrong
   (worst 1.28 LSB) and tdc_transfer failed. Every sweep window read about 0.3 LSB shorter in
   magnitude than before, as the set pfet's gate and the wider busy pull-up's drains on busyb
   delayed the ring's start. The trim count was 512 and the lock reads were right, with the load
   1.20 to 1.76 ns and the clear 1.99 to 2.94 ns after a trim window.

   At ff the load (0.31 to 0.61 ns after up set) and the clear ended in both 1 ns gaps before the
   next window's ring could clock bit 0, but the sweep read 14 windows wrong (worst 1.84 LSB) and
   the long windows read 2 errors (the -19 ns window off and the last, +18 ns, lost) against 1
   before. The trim count was 874 and the lock reads were right, with the load 0.68 to 0.98 ns and
   the clear 1.12 to 1.59 ns after a trim window.

   At tt the -15 and +19 ns windows before the 1 ns gaps read on time, but the -19 and +14 ns
   windows after them read off and the -14 ns window was lost, 3 errors against 4 before, and the
   sweep read 13 windows wrong (worst 1.62 LSB). The trim count was 667 and the lock reads were
   right, with the load 0.89 to 1.31 ns and the clear 1.49 to 2.14 ns after a trim window. All
   figures are from the TDC bench on the schematic, development runs of this attempt at each
   corner. The change is not kept, so the long-window row still reads 4, 12 and 1 at tt, ss and ff.

   Reading the 1 ns gap at ss needs a shorter rise of rst, which sets how long the arbiter has to
   decide a window near zero, and a path from the close to the load that puts no load on busyb.

Third attempt at long windows (tried, not kept)
   The detector's reset was made to recover sooner without more load on rstb or busyb. The
   restart and trim pfets of the rstb pull-up were moved to the supply side, so the stack's inner
   nodes stay charged through a reset and rstb has less charge to move. The rst inverter's nfet
   went from 0.42 to 0.84 um, and the bottom pfet of the busy pull-up (gate t), whose node is cut
   off from busyb once up or dn is set, from 0.42 to 1.26 um. The load was then started from the
   window's close by a latch, done, set by a stack of up, dn and delay2b, so only once the load
   chain has re-armed, and reset once run has fallen or as the next window opens (xob). The
   first inverter after run became a NAND of run and doneb with the same devices on run, the
   dummy inverter on run kept its size and drove an inverter for the reset, and the load's pfet
   went from 0.5 to 0.7 um length, since a load opened at the close must outlast the counter's
   ripple.

   In a development run at ss with a short schedule, rst rose 0.37 ns and fell 0.70 ns after up
   set at the close before a 1 ns gap, against 0.43 and 0.83 ns, and the divided edge 1 ns later
   was caught. busyb was then high for only 0.27 ns between the two windows, so run never fell
   and the ring ran on into the next window.

   ======  ==============  ==================================  =================
   Corner  Long windows    Windows off or lost                 Sweep, worst
   ======  ==============  ==================================  =================
   tt      2 (4 before)    -19 off, +14 lost                   0 wrong, 0.75 LSB
   ss      5 (12 before)   -19, +16, +19, +14 off, +18 lost    0 wrong, 0.86 LSB
   ff      1 (1 before)    +16 off (1.02 LSB short)            0 wrong, 0.99 LSB
   ======  ==============  ==================================  =================

   The trim counts were 667, 512 and 874 at tt, ss and ff, and the lock reads were right. At
   ss the windows after the two 1 ns gaps still read wrong, since the ring does not stop between
   them, but the detector no longer pairs the wrong edges, so the -12, -17 and +15 ns windows
   read on time. The other ss errors were not traced. At tt the windows before the 1 ns gaps now
   read on time, and at ff the -19 ns window after the first gap does. ff does not improve, so
   the change is not kept.

   With the 0.5 um pfet the load shut before the ripple had settled. The -14 ns window at tt read
   -20.5, and in a run with a short schedule bit 2 fell 0.14 ns, bit 3 0.33 ns and bit 4 0.62 ns
   after up set, and bit 5 rose at 0.82 ns, as the load shut. At ff the +18 ns window read 676.5
   against 786.6, bit 3 not yet set 0.44 ns after the samplers closed. The long windows then read
   3, 4 and 1 errors at tt, ss and ff. A run that also replaced the dummy on run by one of the
   same gate area at 0.84/0.6 um, to reset done sooner (with a 0.4 um load pfet and no reset from
   xob), delayed the ring's start, and the sweep read +53 ps as 0.5 and -48 ps as -0.5 at tt
   (worst 1.27 LSB).

   All figures are from the TDC bench with the long windows on the schematic, development runs
   of this attempt's netlist on 7d85f3a at each corner (CPU about 410, 770 and 910 s for the
   whole bench at ss, tt and ff). Inside a 1 ns gap the counter's ripple through its minimum
   upper bits, about 0.8 ns at tt for five bits, now leaves too little time for a clear before
   the next window. Reading those windows needs a faster upper counter or a register that does
   not wait for the ripple, together with a ring stop that does not wait for busyb.

Long windows against the trim count
   In a development run at ss, 16 to 18 ns windows read 1.4 to 2 LSB long against the trim
   count's LSB (about 0.4%), because the trim window and a phase window differ in gain. The bench judges long windows
   against their own median LSB, which must lie within 1% of the trim's, and allows one LSB, as in
   the sweep. The counts above were made with 1.5 LSB allowed, so at one LSB they can only rise.

Ring started early once run lost its load
   With the 1.2 um inverter gone from run, run's edges sharpened, the ring started sooner against
   the samplers' close, and three sweep windows of 0.5 to 0.75 ns read 1.1 to 1.2 LSB long at ss.
   A dummy copy of the old inverter, with its output left open, now loads run as before.

Clear too short for the stage 6 sampler at ff
   A clear of 0.22 ns at ff (0.6 um pfet) ended before the stage 6 sampler's return to rest had
   reached bit 0, so bit 0 counted it after the clear and the first trim window read 7 against 889.
   The 1.2 um pfet gives 0.47 ns at ff.

Logic
-----

TDC ring running while the DCO was off
   Before the restored codes were written, the DCO was off and the divider gave no edges, so each
   reference edge opened a TDC window that only the clear ended, and the ring ran for most of
   every period. The transistor loop took about 6.5 s of CPU a nanosecond there, against about
   1 s for the DCO and divider alone, and the first lock runs did not finish within an hour (tt).
   The logic now holds the divider and the phase detector in restart whenever the DCO is off.
   A restore now also solves its gains with the DCO off and starts it as the loop closes.

Reference monitor read a lost reference as the DCO started
   With the DCO started at loop closure, the monitor's divided-clock side compared reset or stale
   reference counts on its first edges and flagged a lost reference, so cal_err rose after a
   restore (logic bench, restore at N = 6 and 12). That side is now reset while the DCO is off and
   judges only from its fourth divided edge.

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
   pinned the fine code and wound up the integrator. The integrator was made to hold while the
   code was pinned (see Silent TRACK after the first lock for why that was undone).

Fast gear overshoot
   G = 0.30 with Ki/Kp = 1/8 overshoots by about 55% with 1.5 cycles of latency. It settles in
   about 15 cycles and was kept.

Search stopped short of the target tap (open in part)
   With the plan's register defaults (rho 2.3, h 15) the seed at N = 6 came four taps from the
   target at tt. The divided clock then drifted by more than one period in a window while the
   edge count stayed within the limits that switch to counting, so the folded phase gave small
   steps and four windows ended in cal_err (model, tt). The defaults now come from the block
   benches at tt, with h measured at the search's starting code of 128. A drift of one to three
   periods in a window is still read ambiguously by the search.

Filter past the reference period (open)
   A hand run of the stock OpenROAD flow on the first logic gave -38.6 ns of setup slack at the
   slow Liberty corner after clock tree synthesis, from the TDC read to the filter's code (F6).
   With the filter on the falling edge and Kp and Ki as three signed shifts it reached -25.9 ns,
   because the TDC decode and fold took about 15 ns after the falling edge and folded with a trim
   count held on the rising edge. With the window and phase decoded before the falling edge it
   reached -12.8 ns, and -12.6 ns once routed (RTL of 94fe194). The filter's sums still took about
   31 ns at the slow corner, and the search's phase-to-tap logic missed its half period by as
   much. Registered search sums, one carry-save sum a filter candidate with a prefix adder and a
   radix-4 divider brought the routed slack to -2.0 ns (9c20cac), and the TDC fold formed side by
   side to -1.6 ns (ab0782d, signoff sim run of ``logic_flow``). The flow's mapper is given no
   delay target, so sums that the RTL leaves to it come out as full-adder chains of about 1 ns a
   cell at ss, and the filter's path to the fine lines also loses the clock tree's 2.8 ns against
   the retime register at the boundary.

G centred where the fine steps are not
   With the slow gear at G = 0.19 the model's least bandwidth at tt would fall to 1.92 MHz, from
   the loop at N = 11 locking across a fine step of 0.76 of the mean (worked from the locked codes
   of the sign-off run of 7fb16bc). The centre stays at G = 0.20 until the fine bank's single-code
   steps lie within 0.9 to 1.1 of the mean.

Trim count merged with a write
   TRIM_LO and TRIM_HI written on consecutive cycles left 667 for 638, because each write merged
   with a trim count that updated a cycle later. The count now lives in one register whose bytes
   each write changes on the edge that samples it. The trim step then loaded the measured count on
   the 11th ref_clk edge after release, so a restore burst whose CTRL write fell after the 10th
   lost its written count (RTL bench, first write on the 4th to 6th edge). The load now waits while
   the port writes, on that edge or the one before.

Window decided across a lost reference
   A search window whose last cycle fell on the second edge after the reference returned used a
   phase read across the gap, before the loss was acknowledged, and moved the tap from 16 to 17
   on a drift of -682 (RTL bench). Such a window's decision is now undone and the window runs
   again. A loss inside a window's restart cycle is still not seen, since the divider is held and
   the monitor counts no divided edges, and the window simply starts after the gap.

Search windows read a cycle late
   In the search a reference-first TDC window longer than about half a period closes after the
   falling-edge read, so one window is read twice and one of the eight differences is lost. At
   N = 12 and four of eight start phases the first window read 7/8 of its drift, tap 5 was
   accepted at 0.496 of a tap step, and the fine-gain ramp gave GAIN 109 against the model's 125
   (logic bench, model at tt). Reading on the rising edge would sample the hold register just as
   windows closed by the reference edge update it, so the sequencer instead reads one more cycle
   for each exact repeat of a long reference-first reading (at most three), while divided edges
   are still counted over the first eight cycles. Those starts now end at tap 4 with GAIN 124 to
   125.

Search alternated at the band midpoint
   A target exactly halfway between two tap centres reads abs(E) >= U/2 at both taps, because U
   comes from the RHO register default (about 74.9 ps a cell) while the model's tap step is about
   2.8% larger. The search moved back and forth and raised cal_err after four windows at N = 6, 9
   and 12 (logic bench). Accepting a tap at up to 0.6 U would break the nearest-tap rule and put
   the fine code near the levels at which tracking moves the tap, so a window that would move
   one step straight back to the previous tap now ends the search at whichever of the two read
   the smaller abs(E). The midpoint targets lock after two windows.

Lost reference judged from the wrong edge
   The logic bench read a lost reference in lock as dropping the flag five divided periods after
   the first missing edge (100.3 ns), against four. The case stops the reference at 3.1 us, and
   the edge placed exactly there is still sent, but is recorded a picosecond later, so the judge
   took the edge before it as the last one and the first missing edge a period early. The judge
   now takes the last edge recorded before the reference returns, and the flag falls 80.3 ns
   (four periods and the logic's output delay) after the first missing edge.

cal_err held after a recovered loss in the search
   A reference lost for 0.4 us during the search restarted the window and the loop locked 2.08 us
   after release, but cal_err rose with the no-reference cause and held until reset, so the flag
   reported a calibration that succeeded as failed (logic bench). A loss in a search or fine-gain
   window, or while the gains are solved, now leaves cal_err as it was, and an undone window
   restores the cal_err and CAUSE saved at its start. A loss at closure or in tracking still sets
   the no-reference cause.

A 5% reference step relocked only after 7 us
   In the model a 5% step peaked at 4.4 to 4.5 ns against the fold at 10 ns, so no slip was
   counted, the lock flag fell, and in the slow gear it rose again only 7.09 us after the step at
   N = 12 (logic bench). A search would move an SoC clock by whole taps, so the loop now runs the
   fast gear again for 40 cycles whenever lock falls, and such steps relock by tracking in 63 to
   83 cycles.

A 5% step at N = 6 moves the tap one step too far (open)
   At N = 6 the +5% and -5% steps end at taps 13 and 16, where the model's fine range puts the
   target at taps 14 and 15 (logic bench). The code pins at the end of tap 15 while the slow gear
   is still running, the phase grows to 6.69 and 5.08 ns, and the fast gear's swing carries the
   integrator past the next tap's step threshold. The threshold and the codes per step are to be
   reworked with the retimed tap steps.

Silent TRACK after the first lock
   With the integrator held while the code was pinned, a -5% step at N = 6 swept the fine code from
   0 to 255 with the tap stuck at 15 for 20 us, and with the plant's gain raised four times after
   lock the RTL stayed in TRACK for 954 and 1245 cycles with lock and cal_err both low, because the
   TRACK timeout was armed only before the first lock. The integrator now stops only at its own
   range, so a pinned code runs the level to a tap step, a wrap of the folded phase counts as a
   slip, and the timeout counts cycles without lock since the closure or the last fall of lock.

No-reference timeout raced the first reference edge
   The divided-clock count was stopped by a two-edge hand-over of the released reset, so a
   reference that started just before the 29th divided edge raised cal_err (CAUSE 0x40) from the
   27th (RTL bench). The first reference edge now clears the count asynchronously.

Reference lost before the first search went unseen
   A reference that stopped after the hand-over and before the first search window left the DCO
   off and cal_err low, because the count stopped at the hand-over. The DCO now keeps its longest
   tap and N = 8 until the sequencer first restarts the divider, and the count restarts at every
   change of a Gray count of reference edges until then.

Reset test blind to an unreset DCO enable
   The reset test started its clocks in the same time step as the reset, so an unknown state fell
   to a default branch that cleared the enable, and a copy with the enable's reset removed counted
   no unknown output. The clocks now start 500 ps after reset is asserted, and that copy is a
   planted fault that must fail the test.

Lock held through a phase oscillation (open)
   Lock falls after four consecutive readings past 1.5 ns. In an RTL bench run of an intermediate
   commit of the timing restructure, with the plant's fine gain raised four times after lock at
   N = 6, the phase swung about +/-195 half steps in an eight-cycle oscillation, three readings
   past the limit and one inside, and the flag held for 25 us. The case passes on the final RTL by
   its trajectory, so the rule is still to be mended.

Model
-----

Linear fine law did not fit the bank
   The model's law gave every fine code one step, but the bank's units and binary bits have their
   own weights, so the law missed the table by 3.4 ps. dco.va now adds each fine line's own weight,
   fitted from the table. The fit's bound of a quarter step still failed against the bench's period
   scatter of about one step (1 ps at tt), so the bound is two steps and the residual is kept in
   the parameters.

Fine bank of copies of one cell
   The fine bank is 255 copies of one one-code cell. A cell is a minimum standard-threshold switch
   on the bank node, whose channel and source junction are the load, and a minimum pfet that holds
   the source of an off cell at vdd. Bits fb0 to fb4 switch 1, 2, 4, 8 and 16 copies and each
   thermometer unit 32. Every line enters the bank through one minimum inverter, so the retime
   register drives 2.20 fF a line, and then through one minimum inverter a cell, so every switch
   gate sees the same driver whatever its line's copy count. The bank driver is 4.5/6.75 um. The
   bank has 72 device lines and the loop deck 1,550.

   An earlier bank of copies of one two-code cell (an lvt switch and an lvt channel load, bit 0
   the cell without its load) held every single step within 0.943 to 1.085 of the mean at tt,
   0.945 to 1.064 at ss and 0.899 to 1.099 at ff (DCO bench, schematic). The law then gave all
   seven units one weight and missed its table by more than two fine steps at every corner (2.38
   against 2.31 ps at tt), and its 71 device lines put the loop deck over the bound of 1,500 then
   in force, so it was set aside. The law now has a weight for each unit and bit. On the way to
   that bank, copies driven straight from the code lines read -1.6 ps from 31 to 32 at tt (a line
   of 16 gates moved further with the ring than a line of one), a pfet gate-capacitor load
   weighed 0.92 to 1.02 of bit 0 from ss to ff, a pfet switch conducted above about 1 V only,
   clearing devices on its off cells did not help, and one minimum inverter a line took about
   1 ns to switch a unit at ss.

   The present bank on the DCO bench and the fit, from the schematic (development blocks runs of
   1a65279, ``rangecount.bench blocks``):

   ====================================  ============  ============  ============
   Figure                                tt_027C_1v80  ss_125C_1v71  ff_n40C_1v89
   ====================================  ============  ============  ============
   Largest single step over the mean     1.025         1.059         1.042
   Smallest single step over the mean    0.976         0.954         0.974
   Mean step (dt_fine_ps)                1.06 ps       1.24 ps       0.86 ps
   Cell delay (t_cell_ps)                76.5 ps       102.9 ps      58.2 ps
   Fine span over the coarse step        1.75          1.50          1.88
   Lowest and highest frequency          213, 1117     160, 813      280, 1510
   Least band overlap                    0.46          0.37          0.49
   Fit residual (bound)                  0.58 (2.12)   1.11 (2.50)   0.64 (1.73)
   ====================================  ============  ============  ============

   A single step still falls across the code, by about 5% at tt, 7% at ff and 10% at ss, because
   a code's weight falls with the bank's load. The binary bits carry that into the law's residual.
   In the same runs the model fitted to this bank meets its loop figures at every corner: the
   least bandwidth is 2.73, 2.15 and 2.69 MHz and the greatest 3.44, 3.53 and 3.55 MHz at tt, ss
   and ff, peaking is at most 0.70 dB, the worst cold start locks in 2.69 us, and no cold start or
   reference step fails (model).

Fine bank within the device budget
   Under the earlier bound of 1,500 devices the bank had 12 to 22 device lines, and none matched
   its copies (DCO bench, schematic, tt at tap 3 unless stated). A MOS load whose node is switched
   to ground floats with the bank node while off (steps -12.4 to 2.9 times the mean). One bare
   switch a code behind one kit buffer a line left a unit about 27% lighter than its copies,
   because a line of 32 gates moves with the ring far more than a line of one (carries down to
   -11.1), and MIM capacitors that decoupled the gates mended it (0.63 to 1.10) only by slowing
   the lines past the bench's settling. A 1 um MIM a code switched to ground curved the period
   with the code (best 0.69 to 1.37 across the corners), and a MIM behind a series switch coupled
   the line to the switch channel again (0.92 to 1.47). Line drivers sized with each line's copy
   count, placed in the retime register's output stage, held 0.917 to 1.10001 but raised the
   register's clock-to-q from 223 to 571 ps at tt and 811 ps at ss. The drivers now sit inside the
   bank behind a minimum inverter, so the register and its clock-to-q are as before (223.3 ps at
   tt, 281.4 ps at ss, 158.9 ps at ff in the development blocks runs of 1a65279), and the bound is
   the plan's 2,000 devices.

Period law missed the shortest ring at ss
   The law's cubic in the tap missed the shortest ring at ss by 7.4 ps when fitted through taps 0
   to 12, and the fine span falls from 374 ps at tap 1 to 366 to 368 ps from tap 3 on, which a
   linear tap scaling of the fine load cannot follow, so the fit missed the table by 9.3 ps and
   no model ran at ss. The law is now fitted and judged on the taps in use, found from the
   table's band edges, with a quadratic term in the fine load's tap scaling (tapfine2); the ss
   residual is 2.0 ps against a bound of 2.6 ps (development run).

Stale model build
   After the law gained its unit weights, a dco.va compiled before the change took them with
   ngspice's "unrecognized parameter - ignored" warning and ran on its defaults. Model runs now
   fail on that warning.

DCO bench sweep on the time grid
   At a 10 ps step a period moved by 0.3 ps with the phase of the time grid, a quarter of a fine
   step. The fine sweep runs at a 3 ps step, 1.65 periods a window after a 5 ns warm-up, and its
   rows enter the fit mapped onto the 10 ps table at codes 0 and 255. 100 ohm line sources
   stalled a code change ("Timestep too small"); they are 1 kohm.

Time step collapsed at a code change at ss
   The sweep at ss stopped on "Timestep too small" at a code change in sign-off runs, once after
   its retry with the changes moved by 1.3 ps. A development deck at ss reproduced it at a bit 0
   change with the ring on tap 3 (trouble reported at a line source's branch with KLU and at a
   ring node of a powered-off cell with the sparse solver). Gear integration, the sparse solver and
   rshunt=1e12 each failed at the same time point, and moving that change by 1.3 ps passed it, so
   the time grid and not the circuit decides it. With cshunt=1e-18 (1 aF on every node) the deck
   passed, and the period moved by 0.01% on average against the moved run, so every DCO bench
   deck uses it. A collapse is still run again twice, moved by 1.3 and 2.9 ps, and the runner's
   error names the line of the log that stopped it.

Tools and benches
-----------------

Mismatch draws outside signoff
   A mismatch sample's band table, run again by hand with that sample's own header, read tap 4 at
   code 0 as 1436.1 ps against 1445.1 ps in signoff's run. signoff points ngspice at its own
   .spiceinit (``SPICE_USERINIT_DIR``, with ``ngbehavior=hsa``), and without that init the same
   seed gives another draw; with mismatch off both give the same periods. With the init, two
   different decks of one sample agree within 0.6 ps at the same codes, while samples differ by 1
   to 2 ps. The mismatch bench is therefore run through ``signoff sim`` only.

Transistor lock run too long for CI
   With the TDC ring stopped while the DCO is off, the lock run costs about 0.8 s of CPU a
   simulated nanosecond before the loop closes and about 4 s after, where the DCO's edges hold
   the time step near 9 ps (tt). Closure comes about 18 cycles after reset, and the flag needs 32
   settled cycles after the loop has pulled in, so a whole run is about 80 cycles and 90 minutes
   of CPU, which with the benches' preparation does not fit CI's 120 minutes. A 24-cycle closure
   run in its place ended inside the fast gear and showed the gear's designed overshoot, not a
   settled loop. Sign-off now makes the specification's two runs (settling, and ten held cycles
   on transistors alone) and a separate step run; the whole run is ``make lock-whole``. A
   development run with reltol 2e-3 and bypass did not lock in 82 cycles, with the old TDC's dead
   zone leaving the loop little signal within about 150 ps.

Faster loop settings moved the DCO period
   ngspice cuts trtol from 7 to 1 in a deck with XSPICE devices, so the loop deck takes about
   two and a half times the time steps of the same DCO without them. A 60 ns run of the DCO,
   divider and load at tap 4, code 187 (tt) gave a period of 1.675 ns at trtol 1, 1.692 ns with
   reltol 2e-3 and bypass, and 1.711 ns at trtol 7 with the loop's 33 ps step limit. The step
   limit, not the solver, moved it: a DCO deck at tap 4 (codes 0, 128 and 255) and tap 12 (code
   128) with trtol 1 and the held run's 8.3 ps limit gives the DCO bench's periods within 0.11%
   with SPARSE, with KLU, with device bypass and with both, and a 33 ps limit moves them by 0.33
   to 0.79%. On the held deck (tt), KLU took the CPU a time step from about 55 to 35 ms with the
   DCO running and from 39 to 33 ms before it starts; device bypass saved about 20% more before
   the DCO starts and nothing measurable after. The held, step and latency runs use both, at
   reltol 1e-3.

Setup of the held deck at the ring's step
   ngspice keeps one step limit for a whole run, so with the DCO off the register writes and the
   gain solve at a 50 MHz reference still stepped at the 8.3 ps that the ring needs, and took half
   the time points of a short run. The reference runs at 400 MHz with 0.4 ns edges until one
   period before the DCO starts, and every run checks that the DCO started and the divider was
   released on the expected edges. The DCO-off part fell from 129 to 66 ns of simulated time.

Held run's figures lost to a rounded stop time
   The held deck gives ngspice its stop time to five digits, and the check of the waves' end
   compared it with the unrounded time, so in the sign-off run of 4af7916 the finished held run
   (3.3903e-07 s) was rejected and loop.lock was not printed. The check now takes the stop time as
   the deck writes it; the same waves, measured again, give 0 count errors and 0 sign errors.

Held run corrected the wrong way with the old TDC
   In the first held run at tt, real errors of +15 to +30 ps read as zero stages with the lag
   flag, and the -261 ps step read as -3 stages, so the code returned to its value before the step
   within three cycles and five of six cycles after the step failed the sign check. The cause was
   the TDC's dead zone and short reads (above), which the repaired TDC removes.

Settling level past ngspice's port limit
   The first settling level had 107 ports, and every pfet in it stayed off: ngspice put the
   corner header's .param vdd in place of the port vdd, which stood past the hundredth port. The
   tap lines' boundary cells moved to a subcircuit of their own, and the generator refuses a level
   of over 100 ports.

Settling run slower than planned
   The settling run takes about 56 minutes of CPU a corner (tt and ff), not the few minutes the
   plan expected of a behavioural ring: every DCO edge still crosses outbuf and the clock-tree
   load at 10 to 20 ps steps, the TDC's 478 transistors are half of those evaluated at every time
   point, and about 30% of the attempted points are rejected. Without the load a short run took a
   third less CPU. Sign-off therefore runs the settling run beside the held and step runs, all
   from the model's codes, and only at tt.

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

Transistor runs refused the enable's power-up pulse
   Once rst_n alone ran the DCO until the first reference edges, the enable rose twice in the held,
   step and latency runs (at reset release and at closure), and their start check, written for
   one rise, stopped all three, so loop.lock could not be formed (development loop run at tt; the
   settling run locked 52 cycles after closure). The check then allowed one pulse that ends on the
   fast reference before the DCO starts at 50 MHz.

Held run refused a DCO that ran from reset to the restore
   Once the DCO kept its longest tap from the release of rst_n until the sequencer first restarts
   the divider (so that a reference lost before the first search is timed), the enable rose once on
   the fast reference and stayed high through the restore. The held run's start check still
   expected the power-up pulse to end on the fast reference, so the held run at ss gave no figures
   in ``.ci/run`` of 792f6b8, which was stopped there. The check now expects one rise before the
   50 MHz reference and no fall before the divider's release.

Icarus 12 aborted the reset test
   The reset testbench first held the TDC reading with ``fork ... join_none`` inside an automatic
   task, on which Debian's Icarus 12.0 aborts (an assertion in vthread.cc) after two samples,
   while 13.0 runs it. CI installs 12.0, so the hold now uses delayed nonblocking assignments,
   which give the same output in both.

Lock flag timed on ring edges
   The RTL bench sampled lock on ring edges, up to one ring period after it fell on a divided edge,
   and read 83.2 ns against the 81 ns limit for a lost reference. It now times the fall itself
   (80.0 ns).

A fault that changed nothing
   Leaving out only the integrator's clear on a new N changes nothing, because the seed step loads
   code 128 again before the search. The planted logic fault keeps the integrator, the tap and the
   gains in tracking when a new valid ratio arrives, which the logic bench's ratio change catches.

Ring noise bench
----------------

Kicks landed on the wrong phase
   The first ISF run placed each kick at its phase from time zero rather than from the reference
   edge, and wrote the kick times with six digits, which at 124 ns rounds to 10 ps. Kicks meant
   for a node's edge met its level instead, and the shifts read 0.01 to 0.06 ps of either sign
   (development run, tt). Kicks are now placed from the reference edge and written to 12 digits,
   and at the rising edge of an inner cell node 0.2 fC moves the edges by about 1.6 ps.

Linearity compared at different phases
   The run at twice the charge met each node at another phase than the ISF run's kick had, because
   the kicks before it had moved the ring by other amounts. On fast edges h then differed by 22 to
   25% between the two runs (development runs at tt, at the first cell's input and an inner cell's
   mid node), which read as a nonlinear kick. Each doubled kick is now moved by the shifts that the
   doubled kicks before it are expected to leave. The phases then agree within 0.42 ps and h within
   2.8% (development run at tt).

Noise of the tap node read from too few devices
   The first .noise deck read only the devices channel-connected to each node, which held 78% of
   the tap node's noise at 600 MHz. The rest came from the select devices of the active tap
   gate, whose noise on sel and selb reaches the tap node through the gate capacitance. Every
   device within three nodes of the held node is now read, and the bench fails if those hold less
   than 98% of ngspice's total at any frequency of any bias point.

Kicks too small for the time step on the larger bank
   With the bank of larger cells the lock code at ff moved to tap 7, code 158, and the blocks
   bench failed its linearity check twice (development signoff sim runs of ad2c761 and 593da4d,
   ff, schematic). A 0.2 fC kick on m0, which now drives the 14/21 um bank driver, moved the
   edges by about 0.1 ps against an edge fit residual of 0.03 to 0.07 ps, so h moved by 41.6% at
   twice the charge. With 2 fC on m0, an inner cell node (c4) read 14.1%, and with 0.1 fC on the
   cell nodes the first cell read 15.6%, which showed that the shifts wandered with the time step,
   not with the charge. The kicked transients now run at a 2 ps step with 0.2 fC on the cell
   nodes and 2 fC on m0 and the bank node, and h moves by 3.1% at most at tt, ss and ff
   (development runs of the ring noise alone at the lock codes of the blocks bench). Each corner's
   ring noise takes about 1,220 s of CPU in place of about 950 s.
