.. ------------------------------------------------------------------------------
.. design_notes.rst    design notes of the bootstrapped switch
.. ------------------------------------------------------------------------------

=================================
Bootstrapped switch design notes
=================================

1 Circuit
=========

``bootstrap_switch`` is a classic gate-bootstrapped NMOS switch built from sg13_hv devices only. The main
switch M1 connects ``vin`` to ``vout``. During hold the bootstrap capacitor Cb (top plate ``top``, bottom
plate ``bot``) is charged to ``vdd`` through the precharge PMOS Mp, while the gate of M1 (net ``gate``) is
held at ``vss``. During track Cb is placed between ``vin`` and the gate, so the gate sits about one supply
above the input over the whole 0.3 to 3.0 V range.

The cell takes its three phases as ports. The clock generator of a later issue will drive them. The
non-overlap gap is needed at the end of track only. At the start of track ``hld`` and ``hldd`` must fall
together with the rising edge of ``trk``. If ``hld`` fell earlier, the keeper Mk would lift ``casc`` to
``vdd`` while the gate is still at ``vss``, and the cascode Mc, conducting backwards, would raise the gate
to about one threshold below ``vdd`` and start the boost with Mp still on. The first boost run showed
exactly that.

.. table:: Ports of bootstrap_switch

   ======== ========= ==========================================================
   Port     Direction Function
   ======== ========= ==========================================================
   vin      input     analog input, 0.3 to 3.0 V
   vout     output    switched output, top plate of the sampling capacitor
   trk      input     track phase, high during track
   hld      input     hold phase, rises a non-overlap gap after trk falls, falls as trk rises
   hldd     input     hld delayed by about 0.5 ns at its rising edge, falls with hld
   vdd      supply    3.3 V
   vss      supply    ground and substrate
   ======== ========= ==========================================================

The devices and their roles are listed below. Names match the schematic xschem/bootstrap_switch.sch.

.. table:: Devices

   ========== ====== ============================================ ===========================
   Device     Type   Role                                         Bulk
   ========== ====== ============================================ ===========================
   M1         nmos   main switch, vout on the inner drain         pwsw, isolbox D1
   Mw1, Mw2   nmos   cross-coupled p-well selector, min(vin,vout) pwsw, isolbox D1
   Mwk        nmos   weak tie of the p-well to vin during track   pwsw, isolbox D1
   Mbin       nmos   connects bot to vin during track             bot, isolbox D2
   Mpb, Mpt   nmos   hold pg at bot during track                  bot, isolbox D2
   Mqn        nmos   pulls qg to bot in hold                      bot, isolbox D2
   Mc         nmos   discharge cascode, gate on vdd               casc, isolbox D3
   Md         nmos   gate discharge, gate on hld                  vss
   Mb         nmos   bottom-plate reset, gate on hldd             vss
   Mp         pmos   top-plate precharge, gate node qg            nwp
   Mw3, Mw4   pmos   well select, nwp at the higher of vdd, top   nwp
   Ms         pmos   connects top to gate during track            top
   Mqp        pmos   holds qg at top while pg is low              top
   Mpu        pmos   pulls pg to vdd once the gate is low         vdd
   Mk         pmos   holds casc at vdd during track               vdd
   Cb         cmim   bootstrap capacitor                          ..
   ========== ====== ============================================ ===========================

1.1 Track
---------

``trk`` rises. Mpt pulls ``pg`` to ``bot``, which is still at ``vss``, so Ms and Mqp turn on. Ms joins the
top plate to the gate, and Mqp pulls ``qg`` up to the top plate, which turns Mp off before the top plate
rises above ``vdd``. The gate rises to about ``vdd * Cb / (Cb + Cp)``, Mbin turns on and lifts ``bot`` to
``vin``, and the top plate and the gate follow to ``vin`` plus the boost. Once the gate is high, Mpb keeps
``pg`` at ``bot``, so Ms and Mqp see exactly the voltage across Cb from gate to source.

