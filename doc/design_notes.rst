.. ------------------------------------------------------------------------------
.. design_notes.rst    design notes of the bootstrapped switch
.. ------------------------------------------------------------------------------

=================================
Bootstrapped switch design notes
=================================

1 Circuit
=========

``bootstrap_switch`` is a classic gate-bootstrapped NMOS switch built from sg13_hv devices only, with a
pre-track transmission gate beside it. The main switch M1 connects ``vin`` to ``vout``. During hold the
bootstrap capacitor Cb (top plate ``top``, bottom plate ``bot``) is charged to ``vdd`` through the
precharge PMOS Mp, while the gate of M1 (net ``gate``) is held at ``vss``. Each track window opens with
the pre-track phase, in which the transmission gate Mtn and Mtp, whose gates sit on the rails, brings
``vout`` close to ``vin``. The boost then places Cb between ``vin`` and the gate, so the gate sits about
one supply above the input over the whole 0.3 to 3.0 V range for the rest of the window.

The cell takes its four phases and the power-down input ``pd`` as ports. The clock generator of section 8
drives them in the sampler, and section 5 lists what it must hold to. The non-overlap gap is needed at the end
of track only. At the start of the boost ``hld`` and ``hldd`` must fall together with the rising edge of
``trk``. If ``hld`` fell earlier, the keeper Mk would lift ``casc`` to ``vdd`` while the gate is still at
``vss``, and the cascode Mc, conducting backwards, would raise the gate to about one threshold below
``vdd`` and start the boost with Mp still on. The first boost run showed exactly that.

.. table:: Ports of bootstrap_switch

   ======== ========= ==========================================================
   Port     Direction Function
   ======== ========= ==========================================================
   vin      input     analog input, 0.3 to 3.0 V
   vout     output    switched output, top plate of the sampling capacitor
   pre      input     pre-track phase, high for the first 40 ns of each track window and 5 ns into the boost
   trk      input     boosted track phase, rises as pre has run 40 ns and falls at the end of the window
   hld      input     hold phase, rises a non-overlap gap after trk falls, falls as trk rises
   hldd     input     hld delayed by 0.2 to 0.5 ns at its rising edge, falls with hld
   pd       input     power-down, high opens the precharge path (1.5)
   vdd      supply    3.3 V
   vss      supply    ground and substrate
   ======== ========= ==========================================================

The devices and their roles are listed below. Names match the schematic xschem/bootstrap_switch.sch.

.. table:: Devices

   ========== ====== ============================================ ===========================
   Device     Type   Role                                         Bulk
   ========== ====== ============================================ ===========================
   M1         nmos   main switch, vout on the inner drain         pwsw, isolbox D1
   Mwk        nmos   tie of the p-well to vin during the boost    pwsw, isolbox D1
   Mwp        nmos   parks the p-well at vss in hold, gate hldd   vss
   Mbin       nmos   connects bot to vin during track             bot, isolbox D2
   Mpb, Mpt   nmos   hold pg at bot during track                  bot, isolbox D2
   Mqn        nmos   pulls qg to bot in hold                      bot, isolbox D2
   Mc         nmos   discharge cascode, gate on vdd               casc, isolbox D3
   Md         nmos   gate discharge, gate on hld                  vss
   Mb         nmos   bottom-plate reset, gate on hldd             vss
   Mp         pmos   top-plate precharge from vp, gate node qg    nwp
   Mr         pmos   precharge supply from vdd to vr, gate on vss vdd
   Mpd        pmos   power-down switch from vr to vp, gate pd     vdd
   Mw3, Mw4   pmos   well select, nwp at the higher of vdd, top   nwp
   Ms         pmos   connects top to gate during track            top
   Mqp        pmos   holds qg at top while pg is low              top
   Mpu        pmos   pulls pg to vr once the gate is low          vdd
   Mk         pmos   holds casc at vdd during track               vdd
   Mvb, Mcb   nmos   bleed vp and casc into preb as the boost     vss
                     starts, gate on trk
   Mtn        nmos   pre-track gate, gate on pre                  vss
   Mtp        pmos   pre-track gate, gate on preb                 vdd
   Min, Mip   both   inverter from pre to preb                    vss, vdd
   Cb         cmim   bootstrap capacitor                          ..
   ========== ====== ============================================ ===========================

1.1 Pre-track
-------------

``pre`` rises at the start of the track window, while ``hld`` still holds the gate at ``vss`` and Mp
still charges Cb. Mtn and Mtp join ``vin`` to ``vout`` with their gates on the rails, so every pair of
both devices stays within the supply whatever ``vout`` held. After 40 ns the remaining difference is at
most 65 mV after a full-scale step at every corner (section 3.4), well inside the headroom of the boost.
``pre`` falls 5 ns after ``trk`` has risen, when M1 is already on, so ``vout`` never floats and the charge
that the transmission gate releases as it turns off is settled out by M1 before the sampling instant.

1.2 Track
---------

``trk`` rises, and ``hld`` and ``hldd`` fall, which releases the p-well from Mwp. Mpt pulls ``pg`` to
``bot``, which is still at ``vss``, so Ms and Mqp turn on. Ms joins the top plate to the gate, and Mqp
pulls ``qg`` up to the top plate, which turns Mp off. The top plate starts to rise within the same few
hundred picoseconds, so Mp still conducts briefly from the top plate back into its source ``vp``
(section 6.5). For the 5 ns in which ``trk`` and ``pre`` are both high, ``preb`` is at ``vss`` and the
bleeders Mvb and Mcb hold ``vp`` and ``casc`` about 70 mV below ``vdd``, so that this current and the
rising gate cannot lift them above it (section 3.5). The gate rises to about ``vdd * Cb / (Cb + Cp)``, Mbin turns on and lifts ``bot`` to
``vin``, and the top plate and the gate follow to ``vin`` plus the boost. Mwk lifts the p-well from
``vss`` to ``vin`` with the gate. Once the gate is high, Mpb keeps ``pg`` at ``bot``, so Ms and Mqp see
exactly the voltage across Cb from gate to source.

1.3 End of track
----------------

``trk`` falls first and changes nothing but Mpt, so the gate stays boosted through the non-overlap gap
and the sampling instant is the rising edge of ``hld``. ``hld`` turns Md on, and the gate is pulled to
``vss`` through the cascode Mc. M1 turns off while ``bot`` is still at ``vin``. As the gate falls, Mpu
pulls ``pg`` to ``vr``, which turns Ms off at low inputs. At high inputs the top plate stays more than a
threshold above ``vdd``, so Ms stays on until the top plate comes down. Two gates later ``hldd`` turns
Mb on, ``bot`` falls to ``vss`` and the top plate falls to about ``vdd``, and it turns Mwp on, which parks
the floating p-well at ``vss`` (section 6.1). In between, Ms holds the top
plate on its source and the discharged gate on its drain. With ideal phases 0.5 ns apart (soa_cell
bench on the schematic, signoff sim, 2026-12-25) that pair peaks at 5.02 to 5.20 V at the 3.0 V
track-to-hold edge and is beyond 3.3 V for 0.46 to 0.50 ns over the seven corners, inside the 1 ns of the
binding reading. On the extracted sampler, where the clock generator sets the delay, it peaks at 4.75 to
5.01 V and is beyond 3.3 V for 0.22 to 0.35 ns (soa bench, section 8.6).

The bottom plate is not stiff while the gate falls. The discharge drags the top plate down through Ms,
which is still on, and the falling gate couples into ``bot`` through the gates of Mbin and Mpb. When the
gate passes one threshold (0.7 V) above the input, ``bot`` has already moved by 0.25 V at 3.0 V input
and by 0.35 V at 0.3 V input (``make boost``, tt, schematic commit 7de6661, figures ``bot_shift_high_v``
and ``bot_shift_low_v``).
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

1.4 Hold
--------

Mp recharges Cb to ``vdd`` through Mpd and the always-on Mr. The charge current makes ``vr`` sag below
``vdd``, and Mpu, whose source is ``vr``, holds ``pg`` at or below ``vdd`` while the top plate rises
(section 3.5). Mw3, whose gate is ``qg``, ties the precharge well ``nwp`` to
``vdd`` while Mp is on, and Mw4 ties it to the top plate whenever the top plate rises above ``vdd``. The
keeper Mk is off and Md holds ``casc`` at ``vss``. Mwp holds the p-well of M1 at ``vss``, so nothing in
that well moves when ``vin`` does, and M1's ``vout`` junction is reverse biased by the held level.

1.5 Power-down
--------------

With ``pd`` high, Mpd opens the precharge path between ``vr`` and the source ``vp`` of Mp, and the clock
generator holds the four phases in the hold state (``pre`` and ``trk`` low, ``hld`` and ``hldd`` high). The
gate of M1 is then held at ``vss`` by Mc and Md, the bottom plate by Mb and the p-well by Mwp, and no
device conducts from ``vdd`` to ``vss``. Mr stays on, so Mpu still holds ``pg`` at ``vdd``. Cb keeps its
charge until leakage takes it, and after ``pd`` falls it is recharged from ``vdd`` through Mr, Mpd and Mp in
the first hold phase. ``pd`` reaches the cell with the rising edge of ``hldd`` at the end of a track
(section 5). Section 6.5 gives the
figures.

2 Hand sizing
=============

The sizes below are the first ones, from the hand calculation in this section. The cell was drawn with
them up to commit 89fd3c1. Since commit aeffcb2 it takes the sizes of the sizing tool (section 7.9),
which differ from these in M1 only (0.8 um in two fingers). Section 7.6 compares the two.

2.1 Settling
------------

One LSB of the 2.7 V range at 12 bits is 659.2 uV, and the settling error limit of half an LSB is 329.6 uV.
A full-scale step then needs ``ln(2.7 V / 329.6 uV) = 9.01`` time constants. The pre-track phase takes
40 ns of the 250 ns window and the gate rise and the edges about 15 ns, which leaves about 195 ns for the
boosted switch. M1 is sized to settle a full-scale step in that time on its own, without help from the
transmission gate, so the total resistance in series with the 4 pF sampling capacitor must stay below
``195 ns / (9.01 * 4 pF) = 5.41 kOhm``.

The on-resistance of sg13_hv_nmos at L 0.6 um, VGS 3.0 V, bulk on source, SS and 85 C is 2.81 kOhm um,
independent of the input level (design/hand/ron_per_width.sp, ngspice operating point). M1 is drawn
with W 0.7 um in two fingers of 0.35 um, which gives 4.01 kOhm, or 74 % of the bound. At half width the
same corner gives 8.03 kOhm, or 148 % of the bound. Once the transmission gate has left at most 65 mV
(section 3.4), M1 needs ``ln(65 mV / 329.6 uV) = 5.28`` time constants, which relaxes the bound to
9.2 kOhm. Every schematic run of the step study (section 3.2) with the 4 pF load ends its window within
2.1 uV of the input (``make -j6 step STEP_VARIANTS=schematic``, 2026-12-25, schematic commits 7de6661
and 97a1bfa).
The study also loads the cell with 1, 2 and 8 pF. At 8 pF, twice the sampling capacitor that the cell is
sized for, the full-scale up-step at ss_hot ends 345.2 uV short, beyond half an LSB, as the bound for that
load is 2.7 kOhm.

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
   Mwk        0.6 / 0.6    1      lifts the p-well to ``vin`` within 2 ns of the boost, see 3.5
   Mwp        1 / 0.6      1      parks the p-well at ``vss`` within 1.5 ns of ``hldd``, see 6.1
   Mbin       2 / 0.6      1      ``bot`` follows ``vin`` within a fraction of a nanosecond
   Mpb, Mpt   0.6, 3 / 0.6 1      Mpt overrides Mpu at the start of track
   Mqn        0.3 / 1      1      weak against Mqp, see 1.3
   Mc, Md     8 / 0.6      2      fast gate fall, and a firm hold of the gate against input steps
   Mb         8 / 0.6      4      ``bot`` falls within about 0.5 ns after ``hldd``
   Mp         2 / 0.5      1      Cb recharges in a few nanoseconds
   Mr         8 / 0.5      1      ``vr`` sags while an empty Cb charges, see 3.5
   Mpd        8 / 0.5      1      holds ``vp`` at the start of track, see 6.5
   Mw3, Mw4   0.6 / 0.5    1      well currents only
   Ms         2 / 0.5      1      gate rise
   Mqp        2 / 0.5      1      strong against Mqn, turns Mp off at the start of track, see 6.5
   Mpu, Mk    4 / 0.5      1      hold ``pg`` at ``vr`` and ``casc`` at ``vdd`` against coupling
   Mvb, Mcb   0.3 / 2      1      48 uA each while ``trk`` and ``pre`` overlap, see 3.5
   Mtn        2 / 0.6      1      pre-track gate, with Mtp 2.7 V on 4 pF within 65 mV in 40 ns
   Mtp        4 / 0.5      1      at ss_hot, see 3.4
   Min        4 / 0.6      1      holds ``preb`` at ``vss`` while the gate channel of Mtp moves
   Mip        8 / 0.5      1      holds ``preb`` at ``vdd`` against a 1 ns input step in hold
   Cb         24 x 24             2.2
   ========== ============ ====== ================================================================

3 Device voltages
=================

3.1 Wells
---------

Every NMOS with a terminal on the gate or the top plate sits in an isolbox, and each isolbox n-well is on
``vdd``. M1 and Mwk share isolbox D1, whose p-well ``pwsw`` Mwk ties to ``vin`` while the gate is
boosted and Mwp parks at ``vss`` in hold (section 6.1). The bottom-plate switch Mbin has isolbox D2 of
its own, with the p-well on ``bot``, because in hold its ``bot`` terminal sits at ``vss`` and a shared
p-well would be clamped there through its junction. The cascode Mc sits in isolbox D3 with its p-well on
its source ``casc``, which Mk holds at ``vdd`` during track, so Mc sees ``vin + VGS - vdd``, at most
about 2.9 V.

