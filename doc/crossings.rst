.. ------------------------------------------------------------------
.. crossings.rst: results at the crossings, written by make crossings
.. ------------------------------------------------------------------

========================
Results at the crossings
========================

This file is written by ``make crossings`` (scripts/crossings.tcl) from the
runs in build/crossings, and is replaced each time the target runs. The
runs were made on commit b617338.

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
     - 1.026
     - ns
     - met on the schematic
   * - leg_delay_max
     - 15.9067
     - 13.2975
     - 16.7595
     - 10.4582
     - ns
     - met on the schematic
   * - fine_range
     - 2.785
     - 2.844
     - 2.491
     - 3.017
     - coarse steps
     - met on the schematic
   * - fine_range_carry
     - 2.785
     - 2.844
     - 2.491
     - 3.017
     - coarse steps
     - met on the schematic
   * - fine_step_max
     - 1.231
     - 1.448
     - 1.347
     - 1.363
     - LSB
     - met on the schematic
   * - fine_step_min
     - 6.705
     - 6.916
     - 7.145
     - 6.303
     - ps
     - met on the schematic
   * - offset
     - no value
     - no value
     - no value
     - no value
     - 
     - not measured
   * - decision_sweep
     - no value
     - no value
     - no value
     - no value
     - 
     - not measured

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
     - 1.026
   * - line.delay_max_ns
     - 15.907
     - 13.297
     - 16.759
     - 10.458
   * - line.fine_range_steps
     - 2.785
     - 2.844
     - 2.491
     - 3.017
   * - line.coarse_step_max_ps
     - 217.27
     - 184.11
     - 232
     - 144.25
   * - line.fine_lsb_ps
     - 9.605
     - 8.311
     - 9.171
     - 6.908
   * - line.fine_step_min_ps
     - 6.705
     - 6.916
     - 7.145
     - 6.303
   * - line.fine_step_max_ps
     - 12.063
     - 12.179
     - 12.488
     - 9.564
   * - line.fine_step_mean_ps
     - 9.796
     - 8.409
     - 9.269
     - 7.016
   * - line.fine_step_max_lsb
     - 1.231
     - 1.448
     - 1.347
     - 1.363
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
   * - line.fine_weights_error_ps
     - 13.24
     - 8.27
     - 8.48
     - 7.29
   * - line.table_error_ps
     - 10.75
     - 10.47
     - 14.64
     - 6.72
   * - line.lock_coarse
     - 15
     - 20
     - 14
     - 27
   * - line.lock_fine
     - 3
     - 9
     - 8
     - 16
   * - line.leg_current_ma
     - 0.4779
     - 0.5875
     - 0.5272
     - 0.5842
   * - line.cpu_s
     - 591.4
     - 568.6
     - 565.7
     - 640
   * - detector.offset_ps
     - no value
     - -3.99
     - -6.34
     - -3.7
   * - detector.offset_width_ps
     - no value
     - 0.016
     - 0.015
     - 0.016
   * - detector.sweep_errors
     - no value
     - 0
     - 0
     - 0
   * - detector.divide_ratio
     - no value
     - 4
     - 4
     - 4
   * - detector.clk_ctl_delay_ns
     - no value
     - 0.4033
     - 0.5457
     - 0.3536
   * - detector.marker_delay_ns
     - no value
     - 0.4865
     - 0.6671
     - 0.4068
   * - detector.cpu_s
     - no value
     - 29.9
     - 29.6
     - 30.6

Runs that failed:

- detector, detector at ss_n40C_1v71: the command of bench detector exited with 1: "error "model: the detector transition is [format %.2f [expr {[dict get $found width] * 1e12}]] ps wide, over [expr {$resolution * 1e12}] ps""; see build/crossings/detector/spec/detector/ss_n40C_1v71/command.log