1.2 End of track
----------------

``trk`` falls first and changes nothing but Mpt, so the gate stays boosted through the non-overlap gap
and the sampling instant is the rising edge of ``hld``. ``hld`` turns Md on, and the gate is pulled to
``vss`` through the cascode Mc. M1 turns off while ``bot`` is still at ``vin``. As the gate falls, Mpu
pulls ``pg`` to ``vdd``, which turns Ms off and leaves the top plate floating near ``vin + vdd``. About
0.5 ns later ``hldd`` turns Mb on, ``bot`` falls to ``vss`` and the top plate falls to about ``vdd``.

The bottom plate is not stiff while the gate falls. The discharge drags the top plate down through Ms,
which is still on, and the falling gate couples into ``bot`` through the gates of Mbin and Mpb. When the
gate passes one threshold (0.7 V) above the input, ``bot`` has already moved by 0.36 V at 3.0 V input
and by 0.48 V at 0.3 V input (``make boost``, tt, figures ``bot_shift_high_v`` and ``bot_shift_low_v``).
A testbench-only trial that turned Ms off ideally before ``hld`` still left 0.2 to 0.3 V, so the gate
coupling alone moves the plate. The reset through Mb does follow the turn-off of M1. The charge for the
early movement is drawn from ``vin`` through Mbin, not from ``vout``, so with the ideal source of the
benches the held sample is not disturbed, but a real driver sees a kick at the sampling instant. This
stays open until the sampler benches drive ``vin`` through a source resistance.

The precharge gate ``qg`` is the output of an inverter made of Mqp and Mqn, supplied by the top and bottom
plates themselves, with ``pg`` as input. It therefore never leaves the range between the two plates, so Mp
never sees more than the voltage across Cb from gate to drain. Mqn is weak and Mqp strong, so ``qg`` stays
at the top plate until the top plate has come down near ``vdd``, that is until ``bot`` has reached
``vss``, and only then follows ``bot`` to ``vss`` and turns Mp on.

1.3 Hold
--------

Mp recharges Cb to ``vdd``. Mw3, whose gate is ``qg``, ties the precharge well ``nwp`` to ``vdd`` while
Mp is on, and Mw4 ties it to the top plate whenever the top plate rises above ``vdd``. The keeper Mk is off
and Md holds ``casc`` at ``vss``.

2 Hand sizing
=============

The sizes below are the first ones, from the hand calculation in this section. The sizing tool replaces
them in a later issue.

2.1 Settling
------------

One LSB of the 2.7 V range at 12 bits is 659.2 uV, and the settling error limit of half an LSB is 329.6 uV.
A full-scale step then needs ``ln(2.7 V / 329.6 uV) = 9.01`` time constants. With about 235 ns of the
250 ns track window usable, the total resistance in series with the 4 pF sampling capacitor must stay
below ``235 ns / (9.01 * 4 pF) = 6.52 kOhm``.

The on-resistance of sg13_hv_nmos at L 0.6 um, VGS 3.0 V, bulk on source, SS and 85 C is 2.81 kOhm um,
independent of the input level (design/hand/ron_per_width.sp, ngspice operating point). M1 is drawn
with W 0.7 um in two fingers of 0.35 um, which gives 4.01 kOhm, or 62 % of the bound. At half width the
same corner gives 8.03 kOhm, or 123 % of the bound.

2.2 Bootstrap capacitor
-----------------------

The gate-node parasitic Cp (M1, Mbin, Mpb, Mwk and Mpu gates, Ms and Mc drains, wiring) was estimated at
20 to 40 fF. Cb must be at least nine times Cp for a charge-sharing loss under 10 %. The boost also carries
an input-dependent part, ``2.7 V * Cp / (Cb + Cp)``, which modulates the on-resistance and sets the
largest distortion term at 109.375 kHz. A first schematic run with Cb at 0.49 pF showed 161 mV of it (Cp
of about 31 fF). Cb was raised to a 24 um by 24 um cap_cmim, about 0.86 pF, which brings that part to
about 94 mV at the typical corner.

