.. ------------------------------------------------------------------
.. code_sweep.rst: code steps around the loading edge, written by make sweep
.. ------------------------------------------------------------------

==================================
Code steps around the loading edge
==================================

This file is written by ``make sweep`` (scripts/crossings.tcl) from the
runs in build/sweep, and is replaced each time the target runs. The
runs were made on commit b617338.

One leg at each corner took coarse steps, carries and the fine steps at
the middle carries of the fine code (15 to 16 and 31 to 32), each up and
back down at every launch. Launches were set every 0.1 ns within 0.5 ns of
the register's loading edge at one code above the lock code and every 1 ns
elsewhere in the period. The edge moves with the code, so the figures give
how many launches came within 0.5 ns of their own loading edge and the
largest gap between them. The controller's code bus keeps 0.5 ns from that
edge, so the launches inside the window show the margin behind it. The
verdict is the one that signoff sim printed for the row over these corners.

.. list-table::
   :header-rows: 1

   * - row
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - unit
     - verdict
   * - sweep_misses
     - 0.0
     - 0.0
     - 0.0
     - 
     - met on the schematic
   * - sweep_register_errors
     - 0.0
     - 0.0
     - 0.0
     - 
     - met on the schematic
   * - sweep_high_min
     - 2.1609
     - 2.5674
     - 2.0227
     - ns
     - met on the schematic
   * - sweep_low_min
     - 2.2603
     - 1.9323
     - 2.585
     - ns
     - missed on the schematic

Every figure that the benches printed in these runs:

.. list-table::
   :header-rows: 1

   * - figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - line_sweep.sweep_step_count
     - 124
     - 124
     - 124
   * - line_sweep.sweep_load_phase_ns
     - 4.614
     - 4.429
     - 4.635
   * - line_sweep.sweep_window_launches
     - 49
     - 48
     - 54
   * - line_sweep.sweep_window_gap_ns
     - 0.054
     - 0.061
     - 0.079
   * - line_sweep.sweep_misses
     - 0
     - 0
     - 0
   * - line_sweep.sweep_window_mixed
     - 2
     - 2
     - 2
   * - line_sweep.sweep_register_errors
     - 0
     - 0
     - 0
   * - line_sweep.sweep_high_min_ns
     - 2.1609
     - 2.5674
     - 2.0227
   * - line_sweep.sweep_low_min_ns
     - 2.2603
     - 1.9323
     - 2.585
   * - line_sweep.sweep_worst_offset_ns
     - -0.292
     - 1.539
     - -0.519
   * - line_sweep.cpu_s
     - 553.1
     - 514
     - 654.9

No run failed.
