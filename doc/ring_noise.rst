Ring phase noise and random jitter
==================================

ngspice has no periodic noise analysis, and its devices are silent in transient, so the ring's
phase noise is formed from two simulations of the DCO level on transistors: the impulse
sensitivity function (ISF) from small charge kicks in one transient, and the noise of every node
from .noise at bias points taken from that transient over one cycle. The blocks bench runs this
at every corner at the DCO setting of the model's lock at N = 12 (the tap and fine code of the
cold start from zero phase), and forms rj_ps from the result. rj_ps is an estimate from simulated
sensitivities and device noise, made through the linear loop. It is not measured on a noisy
transient.

The DCO level is driven as in the DCO bench: the code lines and the enable through kit buffers
from 1 kohm sources, the prescaler input on ck_div and the outbuf input on ck_out as loads. The
DCO has a supply of its own, which gives dco_power_mw, averaged over whole cycles before the
first kick. The project's subcircuits are flattened one level per instance, so that the kicks
and the holds can reach the nodes inside the head and the cells.

Node kinds
----------

Every node of the active ring is one of the kinds below. One inner cell stands for every inner
cell. The last cell of the ring drives the tap node through its tap gate, so its nodes are kinds
of their own.

.. list-table::
   :header-rows: 1

   * - Kind
     - Node
     - Nodes it stands for
   * - tap, nand, m0, bank, m1
     - the tap node and the head's nodes up to the second fixed cell
     - 1 each
   * - first
     - the head's output into cell 0
     - 1
   * - mid, out
     - an inner cell's two nodes
     - the tap number each
   * - last_mid, last_out
     - the last cell's two nodes
     - 1 each

Impulse sensitivity
-------------------

After a 12 ns warm-up and six reference periods, each kind takes five kicks: at the 50% crossing
of its rising and its falling edge, half a 20 to 80% time ahead of each, and on its high level.
A kick is a 6 ps trapezoid of 0.2 fC from an ideal current source, and 2 fC on the bank node, which
carries the fine loads, and on m0, which drives the bank driver's gates. The 50 kicks are about four periods apart in one transient at a 2 ps step. The
crossings of every active node, both senses, are fitted with one period and one offset between
each pair of kicks, counting edges from 1.5 periods after a kick. A kick's h is
-2 pi (offset step) / (period x charge) in rad/C, at the phase where the kick met the moved ring.

Between the kicks, h of a kind follows the slew of its own rising and falling edges, moved
earlier by a share of the edge's 20 to 80% time, with an amplitude for each edge. The share and
the amplitudes are fitted to the kind's five kicks, and the residual is printed. A second
transient repeats each kind's rising-edge kick at twice the charge, placed so that it meets the
ring at the same phase. The bench fails if h moves by more than 10% of the kind's largest h.

Noise sources
-------------

For each kind, .noise runs at 24 phases spread over the cycle and 8 across each of its own edges.
At each phase every active node is held at its transient voltage through a 1 ohm resistor with
``noisy=0``, so the output v(node) is the node's short-circuit noise current in A/sqrt(Hz). The
bench checks first that such a hold adds no noise of its own: a 1 kohm source read through it
must give sqrt(4kT/1 kohm) x 1 ohm within 2%. The static lines and the enable are ideal sources
in these decks. Every kit device within three nodes of the held node is read, and the bench
fails if they hold less than 98% of ngspice's total at any frequency. The runs use the default
solver.

The frequencies run by decades from f0 / 10^5 to f0. The white density of each device is its
total at f0, which holds thermal and shot noise and the flicker tail there. The flicker density
is the models' own 1/f generator at f0 / 1000, with the exponent taken from the flicker totals at
f0 / 10^5 and f0 / 1000. The devices are grouped as ring cells, head, fine bank and header
switches, and L at 1 MHz is printed for each group alone.

Combination
-----------

Each device at each node kind is a source of its own, uncorrelated with the others, and a kind
adds the power of every node it stands for. With means taken over the cycle,

    S_phi(f) = sum [ mean(h^2 S_w) + mean(h sqrt(S_f))^2 / f^e ] / (2 pi f)^2,  L(f) = S_phi / 2,

where S_f / f^e is the flicker density. ring_flicker_corner_khz is the offset where the two parts
are equal. The noise current that the tap gate drives between the tap node and the last cell's
output is counted at both nodes as if uncorrelated.

Budget
------