2.3 Other devices
-----------------

.. table:: First sizes

   ========== ============ ====== ================================================================
   Device     W / L (um)   ng     Reason
   ========== ============ ====== ================================================================
   M1         0.7 / 0.6    2      settling, 2.1
   Mw1, Mw2   0.3 / 0.6    1      p-well selector, only junction and well currents
   Mwk        0.3 / 2      1      at least ten times weaker than Mw2, so the lower junction stays off
   Mbin       2 / 0.6      1      ``bot`` follows ``vin`` within a fraction of a nanosecond
   Mpb, Mpt   0.6, 3 / 0.6 1      Mpt overrides Mpu at the start of track
   Mqn        0.3 / 1      1      weak against Mqp, see 1.2
   Mc, Md     8 / 0.6      2      fast gate fall, and a firm hold of the gate against input steps
   Mb         8 / 0.6      4      ``bot`` falls within about 0.5 ns after ``hldd``
   Mp         2 / 0.5      1      Cb recharges in a few nanoseconds
   Mw3, Mw4   0.6 / 0.5    1      well currents only
   Ms         2 / 0.5      1      gate rise
   Mqp        1 / 0.5      1      strong against Mqn
   Mpu, Mk    4 / 0.5      1      hold ``pg`` and ``casc`` at ``vdd`` against coupling
   Cb         24 x 24             2.2
   ========== ============ ====== ================================================================

3 Device voltages
=================

Every NMOS with a terminal on the gate or the top plate sits in an isolbox, and each isolbox n-well is on
``vdd``. M1 and its selector share isolbox D1, whose p-well follows the lower of ``vin`` and ``vout``. The
bottom-plate switch Mbin has isolbox D2 of its own, with the p-well on ``bot``, because in hold its ``bot``
terminal sits at ``vss`` and a shared p-well would be clamped there through its junction. The cascode Mc
sits in isolbox D3 with its p-well on its source ``casc``, which Mk holds at ``vdd`` during track, so Mc
sees ``vin + VGS - vdd``, at most about 2.9 V.

Mb is left in the substrate. Its source is ``vss`` and its drain ``bot`` never rises above ``vin``, so no
pair of Mb exceeds 3.0 V, and an isolbox with its p-well on ``vss`` would be the substrate again.

The cross-coupled selector alone leaves the p-well one threshold below the input once ``vin`` and ``vout``
agree, which put 3.56 V from gate to bulk on M1 for the whole track phase in the first schematic run. Mwk
closes that gap. It is too weak to forward bias the lower junction during a step, because Mw2 or Mw1 then
holds the p-well at the lower terminal.

The two hazards that the topology does not remove by construction are the start of track after a
full-scale up-step, when the gate rises to ``vin + VGS`` while ``vout`` and the p-well still hold the old
sample, and the interval at the end of track between the gate falling and ``bot`` falling, when Ms has the
floating top plate on its source and the discharged gate on its drain. The second lasts for the ``hldd``
delay plus the fall of ``bot`` and is kept under 1 ns. The figures of both are in doc/boost_transient.rst.

4 Layout
========

4.1 Floorplan
-------------

layout/bootstrap_switch.py draws the cell with the kit's SG13_dev PCells for the transistors, the isolboxes
and Cb, and reads every size from the schematic netlist. The devices stand in rows, one row per region,
and the regions form two columns on either side of a vertical bus of Metal2 to Metal4 trunks. The left
column holds the pull-up PMOS (Mpu, Mk), the cascode in D3, the switch in D1 (Mw2, Mw1, Mwk, M1), the
gate driver (Mqp, Ms) and the precharge PMOS (Mw3, Mp, Mw4). The right column holds the discharge stack in
the substrate (Md, Mb) and the bottom-plate devices in D2 (Mbin, Mpb, Mpt, Mqn), with Cb above it. The
gate trunk has a free slot on each side, because every femtofarad on it lowers the boost.

