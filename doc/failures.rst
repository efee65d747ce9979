.. ------------------------------------------------------------------
.. failures.rst: design failures met while closing the loop
.. ------------------------------------------------------------------

===============
Design failures
===============

1. Closing the loop
===================

The loop was closed first on behavioural blocks (``model/loop_model.cir``),
then the detector side (receivers, detector, divider and kit cells) was
swapped for transistors around behavioural legs, then the legs. Each failure
below is given with its cause and its fix, in the order met. Figures of
single blocks come from short decks at tt run while the block was designed,
outside the repository, and are not reproduced by CI. Figures of the leg
come from the line bench and figures of the loop from the loop bench, both
in the ``.ci/run`` of commit decf2c7.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - Co-simulated controller dropped its clock and decision edges in the
       behavioural loop (ngspice warned of events in the past).
     - The controller's inputs came straight from XSPICE digital flops, whose
       events reach d_cosim at a time it has already simulated.
     - The divider and detector outputs enter the controller through analog
       nodes and adc bridges, as on the transistor loop.
   * - The first relock preset forced the controller state only after the
       reset synchroniser released, about two controller cycles in, so the
       legs would load code 0/0 first.
     - The co-simulation wrapper waited for the internal reset.
     - The wrapper forces the state, including the synchroniser, as soon as
       the bench lifts ``RST_N``.
   * - Standby pin used only its first synchroniser flop.
     - The next-state logic read the first stage.
     - It reads the second stage.
   * - Input multiplexer took 108 ps with 1.0/1.5 um input NANDs.
     - Stacked NMOS and the input edge dominate.
     - Input NANDs widened to 3.0/4.5 um, 80 to 99 ps at tt.
   * - Four-stage output buffer took 230 ps to the far end with a 125 ps edge.
     - Ratio and taper too small for the route and pin load.
     - Two stages with a 3 to 1 width ratio, 154 to 159 ps and 95 to 104 ps
       edges at tt.
   * - Detector with a resistor-divider reference flipped beyond 175 ps at
       tt.
     - The reference side discharged slowly, so a late full-swing data edge
       overtook it.
     - The sense amplifier compares data with the clock itself, symmetric
       halves, offset under 0.1 ps at every corner.
   * - Detector hysteresis of 2.2 ps.
     - The NAND latch loaded the amplifier outputs differently by state.
     - Minimum inverters ahead of a NOR latch, hysteresis under 0.04 ps.
   * - Divider output dipped to 1.11 V while holding, and a floating TSPC
       output was bootstrapped to 2.26 V.
     - Coupling from the stage-3 NMOS and from the strobe NAND3 gate.
     - Weaker stage-3 NMOS, low-trip buffers, a matching dummy load, and the
       NAND3 driven from ``clk_ctl`` (peak 1.97 V at tt).
   * - Detector clock pin loads 6.1 fF against 1.4 fF on its data pin, which
       alone offsets the lock by 1 to 11 ps depending on the driver.
     - The sense amplifier's clock side also drives its tail and precharge.
     - An inv_2 input on receiver B matches the two receivers' loads.
   * - A coarse stage of two L = 0.30 inverters took 175 ps at tt.
     - Doubled length on both devices of both inverters.
     - The second inverter is at minimum length, 135.7 ps a stage at tt.
   * - Tap multiplexer took 815 ps, then 645 ps, against 200 to 300 ps.
     - Six levels of a 64-way tree cost about eight FO4 delays in this
       process.
     - Kept for the first cut. The minimum leg delay is 1.27 ns at tt and
       lock falls at coarse 27 instead of 32, both inside the specification.
   * - Fine range was 3.1 coarse steps in the leg against 2.7 alone.
     - The last fine inverter was too weak for the output buffer's input.
     - A larger output stage and re-tuned unit capacitors.
   * - Leg operating point needed 2,500 gmin iterations at tt and failed at
       ff_n40C_1v89, leaving the register at code 63/63.
     - Many latches and a 64-stage chain with no starting guess.
     - The line bench solves the start at 27 C with logic-level node sets and
       uses it as the guess at each corner.
   * - Leg delay drifted 12 ps a cycle after 30 ns.
     - The rail filter (18 ns time constant) was still settling.
     - A warm run finds the loaded rail level, and the code runs start from
       it.
   * - Transistor loop took about 3 minutes to read before simulating, and
       11 minutes for 40 ns with its own operating point.
     - Each kit transistor instance carries its own copies of the binned
       models, and the operating point of the whole loop fails gmin and
       source stepping.
     - The loop starts from the leg's own operating point and the measured
       rail level (``uic``), and holds trtol at its default with the
       co-simulation bridges in place.
   * - Line bench stopped at the first transient step at ss_125C_1v71 with
       ``Timestep too small`` on the leg supply.
     - The supply straps used the kit's metal resistor model, which fails
       this way beside the rail capacitance under the sign-off tool's
       compatibility mode (``ngbehavior=hsa``). A plain resistor of the same
       value runs.
     - The straps were plain resistors named as wire estimates in the first
       cut. The kit's met4 resistor (w = 10, l = 1000) is used again, because
       with it the line bench and the loop bench run at ss_125C_1v71 under
       the same mode. The failing deck was not kept, so its cause is not
       confirmed.
   * - Transistor relock run took 35 to 44 minutes of CPU a corner against
       the 25-minute budget.
     - About 3 minutes to read the deck and 3.3 s a simulated nanosecond for
       about 2,450 transistors, for a 465 ns run.
     - The run was cut to 385 ns from an exact four-code error, which takes
       32.7, 30.6 and 38.5 minutes at tt, ss and ff (``.ci/run`` of commit
       670c9a6). That is still over, so the overrun stands in
       ``signoff/pending`` and the two-run form that the specification
       allows is the next step.

2. Making the loop exact
========================

The controller was given carry calibration and its own testbench, the model
was fitted to the blocks at each corner, and the relock run was made to start
from an exact four-code error. The failures met are below. Their figures
come from ``signoff sim`` runs of the working tree made while the benches
were changed, ahead of commit 670c9a6, which CI does not repeat.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - The behavioural legs were off by more than one fine step.
     - The XSPICE ``delay`` element rounds its delay to the time step and
       holds its input without interpolation. A 1 ps step would cost about
       4 minutes of CPU a run from reset.
     - Each leg is written as a function of time from the fitted tables, and
       the detector samples on a source of its own, so a time point falls on
       every sampling instant.
   * - The model and the transistor loop ran with a dead controller when the
       project sat in a folder with a capital letter in its path. ngspice
       only warned.
     - ngspice folds a model's string parameters to lower case, so the
       co-simulation image was not found.
     - ``bench::cosim_model`` refuses an image path with a capital letter,
       and ``bench::ngspice`` fails a run whose log says the image could not
       be opened or that the co-simulator's port counts do not match.
   * - The first exact relock run at tt (held at 27/16 from the code table's
       lock code 27/12) settled at 27/9, an initial error of 7 codes.
     - The code table leaves out the detector and receivers' offset and the
       legs' unequal loads.
     - The held code comes from the model's final dither code, which uses
       the measured offset, and a correction for each corner moves it where
       the transistors settle elsewhere. The correction is printed.
   * - In the same run the held skew rose from 7 ps to 26 ps over the 55 ns
       of standby, 5.3 ps in the last three cycles before the release.
     - The rail filter settles in two parts. An initial condition on the
       rail node sets the fast part only, and the slow part moved the rail
       by several millivolts over the standby with a time constant of about
       19 ns (the same shape at ss_125C_1v71, 8.5 ps in the last three
       cycles).
     - The warm run at the held code starts from the rail level that the
       code table's warm run found, and the release waits for the fourth
       controller edge (about 82 ns) instead of the second.
   * - The model relocked in 6, 1 and 18 cycles at tt, ss and ff against 14
       on transistors (57, 93 and 29% apart).
     - The model was preset at the transistors' held code, which for the
       model was a relock of 2, 1 and 5 codes, not 4.
     - The model relocks from four codes above its own dither code and the
       transistors from four above theirs, 14 cycles in both at every
       corner (``.ci/run`` of commit 670c9a6).

3. Drawing the detector
=======================

The receivers, the detector and their matching loads were drawn in Magic as
one cell, and its extracted netlist went back into the loop. The failures met
are below. Their figures come from ``signoff sim`` runs of the working tree
while the layout was drawn, ahead of the commit that adds it.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - The first drawn cell, clean in DRC and LVS, gave an offset of
       -26.7 ps at tt against -6.0 ps for the schematic, outside the
       row's ±18 ps.
     - The sampler's two sides saw different wiring. The clock coupled
       1.28 fF into the data side's drain node and 0.73 fF into the clock
       side's, the data wire ran past the retiming latches, and sample and
       sample_b differed by 0.34 fF to ground.
     - The sampler and its set-reset latch are drawn as mirror images about
       the tail device's gate, the master latch on the clock side and the
       slave on the data side so both wires pass the same length of latch,
       and the nets that cross the sampler run on met3 at equal distance
       from both halves. The offset is -5.3, -9.7 and -2.5 ps at tt, ss and
       ff (extracted, ``.ci/run`` of commit c202a0d), within 1.2 ps of the
       schematic's.
   * - With that first cell the transistor loop at tt never turned: the
       decision stayed 0 and the midpoint walked 75 ps early in 385 ns.
     - A run with the phase stepped 10 ps a cycle from 60 ps late to 180 ps
       early and back showed the first cell reading 1 only between 29 and
       119 ps early, and 0 again beyond. The phase search of the offset
       bench stays within 128 ps of zero and never reached that region.
     - The mirrored cell reads 1 at every early phase of the same run. The
       detector bench now also steps the phase from 1 ns early to 1 ns
       late, one phase a cycle, and counts the decisions on the wrong side
       of the transition (own row ``decision_sweep``, none allowed).
   * - The first mismatch samples failed their own checks. In the first
       30-sample run, 6 samples measured two cycles that differed by 5.1 to
       37 ps, and two of them by a whole code (249 and 281 ps).
     - Both legs start from an operating point with unloaded rails, whose
       slow settling moves the leg difference by a few picoseconds a cycle
       when the legs are mismatched. The register can also come out of the
       operating point holding any code, and its first edge may then load
       the lock code after the next reference edge has left.
     - Both legs take the same reference edge so that a common drift drops
       out, only the last two of five cycles count, the two are averaged
       and a spread over 10 ps voids the sample, and the register is read a
       nanosecond ahead of each measured MID edge. All 30 samples then
       passed their checks (``.ci/run`` of commit c202a0d).