Mb, Mwp, Mtn and Min are left in the substrate, and Mtp, Mip and Mpd sit in n-wells on ``vdd``. Their
terminals never leave the range from ``vss`` to ``vdd``, so an isolbox would add nothing. Mwp cannot
share the p-well that it parks, because its source on ``vss`` would clamp that well through its junction
while the well follows ``vin``.

The first cell held the p-well at the lower of ``vin`` and ``vout`` with a cross-coupled selector, which
alone left the well one threshold below the input once ``vin`` and ``vout`` agreed, and put 3.56 V from
gate to bulk on M1 for the whole track phase in the first schematic run. Mwk closed that gap once the gate
was boosted. Because the pre-track phase brings ``vout`` within 65 mV of ``vin`` before the boost, Mwk
alone ties the well to ``vin`` without forward biasing any junction, and the selector, which made the
well follow ``vin`` in hold, was removed (section 6.1). Mwk lifts the well from ``vss`` to within 40 mV of
``vin`` in 2 ns at the start of the boost, and M1's gate-to-bulk pair never exceeds the boost itself
(at most 3.095 V, soa bench on the extracted cell of ``make build`` at 7de6661, ss_hot).

3.2 The gate-to-output excess of the classic cell
-------------------------------------------------

Without the pre-track phase, the gate rises to ``vin + VGS`` at the start of track while ``vout`` still
holds the previous sample. M1 then sees ``VGS + vin - vout`` from gate to output, and the headroom
``3.3 V - VGS`` is only 0.18 to 0.23 V. The step study (``make step``, benches/step.sp) tracks one input,
steps it in the middle of the following hold and tracks again. The table below gives, for the classic cell
of commit 7cd98f2 (design/attempts/classic), the binding figure ``margin_mv`` and the peak excess and
duration of M1's gate-to-drain run beyond 3.3 V. All figures come from ``make step`` on 2026-12-25.

.. table:: Classic cell, margin_mv and M1 gate-to-drain excess after an up-step in hold

   ============== ======= ========================== ========================== ==========================
   Step           Load    tt                         ss_hot                     ff_cold
   ============== ======= ========================== ========================== ==========================
   1.2 to 1.4 V   4 pF    -4.1, none                 -23.7, 30 mV for 3.3 ns    -4.5, none
   1.2 to 1.5 V   4 pF    -86.6, 101 mV for 5.8 ns   -111.9, 122 mV for 9.4 ns  -56.5, 75 mV for 3.5 ns
   1.2 to 1.66 V  4 pF    -226.9, 249 mV for 10.7 ns -254.6, 269 mV for 15.7 ns -194.7, 222 mV for 7.6 ns
   1.0 to 2.0 V   4 pF    -711.0, 755 mV for 19.9 ns -745.3, 775 mV for 27.5 ns -671.6, 728 mV for 15.4 ns
   0.3 to 3.0 V   4 pF    -2264.0, 2354 mV, 33.6 ns  -2310.2, 2371 mV, 44.9 ns  -2208.5, 2325 mV, 26.9 ns
   1.2 to 1.66 V  1 pF    -115.9, 185 mV for 2.5 ns  -156.3, 204 mV for 3.8 ns  -73.2, 161 mV for 1.8 ns
   1.2 to 1.66 V  2 pF    -184.5, 225 mV for 5.3 ns  -217.3, 245 mV for 7.7 ns  -147.9, 199 mV for 3.7 ns
   1.2 to 1.66 V  8 pF    -251.2, 263 mV for 21.5 ns -275.9, 284 mV for 31.5 ns -221.3, 236 mV for 15.4 ns
   0.3 to 3.0 V   1 pF    -1772.0, 2074 mV, 8.6 ns   -1875.6, 2080 mV, 11.5 ns  -1659.8, 2047 mV, 6.9 ns
   0.3 to 3.0 V   2 pF    -2079.4, 2248 mV, 16.9 ns  -2146.6, 2261 mV, 22.6 ns  -2002.3, 2220 mV, 13.6 ns
   0.3 to 3.0 V   8 pF    -2368.5, 2415 mV, 67.1 ns  -2403.7, 2435 mV, 89.5 ns  -2325.1, 2385 mV, 53.7 ns
   3.0 to 0.3 V   4 pF    -4.1, none                 -3.9, none                 -4.5, none
   ============== ======= ========================== ========================== ==========================

The peak excess is close to ``VGS + step - 3.3 V`` less the part of the step that ``vout`` covers while
the gate rises, and the run lasts for the time that ``vout`` needs to come within the headroom,
``Ron Cs ln(step / headroom)``. At tt that gives 12.9 ns for Ron Cs at 4 pF from the full-scale run, and
then 10.7 ns for the 0.46 V step, as measured. The duration scales with the load, from 8.6 ns at 1 pF to
67.1 ns at 8 pF. A down-step puts the lower terminal on the input side and leaves no excess, and a step
below the headroom leaves none either. Every change between samples above about 0.2 V breaks the row,
including the 0.46 V change between two samples of the full-scale bin-7 sine, so the row cannot be met by
any sizing of the classic cell.

3.3 Three attempts
------------------

Three changes were tried on the schematic, each in its own folder of design/attempts with the netlist as
simulated, and each run through the whole step study of 2026-12-25. The table below gives the worst figures
over the 4 pF cases at the three corners. The settling figure is the worst distance of ``vout`` from
``vin`` at the sampling instant, VGS is read 5 ns before the end of the 3.0 V track, and the held output
is the worst change of ``vout`` from 8 to 243 ns into the hold in which the input steps
(``hold_change_uv``). It is taken from the offset of ``vout`` to ``vin`` plus the input step, because
ngspice's meas keeps seven digits and rounds a level near 2 V to 1 uV. On five runs of the schematic
variant (2026-12-25) a second reading, ``vout`` interpolated in the waveform file at both instants,
agreed within 0.5 uV. That change is the subject of the hold-isolation work and fails the droop row in
every attempt, but an attempt must not make it worse.

.. table:: Attempts at the start-of-track excess, make step on 2026-12-25

   ======================== ================== ================== ================= ========== ==========
   Attempt                  margin_mv,         M1 gate pairs      VGS at 3.0 V      settling   held
                            tt, ss_hot, ff     beyond 3.3 V       tt, ss_hot, ff    worst      output
   ======================== ================== ================== ================= ========== ==========
   classic cell             -2264.0, -2310.2,  2.35 V for 45 ns   3.100, 3.124,     2.1 uV     -2.04 mV
                            -2208.5                               3.071
   1 shaped gate rise       -6.2, -5.9, -6.9   none               3.138, 3.160,     4.6 uV     -2.31 mV
                                                                  3.112
   2 pre-track gate         -4.1, -3.9, -4.5   none               3.095, 3.120,     2.2 uV     -1.34 mV
                                                                  3.065
   3 lower-terminal plate   -4.1, -3.9, -4.5   none, 26 mV to     3.085, 3.110,     69 uV      -8.83 mV
                                               spare at 8 pF      3.054
   ======================== ================== ================== ================= ========== ==========

Attempt 1 (design/attempts/shaped) slows the gate rise with a long, narrow Ms (0.15 / 10 um), so that
``vout`` follows through M1 while the gate climbs, and doubles M1 to 1.4 um to keep settling. The gate
reaches 90 % of its final value 42.7 ns after ``trk`` at ss_hot, and the highest gate-to-output level
during the ramp is 3.235 V with 8 pF. Five sizings were tried, among them a kit rhigh resistor of about
816 kOhm in series with Ms, which worked at the typical corner but cost 80 to 100 mV of VGS and 140 um2.
The doubled M1 doubles the channel charge at turn-off. The step of ``vout`` at the sampling instant grows
from 0.65 to 0.84 mV to 1.35 to 1.73 mV, and its input-dependent part from 0.3 to 3.0 V grows from 0.14
to 0.27 mV at tt, which costs linearity.

Attempt 2 (design/attempts/pretrack with the first inverter sizes, and the schematic) adds the pre-track
transmission gate of section 1.1 and releases the boost 40 ns into the window. M1 keeps its size, so the
charge injection and the settling bound of section 2.1 stay as they were. The price is a fourth phase,
whose timing becomes a requirement on the clock generator (section 5), and four small devices.

Attempt 3 (design/attempts/lowerplate) feeds the bottom plate from the p-well node ``pwsw``, which the
cross-coupled selector holds at the lower of ``vin`` and ``vout``, instead of from ``vin``. The gate then
sits one boost above M1's source. In the selector's dead zone, below about one threshold of difference,
only Mwk pulls the well towards ``vin``, so Mwk was lengthened to 0.3 / 8 um to let ``vout`` arrive first.
Seven variants were tried, among them a selector on the plate itself, a separate lower-terminal node in an
isolbox of its own, and selectors behind boosted switches. The kept variant meets the gate pairs, but
with 26 mV to spare during the race at 8 pF, and the plate now carries the well. At the end of track the
falling top plate drags the plate and the well down by up to 0.75 V, Mw2 refills the well from ``vout``
in hold, and the held output moves by up to 8.8 mV. The variants that isolated the selectors in hold
disturbed the sample by 4 to 7 mV at the sampling instant instead.

Attempt 2 is kept. It meets the gate pairs of M1 at every corner with M1's size, settling and charge
injection unchanged. In all three attempts the binding figure is then set by the coupling tails of
section 3.5, not by M1.

3.4 Pre-track timing
--------------------

The transmission gate is slowest for an up-step that ends at 3.0 V, where only Mtp conducts. The table
below gives ``vin - vout`` at the release of the boost after a full-scale step, and the binding figure,
for four pre-track times (``make step`` on 2026-12-25, variants tpre20, tpre25, tpre30 and schematic).

.. table:: Remaining step at the boost and margin_mv, full-scale up-step

   ========= ================== ================== ==================
   tpre      tt                 ss_hot             ff_cold
   ========= ================== ================== ==================
   20 ns     0.260 V, -4.1      0.512 V, -181.2    0.130 V, -4.5
   25 ns     0.127 V, -4.1      0.313 V, -33.9     0.052 V, -4.5
   30 ns     0.061 V, -4.1      0.187 V, -3.9      0.021 V, -4.5
   40 ns     0.014 V, -4.1      0.064 V, -3.9      0.003 V, -4.5
   ========= ================== ================== ==================

At 25 ns M1's gate-to-drain pair is still beyond 3.3 V for about 2 ns at ss_hot. The boost must
therefore not be released before 30 ns at ss_hot, and 40 ns is the design value. The full-scale
down-step leaves at most 8 mV at 40 ns.

The pre-track time scales with the load. In the run of the schematic variant of section 2.1 (commit
7de6661) with 8 pF, the full-scale up-step at ss_hot leaves M1 259.7 mV beyond 3.3 V from gate to drain
for 23.5 ns (``margin_mv`` -241.8), and 256.0 mV for 23.0 ns (-238.2) at commit 97a1bfa, while 1 and
2 pF and the 0.46 V step at 8 pF keep the figures of the other cases. The run of the cell with the p-well selector (schematic commit 7e528e9) gave 256 mV for 22.6 ns. The
transmission gate and the 40 ns are sized for the 4 pF sampling capacitor, and a larger load needs a
wider gate or a longer phase.

3.5 Coupling tails
------------------

Once M1's excess is gone, the binding figure is set by nodes that a transistor holds at a rail and that a
moving node pushes past it for longer than 1 ns. Since the limit equals the 3.3 V supply, a device with
one terminal on such a node and another on the opposite rail is beyond the limit for as long as the push
lasts. The soa bench prints the worst level held for a whole nanosecond in each phase of its stimulus
(section 3.6). The table below gives the range over the seven corners on the extracted cell, before the
changes of this section (the bench run by hand on the klayout-pex netlist of ``make build`` at commit
21bf2d4, whose layout is that of 68020d1) and after them (``signoff sim signoff/sampler.toml soa``,
``make build`` at 97a1bfa), both on 2026-12-25, with the pair at the worst corner.

.. table:: Margin by phase of the soa bench, extracted cell, mV over seven corners

   ============== ==================== ============== ==================== ==============
   Phase          before               pair           after                pair
   ============== ==================== ============== ==================== ==============
   wake           -5.168 to -4.450     Mpt gd         -0.065 to -0.028     Mwp gd
   boost_0p3      -0.090 to 0.000      Mpd gd         -0.000 to 0.000      ..
   step_up        -1.094 to -0.650     Mip gd         -1.148 to -0.679     Mip gd
   pretrack_3p0   -0.030 to -0.025     Mpt gd         -0.019 to -0.016     Mpt gd
   boost_3p0      -4.453 to -0.920     Mpd gd         -0.005 to -0.000     Ms ds
   hold_3p0       -0.371 to -0.306     Mpt gd         -0.711 to -0.040     Mc gd
   step_down      -2.993 to -1.857     Mwp gd         -2.997 to -1.835     Mwp gd
   pretrack_0p3   -0.998 to -0.745     Mip gd         -0.954 to -0.723     Mip gd
   step_1p42      -0.466 to -0.277     Mip gd         -0.487 to -0.288     Mip gd
   step_1p88      -0.192 to -0.114     Mip gd         -0.200 to -0.119     Mip gd
   step_1p42b     -0.503 to -0.316     Mw3 gd         -0.502 to -0.313     Mwp gd
   pd_entry       -0.241 to -0.015     Mc gd          -0.197 to -0.016     Mcb gd
   pd_release     -1.259 to -0.367     Mpd gd         -0.274 to -0.035     Mc gd
   ============== ==================== ============== ==================== ==============

The wake-up and boost-start tails are mended, and the row is now set by the input steps at every corner.
A figure of -0.000 is a level a few microvolts beyond the limit, which the bench prints to 1 uV.

Wake-up
~~~~~~~

