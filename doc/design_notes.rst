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

The cell takes its four phases as ports. The clock generator of a later issue will drive them, and
section 5 lists what it must hold to. The non-overlap gap is needed at the end of track only. At the
start of the boost ``hld`` and ``hldd`` must fall together with the rising edge of ``trk``. If ``hld``
fell earlier, the keeper Mk would lift ``casc`` to ``vdd`` while the gate is still at ``vss``, and the
cascode Mc, conducting backwards, would raise the gate to about one threshold below ``vdd`` and start the
boost with Mp still on. The first boost run showed exactly that.

.. table:: Ports of bootstrap_switch

   ======== ========= ==========================================================
   Port     Direction Function
   ======== ========= ==========================================================
   vin      input     analog input, 0.3 to 3.0 V
   vout     output    switched output, top plate of the sampling capacitor
   pre      input     pre-track phase, high for the first 40 ns of each track window and 5 ns into the boost
   trk      input     boosted track phase, rises as pre has run 40 ns and falls at the end of the window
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
   Mwk        nmos   tie of the p-well to vin during the boost    pwsw, isolbox D1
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

``trk`` rises. Mpt pulls ``pg`` to ``bot``, which is still at ``vss``, so Ms and Mqp turn on. Ms joins the
top plate to the gate, and Mqp pulls ``qg`` up to the top plate, which turns Mp off before the top plate
rises above ``vdd``. The gate rises to about ``vdd * Cb / (Cb + Cp)``, Mbin turns on and lifts ``bot`` to
``vin``, and the top plate and the gate follow to ``vin`` plus the boost. Once the gate is high, Mpb keeps
``pg`` at ``bot``, so Ms and Mqp see exactly the voltage across Cb from gate to source.

1.3 End of track
----------------

``trk`` falls first and changes nothing but Mpt, so the gate stays boosted through the non-overlap gap
and the sampling instant is the rising edge of ``hld``. ``hld`` turns Md on, and the gate is pulled to
``vss`` through the cascode Mc. M1 turns off while ``bot`` is still at ``vin``. As the gate falls, Mpu
pulls ``pg`` to ``vdd``, which turns Ms off at low inputs. At high inputs the top plate stays more than a
threshold above ``vdd``, so Ms stays on until the top plate comes down. About 0.5 ns later ``hldd`` turns
Mb on, ``bot`` falls to ``vss`` and the top plate falls to about ``vdd``. In between, Ms holds the top
plate on its source and the discharged gate on its drain. In the soa bench on the schematic (signoff sim,
2026-12-25) that pair peaks at 5.02 to 5.20 V at the 3.0 V track-to-hold edge and is beyond 3.3 V for
0.46 to 0.50 ns over the seven corners, inside the 1 ns of the binding reading.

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

1.4 Hold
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
2.2 uV of the input (``make step STEP_VARIANTS=schematic``, 2026-12-25). The study also loads the cell
with 1, 2 and 8 pF. At 8 pF, twice the sampling capacitor that the cell is sized for, the full-scale
up-step at ss_hot ends 353.5 uV short, beyond half an LSB, as the bound for that load is 2.7 kOhm.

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
   Mwk        0.6 / 0.6    1      lifts the p-well to ``vin`` within 1 ns of the boost, see 3.5
   Mbin       2 / 0.6      1      ``bot`` follows ``vin`` within a fraction of a nanosecond
   Mpb, Mpt   0.6, 3 / 0.6 1      Mpt overrides Mpu at the start of track
   Mqn        0.3 / 1      1      weak against Mqp, see 1.3
   Mc, Md     8 / 0.6      2      fast gate fall, and a firm hold of the gate against input steps
   Mb         8 / 0.6      4      ``bot`` falls within about 0.5 ns after ``hldd``
   Mp         2 / 0.5      1      Cb recharges in a few nanoseconds
   Mw3, Mw4   0.6 / 0.5    1      well currents only
   Ms         2 / 0.5      1      gate rise
   Mqp        1 / 0.5      1      strong against Mqn
   Mpu, Mk    4 / 0.5      1      hold ``pg`` and ``casc`` at ``vdd`` against coupling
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
``vdd``. M1 and its selector share isolbox D1, whose p-well follows the lower of ``vin`` and ``vout``. The
bottom-plate switch Mbin has isolbox D2 of its own, with the p-well on ``bot``, because in hold its ``bot``
terminal sits at ``vss`` and a shared p-well would be clamped there through its junction. The cascode Mc
sits in isolbox D3 with its p-well on its source ``casc``, which Mk holds at ``vdd`` during track, so Mc
sees ``vin + VGS - vdd``, at most about 2.9 V.

