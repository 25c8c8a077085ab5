.. ------------------------------------------------------------------------------
.. boost_transient.rst    boost transient of the bootstrap switch
.. ------------------------------------------------------------------------------

=======================================
Boost transient of the bootstrap switch
=======================================

1 Setup
=======

The testbench benches/boost.sp drives the schematic netlist of ``bootstrap_switch``
(build/netlist/bootstrap_switch.spice, from xschem/bootstrap_switch.sch at commit 3682ef5) with ideal
sources only: ``vdd`` at 3.3 V, a 4 pF capacitor on ``vout``, and the three phases at 2 MS/s. ``trk`` is
high for 250 ns of each 500 ns period with 0.2 ns edges. ``hld`` falls with the rising edge of ``trk`` and
rises 2 ns after its falling edge, and ``hldd`` follows ``hld`` 0.5 ns late at its rising edge. Cb starts
discharged, the gate and ``casc`` at ``vss`` and the p-well ``pwsw`` at ``vout``, and the run opens with a
whole hold phase, as the clock generator will release track. It then tracks 0.3 V (250 to 500 ns), steps
``vin`` to 3.0 V in 1 ns in the middle of the next hold (625 ns), tracks 3.0 V (750 to 1000 ns), ends that
track at 3.0 V, steps back to 0.3 V in hold (1125 ns), tracks 0.3 V (1250 to 1500 ns) and stops at
1600 ns.

The terminal-pair checker (``python -m brosize.terminal_pairs``) reads every sg13_hv device and its four
nets from the deck as simulated and checks all six pairs against limits read from the kit: the HV maximum
of 3.3 V from the process specification, and the SOA block of the model cards (3.0 V on the gate pairs and
drain to source, 1.6 V on the junction pairs). ``margin_mv`` is the binding figure, 3300 mV less the
highest level that any pair holds for a whole nanosecond. ``peak_margin_mv`` takes the instant peak
instead, and ``model_card_margin_mv`` compares the instant peak of each pair with its SOA value.

The initial conditions of the gate, ``casc`` and ``pwsw`` were added after a first run of the same day, in
which the initial operating point left ``pwsw`` at -5.6 V and the gate at -0.69 V for about 2 ns. Those
instants set the tt peak and model-card figures and a 0.69 V excess on the gate pairs of Mpb, Ms and Mpu,
and no circuit reaches them, because the first hold holds all three nodes.

2 Figures per corner
====================

Every figure in this document comes from one run of ``make boost`` on 2026-12-24 (cell netlist md5
8053e0a5552a, schematic commit 3682ef5, bench commit 3fdc202), with each corner in its own folder
build/boost/CORNER/ and the collected output in build/boost/report.txt. VGS is read 5 ns before the end of
a track. Device names are those of the schematic (the checker prints M1 as x1.xm1). The bottom-plate shift
is the move of ``bot`` between the start of the falling gate edge and the turn-off of M1.

.. table:: Figures of make boost, 2026-12-24

   ============================== ================== ================== ==================
   Figure                         tt                 ss_hot             ff_cold
   ============================== ================== ================== ==================
   models                         mos_tt, cap_typ    mos_ss, cap_wcs    mos_ff, cap_bcs
   temperature                    27 C               85 C               0 C
   VGS at 0.3 V, first track      3.147 V            3.166 V            3.124 V
   VGS at 3.0 V, second track     3.100 V            3.124 V            3.071 V
   VGS at 0.3 V, third track      3.146 V            3.165 V            3.123 V
   peak gate voltage              6.102 V            6.126 V            6.072 V
   bottom-plate shift at 0.3 V    -0.357 V           -0.338 V           -0.372 V
   bottom-plate shift at 3.0 V    -0.247 V           -0.223 V           -0.256 V
   margin_mv                      -2264.0            -2310.2            -2208.5
   worst pair, held for 1 ns      M1 gd, 5.564 V     M1 gd, 5.610 V     M1 gd, 5.508 V
   peak_margin_mv                 -2353.7            -2371.1            -2324.8
   worst pair, instant            M1 gd, 5.654 V     M1 gd, 5.671 V     M1 gd, 5.625 V
   model_card_margin_mv           -3536.2            -3591.7            -3464.5
   worst pair, model card         Ms db, 5.136 V     Ms db, 5.192 V     Ms db, 5.065 V
   ============================== ================== ================== ==================

The worst pair for both HV readings is the gate to drain (``vout``) of M1 at the start of the track that
follows the up-step, near 751 ns. The worst model-card pair is the drain junction of Ms at the
track-to-hold edge at 3.0 V (1002.5 ns), which is beyond 3.3 V for less than 1 ns.