While an empty Cb charges, the top plate rises by 3.3 V in about 15 ns and couples into ``pg`` through the
gate-to-bulk capacitance of Ms and Mqp, whose bulk is the top plate. A displacement current ``C dV/dt``
flows into ``pg``, and a pull-up that returns it to ``vdd`` must let ``pg`` sit above ``vdd`` by that
current times its on-resistance. Three attempts with Mpu on ``vdd`` were recorded first, each in a copy of
the schematic soa deck at tt run by hand on 2026-12-25:

.. table:: Wake-up tail with Mpu on vdd, schematic soa deck, tt

   ==================== ============ ================= =============
   Change               margin_mv    peak excess (mV)  run (ns)
   ==================== ============ ================= =============
   none (Mp 2 um)       -4.063       20.7              38.9
   Mp at 1 um           -2.183       10.8              71.8
   Mp at 0.5 um         -1.209       5.7               127.0
   Mpu at 8 um          -2.074       12.0              38.0
   ==================== ============ ================= =============

Moving the bulk of Ms and Mqp onto ``nwp`` put 3.49 V on Ms from gate to bulk in track. The fix takes the
charge current itself as the reference: Mpu pulls ``pg`` to ``vr``, the node between the always-on PMOS Mr
and the power-down switch Mpd, and ``vr`` sags below ``vdd`` by the charge current times Mr's
on-resistance for as long as the top plate rises. ``pg`` then stays at or below ``vdd`` through the whole
charge. Mr is needed, because a first version that took ``pg`` from ``vp`` behind Mpd lost its pull-up in
power-down. There Mpu drew the charge of ``pg`` out of the isolated ``vp`` at the end of the track in which
``pd`` rose, the top plate refilled ``vp`` through Mp, and the bottom plate dipped through Cb (pd_entry
-4.150 mV at ss_hot on that layout). With Mr, ``vr`` stays on ``vdd`` in power-down. The cost is that
``pg`` follows the sag of ``vr`` at the start of every recharge, which is behind the hold_3p0 figure below.
The remaining wake-up tail is Mwp, whose p-well ``pwsw`` the bottom plate pulls below ``vss`` by about
0.1 mV while the charge current flows through Mb (4.2 fF of wiring between the two trunks).

Boost start
~~~~~~~~~~~

At the start of track Mqp turns Mp off by pulling ``qg`` up to the top plate, while the same edge of
``pg`` starts the boost. On the extracted cell the bottom plate also starts to rise before the gate, as
``pg`` discharges into it through Mpt, so Mp conducts for a few hundred picoseconds from the rising top
plate back into ``vp``. Behind Mpd, ``vp`` then rose above ``vdd`` for 1 to 2 ns, and the rising gate
lifted ``casc`` above ``vdd`` through 1.1 fF of wiring and the gate overlap of Mc while Mk held it. Mpd
and Mk can only return that current with their drains above ``vdd``. Section 6.5 records the trials on
Mqp and Mpd. Mk at 16 um, in a copy of the extracted netlist of d32490e at ss_hot, raised that figure from
-5.289 to -4.236 mV and left the wake-up tail as the worst pair.

Two bleeders now hold both nodes below ``vdd`` while the boost couples into them. Mvb and Mcb (NMOS,
0.3 / 2 um) connect ``vp`` and ``casc`` to ``preb`` with their gates on ``trk``, so they conduct only
while ``trk`` is high and ``pre`` still is, the 5 ns between the start of the boost and the fall of ``pre``.
Each draws 48 uA, which holds ``vp`` and ``casc`` 72 mV below ``vdd`` at tt over that window, and they stop
when ``preb`` rises. Together they take 0.48 pC per period, 0.96 uA at 2 MS/s (a copy of the extracted soa
run at tt with a source in series with each, run by hand on 2026-12-25). Bleeders gated by
``casc`` or by ``hld`` were tried in copies of the extracted netlist and kept the rising ``preb`` coupled
into ``casc`` (Md gd -1.03 mV at ss_hot at the fall of ``pre``), so the gate is ``trk``. What is left
in boost_3p0 is a few microvolts that ``pg`` and ``vp`` carry from the pre-track phase before it, where
the falling output couples into them through 0.07 fF of wiring each.

End of track and power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the discharge at the 3.0 V track-to-hold edge the gate rings below ``vss``, and as Mp starts the
recharge, ``pg`` follows the sag of ``vr`` and pulls the gate down through the gate overlaps of Mpu, Ms and
Mpb. Mc from gate to drain holds 3.3007 V for a nanosecond at ss_hot. ``pd`` enters with the rising edge of
``hldd`` (section 5), where the top plate is still below ``vdd`` after the boost. Raised later in the hold,
Mpd's turn-off charge lifts the isolated top plate above ``vdd`` for the whole power-down.

Input steps
~~~~~~~~~~~

A 2.7 V step in 1 ns couples into the bottom plate through the ``vin`` junction of Mbin and the trunk
beside it, into ``pwsw`` through M1's source junction, and into ``preb`` through the gate overlap of Mtp.
Mb, Mwp and the Min and Mip inverter hold these nodes, and ``qg`` and ``nwp`` follow the bottom plate. A
node held by an on-resistance R against a coupled current I that lasts exactly as long as the 1 ns edge
stays beyond the rail for a whole nanosecond at about I R / 2, so a finite holder cannot bring the tail to
zero, and each attempt below narrows it. Every trial is a copy of the extracted soa run folder of
97a1bfa with devices added in parallel or wiring capacitors set to zero, run by hand on 2026-12-25.

.. table:: Input-step tails, trials on the extracted cell, margin in mV

   ===================================================== ============= ============= ==============
   Change                                                step_down     step_up       pretrack_0p3
                                                         ss_hot        ss_hot        ff_hot
   ===================================================== ============= ============= ==============
   none                                                  -2.997        -1.148        -0.954
   Mwp at 4 um                                           -2.927 (Mw3)  -1.149        -0.986
   Mwp at 4 um, Mqn and Mb doubled                       -1.515 (Mw3)  -1.149        -0.986
   as above, bot and vin wiring to pwsw and qg removed   -1.198 (Mc)   -1.150        -0.988
   Min and Mip doubled                                   -2.993        -0.830 (Mpt)  -0.442 (Mw3)
   Min and Mip at four times                             -2.991        -0.830 (Mpt)  -0.391 (Mw3)
   Min and Mip doubled, Mtp at 2 um                      -2.991        -0.830 (Mpt)  -0.333 (Mw3)
   ===================================================== ============= ============= ==============

Each widening moves the tail to the next node in line, and none reaches zero. They are not kept, because
each also loads a phase or the held output. The steps of the sine (step_1p42, step_1p88 and step_1p42b)
follow the same devices at a sixth of the size.

The end-of-track and power-down tails had three attempts each in the same way, all at ss_hot:

.. table:: End-of-track and power-down tails, trials on the extracted cell, ss_hot, margin in mV

   ======================================== ============ ============ ============ =============
   Change                                   hold_3p0     pd_entry     pd_release   wake
   ======================================== ============ ============ ============ =============
   none                                     -0.711       -0.197       -0.274       -0.037
   Mc and Md doubled                        -0.376       -0.281       -0.281       -0.037
   Mr doubled                               -0.500       -0.202       -0.308       -0.046
   Mpu back on ``vdd``                      -0.307       -0.281       -0.313       -3.764
   ``pd`` 2 ns after ``hldd``               -0.711       -0.274       -0.274       -0.037
   ``pd`` 5 ns after ``hldd``               -0.711       -2.975       -0.274       -0.037
   ``pd`` 20 ns after ``hldd``              -0.711       -4.814       -1.108       -0.037
   ======================================== ============ ============ ============ =============

The small tails before and at the 3.0 V boost were tried three ways: with the wiring from ``vout`` to
``pg`` and ``vp`` removed, pretrack_3p0 read -0.005 mV and boost_3p0 -0.001 mV at ss_hot. Mpu doubled
gave -0.012 and -0.003 mV, and Mpu and Mr doubled -0.009 and -0.002 mV.

Three changes made while choosing the sizes did mend tails. Mwk at 0.6 / 0.6 um lifts the p-well within
1 ns of the boost, where the classic 0.3 / 2 um device left M1 31.8 mV beyond the limit from gate to bulk
for 1.4 ns at ss_hot after the full-scale step. Mwk at 2 um did the same, but its gate capacitance pushed
the floating p-well further down at the end of each track, and the held output then lost 1.7 mV in the
following hold at a 0.46 V input step against 0.22 to 0.47 mV at 0.6 um. Mip at 8 um, against 4 um,
brought the input step in hold from 2 mV to about 1 mV on the inverter.

The tails under a millivolt were run again with ``reltol=1e-5`` (the soa deck of commit 7de6661 at tt with
the option added, 2026-12-25). ``margin_mv`` stayed at -4.063, and the tails kept their size, for example
0.549 against 0.555 mV on Md at the start of hold and 0.247 against 0.200 mV on Mpt after the 0.3 V track.
They come from the circuit, not from the tolerance of the simulator.

3.6 soa bench
-------------

The soa bench (benches/soa.sp, ``[[bench]] soa`` in signoff/sampler.toml) drives the sampler from ``clk``
and ``pd``, so that the clock generator places every phase. Cb starts empty and the synchroniser cleared,
and the first window opens at the first rising ``clk`` edge, 250 ns in. The bench wakes at 0.3 V, steps
the input to 3.0 V and back to 0.3 V, then to 1.42 V, and through the sine's largest change between two
samples (0.46 V, from 1.42 to 1.88 V and back), each step taking 1 ns in the middle of a hold, and it holds
the track-to-hold edge at 3.0 V. ``pd`` rises 100 ns into the seventh window, so the generator passes it
to the switch with ``hldd`` at the end of that window (section 8.3), and falls at 3800 ns in a ``clk``
high phase, after which a whole hold passes and the eighth window opens at 4250 ns. The terminal-pair
checker reads the deck as simulated and prints ``margin_mv``, ``peak_margin_mv`` and
``model_card_margin_mv``, and the margin inside each phase of the table below as ``margin_PHASE_mv``.

.. table:: Phases of the soa bench

   ============== ============== ==========================================================
   Phase          window (ns)    Stimulus
   ============== ============== ==========================================================
   wake           0 to 250       hold with Cb charging from 0 V
   boost_0p3      280 to 315     first boost at 0.3 V
   step_up        620 to 700     0.3 to 3.0 V in hold
   pretrack_3p0   749 to 780     ``vout`` from 0.3 to 3.0 V through the pre-track gate
   boost_3p0      780 to 815     boost at 3.0 V
   hold_3p0       999 to 1010    track-to-hold edge at 3.0 V
   step_down      1120 to 1200   3.0 to 0.3 V in hold
   pretrack_0p3   1249 to 1280   ``vout`` from 3.0 to 0.3 V through the pre-track gate
   step_1p42      1620 to 1700   0.3 to 1.42 V in hold
   step_1p88      2120 to 2200   1.42 to 1.88 V in hold
   step_1p42b     2620 to 2700   1.88 to 1.42 V in hold
   pd_entry       3340 to 3600   end of the seventh track and ``pd`` rising with ``hldd``
   pd_release     3790 to 4510   ``pd`` falling, a hold and the eighth window
   ============== ============== ==========================================================

The boost starts 32 to 60 ns into a window over the corners on the schematic (section 8.4), so each boost
phase spans that range. The soa_cell bench (benches/soa_cell.sp) applies the same input to
``bootstrap_switch`` alone, with the four phases and the cell's ``pd`` driven by ideal sources as the
generator must drive them: the boost 40 ns into each window, ``hldd`` 0.5 ns after ``hld``, and the phases
held in the hold state from the end of the seventh window until ``pd`` falls. Sections 1 to 6 quote the
bench when it drove the cell alone, which is this one. The table below gives ``margin_mv`` of the soa
bench on the schematic (``signoff sim signoff/sampler.toml soa --schematic``) and on the extracted sampler
(``signoff sim signoff/sampler.toml soa``, klayout-pex netlist of ``make build``), both of the tree of this
section on 2026-12-25, beside the figures of the cell alone extracted at 97a1bfa.

.. table:: soa bench, margin_mv

   ========= ============== ============== ======================
   Corner    sampler,       sampler,       cell alone, extracted,
             schematic      extracted      97a1bfa
   ========= ============== ============== ======================
   tt        -4.146         -12.534        -2.225
   tt_cold   -3.676         -9.487         -2.010
   tt_hot    -7.797         -16.824        -2.709
   ss_cold   -3.922         -11.059        -2.181
   ss_hot    -8.145         -23.246        -2.997
   ff_cold   -3.613         -8.488         -1.835
   ff_hot    -7.414         -19.141        -2.483
   ========= ============== ============== ======================

Through the clock generator every figure is set by the generator's own devices (section 8.6): on the
schematic the ramp sensing stages at the start and the end of a window (Msbn at ss_hot, 3.308 V from gate
to drain), on the extracted sampler ``trk`` lifted by the boost and the latch node ``qb``. The cell alone
was set by the 3.0 to 0.3 V step in hold, Mwp or Mw3 from gate to drain, on the extracted cell, because the
bottom-plate trunk lies beside ``vin`` and ``pwsw`` beside it. The instant peak is Ms from the top plate to
the gate at the 3.0 V track-to-hold edge (section 1.3), and the model-card figure, which no 3.3 V circuit
can meet, lies 1.7 V below it.

4 Layout
========

4.1 Floorplan
-------------

