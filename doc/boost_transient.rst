.. ------------------------------------------------------------------------------
.. boost_transient.rst    boost transient of the bootstrap switch
.. ------------------------------------------------------------------------------

=======================================
Boost transient of the bootstrap switch
=======================================

1 Setup
=======

The testbench benches/boost.sp drives the schematic netlist of ``bootstrap_switch``
(build/netlist/bootstrap_switch.spice, from xschem/bootstrap_switch.sch at commit 7de6661) with ideal
sources only: ``vdd`` at 3.3 V, ``pd`` at 0 V, a 4 pF capacitor on ``vout``, and the four phases at
2 MS/s. With ``pd`` low, the series switch Mpd is on for the whole run and holds the source ``vp`` of the
precharge PMOS Mp at ``vdd``. Each 250 ns track window opens with ``pre``, which closes the pre-track
transmission gate for 45 ns. ``trk`` rises 40 ns into the window and stays high to its end (210 ns), so
the boost starts 40 ns after ``pre`` and ``pre`` falls 5 ns after the boost has started. ``hld`` falls
with the rising edge of ``trk`` and rises 2 ns after its falling edge, and ``hldd`` follows ``hld`` 0.5 ns
late at its rising edge. Every edge takes 0.2 ns. Cb starts discharged, ``vout`` at 0.3 V, and the gate,
``casc`` and the p-well ``pwsw`` at ``vss``, where the first hold holds them. The run opens with a whole
hold phase, as the clock generator will release track. It then tracks 0.3 V (window 250 to 500 ns, boost
from 290 ns), steps ``vin`` to 3.0 V in 1 ns in the middle of the next hold (625 ns), tracks 3.0 V (window
750 to 1000 ns, boost from 790 ns), ends that track at 3.0 V, steps back to 0.3 V in hold (1125 ns),
tracks 0.3 V (window 1250 to 1500 ns, boost from 1290 ns) and stops at 1600 ns. Besides the internal
nodes of the cell, the waveform file holds ``pd`` and ``vp``.

The terminal-pair checker (``python -m brosize.terminal_pairs``) reads every sg13_hv device and its four
nets from the deck as simulated and checks all six pairs against limits read from the kit: the HV maximum
of 3.3 V from the process specification, and the SOA block of the model cards (3.0 V on the gate pairs and
drain to source, 1.6 V on the junction pairs). ``margin_mv`` is the binding figure, 3300 mV less the
highest level that any pair holds for a whole nanosecond. ``peak_margin_mv`` takes the instant peak
instead, and ``model_card_margin_mv`` compares the instant peak of each pair with its SOA value.

The initial conditions of the gate, ``casc`` and ``pwsw`` were added after a first run of 2026-12-24, in
which the initial operating point left ``pwsw`` at -5.6 V and the gate at -0.69 V for about 2 ns. No
circuit reaches those instants, because the first hold holds all three nodes. Up to commit 680c20c the
bench started the p-well at 0.3 V, the level of ``vout``, for the cell with the cross-coupled selector
Mw1 and Mw2. Since commit 7de6661 it starts at ``vss``, where Mwp holds it in hold.

2 Figures per corner
====================

Unless a sentence names another run, every figure in this document comes from one run of ``make boost``
on 2026-12-25 (cell netlist md5 fcd468dd16ad, schematic commit 7de6661, bench commit 7de6661), called the
run at 7de6661 below, with each corner in its own folder build/boost/CORNER/ and the collected output in
build/boost/report.txt. Figures that the report does not print are read from waves.txt in the same
folders, with the run definition of the checker. VGS is read 5 ns before the end of a track. Device names
are those of the schematic (the checker prints M1 as x1.xm1). The bottom-plate shift is the move of
``bot`` between the start of the falling gate edge and the turn-off of M1.

The table below gives the figures of the report for each corner.