4. Finishing the specification
==============================

The failures below were met while the controller went through the stock
flow and the code-step, ripple and noise benches were built. Their figures
come from standalone bench runs and flow runs of the working tree on
2026-12-21, before the commit that lands them.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - The routed controller missed setup by 6.19 ns at the slow Liberty
       (ss_n40C_1v60).
     - The decision ``up`` may change as late as 1 ns before the edge that
       captures it, and it ran through about 23 cells into the registers.
       With the next state written once for each value of the decision,
       synthesis still pushed ``up`` 4 to 7 cells deep (-1.46 ns after the
       clock tree), and the kit's mux2 takes 0.7 to 0.9 ns at slow.
     - The next state is evaluated for a decision of 1 and of 0, and ``up``
       selects between the two through two levels of NAND gates, kept as
       small modules through synthesis. Both evaluations are the old logic,
       proven equivalent to it cycle for cycle by Yosys. The flops take
       their clock one buffer (code flops) or two (the others) after the
       tree, which gives the decision paths their time. Setup slack is +0.055 ns at slow and
       +0.745 ns at fast, after eleven flow runs between -1.46 and
       +0.065 ns.
   * - The code bus missed its window by 1.19 ns at slow.
     - The legs load a new code on the common strobe, 2.3 to 2.4 ns after
       CLK_CTL in the search, so the code must settle within 1.8 ns. Output
       buffers cost about 0.3 ns, and the kit's set flop behind ``search``
       rises about 0.6 ns later than its reset flop at slow.
     - The outputs are left unbuffered, ``search`` is held inverted in a
       reset flop, and the code flops sit one clock buffer nearer the tree
       than the other flops.
       The code bus meets its window with +0.08 ns at slow.
   * - After a coarse step down that raises select bit 0, the leg's low
       time was 1.975 ns at ss, under the 2 ns of the code-step rows.
     - The select complements were minimum inverters for every bit. Bit
       0's drives 64 enable gates (53 fF), and it fell 0.62 ns after the
       true bit, so the new tap's leaf could not pass the falling edge,
       which left the tap mux about 0.5 ns late.
     - Each select complement is sized for its load (bit 0 at 5.04/2.52
       um, bit 1 at 3.36/1.68 um, bit 2 at 1.68/0.84 um). A first try one
       size larger at bits 0 and 1 stopped the line bench's starting state
       at ss (time step too small at the leg's rail). The low time is then
       2.35 ns at ss.
   * - The ripple bench's operating point at ff fell back to a
       pseudo-transient that dropped the rail's initial condition.
     - Only the nodes inside the leg had starting hints.
     - The code lines, the routes and the MID load get hints too, from the
       line bench's operating point.

5. Fitting CI on two cores
==========================

The failures below were met while each bench was cut to its CPU budget.
Their figures come from ``signoff sim`` runs of single benches and from flow
runs of the working tree on 2026-12-21, with other runs sharing the machine,
so single CPU readings vary by 10 to 25 %.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - The mismatch bench took 180 to 246 s of CPU a sample, and at seed 1
       its leg difference was still climbing by about 2.2 ps a cycle in the
       cycles that it counted.
     - The two-leg deck's operating point fell back to gmin stepping (about
       120 s) because the receivers' latch in it settled at a metastable
       0.86 to 0.89 V. The registers came out of it at arbitrary codes, so
       each leg loaded the lock code on its first edge and the rails were
       still moving when the edges were timed.
     - Both legs start from an operating point with the lock code in every
       register stage, and the receivers take their levels from the
       detector run's operating point. Two edges are timed, and the
       detector's search ends one halving below its 0.5 ps resolution.
       70 to 79 s a sample, and six edges give the same difference as two
       at seeds 1 and 2.
   * - Released on the second controller edge (about 42 ns) instead of the
       fourth, the transistor relock run's held skew still moved by 3.5 to
       8.9 ps over its last three cycles before the release.
     - The line draws less current while it fills after the start, which
       lifts the leg rails by 4 to 6 mV in the first nanosecond. That step
       decays with the rail filter's time constant of about 20 ns.
     - VDDL starts below its loaded level by the offset that the held-code
       warm run shows (``loop.rail_fill_mv``), as in the ripple bench. The
       run is 305 ns with 12 updates after the release, and LOCK rises on
       the ninth. At 10 updates the 32-cycle band of the relock count
       reached back into the settling, which gave an easier count (10
       cycles instead of 14), so the stop stays at 12.
   * - The ripple bench took 8 to 10 minutes a corner.
     - A six-cycle warm run and a 60 ns settle charged the rail before a
       200 ns window.
     - The rail starts from its loaded level, measured once for each corner
       and kept in the bench with a check that the rail runs within 2 mV of
       it, less the offset that the filling line leaves. The window is one
       ripple period (13 edges). 104 to 144 s a corner, with 28.9, 23.0 and
       29.1 ps at tt, ss and ff.
   * - The leg's starting state hung on the first step of a 2 ps transient.
     - The operating point was printed by the transient's initial solution.
     - A plain operating point is printed and read instead.
   * - The flow took 997 s of CPU after placement density and one pin access
       pass, against 360 s.
     - Pin access looked for three access points on every pin (195 s), and
       each detailed-routing pass on two threads took about two minutes.
     - Pin access looks for one point a pin, once, and both routing steps
       run on one thread. 531 s of CPU with the same slack, and no
       violation.
   * - The power bench's timing run warned three times about an antenna
       diode.
     - The flow's final netlist leaves out physical-only cells, the diodes
       included, while the SPEF names their pins.
     - The flow also writes a netlist that keeps the diodes, and the power
       bench reads it.
   * - The code-register fault was caught by the code-step run, whose 30
       steps take 5 to 7 minutes a corner, and a fault reruns its row at
       every corner.
     - The carries, which the fault shortens (the low time after a carry to
       fine 0), ran in the same transient as the coarse steps and the
       walk up.
     - The carries run as a bench of their own (``line_carries``) with their
       own rows, and the fault is aimed at ``carry_step_low_min``.
   * - Run on their own straight after the settling periods, the carries
       left one register error at ss: a carry launched 0 ns after a REF
       edge loaded fine 63 but kept the old coarse code. Started at a
       launch of 1 ns, the carry at 0 ns failed the same way later in the
       run.
     - The leg's tap edge came within the code lines' own transition. The
       launch sweep reaches the loading edge at ss, where a leg one code
       above lock is about one period long, and only the rail's state
       decides which code is taken. The controller's code-bus window of
       0.5 ns keeps the loop clear of that edge.
     - Both code-step benches start with the coarse steps down, so the
       carries meet the rail as they did in the single run, with the same
       figures at every corner. The sweep's launch at 0 ns is listed as
       ``code_step_launch_zero`` in ``signoff/pending`` (section 10).
   * - With device bypass in the code-step deck, the code-register fault's
       carries run at ff_n40C_1v89 had not ended after 30 minutes, where
       the clean run takes about 4.
     - Bypass skips the evaluation of devices whose terminals have barely
       moved, and with the register loading on the wrong edge the run
       crawled instead. The same case without bypass ended in 217 s.
     - The code-step deck runs without bypass. The search deck keeps it,
       because no fault reruns it and it has ended at every corner.
   * - Run with a 50 ps largest step (100 steps a cycle) for half its CPU,
       the power bench gave the analog power within 0.2 %, but its codes
       walked 4 steps from the lock code in five periods, the edge of the
       bench's 4-step band.
     - A leg is about 0.1 ns slower at 50 ps than at 25 ps (held-code warm
       run at tt), so the loop no longer sat at its lock code and slewed
       toward another. Power is taken at lock.
     - The power run keeps the 25 ps step. Only the warm runs, which give
       rail levels and a current, take 50 ps: their levels agree within
       0.05 mV and the current within 0.1 %, and the line bench's figures
       at tt within 0.3 ps.
   * - With device bypass, a 70 ns start of the loop deck at tt took 15 %
       less CPU, but MID came up to 7 ps later than without it.
     - Bypass skips devices whose terminals moved less than the tolerances
       between time points, which delays slow edges along the line.
     - The loop, mismatch and code-step decks run without bypass. The
       search deck keeps it, because its round trips lie 60 ps or more
       from 2T (CI of c3c5be8 at tt).
   * - Looser Newton tolerances (vntol 10 uV, abstol 0.1 nA, reltol 0.002)
       and gear integration left the two-leg mismatch deck at about 4.8
       iterations a time point and within 4 % of its CPU.
     - Every time point of a leg deck is held at its 25 ps largest step
       while an edge crosses the line, and the devices' evaluation takes
       most of each iteration.
     - The tolerances stay at their defaults. CPU is cut by shorter runs
       instead: the relock run stops two updates after LOCK (285 ns, with
       the settled band cut to 28 skews so that it starts where it did),
       and the mismatch detector search takes the 25 ps step.
   * - Started one code above the lock code without the coarse steps down,
       the write-up run at ff_n40C_1v89 stopped at its first time point
       (timestep too small on a code line), where it had passed at tt.
     - The initial point is solved from the starting state at code 0/0
       with the code lines already at the first code. From code 37 at ff
       Newton found no solution, from code 42, the start with the steps
       down, it does.
     - The write-up run keeps the coarse steps down ahead of its walk up,
       as in every earlier CI run.

   * - With the fault aimed at the carries, the planted faults' reruns took
       18.1 minutes of CPU against 15 (CI of 346cf3d), 8.7 of them in the
       carries run at three corners.
     - The carries run is a whole leg over 15 code steps, and it was the
       shortest bench that the wrong loading edge failed.
     - The code register has a bench of its own (``register``): the
       register with the load of the selector and fine section, taking
       17 words launched from 1 ns before to 1 ns after its loading edge.
       It prints setup and hold against that edge, held to the code bus's
       0.5 ns by ``code_reg_setup`` and ``code_reg_hold``. About 45 s a
       corner. With the fault the register took every word, even one 0.96
       ns after the rising edge, and ``code_reg_hold`` read 0.94 ns at all
       three corners, so the fault is aimed there.
   * - With a 50 ps largest step instead of 25 ps, the write-up run at
       ff_n40C_1v89 took 373 s of CPU instead of 279 s, and its shortest
       low time moved from 2.600 to 2.560 ns.
     - The leg always has an edge crossing the line, and longer steps
       were rejected more often.
     - The code-step runs keep the 25 ps step.
   * - Cut from 14 to 10 decisions (76 ns instead of 96 ns), the detector
       search of the model and detector benches saved about 8 s a run, but
       its bracket widened from 0.015 to 0.234 ps at tt and to 0.451 ps at
       ss, against the 0.5 ps that the bench allows, and the offsets moved
       by 0.11 ps.
     - The decisions interleave over about 0.2 ps at ss, so a search that
       stops at a 0.125 ps step keeps little room under the resolution.
     - The search of the model and detector benches keeps its 14
       decisions. The mismatch bench keeps its 10, whose brackets at the
       25 ps step were 0.21 to 0.38 ps over samples 2 to 17.
   * - The clean-clone CI of commit 048bca1 spent 211.1 minutes of CPU,
       where the CI of 346cf3d had spent 203.2, although the faults' share
       fell from 18.1 to 13.2 minutes.
     - Every bench printed the figures of the earlier run, but took about
       10 % more CPU, and the flow 642 s against 519 s on the same inputs.
       A single CI run on this machine varies that much.
     - Not fixed. A total under 200 minutes needs about 10 % of margin
       below it, which the benches as they stand do not leave.
   * - The flow took 6.17, 6.76 and 6.47 minutes of CPU against its 6 in
       the clean-clone CIs of commits 0878e64, 3f978f5 and b617338, and
       5.83 in that of 9846e3b, on the same inputs.
     - Detailed routing takes about half of it, and its last pass, which
       clears the final 20 or so violations, takes a minute. Four flows
       of commit 9846e3b run at once outside CI took 302 s as committed,
       311 s at a placement density of 0.55 (setup slack 0.0385 ns,
       code bus 0.1252 ns), 349 s in a core of 27 % utilisation (setup
       slack -0.0688 ns) and 390 s with two sites of detailed-placement
       padding (setup slack 0.0056 ns). The flow's CPU follows the load
       of the machine more than these settings.
     - Not mended: the settings stay as committed, and ``bench_cpu``
       keeps the flow's CI figures.