rj_ps is the root sum of four terms, each integrated from 10 kHz to 25 MHz at 600 MHz through
the z-domain loop with the gains that the logic sets from its calibrated GAIN at N = 12 (slow
gear) and K = GAIN / 256.

.. list-table::
   :header-rows: 1

   * - Term
     - Source
     - Enters at
     - Transfer
   * - rj_tdc_ps
     - mid-riser quantisation, LSB^2 / 12 a reference cycle, at the corner's tdc_lsb_ps
     - phase detector
     - closed loop
   * - rj_ring_ps
     - the ring's L(f) table
     - DCO
     - error transfer
   * - rj_fine_ps
     - the fine code's first-order shaped fraction: white time error of (N dt_fine)^2 / 12 a
       reference cycle, dt_fine the fitted law's step at the lock code
     - DCO
     - error transfer
   * - rj_refdiv_ps
     - refbuf and divider: the ring's own white time-error diffusion applied to refbuf_delay_ns
       plus div_delay_ps, as gates of the same kit at similar edge rates
     - phase detector
     - closed loop

The reference path has no .noise of its own. Its term is the ring's jitter per unit of delay
over the two blocks' delays, and it is the smallest of the four at every corner run.

Printed figures
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ring_pn_1mhz_dbc
     - ring L at 1 MHz offset, dBc/Hz
   * - ring_flicker_corner_khz
     - offset where the 1/f^3 and 1/f^2 parts meet
   * - dco_power_mw
     - DCO supply power at the lock code, whole cycles
   * - rj_ps
     - random jitter estimate, ps rms
   * - rj_tdc_ps, rj_ring_ps, rj_fine_ps, rj_refdiv_ps
     - each term of the estimate

A note line gives the L(f) table, and further notes give the ISF fit, the linearity check, the
groups and the budget's inputs. The 40,000-cycle run of the loop model stays as a cross-check of
the linear loop for the TDC and ring terms, and rj_ps does not depend on it.

Limits of the estimate
----------------------

The bias points are quasi-static. Nodes that are not held (the cells' switched rails, the
NAND's stack node and the fine loads behind their switches) take their DC values at each bias,
not the lag they have in the transient. The flicker of a device is taken as fully correlated
over the cycle and uncorrelated between devices.

The ISF between kicks comes from the slew template, whose residual is printed, and the tap node
fits it worst (15 to 22%). A development run at tt kicked the inner cell's mid node and the tap
node at 16 more phases each, across both edges. Against those kicks the template's integral of
h^2 over an edge was 0.61 to 2.1 times the dense one: the mid node's falling edge is fast, and
its ISF starts with its input's edge, well ahead of its own, while the tap node's slow rise
holds a narrower ISF. With the dense kicks in place of the template for both kinds, L at 1 MHz
moved from -100.66 to -100.77 dBc/Hz and the flicker corner from 288 to 323 kHz.

What was run
------------

The blocks bench ran at the three corners in the sign-off run of c1083e9 (schematic, the bank of
copies of one cell of four times the minimum gate area). The tap and fine code are those of the
model's lock at N = 12.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - tap, fine code, GAIN
     - 4, 78, 101
     - 1, 111, 94
     - 7, 160, 106
   * - ring_pn_1mhz_dbc
     - -100.8
     - -97.8
     - -102.5
   * - ring_flicker_corner_khz
     - 240
     - 252
     - 224
   * - dco_power_mw
     - 0.951
     - 0.947
     - 1.378
   * - rj_ps
     - 6.53
     - 8.83
     - 5.73
   * - rj_tdc_ps, rj_ring_ps
     - 3.39, 4.22
     - 4.42, 5.93
     - 2.59, 3.48
   * - rj_fine_ps, rj_refdiv_ps
     - 3.64, 0.13
     - 4.83, 0.20
     - 3.76, 0.10
   * - largest change of h at twice the charge
     - 2.5%
     - 2.5%
     - 2.6%
   * - CPU of the ring noise bench
     - 1623 s
     - 1523 s
     - 1559 s

The ring cells' own devices set most of the ring's noise (L at 1 MHz of -101.9, -99.0 and
-103.8 dBc/Hz alone at tt, ss and ff, sign-off run of c1083e9), then the head, the header switches and the fine bank. The
template check against dense kicks above was made at tt on the first fine bank (revision
b1e5113) and has not been repeated on the bank of copies.