.. table:: Figures of make boost, 2026-12-25, schematic commit 7de6661

   ============================== ================== ================== ==================
   Figure                         tt                 ss_hot             ff_cold
   ============================== ================== ================== ==================
   models                         mos_tt, cap_typ    mos_ss, cap_wcs    mos_ff, cap_bcs
   temperature                    27 C               85 C               0 C
   VGS at 0.3 V, first track      3.153 V            3.171 V            3.131 V
   VGS at 3.0 V, second track     3.105 V            3.128 V            3.076 V
   VGS at 0.3 V, third track      3.153 V            3.171 V            3.131 V
   peak gate voltage              6.106 V            6.130 V            6.077 V
   bottom-plate shift at 0.3 V    -0.355 V           -0.335 V           -0.370 V
   bottom-plate shift at 3.0 V    -0.248 V           -0.225 V           -0.255 V
   margin_mv                      -4.406             -4.169             -4.929
   worst pair, held for 1 ns      Mpt gd, 3.304 V    Mpt gd, 3.304 V    Mpt gd, 3.305 V
   peak_margin_mv                 -1865.4            -1915.1            -1792.4
   worst pair, instant            Ms ds, 5.165 V     Ms ds, 5.215 V     Ms ds, 5.092 V
   model_card_margin_mv           -3565.4            -3615.1            -3492.4
   worst pair, model card         Ms db, 5.165 V     Ms db, 5.215 V     Ms db, 5.092 V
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
millivolts of it. The table below gives every event of the run at 7de6661 whose peak is more than 1 mV
above the limit. Events are named by the part of the stimulus in which the run starts. Each cell reads
longest run / peak excess in mV over the pairs of its row, and a dash marks a corner where the event has
no such run.

.. table:: Pairs beyond the limit for more than 1 ns with more than 1 mV of excess, make boost at 7de6661

   ========================== ============================= ================== ================== ==================
   Event                      Pairs                         tt                 ss_hot             ff_cold
   ========================== ============================= ================== ================== ==================
   wake-up hold, 0 ns         Mpt gd                        49.8 ns / 19.7     75.0 ns / 20.0     34.9 ns / 19.3
   wake-up hold, 0 ns         Mpb gd, Ms gd, Mpu gd         49.7 ns / 16.9     70.6 ns / 16.5     33.0 ns / 17.0
   track 1 boost, 290 ns      Mtp gb, Mip ds, Mip db        4.5 ns / 87.3      4.3 ns / 113.1     \-
   end of track 1, 500 ns     Md ds, Md db                  \-                 2.0 ns / 78.9      \-
   up-step in hold, 625 ns    Min gd, ds, db, Mip gd        1.1 ns / 1.4       1.1 ns / 1.9       1.1 ns / 1.2
   track 2 boost, 790 ns      Md gd, ds, db, Mk gd          \-                 1.3 ns / 2.5       \-
   end of track 2, 1000 ns    Md ds, Md db                  \-                 1.9 ns / 79.5      \-
   down-step in hold, 1125 ns Mpb gd, Ms gd, Mpu gd, gs,    1.1 ns / 1.5       1.2 ns / 1.9       1.1 ns / 1.3
                              gb, Mc gd
   down-step in hold, 1125 ns Ms ds, Ms db                  28.9 ns / 1.2      40.4 ns / 1.5      19.4 ns / 1.1
   down-step in hold, 1125 ns Mwp gd                        1.5 ns / 2.3       1.8 ns / 3.4       1.4 ns / 1.8
   track 3 pre-track, 1250 ns Mc gd, Mpu gs, gb             40.1 ns / 66.9     40.1 ns / 93.6     \-
   track 3 pre-track, 1250 ns Mpb gd, Ms gd, Mpu gd         40.0 ns / 48.6     40.0 ns / 51.5     \-
   track 3 pre-track, 1250 ns Mc gs, gb, Mk ds, db          40.1 ns / 63.2     40.1 ns / 78.1     \-
   track 3 pre-track, 1250 ns Mtp gb, Min gd, Mip gd, ds,   27.0 ns / 1.0      40.1 ns / 2.1      19.4 ns / 24.1
                              db
   track 3 boost, 1290 ns     Mtp gb, Mip ds, Mip db        4.5 ns / 87.3      4.7 ns / 113.1     \-
   end of track 3, 1500 ns    Md ds, Md db                  \-                 2.0 ns / 78.9      \-
   ========================== ============================= ================== ================== ==================