layout/bootstrap_switch.py draws the cell with the kit's SG13_dev PCells for the transistors, the isolboxes
and Cb, and reads every size from the schematic netlist. The devices stand in rows, one row per region,
and the regions form two columns on either side of a vertical bus of Metal2 to Metal4 trunks. The left
column holds the pull-up PMOS (Mpu, Mk), the cascode in D3, the NMOS of the pre-track gate, its
inverter and the bleeder of ``vp`` in the substrate (Mvb, Min, Mtn), the switch in D1 (Mwk, M1), the gate
driver (Mqp, Ms), the precharge PMOS (Mw3, Mp, Mw4) and the precharge supply (Mr, Mpd). The right column
holds the discharge stack, the bleeder of ``casc`` and the well park in the substrate (Mcb, Md, Mb, Mwp),
the bottom-plate devices in D2 (Mbin, Mpb, Mpt, Mqn) and the PMOS of the pre-track gate and its inverter
(Mtp, Mip), with Cb above them. The cell measures 50.55 x 75.09 um (``make build`` at 97a1bfa, against
49.15 x 71.59 um at 7de6661). The gate trunk has a free slot on each side, because every femtofarad on it
lowers the boost. In hold the ``vin`` trunk has ``bot``, which is then at ``vss``, on one side and ``vss``
on the other, and the ``vout`` trunk lies beyond ``vss``, so no trunk of a node that moves in hold runs
beside ``vout``. The ``pwsw`` trunk, parked in hold, lies one slot beyond ``bot``. The ``vr`` and ``vp``
trunks lie beside ``vdd`` with a free slot towards ``qg``, because ``qg`` and the top plate lift ``vp`` at
every boost, and both run the height of the left column, since Mpu at its foot takes ``pg`` from ``vr``
and Mvb bleeds ``vp`` in the pre-track row. The ``trk`` trunk joins Mvb and Mcb to Mpt. In the
bottom-plate row the ``trk`` track runs between the ``gate`` and ``pg`` tracks, because ``pg`` falls as the
gate rises and would cost more boost beside it (gate wiring 13.23 fF against 12.28 fF at 7de6661). The
rows of D1 and D2 carry a ``vss`` rail between their lower and upper tracks as a screen.

``vout`` is shielded where it must pass ``vin``. Each device with both nets on its strips (M1, Mtn and
Mtp) carries a Metal1 line on a rail over every gate, between its source and drain strips, dropped to the
rail's track below the row (``vss`` for M1 and Mtn, ``vdd`` for Mtp). Section 6.3 gives the coupling
before and after.

The isolboxes are drawn at the sizes that the rows need, and the schematic carries the same sizes, so
LVS compares them.

.. table:: Isolbox sizes

   ======= ============ ===================== ==========
   Box     W x L (um)   Devices               p-well
   ======= ============ ===================== ==========
   D1      8 x 9        M1, Mwk               ``pwsw``
   D2      11 x 12      Mbin, Mpb, Mpt, Mqn   ``bot``
   D3      9 x 7        Mc                    ``casc``
   ======= ============ ===================== ==========

klayout-pex writes each isolbox with W as the longer side, so its netlist reads D1 as 9 x 8 and D2 as
12 x 11. The area, which LVS compares, is the same. D1 shrank from 8 x 14 um when the selector went.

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
misses the sized ties altogether. In ``make build`` and ``make latchup`` of commit 97a1bfa (2026-12-25)
the farthest N+ of ``bootstrap_switch`` lies 6.75 um from a substrate tie and 7.62 um from a tie of its
isolated p-well, and that of ``isolated_nmos`` 1.93 um from its well tie. At 7de6661 the cell read 5.08
and 7.62 um, before the bleeders joined the substrate rows, and at commit d32490e it read
4.22 and 8.20 um, and the substrate figure then agreed with a hand calculation from the drawn
coordinates, 4.21 um from the corners of two ties in the row of the discharge stack. No hand calculation
was made for the layout of 7de6661.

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

The table below gives the wiring capacitance of the two boosted nodes, of the two signal nodes and of the
whole cell from the klayout-pex netlist of ``make build`` at commit 97a1bfa (2026-12-25), beside those of
commit 7de6661, before the bleeders and Mr, and of commit d32490e, before the well park and the shields.
Each figure is the sum of every wiring capacitor on the net, to ground and to other nets. signoff's pex
check reads the same netlist as the cell's extracted view.

.. table:: Extracted wiring capacitance

   ================ ============ ============ ============ ==========================================================
   Net              97a1bfa      7de6661      d32490e      Largest parts at 97a1bfa
   ================ ============ ============ ============ ==========================================================
   gate             13.23 fF     12.28 fF     12.12 fF     3.95 fF to ``vss``, 2.77 fF to ``vdd``, 1.31 fF to ``trk``
   top              11.50 fF     11.40 fF     10.98 fF     5.56 fF to ``vss``, 2.37 fF to ``bot``, 0.90 fF to ``qg``
   vin              15.73 fF     15.05 fF     14.98 fF     8.36 fF to ``vss``, 3.35 fF to ``bot``, 2.46 fF to ``vdd``
   vout             9.32 fF      8.73 fF      9.32 fF      6.58 fF to ``vss``, 1.25 fF to ``vdd``, 0.26 fF to ``gate``
   whole cell       165.40 fF    131.49 fF    117.84 fF
   ================ ============ ============ ============ ==========================================================

The whole cell grew with the ``vr``, ``vp`` and ``trk`` trunks that now run the height of the bus.
The gate wiring is well under the lower end of the 20 to 40 fF assumed for Cp in 2.2, where it was only
one term beside the device capacitances. Between ``vin`` and ``vout`` the wiring holds 0.064 fF at
97a1bfa and 0.065 fF at 7de6661, down from 0.47 fF at d32490e and from 5.02 fF before the ``vin`` trunk was screened, and ``vin``
couples 0.11 fF into ``pg``, 0.07 fF into ``qg`` and 0.34 fF into the gate. The second extraction was made
once, at commit 0faf932 (2026-12-24), when signoff's pex check still extracted the cell with Magic: for
the same nets Magic gave 11.52 fF on the gate, 11.13 fF on the top plate and 91.15 fF for the whole cell
against 10.77, 10.70 and 86.11 fF from klayout-pex, within 7 %.

5 Requirements on the clock generator
=====================================

The clock generator of the sampler drives the four phases and the ``pd`` input of this cell from
``clk`` and its own ``pd``. The table below lists what the cell needs from it. Every figure comes from the
runs named in the sections given.

.. table:: Phase requirements

   ============================================ ====================================================
   Requirement                                  Reason
   ============================================ ====================================================
   ``pre`` rises at the start of the track      the transmission gate brings ``vout`` to ``vin``
   window                                       before the boost (1.1)
   ``trk`` rises at least 30 ns after ``pre``   at 25 ns M1 is beyond 3.3 V for 2.2 ns at ss_hot
   at every corner, 40 ns by design             after a full-scale up-step (3.4)
   ``pre`` falls after ``trk`` has risen        ``vout`` must not float, and the transmission gate
   (5 ns in the benches), at least 3 ns later   must be off well before the sampling instant. Mvb
   at every corner                              and Mcb bleed ``vp`` and ``casc`` only in this
                                                overlap, and the boost couples into them for 2 to
                                                3 ns (3.5)
   ``hld`` and ``hldd`` fall with the rising    the keeper Mk must not lift ``casc`` before the
   edge of ``trk``, not of ``pre``              boost (1)
   ``trk`` falls a non-overlap gap before       the sampling instant is the rising edge of ``hld``
   ``hld`` rises, 2 ns in the benches           (1.3)
   ``hldd`` rises 0.2 to 0.5 ns after ``hld``   Ms holds the boosted top plate against the
                                                discharged gate until ``bot`` falls (1.3)
   ``hldd`` rises only once M1 is off           Mwp parks the p-well on it, and a well that moved
                                                while M1 conducted would shift the sampling
                                                instant (6.1)
   while ``pd`` is high, ``pre`` and ``trk``    the precharge path is open and every node of the
   stay low and ``hld`` and ``hldd`` stay high  cell is held, with no path from ``vdd`` to ``vss``
                                                (1.5). With the phases left running, ``casc``
                                                overshoots ``vdd`` at each boost as Cb drains (R16
                                                below)
   a power-down that starts in a track ends     the boosted top plate must come down as in 1.3
   that track with the edge order above
   ``pd`` reaches the cell with the rising      in a track ``vp`` is isolated and Mpd's turn-off
   edge of ``hldd`` that ends a track, within   charge lifts it 0.36 V above ``vdd``, and later in
   2 ns of it                                   the hold it lifts the full top plate above ``vdd``
                                                for the whole power-down (3.5)
   after ``pd`` falls, a whole hold phase       Cb recharges from empty through Mr, Mpd and Mp in
   passes before ``pre`` rises                  it (6.5)
   the track window ends 250 ns after ``pre``   settling bound of 2.1
   rises
   ============================================ ====================================================

R16 of the design review is the reason for the phases held in power-down. A review run asserted ``pd``
100 ns into a track and left the four phases running. Cb then drained a little in every period, and at
each boost ``casc`` overshot ``vdd``, so that Md held 3.3051 V from gate to drain for 3.2 ns at ss_cold
after 2 us and 3.3069 V after 10 us. With the phases held in the hold state nothing was beyond 3.3 V. The
soa bench and the long power-down bench (6.5) hold them so, and the sampler's soa bench will assert ``pd``
in the middle of a track through the clock generator.

The cell's ``pd`` needs a clock edge to align with. If the sampler's ``pd`` rises while ``clk`` idles low,
the generator must still end a track before it passes ``pd`` on, or keep it from the cell until the next
track ends. The figures behind the ``pd`` timing are trials on the extracted cell at ss_hot (3.5): with
``pd`` 2 ns after ``hldd`` the power-down entry reads -0.274 mV, at 5 ns -2.975 mV and at 20 ns -4.814
mV. A trial at tt that raised ``pd`` 100 ns into the track, on the extracted cell with the bleeders added
by hand, read -360.98 mV on Mvb from drain to bulk, with ``vp`` 0.36 V above ``vdd``.

A delay of 30 to 50 ns that tracks the process will serve, because the transmission gate is slowest at the
slow corner too. Each nanosecond of pre-track comes out of the boosted part of the window. At 50 ns about
185 ns remain, and M1 alone still settles a full-scale step (4.01 kOhm against a bound of 5.13 kOhm at ss
85 C).

6 Hold isolation
================

6.1 The parked p-well
---------------------

The first cell held the p-well ``pwsw`` of M1 at the lower of ``vin`` and ``vout`` through a
cross-coupled selector (Mw1 and Mw2). In hold that well swung with the input, about 2.5 V for a
full-scale step, and coupled into the held output through the ``vout`` diffusions of M1 and Mw2, the gate
of Mw1 and the wiring. The droop bench of section 6.2 measured -791 uV over 1 us for a 3.0 V sample with
``vin`` falling to 0.3 V in hold (schematic of commit 7e528e9, tt) and -1509 to -1546 uV on the
extracted cell (``make build`` at d32490e), against the 165 uV of the droop row.

The well is now parked at ``vss`` in hold. Mwp, an NMOS in the substrate with its gate on ``hldd``, pulls
``pwsw`` to ``vss`` from the rising edge of ``hldd`` until the next boost, and Mwk ties the well to ``vin``
while the gate is boosted. The selector was removed, because a parked well would turn it on and join
``vin`` or ``vout`` to ``vss`` through it (a trial in review that clamped the well with the selector in
place moved the output by 82 mV). Without the selector nothing else holds the well in track, and it
needs nothing else, because the pre-track phase brings ``vout`` within 65 mV of ``vin`` before Mwk ties
the well to ``vin``. ``vss`` is the only level that is never above ``vin`` or ``vout``, so every junction
in the well stays reverse biased in hold, and M1 sees its held output across a fixed junction.

Mwp acts once M1 is off. At 3.0 V input the falling gate is at 0.48 V (tt) and 0.97 V (ss_hot) when
``hldd`` starts to rise, and the well goes from 2.68 V to within 1 mV of ``vss`` in the following 1.5 ns
(droop bench, extracted cell of ``make build`` at 7de6661). The well therefore moves after the sampling
instant, by the input level, and kicks ``vout`` through M1's ``vout`` junction and the wiring between
the two nets. Section 6.4 gives the effect on the pedestal.

6.2 Droop bench
---------------

The droop bench (benches/droop.sp, ``[[bench]] droop`` in signoff/sampler.toml) drives
``bootstrap_switch`` with the four phases from the testbench and a 4 pF load, in five windows of a
250 ns track and a 1.5 us hold. The first window samples 3.0 V and the input falls to 0.3 V in 1 ns
during the hold, the second samples 0.3 V and the input rises to 3.0 V, and the last three hold 3.0,
0.3 and 1.65 V with no step. Each change of ``vout`` is read from 50 ns after the sampling instant, 50 ns
before the input moves, over 1 us, and ``droop_uv`` is the largest magnitude of the five. ngspice's meas
keeps seven digits, which would round a level near 3 V to 1 uV, so the bench reads ``vout`` as its offset
from the level that the window samples and resolves a change to a few nanovolts. The
terminal-pair checker reads its waveforms as it does those of the soa bench.

The table below gives ``droop_uv`` at every corner with the p-well selector (``signoff sim
signoff/sampler.toml droop``, 2026-12-25, extracted cell of ``make build`` at d32490e), with the parked
well (the same command with and without ``--schematic``, 2026-12-25, commit 7de6661) and with the bleeders
and Mr (the same commands at commit 78c6743, whose bench reads the offsets, on the klayout-pex netlist of
``make build`` at 97a1bfa). The first three columns were read to 1 uV. The signed case behind each worst
figure is given in the text below.

.. table:: droop_uv over 1 us of hold

   ========= =================== =================== =================== =================== ===================
   Corner    selector, extracted parked, schematic   parked, extracted   97a1bfa, schematic  97a1bfa, extracted
   ========= =================== =================== =================== =================== ===================
   tt        1525                0                   44.1                0.08                43.25
   tt_cold   1522                0                   44.0                0.03                43.21
   tt_hot    1531                0.7                 44.7                0.72                43.89
   ss_cold   1509                0                   44.0                0.003               43.18
   ss_hot    1519                0.2                 44.2                0.25                43.43
   ff_cold   1536                0.9                 44.9                0.94                44.12
   ff_hot    1546                4.4                 48.3                4.34                47.51
   ========= =================== =================== =================== =================== ===================