6. Closing the controller findings
==================================

The failures below were met while the controller, its flow and its input
model were changed for the findings of the review of the landed design.
Their figures come from the logic bench, ``make flow`` and ``signoff sim``
runs of the working tree on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - With the release guard counting coarse steps and sixteenths of the
       fine code, the forced-carry case of the logic bench restarted the
       search at its release.
     - Its standby write from 28/10 to 27/62 is one code of delay but
       counts as 5 steps, because tracking started from the second
       calibration point, a coarse code away from the first.
     - Tracking starts from the first calibration point.
   * - At a fine range of 1.9 coarse steps with the crossing at fine 64.8,
       the fine acquisition carried, calibration then found no transition,
       and the first tracking carry moved the midpoint 9.58 LSB.
     - After the carry, calibration still stepped the coarse code up for a
       first point of 32 or more, away from the crossing.
     - After a carry, calibration steps back toward the code that the
       acquisition carried from, and with no transition CARRY is set to 64
       minus the first point and flagged in CARRY bit 7.
   * - The behavioural model would have read an estimated CARRY 128 too
       high.
     - Its register read took all eight bits of CARRY, and bit 7 now flags
       an estimate.
     - The model reads bits 5 to 0.
   * - The flow stopped with GRT-0116 (congestion) in the global route
       after the setup and hold repair.
     - The controller grew by about 13 %, and the stock script ends at any
       overflow in the incremental routes after repair.
     - The incremental routes allow overflow, which detailed routing
       clears. The routed controller has no violation.
   * - The transistor relock started 5, 6 and 7 codes above the
       transistors' final dither pair at tt, ss and ff instead of 4.
     - The model now locks from its first calibration point, on another
       coarse code for the same count (26/35 for 27/11 at tt), and at ss
       with CARRY 26 instead of 27. The preset keeps the model's coarse
       code, where the transistors' fine steps differ from CARRY, so the
       same count is another delay.
     - The preset corrections are -3, -5 and -2 codes. At ss the relock
       then started exactly 4 codes above, relocked in 14 cycles and
       locked on the ninth update.

   * - The controller's clock tree takes 0.39 of its 1.27 mW at tt, with a
       clkbuf_16 at the root, at each of the 16 leaves and in each stage of
       the delay chain (power bench timing run on the CI of 346cf3d).
     - The tree was built from the platform's buffer list, whose largest
       clock buffer the tree builder picked for about nine flops a leaf.
     - Not yet cut. Built from clkbuf_4 and clkbuf_8 instead, the tree
       took 0.31 mW and the controller 1.18 mW on the same activity, but
       the code-bus slack fell from 0.126 to 0.039 ns, because the root
       became a clkbuf_8. With the delay chain at clkbuf_8 and clkbuf_4 as
       well, setup failed at ss_n40C_1v60 and ss_100C_1v60 (-0.009 and
       -0.151 ns). Setting the root back to clkbuf_16 after the tree was
       built stopped the flow (EST-0104, inconsistent parasitics) with both
       swapMaster and replace_cell (flow runs of the working tree).

7. Margins of the analog rows
=============================

The failures below were met while the noise bench was made to run at every
corner, the code register was characterised on its own and the code steps
were swept across the register's loading edge. Their figures come from
``signoff sim`` runs and standalone ngspice runs of the working tree on
2026-12-21, with other runs sharing the machine.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - At ff_n40C_1v89 the noise bench stopped on its own additivity check:
       the four kicks of its first cycle added to 0.562 ps but moved MID by
       4.920 ps.
     - At the 25 ps largest step the edge times of cycles without a kick
       scattered by 0.6 ps rms at ff, about as much as a kick moved them.
       The kicks had one charge at every corner, so their shifts of 1.7 to
       5 ps came with both signs and cancelled in the sum, and the receiver
       kicks shared cycles with the leg kicks.
     - The noise decks step at 20 ps, which divides the period, and the
       scatter falls to 0.12 ps rms. Each kick's charge is set from its
       node's slope in the warm run for a 2.5 ps shift that delays MID,
       each group is kicked once with each sign in adjacent cycles and half
       the difference is taken, and the receiver kicks have cycles of
       their own. ``random_jitter`` reads 0.699, 0.928 and 0.776 ps at tt,
       ss and ff, with additivity spreads of 2.9, 3.1 and 13.1 % against
       the bench's 35 %.
   * - At ss the kicks of the noise bench landed 50 to 100 ps late, so a
       late stage (``outbuf_second``) read 0.33 ps.
     - A four-cycle warm run does not find the loaded rail where the
       rail's time constant is about six cycles, and the kicks were timed
       for a rail 32 mV low.
     - The warm and kick runs start from the loaded rail levels at the
       lock code, kept in the bench for each corner, less the lift of the
       first edge. The warm run is two cycles, and stops the bench if the
       rail lands more than 1.5 mV from its entry.
   * - A single rail kick at ss read a sensitivity of 0.16 ps.
     - Its baseline came from neighbouring groups whose even parts vary by
       1 to 2 ps.
     - The rail is kicked with both signs as well. It now reads about 1
       ps/mV, with the opposite sign at ss, against about 3.5 ps/mV
       before. Its share of the jitter is 0.008 ps, and a direct run of
       delay against VDDL has not been made.
   * - The split of the leg mismatch asked for by the review showed the
       coarse pull-down nfet (W 0.42, L 0.30) carrying about 70 % of the
       variance of the leg difference.
     - In standalone runs of the mismatch bench's two-leg deck at
       tt_027C_1v80, 20 seeds each, both legs at the lock code 27/11 and
       mismatch switched on only in one group (copies of the kit's fet
       subcircuits with and without it), half the leg difference had a
       sigma of 10.4 ps with only the coarse pull-downs varying, 4.8 ps
       with only the coarse pull-ups of both inverters, 4.6 ps with the
       rest of the path and 13.3 ps with every device. For every seed the
       three groups add up to the full case within 0.5 ps.
     - Not yet built. With the pull-down at W 0.84, L 0.60 and the code
       held at 27/11, the pull-down's part fell from 10.9 to 3.5 ps over
       14 seeds with the same draws, more than the area alone gives,
       because the kit scales the threshold mismatch of small nfets
       further. The leg was then 0.61 ns slower at that code, about four
       coarse steps.
   * - The launch sweep's first run at ff_n40C_1v89 stopped on its
       operating point (gmin and source stepping failed).
     - The sweep started with the register holding one code above the
       lock code, away from the starting guess at code 0/0.
     - The sweep starts at code 0/0 and steps to its first code two
       periods before its first step. That start is left out of the pulse
       checks, because its short pulse (1.43 ns at ff) belongs to a jump
       of 38 codes that the controller never makes.
   * - In the launch sweep at ss a carry launched within the register's
       window left the word of the next coarse code with the old fine code
       (base + 1 and fine 63) for one cycle.
     - The register takes its twelve bits on one edge, but a code that
       changes inside its window of about 0.1 ns can reach some bits and
       not others.
     - Inside 0.5 ns of the loading edge, where the controller's code bus
       never changes, one such word is allowed if the read after it is
       whole (``sweep_window_mixed``). In ``make sweep`` on commit 2817c30
       two or three such words came at each corner, no pulse was missing
       and none was shorter than 2.14 ns, and the register bench holds the
       window to the code bus's 0.5 ns.
   * - Beside a whole sign-off run, two of the three sweep runs of ``make
       sweep`` reached the bench's 30-minute time-out, and the sweep table
       still ended with "No run failed".
     - The runs shared eight cores with eleven processes. The table script
       took a run as failed only where signoff sim printed "failed", and a
       time-out is printed otherwise.
     - The sweep bench allows 90 minutes, and the table lists every run
       that printed no figures with signoff sim's reason (unit test on a
       log with a timed-out run).
   * - A clean-clone CI started on commit 824680e would have failed at
       ``make plots`` after the whole sign-off.
     - The datasheet table script names the netlist of each row from a
       list of benches, and that list had no register bench, so the two
       new register rows stopped it.
     - The list names the register bench, and the table was written from
       the CI of 048bca1. That CI was stopped in its first minutes and
       started again on the fixed commit.