Mb, Mtn and Min are left in the substrate and Mtp and Mip in an n-well on ``vdd``. Their terminals never
leave the range from ``vss`` to ``vdd``, so an isolbox would add nothing.

The cross-coupled selector alone leaves the p-well one threshold below the input once ``vin`` and ``vout``
agree, which put 3.56 V from gate to bulk on M1 for the whole track phase in the first schematic run. Mwk
closes that gap once the gate is boosted. Because the pre-track phase has already brought ``vout`` within
65 mV of ``vin``, no junction can be forward biased by it, and it is sized to lift the p-well within 1 ns
(section 3.5).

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

The pre-track time scales with the load. In the same run of the schematic variant with 8 pF, the
full-scale up-step at ss_hot leaves M1 256 mV beyond 3.3 V from gate to drain for 22.6 ns
(``margin_mv`` -237.9), while 1 and 2 pF and the 0.46 V step at 8 pF keep the wake-up figure. The
transmission gate and the 40 ns are sized for the 4 pF sampling capacitor, and a larger load needs a
wider gate or a longer phase.

3.5 Coupling tails
------------------

Once M1's excess is gone, the binding figure is set by nodes that a transistor holds at a rail and that a
moving node pushes past it by a few millivolts, for longer than 1 ns. The soa bench (section 3.6) was read
window by window on the schematic at tt (signoff sim, 2026-12-25). The table below gives the highest
level held for a whole nanosecond in each window, as the margin to 3.3 V.

.. table:: Margin by phase of the soa bench, schematic, tt

   ================================= ============ =================== ===============================
   Phase                             margin (mV)  Pair                Cause
   ================================= ============ =================== ===============================
   wake-up hold, Cb from 0 V         -4.063       Mpt gate to drain   rising top plate lifts ``pg``
   hold, 0.3 to 3.0 V step in 1 ns   -0.658       Min gate to drain   input lifts ``preb`` via Mtp
   track at 3.0 V                    -0.002       Mpt gate to drain
   hold, 3.0 to 0.3 V step in 1 ns   -1.835       Mc gate to drain    input pulls the gate below vss
   track at 0.3 V after it           -0.826       Mtp gate to bulk    falling vout pulls ``preb`` down
   hold, 0.3 to 1.42 V step          -0.283       Min gate to drain
   hold, 1.42 to 1.88 V step         -0.188       Mpb gate to drain
   hold, 1.88 to 1.42 V step         -0.200       Mpt gate to drain
   ================================= ============ =================== ===============================

The wake-up tail is the largest at every corner. While the empty Cb charges, the top plate rises by
3.3 V in about 15 ns and couples into ``pg`` through the gate-to-bulk capacitance of Ms and Mqp, whose
bulk is the top plate, faster than Mpu returns ``pg`` to ``vdd``. Doubling Mpu halved it to about 2 mV
but took 60 mV off VGS through its gate capacitance, and moving the bulk of Ms and Mqp onto ``nwp`` put
3.49 V on Ms from gate to bulk in track, because ``nwp`` floats up to 3.78 V at low inputs. Neither was
kept. The other tails scale with the edge of the input step, here 2.7 V in 1 ns.

The tail follows from the way ``pg`` is held. While the top plate rises, a displacement current
``C dV/dt`` flows through the coupling capacitance into ``pg``, and Mpu can only return it by letting
``pg`` sit above ``vdd`` by that current times its on-resistance. The level therefore stays above
``vdd`` for as long as the top plate rises, and since the limit equals the 3.3 V supply, any such
current breaks the row. A third trial slowed the wake-up charge instead. In copies of the schematic soa
deck at tt, each run by hand on 2026-12-25, the peak excess of Mpt from gate to drain scaled with the
rate of the top plate, and the run above the limit grew in proportion:

.. table:: Wake-up tail against the rate of the top plate, schematic soa deck, tt

   ==================== ============ ================= =============
   Change               margin_mv    peak excess (mV)  run (ns)
   ==================== ============ ================= =============
   none (Mp 2 um)       -4.063       20.7              38.9
   Mp at 1 um           -2.183       10.8              71.8
   Mp at 0.5 um         -1.209       5.7               127.0
   Mpu at 8 um          -2.074       12.0              38.0
   ==================== ============ ================= =============

Each halving of the rate halves the excess, and none brings it to zero. A smaller Mp also slows the
recharge of Cb in every hold, and at 0.5 um the worst pair moves to the down-step tail of Mc. With these
three attempts (a wider Mpu, Ms on ``nwp``, a slower charge), the wake-up tail is out of reach for the
present way of holding ``pg``. A fix needs ``pg`` held by a path that can sink the coupled current
without rising above ``vdd``, or a wake-up in which the top plate does not move while ``pg`` is held
against ``vss``-side nodes; neither is built.