With the selector the worst case was the falling input at every corner (-1509 to -1546 uV), and the
rising input gave +432 to +451 uV. With the parked well the extracted cell reads -44 uV for the fall
and +44 uV for the rise, 48.3 uV at ff_hot with its leakage, and the no-step cases read under 1 uV
except the 0.3 V hold at ff_hot (+4.4 uV), which is leakage (section 6.3). On the schematic the steps
leave only that leakage, at most 4.34 uV. At 78c6743 the extracted cell reads -43.14 to -43.18 uV for the
fall and +43.18 to +47.51 uV for the rise, the worst at ff_hot with 4.33 uV of leakage.

The step study of section 3.3 was run again on the schematic of 7de6661 (``make -j6 step
STEP_VARIANTS=schematic``, 2026-12-25). In the hold in which the input steps, the held output now moves
by at most 0.5 uV over the 4 pF cases at the three corners (1.4 uV with 1 pF, and 0.6 and 1.0 uV at
commit 97a1bfa), against up to 1.34 mV
for the kept attempt with the selector (section 3.3), and in case flat2p0, a hold at ``vin = vout =
2.0 V``, by less than 0.03 uV. The locked droop row is about the sampler, so signoff prints these figures
and leaves the row unmeasured until the sampler exists. The checker's figure on the droop bench is
-1.835 to -2.997 mV over the seven corners of the extracted cell at 97a1bfa (-1.857 to -4.453 mV at
7de6661), set by Mw3 or Mwp from gate to drain at the 3.0 to 0.3 V steps, equal to the soa bench's
figures at every corner (section 3.6).

6.3 Coupling and leakage budget
-------------------------------

The row allows 165 uV on 4 pF, which is 0.66 fC. A full-scale step of 2.7 V may therefore couple through
at most 0.24 fF in all, and a leakage of 0.66 nA uses the whole row over 1 us. The table below lists
each path from ``vin`` and from the p-well to ``vout``, with the wiring read from the klayout-pex
netlists of ``make build`` at d32490e and at 7de6661.

.. table:: Paths into the held output

   ============================= ============= ============= ==============================================
   Path                          d32490e       7de6661       Remark
   ============================= ============= ============= ==============================================
   ``vin`` to ``vout``, wiring   0.467 fF      0.065 fF      rail lines over the gates of M1, Mtn and Mtp
   ``pwsw`` to ``vout``, wiring  0.693 fF      0.182 fF      the well is parked in hold at 7de6661
   M1 ``vout`` junction          in the well   in the well   the well swings with ``vin`` at d32490e only
   Mw2 ``vout`` diffusion, Mw1   in the well   removed
   gate on ``vout``
   ============================= ============= ============= ==============================================

With the well parked only the direct path from ``vin`` is left. By hand it gives
``0.065 fF * 2.7 V / 4 pF = 44.1 uV``, and the droop bench on the extracted cell reads 44.0 uV for both
steps at tt, so the wiring is the whole effect. On the schematic the same steps move ``vout`` by less
than 1 uV. The previous layout would have given 315 uV through its 0.467 fF alone.

The leakage into ``vout`` in hold comes from the three devices on it, each biased as in hold with the
well at ``vss``, ``pre`` at ``vss`` and ``preb`` at ``vdd`` (design/hand/hold_leakage.sp, ngspice
operating point at 85 C, run by hand on 2026-12-25 for mos_tt, mos_ss and mos_ff). The table gives the
current into each device at each held level, as the worse of the two input levels. A negative current
flows out of the device and lifts ``vout``.

.. table:: Leakage on vout in hold at 85 C, in pA

   ============ ================ ================ ================ ================ ================ ================
   Device       tt, 3.0 V        tt, 0.3 V        ss, 3.0 V        ss, 0.3 V        ff, 3.0 V        ff, 0.3 V
   ============ ================ ================ ================ ================ ================ ================
   M1           0.013            -0.002           0.015            -0.002           0.011            -0.002
   Mtn          0.035            0.003            0.044            0.003            0.030            0.003
   Mtp          -0.168           -2.876           -0.157           -1.016           -0.181           -17.337
   total        -0.126           -2.878           -0.103           -1.017           -0.146           -17.339
   ============ ================ ================ ================ ================ ================ ================

The largest is the ``vout`` junction of Mtp to its n-well on ``vdd``, 17.3 pA at ff with ``vout`` at
0.3 V, 2.6 % of the row's 0.66 nA. Over 1 us on 4 pF it gives 4.3 uV, and the droop bench reads
+4.4 uV for the 0.3 V hold at ff_hot.

6.4 Pedestal against the input
------------------------------

A well that moves after the sampling instant kicks ``vout`` by an amount that depends on the input. The
droop bench prints the step of ``vout`` from the input at the sampling instant for the three holds
without a step (``pedestal_0p3_uv``, ``pedestal_1p65_uv`` and ``pedestal_3p0_uv``), read 50 ns into the
hold. The table below gives them at tt. The slope is the difference between 3.0 and 0.3 V, and the bow is
the figure at 1.65 V less the mean of the two ends. M1 is at the hand size of 0.7 um in every row but the
last two, which hold the drawn cell with the tool's 0.8 um and come from ``signoff sim signoff/sampler.toml
droop --corner tt``, with and without ``--schematic`` (2026-12-25, the tree of 4dbc9bc). The schematic
with the selector was run with the droop bench of 7de6661 without its ``pd`` source (``signoff sim
--schematic``, 2026-12-25, schematic commit 7e528e9), the other rows by the runs of section 6.2.

.. table:: Pedestal at tt, in uV

   =================================== ========= ========= ========= ========= =========
   Netlist                             0.3 V     1.65 V    3.0 V     slope     bow
   =================================== ========= ========= ========= ========= =========
   schematic, selector (7e528e9)       -662.8    -735      -794      -131.2    -6.6
   schematic, parked well (7de6661)    -656.6    -759      -848      -191.4    -6.7
   extracted, selector (d32490e)       -983.1    -1271     -1545     -561.9    -7.0
   extracted, parked well (7de6661)    -941.1    -1297     -1640     -698.9    -6.5
   schematic, bleeders (78c6743)       -655.6    -758.3    -847.2    -191.6    -6.9
   extracted, bleeders (78c6743)       -957.6    -1323.3   -1675.7   -718.1    -6.7
   schematic, M1 at 0.8 um (4dbc9bc)   -757.0    -873.9    -975.0    -218.0    -7.9
   extracted, M1 at 0.8 um (4dbc9bc)   -1058.5   -1439.0   -1804.3   -745.8    -7.6
   =================================== ========= ========= ========= ========= =========

The parked well adds a part that is close to linear in the input, 60 uV over the range on the schematic
and 137 uV on the extracted cell, as the well falls by the input level through M1's ``vout`` junction
and the 0.182 fF of wiring. That is a gain error of 0.005 %. The bow, which is the part that distorts,
stays at -6.5 to -7.9 uV, about 1 % of an LSB, in every row. The bleeders and Mr leave the schematic
figures within 1 uV, and the extracted slope grows by 19 uV. The drawn cell's pedestal is 101 to 129 uV
larger than that of 78c6743 on both netlists, and its extracted slope of 746 uV is beyond half an LSB.

6.5 Power-down
--------------

Mpd (8 / 0.5 um, its own n-well on ``vdd``) sits between ``vr`` and the source ``vp`` of Mp, and the
always-on Mr (8 / 0.5 um, gate on ``vss``) between ``vdd`` and ``vr``. With ``pd`` high Mpd opens the
precharge path, so an empty Cb stays empty, and the rest of the cell is held as in hold, with Mpu holding
``pg`` at ``vr``. The powerdown bench (benches/powerdown.sp, ``[[bench]] powerdown``) starts from an empty Cb
with ``pd`` high and the phases in hold for 1 us, releases ``pd``, leaves a whole hold phase of 250 ns, and
tracks 3.0 V twice. In a third window it ends the track at mid-window with the usual edge order, raises
``pd`` with ``hldd`` and stays powered down for 620 ns. No row reads its figures, so signoff run leaves it
out, and its figures come from ``signoff sim signoff/sampler.toml powerdown`` with and without
``--schematic`` (2026-12-25, commit 78c6743, whose bench builds its phases as pulse counts with the gap of
the other benches).

.. table:: powerdown bench, extracted cell of make build at 97a1bfa, bench of 78c6743

   ========= ================ ================ =============== ===================== ============
   Corner    supply in pd     top plate in pd  VGS, 1st track  2nd less 1st (mV)     margin_mv
   ========= ================ ================ =============== ===================== ============
   tt        0.112 nA         0.2 uV           2.917 V         -0.010                -0.224
   tt_cold   0.111 nA         0.1 uV           2.917 V         -0.007                -0.092
   tt_hot    0.166 nA         5.1 uV           2.918 V         -0.020                -0.536
   ss_cold   0.112 nA         0.0 uV           2.955 V         -0.021                -0.270
   ss_hot    0.137 nA         1.7 uV           2.955 V         -0.045                -0.711
   ff_cold   0.118 nA         1.6 uV           2.871 V         -0.003                -0.048
   ff_hot    0.286 nA         21.0 uV          2.873 V         -0.009                -0.347
   ========= ================ ================ =============== ===================== ============

The supply current is the larger of the two power-downs, averaged over their last 500 ns. The top plate
is read at the release, after 1 us with the precharge path open, where the cell without Mpd charged Cb
in about 15 ns (section 3.5). The first track after the release has the boost of the second within
0.045 mV, so one hold phase recharges Cb from empty at every corner. On the schematic the same bench reads
0.101 to 0.290 nA, 3.072 to 3.124 V of VGS and -0.000 to -0.008 mV. The extracted figures of 7de6661 were
0.099 to 0.282 nA, 2.889 to 2.971 V and -4.344 to -5.010 mV, the last set by the wake-up tail. The
checker's worst pair is now at the end of a 3.0 V track, Mc from gate to drain, or Mwp at ff_cold (3.5).

A long power-down was run once at ff_hot, where leakage is largest (benches/pdlong.sp, ``signoff sim
signoff/sampler.toml pdlong --corner ff_hot``, extracted cell, commit 97a1bfa, 2026-12-25). Two windows
track 3.0 V from a charged Cb, ``pd`` rises with ``hldd`` at the end of the second, and the phases stay in
the hold state for 100 us. The top plate, left at 2.820 V by the last boost, rose by 4.6 mV to 2.824 V
over the 100 us and never approached ``vdd``. ``pg`` stayed between 3.2999 and 3.3001 V, ``qg`` within
25 uV of ``vss`` and ``vp`` below 2.825 V. The checker read 0.000 mV over the parked 100 us, -0.196 mV at
the entry and -0.377 mV in the window after the release.

The series switch exposed a race at the start of track. Mqp turns Mp off by pulling ``qg`` up to the
top plate, but the top plate starts to rise as the same edge of ``pg`` starts the boost. While ``vp`` was
``vdd`` itself, the short conduction of Mp from the top plate back into the supply went unseen. Behind
Mpd it lifts ``vp``. On the schematic at ss_hot with Mpd at 4 um and Mqp at 1 um the top plate reached
3.75 V while ``qg`` was still at 0.23 V, and Mpd saw 3.541 V from gate to drain for 1.55 ns. In the
extracted cell the bottom plate also starts to rise before the gate, as ``pg`` discharges into it through
Mpt, so a faster ``qg`` helps less there. The table below gives the trials of commit 7de6661, before the
bleeders and Mr, each a hand-edited copy of the soa deck as signoff sim ran it at ss_hot, run by hand on
2026-12-25. The schematic rows change the schematic netlist of the day, and the extracted rows change
the widths in the klayout-pex netlist of the layout with Mqp at 2 um and Mpd at 4 um.

.. table:: Precharge source at the start of track, soa bench of 7de6661, ss_hot

   ============ ============== ============== ================================== ============
   Netlist      Mqp (um)       Mpd (um)       Mpd gate to drain, peak / run      margin_mv
   ============ ============== ============== ================================== ============
   schematic    1              4              240.9 mV / 1.55 ns                 -2.657
   schematic    1              8              141.4 mV / 1.45 ns                 -3.152
   schematic    1              16             77.3 mV / 1.36 ns                  -3.472
   schematic    2              4              8.6 mV / 1.01 ns                   -3.514
   schematic    2              8              none at the boost                  -4.169
   extracted    2              4              binding, 3.309 V held for 1 ns     -8.792
   extracted    2              8              140.3 mV / 3.49 ns                 -4.462
   extracted    2              16             77.7 mV / 3.39 ns                  -4.914
   extracted    2              32             40.9 mV / 3.20 ns                  -5.175
   extracted    4              4              231.6 mV / 2.69 ns                 -5.460
   extracted    4              8              138.3 mV / 2.59 ns                 -6.477
   extracted    1              8              binding, 3.306 V held for 1 ns     -6.070
   ============ ============== ============== ================================== ============

No width of Mqp or Mpd held ``vp`` for a whole nanosecond at every corner, and the boost-start tail read
-0.920 to -4.453 mV on the soa bench of 97a1bfa with the layout of 68020d1 (3.5). The bleeder Mvb now
holds ``vp`` 72 mV below ``vdd`` through the boost, Mqp at 2 um and Mpd at 8 um are kept, and the
boost_3p0 phase reads -0.005 to -0.000 mV.

6.6 Kickback into the input driver
----------------------------------

Each boost lifts the bottom plate and the p-well from ``vss`` to ``vin`` through Mbin and Mwk, and each
sampling instant moves the bottom plate again before Mb resets it. The driver of ``vin`` supplies that
charge. The kickback bench (benches/kickback.sp, ``[[bench]] kickback``) holds ``vin`` at 0.3, 1.65 and
3.0 V for three windows each and reads the third, whose boost is a steady one with Cb full and ``vout``
at the input. It integrates the current drawn from the ideal source over 100 ns from the rising edge of
``trk`` and over 20 ns from the rising edge of ``hld``, and prints the peak current of the larger
magnitude with its sign. The table below gives the figures from ``signoff sim signoff/sampler.toml
kickback`` on the extracted cell and with ``--schematic``, commit 97a1bfa, 2026-12-25. They are the
input requirement for the datasheet's driver.

