.. ------------------------------------------------------------------
.. code_sweep.rst: code steps around the loading edge, written by make sweep
.. ------------------------------------------------------------------

==================================
Code steps around the loading edge
==================================

This file is written by ``make sweep`` (scripts/crossings.tcl) from the
runs in build/sweep, and is replaced each time the target runs. The
runs were made on commit 2817c30.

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
     - 2.4335
     - 2.1369
     - 2.2056
     - ns
     - met on the schematic
   * - sweep_low_min
     - 2.2459
     - 2.2893
     - 2.491
     - ns
     - met on the schematic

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
     - 4.814
     - 4.685
     - 4.852
   * - line_sweep.sweep_window_launches
     - 53
     - 47
     - 60
   * - line_sweep.sweep_window_gap_ns
     - 0.084
     - 0.283
     - 0.069
   * - line_sweep.sweep_misses
     - 0
     - 0
     - 0
   * - line_sweep.sweep_window_mixed
     - 3
     - 3
     - 2
   * - line_sweep.sweep_register_errors
     - 0
     - 0
     - 0
   * - line_sweep.sweep_high_min_ns
     - 2.4335
     - 2.1369
     - 2.2056
   * - line_sweep.sweep_low_min_ns
     - 2.2459
     - 2.2893
     - 2.491
   * - line_sweep.sweep_worst_offset_ns
     - -2.317
     - -0.267
     - 0.748
   * - line_sweep.cpu_s
     - 1123.5
     - 1023.4
     - 1419.3

No run failed.
