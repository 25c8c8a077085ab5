.. ------------------------------------------------------------------------------
.. design_review.rst    review findings and their cover
.. ------------------------------------------------------------------------------

=====================
Design review record
=====================

1 Findings of the first review
==============================

The first review of the plan found the cases below. Each row gives the failing case, its severity, the fix
that the design carries, and the test or run that covers it. A cover that does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - Precharge PMOS gate tied to the boosted gate puts 6.2 V from gate to drain and well when the gate
       falls with the top plate still boosted.
     - high
     - The precharge gate ``qg`` is a node of its own, driven by the Mqp and Mqn inverter between the two
       plates of Cb, so it stays within the plate voltage (design notes 1.2).
     - ``make boost``, pairs of Mp at the 3.0 V track-to-hold edge. The powerdown bench ends a 3.0 V track
       at mid-window and raises ``pd`` with the phases driven as the clock generator must drive them
       (design notes 6.5). The soa bench drives the sampler through its clock generator and raises ``pd``
       100 ns into its seventh window (design notes 3.6).
   * - R2
     - NMOS devices with a terminal on a boosted node and the bulk on ``vss``.
     - high
     - Isolboxes D1 (M1 and Mwk), D2 (Mbin, Mpb, Mpt, Mqn) and D3 (cascode Mc) with local p-well
       rails.
     - ``make boost``, all six pairs of every device on the schematic, and the soa bench on the extracted
       sampler at seven corners (design notes 3.6).
   * - R3
     - Sub-nanosecond rail overshoot of any 3.3 V stage fails an instant-by-instant reading.
     - high
     - The binding reading counts a pair beyond 3.3 V only after 1 ns without a break. The instant peak is
       printed beside it.
     - tests/test_terminal_pairs.py, 0.9 ns and 1.1 ns excursions.
   * - R4
     - The precharge PMOS well diode charges a discharged Cb, which hides ``precharge_open``.
     - medium
     - Well-select pair Mw3 and Mw4 on ``nwp``. The ``precharge_open`` patch must cut the path on its
       ``vdd`` side, which is now the power-down switch Mpd between ``vdd`` and Mp.
     - Not built yet: the wake bench and the ``precharge_open`` fault.
   * - R5
     - A switch sized for SFDR at 953 kHz settles with margin at half width.
     - medium
     - M1 is sized by settling at 74 % of the bound at ss_hot, 5.41 kOhm once the pre-track phase has
       taken 40 ns of the window, and reaches 148 % of it at half width (design notes 2.1).
     - Not built yet: the ``switch_width_halved`` fault.
   * - R6
     - Input-dependent charge at turn-off with a moving p-well.
     - medium-high
     - Settling-sized M1 with two fingers and ``vout`` on the inner drain. The p-well is parked at
       ``vss`` after the sampling instant (R13), which adds a near-linear part to the pedestal.
     - The droop bench prints the pedestal at 0.3, 1.65 and 3.0 V, and its bow stays at -6.5 to -7.9 uV
       at tt with and without the parked well (design notes 6.4). The engine carries the charge term
       (channel, overlap and the ``vout`` junction under the parked well) and predicts -117.4 to -119.5
       dBc for it at the specification's point (design notes 7.5). Not built yet: the sfdr bench that
       measures the sum, which a hand run of the extracted sampler stands in for (design notes 9.1).
   * - R7
     - A Cboot criterion on the input-dependent VGS asks for 45 to 90 pF.
     - medium
     - Cb is set from nine times Cp and from the input-dependent part of the boost (design notes 2.2).
     - The engine sets Cb from the 10 % loss and the SFDR target and reports the Ron term in dBc
       (design notes 7.4 and 7.5). tests/test_engine.py compares the engine's boost with the first-order
       relation, and tests/test_formulas.py the loss at 10 and 30 times the gate capacitance. Not built
       yet: the ``cboot_tenth`` fault.
   * - R8
     - Noise rows and two OpenMP threads per ngspice run break the CI budget.
     - medium-high
     - ``set num_threads=1`` in the [spice] init of signoff/sampler.toml. Noise rows at tt_hot only.
     - The CI log. Bench times are not measured yet, because no bench runs on the extracted sampler.
   * - R9
     - A fall-time target under 100 ps would oversize the discharge stack.
     - low-medium
     - The requirement is a turn-off spread within 50 ps over the input range at ss_hot.
     - The engine predicts 43.3 ps at ss_hot for the tool's sizes (design notes 7.5), and
       ``make compare`` checks its turn-off instant against the schematic transient (design notes 7.7).
       Not built yet: the settle bench, which prints the instant on the extracted sampler.
   * - R10
     - At the start of track after a full-scale up-step the gate reaches ``vin + VGS`` while ``vout`` and
       the p-well still hold the old sample.
     - high
     - The p-well follows the lower of ``vin`` and ``vout``. A pre-track transmission gate with its gates
       on the rails brings ``vout`` to ``vin`` before the boost (design notes 1.1 and 3.3).
     - ``make step`` and the soa bench (design notes 3.2 to 3.6). No gate pair of M1 is beyond 3.3 V for
       1 ns in any case at any corner.
   * - R11
     - Magic cannot extract a cell with an isolbox.
     - medium
     - klayout-pex extracts ``bootstrap_switch`` in every build and is named as its ``extracted``
       netlist. signoff's own LVS refuses the isolbox, so ``make deck-lvs`` stands in (design notes 4.3).
     - signoff's pex items of both cells pass. Its lvs items are open under 'tool:' rows, and
       ``make deck-lvs`` matches both cells (tests/test_deck_lvs.py covers its reading of the verdict). The
       ``bulk_contact_removed`` fault is caught by it.
   * - R12
     - The gate-to-output excess is not confined to full-scale steps. The headroom ``3.3 V - VGS`` is about
       0.2 V, so every track after an input change above it breaks the row, including the 0.46 V change
       between two samples of the full-scale bin-7 sine (3.55 V for 11 ns at tt).
     - high
     - Three attempts are recorded in design notes 3.3. The pre-track transmission gate is kept, and the
       boost is released 40 ns into the window, at least 30 ns at ss_hot (design notes 3.4 and 5).
     - ``make step`` over step sizes of 0.2 to 2.7 V and loads of 1 to 8 pF at tt, ss_hot and ff_cold,
       and the soa bench with the sine's largest step both ways. The row stays open on the coupling tails
       of B3 (design notes 3.5).
   * - R13
     - The held output follows the input through the p-well. In hold the well followed the lower of
       ``vin`` and ``vout``, swung with a full-scale input step and moved ``vout`` by -791 uV over 1 us on
       the schematic (tt) and -1509 to -1546 uV on the extracted cell, against the 165 uV droop row.
     - high
     - The cross-coupled selector is removed, and Mwp parks the well at ``vss`` from the rising edge of
       ``hldd`` to the next boost (design notes 6.1). The layout carries rail lines over the gates of
       M1, Mtn and Mtp, which bring the ``vin`` to ``vout`` wiring from 0.467 to 0.065 fF (design notes
       4.1 and 6.3). The pedestal was checked against the input (design notes 6.4).
     - The droop bench on the extracted cell at seven corners reads 44.0 to 48.3 uV (design notes 6.2),
       and the terminal-pair checker reads its waveforms with no pair beyond those of the soa bench. The
       locked row stays pending until the sampler exists.
   * - R14
     - The wake-up tail on ``pg``. While an empty Cb charges, the rising top plate couples into ``pg``
       through the gate-to-bulk capacitance of Ms and Mqp, and Mpu can return that current only by letting
       ``pg`` sit above ``vdd``: Mpt from gate to drain at 3.304 V, soa -4.45 to -5.17 mV on the extracted
       cell at every corner (68020d1).
     - high
     - Mpu takes ``pg`` from ``vr``, the node between the always-on PMOS Mr and the power-down switch Mpd,
       which sags below ``vdd`` by the charge current (design notes 1.4 and 3.5). Mr keeps ``vr`` on
       ``vdd`` in power-down.
     - The soa bench prints ``margin_wake_mv``: -0.028 to -0.065 mV on the extracted cell at 97a1bfa, the
       rest being Mwp from gate to drain through the bottom-plate wiring. Three further attempts are
       recorded in design notes 3.5. The long power-down bench holds ``pg`` within 0.1 mV of ``vdd`` over
       100 us at ff_hot (design notes 6.5).
   * - R15
     - The boost-start tail of ``vp`` on the extracted cell. Mp conducts back from the rising top plate
       into ``vp``, and Mpd holds 3.3034 V from gate to drain for 1 ns (ss_cold -3.37 mV, ff_hot -2.14 mV),
       while the rising gate lifts ``casc`` through the wiring.
     - medium
     - The bleeders Mvb and Mcb draw 48 uA each from ``vp`` and ``casc`` into ``preb`` while ``trk`` and
       ``pre`` are both high, which holds both 72 mV below ``vdd`` through the boost (design notes 3.5).
       ``pre`` must fall at least 3 ns after ``trk`` rises (design notes 5).
     - The soa bench prints ``margin_boost_0p3_mv`` and ``margin_boost_3p0_mv``: -0.005 to 0.000 mV
       extracted at 97a1bfa, the microvolts being carried from the pre-track phase. Before, -0.920 to
       -4.453 mV on the same bench.
   * - R16
     - Power-down with the phases running: with ``pd`` asserted 100 ns into a track and the four phases
       left running, Cb drains each period and Md holds 3.3051 V from gate to drain for 3.2 ns at ss_cold
       after 2 us, 3.3069 V after 10 us.
     - medium
     - The clock generator holds the four phases in the hold state while ``pd`` is high, and passes ``pd``
       to the cell with the rising edge of ``hldd`` that ends a track (design notes 5), because Mpd's
       turn-off charge otherwise lifts ``vp`` or the full top plate above ``vdd``.
     - The soa_cell bench asserts ``pd`` in its seventh window as the generator will and prints
       ``margin_pd_entry_mv`` and ``margin_pd_release_mv`` (-0.016 to -0.197 and -0.035 to -0.274 mV
       extracted at 97a1bfa), and the long power-down bench holds 100 us at ff_hot with no pair beyond
       3.3 V while parked. The soa bench now raises the sampler's ``pd`` through the clock generator and
       reads -19.13 to -6.678 mV in ``pd_entry`` on the extracted sampler, set by the generator's own
       tails of design notes 8.6.
   * - R17
     - Kickback into the input driver: each boost draws about 0.50 pC from ``vin`` within 2 ns at 3.0 V
       (733 uA peak on an ideal source). Through a 100 ohm source the held sample shifts by 256 to 283 uV
       and SFDR falls from 85.11 to 84.87 dB (extracted, tt), through 1 kohm to 81.54 dB.
     - low
     - The datasheet states the charge and the peak current as a driver requirement.
     - The kickback bench at 0.3, 1.65 and 3.0 V: 0.007 to 0.016, 0.244 to 0.252 and 0.494 to 0.509 pC
       per boost on the extracted cell at 97a1bfa, peak 560 to 879 uA at 3.0 V (design notes 6.6). Not
       built yet: the datasheet and the SFDR against source resistance beside the sfdr bench.
   * - R18
     - tests/test_benches.py marked every case skipped when ngspice was not on PATH, so a machine without
       it passed ``make test`` with those cases unrun.
     - low
     - The module looks ngspice up in each case and fails when it is missing.
     - tests/test_benches.py, ``test_missing_ngspice_fails``, which empties PATH and expects the failure.