.. table:: Charge drawn from vin, extracted cell (schematic in parentheses)

   ========= ===================== ===================== ====================== =====================
   Corner    boost, 0.3 V (pC)     boost, 1.65 V (pC)    boost, 3.0 V (pC)      peak at 3.0 V (uA)
   ========= ===================== ===================== ====================== =====================
   tt        0.012 (0.015)         0.248 (0.168)         0.501 (0.340)          734 (814)
   tt_cold   0.013 (0.015)         0.247 (0.167)         0.498 (0.337)          792 (876)
   tt_hot    0.011 (0.014)         0.248 (0.170)         0.506 (0.346)          629 (696)
   ss_cold   0.016 (0.017)         0.250 (0.170)         0.501 (0.339)          698 (773)
   ss_hot    0.014 (0.016)         0.252 (0.172)         0.509 (0.348)          560 (620)
   ff_cold   0.010 (0.013)         0.244 (0.166)         0.494 (0.336)          879 (974)
   ff_hot    0.007 (0.012)         0.245 (0.168)         0.502 (0.344)          694 (769)
   ========= ===================== ===================== ====================== =====================

The boost charge grows with the input, 0.50 pC at 3.0 V on the extracted cell. On the schematic of commit
21bf2d4 at tt, Mbin carried about 70 % of it and Mwk about 30 %. The sampling instant draws a further 0.020 to 0.036 pC
on the extracted cell (0.017 to 0.023 pC on the schematic). At 0.3 V the boost charge is small, because
the charge that ``trk`` puts on the gate of Mpt returns through Mbin. A hand check on the schematic at
tt, from the bottom-plate and p-well capacitances ramped one by one in ngspice, gave 156.5 and 314.1 fC
at 1.65 and 3.0 V against 152.9 and 325.1 fC in the bench of commit 21bf2d4 before the bleeders. The
extracted cell adds the wiring of ``bot`` and ``pwsw`` to fixed nets. The design review (R17) quotes the
effect on the sample and on SFDR through a source resistance, which the sfdr bench of the sampler will
measure.

7 Sizing tool
=============

``brosize size`` sizes M1 and Cb of ``bootstrap_switch`` from the system figures of a design point and a
table of device data that ngspice measures on the kit. With no options it sizes the specification's point
(12 bits, 0.3 to 3.0 V, 4 pF, 2 MS/s, 250 ns track window, input at bin 7 of 128, 109.375 kHz) and writes
design/sampler.json. Every other device keeps its size from design/cell.toml, which holds the devices of
the schematic with their terminals and the levels of every net at the end of hold and in track. The
figures of this section are those of the committed design/sampler.json, which tests/test_sizing_file.py
reproduces with ``brosize size`` from a clean clone (2026-12-25).

7.1 Device table
----------------

design/devices.json is written by ``python -m brosize.devices`` (``make devices``). One ngspice process
with one thread runs per device type and corner, in a run folder of its own under build/devices, with DC
sweeps whose operating-point outputs (``cgg``, ``cgsol``, ``cgdol``, ``vth``, ``cjd``, ``cjs``, ``ids``,
``ijd``) are written with wrdata and read with numpy. The corners are those of the locked limits file.
The table below lists what it holds for sg13_hv_nmos at L 0.6 um and sg13_hv_pmos at L 0.5 um, each
measured on a two-finger device at finger widths of 0.35, 0.7, 1.4 and 2.8 um.

.. table:: Contents of the device table

   ============================== =================================================================
   Figure                         Sweep
   ============================== =================================================================
   on-resistance times width      VGS 2.4 to 3.6 V, source level 0 to 3.3 V, bulk on the source
                                  and on the rail (``vss`` or ``vdd``), 1 mV across the channel
   threshold                      reverse bias of the bulk 0 to 3.3 V, VGS 3.0 V
   gate capacitance per area      ``cgg`` less both overlaps, at VGS 3.0 V (on) and 0 V (off)
   overlap capacitance per width  ``cgdol``, on and off
   junction capacitance per width drain (inner) and source junctions, reverse bias 0 to 3.3 V
   drain current per width        VGS 0.8 to 3.6 V, VDS 0 to 6.4 V, bulk on the source, 2.8 um fingers
   off leakage per width          gate on the source, VDS 0 to 3.3 V, channel and junction
   MIM capacitance                area and perimeter terms from 10 and 30 um squares of cap_cmim
   ============================== =================================================================

tests/test_devices.py writes the table again and compares every figure within 1e-4. The on-resistance
of 0.7 um fingers at VGS 3.0 V, ss and 85 C is 2844 ohm um, against 2.81 kOhm um from the hand deck
design/hand/ron_per_width.sp at 1 um (section 2.1), and the MIM measures 1.50 fF/um2 and 0.04 fF/um at
every corner.

7.2 Budget
----------

Each closed-form relation is written once in sympy (src/brosize/formulas.py) and evaluated numerically.
The budget of the specification's point is given below.

.. table:: Budget of the specification's point

   ================================ ============================================= ================
   Figure                           Relation                                      Value
   ================================ ============================================= ================
   LSB                              ``V_fs / 2**N``                               659.18 uV
   settling error                   ``LSB / 2``                                   329.59 uV
   time constants                   ``log(V_fs / (LSB / 2))``                     9.011
   usable track time                ``t_track - t_pre - t_edge``                  195 ns
   largest time constant            usable time over the time constants           21.64 ns
   on-resistance bound              largest time constant over ``C_s``            5410 ohm
   jitter-limited SNR at 1 ps rms   ``-20 log10(2 pi f_in sigma_t)``              123.3 dB
   kT/C noise at 85 C               ``sqrt(k T / C_s)``                           35.2 uV
   ================================ ============================================= ================

The pre-track time (40 ns) and the allowance for the gaps and the gate rise (15 ns) are options of the
tool, because they belong to the cell and its clock generator, not to the converter.

7.3 Cell models
---------------

The boosted VGS comes from a charge balance on the nets that join the gate in track (``gate``,
``top``, and ``qg`` and ``nwp`` through Mqp and Mw4). Their charge at the end of hold, with the levels
of design/cell.toml, equals their charge in track, in which every net level is a function of the input
and of the boost. Each transistor adds its intrinsic gate charge (inverted above threshold, to the bulk
below it), its two overlaps and its two junctions, each from the device table, and the MIM capacitors
and the extracted wiring of design/wiring.toml add linear terms. The boost is the root of that balance.
The gate starts at ``vss`` while the source and drain of M1 sit at the input, so M1's overlaps give the
boost a part that falls with the input, as the routing to fixed nets does. design/wiring.toml is written
by ``python -m brosize.wiring`` from the klayout-pex netlist of ``make build`` at 68020d1
(``make wiring``). It puts 34.8 fF from the boosted nets to other nets, 12.3 fF of it on ``gate``.
Before a layout exists, ``--wiring none --gate-wiring C`` takes an estimate from the length of the route
instead. The kit's Magic extraction rules give Metal1 35.0 aF/um2 and 39.6 aF/um of fringe to the
substrate, about 0.09 fF per um of a 0.3 um line before any coupling to its neighbours.

The turn-off instant is the time from the start of a 0.2 ns rising ramp on ``hld`` until the falling
gate crosses the input plus M1's threshold. The gate is discharged by Mc and Md, each taken from the
drain-current table, into the gate's own capacitance. While the gate is above both ``vdd`` less the
threshold of Mpu and the input plus the threshold of Ms, Ms conducts and the top plate falls with the
gate. Over that fraction of a nanosecond Cb keeps its charge, so the bottom plate and ``pg`` follow the
top plate and load the stack with their own capacitance only. A first form of the model held the bottom
plate at the input and predicted 335 ps at 0.3 V and 905 ps at 3.0 V at tt (hand sizes), several times
the transient of the cell (section 7.7), so that form was dropped.

The recharge time is the time for an empty Cb to come within 1 LSB of ``vdd`` through Mr, Mpd and Mp in
series, with ``qg`` and ``bot`` at ``vss``. At each step the current of the chain is found from the
drain-current table, with the node between each pair of devices at the level where both carry it.

The held error is the step of ``vout`` at turn-off from three charges of M1 on the 4 pF capacitor. Half
the channel charge of M1 at its boosted VGS goes to ``vout``, the overlap passes the fall of the gate from
the input plus the threshold to ``vss``, and the ``vout`` junction passes the fall of the p-well from the
input to ``vss`` after the sampling instant (section 6.1). These are M1's own charges only. The wiring
into ``vout`` from the nets that fall at turn-off (the gate, the p-well and the plates of Cb), which the
extracted netlist holds, is left out, and the pedestal that the droop bench measures is larger even on
the schematic (section 7.5).

The SFDR at 109.375 kHz is predicted from the three mechanisms of the plan's linearity section, each
evaluated over one period of the full-scale sine with 512 points. The tracking error is
``-C_s Ron(vin) dvin/dt`` with Ron at the boosted VGS of each input, bulk on the source. The aperture
error is ``dvin/dt`` times the turn-off instant of each input. The charge error is the held error of each
input. The tool reports the largest of harmonics 2 to 10 of each term against the fundamental in dBc,
and the SFDR of their sum, at every corner.

7.4 Sizing rule
---------------

M1 is drawn with an even number of fingers of at most 2.8 um, on a 10 nm grid. For a Cb side the tool
finds the width whose worst on-resistance over the corners and the input range is 65 % of the bound
(``--ron-fraction``, 55 to 75 %), and rounds it up to the grid. Cb is a square cap_cmim, and its side is
the smallest even number of um that keeps the charge-sharing loss (one less the boost at mid-input over
``vdd``) within 10 % at every corner (``--max-loss``) and gives a predicted SFDR of at least 6.02 dB a
bit plus 6 dB, 78.24 dB at 12 bits (``--sfdr-target``), at every corner. The W range runs from the width
at 100 % of the bound to the charge-injection ceiling, at which the spread of the held error over the
input range, scaled with the width, reaches half an LSB. The ceiling follows from M1's own charges
(section 7.3), so it is a figure of the engine and does not bound the drawn cell (section 7.5).

7.5 The specification's point
-----------------------------

The tool gives M1 0.8 / 0.6 um in two fingers of 0.4 um and Cb 24 x 24 um (0.868 pF), from the wiring of
``make build`` at commit e687f7b (``brosize size`` at commit 51b4cfd). The worst on-resistance is 3450 ohm at ss_hot and 3.0 V input, 63.8 % of
the bound. The W range is 0.505 um (settling bound) to 1.084 um (charge-injection ceiling), and the window
of 55 to 75 % of the bound spans 0.674 to 0.938 um. The table below gives the engine's figures at every
corner. None of them is a simulation of the cell.

.. table:: Sizing of the specification's point by corner

   ========= ================= ======= ============= ============ ============= ====== ========
   Corner    VGS at 0.3 /      loss    Ron at 3.0 V  turn-off     held error    SFDR   recharge
             3.0 V (V)         (%)     (ohm)         spread (ps)  spread (uV)   (dB)   (ns)
   ========= ================= ======= ============= ============ ============= ====== ========
   tt        3.066 / 2.961     8.67    2649          31.7         239.1         88.8   37.4
   tt_cold   3.067 / 2.962     8.66    2384          28.9         239.2         90.3   35.4
   tt_hot    3.065 / 2.960     8.71    3252          38.6         239.0         86.2   41.9
   ss_cold   3.092 / 2.996     7.75    2529          30.5         243.1         90.9   49.1
   ss_hot    3.091 / 2.994     7.80    3450          43.3         243.2         86.8   57.3
   ff_cold   3.036 / 2.920     9.76    2232          27.7         235.2         89.4   26.9
   ff_hot    3.034 / 2.918     9.82    3043          36.0         234.6         85.5   32.2
   ========= ================= ======= ============= ============ ============= ====== ========

In the engine the Ron term sets the SFDR at every corner (-84.4 dBc at ff_hot, the worst), the aperture term
is -102.2 to -106.5 dBc and the charge term -117.4 to -119.5 dBc. The charge term is small because the held
error is close to linear in the input (-441 to -680 uV over the range at tt). With the bulk on ``vss`` the
Ron term alone would be -62.6 to -68.5 dBc, which is why the p-well follows the input in track. The turn-off
spread is within the 50 ps of the plan at ss_hot (43.3 ps). The recharge needs at most 57.3 ns (ss_hot) of
the 250 ns hold phase, against 48.3 ns before Mr joined the precharge path. The tool's leakage of M1 is an
upper bound, with the gate and the bulk on the source and 2.7 V across the channel, and reaches 2.86 pA at
ff_hot, 0.71 uV over 1 us on 4 pF. With the gate and the p-well at ``vss`` as in hold, the hand deck of
section 6.3 gives 0.011 pA at ff and 85 C. The jitter-limited SNR is 123.3 dB at the default of 1 ps rms,
and 1 ps is an assumption of the tool, not a figure of the specification.

With M1 at the drawn 0.8 um, the cell's pedestal at tt is 1.4 to 1.7 times the engine's held error on the
schematic and 2.4 to 2.7 times on the extracted cell, and its extracted spread is already beyond half an
LSB (section 6.4). The ceiling of 1.084 um is therefore no limit of the drawn cell. The predicted SFDR is
optimistic against the extracted sampler, whose worst corner is ss_hot, not ff_hot (section 9.1).

7.6 Tool against hand sizes
---------------------------

The table below compares the tool's sizes with the hand sizes of section 2.

