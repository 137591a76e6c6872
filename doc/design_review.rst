=====================================
gulpadbuffer design review findings
=====================================

1. Findings
===========

The plan was reviewed before any design work by reading and hand calculation
against the kit's model cards and Liberty files. A second reading of the plan
and the specification added F1 and F2. Each finding is listed below with the
case that fails, its severity, the fix adopted and the bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1 ms supply ramp on the whole circuit with the 50 MHz clock costs 25 to
       40 minutes of CPU for each run.
     - Serious
     - The 1 ms ramp runs on gpb_core with PD and FASTCHG driven by the
       testbench. The whole circuit gets the 100 ns and 10 us ramps, and its
       clock stops after 1000 cycles.
     - ``startup`` bench, CPU time of the CI run
   * - R2
     - At ss, 0 C and 1.7 V the input pairs do not overlap when the input
       devices run at gm/Id of 10 to 15.
     - Serious
     - Input devices at gm/Id of 18 or more, tails near 0.1 V of saturation
       voltage, slew target of 3 V/us.
     - ``stability`` bench prints the pair overlap, any gap and the least total
       tail current over a DC sweep of the input; ``frame`` at ss_cold
   * - R3
     - Fixed input levels of 0.4, 0.9 and 1.4 V miss the overlap window, where
       the loop gain doubles, at ss_cold.
     - Serious
     - The stability bench sweeps the input in 25 mV steps and prints the worst
       phase margin and its level.
     - ``stability`` bench at every corner
   * - R4
     - With PD low during a supply ramp, READY rises long before the bias and
       OUT are valid.
     - Serious
     - BIASOK, a comparator on a mirrored copy of IBIAS, holds the sequencer in
       reset, so READY stays low without IBIAS.
     - ``startup`` and ``startup_medium`` benches: ``ready_invalid_ns``
       (held at 0), ``startup_nobias`` bench: ``ready_no_bias_v``
   * - R5
     - The sequencer draws about 14 uA with PD high and the clock running.
     - Minor
     - A kit clock-gate cell stops the counter's clock in reset and after
       READY. The stretch row is taken with CLK low.
     - ``pdcurrent`` bench, both clock states
   * - R6
     - The sequencer draws 10 to 18 uA at 50 MHz, not the 5 uA first budgeted.
     - Minor
     - 15 uA in the budget.
     - ``wake`` bench, ``idd_active_uA``
   * - R7
     - With the supply at 0 V the clamp_p drain diode carries the zap, so the
       channel current stays far below 40 mA.
     - Minor
     - None within this clamp, because a larger gate tie would break the gate
       rise row. The row stays stretch and unmet.
     - ``esd`` bench, channel current from the devices' own channel currents
   * - F1
     - On a 1 ms ramp with PD low, a BIASOK that tests only the bias current
       rises near 1 V of supply, and READY follows 1.5 us later while the
       output stage still lacks headroom.
     - Serious
     - BIASOK also requires the supply above a level set by two NMOS gate
       voltages and a resistor drop. It rises at 1.38 to 1.54 V over the
       corners. The Miller capacitance was moved to the NMOS output gate, so
       that OUT holds its value while the supply is still rising.
     - ``startup`` bench: ``biasok_invalid_ns`` on the 1 ms gpb_core ramp,
       ``ready_invalid_ns`` on the 100 ns ramp, ``biasok_supply_v`` (at most
       1.65 V), and ``startup_medium``: ``ready_invalid_ns`` on the 10 us ramp
   * - F2
     - Phase margin and tracking are never checked within 0.3 V of a rail,
       where an output device leaves saturation.
     - Minor
     - The stability sweep runs from 0 V to VDD. The frame ends with steps to
       0.1 V and to VDD minus 0.1 V.
     - ``stability`` bench (worst margin and its level, levels with the loop
       gain below unity), ``frame`` bench ``rail_error_mV``

2. Review of the first whole circuit
====================================

