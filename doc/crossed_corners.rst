Crossed corners
===============

The four sign-off corners pair each device corner with the supply, temperature and
passive corner that usually make it worst: slow devices at 1.62 V with high R and C,
and fast devices at 1.98 V and 85 C with low R and C. The specification allows any
supply from 1.62 to 1.98 V at any temperature from -20 to 85 C, and the kit's
device, resistor and capacitor corners move independently. The crossings below are
the combinations that the sign-off corners leave out. Each block's shortest bench
runs once at each of them, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - R and C
   * - ff_cold_1v98
     - ff
     - 1.98 V
     - -20 C
     - low
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - -20 C
     - high
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_hot_low_rc
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 85 C
     - high
   * - sf_cold
     - sf
     - 1.62 V
     - -20 C
     - typical
   * - fs_cold
     - fs
     - 1.62 V
     - -20 C
     - typical

The skewed crossings sf_cold and fs_cold only bear on circuits where an n and a p
device share one job, so only the switch and comparator benches run there:
bridge_switch, comparator_delay, ccca_settle (the CCCA's chopper and hold
switches) and frame_timing (the register clock delay against the hold path). They run at -20 C and 1.62 V, where a transmission gate near VDD/2 is
weakest.

Running the sweep
-----------------

Run the sweep with::

    make crossed-corners

The script writes a scratch configuration, build/crossed_corners/gostrel.toml, that
adds the crossings as corners to the project's configuration, and calls
``signoff sim`` with two simulations at a time (set ``JOBS=1`` for one). It prints
each figure against its limit, writes the table below to
build/crossed_corners/table.rst, and exits with 1 when a figure misses its row or a
run gives no value. ``tclsh scripts/crossed_corners.tcl --report`` tabulates the
last runs again without simulating. The sweep took 31.9 CPU-minutes on commit a2d4b7e;
the run on 6b0523d shared the machine with a CI run and its time is not given.

A limit marked budget is a design target from the architecture, not a row of the
sign-off, and a miss there does not fail the script.

Results
-------