The isolboxes are drawn at the sizes that the rows need, and the schematic carries the same sizes, so
LVS compares them.

.. table:: Isolbox sizes

   ======= ============ ===================== ==========
   Box     W x L (um)   Devices               p-well
   ======= ============ ===================== ==========
   D1      8 x 14       M1, Mw1, Mw2, Mwk     ``pwsw``
   D2      11 x 12      Mbin, Mpb, Mpt, Mqn   ``bot``
   D3      9 x 7        Mc                    ``casc``
   ======= ============ ===================== ==========

klayout-pex writes each isolbox with W as the longer side, so its netlist reads D1 as 14 x 8 and D2 as
12 x 11. The area, which LVS compares, is the same.

4.2 Ties
--------

Every p-well and the substrate are tied by p+ contacts drawn directly (Activ, pSD, Cont and Metal1): one at
the start of each isolbox row, two in the row of the discharge stack, and one beside each gap between
regions, on a Metal1 track to ``vss``. The
kit's ptap1 PCell is not used, because its ``sub!`` text over a Substrate marker makes the LVS decks
extract a ptap1 device that the schematic does not hold.

Every point of N+ Activ in the substrate must lie within 20 um of a substrate tie, and every point of N+
in an isolated p-well within 20 um of a tie of that well. rules/latchup.py measures this with the
Minkowski sum of the ties and a 128-sided circle, because the kit's LU.b only flags an N+ area that
misses the sized ties altogether. In ``make build`` of commit 0faf932 the farthest N+ of
``bootstrap_switch`` lies 4.22 um from a substrate tie and 9.60 um from a tie of its isolated p-well, and
that of ``isolated_nmos`` 1.93 um from its well tie. The substrate figure agrees with a hand calculation
from the drawn coordinates, 4.21 um from the corners of two ties in the row of the discharge stack.

4.3 Extraction and LVS
----------------------

Magic cannot extract the isolbox, so klayout-pex 0.11.1 extracts both cells into build/pex/ in every build,
and signoff reads that netlist as the cell's ``extracted`` view. signoff's own LVS refuses a schematic that
holds an isolbox (its message is quoted in signoff/pending), and the kit's KLayout deck as installed
connects the isolbox I terminal to nBuLay only, so the ring on ``vdd`` never reaches it. ``make deck-lvs``
stands in. It netlists the schematic with device names (D1, M1) instead of subcircuit calls, runs the copy of
the kit's deck that klayout-pex ships, which ties the ring to the I terminal, and reads the verdict from
the LVS database with ``python -m brosize.deck_lvs``. The reader fails on any circuit, net, device,
subcircuit or pin pair that is not an exact match, on a schematic pin that the layout lacks or names
otherwise, and on a missing or unreadable database. The deck compares device sizes: a 1.4 % wider M1 or a
2.5 % larger D1 in the schematic each gave a mismatch in a trial run.

4.4 Wiring capacitance
----------------------

The table below gives the wiring capacitance of the two boosted nodes and of the whole cell from the
klayout-pex netlist of ``make build`` (commit 0faf932, 2026-12-24), with the capacitance that Magic
extracts for the same nets in signoff's pex check of the same build. Each figure is the sum of every
wiring capacitor on the net, to ground and to other nets.

.. table:: Extracted wiring capacitance

   ================ ================ ================
   Net              klayout-pex      Magic
   ================ ================ ================
   gate             10.77 fF         11.52 fF
   top              10.70 fF         11.13 fF
   whole cell       86.11 fF         91.15 fF
   ================ ================ ================

The gate wiring is about half of the lower end of the 20 to 40 fF assumed for Cp in 2.2, where it was only one
term beside the device capacitances. Of the 10.77 fF on the gate, 2.10 fF goes to ``vss`` and 2.40 fF to
``vdd``, and the rest couples to nets that move with the gate in track (``vin``, ``bot``, ``pwsw``) or in
hold (``casc``, ``pg``).