.. table:: Tool and hand sizes

   ================= ================== ================== =============================================
   Figure            Hand (section 2)   Tool               Reason for the difference
   ================= ================== ================== =============================================
   M1 width          0.7 um, 2 fingers  0.8 um, 2 fingers  the tool aims at 65 % of the bound and
                                                           counts the extracted wiring, which lowers the
                                                           boost, where the hand sizing took 74 % at a
                                                           VGS of 3.0 V
   worst Ron         4.01 kOhm (74 %)   3.45 kOhm (63.8 %) as above
   Cb                24 x 24 um         24 x 24 um         the same; the tool's side is set by the 10 %
                                                           loss with the extracted wiring
   gate-node Cp      20 to 40 fF        79 to 84 fF        the tool's Cp is the equivalent of the whole
                                                           balance, 34.8 fF of wiring and the overlaps
                                                           of every gate on the boosted nets included
   input-dependent   94 mV              99 mV at tt        the same relation with the larger Cp
   part of the boost
   ================= ================== ================== =============================================

Since commit aeffcb2 the schematic and the layout take their sizes from the sizing file (7.9), so M1
is drawn at 0.8 um. Every bench figure in sections 3 to 6 that names an earlier commit is of M1 at
0.7 um.

7.7 Second simulations
----------------------

``make compare`` (``python -m brosize.compare``) checks design/sampler.json against ngspice runs, each in
its own folder under build/compare with one thread. The on-resistance is an operating point of one
sg13_hv_nmos with M1's size at the engine's boost, bulk on the source. The boost, the loss, the turn-off
instant and the recharge come from a transient of ``bootstrap_switch`` built from design/cell.toml with
the sizes of the sizing file, driven by ideal phases as in the boost bench, with Cb starting empty and
the input at 0.3, 1.65 and 3.0 V in three track windows (benches/compare_boost.sp). The extracted wiring
of design/wiring.toml is added to that testbench as plain capacitors between the named nets. A second
design, sized by the engine without wiring (M1 0.78 um, Cb 18 x 18 um), is run on the same deck without
them. The tolerances are 25 % on the on-resistance and the loss, 25 % of the engine's drop below ``vdd``
on the boost, and a factor of two on the turn-off instant and the recharge time.

The table below gives the figures of ``make compare`` (2026-12-25, commit 51b4cfd, sizing file of this
section). All 60 checked figures agree. tests/test_compare.py runs the same comparison in ``make test``.

.. table:: Engine against ngspice, the sizing file with its wiring

   ========= ================ ================ ================ ================ ================
   Corner    Ron at 3.0 V     VGS at 3.0 V     loss at 1.65 V   turn-off at      recharge
             (ohm)            (V)                               0.3 / 3.0 V (ps) (ns)
   ========= ================ ================ ================ ================ ================
   tt        2649 / 2674      2.961 / 2.920    0.0867 / 0.0965  193 / 212,       37.4 / 39.3
                                                                217 / 198
   ss_hot    3450 / 3488      2.994 / 2.959    0.0780 / 0.0865  220 / 240,       57.3 / 60.2
                                                                251 / 223
   ff_hot    3043 / 3076      2.918 / 2.873    0.0982 / 0.1085  197 / 226,       32.2 / 34.0
                                                                225 / 205
   ========= ================ ================ ================ ================ ================

Each cell gives the engine's figure first. The on-resistance agrees within 1.1 %. The engine's boost is
optimistic by 10 to 13 mV at 0.3 V and by 36 to 44 mV at 3.0 V, so ngspice's loss is 1.11 times the
engine's with the wiring and 1.14 to 1.16 times without it. The engine leaves out the charge that Mp
returns into ``vp`` at the start of the boost (section 6.5), the charge of the bleeders and the well and
isolation diodes, which neither design/cell.toml nor this testbench holds, so the loss of the extracted
netlist will be somewhat higher still.

The turn-off spread does not agree. With the wiring the engine turns M1 off 24 to 31 ps later at 3.0 V
than at 0.3 V, and ngspice 14 to 21 ps earlier, at tt, ss_hot and ff_hot. The sizing file of commit
21bf2d4 gave 20 to 29 ps against 11 to 22 ps earlier at each of the seven corners (``python -m
brosize.compare`` with all seven corners named, 2026-12-25). Without the wiring both put 3.0 V first, the
engine by 6 to 7 ps and ngspice by 15 to 25 ps at tt, ss_hot and ff_hot. The engine's aperture term of
-102.2 to -106.5 dBc rests on that spread, so it is wrong in sign and probably in size. It stays far
below the Ron term even at twice the size, and the settle bench on the extracted sampler will print the
instant at 0.3 and 3.0 V.

7.8 Worked figures of the reference
-----------------------------------

tests/test_formulas.py recomputes the worked figures of "Sampling Circuit System Design: From ADC
Specifications to Bootstrapped Switch Sizing, Layout and Measurement" with the tool's relations and checks
each against a hand computation written out in the test. Where the document's figure does not recompute,
the test keeps it beside the recomputed one and compares only the latter. The table below lists them.

.. table:: Worked figures of the reference, recomputed

   ===================================== ======= ========== ============ ==============
   Figure                                Section Document   Recomputed   Ratio
   ===================================== ======= ========== ============ ==============
   VGS loss, Cboot 10 times Cg           2.2     9 %        9.09 %       0.990
   VGS loss, Cboot 30 times Cg           2.2     3 %        3.23 %       0.929
   1 LSB, 12 bits, 2 V                   4.1     488 uV     488.28 uV    0.999
   0.5 LSB, 12 bits, 2 V                 4.1     244 uV     244.14 uV    0.999
   time constant, 0.5 LSB in 10 ns       2.2     0.42 ns    1.110 ns     0.378
   Ron at 2 pF, 0.5 LSB in 10 ns         2.2     210 ohm    554.9 ohm    0.378
   time constant, 0.5 LSB in 5 ns        2.2     0.84 ns    0.555 ns     1.514
   Ron at 2 pF, 0.5 LSB in 5 ns          2.2     420 ohm    277.4 ohm    1.514
   jitter SNR, 10 MHz, 50 ps             3.2     70 dB      50.06 dB     1.398
   ===================================== ======= ========== ============ ==============

The two loss figures and the LSB agree within rounding. The settling figures do not. Half an LSB at
12 bits needs ``ln(2**13) = 9.01`` time constants, so a 10 ns window allows 1.11 ns, not 0.42 ns, and
halving the window halves the time constant where the document doubles it. The jitter figure is 20 dB
off, and 70 dB would need 5 ps of jitter at 10 MHz.

7.9 Emission
------------

Every device size of every cell is written once, in the sizing file. ``brosize size`` places the two sizes
that it computes (M1 and Cb) and the sampling capacitor Cs beside the hand sizes of the other devices,
which it copies from design/cell.toml, design/clock_generator.toml and design/isolated_nmos.toml, under
the key ``cells``. Cs is the smallest square cap_cmim of at least the specification's sampling capacitance
at the typical corner, with its side rounded up to 0.1 um: 51.6 x 51.6 um, 4.0021 pF.

``brosize emit`` (``make parameters``) turns the sizing file into design/parameters.json, which holds the
SPICE strings of every size (``w``, ``l`` and ``ng`` of a transistor, ``w`` and ``l`` of a capacitor or
an isolbox) by cell and device. Both views read that file and nothing else.

.. table:: Readers of the parameter file

   ========================= ===================================================================
   View                      How the sizes are read
   ========================= ===================================================================
   xschem schematics         every size attribute is ``tcleval([brosize CELL DEVICE KEY])``, a
                             Tcl procedure of xschem/brosize.tcl that looks the string up with
                             tcllib's json package; the netlist rule stops when a lookup fails
   KLayout generators        ``read_cell`` of layout/schematic.py takes the nets from the
                             netlist and the sizes from the parameter file, and stops when the
                             two disagree, which means the netlist is older than the file
   ========================= ===================================================================

tests/test_sizing_file.py regenerates the parameter file and compares it with the committed one, and
fails on any size typed in a schematic. tests/test_emit.py changes the width of M1 of ``isolated_nmos`` in
a copy of the sizing file, emits it, netlists the schematic and generates the layout from the copy, and
reads the new width both in the netlist and in the device that the kit's KLayout LVS deck extracts from
the layout.

8 Clock generator
=================

8.1 Circuit
-----------

``clock_generator`` derives the four phases of section 5 and the switch's power-down input from ``clk``
and ``pd``. It is static CMOS of sg13_hv devices only (95 transistors, NMOS at L 0.6 um or more and PMOS
at L 0.5 um or more) with two cap_cmim delay capacitors, and its sizes are in design/clock_generator.toml.
Section 8.6 gives the rules that its terminal pairs set on the gates.

.. table:: Ports of clock_generator

   ======== ========= ==================================================================
   Port     Direction Function
   ======== ========= ==================================================================
   clk      input     sample clock, high for the 250 ns track window
   pd       input     power-down, asserted high
   pre      output    pre-track phase
   trk      output    boosted track phase
   hld      output    hold phase
   hldd     output    delayed hold phase
   pdl      output    power-down of the switch, to its ``pd`` port
   vdd      supply    3.3 V
   vss      supply    ground and substrate
   ======== ========= ==================================================================

The blocks are listed below in signal order.

.. table:: Blocks of the clock generator

   ============================ ===============================================================
   Block                        Function
   ============================ ===============================================================
   input buffer                 ``clkb`` and ``clki`` from ``clk``
   power-down synchroniser      a master-slave flip-flop with transmission gates that samples
                                ``pd`` on the falling edge of ``clk``, output ``q``, and ``qbd``
                                from an inverter on ``q``, so that no gate outside the latch
                                hangs on a latch node
   track window                 ``win`` is ``clki`` through a transmission gate while ``q`` is
                                low, and held at ``vss`` while ``q`` is high
   pre-track delay              a PMOS of 0.3 / 4 um charges Cd (9.7 x 9.7 um) from the
                                rising edge of ``win``; three inverters turn the ramp into an
                                edge, and ``late`` is ``win`` and that edge, so it falls with
                                ``win``
   track and hold               ``trk`` follows ``late`` through two inverters; ``hld`` is the
                                NOR of ``late`` and ``trk`` delayed by four inverters, so it
                                falls with ``trk`` rising and rises a gap after ``trk`` falls;
                                ``hldd`` is the NOR of ``late`` and ``hldxb``, the node that
                                drives ``hld``, so it falls with ``hld`` and rises two gates
                                after it
   end of pre-track             a second starved stage on Cp (4 x 4 um) delays ``trk``, four
                                inverters make it an edge, and ``pre`` is ``win`` while that
                                delayed ``trk`` is low
   power-down output            ``pdl`` is ``q`` and ``hldd``
   ============================ ===============================================================

The pre-track delay tracks the process because its charge current is a PMOS current, as the transmission
gate's conductance does (section 5): 41.6 ns at tt, 32.1 ns at ff_cold and 59.5 ns at ss_hot on the
schematic (section 8.4). At ss_hot ``trk`` is then high for 191 ns of the window, in which the 3450 ohm of
M1 settles a full-scale step in 124 ns (9.01 time constants of 13.8 ns).

8.2 Start of track
------------------

The first version gave the non-overlap gap to both edges, as a textbook generator does: ``trk`` waited
for ``hldd`` to fall. On the schematic at tt, ``hld`` then fell 0.74 ns before ``trk`` rose, the keeper Mk
lifted ``casc`` to ``vdd``, Mc lifted the gate to 3.27 V and the top plate to 4.09 V before ``trk``, with
Mp still on, which is B1 of the design review again. ``trk`` and ``hld`` now come from the same node
``late`` through chains of equal depth, and the first inverter of the ``trk`` chain is half width, so
that ``trk`` rises 62 to 113 ps before ``hld`` falls on the schematic at tt, ss_hot and ff_cold and 31 to
69 ps before on the extracted sampler at the seven corners (section 8.4). The lead sets the boost through
the charge that Md takes from the gate as the boost starts. The sampler bench at tt on copies of the
schematic netlist of the generator of 8ebe850, with that inverter at 0.6 / 1.2 um and at 0.2 / 0.4 um,
read a VGS of 3.0598 V with ``trk`` 202 ps ahead and 3.1087 V with ``hld`` 44 ps ahead, where Mk and Mc
start to lift the gate from ``vdd`` as in B1, against 3.0960 V with the chosen 39 ps (2026-12-25).
Mhd1, which drives ``hldxb``, is 1.5 times as wide as the inverters beside it, because ``hldxb`` also
drives the ``hldd`` gate. At the normal width the lead is 126 ps and the VGS 3.0731 V at tt, against
78 ps and 3.0866 V.

8.3 Power-down
--------------

``pd`` is sampled on the falling edge of ``clk``, which ends every track window. The rules below follow.

- A ``pd`` that rises during a track lets that track finish. At its falling ``clk`` edge ``q`` rises, no
  further window opens, and ``pdl`` rises with ``hldd``, so the switch opens its precharge path with the
  top plate below ``vdd`` after the boost, as section 5 requires.
- A ``pd`` that rises during a hold lets the next track run, and ``pdl`` rises at its end. Raising
  ``pdl`` in the hold, with Cb full and Mp on, would lift the top plate above ``vdd`` for the whole
  power-down (section 5), so the generator accepts one more sample instead. While ``clk`` idles low after
  such a ``pd``, the switch stays in hold with the precharge path closed and Cb full, which draws no
  current either.
- ``q`` falls at the first falling ``clk`` edge after ``pd`` falls. A whole hold phase follows, in which
  Cb recharges, and the first window opens at the next rising edge. With ``clk`` idling low when ``pd``
  falls, that is the second rising edge after ``pd`` falls.
- In power-down every node is static, and ``clk`` only switches the input buffer and the synchroniser.

The state of the synchroniser at power-up is not defined until the first falling ``clk`` edge. If it
starts low with ``pd`` high, one track runs before the power-down takes effect. A trial run at ss_cold on
the schematic started so (2026-12-25) and opened a window at the first rising ``clk`` edge. Because
``pdl`` is low in that state, the precharge path was open in the hold before it.

8.4 Figures
-----------