8. Resizing the coarse stage and the fine section
=================================================

The failures below were met while the devices that carry the REF rise were
resized for matching. Their figures come from ``signoff sim`` runs of one
bench at one corner and from throwaway ngspice runs of the working tree on
2026-12-22. A stepped run here is one leg taking all 64 fine codes at one
coarse code, two periods a code, with the step read from the second edge
after each code change.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - On 60 seeds other than the CI's, the mismatch skew ran from -45.7
       to 40.9 ps (mean ± 3 sigma) against the specification's 40 ps
       (the design review's finding W12, not run here).
     - Half the leg difference carried 14.3 ps of sigma, most of it in the
       coarse pull-down (W 0.42, L 0.30) that carries the REF rise through
       every stage.
     - The pull-down is W 0.84, L 0.60. The coarse step grew from 136.5 to
       159.8 ps at tt (line bench), and the fine range fell to 2.32, 2.07
       and 2.29 coarse steps at tt, ss and ff, under the 2.3 of
       ``fine_range_carry`` at ss and ff, so the fine section was resized
       as in the rows below.
   * - With bit 1 on node[1] and node[2] and bit 0 on node[3], the bit
       weights gave a largest fine step of 1.97, 1.73 and 2.38 LSB at tt,
       ss and ff.
     - A unit on a node that falls with REF (node[1], node[3]) adds little
       until several are on, most of all at ff: one unit on node[1] added
       0.77 ps there and three added 7.25 ps. Bit 0 alone on node[3] added
       1.32 ps at ff against 4.49 at tt.
     - Three attempts were recorded. Bits 1 and 0 as two units and one unit
       on node[1] gave 1.69, 1.94 and 3.50 LSB. Bits 1 and 0 on capacitors
       of their own on node[2], which rises with REF, gave 1.26, 1.18 and
       1.57 LSB at L 0.80 and 0.36, and 1.17, 1.11 and 1.22 LSB at L 1.15
       and 0.29.
   * - With bits 1 and 0 at L 1.15 and 0.29, the transistor relock at tt
       entered its dither band one update before the model's (10 cycles
       against 14, ``relock_error_pct`` 40).
     - The bit weights are taken at codes 0 to 3. A stepped run at coarse
       21 at tt showed bit 0 at 9.5 to 10 ps in mid-range against 8.9 ps
       at code 0, so every fourth step (...011 to ...100) was -0.5 to
       3.4 ps. The step above the dither pair was 0.8 ps, inside the
       band's 1 ps tolerance.
     - Bits 1 and 0 at L 0.70 and 0.15. The stepped run at tt then gave
       steps of 7.5 to 12.2 ps against an LSB of 8.2 ps, the largest at
       the carry from 31 to 32 (before the leaf and output pull-down
       changes below).
   * - With the pull-down resized, the mismatch skew at tt ran from -35.8
       to 31.0 ps over the CI's 30 seeds, short of the ±32 ps aimed at.
     - The lock code moved to fine 49, where the fine section's
       minimum-length inverters drive their heaviest loads. A split over
       14 seeds, with mismatch switched off in every device outside one
       group, gave sigmas of 5.7 ps for the fine inverters, 5.0 for the
       coarse stage's second pull-up, 4.8 for the tap multiplexer, 2.8
       for the coarse pull-down and 2.1 for the fine units.
     - The fine section's rising-edge devices (MN0, MP1, MN2, MPO) are at
       twice their W and L. The second pull-up at W 2.60, L 0.30 made the
       coarse step 218 ps at tt and 289 ps at ss, with a fine range of
       2.07 steps at ss, so it stayed at W 1.30, L 0.15.
   * - With the pull-down resized, MID was high for 2.94 ns and low for
       2.03 ns at tt, 29 ps above the own row's 2 ns.
     - The pull-down at L 0.60 pulled the half node down faster than the
       pull-up (W 1.65, L 0.30) pulled it up, so each stage passed the
       rise about 20 ps ahead of the fall.
     - The first inverter's pull-up is W 2.20. A stepped run at tt then
       gave the leg output high for 2.50 to 2.55 ns.
   * - With the fine inverters resized, the mismatch skew at tt still ran
       from -32.27 to 26.40 ps.
     - A second split (6 or 7 seeds a group) put the largest part in the leaf pull-downs
       of the tap multiplexer (W 0.64 in a stack of two), 5.1 ps, with the
       second pull-up at 4.2 ps.
     - The leaf pull-downs are W 1.28, and the bit-0 select inverter is
       half as wide again for the added gates.
   * - With the leaves resized, the carries at ff_n40C_1v89 gave a
       shortest high time of 1.993 ns at the leg output, under the own
       row's 2 ns (``line_carries``).
     - The carry from 26/63 to 27/0 shortens the leg by the fine range
       less one step, 287 ps at ff, and the leg output was high for only
       2.31 to 2.38 ns there: the rising-edge devices at L 0.30 and 0.60
       are slower at ff and faster at ss than their short partners, so the
       high time ran from 2.31 ns at ff to 2.81 ns at ss.
     - The fine section's output pull-down, which carries only the fall, is
       W 0.80. The carries then read 2.024 ns high at ff and 2.021 ns low
       at ss, both above 2 ns by little. A duty cycle that holds across
       corners needs the rising and falling devices of equal length.
   * - After the resize, three of the largest coarse steps at ss_125C_1v71
       in both legs are 1.41 ns of round trip (234.8 ps a step, CI of
       commit 0878e64), more than the quarter period that the release
       guard of three coarse steps was sized for.
     - The pull-down at L 0.60 and the larger leaf and fine loads made
       the largest step at ss 28 % longer than the 183.6 ps that the guard
       was sized with.
     - Not mended. The decision still points back to 2T, because the
       shortest RET low time at the detector is 1.76 ns at ss (loop bench,
       same run). Listed as ``release_guard_margin`` in
       ``signoff/pending``.
   * - In ``make crossings`` after commit 0878e64, the detector bench
       stopped at ss_n40C_1v71: the detector's decision transition was
       1.35 ps wide against the search's 0.5 ps resolution. The run of
       commit 27c5f4f had read an offset of -10.17 ps there.
     - Not found. The detector cell and its bench deck are those of the
       earlier run, and the warm runs and the detector search have changed
       since (commit fc4fe8f). The line bench met every row at the four
       crossings except ``fine_step_max`` (1.774 LSB at ff_125C_1v71), and
       the smallest fine step at ff_n40C_1v89 with high passives is now
       6.29 ps.
     - Not mended. Listed as ``crossing_detector_cold`` in
       ``signoff/pending``.
   * - The power bench stopped at tt after the resize: no two successive
       windows of its supply current agreed within 1 % (1.918, 1.974,
       2.013 and 2.036 mA over its four windows).
     - The run started at the model's lock code, and the transistors now
       settle 3 to 4 codes below it, so they were still walking to their
       own dither pair, with fewer code lines toggling, when the run ended.
     - The transistors' offset from the model is one table in
       ``benches/lock_codes.tcl``, read by the loop bench for its preset
       and by the power bench for its start. The power run then settled in
       its first windows and read 4.89 mW.
   * - The search bench stopped at ff_n40C_1v89 with every scanned code
       reading 1 (codes 23 to 27).
     - Its crossing estimate was taken as one code under the lock coarse
       code, but with the resized stages the marker crossing at ff lies at
       coarse 27, one above the model's lock coarse code of 26.
     - The estimates are the crossing codes that the bench printed at
       each corner (19, 12 and 27). Each resize of the line still needs
       them measured again by hand.

9. Measuring every fine step
============================

