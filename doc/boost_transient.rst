.. ------------------------------------------------------------------------------
.. boost_transient.rst    boost transient of the bootstrap switch
.. ------------------------------------------------------------------------------

=======================================
Boost transient of the bootstrap switch
=======================================

1 Setup
=======

The testbench benches/boost.sp drives the schematic netlist of ``bootstrap_switch``
(build/netlist/bootstrap_switch.spice, from xschem/bootstrap_switch.sch at commit 7e528e9) with ideal
sources only: ``vdd`` at 3.3 V, a 4 pF capacitor on ``vout``, and the four phases at 2 MS/s. Each
250 ns track window opens with ``pre``, which closes the pre-track transmission gate for 45 ns. ``trk``
rises 40 ns into the window and stays high to its end (210 ns), so the boost starts 40 ns after ``pre``
and ``pre`` falls 5 ns after the boost has started. ``hld`` falls with the rising edge of ``trk`` and rises
2 ns after its falling edge, and ``hldd`` follows ``hld`` 0.5 ns late at its rising edge. Every edge takes
0.2 ns. Cb starts discharged, the gate and ``casc`` at ``vss`` and the p-well ``pwsw`` at ``vout``, and
the run opens with a whole hold phase, as the clock generator will release track. It then tracks 0.3 V
(window 250 to 500 ns, boost from 290 ns), steps ``vin`` to 3.0 V in 1 ns in the middle of the next hold
(625 ns), tracks 3.0 V (window 750 to 1000 ns), ends that track at 3.0 V, steps back to 0.3 V in hold
(1125 ns), tracks 0.3 V (window 1250 to 1500 ns) and stops at 1600 ns.

The terminal-pair checker (``python -m brosize.terminal_pairs``) reads every sg13_hv device and its four
nets from the deck as simulated and checks all six pairs against limits read from the kit: the HV maximum
of 3.3 V from the process specification, and the SOA block of the model cards (3.0 V on the gate pairs and
drain to source, 1.6 V on the junction pairs). ``margin_mv`` is the binding figure, 3300 mV less the
highest level that any pair holds for a whole nanosecond. ``peak_margin_mv`` takes the instant peak
instead, and ``model_card_margin_mv`` compares the instant peak of each pair with its SOA value.

The initial conditions of the gate, ``casc`` and ``pwsw`` were added after a first run of 2026-12-24, in
which the initial operating point left ``pwsw`` at -5.6 V and the gate at -0.69 V for about 2 ns. No
circuit reaches those instants, because the first hold holds all three nodes.

2 Figures per corner
====================

Every figure in this document comes from one run of ``make boost`` on 2026-12-25 (cell netlist md5
d655bccd5e3a, schematic commit 7e528e9, bench commit 680c20c), with each corner in its own folder
build/boost/CORNER/ and the collected output in build/boost/report.txt. VGS is read 5 ns before the end of
a track. Device names are those of the schematic (the checker prints M1 as x1.xm1). The bottom-plate shift
is the move of ``bot`` between the start of the falling gate edge and the turn-off of M1.

.. table:: Figures of make boost, 2026-12-25

   ============================== ================== ================== ==================
   Figure                         tt                 ss_hot             ff_cold
   ============================== ================== ================== ==================
   models                         mos_tt, cap_typ    mos_ss, cap_wcs    mos_ff, cap_bcs
   temperature                    27 C               85 C               0 C
   VGS at 0.3 V, first track      3.149 V            3.168 V            3.126 V
   VGS at 3.0 V, second track     3.095 V            3.120 V            3.065 V
   VGS at 0.3 V, third track      3.149 V            3.168 V            3.126 V
   peak gate voltage              6.097 V            6.122 V            6.066 V
   bottom-plate shift at 0.3 V    -0.357 V           -0.337 V           -0.371 V
   bottom-plate shift at 3.0 V    -0.246 V           -0.223 V           -0.254 V
   margin_mv                      -4.063             -3.861             -4.525
   worst pair, held for 1 ns      Mpt gd, 3.304 V    Mpt gd, 3.304 V    Mpt gd, 3.305 V
   peak_margin_mv                 -1843.3            -1896.3            -1762.3
   worst pair, instant            Ms ds, 5.143 V     Ms ds, 5.196 V     Ms ds, 5.062 V
   model_card_margin_mv           -3543.3            -3596.3            -3462.3
   worst pair, model card         Ms db, 5.143 V     Ms db, 5.196 V     Ms db, 5.062 V
   ============================== ================== ================== ==================

The binding pair is the gate to drain of Mpt in the wake-up hold, where ``pg`` sits above ``vdd`` while Cb
charges. The instant and model-card peaks are Ms from the top plate to the gate and its drain junction at
the track-to-hold edge at 3.0 V (near 1002.6 ns), beyond 3.3 V for less than 1 ns. The same run on the
classic cell of commit 3682ef5 (``make boost``, 2026-12-24) read -2264.0, -2310.2 and -2208.5 mV, with
M1 from gate to drain at 5.56 V for 34 to 45 ns after the up-step.

3 Pairs beyond 3.3 V for more than 1 ns
========================================

The checker lists every run of a pair beyond 3.3 V that lasts more than 1 ns, with its peak. A run counts
any excess, however small, so a short spike on a tail just above the limit is listed with the length of
the tail, and a peak far above the limit can sit in a run whose level held for 1 ns is within a few
millivolts of it. The table below gives every event whose peak is more than 1 mV above the limit. Each
cell reads longest run / peak excess in mV, and a dash marks a corner where the event has no such run.