The sampler bench (benches/sampler.sp, ``signoff sim signoff/sampler.toml sampler``) drives the sampler
with ``clk`` at 2 MS/s and ``vin`` at 3.0 V, starts with Cb empty and ``pd`` high, releases ``pd`` during
a ``clk`` high phase, raises it 100 ns into a track, releases it again while ``clk`` idles low, and
raises it once more in a hold. The edges are read in the third track after the first release. The table below gives its figures on the
schematic (``--schematic``, one run for each corner) at three corners, and the range of each figure
over the seven corners on the extracted sampler (2026-12-25, the tree of this section, version 7 of
section 8.6).

.. table:: Clock generator and sampler, sampler bench

   ==================================== ========= ========= ========= ====================
   Figure                               tt        ss_hot    ff_cold   extracted, seven
                                                                      corners
   ==================================== ========= ========= ========= ====================
   pre to trk (ns), at least 30         41.56     59.50     32.13     34.58 to 63.42
   trk to the fall of pre (ns), 3       5.98      8.28      4.78      6.24 to 10.66
   trk rise to hld fall (ns)            0.078     0.113     0.062     0.031 to 0.069
   trk rise to hldd fall (ns)           0.050     0.075     0.038     0.007 to 0.037
   non-overlap gap, trk to hld (ns)     0.79      1.00      0.67      1.19 to 1.86
   hld to hldd (ns)                     0.24      0.32      0.20      0.28 to 0.43
   hldd to pdl at power-down (ns)       0.23      0.30      0.19      0.28 to 0.43
   hold before the first track (ns)     249.96    249.92    249.97    249.78 to 249.90
   VGS of M1 in the first track (V)     3.0866    3.1092    3.0567    2.8549 to 2.9491
   VGS two periods later (V)            3.0866    3.1092    3.0563    2.8549 to 2.9491
   supply current, running (uA)         8.48      8.66      8.56      11.12 to 12.08
   supply current, power-down (nA)      0.005     0.067     0.032     -0.003 to 0.724
   same, ``clk`` running (nA)           192.1     186.8     200.3     396.9 to 416.0
   track after ``pd`` in hold (ns)      7751.1    7751.3    7750.9    7751.4 to 7752.1
   hldd to pdl after it (ns)            0.23      0.30      0.19      0.28 to 0.43
   ==================================== ========= ========= ========= ====================

The last two rows and the VGS two periods later come from a second run of the bench with the power-down
in hold added, at tt, ss_hot and ff_cold on both netlists, and the extracted ranges of those rows are
over those three corners. The other figures of that run equal those of the table.

The first track after each release comes at 1751 ns and at 6751 ns, as the rules of 8.3 place it. A
``pd`` that rises in the hold at 7600 ns lets the track at 7751 ns run and raises ``pdl`` with ``hldd``
at its end, as 8.3 requires. The VGS of the first track after a release is within 0.7 mV of that of a
track two periods later at every corner, so Cb is full after the one hold phase. ``hldd`` now follows
``hld`` by two gates, and it still rises after M1 is off: the gate falls to within 0.8 V of ``vout`` 0.09
to 0.14 ns after ``hld`` and ``hldd`` crosses mid-supply 0.11 to 0.18 ns later on the schematic at the
three corners, and 0.16 to 0.24 ns later on the extracted sampler at tt, ss_hot and ff_cold (read from
the waveforms of the runs of the table). The p-well has moved by 50 mV a little before that point, by
coupling from the falling gate.

The power-down current is leakage, largest at ff_hot, and the negative figure at tt_cold is a current of
3 pA into ``vdd``. The bench sets ngspice's gmin to 1 fS, because at the default of 1 pS the conductance
that ngspice places across each of some 180 junctions adds about 0.1 nA (0.264 against 0.166 nA at tt,
the same bench without that line, generator of 8ebe850). That generator drew 0.166 nA at tt in
power-down, and version 7 draws 0.005 nA; the difference was not traced to a device. With ``clk`` running
in power-down, the input buffer and the synchroniser draw 0.19 to 0.42 uA.

8.5 Layout
----------

layout/clock_generator.py draws two stripes, each a row of NMOS facing a row of PMOS across a channel
of Metal2 tracks, with the PMOS rows of both stripes in one NWell. Each column holds one NMOS and its
PMOS, and Metal3 trunks join a net's tracks across the channels. A column may hold one transistor
alone (Mwnn). Cd and Cp sit above the rows, with only Metal1 to Metal3 beneath them. The inputs leave on
the left edge and the outputs on the right, towards the switch. The cell is 57.52 x 28.00 um
(1610.6 um2). In the ``signoff run`` of a clean-clone ``.ci/run`` at 593fe01 (2026-12-25), its DRC found no
violation, its LVS matched 97 devices and 9 ports, and Magic extracted 223.4 fF of wiring.

8.6 Terminal pairs
------------------

The soa bench (section 3.6) drives the sampler through this generator and reads every device of both
cells. Every node of the generator swings between the rails, and with ``vdd`` at the kit's HV maximum a
node that coupling holds a few millivolts past a rail for 1 ns counts against the row as much as a
boosted node does. Each change in the table below answers the worst pair that the checker reported for
the version before it. Versions 3 to 5 answer pairs read on the schematic, and version 6 pairs read on
the extracted sampler of version 5.

.. table:: Changes to the clock generator for its terminal pairs

   ======= ============================================ ============================================
   Version Change                                       Pair it answered
   ======= ============================================ ============================================
   3       the inputs of the ``pre`` NOR exchanged, so   the node between the two PMOS floated with
           that ``winb`` drives the PMOS at the output   the PMOS at ``vdd`` off, 3.622 V across Mpnpb
   3       the non-overlap delay made of four inverters  the ``hld`` NOR kicked ``trkd``, driven by a
           of normal strength                            long inverter, 0.7 V below ``vss``
   3       the track window a transmission gate from     made in the same rework; no pair is
           ``clki`` and a pull-down on ``q``             recorded for it
   4       the synchroniser's feedback inverters and     ``qb`` held 35 mV above ``vdd``
           gates at full strength
   5       a 2.4 um PMOS in the first stage of each      the slow ramps held the first sensing
           ramp sensing chain                            stages beyond the rail
   6       ``hldd`` from ``hldxb`` with one gate less,   ``hldd`` rose 1.2 ns after ``hld`` at ss_hot,
           and Mdd2 at twice the width                   and Ms held the boosted top plate 3.381 V
                                                         above the discharged gate for 1 ns
   6       ``qbd`` from an inverter on ``q`` for every   the edges of ``hlddxb`` and ``winb``, 2.2 and
           gate outside the latch                        1.6 fF away, lifted ``qb`` 25 mV above
                                                         ``vdd`` for 1 ns at tt
   6       Msdn at 1.2 um                                the falling ``late`` pulled ``rampd``, held
                                                         by a 0.3 um NMOS, 177 mV below ``vss``
   7       Cd at 9.7 um and Mhd1 at 0.9 / 1.8 um         none: the pre-track back to 41.6 ns and the
                                                         lead of ``trk`` over ``hld`` to 78 ps at tt,
                                                         after versions 5 and 6 had moved them
   ======= ============================================ ============================================

The figures below are ``margin_mv`` of each version. Versions 2 to 5 come from copies of the bench run by
hand outside the repository, with fewer phases. Those of version 5 extracted and version 7 come from
``signoff sim signoff/sampler.toml soa``, with ``--schematic`` for the schematic (2026-12-25, the tree of
each version; version 5 was not committed on its own).

.. table:: soa bench through the clock generator, margin_mv

   ======================== ========== ========== ==========
   Version                  tt         ss_hot     ff_cold
   ======================== ========== ========== ==========
   2, schematic             -322.3
   3, schematic             -34.8      -81.1      -16.0
   4, schematic             -4.126     -6.473     -3.495
   5, schematic             -3.875     -6.344     -6.715
   5, extracted             -24.632    -80.818    -14.989
   7, schematic             -4.146     -8.145     -3.613
   7, extracted             -12.534    -23.246    -8.488
   ======================== ========== ========== ==========

What remains on the extracted sampler are clock lines held at a rail by their drivers against wiring
coupling. The largest is ``trk``, which lies 1.35 fF from the gate and 2.26 fF from ``pg`` and rises to
3.37 V while the gate boosts at ss_hot, so that every device with a terminal on ``trk`` sees 3.323 V for
1 ns. Next are the latch node ``qb`` at the rising ``clk`` edge, when both of its transmission gates are
turning (3.319 V at ss_hot), and the reset of the ramps on Cd and Cp (3.313 V at tt). Each is a driver's
on-resistance against a coupled edge that lasts as long as the boost, the same mechanism as the
input-step tails of section 3.5. A wider driver on ``trk`` would halve its tail at most and moves the
lead of section 8.2, so the row stays open with the figure of version 7.

9 Sampler
=========

``sampler`` holds ``clock_generator`` (x0), ``bootstrap_switch`` (x1) and the sampling capacitor Cs between
``vout`` and ``vss``. Its ports are those of the plan: ``vin``, ``vout``, ``clk``, ``pd``, ``vdd`` and
``vss``. Its SFDR figures hold for an input at 109.375 kHz (bin 7 of 128), the specification's point.
Near half the sample rate the sampler fails the specification's 72 dB at every corner (section 9.1), and
``brosize size --input-frequency`` sizes a switch for another input frequency.

layout/sampler.py places the two cells from their own GDS files as instances and reads their pins from
the pin labels. The bootstrap cell takes the right column, the clock generator the bottom left, mirrored
so that its outputs face the bootstrap cell, and Cs the top left, level with the bootstrap cell's ``vout``
side, so that the clock generator is as far from the gate and Cb as the outline allows. A channel of
Metal3 columns between the two columns carries ``pre``, ``vss``, ``vdd``, ``pdl`` and ``vin``, with ``vin``
farthest from Cs. ``trk``, ``hld`` and ``hldd`` run in a corridor under the bootstrap cell. A ``vss`` line
lies between the ``vin`` and ``vout`` stubs, and a ``vss`` guard on TopMetal1 between Cs and the top plate
of Cd. Two substrate ties on the corridor complete the ties of the subcells. The cell is 112.17 x
84.11 um, 9434.6 um2, and signoff's pex item extracted 417.4 fF of wiring (``.ci/run`` at 593fe01).

The extracted wiring from ``vin`` to ``vout`` is 0.071 fF for the whole sampler against 0.066 fF for the
bootstrap cell alone. ``pre`` couples 0.250 fF into ``vout``, the delay ramp of Cd 0.127 fF and ``pdl``
0.074 fF, and all three are still in hold. These are sums of the capacitors between the two nets in the
klayout-pex netlists of ``make build`` (2026-12-25, version 7 of section 8.6).

signoff's LVS refuses the sampler for the isolbox of its subcell, as it refuses the bootstrap cell. The deck
LVS stands in, with the bootstrap cell flattened into the sampler (layout/flatten.py), because the deck
draws the substrate over the top cell's extent, which pulls every isolbox of a subcell up into the top
cell. klayout-pex extracts the sampler flat, and ``python -m brosize.flat_names`` renames the nets inside
each subcell instance as signoff names those of its own extractions (``x1_gate`` for ``gate`` inside
``x1``), so that a bench probes ``v(x1.x1.gate)`` on the schematic and on the extracted netlist alike.

9.1 SFDR
--------

No sfdr bench drives the sampler in the sign-off yet, so the figures below come from a deck run by hand
outside the repository with ``signoff sim`` on the extracted sampler (2026-12-25, the tree of 4dbc9bc).
The deck drives ``clk`` at 2 MS/s with a 250 ns high phase, holds ``pd`` low and feeds a 0.3 to 3.0 V sine
through 1 ohm. After four periods, the mean of ``vout`` over the second half of each of 128 holds is one
sample, and an FFT with no window gives the SFDR. The engine's columns come from ``brosize size`` at the
specification's point, and at bin 61 from ``brosize size --input-frequency 953.125k --sfdr-target 20``,
which keeps the drawn sizes (M1 0.8 um, Cb 24 x 24 um).

.. table:: SFDR of the extracted sampler and of the engine, in dB

   ========= ========= ========= ========= =========
   Corner    bin 7,    bin 7,    bin 61,   bin 61,
             engine    sampler   engine    sampler
   ========= ========= ========= ========= =========
   tt        88.8      85.1      70.1      63.9
   tt_cold   90.3      86.2      71.5      66.0
   tt_hot    86.2      82.8      67.4      59.8
   ss_cold   90.9      86.2      72.1      64.5
   ss_hot    86.8      82.2      68.0      58.4
   ff_cold   89.4      86.6      70.6      66.2
   ff_hot    85.5      82.7      66.7      61.8
   ========= ========= ========= ========= =========

The second harmonic sets every figure. At 109.375 kHz the sampler meets the 72 dB row with more than 10 dB
to spare at every corner, and misses the 85 dB stretch row at tt_hot, ss_hot and ff_hot. The engine is 2.8
to 4.8 dB optimistic there, and its worst corner is ff_hot where the sampler's is ss_hot. At 953.125 kHz
the sampler gives 58.4 to 66.2 dB, worst at ss_hot, and fails the 72 dB row at every corner. The engine
is 4.4 to 9.7 dB optimistic at that frequency for the drawn sizes. A switch that ``brosize size
--input-frequency 953.125k`` sizes (Cb 40 x 40 um, 79.5 dB predicted at ff_hot) has not been simulated.

The held samples depend on the time step. The bin 7 column was run with a step of at most 0.1 ns. A step
of 0.5 ns read up to 3.2 dB higher (ss_cold), and 0.05 ns read 0.2 dB higher at ss_hot and 0.4 dB higher
at ss_cold, so the column holds to about 0.4 dB. The three hot corners lie within 0.6 dB of each other,
so the order among them is close to that accuracy. The bin 61 column was run at 0.5 ns, and 0.1 ns moved
the ss_hot figure by 0.07 dB.