The failures below were met while the line bench was given a run that steps
the fine code through all 64 values at one coarse code, one code a
reference period. Their figures come from ``signoff sim`` runs of the line
bench, three corners at once, and from throwaway ngspice runs of that
bench's deck, on the working tree of 2026-12-22. Those runs took the
model's lock coarse code of each corner (19, 12 and 26 at tt, ss and ff).
The bench now takes the line's own lock coarse code (20, 13 and 28), which
it finds at any corner, the crossings of ``make crossings`` included.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - Timed from REF to MID, with the rail started at the warm run's
       loaded level, the first ten fine codes at tt rose 27 ps more than
       the table's bit weights give, and the largest step read 1.471 LSB
       at code 4.
     - The line starts from rest and draws less current while it fills,
       which leaves the rail a few millivolts high. That offset decays
       with the rail filter's time constant of about 20 ns and slows the
       line edge by edge.
     - The rail starts below its loaded level by the offset that the warm
       run shows, as in the loop bench. The excess over the bit weights
       then grew over the whole run (20 ps at tt, 25 ps at ss), and the
       largest step still read 1.605 LSB at ff.
   * - With the fill offset taken out, steps of one code pair still
       differed from edge to edge, and three edges of one held code at ff
       spread by up to 3.4 ps.
     - The time from REF to MID crosses 26 or more coarse stages, each
       timed at a largest time step of 25 ps. At coarse 26 at ff that
       time was 35 ps longer at 25 ps than at 5 ps and moved by about
       1 ps from edge to edge, and the rail was still settling, which
       moved the coarse line by up to 2 ps an edge in the first
       codes.
     - A fine step is timed from the selected tap to MID, which leaves out
       the coarse line, and the stepped run takes a largest time step of
       10 ps. Timed from the multiplexer output, the steps of codes 44 to
       47 came within 0.2 ps of those at 5 ps, and after the first code
       the three edges of a held code agreed within 0.2 ps, so one edge a
       code is kept.
   * - Timed from the multiplexer output to MID, the steps' mean was
       7.31 ps at tt against the 8.21 ps of the table's fine range, 56 ps
       short over the 63 steps.
     - A quarter of the fine units load the multiplexer output, so part
       of every fine step lies before that node crosses half the supply.
     - The steps are timed from the selected tap. They then read 1.366,
       1.347 and 1.363 LSB at most and 7.19, 7.41 and 6.37 ps at least at
       tt, ss and ff, with means of 8.34, 9.45 and 6.92 ps. At the line's
       own lock coarse code they read 1.369, 1.349 and 1.371 LSB and
       7.18, 7.36 and 6.37 ps (clean-clone CI of commit b617338).
   * - The time from REF to MID at coarse 26 at ff came out 35 ps (0.7 %)
       longer at a largest time step of 25 ps than at 5 ps, and 5 ps
       longer at 10 ps.
     - Each coarse stage's edge is timed within the step control's
       tolerance, and the error adds up over the stages.
     - Only the stepped fine run takes 10 ps. The other benches keep 25 ps
       (200 steps a reference cycle). The rows with the least margin, the
       carries' shortest high time at ff and shortest low time at ss, read
       2.0303 and 2.0224 ns at 10 ps against 2.024 and 2.021 ns at 25 ps
       (``line_carries`` from a throwaway copy of the working tree with
       its time step at 10 ps).
   * - The line bench took 10.9, 10.0 and 12.2 minutes of CPU at tt, ss and
       ff against its budget of 4 (clean-clone CI of commit b617338).
     - The stepped run is 64 reference periods of the whole leg at a
       largest time step of 10 ps.
     - Not mended. Listed under ``bench_cpu`` in ``signoff/pending``.
   * - Looser time-step settings for the stepped run were tried on the tt
       deck of the clean-clone CI of commit 9846e3b, cut to its first 15
       edges (fine 0 to 14) and run by ngspice alone, five or six runs at
       once. Against a largest step of 5 ps (158 s of CPU), 10 ps took
       122 s and its steps were off by 0.07 ps at most; 15, 20 and 25 ps
       took 73, 63 and 63 s and were off by 0.23, 0.53 and 0.60 ps;
       25 ps with ``trtol=1`` or ``reltol=1e-4`` took 79 and 100 s and
       was off by 0.89 and 0.62 ps; Gear integration at 25 and 15 ps was
       off by 1.65 and 0.66 ps. The sparse solver took 137 s against
       KLU's 107 s, and KLU is already ngspice's default here.
     - Half of the stepped run's CPU is the edges themselves, which the
       step control times in steps of a few picoseconds whatever the
       largest step. Even at 25 ps the 64 periods would take about 4
       minutes of CPU, the line bench's whole budget.
     - Not mended: the stepped run keeps 10 ps, and ``bench_cpu`` stays
       listed with the line bench's figures.

10. Code steps and crossings after the resize
=============================================

``make sweep`` and ``make crossings`` ran again on commit b617338, in the
clone of its clean-clone CI (doc/code_sweep.rst, doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - In the sweep at ss_125C_1v71, the step from 12/63 to 13/15, which
       the sweep takes between its carries and its fine steps, left the
       leg output low for 1.932 ns, under the 2 ns of the code-step rows.
       The same sweep read 2.29 ns at least before the resize (commit
       2817c30).
     - The resized devices that carry the REF rise are at L 0.30 and 0.60
       and their falling partners at 0.15, so the rise is relatively
       slower at ss. In steady state the leg output is low for 2.013 ns
       at 13/0, 2.076 ns at 12/63 and 2.17 to 2.19 ns at 13/15 and 13/16
       in that run. The step shortens the leg by about 220 ps, and the
       first low after it is 1.932 ns.
     - Not mended. A step like it comes from a carry with CARRY near 49,
       which the controller can take only with an estimated CARRY. Rising
       and falling devices of equal length would hold the duty cycle at
       every corner. Listed as ``sweep_low_ss`` in ``signoff/pending``.
   * - A code launched 0 ns after a REF edge can still come inside the
       register's window of about +0.06 to +0.24 ns after the loading edge
       of the carries' lower code.
     - With the resized stages the loading edge at one code above the lock
       code lies 4.61, 4.43 and 4.64 ns after a REF edge at tt, ss and ff
       (``sweep_load_phase_ns``). The carries' lower code (fine 63, one
       coarse code down) is longer by the fine range less one coarse step,
       about 0.34, 0.35 and 0.29 ns from the line bench's figures, so its
       loading edge comes about 0.05, 0.22 and 0.08 ns before the next REF
       edge.
     - Not mended. The code-step runs still launch at 0 ns, and the carries
       pass there only because the coarse steps down come first. Listed as
       ``code_step_launch_zero`` in ``signoff/pending``.
   * - At the crossings the detector bench still stopped at ss_n40C_1v71
       on the width of its decision transition.
     - Not found, as in section 8.
     - Not mended. Listed as ``crossing_detector_cold``. Every line row
       held at the four crossings, the fine-step rows at 1.231 to 1.448
       LSB and 6.30 to 7.15 ps.

11. Controller guards
==============
.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - Every run of the logic bench counted as a search restart once the
       marker check was in.
     - The bench counted rises of SEARCH, which the check raises too.
     - The bench counts entries into the search state.
   * - At a decision latency of two updates the dither read 6 LSB after
       LOCK, against 5.5, and every run of ``carry_sweep_latency_2`` and
       ``latency_2`` failed.
     - The decisions of the second marker read were still in flight when
       tracking resumed, and moved the code up by two LSB.
     - LOCK rises with the second read, and the codes stay at the tracked
       code with REF on the line for two more updates before tracking
       resumes.
   * - A decision stuck at 1 from a lock at ss with a latency of two
       updates raised no LOL within 20 updates.
     - The walk reached fine 63 and carried, and LOL then waited for a
       turn that never came, for up to 16 LSB.
     - LOL waits for the turn only after a carry taken within a run of at
       most 2L + 2 equal decisions, the longest that the dither makes.
   * - With no marker delay, 14 runs of ``reset_sweep`` (latency 0 and 1
       at every line) restart the search for ever.
     - At the tracked code the round trip sits at 2T less the detector
       offset, so the marker reads short of 2T and the check fails.
     - Not mended. The marker delay measured by the model bench is 0.51,
       0.68 and 0.40 ns at tt, ss and ff. Listed as a miss of the logic
       bench and as ``marker_check_delay`` in ``signoff/pending``.
   * - At a latency of one update, LOCK rises 56 reference cycles after a
       relock across a carry at tt and ff (``carry_relock_codes``), while
       the round trip settles in 8.
     - The walk, the carry and the overshoot span more than the 6-LSB lock
       window, which starts again once. The controller of commit 3e449cc
       gives the same 56 cycles.
     - Not mended. No run restarted the search. Listed as a miss of the
       logic bench and as ``relock_lock_window`` in ``signoff/pending``.
   * - A burst of four or more wrong 0 decisions in the first six search
       reads ends in CAL_FAIL (33 of 243 runs of ``search_burst``, as on
       the controller of commit 3e449cc).
     - The confirmation reads the 0 again and walks down to code 0, where
       a 0 is a line too long.
     - Not mended. LOCK stays low, and an enable restart searches again.
   * - The logic bench's crossing at code 63 locks in 3.085 us at a
       latency of two updates, against 2.96 us before.
     - The marker check adds six updates.
     - Not mended. No row holds the bench's own lock time, and the model
       bench locks in 1.502 to 1.782 us.



The marker check, the walk guard, the LOL run of 8 + 2L decisions and the
carry correction were built against the logic bench, then run in the model
bench at the three corners and the loop bench at tt on commit ce1e44d. The
failures below were met on the way, each shown by the logic bench. The
guards add 11 flops and widen the decision select by as many bits. The flow
on the same commit met its rows with less margin than in the CI of commit
b617338: 0.0027 ns of setup slack from ``up`` against 0.0292, 0.0668 ns on
the code bus against 0.1261, and 0.0972 ns of hold slack against 0.0949.
The power bench was not run.