Three changes made while choosing the sizes did mend tails. Mwk at 0.6 / 0.6 um lifts the p-well within
1 ns of the boost, where the classic 0.3 / 2 um device left M1 31.8 mV beyond the limit from gate to bulk
for 1.4 ns at ss_hot after the full-scale step. Mwk at 2 um did the same, but its gate capacitance pushed
the floating p-well further down at the end of each track, and the held output then lost 1.7 mV in the
following hold at a 0.46 V input step against 0.22 to 0.47 mV at 0.6 um. Mip at 8 um, against 4 um,
brought the input step in hold from 2 mV to about 1 mV on the inverter.

The tails under a millivolt were run again with ``reltol=1e-5`` (the soa deck at tt with the option added,
2026-12-25). ``margin_mv`` stayed at -4.063, and the tails kept their size, for example 0.549 against
0.555 mV on Md at the start of hold and 0.247 against 0.200 mV on Mpt after the 0.3 V track. They come from
the circuit, not from the tolerance of the simulator. Runs that reach 3.3 V within half a microvolt, such
as those of Mp and Mw3 during the 3.0 V track, appear at both tolerances.

3.6 soa bench
-------------

The soa bench (benches/soa.sp, ``[[bench]] soa`` in signoff/sampler.toml) drives ``bootstrap_switch`` with
the four phases from the testbench. It wakes from an empty Cb at 0.3 V, steps the input to 3.0 V and back
to 0.3 V, then to 1.42 V, and through the sine's largest change between two samples (0.46 V, from 1.42 to
1.88 V and back), each step taking 1 ns in the middle of a hold, and it holds the track-to-hold edge at
3.0 V. ``pd`` asserted in the middle of a track joins the stimulus with the clock generator. The
terminal-pair checker reads the deck as simulated and prints ``margin_mv``, ``peak_margin_mv`` and
``model_card_margin_mv``.

The locked soa row is about the sampler, so signoff prints this bench's figures and leaves the row
unmeasured until the sampler exists. The table below gives the figures on the schematic (``signoff sim
signoff/sampler.toml soa --schematic``, 2026-12-25, schematic commit 7e528e9) and on the extracted cell
(``signoff sim signoff/sampler.toml soa``, 2026-12-25, klayout-pex netlist of ``make build`` at commit
d32490e) at every corner.

.. table:: soa bench figures

   ========= ============================ ============================
   Corner    schematic (margin, peak)     extracted (margin, peak)
   ========= ============================ ============================
   tt        -4.063, -1843.3              -4.351, -1746.2
   tt_cold   -4.077, -1832.3              -4.351, -1748.1
   tt_hot    -4.037, -1823.7              -4.369, -1731.1
   ss_cold   -3.921, -1918.7              -4.218, -1816.3
   ss_hot    -3.861, -1896.3              -5.289, -1797.4
   ff_cold   -4.525, -1762.3              -4.797, -1681.9
   ff_hot    -4.505, -1752.7              -4.823, -1661.1
   ========= ============================ ============================

On the schematic the binding figure is the wake-up tail at every corner, Mpt from gate to drain at
3.304 to 3.305 V. The extracted cell keeps that pair at six corners and is 0.27 to 0.33 mV worse there. At
ss_hot its binding pair is Md from gate to drain, which ``casc`` holds at 3.305 V for a nanosecond at the
start of the 3.0 V track (791 ns): the rising gate couples into ``casc`` through 1.11 fF of wiring from
the gate and 1.63 fF from ``pg``, and Mk, at 4 um and slowest at ss_hot, returns it to ``vdd`` too
slowly. In a copy of the extracted netlist with Mk at 16 um, run by hand at ss_hot on 2026-12-25, the
figure rose from -5.289 to -4.236 mV and the wake-up pair of Mpt took over again, so a wider Mk would
only bring ss_hot in line with the other corners. It was not taken into the layout, because the row
would still fail on the wake-up tail at every corner. The instant peak is Ms from the top plate to the
gate at the 3.0 V track-to-hold edge (section 1.3), and the model-card figure, which no 3.3 V circuit can
meet, lies 1.7 V below it.

4 Layout
========

4.1 Floorplan
-------------

