.. ------------------------------------------------------------------------------
.. boost_transient.rst    boost transient of the bootstrap switch
.. ------------------------------------------------------------------------------

=======================================
Boost transient of the bootstrap switch
=======================================

1 Setup
=======

The testbench benches/boost.sp drives the schematic netlist of ``bootstrap_switch``
(build/netlist/bootstrap_switch.spice, from xschem/bootstrap_switch.sch at commit 2682d3d) with ideal
sources only: ``vdd`` at 3.3 V, a 4 pF capacitor on ``vout``, and the three phases at 2 MS/s. ``trk`` is
high for 250 ns of each 500 ns period, ``hld`` is high in hold with 2 ns gaps to ``trk`` and 0.2 ns edges,
and ``hldd`` follows ``hld`` 0.5 ns late at its rising edge. Cb starts discharged, and the run opens with a
whole hold phase, as the clock generator will release track. It then tracks 0.3 V (250 to 500 ns), steps
``vin`` to 3.0 V in 1 ns in the middle of the next hold (625 ns), tracks 3.0 V (750 to 1000 ns), ends that
track at 3.0 V, steps back to 0.3 V in hold (1125 ns), tracks 0.3 V (1250 to 1500 ns) and stops at
1600 ns. The terminal-pair checker (``python -m brosize.terminal_pairs``) reads every sg13_hv device and
its four nets from the deck as simulated and checks all six pairs against limits read from the kit: the
HV maximum of 3.3 V from the process specification, and the SOA block of the model cards (3.0 V on the
gate pairs and drain to source, 1.6 V on the junction pairs). ``margin_mv`` is the binding figure, 3300 mV
less the highest level that any pair holds for a whole nanosecond. ``peak_margin_mv`` takes the instant
peak instead, and ``model_card_margin_mv`` compares the instant peak of each pair with its SOA value.

2 Figures per corner
====================

Every figure in this document comes from one run of ``make boost`` on 2026-12-24, with each corner in its
own folder build/boost/CORNER/ and the collected output in build/boost/report.txt. VGS is read 5 ns before
the end of a track. Device names are those of the schematic (the checker prints M1 as x1.xm1).

.. table:: Figures of make boost, 2026-12-24

   ============================== ================== ================== ==================
   Figure                         tt                 ss_hot             ff_cold
   ============================== ================== ================== ==================
   models                         mos_tt, cap_typ    mos_ss, cap_wcs    mos_ff, cap_bcs
   temperature                    27 C               85 C               0 C
   VGS at 0.3 V, third track      3.211 V            3.222 V            3.197 V
   VGS at 3.0 V, second track     3.117 V            3.140 V            3.088 V
   VGS at 0.3 V, first track      3.211 V            3.224 V            3.197 V
   peak gate voltage              6.185 V            6.217 V            6.150 V
   margin_mv                      -2298.8            -2353.8            -2234.8
   worst pair, held for 1 ns      M1 gd, 5.599 V     M1 gd, 5.654 V     M1 gd, 5.535 V
   peak_margin_mv                 -2398.6            -2454.3            -2369.4
   worst pair, instant            M1 gd, 5.699 V     M1 gd, 5.754 V     M1 gd, 5.669 V
   model_card_margin_mv           -2961.5            -2950.2            -2902.6
   worst pair, model card         Ms db, 4.562 V     Ms db, 4.550 V     Ms db, 4.503 V
   ============================== ================== ================== ==================

The worst pair for both HV readings is the gate to drain (``vout``) of M1 at the start of the track that
follows the up-step, near 749 ns. The worst model-card pair is the drain junction of Ms at the
track-to-hold edge at 3.0 V (1002.7 ns), where it is beyond 3.3 V for 0.38 ns only.

3 Pairs beyond 3.3 V for more than 1 ns
========================================

The checker lists every run of a pair beyond 3.3 V that lasts more than 1 ns. A run counts any excess,
however small, so a short spike that sits on a tail just above the limit is listed with the length of
the tail. The tables therefore give, for each event, the longest run, its peak and the level
that the pair holds for a whole nanosecond within the event (held). Each cell reads longest run / peak /
held. The events start near 0 ns (wake-up hold), 748.7 ns (start of track 2), 1125 ns (down-step in
hold), and 500.2, 1000.3 and 1500.2 ns (end of each track).

The pairs below hold more than 1 mV above the limit for a whole nanosecond.

.. table:: Pairs held beyond the limit by more than 1 mV

   ===================== ============================= ====================== ====================== ======================
   Event                 Pairs                         tt                     ss_hot                 ff_cold
   ===================== ============================= ====================== ====================== ======================
   start of track 2      M1 gd                         34.4 ns / 5.699 V /    46.0 ns / 5.754 V /    27.5 ns / 5.669 V /
                                                       5.599 V                5.654 V                5.535 V
   start of track 2      M1 gb, Mwk gd, Mwk gb         16.2 ns / 5.096 V /    21.5 ns / 5.124 V /    13.2 ns / 5.047 V /
                                                       4.903 V                5.007 V                4.810 V
   wake-up hold          Mpt gd                        39.7 ns / 3.334 V /    40.9 ns / 3.373 V /    28.1 ns / 3.334 V /
                                                       3.308 V                3.307 V                3.309 V
   wake-up hold          Mpb gd, Ms gd, Mpu gd         38.0 ns / 3.329 V /    33.2 ns / 3.307 V /    26.6 ns / 3.328 V /
                                                       3.308 V                3.307 V                3.308 V
   down-step in hold     Ms gd, Mpb gd, Mpu gd,        4.0 ns / 3.315 V /     5.0 ns / 3.319 V /     3.5 ns / 3.313 V /
                         Mpu gs, Mpu gb, Mc gd         3.303 V                3.303 V                3.303 V
   down-step in hold     Ms ds, Ms db                  24.0 ns / 3.315 V /    33.5 ns / 3.318 V /    16.1 ns / 3.313 V /
                                                       3.303 V                3.303 V                3.303 V
   down-step in hold     Mc gs, Mc gb, Md gd,          4.2 ns / 3.307 V /     5.4 ns / 3.309 V /     3.6 ns / 3.306 V /
                         Mk gd, Mk ds, Mk db           3.301 V                3.302 V                3.302 V
   ===================== ============================= ====================== ====================== ======================