The first whole circuit was read device by device and run outside CI at
the crossings and with mismatch. Each fault found is listed below with its
fix and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At tt, 100 mismatch samples gave an offset sigma of 2.8 mV at 0.9 V,
       4.2 mV at 0.4 V and 4.7 mV at VDD minus 0.1 V, and the offset bench
       read only 0.9 V. The summing stage's sources and bottom mirror counted
       as much as the pairs.
     - Serious
     - The offset bench reads 0.1, 0.4, 0.9, 1.4 V and VDD minus 0.1 V. The
       bottom mirror moved to 5/2 units and its cascodes to 20/0.5. The top
       sources stay 5/1, because larger ones slowed the filtered VBP line
       after fast charge. 3 sigma plus the systematic error stays over 5 mV
       at every level, and section 5 of the offset report says what pair
       area would reach it and what pad capacitance that costs.
     - ``offset`` bench, 30 samples, stretch rows ``offset_*_mean`` and
       ``offset_*_3sigma`` at each level
   * - D2
     - At tt a 10 ns runt to 0.65 V on PD moved OUT by 22.5 mV for 34 ns while
       READY stayed high, because the analog switches conduct from about
       0.5 V.
     - Moderate
     - PD passes a Schmitt buffer (pd_buf) at the top level, and the analog
       switches and the sequencer both take its output. Runts of 0.65 V and
       1.0 V leave PD_INT below 2 mV, and runts of 1.25 V and VDD drop READY.
     - ``runt`` bench, row ``pd_runt`` (runts that leave READY high while OUT
       moves more than 0.1 %, held at 0)
   * - D3
     - At ff_hot the LVT power-down switches leaked 135 and 170 nA into the
       filtered lines VBP and VBPC and 126 nA into GP.
     - Moderate
     - Every switch on a filtered, resistor-fed or high-impedance line
       (bias XMPD2 to XMPD6, classab XMPD1, XMPD2 and XMPD5) is regular Vt at
       L = 0.5 um.
     - ``stability`` bench prints ``summing_source_uA`` at every corner
   * - D4
     - A clamp gate whose length steps along its width extracts as one device
       of averaged length. classab XRZN was res_high_po at w = 1 um, which is
       no kit width.
     - Moderate
     - The clamps are drawn as separate rectangular fingers at each length.
       XRZN is ``res_high_po_1p41`` at l = 4 um (1.20 kohm against
       1.19 kohm before).
     - LVS of ``signoff/clamp_n.toml`` and ``signoff/clamp_p.toml``, and the
       planted layout fault ``clamp_trigger_long_l``, which LVS catches
   * - D5
     - READY came 1701 ns after the release at ss_cold, while OUT was within
       0.1 % after 622 ns, and a miscount of the sequencer failed no row.
     - Minor
     - N_READY is 45 in place of 75. The wake bench prints the CLK edges from
       BIASOK to READY, which must be 47 or 48.
     - ``wake`` bench, rows ``wake_time`` and ``wake_count``
   * - C1
     - The pad leakage at sf, 1.95 V and 85 C was 1.23 nA on the schematic,
       2.2 times the worst sign-off corner.
     - Minor
     - None in the circuit, because the figure stays under 2 nA. The case is
       kept as a row on the extracted core (1.22 nA).
     - ``signoff/leak_sf.toml``, row ``pad_leakage_sf``

3. Review of the drawn core, model and sequencer
================================================

