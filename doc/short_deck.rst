.. ------------------------------------------------------------------
.. short_deck.rst: short stepped run against the whole leg, written by make stepped
.. ------------------------------------------------------------------

=======================================
Short stepped run against the whole leg
=======================================

This file is written by ``make stepped`` (scripts/crossings.tcl) from the
runs in build/stepped, and is replaced each time the target runs. The
runs were made on commit f4d69ce.

At each corner one leg stepped its fine code from 0 to 63 at the lock coarse
code, each code held for two reference periods, and the short stepped run
(a few coarse stages, the multiplexer path that their edges reach, the
register, the fine section, the output buffer and the route) stepped the same
codes once each. Both time each step from the selected tap to MID, the whole
leg from the second edge of a code to the first of the next. The figures give
the largest difference between the two runs' steps and the whole leg's largest
spread between the two edges of one code. The verdict is the one that signoff
sim printed for the row over these corners.

.. list-table::
   :header-rows: 1

   * - row
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - unit
     - verdict
   * - short_deck_steps
     - 0.842
     - 0.811
     - 1.3
     - 
     - missed on the schematic

Every figure that the benches printed in these runs:

.. list-table::
   :header-rows: 1

   * - figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - line_compare.compare_coarse
     - 20
     - 13
     - 28
   * - line_compare.short_step_max_lsb
     - 1.356
     - 1.331
     - 1.362
   * - line_compare.whole_step_max_lsb
     - 1.37
     - 1.349
     - 1.365
   * - line_compare.step_difference_ps
     - 0.35
     - 0.587
     - 0.202
   * - line_compare.step_difference_code
     - 1
     - 1
     - 60
   * - line_compare.whole_spread_ps
     - 0.416
     - 0.724
     - 0.155
   * - line_compare.step_difference_spreads
     - 0.842
     - 0.811
     - 1.3
   * - line_compare.cpu_s
     - 875.8
     - 878.8
     - 971.4

No run failed.