layout/bootstrap_switch.py draws the cell with the kit's SG13_dev PCells for the transistors, the isolboxes
and Cb, and reads every size from the schematic netlist. The devices stand in rows, one row per region,
and the regions form two columns on either side of a vertical bus of Metal2 to Metal4 trunks. The left
column holds the pull-up PMOS (Mpu, Mk), the cascode in D3, the NMOS of the pre-track gate and its
inverter in the substrate (Min, Mtn), the switch in D1 (Mw2, Mw1, Mwk, M1), the gate driver (Mqp, Ms) and
the precharge PMOS (Mw3, Mp, Mw4). The right column holds the discharge stack in the substrate (Md, Mb),
the bottom-plate devices in D2 (Mbin, Mpb, Mpt, Mqn) and the PMOS of the pre-track gate and its inverter
(Mtp, Mip), with Cb above them. The cell measures 52.05 x 64.445 um. The gate trunk has a free slot on
each side, because every femtofarad on it lowers the boost. In hold the ``vin`` trunk has ``bot``, which
is then at ``vss``, on one side and ``vss`` on the other, and the ``vout`` trunk lies beyond ``vss``, so
no trunk of a node that moves in hold runs beside ``vout``. The rows of D1 and D2 carry a ``vss`` rail
between their lower and upper tracks as a screen.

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
misses the sized ties altogether. In ``make build`` and ``make latchup`` of commit
d32490e (2026-12-25) the farthest N+ of ``bootstrap_switch`` lies 4.22 um from a substrate tie and
8.20 um from a tie of its isolated p-well, and that of ``isolated_nmos`` 1.93 um from its well tie. The substrate figure agrees with a hand calculation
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

The table below gives the wiring capacitance of the two boosted nodes, of the two signal nodes and of the
whole cell from the klayout-pex netlist of ``make build`` at commit d32490e (2026-12-25), which signoff's
pex check reads as the cell's extracted view (it reports the same 117.8 fF). Each figure is the sum of
every wiring capacitor on the net, to ground and to other nets.

.. table:: Extracted wiring capacitance

   ================ ================ ==========================================================
   Net              klayout-pex      Largest parts
   ================ ================ ==========================================================
   gate             12.12 fF         3.83 fF to ``vss``, 2.79 fF to ``vdd``, 1.11 fF to ``casc``
   top              10.98 fF         5.24 fF to ``vss``, 2.37 fF to ``bot``
   vin              14.98 fF         7.33 fF to ``vss``, 3.35 fF to ``bot``, 1.17 fF to ``pwsw``
   vout             9.32 fF          5.94 fF to ``vss``, 1.04 fF to ``vdd``, 0.69 fF to ``pwsw``
   whole cell       117.84 fF
   ================ ================ ==========================================================

The gate wiring is well under the lower end of the 20 to 40 fF assumed for Cp in 2.2, where it was only
one term beside the device capacitances. Between ``vin`` and ``vout`` the wiring holds 0.47 fF, down from
5.02 fF before the ``vin`` trunk was screened, and ``vin`` couples 0.11 fF into ``pg``, 0.06 fF into
``qg`` and 0.36 fF into the gate. The second extraction was made once, at commit 0faf932 (2026-12-24),
when signoff's pex check still extracted the cell with Magic: for the same nets Magic gave 11.52 fF on the
gate, 11.13 fF on the top plate and 91.15 fF for the whole cell against 10.77, 10.70 and 86.11 fF from
klayout-pex, within 7 %.

5 Requirements on the clock generator
=====================================

The clock generator of the sampler drives the four phases of this cell from ``clk`` and ``pd``. The
table below lists what the cell needs from it. Every figure comes from the schematic runs named in the
sections given.

.. table:: Phase requirements

   ============================================ ====================================================
   Requirement                                  Reason
   ============================================ ====================================================
   ``pre`` rises at the start of the track      the transmission gate brings ``vout`` to ``vin``
   window                                       before the boost (1.1)
   ``trk`` rises at least 30 ns after ``pre``   at 25 ns M1 is beyond 3.3 V for 2.2 ns at ss_hot
   at every corner, 40 ns by design             after a full-scale up-step (3.4)
   ``pre`` falls after ``trk`` has risen        ``vout`` must not float, and the transmission gate
   (5 ns in the benches)                        must be off well before the sampling instant
   ``hld`` and ``hldd`` fall with the rising    the keeper Mk must not lift ``casc`` before the
   edge of ``trk``, not of ``pre``              boost (1)
   ``trk`` falls a non-overlap gap before       the sampling instant is the rising edge of ``hld``
   ``hld`` rises, 2 ns in the benches           (1.3)
   ``hldd`` rises about 0.5 ns after ``hld``    Ms holds the boosted top plate against the
                                                discharged gate until ``bot`` falls (1.3)
   the track window ends 250 ns after ``pre``   settling bound of 2.1
   rises
   ============================================ ====================================================

A delay of 30 to 50 ns that tracks the process will serve, because the transmission gate is slowest at the
slow corner too. Each nanosecond of pre-track comes out of the boosted part of the window. At 50 ns about
185 ns remain, and M1 alone still settles a full-scale step (4.01 kOhm against a bound of 5.13 kOhm at ss
85 C).
