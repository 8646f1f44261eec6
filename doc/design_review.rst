Design review
=============

The first table holds the findings against the plan that came with it, made
before any design work. The second holds a later set of cases read from the
plan and the specification, and the third what turned up while the comparator
was built. Each finding held for the plan as written. The table gives the failing case, its severity, the fix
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
       and -2). The predicted-versus-measured check and its fault are open
       (``lakesizer:stage:compare``, ``lakesizer:fault:pfet_threshold_sign``).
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
       switch is sized for an RC of 100 ns or less.
     - Not built yet (``lakesizer:cell:reset_switch``).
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
     - Not built yet (``lakesizer:cell:capacitor_pair``). See S1, which
       changes the unit size.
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
     - Not built yet (``lakesizer:fault:c2_halved``).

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
       factors. The array is open under ``lakesizer:cell:capacitor_pair``.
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