3 Pairs beyond 3.3 V for more than 1 ns
========================================

The checker lists every run of a pair beyond 3.3 V that lasts more than 1 ns, with its peak. A run counts
any excess, however small, so a short spike on a tail just above the limit is listed with the length of
the tail. The table below gives every event whose peak is more than 1 mV above the limit. Each cell reads
longest run / peak excess in mV, and a dash marks a corner where the event has no such run.

.. table:: Pairs beyond the limit for more than 1 ns with more than 1 mV of excess

   ===================== ============================= ================== ================== ==================
   Event                 Pairs                         tt                 ss_hot             ff_cold
   ===================== ============================= ================== ================== ==================
   start of track 2      M1 gd                         33.6 ns / 2354     44.9 ns / 2371     26.9 ns / 2325
   start of track 2      M1 gb, Mwk gd, Mwk gb         16.5 ns / 1793     21.9 ns / 1818     13.5 ns / 1746
   start of track 2      Md gd, ds, db, Mk gd          \-                 1.4 ns / 3.2       \-
   wake-up hold          Mpt gd                        39.0 ns / 20.7     60.0 ns / 21.5     26.4 ns / 19.9
   wake-up hold          Mpb gd, Ms gd, Mpu gd         36.7 ns / 17.3     56.5 ns / 17.3     24.5 ns / 17.2
   start of each hold    Md ds, Md db                  1.8 ns / 0.6       2.0 ns / 79.5      1.6 ns / 0.6
   down-step in hold     Mpb gd, Ms gd, Mpu gd, gs,    4.8 ns / 7.2       6.2 ns / 9.1       4.1 ns / 6.2
                         gb, Mc gd
   down-step in hold     Ms ds, Ms db                  22.8 ns / 6.9      33.5 ns / 8.6      16.5 ns / 6.0
   down-step in hold     Mc gs, gb, Md gd, Mk gd,      5.3 ns / 3.6       6.8 ns / 4.5       4.4 ns / 3.1
                         ds, db
   ===================== ============================= ================== ================== ==================

Below 1 mV, further runs of up to 39 ns are listed after each track (Mpt, Mpb, Ms and Mpu from gate to
drain, up to 0.5 mV), at the start of each hold (Md and Mk, up to 0.7 mV) and after the down-step (Mp,
Mw3, Mqp, Mqn, Mpb, Mpt and Mb, up to 0.8 mV). Pairs between nodes that transistors hold at ``vdd`` and
``vss`` can read a fraction of a microvolt above 3.3 V for tens of nanoseconds.

4 Findings
==========

4.1 Start of track after the up-step
------------------------------------

At the start of the track that follows the up-step, the gate rises to ``vin + VGS``, about 6.1 V, while
``vout`` still holds 0.3 V. M1 then has 5.6 V from gate to drain, and the pair stays beyond 3.3 V for
34 ns at tt and 45 ns at ss_hot. The p-well ``pwsw`` follows ``vout`` through Mw2 at first, so the gate to
bulk of M1 and the gate to drain and bulk of Mwk see 5.1 V until ``vin - vout`` drops below the selector's
threshold. This is the hazard that the plan and the design notes leave to the classic cell, and the
figures agree with the estimate there (about 5.7 V and some 40 ns). It alone sets ``margin_mv``.

4.2 Coupling at wake-up and at the down-step
--------------------------------------------

At wake-up ``pg`` rises up to 21 mV above ``vdd`` and stays above it for 26 to 60 ns while the top plate
charges from 0 V. ``pg`` drives the gates of Ms and Mqp, whose source and bulk are the top plate, so the
rise of the top plate couples into it faster than Mpu returns it to ``vdd``. At the down-step in hold,
the 2.7 V fall of ``vin`` in 1 ns pulls the gate to -7 mV and ``casc`` to -4 mV at tt through the
capacitance of M1 and Mbin, while Mc and Md hold the gate low. Every pair from the gate or ``casc`` to a
node at ``vdd`` then exceeds 3.3 V by up to 9 mV for 4 to 7 ns, and Ms from the top plate to the gate
stays just above the limit for up to 34 ns.

4.3 The cascode node at the start of hold
-----------------------------------------

At ss_hot ``casc`` rises to 3.38 V at the start of every hold (peak at 502.27 ns, during the rising edge
of ``hld``), and the run above 3.3 V lasts about 2 ns. The rising edge of ``hld`` probably couples into
``casc`` through the gate-drain capacitance of Md and Mk before Md, slowest at ss_hot, pulls the node
down. Md then has 3.38 V from drain to source and bulk. At tt and ff_cold the same spike stays within
1 mV of the limit.