2 Cases of the second review
============================

A second reading of the plan raised the cases below. They are answered on the schematic where the part
exists, and carried on the pending list where it does not.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - Mbin sharing M1's p-well clamps that well near 0.7 V in hold through its ``bot`` junction, and the
       selector then drains ``vin`` and the held ``vout`` into ``vss``.
     - high
     - Mbin sits in isolbox D2 with its p-well on ``bot``.
     - ``make step``, case flat2p0: a hold at ``vin = vout = 2.0 V`` moves ``vout`` by less than 0.03 uV
       over 235 ns at tt, ss_hot and ff_cold (``make -j6 step STEP_VARIANTS=schematic``, 2026-12-25,
       schematic commit 7de6661). The droop bench holds 3.0, 0.3 and 1.65 V without a step for 1 us and
       moves ``vout`` by at most 4.4 uV there (design notes 6.2). Mbin's well is unchanged by the parked
       well of R13.
   * - S2
     - The known M1 up-step excess hides any other device that is overstressed every cycle, because the
       row reports the worst pair only.
     - medium
     - The excess itself is removed by the pre-track phase (R12), so the row's worst pair is no longer a
       known one. The terminal-pair checker lists every pair beyond the limit for more than 1 ns.
     - The soa bench. The project row over all pairs but M1's was not added, because the locked row no
       longer fails on M1 at all.
   * - S3
     - At the end of track the PMOS between the top plate and the gate sees the boosted top plate on one
       side and the discharged gate on the other.
     - high
     - Ms is in the device table (design notes 1). Mpu pulls ``pg`` up as the gate falls, and ``hldd``
       follows ``hld`` by two gates of the clock generator (0.20 to 0.32 ns on the schematic), so the top
       plate comes down well within 1 ns. At high inputs Ms stays on until then.
     - The soa_cell bench at all seven corners with ``hldd`` 0.5 ns after ``hld``: Ms peaks at 5.02 to
       5.20 V from top plate to gate and is beyond 3.3 V for 0.46 to 0.50 ns (design notes 1.3). The soa
       bench on the extracted sampler: 4.75 to 5.01 V for 0.22 to 0.35 ns (B10).
   * - S4
     - After power-down the first clock pulse may be dropped without notice.
     - medium
     - The clock generator samples ``pd`` on the falling ``clk`` edge, so that a whole hold follows its
       release and tracking starts at the second rising ``clk`` edge after ``pd`` falls when ``clk``
       idles low (design notes 8.3).
     - The sampler bench releases ``pd`` with ``clk`` idling low and reads the first track at 6751 ns, the
       second rising edge, with the VGS of a later track (design notes 8.4). Pending row
       ``sampler:spec:first_sample`` until the wake bench runs on the extracted sampler.
   * - S5
     - The droop bench starts after the input has moved during hold and misses the p-well kick into
       ``vout``.
     - medium
     - The droop bench starts its reading 50 ns before ``vin`` moves and steps ``vin`` full scale both ways
       during hold, with ``vout`` held at 3.0 and at 0.3 V (design notes 6.2).
     - The droop bench on the extracted ``bootstrap_switch``. Pending row ``sampler:spec:droop`` until the
       bench holds the sampler.