M1, Mwk and Mw4 have no run beyond 3.3 V longer than 1 ns at any of the three corners, and neither have
Mbin and Mtn. Mw3 has only runs below 1 mV, after the down-step, up to 0.55 mV for 26 ns at ss_hot. Mwp
appears in the table at the down-step, and below 1 mV at the start of the first track window and in the
pre-track of the third (up to 0.07 mV for 34 to 40 ns). At ff_cold it also has a run listed at 0.000 mV in
the wake-up hold. Mpd has only runs below 1 mV, up to 0.80 mV for 1.06 ns at the end of the first and
third tracks at ss_hot (section 4.5).

Below 1 mV, further runs are listed after each track (Mpt, Mpb, Ms and Mpu from gate to drain, up to 0.56
mV after the 3.0 V track and up to 48 ns long after the 0.3 V tracks at ss_hot), at the start of each hold
(Md and Mk, up to 0.69 mV) and at the down-step. There ``casc`` reads up to 0.97 mV against ``vdd`` for
about 1.1 ns (Mc, Md and Mk), and Mb, Mp, Mw3, Mqn, Mqp, Mpb and Mpt read up to 0.76 mV for up to 37 ns.
In the pre-track of the third window Ms, Md, Mk and Mwp read up to 0.07 mV for 32 to 40 ns, and at ff_cold
the gate, ``casc`` and ``pg`` rows of the table stay at 0.025 mV or less for 35 to 37 ns. Pairs between
nodes that transistors hold at ``vdd`` and ``vss`` (Mpb and Mpt from drain to source, Mqn from gate to
source and bulk, Mpd from gate to drain) read 10 to 19 uV above 3.3 V for 12 to 38 ns after the down-step.
Runs listed at 0.000 mV, below half a microvolt, occur at the start of the first and third track windows,
at the boosts and after the up-step, for up to 10 ns.

4 Findings
==========

4.1 Start of track after the up-step
------------------------------------

The pre-track gate brings ``vout`` to the new input in the first 40 ns of the window, with M1's gate still
held at ``vss``, so the boost then starts with ``vout`` at ``vin``. M1 has left the list of runs beyond
3.3 V, where the classic cell held it from gate to drain at 5.56 V for 34 ns at tt and 45 ns at ss_hot. In
the run at 7de6661 the highest of its six pairs peaks at 3.133 to 3.175 V over the three corners. The
design notes (sections 1.1 and 3.4) give the timing of ``pre`` against the boost.

4.2 Coupling at wake-up and at the down-step
--------------------------------------------

At wake-up ``pg`` rises up to 20 mV above ``vdd`` and stays above it for 35 to 75 ns while the top plate
charges from 0 V (Mpt from gate to drain in the run at 7de6661). ``pg`` drives the gates of Ms and Mqp,
whose source and bulk are the top plate, so the rise of the top plate couples into it faster than Mpu
returns it to ``vdd``. This sets ``margin_mv`` at all three corners.

At the down-step in hold, the 2.7 V fall of ``vin`` in 1 ns pulls the gate and ``casc`` below ``vss``
through the capacitance of M1 and Mbin while Mc and Md hold them low. In the run at 7de6661 the gate
reaches -1.5 mV at tt, -1.9 mV at ss_hot and -1.3 mV at ff_cold at the end of the step (1126 ns). The
pairs from the gate to ``vdd`` and to ``pg`` then exceed 3.3 V by up to 1.9 mV for 1.1 to 1.2 ns, and the
pairs from ``casc`` to ``vdd`` stay within 1 mV of the limit. Ms from the top plate to the gate stays just
above the limit for 19 to 40 ns, by up to 1.5 mV. The p-well, which Mwp holds at ``vss`` in hold, falls to
-2.3 mV at tt, -3.4 mV at ss_hot and -1.8 mV at ff_cold at the same instant, and Mwp from gate to drain is
beyond the limit by as much for 1.4 to 1.8 ns.

4.3 The pre-track phase and the boost edge
------------------------------------------

