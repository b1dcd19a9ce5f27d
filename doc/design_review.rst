Design review
=============

The architecture was reviewed twice by reading and hand calculation, once before
any design work and once as the first transistor cut began, and the first cut
itself was reviewed once more. Each review worked concrete cases through the design
and reported only faults it could show. The tables keep every case that held, its
severity, what was done and the test or run that now covers it. A case whose part
is not built yet, or whose figure is not met, stands on the pending list in
``signoff/pending``.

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
     - The CCCA is drawn in Magic from the kit's generators, checked in its own
       configuration of kind analog, and every channel bench simulates its
       devices with the layout's extracted capacitance.
     - ``signoff/ccca.toml`` (DRC, LVS, extraction, ``ccca_gain_error``), every row
       of ``signoff/gostrel.toml`` that uses the CCCA
   * - The idle-current row reads the analog supply only and misses the logic.
     - serious
     - The wake bench adds the logic's current from the flow's power report and
       prints no ``idle_ma`` while the report is missing.
     - ``wake.idle_ma``, pending until the flow exists

Review of the first cut
-----------------------

The first transistor cut was reviewed by reading its netlists, benches and
measurements, with hand calculation, and two of its cases were checked on records
of the whole channel.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The staircase window opened 0.7 to 1.3 us after each code reached the DAC,
       while the class-D loop still overshot, so the gain read +1.84 % at tt and
       +2.13 % at ss_hot where every static error makes it smaller.
     - serious
     - Each level lasts eight frames. The window ends where the next code arrives
       and must open at least 4 us after its own code arrived, which the
       measurement finds from the logic's frame and reset outputs, or the bench
       fails. It prints how far the window mean moved against the window one
       frame earlier (``window_drift_pct``).
     - ``function`` at every corner, ``hold``, tests of ``measure/function_post.py``
   * - The summing-node pseudo-resistors, two MOS diodes into a floating well,
       rectify the chop-edge kicks, so the summing-node common mode walks over
       many frames of a loud code until the pair's tail leaves saturation.
     - serious
     - The element now spans the gain capacitor, whose far plate sits at the raw
       output at DC, so the kicks do not reach it, and it is four stages of
       anti-parallel diode-connected pfets, odd in each stage, so the chopped
       output across it passes no net charge and an offset is returned. The kick
       itself is the gain capacitor's charge at each chop edge and stays (about
       1.2 V at tt); edge alignment would not remove it.
     - ``ccca_walk`` at ss_hot (20 frames of held full scale, walk accelerated),
       ``frame_timing`` at every corner, and ``ccca_charge`` at every corner (row
       ``ccca_walk_settled``: -2.68, -2.89, -4.18, -1.76 mV at tt, ss_cold, ss_hot,
       ff_hot). The same bench first found the reset pfet rectifying the kicks
       above VDD, then the old back-to-back pair pumping charge from the chopped
       output (192 mV at ff_hot).
   * - ``ccca_dc_feedback`` could not fail, because ngspice's gmin of 1e-12 S
       bounded the raw offset whatever the pseudo-resistor did, and the deck never
       checked that its operating point converged.
     - serious
     - The bench runs with gmin of 1e-15 S, prints the pseudo-resistor's
       conductance beside the junction leakage at the corner, and fails when the
       operating point does not converge.
     - ``ccca_offset`` at every corner
   * - The logic clamps each code to 32, so code 1.125 (m_c 32, m_f 32) can reach
       the CCCA, whose output stage was not shown to swing that far.
     - serious
     - The ibias mirrors, folding sources and pmos cascodes run at lower
       overdrive, both cascode bias references were retuned, and a CMFB with
       four times the transconductance holds the output common mode just below
       VCM, so the output stage holds
       0.5 x 1.125 x VDD with every cascode, source and sink saturated: least
       margin 30.9 mV at ss_hot on the extracted CCCA (-37.5 mV before).
     - ``ccca_swing`` at every corner and at the crossed corners, with each
       cascode's, source's and sink's vds - vdsat printed; the whole channel at
       code 1.125 in ``make full-scale``
   * - At idle the output is zero both muted and running, so the wake figures of
       a channel stuck in reset would pass.
     - serious
     - The wake measurement fails unless reset falls after the release and the
       bridge runs in the last window (at least 13 rising edges of OUTP and a
       common mode between 0.3 and 0.7 of the supply), and prints the unmute time
       beside the wake-up time.
     - ``wake`` at every corner and its three mismatch samples, tests of
       ``measure/wake_post.py``
   * - ``filter_loop`` broke the loops on a hand copy of the filter's network, so a
       change to the filter was not seen by its stability rows.
     - minor
     - The filter and the triangle each hold their passive network as a
       subcircuit of their own, which ``filter_loop`` instances with the loop
       broken at the amplifier input and the product comparators as load.
     - ``filter_loop`` at every corner
   * - The whole channel cost about 50 CPU-minutes per 40 us, and CI took 71 of
       its 120 minutes.
     - serious
     - One designed delay on the register clock instead of one in each element,
       a fast falling edge in that delay and a 5 ns step cap. Each whole-channel
       deck prints its CPU time (``cpu_minutes``). Device bypass was tried and
       dropped, because it lost charge on the summing nodes. The budget is not met.
     - CPU time per run in the README, pending ``whole_channel_cpu``, and
       ``make accuracy`` (0.027 % of full scale against ngspice's defaults)
   * - The pop low-pass started from the first sample, which holds the ``uic``
       power-on ring, so a mismatch sample reported the filter's own decay.
     - serious
     - The filter starts at rest at the mean of the muted window just ahead of the
       PD release and sees the record only from there.
     - ``wake``, test ``test_wake_post_ignores_a_glitch_ahead_of_the_release``

Cases found at the corners and under mismatch
---------------------------------------------

These cases came up in the runs that closed the corners: the corner runs themselves,
``make mismatch``, ``make crossed-corners``, ``make full-scale`` and the per-period
charge bench. Each figure is from the CCCA's schematic devices with its extracted
capacitance.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The CMFB placed the output common mode through its own error, which moved
       with a sigma of 24 mV under mismatch at ss_cold: two of 30 samples put the
       tail in triode, and the output stage lost saturation at code 1.125 in
       ss_hot samples (-9.1 mV).
     - serious
     - A fixed sink at the CMFB mirror's input gives the sinks three times the
       diode's current and the loop four times its transconductance; a wider
       sensing transistor sets the common mode just below VCM on purpose.
     - ``make mismatch`` (tail 32.5 mV worst at ss_cold, output stage 5.3 mV worst
       at ss_hot, 30 samples each), ``ccca_loop`` at every corner
   * - Chop-edge kicks lift a summing node 0.25 V above VDD and 0.26 V below
       ground; the lvt reset pfet conducted above VDD and walked the summing
       nodes 170 mV down under held full scale.
     - serious
     - The reset pfets are hvt and the reset nfets standard threshold. The old
       bias element then still walked 192 mV at ff_hot, from the chopped output
       across it; the four-stage element across the gain capacitor replaced it.
     - ``ccca_charge`` at every corner, row ``ccca_walk_settled`` met (worst
       -4.18 mV at ss_hot)
   * - At ss_cold the bias element's 6e-15 S is below what the operating point
       resolves, so the summing-node check of ``ccca_offset`` trips in 13 of 30
       mismatch samples, 20 of 30 with the four-stage element.
     - minor
     - None; the check stands and the misses are listed.
     - ``make mismatch``, pending ``mismatch_ccca_offset_cold``
   * - A step from -FS to code 1.125 clips the bridge for two frames, and the
       level still moves in its window.
     - minor
     - ``make full-scale`` holds code 1.125 after +FS, where it settles within
       0.15 % of full scale.
     - ``make full-scale``
   * - At ff, -20 C and 1.98 V the earliest element edge trails the hold opening
       by 0.96 ns against the own row's 1 ns.
     - minor
     - None; a later register clock would trade it against the 3 ns bound at
       ss_hot (2.80 ns).
     - ``make crossed-corners``, pending ``crossed_frame_timing``

Review of the corners work
--------------------------

The corners work was reviewed by reading its netlists, benches and layout script and
by rerunning short block benches at one corner. Figures are from the CCCA's schematic
devices with the capacitance extracted from its drawn layout.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Case 17: ``ccca_loop`` judged the margin with hold closed, but the CCCA
       settles with hold open, at a unity-gain frequency about 1.45 times higher
       (62.4 deg at ss_cold).
     - serious
     - Both hold states are judged and the worse is printed. The reservoirs grew
       from 27 to 38 um a side (about 2.9 pF), giving at least 66.9 deg
       differential and 63.8 deg common mode at every corner.
     - ``ccca_loop`` at every corner (rows ``ccca_phase_margin`` and
       ``ccca_cm_phase_margin``), ``ccca_settle`` and ``ccca_noise``
   * - Case 18: with full scale held, each chop edge threw the summing nodes about
       1.18 V at ff_hot, to -0.13 V and 2.17 V, because the CDAC plates moved in
       77 ps and ahead of the feedback chopper, and at ss_cold the two phase lines
       were 0.32 ns apart.
     - serious
     - Each plate is driven slowly, the N plate through a poly resistor and the P
       plate through a weak inverter, so the plate edges match the feedback
       chopper's switching; a stronger chop taper and wider phase pfets keep the
       phase lines together, and the register clock delay is 0.3 ns shorter so the
       slower plates stay within 3 ns of the hold. The excursion is 0.86 V at
       ff_hot, and both nodes stay at least 88 mV inside the rails at every corner.
     - ``ccca_settle`` at every corner, own row ``ccca_sum_junction_margin``;
       ``frame_timing`` at every corner
   * - Case 19: the summing nodes' common mode rests on reset-switch leakages that
       cancel, and the element's n-well diodes were in no netlist.
     - minor
     - The wells are written from the layout's drawn sizes as pd2nw diodes into an
       include file for ``ccca_offset``, because LVS and signoff's netlist match
       refuse a device that Magic does not extract. Own rows
       ``ccca_leakage_offset`` (within 25 mV) and ``ccca_tail_margin``.
     - ``ccca_offset`` at every corner; the walk benches and the whole channel run
       without the wells (pending ``well_diodes_channel``)
   * - Case 20: the channel's static transfer bends (-0.49 % of the level at
       +0.5 FS, -0.74 % at +FS), and a model without that curvature would report a
       THD+N the transistors cannot reach.
     - serious
     - ``make full-scale`` records the CCCA's output beside the channel's. On
       dd78853 at tt the channel reads +1.02 % FS at -FS and -1.15 % FS at +FS, and
       the CCCA's output follows it within 0.1 % at all eight levels, while the CCCA
       with its chopper stopped bends by 0.04 % of full scale. The bend is the OTA
       slewing past the one-cycle hold after each chop edge to swing C_GAIN's far
       plates. The model bench now takes each code through a chop edge and fits the
       model's cubic to the frame means, dip included (a cubic of -0.93 % of full
       scale and -58.6 dB of THD+N at tt on a33cf99). Open: the CCCA still bends. A
       feedback chopper with a gap and a far-plate short took the model to -82.3 dB
       at tt, but made every whole-channel run 12 to 15 % slower, and ``function`` at
       tt met a co-simulation time reversal, so it was taken out again (see the
       design notes).
     - ``model`` at every corner (the CCCA's frame means, ``thdn_db``); ``make
       full-scale`` (79.9 CPU-minutes at tt); pending ``thd_n_stretch``

Cases found while building the model
------------------------------------

These cases came up while moving the model to Verilator and while trying to shorten
the whole-channel runs. Model figures are from block runs at the corner.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The model's record held the output averaged over each PWM period, sampled at
       the PWM rate, which folds the carrier's sidebands onto the audio harmonics by
       an amount set by where the periods fall against the triangle. THD+N at
       -3 dBFS at tt read -76.4 dB under Icarus and -82.1 dB under Verilator on the
       same parameters, and -76.2 to -83.4 dB over the ten window phases of one run.
     - serious
     - The record holds the output's mean over every MCLK step, and the spectrum is
       taken at 49.92 MHz. THD+N then stays within 0.03 dB when the release, the
       analysed window or the comparator delay moves.
     - test ``test_pwm_record_does_not_fold`` on naturally sampled PWM;
       ``model`` at every corner
   * - Under Verilator 5.046 the noise seed of ``$dist_normal`` became a local that
       restarts every step, so every step drew the same samples and the dynamic
       range read 108.4 dB with noise on.
     - serious
     - The model is built with ``-fno-localize``, and the draws then match Icarus's.
     - test ``test_noise_floor`` (noise on against off at tt); ``model`` at every
       corner
   * - The model runs the logic in a two-state simulator, so it cannot see an
       unknown logic output after power-down.
     - minor
     - The model stops when power-down does not hold the logic in reset. Unknown
       outputs after reset belong to the logic's Icarus reset test.
     - ``model`` at every corner; ``logic`` (row ``logic_reset``), which found every
       output unknown for the first 12 ns with PD high from time zero (see the
       design notes)

Review of the model work
------------------------

The model work was reviewed by reading the model, its bench, the CCCA and CDAC
netlists and the design notes, and by rerunning the ``model`` bench at ss_hot and the
``agreement`` bench at ss_cold and tt from a clean clone. A review of the change
planned for the chop-edge charge followed (cases 27 to 31).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Case 22: THD+N at -3 dBFS reads -56.9 to -60.3 dB against the -80 dB stretch
       row, because the OTA slews past the one-cycle hold to swing C_GAIN's far
       plates at each chop edge.
     - serious
     - Open. The charge sharing at the chop edge is the next change to the CCCA.
     - ``model`` at every corner (``thdn_db``); pending ``thd_n_stretch``
   * - Case 23: d_cosim cannot abandon a time step, so a rejected step after the
       logic has run can lose a logic event, and nothing keeps it from happening.
     - serious
     - Open, with the charge sharing. Every whole-channel run fails on a reported
       time reversal meanwhile.
     - ``function`` and ``wake`` at every corner; pending ``cosim_lost_events``
   * - Case 24: the agreement's transistor window was not shown settled. Its mean
       moved 0.20 % of full scale in the last frame at ss_cold and 0.09 % at tt.
     - minor
     - The window did not settle because of the deck's 5 ns step cap: the first
       integrator wandered by 3 to 8 mV from chop period to chop period, while bias,
       VCM and the CCCA had settled and a reset of 8 frames read the same. The deck
       caps the step at 1 ns and opens its window one frame later, and now moves
       +0.022, +0.018, +0.034 and -0.007 % at tt, ss_cold, ss_hot and ff_hot. The
       whole-channel decks keep the 5 ns cap (pending ``whole_channel_step_cap``).
     - ``agreement`` at every corner, which now fails where the window moves by more
       than 0.08 % of full scale in its last frame (figure
       ``transistor_moved_pct``)
   * - Case 25: CI took 65 min 34 s before the logic bench, the flow and the charge
       sharing were added, and a machine with two cores would need several times as
       long.
     - serious
     - ``.ci/run`` prints its CPU time beside its wall time, and the flow runs beside
       the whole-channel runs. The local CI run on 50b2f4f, with the logic bench, the
       flow and the longer agreement hold in, took 26 min 3 s and 175.2 CPU-minutes,
       and its whole-channel runs 10.1 to 13.4 CPU-minutes each, on a machine about
       three times as fast as that of the run on 72cf695 (see the design notes,
       Whole-channel CPU time depends on the machine). On two cores 175 CPU-minutes
       need at least 88 minutes of the 120, by arithmetic (not run). The cost of the whole channel itself
       is not cut yet, and the charge sharing will add 12 to 15 % to it.
     - CI's wall and CPU time, printed by ``.ci/run``; pending
       ``whole_channel_cpu``
   * - Case 26: the fine-to-coarse weight (0.998 at tt, 1.054 at ss_cold and ss_hot)
       was measured but not stated in the results.
     - minor
     - The datasheet states the weight at every corner (0.998, 1.054, 1.054 and 0.942
       at tt, ss_cold, ss_hot and ff_hot) and what it does: shaped leakage in normal
       use, and a static error on a held fine code other than 16, up to 0.72 % of full
       scale at ff_hot, a little over the 0.71 % that was expected.
     - ``model`` at every corner (``cdac_fine_ratio`` in its parameter line); the
       datasheet, Static transfer
   * - Cases 27 to 29: a cubic of 0.07 % of full scale misses -80 dB at ss_hot, the
       stopped-chopper curvature at ff_hot needs the OTA's loop gain at the ends of
       its swing, and the summing nodes must stay inside the rails up to code 1.125.
     - serious
     - Open, with the charge sharing: a cubic budget of 0.04 %, printed as its
       chop-edge and stopped-chopper parts, and the junction margin at code 1.125.
     - pending ``thd_n_stretch``
   * - Cases 30 and 31: a zero reversal count does not prove that no logic event was
       lost, and the charge sharing and the flow need the whole channel about 15 %
       cheaper to simulate.
     - serious
     - Open, with the charge sharing: each whole-channel run is to check the logic's
       outputs as the analog side saw them.
     - pending ``cosim_lost_events`` and ``whole_channel_cpu``

Cases found in the datasheet
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The datasheet did not ask for PD high through the supply ramp, though the
       logic has no power-on reset, and gave ideal-bias block-bench settling as the
       channel's.
     - minor
     - Both stated in the datasheet.
     - none (documents)