3 Found while building
======================

The cases below came up in the schematic and extracted runs of the cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - B1
     - With a non-overlap gap at the start of track, the keeper Mk lifts ``casc`` to ``vdd`` while the
       gate is low, and Mc, conducting backwards, starts the boost before ``trk`` with Mp still on.
     - high
     - ``hld`` and ``hldd`` fall together with the rising edge of ``trk``. The gap stays at the end of
       track only. This is a requirement on the clock generator.
     - ``make boost`` runs with this phase relation, and the clock generator keeps it (B8).
   * - B2
     - The bottom plate moves by 0.22 to 0.37 V over the three corners before M1 is off, dragged by the top plate through
       Ms and by the falling gate through the gates of Mbin and Mpb.
     - medium
     - None yet. The reset through Mb follows the turn-off of M1, and the charge comes from ``vin``.
     - ``make boost`` prints ``bot_shift_low_v`` and ``bot_shift_high_v``. Its effect on the sample with
       a real source is not measured yet.
   * - B3
     - Nodes held at a rail by a transistor are pushed past it by coupling for longer than 1 ns. The
       precharge of an empty Cb lifts ``pg`` about 20 mV above ``vdd`` for 24 to 60 ns, and a full-scale
       input step in 1 ns during hold pulls the gate up to 8 mV below ``vss`` for some 5 ns. With M1's
       excess gone these tails set the soa figure: -4.169 to -4.929 mV on the schematic and -4.450 to
       -5.168 mV on the extracted cell over the seven corners (commit 7de6661, design notes 3.6).
     - high
     - Mpu, Mpt, Mk, Mc and Md were widened, which removed a 28 mV excess of ``casc`` at the start of
       track and halved the others. Mwk at 0.6 / 0.6 um and Mip at 8 um mended two more (design notes
       3.5). The wake-up tail on ``pg`` is mended by R14 and the boost-start tails by R15. The input-step
       tails stay open with three attempts each, because a node held by a finite on-resistance against a
       coupled 1 ns edge stays beyond the rail for a whole nanosecond (design notes 3.5).
     - The soa bench reads the margin of each phase at seven corners: -1.835 to -2.997 mV on the extracted
       cell at 97a1bfa, set by the 3.0 to 0.3 V step in hold. A rerun at ``reltol=1e-5`` kept -4.063 mV at
       tt on the cell of 7de6661.
   * - B4
     - The rising edge of ``hld`` lifts ``casc`` to 3.38 V for about 2 ns at the start of every hold at
       ss_hot, across the drain of Md. On the extracted cell the rising gate at the start of the 3.0 V
       track also held ``casc`` at 3.305 V for a nanosecond through 1.11 fF of wiring from the gate and
       1.63 fF from ``pg``, which set the extracted figure at ss_hot (-5.289 mV at d32490e). In the layout
       of 7de6661 the same tail peaks 20.8 mV above the limit for 3.4 ns but holds less for 1 ns than the
       wake-up tail of B3.
     - medium
     - The rising gate's part is mended by the bleeder Mcb (R15). The rising edge of ``hld`` still lifts
       ``casc`` at the start of hold, under the level held for 1 ns.
     - ``make boost``, ss_hot, and the soa bench on the extracted cell (``margin_boost_3p0_mv``).
   * - B5
     - The kit's ptap1 PCell carries a ``sub!`` text over a Substrate marker, which the LVS decks extract as
       a ptap1 device that no schematic holds.
     - low
     - The layout draws its own p+ ties (Activ, pSD, Cont and Metal1) instead of the PCell.
     - ``make deck-lvs``.
   * - B6
     - The kit's LVS deck as installed connects the isolbox I terminal to nBuLay only, so an isolbox whose
       ring is on ``vdd`` or ``iso`` can never match its schematic there.
     - medium
     - ``make deck-lvs`` runs the copy of the deck that klayout-pex ships, which ties the ring to I.
     - ``make deck-lvs``. On the installed deck, ``isolated_nmos`` reads "Netlists don't match" and the
       deck LVS reader reports the missing ``iso`` pin, which agree.
   * - B7
     - With the power-down switch Mpd in series, the source ``vp`` of Mp is no longer a rail. At the start
       of track the top plate rises before ``qg`` has turned Mp off, and Mp lifts ``vp`` above ``vdd``: on
       the schematic at ss_hot with Mqp at 1 um, 3.541 V from gate to drain of Mpd for 1.55 ns.
     - medium
     - Mqp at 2 um turns Mp off first on the schematic, and Mpd at 8 um holds ``vp`` on the extracted
       cell, where the bottom plate also rises early. Mpd sits next to Mp with a short ``vp`` trunk beside
       ``vdd`` (design notes 4.1 and 6.5).
     - The soa and powerdown benches at seven corners. The bleeder Mvb of R15 holds ``vp`` below ``vdd``
       through the boost (design notes 6.5).
   * - B8
     - A clock generator that gives the non-overlap gap to both edges lets ``hld`` fall before ``trk``
       rises: on the schematic at tt ``hld`` fell 0.74 ns first, and the keeper and the cascode lifted the
       gate to 3.27 V with Mp still on, which is B1 again.
     - high
     - ``trk`` and ``hld`` come from the same node through chains of equal depth, with the first inverter
       of the ``trk`` chain at half width, so that ``trk`` rises first (design notes 8.2).
     - The sampler bench prints ``hld_lag_ns``: 0.062 to 0.113 ns on the schematic at tt, ss_hot and
       ff_cold (design notes 8.4).
   * - B9
     - The clock generator's own nodes pass the rails. In the first soa run through the generator the
       series node of a NOR floated to 3.622 V across its PMOS, the NOR of ``hld`` kicked a slowly driven
       delay node 0.7 V below ``vss``, and the latch node ``qb`` sat 35 mV above ``vdd``: -322.3 mV at tt on
       the schematic.
     - high
     - Versions 3 to 7 of design notes 8.6: NOR inputs ordered, delay and latch inverters at full
       strength, wide PMOS in the ramp sensing stages, the latch nodes buffered before they leave the
       latch.
     - The soa bench on the extracted sampler: -23.246 to -8.488 mV over the seven corners, the rest being
       clock lines held against coupling for 1 ns (design notes 8.6). Pending row ``sampler:spec:soa``.
   * - B10
     - On the extracted sampler ``hldd`` rose 1.2 ns after ``hld`` at ss_hot, and Ms held the boosted top
       plate 3.381 V above the discharged gate for 1 ns, against the budget of S3.
     - high
     - ``hldd`` is taken from the node that drives ``hld``, one gate earlier, through a wider inverter.
     - The soa bench's ``hold_3p0`` phase on the extracted sampler: Ms beyond 3.3 V for 0.22 to 0.35 ns
       over the seven corners, and the sampler bench's ``hldd_delay_ns`` (design notes 8.4).
   * - B11
     - A ``pd`` that rises during a hold lets one more track run before the switch powers down, so the
       sampler takes one sample after ``pd`` is asserted.
     - low
     - This is the rule of design notes 8.3: raising the cell's ``pd`` in the hold, with Cb full and Mp on,
       would hold the top plate above ``vdd`` for the whole power-down.
     - The sampler bench raises ``pd`` in a hold at 7600 ns: the track at 7751 ns runs and ``pdl``
       rises 0.19 to 0.43 ns after ``hldd`` at its end, at tt, ss_hot and ff_cold on the schematic and the
       extracted sampler (design notes 8.4).
   * - B12
     - The power-down synchroniser has no reset, so its state at power-up is not defined until the first
       falling ``clk`` edge, and one track can run with ``pd`` high and the precharge path open before it.
     - medium
     - None yet. The datasheet must state that ``clk`` has a falling edge with ``pd`` high before the
       first sample.
     - A trial run at ss_cold on the schematic that started so (design notes 8.3). No bench.
   * - B13
     - The engine's held error counts M1 alone, and its SFDR was never set against the extracted
       sampler.
     - medium
     - The documents call both the engine's (design notes 7.3 to 7.5, 9).
     - Design notes 6.4 and 9.1. No sfdr bench yet.
