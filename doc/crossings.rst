.. ------------------------------------------------------------------
.. crossings.rst: results at the crossings, written by make crossings
.. ------------------------------------------------------------------

========================
Results at the crossings
========================

This file is written by ``make crossings`` (scripts/crossings.tcl) from the
runs in build/crossings, and is replaced each time the target runs.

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
     - 1.6811
     - 1.1906
     - 1.6788
     - 0.9732
     - ns
     - met on the schematic
   * - leg_delay_max
     - 12.8333
     - 9.8949
     - 13.4575
     - 8.0984
     - ns
     - met on the schematic
   * - fine_range
     - 2.625
     - 2.589
     - 2.354
     - 2.781
     - coarse steps
     - met on the schematic
   * - fine_range_carry
     - 2.625
     - 2.589
     - 2.354
     - 2.781
     - coarse steps
     - met on the schematic
   * - offset
     - -10.17
     - -3.99
     - -6.35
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

Every figure that the benches printed at the crossings:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_n40C_1v71
     - ff_125C_1v71
     - ss_125C_1v71_rc_low
     - ff_n40C_1v89_rc_high
   * - line.delay_min_ns
     - 1.6811
     - 1.1906
     - 1.6788
     - 0.9732
   * - line.delay_max_ns
     - 12.833
     - 9.8949
     - 13.457
     - 8.0984
   * - line.fine_range_steps
     - 2.625
     - 2.589
     - 2.354
     - 2.781
   * - line.coarse_step_max_ps
     - 171.62
     - 133.22
     - 181.74
     - 110.19
   * - line.fine_lsb_ps
     - 7.152
     - 5.475
     - 6.789
     - 4.864
   * - line.fine_step_min_ps
     - 2.376
     - 2.48
     - 2.843
     - -0.44
   * - line.fine_step_max_ps
     - 12.53
     - 10.218
     - 11.925
     - 11.437
   * - line.table_error_ps
     - 10.63
     - 8.73
     - 12.49
     - 7.23
   * - line.lock_coarse
     - 19
     - 28
     - 18
     - 37
   * - line.lock_fine
     - 12
     - 17
     - 11
     - 4
   * - line.leg_current_ma
     - 0.4209
     - 0.5127
     - 0.4637
     - 0.5033
   * - line.cpu_s
     - 231.8
     - 195.9
     - 217.3
     - 221.1
   * - detector.offset_ps
     - -10.17
     - -3.99
     - -6.35
     - -3.7
   * - detector.offset_width_ps
     - 0.047
     - 0.016
     - 0.015
     - 0.016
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
     - 0.5703
     - 0.3922
     - 0.5331
     - 0.3433
   * - detector.marker_delay_ns
     - 0.6834
     - 0.4865
     - 0.6671
     - 0.4068
   * - detector.cpu_s
     - 51.1
     - 47.1
     - 46.7
     - 58.2

No run failed.
