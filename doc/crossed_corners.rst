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
bridge_switch, comparator_delay and ccca_settle (the CCCA's chopper and hold
switches). They run at -20 C and 1.62 V, where a transmission gate near VDD/2 is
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
last runs again without simulating. The sweep takes about 35 CPU-minutes, half of
it in ccca_settle.

A limit marked budget is a design target from the architecture, not a row of the
sign-off, and a miss there does not fail the script. The cdac_delay bench is not in
the sweep yet, because it is being rewritten.

Results
-------

The figures below are from the schematics of commit 64b4e98, made with
``make crossed-corners``. The CCCA figures come from the CCCA netlist of that commit
and must be run again when the CCCA changes.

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
     - 17.67
     - 32.87
     - 15.75
     - 15.85
     - 29.25
     - 21.63
     - 16.95
   * - ccca_noise
     - noise_nv
     - <= 20 (ccca_noise)
     - 17.21
     - 14.82
     - 23.36 MISS
     - 22.77 MISS
     - 22.1 MISS
     - -
     - -
   * - ccca_loop
     - pm_deg
     - >= 60 (ccca_phase_margin)
     - 84.58
     - 83.8
     - 81.32
     - 78.53
     - 84.28
     - -
     - -
   * - ccca_loop
     - cm_pm_deg
     - >= 45 (ccca_cm_phase_margin)
     - 71.94
     - 81.65
     - 68.32
     - 88.07
     - 67.45
     - -
     - -
   * - ccca_offset
     - raw_offset_mv
     - -50 to 50 (ccca_dc_feedback)
     - 5.918
     - 24.19
     - 4.945
     - 5.211
     - 4.959
     - -
     - -

Every row holds at every crossing except ccca_noise, which misses at all three hot
crossings. The worst of them, 23.4 nV/rtHz at ff_hot_1v62, is above the 22.7 nV/rtHz
of the ff_hot corner, so the low supply adds to the noise at 85 C. The row is already
open for the ff_hot and ss_hot corners.

The raw CCCA offset at ss_cold_1v98 (24.2 mV, against about 5 mV elsewhere) equals
the 24.2 mV that the design review (Review of the first cut) reports at the ss_cold
corner and traces to ngspice's gmin on the summing-node junctions. It was not examined further
here, and it means little until the bench runs with a smaller gmin.

The budget misses are small and leave every row met. The amplifier's open-loop gain
falls to 69.0 dB at ff_hot_1v62 and its gain-bandwidth to 29.5 MHz with 1 pF at
ff_hot_high_rc, while filter_loop keeps more than 74 deg of phase margin at both. The
bridge's dead times fall to 0.97 ns and 1.00 ns at ff_cold_1v98, where every gate
edge is fastest, and stay positive.

The comparator was changed after the first sweep, because it failed under mismatch
at sf_cold. You can run the 30 samples of any crossing with::

    make crossed-corners
    tclsh scripts/mismatch.tcl --config build/crossed_corners/gostrel.toml --corner sf_cold --bench comparator_delay

With its summing-node diodes and gain-stage mirrors on standard pfets (commit
d3892d3), the comparator's full-scale fall took 5.9 ns at sf_cold, more than twice
its 2.5 ns at tt. Under mismatch at sf_cold the measure found no output edge for one
of the full-scale crossings in 15 of the 30 samples, and 11 of the other 15 took
longer than 8 ns to rise (up to 16.1 ns). The delays correspond to an input offset of
up to about 270 mV at full scale, against a margin of 162 mV between full scale
(0.4 VDD) and the triangle's peak (0.5 VDD) at 1.62 V. A standard pfet diode at 10 uA
needs about 1.26 V there, so the summing nodes sat near 0.36 V and the n pair that
must work at the high common mode ran in triode. The input stage's gain at full scale
fell to 0.09 against 0.93 at idle, and a 10 mV threshold shift in one gain-stage device
moved the full-scale threshold by 95 to 130 mV.

The diodes and mirrors are now pfet_01v8_lvt of the same size. The summing nodes sit
near 0.81 V at sf_cold, the input stage's gain at full scale is 0.92, and all 30
samples at sf_cold hold (worst rise 4.4 ns, worst fall 5.1 ns). At tt the 30 samples
give a worst rise of 4.4 ns and a mean plus three sigma of 5.3 ns, against 7.7 ns and
8.5 ns before. Each comparator draws up to 5% more supply current (86 uA at ff_hot against 82 uA).