The figures below are from commit 6b0523d, whose netlists are those of the local CI
run on the same commit, made with ``make crossed-corners``: the blocks' schematics,
with the CCCA as its schematic devices plus the capacitance that Magic extracts from
its drawn layout.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ff_cold_1v98
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_hot_low_rc
     - ff_hot_high_rc
     - sf_cold
     - fs_cold
   * - bias_start
     - start_us
     - <= 5 (bias_startup)
     - 0.447
     - 0.4839
     - 0.615
     - 0.6548
     - 0.5458
     - -
     - -
   * - opamp_ac
     - dc_gain_db
     - >= 70 (budget)
     - 73.16
     - 74.24
     - 69.01 MISS
     - 72.27
     - 70.08
     - -
     - -
   * - opamp_ac
     - gbw_mhz
     - >= 30 (budget)
     - 46.13
     - 36.31
     - 36.4
     - 36.15
     - 29.47 MISS
     - -
     - -
   * - filter_loop
     - pm_deg
     - >= 60 (filter_phase_margin)
     - 74.9
     - 67.18
     - 74.41
     - 75.07
     - 76.28
     - -
     - -
   * - filter_loop
     - cm_pm_deg
     - >= 45 (filter_cm_phase_margin)
     - 81
     - 89.24
     - 76.08
     - 74.16
     - 86.24
     - -
     - -
   * - triangle_amp
     - tri_peak_over_vdd
     - 0.35 to 0.675 (budget)
     - 0.641
     - 0.4129
     - 0.6075
     - 0.641
     - 0.3611
     - -
     - -
   * - comparator_delay
     - idle_rise_ns
     - <= 8 (budget)
     - 1.476
     - 1.53
     - 1.619
     - 2.082
     - 1.802
     - 1.295
     - 1.763
   * - comparator_delay
     - idle_fall_ns
     - <= 8 (budget)
     - 0.8781
     - 1.194
     - 1.255
     - 1.745
     - 1.152
     - 2.215
     - 1.722
   * - comparator_delay
     - full_rise_ns
     - <= 8 (comparator_full_scale_rise)
     - 1.691
     - 2.112
     - 1.922
     - 2.431
     - 1.945
     - 1.897
     - 2.194
   * - comparator_delay
     - full_fall_ns
     - <= 8 (comparator_full_scale_fall)
     - 1.252
     - 1.509
     - 1.512
     - 2.02
     - 1.014
     - 2.479
     - 2.006
   * - bridge_switch
     - ron_pa_ohm
     - <= 3 (budget)
     - 1.73
     - 2.048
     - 2.166
     - 2.686
     - 1.798
     - 2.719
     - 2.194
   * - bridge_switch
     - ron_na_ohm
     - <= 3 (budget)
     - 1.257
     - 1.752
     - 2.757
     - 2.83
     - 2.419
     - 1.758
     - 1.929
   * - bridge_switch
     - dead_rise_ns
     - 1 to 3 (budget)
     - 0.9656 MISS
     - 1.428
     - 1.753
     - 2.252
     - 1.302
     - 1.933
     - 1.668
   * - bridge_switch
     - dead_fall_ns
     - 1 to 3 (budget)
     - 0.9957 MISS
     - 1.159
     - 1.497
     - 1.898
     - 1.201
     - 1.602
     - 1.417
   * - ccca_settle
     - settle_ns
     - <= 250 (ccca_settling)
     - 28.11
     - 50.91
     - 23.11
     - 31.31
     - 39.61
     - 34.31
     - 28.21
   * - ccca_noise
     - noise_nv
     - <= 20 (ccca_noise)
     - 12.4
     - 11.75
     - 18.14
     - 17.95
     - 17
     - -
     - -
   * - ccca_loop
     - pm_deg
     - >= 60 (ccca_phase_margin)
     - 79.04
     - 77.29
     - 77.37
     - 73.44
     - 79.84
     - -
     - -
   * - ccca_loop
     - cm_pm_deg
     - >= 45 (ccca_cm_phase_margin)
     - 65.53
     - 64.37
     - 67.72
     - 69.48
     - 67.83
     - -
     - -
   * - ccca_offset
     - raw_offset_mv
     - -50 to 50 (ccca_dc_feedback)
     - 4.95
     - 1000 MISS
     - 4.889
     - 4.924
     - 4.899
     - -
     - -
   * - ccca_swing
     - stage_margin_mv
     - >= 0 (ccca_swing_margin)
     - 44.19
     - 50.85
     - 14.67
     - 30.92
     - 28.99
     - -
     - -
   * - frame_timing
     - lead_min_ns
     - >= 1 (frame_timing_lead_min)
     - 0.9604 MISS
     - 1.366
     - 1.548
     - 2.383
     - 1.214
     - 1.938
     - 1.569
   * - frame_timing
     - lead_max_ns
     - <= 3 (frame_timing_lead_max)
     - 1.172
     - 1.624
     - 1.863
     - 2.765
     - 1.466
     - 2.248
     - 1.886

What failed
-----------

Every row holds at every crossing except two:

* ``frame_timing``: the earliest element edge trails the hold opening by 0.96 ns at
  ff_cold_1v98, against the row's 1 ns; the earlier run, on the CCCA schematic with
  estimated wire loads, read 1.04 ns. Every edge at every crossing and corner lies
  between 0.96 and 2.80 ns (ss_hot), so a later register clock would trade this
  case against the 3 ns bound. It stands on the pending list.
* ``ccca_offset`` at ss_cold_1v98: the summing nodes sit 3.83 mV from the raw outputs
  against the bench's 1 mV check, so the bench prints 1000 for the raw offset
  (``ccca_dc_feedback``). With the two-device bias element, on a2d4b7e, the same
  crossing read 0.40 mV. At -20 C the four-stage element conducts about 6e-15 S and
  its three inner nodes a side are held by about 2e-14 S each; the operating point
  leaves their currents of about 1e-17 A unbalanced at ngspice's default tolerances,
  and at tight ones (reltol 1e-9, abstol 1e-24) gmin stepping and the transient
  operating point fail outright. The same limit trips 20 of 30 ss_cold mismatch
  samples (see the design notes). It stands on the pending list.

On the first run, on the CCCA schematic of commit 1bd9c71, the output stage lost
saturation at code 1.125 (-38.9 mV at ff_hot_1v62, -35.2 mV at ss_hot_low_rc); it now
keeps 14.7 and 30.9 mV.

Design budgets, which are not rows, missed at three crossings: the filter amplifier's
gain is 69.0 dB at ff_hot_1v62 (budget 70 dB), its unity-gain frequency 29.5 MHz at
ff_hot_high_rc (budget 30 MHz), and the bridge dead time 0.97 and 1.00 ns at
ff_cold_1v98 (budget 1 to 3 ns). The filter's stability rows still hold there.
