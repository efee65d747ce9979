.. ------------------------------------------------------------------
.. design_review.rst: review findings, fixes and their coverage
.. ------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The architecture was reviewed before design work by reading it against the
specification, working concrete cases through it at the worst corner. A second
reading of the plan added the cases numbered C1 to C5, which were not
simulated by the readers and are checked here by the shortest run that shows
them. Each row gives the failing case, its severity, the fix in the design and
the test or run that covers it. A run named as later work is not built yet and
its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - With a decision latency of d updates the loop settles into runs of
       2d+1 equal decisions, too few sign changes for the old lock rule, so
       LOCK never rises.
     - serious
     - The decision read at update n+1 reflects the code written at update n.
       LOCK rises when the carry-corrected code stays within a 4-LSB window
       for 8 updates with at least two sign changes.
     - Loop bench at tt: ``loop.locked`` and ``loop.latency_updates`` (1).
       Logic bench with latencies 0, 1 and 2 is later work.
   * - DR2
     - The search stops up to a coarse step plus the marker's launch delay
       short of the lock point, and fine-only acquisition cannot reach it.
     - serious
     - Coarse acquire on the reference until the decision changes sign, then
       fine acquire in 4-LSB steps with carries. All code arithmetic
       saturates.
     - Controller smoke run from reset (``make smoke``) and the behavioural
       loop from reset (``make model``). The logic bench sweep over marker
       delay and lock position is later work.
   * - DR3
     - A fixed CARRY suits one fine range only, so a carry moves the midpoint
       by up to 54 ps at ss.
     - serious
     - CARRY is measured after acquisition and can be written through the
       register port.
     - Carry calibration is later work. The loop bench presets CARRY from the
       code table that it measures at its corner.
   * - DR4
     - Code changes glitch the block's clock and split the legs.
     - serious
     - Each leg's code register loads coarse and fine together, on its own
       edge in tracking and on the common strobe in the search. Written codes
       are applied one step per update.
     - Line bench loads every code on the leg's own edge. The code-step and
       carry runs of the line bench and the search-mode transistor run are
       later work.
   * - DR5
     - A locked leg is 5 ns of CMOS gates, so 20 mV of ripple gives 80 to
       117 ps of jitter against the 100 ps limit.
     - serious
     - Each leg runs from its own RC rail filter of kit parts, pole at most
       10 MHz, drop at most 40 mV.
     - ``tests/loop_deck.test`` shows every leg block on the rail in the loop
       deck. The ripple bench is later work.
   * - DR6
     - The planned relock sequence takes 26 to 31 minutes a corner.
     - serious
     - The run starts in standby with preset codes four fine steps off lock,
       releases on the second controller cycle and stops about 30 updates
       later.
     - Loop bench prints ``loop.cpu_s`` at every corner. The run is over
       budget and stands in ``signoff/pending``.
   * - DR7
     - The held code's parity and the divider's power-up phase shift one run
       by an update against the model.
     - serious
     - Both runs start from the lower code of the dither pair plus four,
       release standby through CTRL on a counted edge and start the divider
       in the model's phase.
     - Loop bench (preset, CTRL release, divider preset). The agreement row
       ``model_agreement`` is later work.
   * - DR8
     - 64 stages of 85 ps would miss 5.75 ns at ff.
     - checked
     - Stage target raised to 130 ps at tt. The search waits for decisions in
       flight before CAL_FAIL at code 63.
     - Line bench at ff (``line.delay_max_ns`` at least 6.0 ns).
   * - DR9
     - Kit cells are slowest cold, a corner that CI does not run.
     - minor
     - Blocks with kit cells also run at the slow and cold crossing.
     - Crossing runs are later work.
   * - C1
     - With a fine range of 1.5 coarse steps, carry calibration has no
       solution for fine codes 22 to 41, and a later carry jumps the midpoint
       by about 130 ps with LOCK high.
     - serious
     - The fine range is sized for at least 2.3 coarse steps at every corner,
       so one direction always has a solution. CARRY resets to a nominal
       value. Calibration steps the coarse code up when fine is 32 or more,
       otherwise down.
     - Own row ``fine_range_carry`` (``line.fine_range_steps`` at least 2.3
       at every corner). The calibration rule is later work.
   * - C2
     - A release from standby before the search has finished starts tracking
       from a search code and can lock one period off with LOCK high.
     - serious
     - A release enters tracking only if a search has passed since reset,
       otherwise the search restarts from code 0.
     - The rule is in the controller's first cut. Its sequence in the logic
       bench is later work.
   * - C3
     - Legs at two sites turn a 10 mV local supply difference into about
       22 ps of midpoint skew.
     - serious
     - Both legs are fed from one star point at the control block through
       equal straps, whose estimated resistance is in the deskew top.
     - Loop bench (the straps are in the deck). Stated as an integration rule
       in the datasheet.
   * - C4
     - No bench runs the search path on transistors, so a marker launched one
       cycle late would ship unseen.
     - serious
     - A short transistor run in search mode with div4, both legs and the
       detector, codes either side of 2T loaded by strobe.
     - Later work, listed in ``signoff/pending``.
   * - C5
     - CARRY measured in 4-LSB steps can be 6 too large, so relock across a
       carry takes 44 cycles.
     - serious
     - Both calibration acquisitions end with 1-LSB steps to the same
       decision transition, approached from the same side.
     - Later work with carry calibration, and a model relock case across a
       carry.