The new logic bench cases were also run against the controller of commit
3e449cc. There ``search_burst`` locked a period off in 45 of 243 runs,
``standby_walk`` in its three moves of +3.0 ns (the smaller moves decide
back to 2T with the bench's return, high for half a period),
``walk_after_lol`` at all three corners and ``drift_carry`` in 12 of 36
runs, with LOCK high up to 29.5 LSB off for 16 updates. ``stuck_decision``
failed all 18 runs, and ``lock_at_period`` counted 1,668 updates with LOCK
away from 2T. ``lol_quiet`` and ``calibration_ends`` passed there, because
they guard against a LOL or a walk guard that trips too easily, and
``carry_relock_codes`` failed the same four runs as now.
=======
12. Simulating the kit cells from their layout
==============================================

Every kit cell of the deskew and detector configurations (the code, strobe
and search buffers, the marker gate, the controller's input cells and the
detector fixture's line load) is now simulated from the kit's own layout,
extracted with its capacitances, in place of the kit's plain SPICE. The detector's
clock buffers and load inverter were already extracted with the drawn
detector. The search, model, register, line and loop benches were run again
with ``signoff sim`` on the working tree of 2026-12-22, and the loop and
detector benches at every corner once more with the controller guards. For comparison the
search bench at every corner, the model bench at tt and the loop bench at
ff were also run with the plain cells, from a copy of the configuration
without the change.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - A buf_2 driven by a buf_2 into 5 fF switched in 76.5 ps rising and
       99.9 ps falling at tt from the kit's plain SPICE, against 96.9 and
       127.3 ps from the kit's extracted layout (throwaway deck).
     - The plain SPICE gives the transistors no source and drain areas,
       and the cell no wiring capacitance.
     - Every kit cell takes ``parasitics = "c"`` in the deskew
       configuration. The marker delay rose from 0.505 to 0.536 ns at tt
       (model bench) and from 0.402 to 0.423 ns at ff (loop bench), and
       the marker round trip at the crossing code rose by 31, 51 and 23 ps
       at tt, ss and ff (search bench). The controller's clock left its
       input buffer 35 ps later at ss. The strobe and CLK_CTL lags behind
       the code-bus constraint moved by 3 ps at most, to 2.436, 2.404 and
       2.444 ns and 0.433, 0.577 and 0.341 ns, because both are taken at
       the divider's outputs, which the kit cells load only with their
       inputs. The constraint keeps its 1.8 ns and 0.3 ns. The lock time,
       the model's lock codes and the line bench at tt did not change, and
       the register window stays within 0.5 ns (setup -0.089, -0.101 and
       -0.078 ns, hold 0.199, 0.263 and 0.145 ns at tt, ss and ff).
   * - The loop bench stopped at ss_125C_1v71 on an initial error of
       5 codes (held code 347). With the transistors' offset moved from -4
       to -5 it read 3 codes (held code 346).
     - After the first update from the release the co-simulated
       controller stepped two codes on every CLK_CTL edge (fine 46 to 44,
       44 to 42, then 42 and 44 in turn), so the final pair never lies an
       even number of codes below the held code. The deck's bridge into
       the controller reads a level between 0.45 and 0.55 of the supply as
       unknown, and the controller takes 0 to unknown and unknown to 1 as
       two rising edges. With the extracted clock buffer the edge into the
       bridge crosses that band in 5.8 ps at ss against 4.7 ps with the
       plain cell (search bench), and time points now fall inside it.
     - The bridge reads one threshold at half the supply, as the other
       controller decks do. The loop bench then stepped one code an edge
       and read every loop row met at ss with the transistors' offset kept
       at -4: initial error 4 codes, skew -9.71 ps, dither 10.22 ps, relock
       14 cycles, model agreement 0 % (``signoff sim`` on the working tree
       of 2026-12-22 with the controller guards).
   * - At ff_n40C_1v89 the loop bench read a dither of 13.97 ps and a
       relock of 12 cycles against the model's 14 (model agreement
       16.7 %), where the clean-clone CI of commit b617338 read 7.6 ps and
       17 cycles. Its initial error was 4 codes.
     - The controller stepped two codes on some CLK_CTL edges, as at ss
       (594 to 592 in the settled band). With the plain cells the same
       bench stepped one code an edge and read 7.60 ps, 17 cycles and a
       skew of -4.23 ps, as in that CI.
     - The bridge of one threshold, as at ss. The same run then read a
       dither of 8.74 ps, a relock of 14 cycles (model agreement 0 %), a
       skew of -3.87 ps and an initial error of 4 codes, against 17 cycles
       and 17.6 % with the plain cells, where it stepped one code an edge
       as well. At tt the same tree read a skew of -5.05 ps, a dither of
       9.32 ps and 14 cycles.

   * - In the clean-clone CI of commit 2a34206 the noise bench stopped at
       tt_027C_1v80: its warm run averaged the rail 2.41 mV above the
       loaded level of its table, against a tolerance of 1.5 mV, so the
       datasheet plots had no noise table and ``make plots`` failed. Both
       configurations ended ``SIGNOFF PASS``, because random jitter is a
       stretch row.
     - The bench starts VDDL below its loaded level by the lift that the
       first edge gives the rail. The ripple bench's warm run found the
       same loaded level as before (1.765476 V), so the lift at tt had
       grown with the extracted kit cells. The noise bench at tt had not
       been run after the change.
     - The tt lift is 6.1 mV instead of 3.7. The warm run then landed
       0.77 mV below the loaded level and the bench read a random jitter
       of 0.777 ps (``signoff sim`` in the clone of that CI).

13. Holding the decision for an update
======================================

A kit latch beside the divider was tried as the hold stage of the decision:
a dlxtp_1 opened by a nor3_1 of the divider clock, CLK_CTL and the marker,
which are all low only while REF is low in the reference cycle before
CLK_CTL rises. It passed the sample that the detector retimes on that
falling edge and held it for the whole update, so the controller read the
same sample at the same update as before. The flow was run without its
clock-tree surgery. The figures come from ``make flow``, the flow bench,
the search and loop benches at tt, ss and ff and the power bench at tt, all
run on a working tree of 2026-12-22 that held the latch and the controller
of commit 3e449cc. In the loop runs UP changed 1.938 to 2.366 ns before each
CLK_CTL rise and then held for 17.646 ns or more, and the setup slack from
UP rose to 0.677 ns at the worst of the four Liberty corners. The code bus
failed on the ordinary clock tree, so the latch and the flow without its
surgery were not taken into the design, which keeps the decision retimed on
every falling REF edge. The controller read 1.27 mW at tt on the ordinary
tree, 0.355 mW of it in the clock tree. These runs were made before the
loop deck's bridge was given one threshold (section 12).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - The search bench's first measure of the decision window read a
       lead of 0.873 ns at tt.
     - REF and both divider outputs start low, so the latch is open from
       the start of the run and passed the detector's starting level 0.9 ns
       before the first CLK_CTL edge.
     - The window figures leave out the first CLK_CTL rise and every change
       before it. UP then changed 2.201, 2.306 and 2.369 ns before CLK_CTL
       at the controller pin at ss, tt and ff, and held for 17.632 ns or
       more after it.
   * - With the tree that clock-tree synthesis builds, the code bus misses
       its 1.8 ns window at both slow corners: the code-bus slack is
       -0.450 ns at ss_n40C_1v60 and -0.212 ns at ss_100C_1v60 (flow
       bench), so the flow bench's setup and code-bus rows fail.
     - The tree is a clkbuf_16 root driving 16 clkbuf_16 leaves through
       0.27 pF, and reaches the flops 1.07 ns after the clock pin at
       ss_n40C_1v60. The search flag's dfrtp_1 and its inverter add 0.885
       and 0.233 ns. Clock-tree synthesis and its repair were run again
       alone on the placed controller with other settings, and none came
       within -0.53 ns before routing. Sink clusters of up to 50 within
       200 um gave the same tree. A wire unit of 100 um without dummy
       loads gave seven levels and 0.92 ns at the fourth. A sink capacitance
       derate of 0.5 took clkbuf_1 and clkbuf_2 cells and 3.05 ns. Repair
       without footprint matching resized no flop.
     - Not mended. A later strobe was not tried on transistors, because no
       later reference edge is free. The next rising edge launches the
       marker, so both legs would load as it enters, after the moment at
       which the search bench's register check reads them, and a strobe
       gated on REF high meets divider outputs that change on that same
       edge. The next falling edge comes after the launch, so the marker
       would run on the previous code and the search would need one more
       update of latency, which the controller does not take. Mended by a
       later strobe within the same REF low time (section 14).
   * - The transistor relock at tt took 10 reference cycles instead of 14,
       so model agreement read 40 % against its limit of 20 %. The midpoint
       skew read -5.32 ps and the dither 9.67 ps, against -5.01 and 9.4 ps
       in the loop bench on commit 3e449cc at tt, and the relock still
       started exactly 4 codes above the final dither pair.
     - The controller released one update earlier and then took one step
       of 2 LSB (39, 38, 37, 35 against 39, 38, 37, 36, 35 on commit
       3e449cc and in the model, which still took 14 cycles). The decision
       is not behind it, since up to the edge of the first move the
       controller read the same decisions as on commit 3e449cc. The first
       105 ns of the same deck with a buf_2 in place of the latch and its
       gate moved as on commit 3e449cc. With the gate kept on CLK_CTL, the
       marker and the divider clock and the decision passed around the
       latch, it took the 2-LSB step again. The gate's load moves CLK_CTL
       by about 14 ps, and that alone changes the steps of the co-simulated
       release.
     - Not mended. At ss and ff the relock took 14 cycles as in the model
       (model agreement 0 %, skew -9.7 and -4.87 ps, dither 10.19 and
       8.92 ps). The dependence of the release on a few picoseconds of
       CLK_CTL at tt was not traced further. A step of two codes on one
       CLK_CTL edge is what the bridge's unknown band of section 12 gives,
       but the run was not repeated with the bridge of one threshold.
       With that bridge the relock took 14 cycles at tt (section 14).

14. Delaying the strobe
=======================

The latch of section 13 was taken again on the controller with its guards
and the loop deck's bridge of one threshold, and the code bus was given its
room by a later strobe. The figures come from ``make flow`` and from the
search, loop, model and power benches (``signoff sim``) on the working tree
of 2026-12-23, and from throwaway decks where named. The relock took 14
reference cycles at tt, ss and ff, as in the model (model agreement 0 %,
skew -4.98, -9.65 and -4.42 ps, dither 9.45, 10.12 and 9.79 ps). The
controller read 1.36 mW at tt from its routed netlist, 0.363 mW of it in
the clock tree. On the ordinary tree the flow buffers UP with a buf_6
(4.6 fF) in place of the buf_16, and the benches' input model takes it.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - On the ordinary clock tree the code bus missed its 1.8 ns window by
       0.583 ns at ss_n40C_1v60, on the search flag, and by 0.415 ns on
       fine[5].
     - The tree is a clkbuf_16 root and 16 clkbuf_16 leaves over 160
       flops, which it reaches 1.10 to 1.15 ns after the clock pin. The
       reset flops add 1.02 to 1.06 ns and the search flag's inverter
       0.26 ns, while the strobe came 2.40 to 2.45 ns after CLK_CTL.
     - The divider delays the strobe by two inverters at L 0.90, by
       0.59 ns at ff, 0.77 ns at tt and 1.01 ns at ss, which puts it 3.03,
       3.21 and 3.41 ns after CLK_CTL at the pin. The code bus is given
       2.5 ns and its slack is 0.052 ns at ss_n40C_1v60 and 0.304 ns at
       ss_100C_1v60. UP has 0.588 ns and hold 0.108 ns.
   * - A later strobe left the return leg's register no time before the
       marker launch at ss, where it settled 2.31 ns after the strobe,
       0.44 ns before the launch (search bench, strobe not delayed).
     - A buf_2 drives the 1 mm route in 1.13 ns at ss, against 0.35 ns for
       a buf_8 (throwaway deck).
     - Every code and strobe buffer of the return leg is a buf_8, so both
       still arrive together. The return register then settled 1.44 ns
       after the strobe at ss, and with the delayed strobe 0.29, 0.76 and
       1.14 ns before the launch at ss, tt and ff.
   * - A first delay at L 0.85 put the strobe 2.98 ns after CLK_CTL at ff,
       which leaves a window of 2.38 ns against the 2.383 ns at which the
       search flag settled in the flow on the ordinary tree.
     - The delay at ss is 1.7 times that at ff, so the marker launch at ss
       bounds it from above and the code bus at ff from below.
     - L 0.90. The window is the earliest strobe less 0.5 ns, rounded down
       to 2.5 ns.
   * - A search flag from a flop without reset, which would have saved the
       reset flop's slower fall and the inverter, failed the logic bench's
       reset case (8 unknown samples, outputs set after an asynchronous
       reset).
     - SEARCH must rise at once when RST_N falls, and from power-up.
     - Not taken. The search flag keeps its reset flop and inverter, and
       it sets the code bus's worst path.
   * - A second inverter beside the code register's output on coarse bits
       0 and 1 (three and two times the width) cut their settling at ss by
       only 0.1 ns.
     - The wider inverter loads the slave node, which then switches later.
     - Not taken. The code register is unchanged.
   * - The loop deck test found the two new nodes of the divider without a
       starting level.
     - The deck presets every internal node of the divider.
     - The delay's middle node starts low and its output high, as the
       strobe is low at the start.


15. Detector transition and search start
========================================

The detector bench takes its offset at the middle of the decision
transition, and the search bench finds its start code from a code table of
its own leg. The detector bench ran at the four crossings and the search
bench at tt, ss and ff (``signoff sim``) on the working tree of 2026-12-23
after commit 4cbd333, and the detector bench once more at ss_n40C_1v71 on
commit b617338 with the new offset. Every search row was met, with the
crossing codes of the earlier runs (19, 12 and 27 at tt, ss and ff). The
model bench at tt and the mismatch bench on two samples at tt printed
widths of 0.015 ps and 0.27 to 0.32 ps beside their offsets. The loop
bench, which takes its offset the same way, was not run.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - On commit b617338 the detector bench stopped at ss_n40C_1v71, its
       last 1 at -11.43 ps and its first 0 at -10.09 ps, 1.35 ps apart
       against the 0.5 ps resolution. The decisions did not interleave.
     - The fixture moves RET's phase during a 1 ns window that starts
       3.5 ns after the REF source's edge, in the direction that UP gives
       at that moment. At ss_n40C_1v71 UP falls 3.48 ns after REF at the
       detector pin, which lags the source by 0.18 ns, so UP falls 0.16 ns
       into the window and a step after a decision from 1 to 0 runs
       partly the wrong way. Steps of -16 and -4 ps moved the phase by
       -10.9 and -2.54 ps, and the later halvings could not reach back to
       the last 1. At the other crossings UP falls before the window.
     - The offset is the middle of the transition, and the width is
       printed as ``offset_width_ps`` by the detector, model, loop and
       mismatch benches. A width over 3 ps stops the run. The same run on
       commit b617338 then read -10.76 ps with a width of 1.347 ps. On
       the working tree of 2026-12-23 the steps still fall short at that
       corner (-16 ps moved the phase by -11.6 ps), but the search reached
       the transition and read -10.31 ps with a width of 0.015 ps. A later
       window in the shared detector deck would give exact steps, and it
       was not tried.
   * - The first start rule of the search took the marker's launch delay
       of 0.6 ns off the round trip. It estimated the crossing codes at tt
       and ss, but from the ff run's table it gives code 26, one under the
       crossing, where the step would lie at the edge of the scan.
     - The marker's round trip exceeds twice the table's leg delay by
       only 0.32, 0.37 and 0.47 ns at ff, tt and ss
       (``search.marker_offset_ns``), less than the marker's launch delay
       of 0.4 to 0.7 ns. The difference was not traced.
     - The estimate allows 0.2 ns, under every offset, so that it is the
       crossing or the code above it (27, 20 and 13 at ff, tt and ss). The
       scan holds two codes either side of the estimate, and a step
       between its first two codes or its last two stops the run.


16. Rail levels and kicks found in the run
==========================================

The ripple and noise benches no longer start from per-corner tables. Each
takes its lock code from a code table of its own leg at the corner (the
lower code of the pair that straddles one period), and the loaded rail
levels and the line-fill lift from a run of six cycles from rest at that
code. The noise bench sizes its kicks from starting capacitances by node
kind and sizes every kick again from the capacitance that its own shift
gives when one kick lies beyond a factor 2 of its intended 2.5 ps. It
stops beyond a factor 8. Both benches keep their checks that the rail
starts within its tolerance of the level they found.

The figures below come from ``signoff sim`` of each bench at each corner,
one run a core, on the working tree of 2026-12-23, on a machine shared
with other runs. The CI figures are those of the clean-clone CI of commit
ed6af57, which took the model's lock codes (19/38, 12/47 and 26/48) from
the tables.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Lock code found
     - 20/17
     - 13/23
     - 28/7
   * - Loaded VDDL, ripple bench (V)
     - 1.765994
     - 1.665898
     - 1.862690
   * - Line-fill offset, ripple bench (mV)
     - 4.87
     - 6.90
     - 3.57
   * - Supply jitter (ps), CI
     - 29.67, 32.26
     - 27.17, 26.00
     - 33.32, 35.82
   * - Ripple bench CPU (min), CI
     - 2.64, 0.91
     - 2.35, 0.81
     - 3.60, 1.03
   * - Line-fill lift, noise bench (mV)
     - 4.98
     - 6.96
     - 4.87
   * - Warm run's rail from its loaded level (mV)
     - 0.02
     - -0.06
     - -0.60
   * - Random jitter (ps), CI
     - 0.759, 0.777
     - 0.972, 0.966
     - 1.022, 0.697
   * - Noise bench CPU (min), CI
     - 3.30, 1.43
     - 3.63, 1.47
     - 3.16, 1.58

The code table's runs took about 84 s at tt and 126 s at ff, its warm run
at 50 ps steps alone about a minute at ff. Every kick of the three noise
runs lay within the factor 2, so none was sized again. The largest
departure from a starting capacitance was outbuf_out, 436 to 448 fF
against 290 fF. The resizing was run once, at tt in a copy of the tree
whose starting capacitance of outbuf_out was 90 fF: that kick moved MID by
0.48 ps, every kick was sized again, the kick then moved MID by 2.77 ps,
and the random jitter read 0.764 ps against 0.759 ps.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - The ripple bench took 3.60 minutes of CPU at ff against its
       budget of 3, and 2.64 and 2.35 minutes at tt and ss.
     - The code table of the leg, which gives the lock code, adds about
       2.1 minutes at ff and 1.4 at tt. The bench's own warm run adds
       about 0.4 minutes.
     - Not mended. Listed under ``bench_cpu`` in ``signoff/pending``.
   * - The bench's own warm run at 50 ps steps, tried at tt to save CPU,
       took 41.4 s of CPU against about 22 s at 25 ps (one run of the
       same deck at each step).
     - Not found.
     - Not taken. The warm run keeps 25 ps.
   * - The noise bench of commit 4cbd333, run at ff at the lock code that
       the code table finds (28/7), stopped on its own rail check: its
       warm run landed 1.52 mV above the loaded level of its table,
       against a tolerance of 1.5 mV.
     - Its loaded levels and its lift of 2.1 mV came from runs at the
       model's code 26/48 on an earlier tree. The bench's own run finds a
       lift of 4.87 mV at 28/7.
     - The bench finds the levels and the lift in its own run. Its warm
       run then landed 0.60 mV below the loaded level.
   * - The random jitter at ff read 1.022 ps against 0.697 ps in the CI
       of commit ed6af57.
     - The lock code moved from 26/48 to 28/7. The bench lets the first
       and the middle coarse stage stand for half of the selected stages
       each, and the white density of a stage's second node depends on
       the stage: 2.57e-23 A²/Hz for stage 14 of 28/7 against
       1.40e-23 for stage 13 of 26/48 and 1.45e-23 for stage 0. The bench
       of commit 4cbd333 read 0.952 ps at 28/7 with its rail tolerance
       raised to 2.5 mV in a copy, and 0.697 ps at 26/48. The rest of the
       difference lies in the kick sensitivities: that of
       coarse_0_second at 28/7 read 4.63 ps/fC in that run and 5.89 ps/fC
       in this bench's.
     - Not mended. Random jitter is a stretch row and is met at every
       corner (at most 8 ps).


17. Guards scaled with the lock point
=====================================

The release guard's bound of three coarse steps became one eighth of the
anchor's coarse code, rounded down and at least one step, and the walk
guard's bound 16 LSB for each of those steps. The logic bench took six new
cases at the lock codes that the line bench's code tables give for 150, 200
and 250 MHz at each corner. ``scripts/lock_points.tcl`` writes those codes
and the line figures into ``tests/cases/lock_points.txt`` from the tables of
``signoff sim`` of the line bench on the netlists of commit 4cbd333 at tt, ss
and ff (CPU 606.5, 536.2 and 643.0 s). Only the new cases read that file. The
older cases and the power bench's activity dump keep the bench's own corner
figures. The figures below come from the logic bench and from the model
bench at the three corners (``signoff sim``), both on the working tree of
2026-12-23. The logic bench ran in 39.7 s of CPU with three listed misses
and no other failure. ``make flow`` on the same tree met its rows with
0.1331 ns of setup slack on the code bus (0.0517 in the CI of commit
ed6af57), 0.514 ns from ``up`` (0.588) and 0.0723 ns of hold slack
(0.1078), with no violations. The loop, power and search benches were not
run. The new cases were run first against the controller of commit
4cbd333, where ``release_guard_points`` failed 20 of 36 writes and
``walk_guard_points`` 14 of 36 walks, while ``carry_relock_points``,
``calibration_ends_points`` and both drift cases passed.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - On the controller of commit 4cbd333, standby writes of the scaled
       bound and one LSB did not restart the search at the release, and
       walks 3 LSB past the scaled bound (19 and 35 LSB) tracked back
       without a restart, at tt 200 and 250 MHz, ss 150, 200 and 250 MHz
       and ff 250 MHz. At ff 150 MHz a write of 4 steps restarted the
       search at the release, and a walk of 60 LSB restarted it on the
       way.
     - The bounds of 3 steps and 48 LSB did not follow the lock code.
     - The bounds scale with the anchor's coarse code. All 72 writes and
       walks pass, at bounds of 1 to 4 steps (ff at 150 MHz tracks at
       coarse 39, one code below its lock code of 40).
   * - On the same controller, writes of exactly the bound (3 steps at
       tt 150 MHz, 2 at ss 150 MHz, 3 at ff 200 MHz) passed the release
       guard and then restarted the search on the way back.
     - Tracking back counts CARRY LSB a coarse step (20.7 to 25.1), while
       the release guard counts 16, so the walk back of the bound's steps
       always passed the walk guard's bound.
     - A release into tracking starts the walk from the codes' move,
       counted as the release guard counts it (16 LSB a coarse step plus
       the fine move). The walk back then ends CARRY - 16 LSB a step past
       the anchor, within the bound while CARRY stays under 32.
   * - The model bench's relock across a carry did not lock at ss, where
       the search restarted at the carry.
     - The preset left STATUS bit 7 clear, so the carry counted 16 LSB,
       and with the 2 LSB walked before it the walk passed the bound of
       16 LSB at coarse 13.
     - The preset marks CARRY as measured, as a passed calibration leaves
       it. The relock then took 14 reference cycles at tt, ss and ff, with
       the lock codes of the reset runs unchanged (19/38, 12/47 and 26/48)
       and lock times of 1.542, 1.502 and 1.782 us.
   * - With CARRY written (unmeasured), a drift of 0.5 ps of round trip an
       update across two carries restarted the search in 6 of 18 runs
       (``drift_written_carry_points``), at tt 250 MHz and at ss 200 and
       250 MHz, both ways. LOCK never rose away from 2T.
     - A carry with STATUS bit 7 clear counts 16 LSB, the whole bound of
       one step, and the first LSB of dither past it restarts the search.
       A relock across a carry with STATUS bit 7 clear restarts in the
       same way. The controller of commit 4cbd333 passed all 18 runs with
       its bound of 48 LSB.
     - Not mended. The restart costs a search, never a lock a period off.
       Listed as a miss of the logic bench and under
       ``release_guard_margin`` in ``signoff/pending``.
   * - ``carry_relock_codes`` failed 9 of its 12 relocks, against 4 on
       the controller of commit 4cbd333. The six new failures restarted
       the search at the release at tt (coarse 20, bound 2 steps) and ss
       (coarse 13, bound 1 step).
     - The case moves the codes in standby from its lock at fine 40 to
       fine 61 or 2, 21 to 38 LSB, which the scaled bound rejects.
     - Not mended. The case stays as it is and remains a listed miss.
       ``carry_relock_points`` reaches the carry by tracking a slow drift
       and holds the codes while the crossing moves 4 LSB, and its 36
       relocks settle within 12 reference cycles with no restart.
   * - The first form of ``carry_relock_points`` drifted the downward
       relock to fine 65.5, and none of its 18 runs crossed a carry.
     - The fine range overlaps the next coarse code, so tracking carried
       up at fine 63 and the relock 4 LSB down stayed on the code above.
     - The downward relock starts 2.5 LSB above fine 0 of the lock code.
   * - The first form of the lock points' cases gave a lock from reset
       3 us of reference time, 112 updates at 150 MHz, and ff at 150 MHz
       found no lock in it.
     - At 150 MHz the search climbs to coarse 40 at 26.7 ns an update.
       The longest lock from reset at a lock point is 3.02 us (ff,
       150 MHz, logic bench).
     - Not mended. The cases allow 300 updates and print the longest lock
       in reference time. The reference range of 150 to 250 MHz stays
       under ``reference_range`` in ``signoff/pending``.


18. One short stepped run
=========================

The fine steps and the model's fine table come from one short stepped run:
the line's own stages from three below the selected tap to two above it,
cut from its netlist, the part of the tap multiplexer that their edges
reach, the code register, the fine section, the output buffer and the
route, with the rail held at the whole leg's loaded level. The runs below
are single ``signoff sim`` runs and ngspice runs of the bench's own decks
at tt on the working tree of 2026-12-23, on a machine shared with other
runs, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Failure
     - Cause
     - Fix
   * - The first short run found no edge at the fine output: its register
       held code 0/0 and selected tap 0, which the run held low.
     - The register comes out of the operating point at 0/0 whatever its
       code lines hold, and loads only on an edge of the fine output.
       Hints for its outputs at the code were ignored.
     - The multiplexer path of tap 0 at code 0/0 was kept as well, with
       tap 0 on the line's input, so the first loading edges loaded the
       code.
   * - In ``make crossings`` on commit cb6c25f the short run found no
       edge at the fine output at ss_125C_1v71_rc_low.
     - The register came out of the operating point holding all ones
       there, whose tap the cut holds no path for.
     - The register takes the first code on a strobe of the search at
       the start of the run, and tracking clocks it from then on. The
       path of tap 0 is no longer kept.
   * - With the whole multiplexer the short run took about 4 minutes of
       CPU at tt, 1.7 times faster than the whole leg, and 2.8 minutes
       with ngspice's device bypass (60 ns slices of the same deck).
     - The multiplexer's 434 transistors are more than half of the deck,
       and at a 10 ps largest step every transistor is solved at every
       time point, switching or not.
     - The deck keeps the multiplexer's transistors that touch a node
       which an edge of the cut stages reaches at the code, their select
       drivers and the wire capacitance of those nodes (94 transistors
       at 20/0), and ties every other node low. The run took 117 s of CPU
       at tt, and the line bench 224.5 s. Bypass is not used.
   * - The first stepped run read 126 of 128 register reads wrong.
     - Each code was launched half a period after the loading edge
       before the one that takes it, so every code came one edge late.
     - Each code is launched half a period after the loading edge two
       edges before the one that carries it.
   * - The line bench took 278.7 s of CPU at ff against its budget of 4
       minutes (230.3 s at ss).
     - Besides the short run, the bench ran the whole leg's one-edge runs
       at the seven fine codes of the bit weights, which the fitted table
       no longer uses, and the short run a first run of three periods
       for the phase of its loading edge.
     - The bench's one-edge runs take fine 0 and 63 only (248.4 s), and
       the short run places its launches from the whole leg's delay less
       the stages it leaves out (244.4 s, the same steps to 0.001 LSB).
   * - With a code table of its own leg in every sample, the mismatch
       bench at tt stopped at sample 18, and every sample took about a
       minute more CPU.
     - The leg with that sample's mismatch came out of the table's
       operating point holding another code than 0/0.
     - The bench keeps the model's lock code for every sample and stops
       when MID lies more than 0.3 ns from REF in its own run. Sample 18
       then read a skew of -16.6 ps.
   * - In ``make stepped`` on commit cb6c25f the whole leg's steps,
       timed between the first edges of successive codes two periods
       apart, differed from the short run's by 0.75, 1.29 and 0.32 ps at
       tt, ss and ff, 1.8 to 2.1 times the whole leg's spread between the
       two edges of a code.
     - The whole leg's rail still settles over its first codes, by 0.42
       ps a period at tt and 0.72 ps at ss, and a step between first
       edges takes two periods of it.
     - The whole leg's steps are timed from the second edge of a code to
       the first of the next, one period apart. In ``make stepped`` on
       commit f4d69ce the differences were 0.35, 0.587 and 0.202 ps,
       0.84, 0.81 and 1.30 times the spreads of 0.416, 0.724 and 0.155
       ps. At ff the differences scatter about zero by up to 0.2 ps from
       code to code, where the whole leg repeats an edge to 0.16 ps. Not
       mended at ff.
   * - In the clean-clone CI of commit 8ecf20d the line's code steps,
       started from the code table's lock code, read one register error
       at ss_125C_1v71, the carries' shortest high time read 1.9932 ns at
       ff_n40C_1v89 against 2 ns, and both benches took 4.0 to 4.3
       minutes of CPU at ff against their 3.
     - The table's lock code is the lowest fine code of the lock point
       (13/23 and 28/7), while the controller tracks the same point at
       the model's codes (12/47 and 26/48), so the steps and carries ran
       at other codes than those of the loop. The table itself took
       about a minute and a half at ff.
     - The code steps, the mismatch samples and the power run start from
       the model's lock codes, kept in ``benches/lock_codes.tcl``. The
       line bench stops when its fitted table puts a model code more
       than three fine steps from one period (0.65, 1.14 and 0.12 steps
       below it at tt, ss and ff in that CI). The loop bench at ss
       stopped in the same CI, because the short run's check wanted
       MID's phase in the first half period. It now only wants the run's
       edges within the period.
   * - The transistor loop settled 3, 4 and 2 codes under the model's
       dither pair at tt, ss and ff with the model's fine table fitted to
       the short run, as it did with the sums of bit weights: initial
       errors of 7, 8 and 6 codes with no offset.
     - The model's pairs stayed 19/38, 12/47 and 26/48. The offset comes
       from the return leg, which takes MID's slower edge and drives
       RET's load, and which no one-leg table holds, not from the fine
       table.
     - Not mended. The offsets stay a table in ``benches/lock_codes.tcl``,
       checked by the loop bench's initial error of exactly 4 codes and
       the power bench's code band. Each stops with the offset that its
       run found.
