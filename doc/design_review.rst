Design review
=============

The first table holds the findings against the plan that came with it, made
before any design work. The second holds a later set of cases read from the
plan and the specification, and the third what turned up while the comparator
was built. The fourth holds the review of the change to a folded first stage,
and the fifth what turned up while that stage was built. The sixth holds the
review of the native-pair comparator, whose ids N1 to N4 are those of that
review and are read with their section, and the seventh what turned up while
the native pair was built. The eighth holds the review of the ramp buffer and
the reset timing (B1 to B3). Each finding held for the plan as written. The table gives the failing case, its severity, the fix
that the plan now carries, and the test or run that covers it. Where the part
is not built yet, the entry names the row of ``signoff/pending`` that keeps it
open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A pMOS threshold of the wrong sign in the table reader moves no
       predicted figure, because sizing reads only ID/W, gm/ID and
       capacitances. ngspice also reports pMOS ``vth`` and ``vgs`` as
       positive magnitudes.
     - high
     - Tables state their sign convention and store pMOS rows in the kit's
       signs, converted when the table is written. Predicted bias points
       carry the signed threshold.
     - ``tests/tables.test`` (tables-sign-1 to tables-sign-3, tables-signs-1
       and -2, and tables-op-DEVICE, which hold one ID/W, gm/ID and threshold
       entry of each device type against its own ``.op``).
       ``make check-predicted`` holds every device's signed threshold and
       VGS minus threshold at the trip point against an ngspice ``.op`` at
       the six binding corners, and the planted fault
       ``pfet_threshold_sign`` is caught by it in the sign-off run.
   * - R2
     - Base and stepped pulses from different mismatch draws give a step
       sigma of 400 to 570 ns at ss 1.0 V.
     - high
     - Every pulse of a sample comes from consecutive cycles of one
       transient, with the DUT steps switched in during reset.
     - Not built yet (``lakesizer:bench:pulse``).
   * - R3
     - The sense-node parasitic is a large-signal charge that small-signal
       tables and the extracted netlist both miss.
     - high
     - The size stage measures the SENSE charge with a schematic transient
       at all six corners, and the drawn C2 is centred on it.
     - ``lakesizer sense`` (``build/capsensor/sense_charge.tsv``) and
       ``tests/sense.test``. The figures differ from the plan's, see N1.
   * - R4
     - The kit's mismatch divides by ``mult`` and ignores ``m``, while
       ngspice multiplies the current by ``m`` only.
     - medium
     - A device of N units is written ``mult=N m=N``. The W/4 fault changes
       W, not the unit count.
     - ``tests/multiplier.test`` (half the sigma, four times the current, and
       each form alone failing its half).
   * - R5
     - Paired pulse runs push CI past 60 minutes on 2 cores.
     - high
     - One transient a sample holds all its cycles. Each issue records its CI
       minutes and core count.
     - ``reports/capsensor_comparator.md`` records the CI minutes of this
       issue. The pulse runs are not built yet.
   * - R6
     - With the fall ending 200 ns before release, SENSE is 28 mV off VSS at
       release at ss 1.0 V, and the residue grows with C1.
     - high
     - The sawtooth falls when RST rises, leaving 900 ns to settle, and the
       switch is sized for an RC of 100 ns or less (50 ns after B2).
     - ``lakesizer capacitors`` sizes the switch (0.42/0.5 um, 12.2 ns with
       C1, C2 and the trim at cap-high, ss 1.0 V) and the project row
       reset_release holds SENSE within 0.1 mV of VSS at release at every
       corner and crossing on the extracted cell (reset bench, see
       ``reports/capsensor_capacitors.md``). ``tests/capacitors.test``
       covers the sizing just inside and just past the least width.
   * - R7
     - With the offset split evenly between pair and mirror, a W/4 pair reads
       3.16 mV and a 40-sample sigma misses it for a third of seeds.
     - medium
     - The mirror takes a long L and a large area so that the pair holds at
       least 85 % of the variance. The pair is sized for about 2.2 mV.
     - ``[[fault]] comparator_pair_w4`` in ``signoff/capsensor.toml`` and the
       offset split in ``reports/capsensor_comparator.md``.
   * - R8
     - At the cap-low crossing a 50 fF unit array gives a 293 ns step, and
       the kit has no section pairing slow or fast transistors with low or
       high capacitors.
     - medium
     - Larger units, the effective C2 centred near 490 fF, and crossing
       corners named as a transistor section plus a passive corner.
     - The spec validator accepts a transistor section with res and cap
       both low or both high (``tests/spec.test``, spec-6.4 and on). The
       array of 62.5 fF units (see S1) is built, and ``make equations``
       puts every charge point at every passive corner inside the window
       with the extracted fringe and wiring (12.48 ns of margin at the
       binding combinations).
   * - R9
     - With 100 fC per event and 300 ns of dead time, the rate bends 6.4 %
       from its line at 100 nA.
     - low
     - C times the threshold step is sized so that 100 nA times the dead
       time is at most 5 % of it, or the reset subtracts a charge packet.
     - Not built yet (``lakesizer:cell:iafcell``).
   * - R10
     - With the compensated C2, halving it gives about 136 ns, not 125 ns.
     - low
     - The fault requires LVS and pulse_step_5ff to fail, with the step
       worked out from the drawn C2 and the measured parasitic.
     - ``[[fault]] c2_halved`` fails lvs in the sign-off run; the expected
       step (about 150 ns) is worked out in
       ``reports/capsensor_capacitors.md``. The entry against
       pulse_step_5ff comes with the pulse bench
       (``lakesizer:fault:c2_halved_pulse``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - C1 of 500 fF in units of 100 to 125 fF cannot make a drawn C2 near
       440 fF. With C2 of 400 fF the step at cap-high is 193 ns, and with
       500 fF at cap-low it is 321 ns (50 fF of parasitic held fixed).
     - medium
     - Units that divide both capacitors, such as 62.5 fF with eight for C1
       and seven for C2 (about 209 and 285 ns at the two passive corners).
     - ``tests/equations.test`` reproduces the case with the plan's factors,
       and ``make equations`` gives 192 ns (100 fF units, cap-high), 317 ns
       (125 fF, cap-low) and 207 to 285 ns (62.5 fF) with the kit's own
       factors. The array is built of 62.5 fF units, eight for C1 and seven
       for C2, and the rows capacitor_unit and capacitor_c1 hold the
       extracted unit and C1 against the kit's formula evaluated at one corner
       (62.50 and 500.0 fF at the nominal MIM corner).
   * - S2
     - The integrate-and-fire node can start at 0 V with a negative input
       current. The DN comparator is active from the start, no edge ever
       comes, and the one-shot never fires again.
     - medium
     - The reset switch stays closed while either comparator is active, and
       the one-shot only sets the least reset time. The rate bench starts
       from 0 V and from VDD with both current signs.
     - Not built yet (``lakesizer:cell:iafcell``, ``lakesizer:bench:rate``).

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - The plan expects about 40 fF of SENSE charge from a 30/2 um pair. The
       built comparator (pair 24/2 um a side) takes 45 to 131 fF, largest at
       ff 1.0 V, and longer pairs at equal area take more, not less. MP1 is
       in triode while SENSE is near 0 V and TAIL is held by the mirror, so
       the gate sees its whole channel. The spread is about 9 % of the pulse
       step either way.
     - medium
     - None in the comparator yet. The drawn C2 of the capacitor pair must be
       centred on these figures, and the window of pulse_step_5ff checked at
       the passive crossings with them.
     - ``lakesizer sense`` at six corners. Open under
       ``lakesizer:cell:capacitor_pair``.
   * - N2
     - The kit's models move with W up to about 7 um, so tables swept at a
       reference width of 10 um are off for narrow units by up to 37 % in
       ID/W (pfet_01v8_lvt, L 2 um, W 5 um).
     - low
     - The table header states its width. Currents of the comparator are
       set by mirror ratios of equal units, so they do not depend on it.
     - ``tests/tables.test`` (tables-width-1 checks 10 against 20 um).
       Predicted bias points of narrow units are open with
       ``lakesizer:stage:predict``.

Review of the comparator change
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The crossings were worked out with 27 C charges. The cold crossing
       (ss, -40 C, 1.2 V, cap-high) lands at 201 to 203 ns.
     - high
     - The charge is measured at each crossing's own temperature, the
       SENSE charge row has a floor of 10 fF and a ceiling of 45 fF, and C2
       gets a trim sized from the measured charges.
     - ``lakesizer sense`` runs the two crossings at 85 C and -40 C, the
       project row comparator_sense_charge holds all eight corners after
       extraction (20.9 to 37.3 fF), and ``make equations`` finds a trim of
       16.23 fF with 7.35 ns of margin at both crossings. Tests in
       ``tests/equations.test`` cover a charge set just inside and just past
       the condition, both row orders, and a missing or garbled charge file.
       The trim is now drawn beside C2 in ``capsensor_capacitors`` (5.15 um,
       56.2 fF), sized from the 18 charge points with the extracted fringe
       and wiring, and ``make check-capacitors`` holds both figures on every
       sign-off run.
   * - F2
     - The 85 % pair share needs far more sink and top-load area than the
       comparator's area budget.
     - medium
     - Sinks at gm/ID 12 to 17, sinks and top load sized from the offset
       equation, area budget of 4,000 um2.
     - ``make split`` predicts 0.860 with the sinks and top load referred to
       the input and gates the measured share at 0.85. The case holds: the
       share takes 2,933 um2 of gate and the layout is 9,106 um2, listed in
       ``signoff/pending`` (comparator_area). The top load's area on the
       mirror node also sets the delay (N3).
   * - F3
     - The comparator draws 4.84 uA before any cascode bias branch, 5.34 uA
       with two.
     - medium
     - Tail of about 1.4 uA, cascode bias from the IBIAS path.
     - The tail is 1.33 uA and the cascode gates take the native diode in
       the IBIAS path. comparator_current reads 3.92 uA at tt_1v2.
   * - F4
     - The pair leaves saturation at ff 85 C 1.0 V with SENSE at 0 V.
     - medium
     - Cascodes biased from a replica at the low current, and the headroom
       check run at both crossings.
     - ``make headroom`` checks every first-stage device at the eight
       corners with SENSE at 0 V and at VTEST and stops the views when a
       margin is below zero (``tests/headroom.test``). MP1 at ff_1v0_85c is
       the tightest device, 1 mV from the tables and 14 mV in an ngspice
       operating point. The check's currents come from the spec ratios
       (``lakesizer:check:headroom_currents``).
   * - F5
     - The per-run ceilings of the CI budget add up past the bound.
     - low
     - Ceilings of 7 s an offset run and 25 s a pulse run, and every issue
       records the user time of its CI run.
     - On the folded comparator the swept offset bench took 17.6 s a run,
       and the sign-off run with its fault used 120 core-minutes. The bench
       now finds the trip point with a servo in one operating point (0.4 s,
       within 3 uV of the sweep), and the report records the CI user time.

Found while building the folded stage
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N3
     - With the top-load mirror sized for the 85 % share, its gate node
       carries about 3.4 pF. After SENSE has sat at 0 V the SENSE-side
       cascode current must grow from about 0.2 to 0.75 of the tail through
       that node before a 10 mV step shows at X, so the delay at ss 1.0 V is
       2.1 us after extraction. Static top sources with a small mirror are
       fast but leave the mirror's offset too large.
     - high
     - None committed. A top load with a common-mode loop keeps the large
       devices on a node that differential signals do not move. Built from
       the device set it gave 206 to 217 ns at ss 1.0 V on the schematic,
       but 747.3 ns after extraction, an output that stays low through the
       step 10 us after the VDD ramp, and a pair share of 0.785 to 0.860 at
       200 samples. At L 20 um
       the sinks alone refer 0.7 to 0.8 mV to the input, which leaves a
       faster top load no offset to spend.
     - ``signoff/pending`` (comparator_delay) with the six attempts, and
       the attempt-6 table in ``reports/capsensor_comparator.md``.
   * - N4
     - Units of L 20 um in one row put diffusion more than 15 um from the
       row's end taps, which Magic's latch-up rules LU.2 and LU.3 reject.
     - medium
     - The layout generator puts a tap between units wherever a run of
       units since the last tap grows past 24 um.
     - DRC clean in the sign-off run.
   * - N5
     - The sinks at gm/ID 12 sit up to 12 mV below their saturation voltage
       at VTEST in an ngspice operating point.
     - medium
     - Sinks at gm/ID 16, which also lowers their offset referred to the
       input at L 20 um.
     - ``make headroom`` and the report's sizes.
   * - N6
     - The pair share that ``make split`` gates at 0.85 comes from 40
       paired samples. The cross term between the pair's draws and the
       other devices' draws moves it by about 0.1 to 0.15, and two designs
       predicted at 0.86 and 0.88 measured 0.96 to 0.99 and 0.62 to 0.71
       at the same seed.
     - medium
     - None. The gate is kept as it is, and the prediction is printed
       beside the measurement.
     - ``signoff/pending`` (``lakesizer:check:split_spread``).

Review of the native-pair comparator
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - The plan's CI budget rests on a model load of 6 s a run, and a deck
       that loads a whole section of the combined library takes 8 to 9 s,
       which would push CI past 60 minutes on 2 cores.
     - high as stated
     - The budget is restated from measured figures, and every issue records
       the CI minutes, the core count and the user time of its last clean
       run.
     - The CI record in ``reports/capsensor_comparator.md`` (last clean
       ``.ci/run`` on a clean clone of main, with its commit, minutes, cores
       and user time). The sign-off's own decks include only the model files
       of their corner.
   * - N2
     - The SENSE-side device is not cut off at SENSE = 0 V. MN2 falls onto
       TAIL and the tail was expected in triode at tt and ss, which a check
       that demands saturation everywhere would refuse.
     - low
     - The decided state is named, not gated. The size stage reports TAIL,
       the tail current and the mirror-node capacitance at SENSE = 0 V and
       at the trip point for every corner, and every device, the tail
       included, must be saturated at the trip point.
     - ``make headroom`` (state column of ``headroom.tsv`` and
       ``comparator_state.tsv``) and ``make state`` (the same figures from an
       ngspice ``.op``), with ``tests/headroom.test`` (a tail just past its
       limit at one corner fails with the device and corner, the decided
       rows do not gate) and ``tests/state.test``. See P2 for the state
       found.
   * - N3
     - The two crossings kept in CI no longer bound the pulse step, because
       the native pair's charge is highest at ss and cold and lowest at
       1.2 V.
     - low
     - ``lakesizer sense`` measures 18 points, ``lakesizer equations`` pairs
       the highest charge with cap-low and the lowest with cap-high and
       centres the trim on them, and the sign-off keeps both combinations
       as corners.
     - ``make equations`` (ss_1v0_m40c_low and ss_1v2_85c_high, 9.04 ns of
       margin at both with a 9.09 fF trim), its ``-config`` check of
       ``signoff/capsensor.toml``, ``make check-trim`` from the extracted
       charges, and comparator_sense_charge at all ten corners after
       extraction. ``tests/equations.test`` covers extremes that change
       places in both orders and a set just past a positive margin.
   * - N4
     - Figures of the plan were not restated for the native pair.
     - low
     - The equations and the prediction start from measured charges, not
       from the plan's text.
     - ``make predict`` and ``make check-predicted`` take the charges of
       ``make sense`` and the sign-off run. The report gives the measured
       figures beside those of the earlier designs.

Found while building the native pair
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The pair of the schematic study (4 x 10/0.9 um a side) takes 44.74 fF
       after extraction at ss 1.0 V -40 C, 0.26 fF under the 45 fF ceiling
       of comparator_sense_charge. Extraction adds 8.6 to 9.6 fF of INP
       wiring at every corner.
     - medium
     - The pair is narrowed to 4 x 9.02/0.9 um a side. The charge there is
       41.31 fF, and the offset rises from 1.53 to 1.58 mV to 2.35 to 2.40 mV
       (40 samples), under the 2.7 mV target.
     - comparator_sense_charge and comparator_offset_sigma in the sign-off
       run, both in ``signoff/met``.
   * - P2
     - The plan puts the tail in triode at SENSE = 0 V at tt and ss. In this
       build it is saturated at 27 C and 85 C, carrying 7 to 15 % less than
       at the trip point, and in triode only at -40 C (TAIL 12 to 15 mV). The
       tables' VDS grid starts at 0.05 V, so they cannot follow it there.
     - low
     - The check reports the state that the tables give at each corner and
       notes every lookup held at the grid's edge.
     - ``make state`` against ``make headroom``, and
       ``lakesizer:check:headroom_currents`` in ``signoff/pending``.
   * - P3
     - The delay doubles after extraction (93.9 ns on the schematic, 184.7 ns
       extracted at ss 1.0 V), because of 21 fF of coupling between A and X
       and 59 fF of wiring on X. The table-based prediction (75.4 ns) is
       within 1.3 of the schematic and 2.45 of the extracted figure.
     - low
     - None to the design, which meets the 500 ns row and the 300 ns target.
       The prediction's miss against the extracted figure is listed.
     - comparator_delay in the sign-off run, and
       ``lakesizer:predict:delay`` in ``signoff/pending``.
   * - P4
     - The pair share of ``make split`` with seed 2 is 0.807 to 0.835 at
       every corner, below the 0.85 that seed 1 passes at 0.974 to 0.979.
       The pair's own draw sets it (8.7 against 2.85 mV2 at tt 1.0 V).
     - medium
     - None. The gate stays at seed 1 and 0.85, and seed 2 is printed beside
       it.
     - ``build/capsensor/offset_split.tsv`` and
       ``lakesizer:check:split_spread`` in ``signoff/pending``.
   * - P5
     - With the extracted charges the bounding combinations need no trim
       (margins of 7.60 and 8.15 ns), while the schematic charges ask for
       9.09 fF. A trim drawn from the schematic figures would leave the
       ceiling about 2.7 ns inside the window.
     - low
     - The trim is sized again from the extracted sensor once it exists.
     - ``make check-trim``. The drawn trim (5.15 um, 56.2 fF) is sized with
       the fringe and wiring of the extracted capacitor pair; the sensor top
       sizes it again with its own wiring.

Review of the ramp buffer and reset timing
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - RAMP sits 10 to 16 mV above 0 V at release and carries the buffer's
       offset at the crossing, which shortens the base pulse by 1.0 to
       1.6 us at 1.0 V.
     - low
     - The pulse bench prints RAMP at release and RAMP minus RAMP_IN at the
       crossing, and the effective C2 is also taken from the step.
     - The ramp bench prints both on the extracted buffer (9.4 to 15.3 mV at
       release, an offset sigma of 11.1 to 11.3 mV over 40 samples); the
       pulse bench is not built yet (``lakesizer:bench:pulse``).
   * - B2
     - The buffer's slew-limited fall (about 2.5 V/us) leaves SENSE 0.3 to
       0.5 mV below VSS at release with a switch of 100 ns.
     - low
     - The switch's time constant is 50 ns or less at ss 1.0 V, and the
       reset row stays as it is.
     - The reset bench drives RAMP through the extracted buffer into the
       extracted ``capsensor_capacitors``, with RAMP_IN falling in 100 ns
       from the moment RST rises, and the project row reset_release holds
       SENSE within 0.1 mV of VSS at release at every corner and crossing,
       ss 1.2 V -40 C with cap-high included. The switch's time constant is
       12.2 ns. The row buffer_settle holds RAMP within 1 mV of its low
       level before RST falls (861 ns at the cap-high crossing).
   * - B3
     - With RAMP_IN at 0 V the buffer is out of regulation, so its predicted
       operating point cannot match an ``.op`` there.
     - low
     - The buffer's operating point is compared at RAMP_IN near 0.52 VDD.
     - ``make check-buffer`` holds the operating point predicted from the
       tables at RAMP_IN = 0.52 VDD against an ngspice ``.op`` at the ten
       corners, checks the headroom at 0.1, 0.52 and 0.9 VDD (gated at the
       crossing), and holds the predicted slew and fall against a
       transient. The pMOS thresholds, which the narrow units put off the
       10 um tables, are listed under ``lakesizer:buffer:``. Tests in
       ``tests/buffer.test``.