The macro with its core drawn, the model, the sequencer bench and the flow
was read block by block, its benches and waveforms with it, and two short
runs were made at tt outside CI. Each fault found is listed below with its
fix and the bench or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At tt, with READY high, a full-height PD pulse of 0.7 ns lifted
       PD_INT to 0.85 V. The class-AB power-down switches moved OUT by 22 mV
       while READY stayed high.
     - Serious
     - pd_buf feeds the sequencer's reset directly (PD_SEQ) and the analog
       switches through an RC delay and a second Schmitt trigger (PD_INT),
       whose driver is sized for the 40/0.35 header. READY falls for pulses
       of 0.5 ns, and the analog switches need 5 ns or more (design notes
       1.29 to 1.31).
     - ``runt`` bench at every corner, with 10 ns runts and full-height
       pulses of 0.2 to 3 ns, those of 0.7 to 3 ns during the count with
       FASTCHG low, where OUT must stay within 0.1 % (design note 1.51),
       row ``pd_runt``. ``pd_pulse`` bench, row ``pd_pulse_out``, planted
       fault ``pd_pulse_core_on_seq``
   * - E2
     - The summing stage's top sources carried the tail current, so a fully
       steered NMOS pair starved the output branch. The falling slew was
       2.87 V/us at tt and 2.46 V/us at ss_cold.
     - Serious
     - Cascoded slew sources of 9 uA on a local bias line feed GN and Y1,
       and the bottom mirror takes both back, so the class-AB currents stay
       as they were (design note 1.35).
     - ``settle_full`` bench at every corner, rows ``settling_full_rise``,
       ``settling_full_fall``, ``slew_rise`` and ``slew_fall``
   * - E3
     - At ss_cold 30 mismatch samples put the BIASOK supply threshold at
       1.479 to 1.647 V, and a 3-sigma part near 1.68 V.
     - Serious
     - The stack resistor is removed, the stack devices are 1/7 and the
       reference mirror uses regular-Vt 2/2 units. The sigma fell from 43 to
       12 mV, centred at 1.49 V at ss_cold (design notes 1.32 to 1.34).
     - ``biasok_threshold`` bench, 30 samples at ss_cold, rows
       ``biasok_supply_spread`` (every sample) and ``biasok_supply_3sigma``
   * - E4
     - The model gave the pad a conductance to each rail, so its leakage was
       zero at mid-supply and of the wrong sign near 0 V.
     - Moderate
     - clamp_n is a saturating sink and clamp_p a source of its own, each
       fitted over 0 to 85 C from the model bench's sweeps of that clamp
       (design note 1.36).
     - ``model`` bench at every corner, row ``pad_current_model``
   * - E5
     - In power-down the bias block sank IBIAS to VSS, and the benches
       returned the IBIAS source to ground, so its 10 uA showed in no supply
       figure.
     - Moderate
     - A switch cuts the IBIAS pin from the reference diode in power-down,
       so the macro takes about 20 pA from IBIAS then. The benches feed
       IBIAS from VDD through a kit PMOS mirror (design note 1.37).
     - ``pdcurrent`` and ``wake`` benches (``ibias_pd_nA`` and the supply
       rows with IBIAS counted), rows ``pd_current`` at ff_hot,
       ``idd_active`` at tt, and ``wake_time`` and ``wake_ready_error`` at
       every corner


4. Review of the repairs E1 to E5
=================================

