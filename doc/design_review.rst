Design review
=============

The architecture was reviewed twice by reading and hand calculation, once before
any design work and once as the first transistor cut began. Each review worked
concrete cases through the architecture and reported only faults it could show. The table keeps every case that held, its severity, what was done
and the test or run that now covers it. A case whose part is not built yet stands
on the pending list in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With C_GAIN straight across the OTA, every chop edge flips the whole signal
       at the OTA output, about 0.97 V of travel inside the dead-band at +0.5 FS.
     - fatal
     - C_GAIN hangs on the demodulated outputs through a feedback chopper. Hold is
       asserted on the frame's rising edge, the element and chopper drivers add a
       designed 1 to 3 ns, and hold is released at the next rising edge.
     - ``ccca_settle`` (worst frame over a code step and three chop edges at held
       full scale), ``sum_excursion_mv`` printed by ``function`` and ``ccca_settle``
   * - The held-code gain budget left out the chopper and hold switches and the
       feedback factor, 1.9 to 2.3 % against the 2 % row.
     - serious
     - Input gm at least 3 mS, switches at most 300 Ohm in series at ss_cold.
     - ``function.gain_error_pct`` at every corner
   * - At 1.5 mS the CCCA noise referred to the DAC is 18 to 24 nV/rtHz.
     - serious
     - Input gm at least 3 mS near weak inversion, quiet current sources, 750 uA.
     - ``ccca_noise`` at every corner
   * - The staircase's third level (m_c 8, m_f 32) is -0.375 FS, not -0.4375 FS.
     - serious
     - The level is m_c 8, m_f 24. Every expected level comes from the one
       transfer formula.
     - ``measure/function_post.py`` and its tests
   * - Single-ended comparators see a common mode that follows the signal, so one
       half-bridge sticks at full scale at ss_cold.
     - serious
     - Differential triangle and differential-difference comparators.
     - ``function`` at ss_cold
   * - The whole-channel benches were longer than their CPU budget.
     - serious
     - Shorter records, three mismatch samples, planted faults on block benches.
       The first whole-channel deck measures its real rate.
     - CPU time recorded in the README, CI time printed by ``.ci/run``
   * - The current budget left out the logic and undercounted the bridge drivers.
     - minor
     - Bridge 150 uA, CCCA 750 uA, analog 1.9 mA, logic from the flow's report.
     - ``wake.idle_ma`` (see the second review, case 6)
   * - The triangle amplitude moves by -24 % and +29 % over the RC corners.
     - minor
     - Budget -30 % to +35 %. The PWM gain and the filter RC cancel in the loop.
     - ``benches/triangle_amp.sp``, the model's loop phase margin (not built yet)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Summing nodes biased only from VCM get no DC feedback. A 1 to 2 mV OTA
       offset becomes about 0.7 V at the chopped output and clips it.
     - serious
     - Each summing node returns to the raw OTA output of its own side through a
       pseudo-resistor, ahead of the output chopper.
     - row ``ccca_dc_feedback`` of ``signoff/gostrel.toml`` (5 mV pair offset,
       stopped chopper, raw output offset within 50 mV at every corner)
   * - Releasing reset with a live code on the DAC stores it in C_GAIN as a
       chop-rate error.
     - serious
     - The logic loads idle code (m = 16) while reset is high and at the frame
       boundary that releases it, and live codes only from the next boundary.
     - ``function`` wakes at +0.5 FS. The logic's own bench, which will check the
       idle load directly, is not built yet and stands on the pending list.
   * - A comparator pair that sees the whole filter difference saturates at full
       scale, so mismatch decides the edge.
     - serious
     - Each input pair takes one filter output and one triangle output, so it is
       balanced at the crossing.
     - rows ``comparator_full_scale_rise`` and ``comparator_full_scale_fall``
       (delay at full scale at most 8 ns at every corner), and the whole channel at
       +FS and -FS in ``make full-scale``, which is too long for CI
   * - At a chop edge with full scale held, the OTA must recharge C_GAIN, about
       4.7 pC a side at 1.98 V, and the summing nodes jump by about 0.9 V.
     - serious
     - A 1.5 pF reservoir on each demodulated output, slew sized for that kick,
       settling judged over the chop edges at held full scale.
     - ``ccca_settle`` and its ``sum_excursion_mv``
   * - The rows marked extracted could pass on the schematic, because nothing draws,
       checks or extracts the CCCA.
     - serious
     - The CCCA layout, its configuration of kind analog and the extracted netlist
       in the benches are not built yet.
     - pending: ``ccca_layout``, ``ccca_analog_configuration``
   * - The idle-current row reads the analog supply only and misses the logic.
     - serious
     - The wake bench adds the logic's current from the flow's power report and
       prints no ``idle_ma`` while the report is missing.
     - ``wake.idle_ma``, pending until the flow exists