.. table:: Pairs beyond the limit for more than 1 ns with more than 1 mV of excess

   ===================== ============================= ================== ================== ==================
   Event                 Pairs                         tt                 ss_hot             ff_cold
   ===================== ============================= ================== ================== ==================
   wake-up hold          Mpt gd                        38.9 ns / 20.7     60.0 ns / 21.5     26.4 ns / 19.9
   wake-up hold          Mpb gd, Ms gd, Mpu gd         36.6 ns / 17.3     56.5 ns / 17.3     24.5 ns / 17.1
   boost start, pre on   Mtp gb, Mip ds, Mip db        4.5 ns / 87.3      4.7 ns / 113.1     4.5 ns / 67.4
   start of each hold    Md ds, Md db                  \-                 2.0 ns / 79.5      \-
   up-step in hold       Min gd, ds, db, Mip gd        1.1 ns / 1.4       1.1 ns / 1.9       1.1 ns / 1.2
   boost start, track 2  Md gd, ds, db, Mk gd          \-                 1.4 ns / 2.9       \-
   down-step in hold     Mpb gd, Ms gd, Mpu gd, gs,    4.5 ns / 6.0       5.7 ns / 7.6       3.8 ns / 5.2
                         gb, Mc gd
   down-step in hold     Ms ds, Ms db                  24.0 ns / 5.8      34.6 ns / 7.2      15.2 ns / 5.0
   down-step in hold     Mc gs, gb, Md gd, Mk gd,      4.9 ns / 3.0       6.3 ns / 3.8       4.1 ns / 2.6
                         ds, db
   pre-track, track 3    Mc gd, Mpu gs, gb             40.1 ns / 67.2     40.1 ns / 93.7     \-
   pre-track, track 3    Mpb gd, Ms gd, Mpu gd         40.0 ns / 49.4     40.0 ns / 52.6     \-
   pre-track, track 3    Mc gs, gb, Mk ds, db          40.1 ns / 62.9     40.1 ns / 78.1     \-
   pre-track, track 3    Mtp gb, Min gd, Mip gd, ds,   27.0 ns / 1.0      40.0 ns / 2.1      19.4 ns / 24.1
                         db
   ===================== ============================= ================== ================== ==================

M1, Mwk and Mw1 to Mw4 have no run beyond 3.3 V longer than 1 ns at any of the three corners. Below
1 mV, further runs are listed after each track (Mpt, Mpb, Ms and Mpu from gate to drain, up to 0.2 mV for
27 ns at tt), at the start of each hold (Md and Mk, up to 0.6 mV at tt) and at the start of the 3.0 V
track (Mpt, Mpb, Mqn and Mqp, a few microvolts). Pairs between nodes that transistors hold at ``vdd`` and
``vss`` read a fraction of a microvolt above 3.3 V for tens of nanoseconds.

4 Findings
==========

4.1 Start of track after the up-step
------------------------------------

The pre-track gate brings ``vout`` to the new input in the first 40 ns of the window, with M1's gate still
held at ``vss``, so the boost then starts with ``vout`` at ``vin``. M1 has left the list of runs beyond
3.3 V, where the classic cell held it from gate to drain at 5.56 V for 34 ns at tt and 45 ns at ss_hot.
The design notes (sections 1.1 and 3.4) give the timing of ``pre`` against the boost.

4.2 Coupling at wake-up and at the down-step
--------------------------------------------

At wake-up ``pg`` rises up to 21 mV above ``vdd`` and stays above it for 24 to 60 ns while the top plate
charges from 0 V. ``pg`` drives the gates of Ms and Mqp, whose source and bulk are the top plate, so the
rise of the top plate couples into it faster than Mpu returns it to ``vdd``. This sets ``margin_mv`` at all
three corners. At the down-step in hold, the 2.7 V fall of ``vin`` in 1 ns pulls the gate and ``casc``
below ``vss`` through the capacitance of M1 and Mbin while Mc and Md hold them low. Every pair from the
gate or ``casc`` to a node at ``vdd`` then exceeds 3.3 V by up to 8 mV for 4 to 6 ns, and Ms from the top
plate to the gate stays just above the limit for up to 35 ns.

4.3 The pre-track phase
-----------------------

At the start of the third window the pre-track gate pulls ``vout`` from 3.0 V down to 0.3 V, and the
falling ``vout`` pulls the gate and ``casc`` below ``vss`` through M1's gate-to-drain capacitance, by up to
67 mV at tt and 94 mV at ss_hot at the first instant, with a tail above the limit until the boost 40 ns
later. The boost start itself, while ``pre`` is still high, pulls ``preb`` up to 113 mV below ``vss`` (Mtp
from gate to bulk, Mip from drain to source). Both are spikes: no level beyond 3.3 V is held for a whole
nanosecond by more than the wake-up figure.

4.4 The cascode node at the start of hold
-----------------------------------------

At ss_hot ``casc`` rises to 3.38 V at the start of every hold (during the rising edge of ``hld``), and the
run above 3.3 V lasts about 2 ns. The rising edge of ``hld`` couples into ``casc`` through the gate-drain
capacitance of Md and Mk before Md, slowest at ss_hot, pulls the node down. At tt and ff_cold the same
spike stays within 1 mV of the limit.
