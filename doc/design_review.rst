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
them. The first landing was then read against its own runs (R1 to R10), and
the changed plan once more (P1 to P5). AS is what that reading also saw.
The landed design was then read as a designer would (Q1 to Q12), and the
changed plan once more (V1 to V4). A later landing was read again with its
waveforms (W1 to W12), and the changed plan once more (X1 to X5). The
landing after the resize of the coarse stage was read with its waveforms
(Y1 to Y7), and the changed plan once more (Z1 to Z3). Each row gives the
failing case, its severity, the fix in the design and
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
       LOCK rises when the carry-corrected code stays within a 6-LSB window
       for 8 updates with at least two sign changes.
     - Logic bench cases ``latency_0``, ``latency_1`` and ``latency_2``
       (``logic.failures``). Loop bench ``loop.locked`` and
       ``loop.latency_updates`` at every corner.
   * - DR2
     - The search stops up to a coarse step plus the marker's launch delay
       short of the lock point, and fine-only acquisition cannot reach it.
     - serious
     - Coarse acquire on the reference from fine 32 until the decision turns
       and turns back, then fine acquire in 4-LSB and 1-LSB steps. All code
       arithmetic saturates.
     - Logic bench cases ``reset_sweep`` (stage, base and marker delay over
       the three corners' measured values), ``lock_positions`` and
       ``crossing_63``. Model bench ``model.lock_time_us`` at every corner.
   * - DR3
     - A fixed CARRY suits one fine range only, so a carry moves the midpoint
       by up to 54 ps at ss.
     - serious
     - CARRY is measured after acquisition and can be written through the
       register port.
     - Logic bench cases ``carry_sweep_latency_0``, ``carry_sweep_latency_2``
       and ``forced_carry`` (lock at fine 62 with a 1.2-step range, the
       midpoint moves 0.5 LSB at the carry and LOL stays low).
   * - DR4
     - Code changes glitch the block's clock and split the legs.
     - serious
     - Each leg's code register loads coarse and fine together, on its own
       edge in tracking and on the common strobe in the search. Written codes
       are applied one step per update. Each tap-select complement is sized
       for its load, so the selection settles before the falling edge.
     - Line bench loads every code on the leg's own edge. The search bench
       loads five codes on the common strobe at every corner and reads both
       legs' registers at each marker launch and capture edge (own row
       ``search_register_errors``). The code-step benches (``line_steps``
       and ``line_carries``) run coarse steps, carries both ways and a
       15-step write, each launched 0 to 4 ns after a REF edge, at every
       corner (own rows ``code_step_*`` and ``carry_step_*``). The register
       bench measures the register's setup and hold against its loading
       edge at every corner, held to the code bus's 0.5 ns by
       ``code_reg_setup`` and ``code_reg_hold``, and catches the planted
       fault of a register loading on the wrong clock edge. ``make sweep``
       launches coarse steps, carries and mid-range fine steps every 0.1 ns
       within 0.5 ns of the loading edge and every 1 ns elsewhere
       (doc/code_sweep.rst).
   * - DR5
     - A locked leg is 5 ns of CMOS gates, so 20 mV of ripple gives 80 to
       117 ps of jitter against the 100 ps limit.
     - serious
     - Each leg runs from its own RC rail filter of kit parts, pole at most
       10 MHz, drop at most 40 mV.
     - ``tests/loop_deck.test`` shows every leg block on the rail in the loop
       deck. The ripple bench runs one leg at its corner's lock code behind
       its rail filter, with 20 mV peak to peak at 20 MHz on the IP supply
       (row ``supply_jitter``). Its figures are in the datasheet's
       characteristics table.
   * - DR6
     - The planned relock sequence takes 26 to 31 minutes a corner.
     - serious
     - The run starts in standby with preset codes four fine steps off lock,
       releases on the second controller cycle and stops about 30 updates
       later.
     - Loop bench prints ``loop.cpu_s`` at every corner. The run is still
       over budget and stands in ``signoff/pending``.
   * - DR7
     - The held code's parity and the divider's power-up phase shift one run
       by an update against the model.
     - serious
     - Both runs start from the lower code of the dither pair plus four,
       release standby through CTRL on a counted edge and start the divider
       in the model's phase.
     - Loop bench: the model and the transistors each relock from four codes
       above their own final dither code (the two differ by the printed
       correction), released on a counted edge in the same divider phase,
       and ``loop.relock_error_pct`` is the row ``model_agreement`` at every
       corner.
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
     - ``make crossings`` runs the line bench and the detector bench (with
       the divider in its fixture) at ss_n40C_1v71, ff_125C_1v71 and with
       the passives against the transistors. Its table is
       ``doc/crossings.rst``. On commit f4d69ce every line and detector
       row held there, with the 63 fine steps of the short stepped run at
       1.209 to 1.426 LSB at most and 6.27 to 6.74 ps at least, and
       detector offsets of -10.31 to -3.7 ps with transitions 0.014 to
       0.016 ps wide (Y7).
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
       at every corner). Logic bench carry sweeps over every fine code that
       the acquisition can end on.
   * - C2
     - A release from standby before the search has finished starts tracking
       from a search code and can lock one period off with LOCK high.
     - serious
     - A release enters tracking only if a search has passed since reset,
       otherwise the search restarts from code 0.
     - Logic bench case ``release_before_search``, also with a release
       during calibration.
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
     - Search bench at every corner, with the extracted detector: own rows
       ``search_decision_below`` (1), ``search_decision_above`` (0),
       ``search_capture_margin`` (at least 1 ns),
       ``search_register_errors`` and ``search_marker_misses`` (none).
   * - C5
     - CARRY measured in 4-LSB steps can be 6 too large, so relock across a
       carry takes 44 cycles.
     - serious
     - Both calibration acquisitions end with 1-LSB steps to the same
       decision transition, approached from the same side.
     - Logic bench carry sweeps (CARRY within 0.81 LSB) and ``relock_carry``.
       Own row ``relock_across_carry`` (``model.relock_carry_cycles``, a
       four-step relock whose path borrows through a carry, at every
       corner).
   * - R1
     - With the decision two updates late the loop dithers over six codes
       and the 4-LSB lock window breaks every four updates, so LOCK never
       rises. The back-offs after acquisition assume one update.
     - serious
     - The coarse acquisition measures the latency L from the distance
       between its two turning codes (2L + 1) and sizes the fine back-off
       as 4(L + 1). The lock window is 6 LSB, which holds the 5-LSB dither
       at L = 2.
     - Logic bench cases ``latency_0``, ``latency_1`` and ``latency_2``
       (dither 1, 3 and 5 LSB, LOCK rises in every run).
   * - R2
     - Locked at (31, 24) with STANDBY high, CTRL written 0x04 then 0x05 sets
       the codes to (0, 0) and starts the search during standby.
     - serious
     - Standby takes priority over every other state. A change of the enable
       bit in standby takes effect at the release.
     - Logic bench case ``enable_in_standby`` (pin and CTRL bit).
   * - R3
     - Locked at a 10.01 ns round trip, COARSE written 15 in standby, then
       release: LOCK rises at a 5.0 ns round trip.
     - serious
     - At the release the codes are compared with those of the last locked
       update. A move of more than 3 CARRY steps either way restarts the
       search from code 0. Three of the largest coarse steps at ss (183.6 ps,
       line bench, ``.ci/run`` of commit 670c9a6) in both legs are 1.1 ns of
       round trip, under a quarter period.
     - Logic bench case ``far_writes`` (moves of -18, +18, +2, -3, +4 and two
       +3 in a row, none locks a period off).
   * - R4
     - A standby release clears LOL without a relock.
     - moderate
     - LOL clears only when LOCK rises again, on reset or on an enable
       restart. After a range-end LOL the search restarts. After CAL_FAIL the
       codes stay parked until reset or an enable restart. The rules are in
       the datasheet's register table.
     - Logic bench cases ``lol`` and ``cal_fail``.
   * - R5
     - The held skew drifted from 15 to 27.5 ps while the rails settled, the
       error at release was about 5.4 steps, and a loop that never moves
       passed the relock, dither and skew measures.
     - serious
     - The loop bench presets four codes above the model's final dither
       code, moved by a printed correction where the transistors settle on
       another code. The rails start from a warm run at the held code, VDDL
       less the offset that the filling line leaves, so the held skew is
       steady by the release on the second controller edge (about 42 ns).
       The run fails unless the held code minus the lower code of the final
       dither is exactly 4 and the codes move.
     - Loop bench ``loop.initial_error_codes`` (own row, exactly 4),
       ``loop.held_drift_ps`` and ``loop.initial_error_ps`` at every corner.
       Unit tests ``measure-13.*`` (a loop that never moves fails).
   * - R6
     - A probe that dropped every fourth MID edge gave no error.
     - serious
     - After the release every REF rise must have exactly one MID rise within
       half a period either side, and the shortest MID high and low times are
       printed.
     - Own rows ``mid_pulse_misses`` (none), ``mid_high_min`` and
       ``mid_low_min`` (at least 2 ns) at every corner. Unit tests
       ``measure-11.*`` and ``measure-12.*`` (a dropped and an extra edge).
   * - R7
     - ``clk_ctl`` and ``up`` were read only by adc bridges, which have no
       input load.
     - moderate
     - Both drive 200 um of estimated met2 and the controller's input cells
       (a clkbuf_2 and a buf_2), whose outputs the bridges read. The detector
       deck of the model bench uses the same cells.
     - ``tests/loop_deck.test`` (``loop_deck-1.5``, ``loop_deck-1.8``).
   * - R8
     - The line bench printed table predictions as the end-code delays, and
       code 0/0 was never simulated.
     - moderate
     - The line bench simulates 0/0 and 63/63 and prints those delays. The
       loop bench prints the simulated MID skew at the held code and at lock.
     - ``line.delay_min_ns`` and ``line.delay_max_ns``. Loop bench
       ``loop.held_skew_ps`` and ``loop.skew_ps``. Unit tests
       ``leg_table-1.5`` and ``leg_table-1.6``.
   * - R9
     - The supply straps were plain resistors on a failure whose deck was
       not kept.
     - minor
     - The straps are the kit's met4 resistor (w = 10, l = 1000). With them
       the line bench and the loop bench run at ss_125C_1v71, so the
       failure was not met again.
     - Line and loop benches at every corner.
   * - R10
     - The route's capacitance was fixed at every corner, and the block pin
       was 100 fF in the line bench and 104 fF in the loop.
     - minor
     - The route and the controller stub scale their capacitance with the
       kit's capacitance corner factor. One block-pin subcircuit (6.92 um
       square, 100 fF at tt) serves the line, loop and detector decks.
     - Line and loop benches at every corner.
   * - P1
     - Counted between REF rises, a healthy dither across zero skew gives
       one period with no MID rise and the next with two.
     - serious
     - MID rises are counted within half a period either side of each REF
       rise, so those windows tile the time axis.
     - Unit test ``measure-11.1`` (a dither across the REF edge counts no
       miss).
   * - P2
     - A run from reset in standby has passed no search, so a release could
       only restart the search.
     - checked
     - Handled by the relock preset, which marks the search as passed, as
       the co-simulation wrapper does.
     - Loop bench: a restarted search would take the codes to 0, far from
       the held code, and fail the initial-error check.
   * - P3
     - A tolerance of half a step on the initial error cannot be met in ps.
     - serious
     - The error is counted in codes, the held code minus the lower code of
       the final dither, exactly 4. The preset is moved where the
       transistors settle on another code than the model.
     - Loop bench ``loop.initial_error_codes`` and
       ``loop.preset_correction_codes``.
   * - P4
     - 360 ns leaves little room at ss.
     - moderate
     - The run is 285 ns: rails started at their level for the held code,
       release on the second controller edge (about 42 ns) and 11 updates
       after it. LOCK rises on the ninth update after the release at every
       corner. ``make loop-long`` runs the same relock at tt 100 ns longer.
     - Loop bench ``loop.relock_cycles`` and ``loop.locked`` at ss_125C_1v71.
   * - P5
     - At ss one coarse step is about 27 fine steps, and a 4-LSB
       reacquisition from fine 33 with two decisions in flight carries back
       and leaves CARRY near 0.
     - serious
     - During calibration the fine code saturates at 0 and 63 and never
       carries.
     - Logic bench case ``carry_sweep_latency_2``.
   * - AS
     - The relock run took 35 to 44 minutes of CPU a corner, and the loop
       bench measured the whole code table where the relock needs only the
       codes near lock.
     - serious
     - The run was cut to 285 ns, released on the second controller edge
       and stopped two updates after LOCK. The whole table is kept,
       because the model's lock from reset, which sets the held code,
       needs every coarse code, and the 64 coarse delays come from one run
       at coarse 63. The two check runs of the table are left out in the
       model and loop benches.
     - Loop bench ``loop.cpu_s`` at every corner: 19.8, 18.7 and 23.7
       minutes in the clean-clone CI of commit 346cf3d, which ran up to
       eight benches at once on eight cores.
   * - Q1
     - One 0 read at a search update before the crossing ends the search
       early, and the loop locks at a round trip of T with LOCK high. A
       burst of 16 (latency 0) or 20 (latency 2) equal decisions in the
       coarse acquisition does the same.
     - serious
     - The search reads the last code that read 1 and the code above it
       again before it ends. The settled coarse code of the acquisition
       must lie within 2 codes of the last code that read 1, or the search
       restarts (V1).
     - Logic bench cases ``search_wrong_decision`` (one wrong decision at
       every search update before the crossing), ``burst_coarse`` and
       ``burst_fine`` (16 and 20 equal decisions at latency 0 to 2, marker
       at 3.7 and 5 single-leg steps) and ``lock_at_period``, with the row
       ``logic_bench``.
   * - Q2
     - CARRY written 0 or 1, COARSE written 18 codes up in standby: the
       release guard sees no move and LOCK rises at a round trip of 3T.
     - serious
     - The guard counts the move as the coarse change plus the fine change
       in sixteenths, rounded up, whatever CARRY holds, and restarts the
       search above 3. CARRY writes outside 16 to 53 give the nearer
       bound (V2, V4, W5).
     - Logic bench case ``carry_bounds`` (writes of 0, 1, 15, 54, 63, 100
       and 255, far COARSE moves with CARRY at 16 and 53).
   * - Q3
     - A phase step or a burst of wrong decisions during calibration stores
       CARRY 41 to 46 where 23 to 27 is right.
     - moderate
     - A check state reads both calibration points again either side of
       their first 0. A measured CARRY is taken only when both reads lie on
       their sides and it lies within 16 to 53, otherwise calibration runs
       once more and then keeps the previous value.
     - Logic bench cases ``calibration_step`` (a 20-LSB phase step) and
       ``calibration_burst`` (20 equal decisions).
   * - Q4
     - In FAIL with STANDBY high, written codes walk the legs to them and
       jump back to 0/0 at the release.
     - moderate
     - COARSE and FINE writes are ignored in FAIL, so the codes stay at
       0/0 through standby.
     - Logic bench case ``cal_fail``, which checks the codes on every update
       of standby.
   * - Q5
     - With a fine range of 2.0 or 2.1 coarse steps the crossing lies above
       fine 63, tracking starts there with CARRY unmeasured, and the first
       carry moves the midpoint 7 LSB.
     - moderate
     - The fine range stays at least 2.3 coarse steps at every corner. With
       the resize of Q9 the unit capacitors are L 0.62, and the range is
       2.90, 2.49 and 3.02 steps at tt, ss and ff (line bench, CI of commit
       0878e64). The fine acquisition carries once where its range
       holds no 0 (V3).
     - Own row ``fine_range_carry`` at every corner, and the logic bench
       case ``narrow_range_carry`` (ranges of 2.0 and 1.9 steps with one
       step of 1.8 LSB, eight lock positions), which prints the midpoint
       step at the first carry.
   * - Q6
     - The routed controller misses setup by 0.041 ns at the kit's
       ss_100C_1v60 Liberty, which the flow does not time, because many
       hd arcs are slower hot at 1.60 V.
     - serious
     - The stock flow repairs at ss_n40C_1v60 and ff_n40C_1v95, and the
       flow script times ss_100C_1v60 and ff_100C_1v95 on the routed
       netlist with its parasitics. RST_N and STANDBY are false paths. The
       decision's input buffer drives only the code-select pins and one
       buf_8 for the rest. The worst slack is 0.029 ns of setup at
       ss_n40C_1v60 and 0.095 ns of hold at ff_n40C_1v95 (``make flow``,
       working tree of 2026-12-21), short of the 0.3 ns aimed at, because
       the decision input, the select, the flop and the search inverter
       use all but about 0.17 ns of the 2.8 ns window.
     - Flow rows ``logic_setup_slack`` and ``logic_hold_slack`` at the worst
       of the four corners, each corner's slack printed by the flow
       bench.
   * - Q7
     - With the input delay of ``up`` removed, the flow bench still passes.
     - serious
     - ``check_setup`` warnings count as violations, and the worst setup
       slack of the paths from ``up`` and into the code bus are own
       figures that fail when no such path is timed.
     - Own rows ``logic_up_setup_slack`` and ``logic_code_bus_slack``, and
       the flow unit test on a corner report made without the ``up``
       input delay, which must fail.
   * - Q8
     - The controller's input model loads CLK_CTL and ``up`` with lighter
       cells than the routed netlist puts there.
     - moderate
     - The input model takes the routed input cells (a clkbuf_16 on
       CLK_CTL and a buf_6 on ``up`` on the ordinary clock tree of W11).
       With them, CLK_CTL reached the controller pin 0.45, 0.60 and
       0.35 ns after REF at tt, ss and ff, and the delayed strobe came
       3.03 to 3.41 ns after it, within the 2.5 ns and 0.3 ns that the
       code-bus constraint takes.
     - Search bench figures ``search.clk_pin_lag_min_ns`` and
       ``search.strobe_lag_min_ns`` at every corner.
   * - Q9
     - Mean ± 3 sigma of the mismatch skew reached -39.3 ps against the
       specification's 40 ps, and the coarse pull-down sets most of the
       leg difference.
     - serious
     - Built with W12. The coarse pull-down is W 0.84, L 0.60, the fine
       section's rising-edge devices are at twice W and L, the leaf
       pull-downs of the tap multiplexer are twice as wide, and the fine
       section is resized to keep Q5 (sections 7 and 8 of the failure
       notes).
     - Mismatch bench, 30 samples (``mismatch_skew``).
   * - Q10
     - At ff the noise bench stops on its own additivity check, because its
       kicks move MID by only 0.14 ps each.
     - moderate
     - Each kick's charge is set from its node's slope in the warm run for
       a 2.5 ps shift, each group is kicked with both signs and half the
       difference taken, the receivers have cycles of their own, and the
       runs start from the loaded rail. The additivity check is unchanged.
     - Noise bench at every corner: ``random_jitter`` read 0.74, 0.965
       and 0.697 ps at tt, ss and ff in the clean-clone CI of commit
       b617338.
   * - Q11
     - CI took 75 minutes and about 350 minutes of CPU on eight cores, which
       a two-core machine cannot finish in its 120 minutes.
     - serious
     - The loop rows come first in the limits file, so the loop runs start
       first. Each bench was cut to its CPU budget where it could be,
       without a check dropped (section 5 of the failure notes), and
       ``.ci/run`` prints the CPU of every bench run, the flow and the
       whole run.
     - The CPU account that ``.ci/run`` prints. The clean-clone CI of
       commit b617338 took 30.9 minutes and 155.7 minutes of CPU on eight
       cores, with the loop at 12.7, 11.8 and 15.9 minutes a corner, every
       mismatch sample within 0.85 minutes and the planted faults at 8.2
       minutes. The line bench (10.0 to 12.2 minutes a corner against 4)
       and the flow (6.47 minutes against 6) are over their own budgets,
       listed as ``bench_cpu`` in ``signoff/pending``.
   * - Q12
     - The README lost its table of results, and the datasheet's table came
       from a run that ran out of memory.
     - moderate
     - The README opens with the IP, its block diagram and a table of
       results written by ``scripts/characteristics.py --markdown``. The
       datasheet's table and plots come from the same complete clean-clone
       run, which both name, and its text states conditions. The history
       of runs is in the failure notes.
     - The clean-clone CI of commit b617338, whose ``make plots`` wrote the
       datasheet's table and plots, the release run of the same commit,
       which gave the same figures and wrote the README's table, and the
       characteristics unit tests.
   * - V1
     - A band of two codes checked on every written code restarts a clean
       start for ever at latency 1 and 2, because the marker delay is 1.9
       codes of round trip.
     - serious
     - The settled code is judged, not every written code, against 2 codes
       either side of the last code that read 1. At a marker delay of 3.7
       to 5 single-leg steps it settles 0 to 2 codes above, and a lock one
       period off lies 14 or more codes away.
     - Logic bench cases ``reset_sweep`` and ``lock_positions`` with the
       marker at 0 to 5 single-leg steps and latency 0 to 2, in which no
       clean start restarts the search.
   * - V2
     - No CARRY window holds both the specification's 52.5 at 1.2 steps and
       refuses the 41 to 46 that a disturbed calibration stores.
     - serious
     - CARRY is bounded to 16 to 53, and a measured value is accepted by
       the re-read of Q3.
     - Logic bench cases ``forced_carry`` (CARRY 53 at the 1.2-step range),
       ``carry_bounds``, ``calibration_step`` and ``calibration_burst``.
   * - V3
     - A carry in the fine acquisition leaves calibration no room, and the
       first tracking carry moves the midpoint 8 LSB.
     - moderate
     - Where the fine acquisition has carried and calibration finds no
       transition, CARRY is set to 64 minus the first point, held to 16 to
       53, and flagged in CARRY bit 7. The fine range is to stay at least
       2.3 coarse steps (Q5).
     - Logic bench case ``narrow_range_carry``.
   * - V4
     - A coarse-only release guard passes a fine move of 59 LSB, which can
       lock the loop at T.
     - moderate
     - Built with Q2.
     - Logic bench case ``release_fine_move`` (locked at fine 59, COARSE
       written three codes down and FINE 0), which restarts the search. The
       loop bench prints the return clock's high time at the detector
       (``loop.ret_high_min_ns``).
   * - W1
     - Four or more wrong 0 decisions in the search while the round trip
       is near 1T confirm the crossing there, and LOCK rises with MID half
       a period from REF.
     - serious
     - Before LOCK first rises after a search, the marker is read again
       with the codes held at the tracked code, where it must read past 2T,
       and four coarse codes lower, where it must read short of it.
       Otherwise the search restarts.
     - Logic bench case ``search_burst`` (bursts of 4, 8 and 16 wrong 0
       decisions from every search read before the crossing, latency 0, 1
       and 2): 243 runs, none with LOCK away from 2T, 33 ending in CAL_FAIL
       from a burst in the first six reads, on commit ce1e44d. The
       controller of commit 3e449cc locked a period off in 45 of them.
   * - W2
     - Codes held for 1,000 updates while the round trip moves by ±1.5 ns
       pass the release guard, and tracking walks to the alias crossing
       with LOCK rising 5 ns off.
     - serious, rare trigger
     - A walk of more than 16 LSB for each step of the release guard's
       bound from the anchor with LOCK low restarts the search (X1, Z1).
       The bound is one eighth of the anchor's coarse code, at least one
       step (Y6).
     - Logic bench case ``standby_walk`` (±0.5, ±1.0, ±1.5 and +3.0 ns
       in a standby of 1,000 updates at each corner's parameters) and
       ``walk_after_lol``, on commit ce1e44d. The bench's return is high
       for half a period, so only the +3.0 ns moves reached the alias, and
       only they failed on the controller of commit 3e449cc.
   * - W3
     - A decision stuck for 20 updates walks the code 16 LSB with LOCK
       high.
     - moderate
     - LOL after 8 + 2L equal decisions, L being the latency that the
       coarse acquisition measured. After a carry taken in lock the count
       waits for the first turn, for at most 16 LSB (X3). The datasheet's
       register table states the longest walk that LOCK allows.
     - Logic bench case ``stuck_decision`` (stuck at 0 and 1 at every
       corner and latency, LOL within 8 + 2L updates, 18 runs) and
       ``lol_quiet``, on commit ce1e44d. All 18 stuck runs failed on the
       controller of commit 3e449cc.
   * - W4
     - With a fine range under about 2 coarse steps CARRY stays at its
       nominal 25, and the first tracking carry moves the round trip by
       123 to 209 ps with LOCK high.
     - moderate
     - A tracking carry with STATUS bit 7 clear drops LOCK and starts the
       lock window again, and the walk that follows corrects CARRY. The
       fine range is at least 2.4 of the largest coarse step at every
       corner (``fine_range_carry``).
     - Logic bench case ``drift_carry`` (5 ps/us at fine ranges of 1.2,
       1.6 and 2.3 steps at every corner, CARRY as calibrated and written
       to 25, 36 runs): LOCK was never high more than 4 LSB off, on commit
       ce1e44d, against runs of 16 updates up to 29.5 LSB off in 12 runs
       on the controller of commit 3e449cc.
   * - W5
     - A write of 64 to 255 to COARSE or FINE keeps its low six bits, and
       a CARRY write outside 16 to 53 is dropped.
     - minor
     - COARSE and FINE writes above 63 give 63, and CARRY writes below 16
       or above 53 give the nearer bound.
     - Logic bench cases ``code_saturation`` (COARSE and FINE writes of
       63, 64, 100 and 255 in standby, then a release from 63/63) and
       ``carry_bounds`` (CARRY writes of 0, 1, 15, 54, 63, 100 and 255).
       Both failed on the controller before the change and pass after it
       (``make logic`` on the working tree of 2026-12-22).
   * - W6
     - Tap k meets leaf k ^ (k >> 1), so tap wires differ by up to 31 leaf
       pitches while every tap is simulated with 2 fF.
     - serious
     - Not built. Leaves in line order with the tree's inputs swapped where
       the reflected code needs it, and tap wires estimated from that
       floorplan.
     - Line bench over all 63 coarse steps, not built. Listed as
       ``tap_wires`` in ``signoff/pending``.
   * - W7
     - The noise budget integrates from 1 MHz, but half of each leg's noise
       below the loop bandwidth stays at MID.
     - moderate, stretch row
     - Not built. Each leg counts at half amplitude from the reciprocal of
       a 1 ms observation time up to the loop bandwidth.
     - Noise bench at every corner, not built. Listed as
       ``noise_low_band`` in ``signoff/pending``.
   * - W8
     - The kit's hd cells are simulated without junction areas, about 8 %
       fast on a buf_2 into 5 fF.
     - moderate
     - Every kit cell of the deskew and detector configurations is
       simulated from the kit's extracted layout. The marker delay at tt
       rose from 0.505 to 0.536 ns, while the strobe lag (2.404 to
       2.444 ns) and the CLK_CTL pin lag (0.341 to 0.577 ns) moved by 3 ps
       at most, so the code-bus constraint keeps its figures. The loop
       deck's bridge into the controller reads one threshold, so that the
       slower clock edge is never counted twice (Design failures,
       section 12).
     - Search, model and register benches at every corner, the line bench
       at tt, the loop and detector benches at every corner with the
       controller guards (``signoff sim``, working tree of 2026-12-22):
       relock 14 cycles and model agreement 0 % at tt, ss and ff, detector
       offsets -5.32, -9.68 and -2.54 ps as before. The flow was not run
       again for it, because its constraints did not change.
   * - W9
     - MID was high for 2.697 ns against REF's 2.504 at code 32/32 at tt,
       about 6 ps a stage.
     - minor
     - The first inverter's pull-up is 2.20 um wide, so the resized
       pull-down and the pull-up keep equal edges. The datasheet does not
       yet state the MID duty cycle at each corner's lock code.
     - Loop bench rows ``mid_high_min`` and ``mid_low_min`` at every
       corner. Listed as ``mid_duty`` in ``signoff/pending``.
   * - W10
     - A stepped run shows each step from ...01 to ...10 at 1.7 to 2.2 LSB,
       which the line bench's bit weights do not show.
     - serious for the dither margin
     - Bits 1 and 0 have capacitors of their own on node[2]. The line
       bench steps the fine code through all 64 values at the lock coarse
       code in one run, times each step from the selected tap to MID, and
       prints the largest and smallest of the 63 steps: 1.369, 1.349 and
       1.371 LSB and 7.18, 7.36 and 6.37 ps at tt, ss and ff (clean-clone
       CI of commit b617338). The coarse code is not stepped through its
       taps, and the model's code table is still the sum of bit weights.
     - Own rows ``fine_step_max`` and ``fine_step_min`` at every corner,
       from the stepped run. The rest is listed as
       ``coarse_steps_stepped`` in ``signoff/pending``.
   * - W11
     - The decision holds only about 1 ns either side of the CLK_CTL edge
       that captures it, and the flow meets that with hand-built clock
       skew.
     - moderate
     - A kit latch beside the divider holds the decision for the whole
       update, and the flow builds an ordinary clock tree with no moved
       flops or pins. The strobe comes about 0.6 to 1.0 ns later, which
       gives the code bus 2.5 ns, and the return leg's code and strobe
       buffers are buf_8, so its register still settles before the marker
       launch (Design failures, sections 13 and 14).
     - Flow bench slack rows at the four Liberty corners (code bus
       0.052 ns, UP 0.588 ns, hold 0.108 ns), the search bench's register
       and decision rows and the loop bench at tt, ss and ff, ``signoff
       sim`` and ``make flow`` on the working tree of 2026-12-23.
   * - W12
     - On 60 seeds other than the CI's, the mismatch skew ran from -45.7
       to 40.9 ps (mean ± 3 sigma).
     - serious
     - The devices that carry the REF rise are resized for matching: the
       coarse pull-down (W 0.84, L 0.60), the fine section's rising-edge
       devices at twice W and L, and the leaf pull-downs of the tap
       multiplexer at twice the width (section 8 of the failure notes).
     - Mismatch bench, 30 samples (``mismatch_skew``): mean ± 3 sigma from
       -27.45 to 23.25 ps in the CI of commit 0878e64. The other seeds have
       not been run again here.
   * - X1
     - The marker reads 0 at 3T as at 2T, so a walk to 3T passes a
       one-sided check.
     - serious, rare trigger
     - The marker must read 0 at the tracked code and 1 four coarse codes
       lower (W1), and a walk past the guard's bound with LOCK low restarts
       the search outright (W2).
     - Logic bench cases ``standby_walk`` and ``walk_after_lol`` (LOL, then
       the round trip moved 3 ns toward 3T with LOCK low, at every
       corner), on commit ce1e44d. Every +3.0 ns standby run and every
       walk after LOL locked at 3T on the controller of commit 3e449cc.
   * - X2
     - At 0.8 of the schematic's speed the fine range over the largest
       step falls under 2.3.
     - serious
     - Not built. The fine section is sized with the drawn line.
     - Line bench on the extracted line, not built. Listed with
       ``coarse_line`` in ``signoff/pending``.
   * - X3
     - Steps that the drawn rows allow move MID by up to 53 ps at a carry
       and trip an 8-update LOL.
     - moderate
     - LOL after 8 + 2L equal decisions, counted after a carry taken in
       lock from the first turn once the decisions in flight have passed.
       The walk to that turn corrects CARRY, the crossing taken L + 1/2
       codes back from the turn. The coarse-step rows of the drawn line
       are not built (``coarse_line``).
     - Logic bench case ``lol_quiet`` (a four-step relock at every corner,
       the forced carry at a 1.2-step range and a 20 MHz ripple of 60 ps
       peak to peak, latency 0, 1 and 2, LOL low throughout) and
       ``drift_carry``, on commit ce1e44d.
   * - X4
     - The new rows add 22 to 27 minutes of CPU to CI on an eight-core
       machine.
     - moderate
     - Each new bench gets a CPU budget in the CPU account.
     - CPU account of ``.ci/run``, which prints every bench's share
       against its budget. The benches over theirs are listed as
       ``bench_cpu`` in ``signoff/pending``.
   * - X5
     - Lock time at 150 MHz at ff leaves no room for the marker check.
     - moderate
     - The lock window is counted before the check, and LOCK rises with
       its second read. The check takes six updates, and the lock time
       from reset grew by 0.12 us to 1.542, 1.502 and 1.782 us at tt, ss
       and ff (model bench on commit ce1e44d, against 1.422, 1.382 and
       1.662 us in the CI of commit b617338). The search does not step two
       codes at a time, and the reference range is not built.
     - Listed as ``reference_range`` in ``signoff/pending``.
   * - Y1
     - MID is high for 53.9 to 54.5 % of the period at tt, 56.9 to 57.6 %
       at ss and 47.8 to 48.0 % at ff, because the REF rise passes long
       pull-downs and short pull-ups and the fall the reverse.
     - serious
     - Not built. Both edges pass the same mix of device types and lengths
       in every cell of the leg.
     - Own row ``mid_duty`` (47 to 53 % at every corner) and the pulse
       rows at 0.45 T, not built. Listed as ``mid_duty`` in
       ``signoff/pending``.
   * - Y2
     - All 64 stages of both lines switch in every period while the lock
       codes are 20, 13 and 28, about 1.0 to 1.2 mW of the 4.89 mW at tt.
     - moderate
     - Not built. The line is cut into eight segments, each run only up to
       one segment past the selected tap.
     - Power bench with each leg's share, and the code-step and carry runs
       across a segment boundary, not built. Listed as
       ``line_segments`` in ``signoff/pending``.
   * - Y3
     - The model and the transistors agree within 17.6 % at ff, and the
       model's fine table lies up to 7.98 ps from the stepped fine delays.
     - moderate
     - The model's fine table is fitted to the short stepped run at the
       lock coarse code, over every fine code in the model bench and over
       those that a lock and the relock visit in the loop bench, in place
       of the sums of bit weights. The coarse code is not stepped through
       its taps (a later fine- and coarse-step change).
     - ``model_agreement`` at every corner in the loop bench (CI). The
       model's lock codes stayed 19/38, 12/47 and 26/48 with the fitted
       table (loop bench at tt, ss and ff on the working tree of
       2026-12-23). The coarse half is listed as ``coarse_steps_stepped``
       in ``signoff/pending``.
   * - Y4
     - Lock codes, transistor offsets, crossing estimates, rail levels and
       kick sizes are per-corner tables copied into the benches, so every
       change of the line needs them measured again by hand.
     - moderate
     - Each bench finds its start in its own run. The ripple, noise and
       search benches take the lock code from a code table of their own
       leg at the corner. The
       search centres its scan of two codes either side on the highest
       code whose two legs, with 0.2 ns for the marker, stay under 2T,
       and stops when the step from 1 to 0 lies at the scan's edge. The
       ripple and noise benches take the loaded rail levels and the
       line-fill lift from a run from rest at that code, and the noise
       bench sizes every kick again from its own shift when one lies
       beyond a factor 2 of its intended shift, stopping beyond a factor
       8. The model's lock codes come from its own lock from reset. The
       transistors' offset from the model's dither pair stays a table
       (3, 4 and 2 codes at tt, ss and ff), because the fitted fine
       table did not move the model's pair. The loop bench checks it
       through the initial error of exactly 4 codes and stops with the
       offset that its run found, and the power bench through its code
       band. The line's code steps, the mismatch samples and the power
       run start from the model's lock codes, which the line bench checks
       against its fitted table (within three fine steps of one period),
       and the mismatch bench stops when MID lies more than 0.3 ns from
       REF in its own run.
     - Search bench at tt, ss and ff: estimates 20, 13 and 27, crossing
       codes 19, 12 and 27, every search row met. Ripple and noise
       benches at the three corners (``supply_jitter`` and
       ``random_jitter`` met), loop bench at the three corners, all on
       the working tree of 2026-12-23. Unit tests of the estimate, the
       scan's edge stop, the rail extrapolation and the kick sizing.
       ``make crossings`` on commit f4d69ce ran the line and detector
       benches, neither of which reads a table, with no failure
       (doc/crossings.rst). The loop offset is listed as
       ``bench_tables`` in ``signoff/pending``.
   * - Y5
     - The line bench takes about twice its CPU budget, nearly all of it
       in the stepped fine run of the whole leg.
     - moderate
     - One short stepped deck is the only stepped run in CI: the line's
       own stages from three below the selected tap to two above it, cut
       from its netlist, the part of the tap multiplexer that their edges
       reach at the code (94 of its 434 transistors at 20/0), the code
       register, the fine section, the output buffer and the route, with
       the rail held at the whole leg's loaded level.
     - CPU account of the line bench. ``make stepped`` on commit f4d69ce
       (doc/short_deck.rst): the steps lay within 0.35, 0.587 and 0.202 ps
       of the whole leg's at tt, ss and ff, inside its spread between two
       edges of a code at tt and ss and 1.30 times it at ff, listed as
       ``short_deck_steps`` in ``signoff/pending``.
   * - Y6
     - The release guard's bound of three coarse steps is 1.41 ns of round
       trip at ss, more than the quarter period it was sized for, and more
       again on the extracted line or at 250 MHz.
     - moderate
     - The bound is one eighth of the anchor's coarse code, rounded down,
       and at least one step, so it stays under a quarter period of round
       trip at every corner from 150 to 250 MHz. A release within it starts
       the walk from the move, at 16 LSB a coarse step.
     - Logic bench cases ``release_guard_points`` (standby writes of the
       bound and of the bound and one LSB, up and down) and
       ``walk_guard_points`` (walks with LOCK low 4 LSB inside and 3 LSB
       past the walk guard's bound) at the lock codes of 150, 200 and
       250 MHz that the line bench's tables give at each corner: 72 of 72
       pass on the working tree of 2026-12-23, where the controller of
       commit 4cbd333 failed 34. ``drift_written_carry_points`` is a
       listed miss, so ``release_guard_margin`` stays in
       ``signoff/pending``.
   * - Y7
     - The detector bench stops at ss_n40C_1v71, where the decision changes
       over 1.35 ps of input phase against a 0.5 ps search resolution.
     - minor
     - The offset is taken at the middle of the transition, and every
       bench that takes an offset prints the transition's width
       (``offset_width_ps``). A width over 3 ps, a gap or interleaved
       decisions alike, still stops the run. The width came from the
       fixture's phase steps, which fall short after a decision from 1 to
       0 at that corner (Design failures, section 15).
     - Detector bench at the four crossings on the working tree of
       2026-12-23 after commit 4cbd333: offsets of -10.31, -3.99, -6.28
       and -3.7 ps with widths of 0.015, 0.016, 0.014 and 0.016 ps at
       ss_n40C_1v71, ff_125C_1v71, ss_125C_1v71_rc_low and
       ff_n40C_1v89_rc_high. The same bench on commit b617338 with the
       new offset read -10.76 ps with a width of 1.347 ps at
       ss_n40C_1v71. Unit tests of the offset with that run's decisions,
       interleaved decisions, both orders and garbled input.
   * - Z1
     - A walk guard that counts the code distance sees a relock across a
       carry as three coarse steps and restarts the search.
     - serious
     - The walk guard counts the net tracking steps since the anchor, a
       carry as the one LSB that it moves, or as 16 with STATUS bit 7
       clear, against 16 LSB for each step of the release guard's bound,
       which scales with the lock code (Y6). The release guard keeps its
       code distance.
     - Model bench row ``relock_across_carry``: 14 reference cycles at
       every corner with no restart, with the preset's CARRY marked as
       measured (``signoff sim`` at tt, ss and ff, working tree of
       2026-12-23). With STATUS bit 7 clear the relock restarted the search
       at ss, where the bound is one step. Logic bench cases
       ``carry_relock_points`` (relocks across a carry both ways at the
       lock codes of 150, 200 and 250 MHz at each corner, latency 0 and 1,
       36 runs settling within 12 reference cycles with no restart),
       ``calibration_ends_points`` and ``drift_carry_points``, all passed
       on the same tree. ``carry_relock_codes`` stays a listed miss: LOCK
       rises 56 reference cycles after the release at latency 1, and its
       own standby write restarts the search at tt and ss under the scaled
       bound. ``drift_written_carry_points`` is a listed miss, because an
       unmeasured carry fills a bound of one step.
   * - Z2
     - No limit in nanoseconds holds over the full-range carry pair at ff
       (2.21 ns high even at a duty cycle of 50 %) or at 250 MHz.
     - moderate
     - Not built. The carry runs add the pair (base, 63) and (base+1,
       64 - CARRY), the pulse rows become 0.45 T and 0.40 T, and the
       full-range pair stays a stress case.
     - ``line_carries`` and ``make sweep`` with both pairs, not built.
       Listed with ``mid_duty``.
   * - Z3
     - A stepped run in every bench that fits a fine table would put the
       model bench at about 8 minutes a corner and CI over 200 minutes of
       CPU.
     - moderate
     - The short stepped deck is the only stepped run. The line and model
       benches step every fine code, and the loop bench only those from
       the simulated code at or below six under the lock fine code to the
       second carry calibration point and six beyond it.
     - CPU account of the clean-clone CI and ``model_agreement`` at every
       corner.