The pairs below are beyond 3.3 V for more than 1 ns but hold within 1 mV of it. Excess values are in mV
above 3.3 V, and a dash marks a corner where the event has no such run.

.. table:: Pairs beyond the limit for more than 1 ns, held within 1 mV

   ===================== ============================= ====================== ====================== ======================
   Event                 Pairs                         tt                     ss_hot                 ff_cold
   ===================== ============================= ====================== ====================== ======================
   end of each track     Md ds, Md db                  2.0 ns / 28.4 /        2.0 ns / 32.9 /        1.6 ns / 0.26 /
                                                       0.004                  0.021                  0.001
   end of each track     Md gd, Mk gd                  2.0 ns / 0.27 /        1.9 ns / 0.27 /        1.6 ns / 0.26 /
                                                       0.004                  0.021                  0.001
   hold after a track    Mpt gd, Mpb gd, Ms gd,        27.0 ns / 0.63 /       37.9 ns / 0.46 /       21.0 ns / 0.78 /
                         Mpu gd                        0.37                   0.37                   0.43
   start of track 1, 2   Md gd, Md ds, Md db, Mk gd    46.2 ns / 0.001 /      57.2 ns / 0.001 /      39.0 ns / 0.001 /
                                                       0.001                  0.001                  0.001
   up-step in hold       Mpt gd                        2.65 ns / 0.000 /      5.65 ns / 0.000 /      \-
                                                       0.000                  0.000
   down-step in hold     Mp gs, gd, gb, Mw3 gs, gd,    26.1 ns / 0.39 /       33.2 ns / 0.58 /       16.3 ns / 0.30 /
                         gb, Mqp gd, ds, db, Mqn gs,   0.14                   0.20                   0.11
                         gd, gb, Mpt gd, ds, db, Mpb
                         ds, db, Mb gd
   ===================== ============================= ====================== ====================== ======================

4 Findings
==========

4.1 Start of track after the up-step
------------------------------------

At the start of the track that follows the up-step, the gate rises to ``vin + VGS``, about 6.1 V, while
``vout`` still holds 0.3 V. M1 then has 5.7 V from gate to drain, and the pair stays beyond 3.3 V for
34 ns at tt and 46 ns at ss_hot. The p-well ``pwsw`` follows ``vout`` through Mw2 at first, so the gate to
bulk of M1 and the gate to drain and bulk of Mwk see 5.1 V until ``vin - vout`` drops below the selector's
threshold. This is the hazard that the plan and the design notes leave to the classic cell, and the
figures agree with the estimate there (about 5.7 V and some 40 ns). It alone sets ``margin_mv``.

4.2 The boost starts at the fall of hld
---------------------------------------

At every track and corner the gate passes 1 V at 0.12 to 0.22 ns after ``hld`` has fallen (748.17 ns at
tt) and 1.8 ns before ``trk`` starts to rise, so the track begins at the fall of ``hld`` rather than at
``trk``. The likely path is Mk, which pulls ``casc`` to ``vdd`` as soon as ``hld`` falls, followed by Mc,
whose gate is on ``vdd`` and which then lifts the gate towards ``vdd`` less a threshold. That turns Mpb and
Mbin on, ``pg`` falls with ``bot`` and Ms closes without Mpt. Between 748.2 and 748.8 ns ``qg`` is still
below 1.1 V while the top plate rises from 3.4 to 5.1 V, so Mp probably conducts from the top plate into
``vdd`` for about half a nanosecond. No loss of boost shows in the figures, because VGS at 3.0 V is 94 mV
below VGS at 0.3 V at tt, which is the charge-sharing part that the design notes predict.

4.3 Coupling at wake-up and at the down-step
--------------------------------------------

At wake-up ``pg`` rises up to 34 mV above ``vdd`` (73 mV at ss_hot), holds about 8 mV above it for more
than a nanosecond and stays above it for 26 to 41 ns while the top plate charges from 0 V. ``pg`` drives the gates of Ms and Mqp, whose source and
bulk are the top plate, so the rise of the top plate probably couples into it faster than Mpu returns it
to ``vdd``. At the down-step in hold, the 2.7 V fall of ``vin`` in 1 ns pulls the gate to -15 mV and
``casc`` to -7 mV through the capacitance of M1 and Mbin, while Mc and Md hold the gate low. Every pair
from the gate or ``casc`` to a node at ``vdd`` then exceeds 3.3 V by up to 19 mV for 3 to 6 ns, and Ms
from the gate to the top plate stays just above the limit for up to 34 ns.

4.4 Pairs that sit on the supply
--------------------------------

Several pairs lie between nodes held at ``vdd`` and ``vss`` and read up to a microvolt above 3.3 V for up
to 57 ns, for example ``casc`` held at ``vdd`` by Mk during track. The spike of ``casc`` at the rising edge
of ``hld`` (up to 33 mV, shorter than 0.1 ns) joins such a tail, and so Md is listed for 2 ns at the end of
every track. The rule has no resolution below which an excess is ignored, so pairs of this kind will
decide ``margin_mv`` by a microvolt or less once the hazard of 4.1 is removed.