At the start of the third window the pre-track gate pulls ``vout`` from 3.0 V down to 0.3 V, and the
falling ``vout`` pulls the gate and ``casc`` below ``vss`` through M1's gate-to-drain capacitance. In the
run at 7de6661 this is a tail of at most 25 uV on the gate and 13 uV on ``casc``, and at tt and ss_hot it
lasts until the boost 40 ns later. The peaks of the gate, ``casc`` and ``pg`` rows of the pre-track event
in section 3 are not reached in the pre-track. They come at 1290.0 to 1290.2 ns, on the edge that starts
the boost (``trk`` rising, ``hld`` falling), which pulls the gate below ``vss`` by 67 mV at tt, 94 mV at
ss_hot and 56 mV at ff_cold and ``casc`` by 63, 78 and 55 mV. The boost edge does the same at 290 and 790
ns, where the gate is beyond the limit against ``vdd`` for 0.15 ns at tt, 0.18 ns at ss_hot and 0.14 ns at
ff_cold. Only at 1290 ns at tt and ss_hot does this spike fall inside the pre-track tail, so the checker
lists the two as one run of 40 ns. At ff_cold the tail has ended before the boost and the spike is a run
of its own.

At the start of the third window ``preb`` falls below ``vss`` by 1.0 mV at tt, 2.1 mV at ss_hot and
24.1 mV at ff_cold as ``pre`` rises (1250.2 to 1250.3 ns, Mtp from gate to bulk, Min and Mip), with a
tail of 19 to 40 ns. The falling edge of ``pre``, 5 ns after each boost has started, pulls ``preb`` below
``vss`` by 87 mV at tt, 113 mV at ss_hot and 68 mV at ff_cold near 295.1 and 1295.1 ns, and by 84, 109
and 66 mV near 795.1 ns (Mtp from gate to bulk, Mip from drain to source). That spike is beyond 3.3 V for
about 0.1 ns. In the 0.3 V windows at tt and ss_hot, ``preb`` already sits a fraction of a microvolt
below ``vss`` from 0.4 to 0.8 ns after the boost edge, so the checker lists a run of 4.3 to 4.7 ns that
ends with the spike. None of these levels is held for a whole nanosecond, and no pair holds more than
the wake-up figure of 3.304 to 3.305 V for 1 ns.

4.4 The cascode node at the start of hold
-----------------------------------------

At ss_hot ``casc`` rises to 3.38 V at the start of every hold, during the rising edge of ``hld`` (near
502.27 ns after the first track), and the run above 3.3 V lasts about 2 ns (2.0 ns after the 0.3 V tracks
and 1.9 ns after the 3.0 V track, run at 7de6661). The run starts just after ``trk`` falls, with
``casc`` less than 1 mV above 3.3 V until ``hld`` rises. The rising edge of ``hld`` couples into ``casc``
through the gate-drain capacitance of Md and Mk before Md, slowest at ss_hot, pulls the node down. At tt
and ff_cold the same spike reaches up to 3.369 V and 3.357 V but stays beyond 3.3 V for less than 0.1 ns.
The runs before it stay within 1 mV of the limit, up to 0.64 mV for 1.3 to 1.8 ns at tt and 0.57 mV for
1.1 to 1.5 ns at ff_cold, so the listed runs at these corners are below 1 mV.

4.5 The precharge source at the start of the boost
--------------------------------------------------

Mp recharges Cb from its source ``vp``, which Mpd alone holds at ``vdd``. At the start of each boost the
top plate rises before ``qg`` has turned Mp off, so Mp conducts from the top plate back into ``vp`` and
lifts it above ``vdd`` for a short time. In the run at 7de6661 ``vp`` peaks at 3.442 V at tt, 3.448 V at
ss_hot and 3.444 V at ff_cold, 0.24 to 0.28 ns after the start of the boost edge, and Mpd sees this level
from gate to drain. At that instant the top plate is at 3.90 to 3.93 V while ``qg`` is still at 1.03 to
1.46 V over the three corners. ``vp`` is above 3.3 V for 0.26 ns at tt, 0.30 ns at ss_hot and 0.23 ns at
ff_cold, and none of the runs that follow within the boost lasts 1 ns, so the boost leaves Mpd out of the
list of runs longer than 1 ns. The runs of Mpd in that list stay below 1 mV (section 3). The design notes
(section 6.5) give the trials of the widths of Mqp and Mpd against this race.