The repairs were read and probed with short runs outside CI: the wake bench
with IBIAS low or ramping, a slow brown-out on gpb_core, sub-nanosecond PD
pulses on pd_buf and wake_seq, and a clean-clone CI run. Each fault found is
listed below with its fix and the bench or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At ss_cold with IBIAS at 7 uA, READY rose with OUT 0.55 % from its
       final value, and 6.7 % at 4 uA. BIASOK tripped near 3 uA and READY
       followed by a fixed count, while the bias lines charge at a rate set
       by IBIAS.
     - Serious
     - IBIAS has a range of 8 to 12 uA. BIASOK's current trip senses a copy
       of the PMOS line, the last line of the bias chain to charge, against
       one NMOS gate voltage over 96 kohm, so the count starts only once the
       tails carry their current. The trip lies between 3.9 and 5.4 uA at
       the sign-off corners over mismatch (design notes 1.39 and 1.40).
     - ``wake`` bench at 8 and 12 uA and with a 2 us reference ramp, rows
       ``wake_time_ibias_range``, ``wake_ready_error_ibias_range`` and
       ``wake_ready_error_ibias_ramp``; ``wake_trip`` bench, row
       ``wake_ready_error_at_trip``; ``biasok_current`` bench with 30
       samples, rows ``biasok_trip_spread`` at ss_cold and
       ``biasok_trip_floor`` at ff_hot; ``make ibias`` record
   * - G2
     - At tt, full-height PD pulses of 0.407 to 0.411 ns took reset_n only
       to 0.47 to 0.56 V and reset some flops of wake_seq and not others.
       While counting, FASTCHG rose without the count restarting and was
       still high when READY rose. After READY, the counter ran again with
       the synchroniser still released. The windows at ss_cold and ff_hot
       are 0.470 to 0.477 ns and 0.385 to 0.388 ns.
     - Serious
     - PD_N sets a self-clearing NAND latch in pd_buf that drives PD_SEQ,
       so a PD pulse gives a whole reset of 1.3 ns or more or none
       (design notes 1.47 to 1.50).
     - ``pd_pulse_seq`` bench at every corner, row ``pd_partial_reset``
       (6, 7 and 5 misses at tt, ss_cold and ff_hot before the fix, 0
       after)

5. Review of READY over the IBIAS range, the PD latch and the clock stop
========================================================================

The changes after G1 and G2 were read and probed with short runs outside
CI: single PD pulses of 6 to 40 ns after READY, the BIASOK current trip
over 30 mismatch samples at the crossings, the wake-up at 8 uA over those
samples, and the powered-down current at the ten crossings. Each fault
found is listed below with its fix and the bench or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At tt a 7.5 ns PD pulse after READY made BIASOK rise, fall and rise
       again, 59, 99 and 156 ns after the pulse, and reset_n rose for
       0.13 ns between the release of PD_SEQ and the late fall of BIASOK.
       Pulses of 20 ns, and of 14 ns at ss_cold with 6 uA, did the same.
     - Serious
     - The BIASOK comparator is held in reset while PD_SEQ or PD_INT is
       high. BIASOK falls before PD_SEQ can release, SENSE is emptied, and
       BIASOK rises once the copy has charged SENSE again (design note
       1.53).
     - ``pd_biasok`` bench at every corner, rows ``pd_biasok_rise``,
       ``pd_reset_runt`` and ``pd_biasok_out``; planted fault
       ``biasok_sense_kept`` on row ``pd_biasok_typical``
   * - H2
     - The powered-down current was 479.2 nA at fs, 1.95 V, 85 C, against
       200 nA, because XMABP of the class-AB control had the whole supply
       across it at zero gate drive.
     - Serious
     - A regular-Vt switch at the GN end of XMABP opens in power-down
       (design note 1.54).
     - ``pdcurrent`` bench, row ``pd_current_fs`` in
       signoff/crossing_rows.toml beside the stretch row ``pd_current``
   * - H3
     - The BIASOK trip rows ran where they cannot fail. The trip is highest
       with low resistors at ss, 1.7 V, 0 C (6.09 to 7.56 uA over 30
       samples, 3.9 sigma below the 8 uA floor of the IBIAS range) and
       lowest with high resistors at ff, 1.95 V, 85 C (3.07 uA).
     - Moderate
     - XM13 is 2/4 and the sense resistor 120 kohm, which lowers and
       narrows the window to 5.71 to 6.85 uA at the highest crossing
       (mean plus 4 sigma 7.48 uA) and 2.76 to 3.27 uA at the lowest
       (design note 1.55, run R12).
     - signoff/crossing_rows.toml: ``biasok_current`` with 30 samples, rows
       ``biasok_trip_rclow``, ``biasok_trip_rclow_mean``,
       ``biasok_trip_rclow_sigma`` and ``biasok_trip_rchigh``; ``wake`` at
       8 uA and ``wake_trip`` at both crossings; the 2 us ramp to 12 uA at
       fs_1v95_85 and ff_1v95_85_rchigh
