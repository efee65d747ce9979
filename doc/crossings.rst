.. ------------------------------------------------------------------
.. crossings.rst: results at the crossings, written by make crossings
.. ------------------------------------------------------------------

========================
Results at the crossings
========================

This file is written by ``make crossings`` (scripts/crossings.tcl) from the
runs in build/crossings, and is replaced each time the target runs. The
runs were made on commit f4d69ce.

Each block's shortest bench ran once at the crossings of the supply and
temperature ranges and with the passives against the transistors: the line
bench for the legs, and the detector bench for the receivers, the detector
and the divider in its fixture. The verdict is the one that signoff sim
printed for the row over these corners.

.. list-table::
   :header-rows: 1

   * - row
     - ss_n40C_1v71
     - ff_125C_1v71
     - ss_125C_1v71_rc_low
     - ff_n40C_1v89_rc_high
     - unit
     - verdict
   * - leg_delay_min
     - 1.7245
     - 1.2651
     - 1.6943
     - 1.0241
     - ns
     - met on the schematic
   * - leg_delay_max
     - 15.9067
     - 13.2975
     - 16.7595
     - 10.442
     - ns
     - met on the schematic
   * - fine_range
     - 2.785
     - 2.844
     - 2.491
     - 3.001
     - coarse steps
     - met on the schematic
   * - fine_range_carry
     - 2.785
     - 2.844
     - 2.491
     - 3.001
     - coarse steps
     - met on the schematic
   * - fine_step_max
     - 1.209
     - 1.426
     - 1.333
     - 1.343
     - LSB
     - met on the schematic
   * - fine_step_min
     - 6.555
     - 6.738
     - 6.697
     - 6.269
     - ps
     - met on the schematic
   * - offset
     - -10.31
     - -3.99
     - -6.28
     - -3.7
     - ps
     - met
   * - decision_sweep
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 
     - met
   * - offset_width
     - 0.015
     - 0.016
     - 0.014
     - 0.016
     - ps
     - no limit

Every figure that the benches printed in these runs:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_n40C_1v71
     - ff_125C_1v71
     - ss_125C_1v71_rc_low
     - ff_n40C_1v89_rc_high
   * - line.delay_min_ns
     - 1.7245
     - 1.2651
     - 1.6943
     - 1.0241
   * - line.delay_max_ns
     - 15.907
     - 13.297
     - 16.759
     - 10.442
   * - line.fine_range_steps
     - 2.785
     - 2.844
     - 2.491
     - 3.001
   * - line.coarse_step_max_ps
     - 217.27
     - 184.11
     - 232
     - 144.06
   * - line.fine_lsb_ps
     - 9.657
     - 8.339
     - 9.172
     - 6.952
   * - line.fine_step_min_ps
     - 6.555
     - 6.738
     - 6.697
     - 6.269
   * - line.fine_step_max_ps
     - 11.676
     - 11.895
     - 12.223
     - 9.335
   * - line.fine_step_mean_ps
     - 9.657
     - 8.339
     - 9.172
     - 6.952
   * - line.fine_step_max_lsb
     - 1.209
     - 1.426
     - 1.333
     - 1.343
   * - line.fine_step_max_code
     - 32
     - 32
     - 32
     - 32
   * - line.fine_step_min_code
     - 60
     - 2
     - 2
     - 60
   * - line.table_error_ps
     - 7.5
     - 8.69
     - 14.61
     - 5.64
   * - line.lock_coarse
     - 15
     - 20
     - 14
     - 27
   * - line.lock_fine
     - 3
     - 9
     - 9
     - 17
   * - line.leg_current_ma
     - 0.4779
     - 0.5875
     - 0.5272
     - 0.5852
   * - line.cpu_s
     - 175.7
     - 175.7
     - 176.9
     - 206.7
   * - detector.offset_width_ps
     - 0.015
     - 0.016
     - 0.014
     - 0.016
   * - detector.offset_ps
     - -10.31
     - -3.99
     - -6.28
     - -3.7
   * - detector.sweep_errors
     - 0
     - 0
     - 0
     - 0
   * - detector.divide_ratio
     - 4
     - 4
     - 4
     - 4
   * - detector.clk_ctl_delay_ns
     - 0.5877
     - 0.4055
     - 0.5482
     - 0.3556
   * - detector.marker_delay_ns
     - 0.7274
     - 0.5143
     - 0.7141
     - 0.4284
   * - detector.cpu_s
     - 27.4
     - 26.3
     - 27.3
     - 28.1

No run failed.
