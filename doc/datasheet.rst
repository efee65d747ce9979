.. ------------------------------------------------------------------
.. datasheet.rst: klasyncline clock-deskew IP datasheet
.. ------------------------------------------------------------------

=======================
klasyncline, datasheet
=======================

1. Description
==============

klasyncline places the clock pin of one hard-IP block in phase with a
200 MHz reference (T = 5 ns) on SKY130 at 1.8 V ± 5% from -40 to 125 °C.
A forward leg drives the block's clock through a 1 mm route, and an identical
return leg brings it back to the control block. The loop holds the round trip
at 2T, so each leg is one period and the block's pin (MID) follows the
reference pin (REF). Both legs always take the same code. The loop cannot
observe a difference between the legs, so every skew figure is untrimmed.

Each leg contains an input multiplexer, 64 coarse stages of up to 178.7 ps
at tt (line bench, ``.ci/run`` of commit 0878e64), a balanced 64-way tap multiplexer in reflected Gray order, a
fine section spanning more than two coarse steps, an output buffer and its
own RC rail filter. The fine section has 60 switched unit loads spread over
its four nodes for bits 5 to 2, and two smaller loads on the node that rises
with REF for bits 1 and 0. The transistors that carry the REF rise through
the coarse stages, the multiplexer's leaves and the fine section are sized
for matching, because the loop cannot see a difference between the legs. A code register in each leg loads
the coarse and fine codes together on the leg's own output edge, or on a
common strobe during the search. The detector's decision is latched once a
controller cycle beside the divider and held for the whole cycle.

2. Pins
=======

The pins of the IP are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - REF
     - in
     - 200 MHz reference, driven as section 6 states
   * - CLK_OUT
     - out, at the block
     - MID, the deskewed clock. Valid while LOCK is high, REF/4 during the
       search.
   * - RST_N
     - in
     - reset, asserted asynchronously, released synchronously
   * - STANDBY
     - in
     - stops updates and holds the codes, synchronised inside
   * - CLK_CTL
     - out
     - controller clock, REF/4
   * - REG_ADDR[2:0], REG_WDATA[7:0], REG_WE
     - in
     - register port, synchronous to CLK_CTL
   * - REG_RDATA[7:0]
     - out
     - register read data
   * - LOCK, LOL, CAL_FAIL
     - out
     - flags
   * - VDD, VSS
     - supply
     - 1.8 V ± 5%, one star point for both legs

3. Registers
============

The register port is 8 bits wide. Writes are taken on a CLK_CTL edge with
REG_WE high. The registers are listed below.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Contents
   * - 0
     - CTRL
     - read and write
     - bit 0 enable (reset 1), bit 1 standby (reset 0), bit 2 fine gear
       (reset 1)
   * - 1
     - STATUS
     - read
     - bit 0 LOCK, bit 1 LOL, bit 2 CAL_FAIL, bit 3 standby active, bits 6:4
       state (0 idle, 1 search, 2 coarse acquire, 3 fine acquire, 4 track,
       5 fail, 6 calibrate, 7 calibration check), bit 7 CARRY measured by
       the last calibration
   * - 2
     - COARSE
     - write in standby, read
     - coarse code
   * - 3
     - FINE
     - write in standby, read
     - fine code
   * - 4
     - CARRY
     - read and write
     - bits 5:0 fine steps worth one coarse step, 16 to 53 (reset 25), bit 7
       CARRY estimated after a carry in the fine acquisition (read only). A
       write below 16 gives 16 and one above 53 gives 53. Every write clears
       STATUS bit 7 and CARRY bit 7.

The flags follow the rules below.

.. list-table::
   :header-rows: 1

   * - Event
     - Result
   * - LOCK
     - rises when the carry-corrected fine code stays within a 6-LSB window
       for 8 updates with at least two sign changes, the first time after a
       search only once the marker check has passed
   * - marker check reads 1 at the tracked code, or 0 four coarse codes
       below it
     - the search restarts from code 0
   * - 8 + 2L equal decisions in a row while locked, L being the decision
       latency that the coarse acquisition measured (0 to 2)
     - LOL rises and LOCK falls, tracking continues
   * - carry while locked, within a run of at most 2L + 2 equal decisions
     - the LOL count waits for the first turn after the decisions in flight
       have passed, for at most 16 LSB from the carried code, and the walk to
       that turn corrects CARRY (held to 16 to 53)
   * - carry with STATUS bit 7 clear
     - LOCK falls and the lock window starts again
   * - walk with LOCK low of more than 16 LSB for each step of the release
       guard's bound from the anchor (the last locked code, or the code
       where tracking started), counting each carry as 1 LSB, or as 16 with
       STATUS bit 7 clear
     - the search restarts from code 0
   * - three updates in a row against an end of the coarse range
     - LOL rises and the search restarts
   * - LOL clears
     - when LOCK rises again, on reset or on an enable restart, never on a
       standby release alone
   * - CAL_FAIL
     - the codes stay parked at 0/0, also through standby with COARSE and
       FINE written, until reset or an enable restart (enable written 0 then
       1)
   * - coarse acquisition settles more than 2 codes from the last code that
       read 1 in the search
     - the search restarts from code 0
   * - calibration check reads a transition on the wrong side, or the
       measured CARRY lies outside 16 to 53
     - calibration runs once more from the fine acquisition. A second
       failure leaves CARRY as it was and STATUS bit 7 clear, and tracking
       starts
   * - calibration finds no second crossing
     - CARRY keeps its value, STATUS bit 7 clears, tracking starts from the
       first point, CAL_FAIL stays low
   * - calibration finds no second crossing after a carry in the fine
       acquisition
     - CARRY is set to 64 minus the lowest fine code that read 0 at the
       first point (that code itself after a carry down), held to 16 to 53,
       and CARRY bit 7 is set
   * - release with the codes moved from the anchor by more than the
       release guard's bound, one eighth of the anchor's coarse code rounded
       down and at least one step, counting each coarse step and each 16
       fine steps or part of them
     - the search restarts from code 0
   * - release within that bound
     - tracking resumes, and its walk starts from the move, at 16 LSB a
       coarse step plus the fine move

While LOCK is high the code can walk one way by at most 8 + 2L LSB before
LOL rises, and by at most 2L + 18 LSB through a carry (2L + 2 before it and
16 after it). The table below gives these walks at the measured latency of
one update, with the mean fine step of each corner (``fine_lsb_ps`` of the
model bench on commit ce1e44d, 2026-12-22). Each leg moves one LSB an
update, so MID moves by the same amount.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fine step
     - Walk, 10 LSB
     - Walk through a carry, 20 LSB
   * - tt_027C_1v80
     - 8.21 ps
     - 82 ps
     - 164 ps
   * - ss_125C_1v71
     - 9.27 ps
     - 93 ps
     - 185 ps
   * - ff_n40C_1v89
     - 6.83 ps
     - 68 ps
     - 137 ps

4. Operation
============

After reset the controller searches. The forward leg carries the reference
divided by four, the fine code is 0 and the coarse code steps up from 0 once
a controller cycle, loaded into both legs on the common strobe. The detector
sample taken two reference cycles after each marker launch reads 1 while the
round trip is under 2T. The marker is high for 2T, so the first 1-to-0 step
is the 2T crossing, never T or 3T. Before the search ends, the last code
that read 1 and the code above it are each held and read again once the
decisions in flight have passed. A 1 above carries the search on upward,
and a 0 below steps it down one code and reads again, so one wrong decision
cannot end the search early. A 0 at code 0, or no 0 by code 63 once the
decisions still in flight have been read, raises CAL_FAIL and parks the
codes at minimum. A burst of four or more wrong 0 decisions in the first six
reads of the search ends there too.

The forward leg then carries the reference with the fine code at 32. The
coarse code steps in the direction of the decision until the decision
turns, then back until it turns again, and settles on the lower code of the
crossing. The distance between the two turning codes is 2L + 1 for a
decision latency of L updates, and L sizes the back-offs that follow. The
settled code must lie within 2 codes of the last code that read 1 in the
search, or the search restarts. The marker delay puts it 0 to 2 codes above
at every corner (3.7 single-leg steps), while a lock one period off lies 14
or more codes away. The fine code then rises in 4-LSB steps until a 0 is
read, backs off by 4(L + 1), and rises in 1-LSB steps to the first 0. Where
the fine range holds no 0, the coarse code carries once and the approach
starts again from fine 0. This is the first calibration point.

Carry calibration steps the coarse code up by one when the first point is
32 or more and down otherwise (back toward the code it came from after a
carry), and the fine code repeats the same approach from 0. CARRY is the
difference of the two end codes. Both approaches end the same distance past
their crossing from the same side, so the latency cancels. During
calibration the fine code saturates at 0 and 63 and never carries. A check
then reads each point again 2 codes below and 1 code above its first 0,
waiting out the decisions in flight. CARRY is taken only if both reads lie
on their sides and it lies within 16 to 53. Otherwise calibration runs once
more, and a second failure keeps the previous CARRY. Tracking starts at the
first point and moves the fine code one LSB per update. At either end of the
fine range the coarse code steps and the fine code moves by CARRY. The loop
dithers over 1 LSB with no decision latency, 3 LSB with one update and 5 LSB
with two (logic bench, ``.ci/run`` of commit 670c9a6).

The first time the lock window passes after a search, LOCK is held low for
a marker check, which tells 2T from T and 3T. The marker is put on the line
with SEARCH high and the codes load on the common strobe, as in the search.
With the tracked code held, the marker must read 0 (past 2T). With the
coarse code four codes lower (0 at least) and the same fine code, it must
read 1 (short of 2T). Each read waits two updates for the decisions in
flight. LOCK rises with the second read, and the codes return to the
tracked code with REF on the line. Tracking resumes two updates later, once
the marker's decisions have passed. Any other read restarts the search. The
check takes six updates (0.12 us), and later lock windows need none until a
search runs again. The marker delay (0.40 to 0.68 ns, model bench on commit
ce1e44d) puts the tracked code past 2T on the marker.

Once locked, LOL rises after 8 + 2L equal decisions in a row. A carry taken
in lock moves the midpoint by the step's departure from CARRY, and the walk
that follows measures it. The count waits for the first turn after the
decisions in flight have passed, the crossing is taken L + 1/2 codes back
from that turn, and CARRY is corrected by the difference. A carry taken with
LOCK low, as in a relock, lies away from the crossing and corrects nothing. A carry taken
while STATUS bit 7 is clear (CARRY written, kept or estimated) drops LOCK
and starts the lock window again, and the walk that follows still corrects
CARRY. With LOCK low, a walk from the anchor of more than 16 LSB for each
step of the release guard's bound restarts the search. A carry counts as
the one LSB that it moves, or as 16 when STATUS bit 7 is clear, so a relock
across a carry with CARRY measured never restarts it. With STATUS bit 7
clear and a bound of one step, the carry alone takes the whole bound, and a
relock or a drift across it restarts the search (logic bench case
``drift_written_carry_points``).

In standby the codes hold and LOCK is cleared, whatever CTRL's enable bit
does until the release. COARSE and FINE can be written, and the codes walk
to them one step per update. A release through CTRL acts on the CLK_CTL edge
that registers the write. It resumes tracking only if a search has passed
since reset and the codes lie within the release guard's bound of the
anchor, counting each coarse step and each 16 fine steps or part of them,
whatever CARRY holds. Otherwise the search restarts from code 0, so a
release can never lock the loop one period off. The bound is one eighth of
the anchor's coarse code, rounded down, and at least one step. Each leg is
about one period at the anchor, so the bound stays under a quarter period
of round trip at every corner and reference frequency. Tracking after the
release starts its walk from the move, counted at 16 LSB a coarse step
plus the fine move, so a move within the bound walks back within the walk
guard's bound while CARRY stays under 32.

The table below gives both bounds at the lock codes of 150, 200 and
250 MHz, where one leg is one period, with the round trip of the bound at
the mean coarse step. The codes and steps come from the line bench's code
tables (``tests/cases/lock_points.txt``, signoff sim of the line bench on
the netlists of commit 4cbd333 at each corner, 2026-12-23). Tracking can
settle one coarse code lower with the fine code CARRY higher, which lowers
the bound by one step where the lower code crosses a multiple of 8 (ff at
150 MHz tracks at coarse 39 in the logic bench, 4 steps and 64 LSB).

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency
     - Lock code
     - Release guard
     - Walk guard
     - Round trip of the bound
     - Quarter period
   * - tt_027C_1v80
     - 150 MHz
     - 30/4
     - 3 steps
     - 48 LSB
     - 1.06 ns
     - 1.67 ns
   * - tt_027C_1v80
     - 200 MHz
     - 20/17
     - 2 steps
     - 32 LSB
     - 0.71 ns
     - 1.25 ns
   * - tt_027C_1v80
     - 250 MHz
     - 15/3
     - 1 step
     - 16 LSB
     - 0.35 ns
     - 1.00 ns
   * - ss_125C_1v71
     - 150 MHz
     - 21/2
     - 2 steps
     - 32 LSB
     - 0.93 ns
     - 1.67 ns
   * - ss_125C_1v71
     - 200 MHz
     - 13/23
     - 1 step
     - 16 LSB
     - 0.46 ns
     - 1.25 ns
   * - ss_125C_1v71
     - 250 MHz
     - 9/15
     - 1 step
     - 16 LSB
     - 0.46 ns
     - 1.00 ns
   * - ff_n40C_1v89
     - 150 MHz
     - 40/2
     - 5 steps
     - 80 LSB
     - 1.41 ns
     - 1.67 ns
   * - ff_n40C_1v89
     - 200 MHz
     - 28/7
     - 3 steps
     - 48 LSB
     - 0.85 ns
     - 1.25 ns
   * - ff_n40C_1v89
     - 250 MHz
     - 21/5
     - 2 steps
     - 32 LSB
     - 0.57 ns
     - 1.00 ns

5. Electrical characteristics
=============================

The table below gives every row of the specification and every own row of
the project, with its limit and its figure at each corner. A corner left
blank is not run for that row, because the row is set at one corner or its
bench has no corner. The netlist column says whether a figure comes from the
behavioural model, from the schematic (kit transistors from the xschem
netlists with estimated wire loads), from the extracted detector cell, or
from the routed controller.

The table was written from the clean-clone CI run of commit 14e116c
(``.ci/run``, 2026-12-23) for both configurations.

.. include:: characteristics.rst

The conditions behind some rows are given below.

- Supply jitter: one leg at its corner's lock code behind its rail filter,
  the reference clean, 20 mV peak to peak at 20 MHz on the IP supply, and
  the peak-to-peak deviation of MID from its mean period over 60 ns (13
  edges, more than one ripple period, whose ten reference edges sample every
  phase of the ripple) with a 25 ps largest time step (200 steps a reference
  cycle). The rail starts at its loaded level for the lock code.
- Power: the transistor loop at tt released from the lock code and run
  until the means over two controller periods agree within 1%, plus the
  routed controller in OpenSTA at the tt Liberty with its parasitics and
  the switching activity of the logic bench over 4 us of tracking at lock.
  The controller figure is conservative, because OpenSTA spreads activity
  through the gates that the dump does not name as if their inputs were
  independent.
- Random jitter: an estimate from the device noise of each stage (.noise
  at its bias point in the cycle) and the impulse sensitivity of MID to it
  (charge kicks in one transient), integrated from 1 MHz, below which the
  loop follows the phase, to 100 MHz, half the reference. It is never the
  jitter of a noiseless run.
- Controller timing: the routed controller with its parasitics at the
  kit's ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95 Liberty
  with a 5% derate, each figure the worst of the four. The kit has no
  Liberty at 1.71 V, and at 1.60 V about a third of its arcs are slower hot
  while its clock buffers are faster. RST_N and STANDBY pass through
  synchronisers and are not timed.
- Mismatch: 30 fixed seeds at tt. The figure is the mean ± 3 sigma of half
  the leg difference combined with half the detector-and-receiver offset.
- Code register: the register alone, clocked through output-buffer stages
  as the fine output clocks it in tracking, with the gate load of the
  selector and fine section on its outputs. It takes 17 words, each
  changing every bit, launched from 1 ns before to 1 ns after a loading
  edge, 0.05 ns apart from 0.1 ns before to 0.4 ns after it. Setup is the
  shortest lead of a word taken whole with every earlier word taken too,
  and hold the shortest lag of a word kept out with every later word kept
  out too. A negative setup means a word that reaches the register after
  its clock pin rises is still taken.
- Fine steps: each of the 63 steps of one leg at the coarse code whose
  delay straddles one period, from one run in which the fine code climbs
  a code a reference period, timed from the selected tap to MID, over the
  mean of the same steps. The run holds the coarse stages around the
  selected tap, the part of the tap multiplexer that their edges reach,
  the code register, the fine section, the output buffer and the route,
  with the leg's rail held at the loaded level of the whole leg.
  ``make stepped`` compares its steps with those of the whole leg at each
  corner (doc/short_deck.rst).
- Offset: the extracted detector cell with REF and RET each from a source
  with 100 ps edges through an output buffer like the legs' (outbuf) and a
  1 mm route, RET loaded with the 100 fF block-pin capacitor, and REF
  loaded with the forward leg's input multiplexer, as in the deskew top.
  RET's source moves in phase against REF's by steps that halve each
  cycle toward the detector's turn, and the offset is the middle of the
  decision transition.
- Model agreement: the behavioural model takes the leg's delay by coarse
  code from one-edge runs of the whole leg and its fine delays from the
  same short stepped run, over every fine code in the model bench and
  over those that a lock and the relock visit in the loop bench.
- Code steps: one leg near its corner's lock code taking coarse steps down,
  15 single steps up and carries both ways, each launched 0 to 4 ns after a
  REF edge, one step a period plus 1 ns. ``make sweep`` (doc/code_sweep.rst)
  also launches coarse steps, carries and the fine steps at fine 15 to 16
  and 31 to 32 every 0.1 ns within 0.5 ns of the loading edge.

6. Integration rules
====================

Both rail filters and both leg grounds must be fed from one star point at the
control block, through equal straps. The block's clock pin is expected to
load MID with about 100 fF, which a kit capacitor on RET matches. The return
leg and its route must mirror the forward ones in length, layer and load.

REF must reach the IP through an output buffer like the legs' (outbuf) and
a 1 mm route, so that its edge at the pin matches RET's. The midpoint skew,
mismatch and offset figures of section 5 hold under that drive. A sharper
REF edge moves the detector's turn and speeds the forward leg against the
return leg, which the loop cannot see, so MID moves early: with REF driven
at the pin by the kit's sky130_fd_sc_hd__clkbuf_8, the midpoint skew fails
the specification's 25 ps at ss_125C_1v71.

The controller is placed and routed as its own block by the kit's stock
flow (``make flow``) with an ordinary clock tree. Its decision input
changes at least 1.7 ns before the CLK_CTL edge that reads it and holds for
17.3 ns after it. Its code bus must settle within 2.5 ns of a CLK_CTL edge,
ahead of the legs' strobe, and hold for 0.2 ns after it. The flow's
constraints carry both windows at the kit's slow and fast Liberty,
cold and hot (ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95),
with a 5% derate. The register port is timed to CLK_CTL with 4 ns of input
and output delay. RST_N and STANDBY are asynchronous and synchronised
inside.

7. Plots
========

The plots below come from the sign-off run named in section 5 and are
drawn by ``make plots`` (``scripts/plots.tcl`` with gnuplot, and
``scripts/layout_png.py`` with KLayout), which CI runs after sign-off.

7.1 Tuning curve
----------------

The leg delay from the REF pin to MID against the coarse code at the two
ends of the fine code, and the fine delay against the fine code, at tt (line
bench, schematic).

.. image:: tuning_tt_027C_1v80.png

7.2 Relock transient
--------------------

MID minus REF through the relock from four fine steps above the dither code
at tt (loop bench, schematic with the extracted detector).

.. image:: relock_tt_027C_1v80.png

7.3 Random jitter by source
---------------------------

The random jitter at MID by block at tt, from the noise bench. It is an
estimate from the device noise of each stage at its bias points in the
cycle and from the impulse sensitivity of MID to each stage, never the
jitter of a noiseless run. Stages of one block add in power. The return
leg, the receivers and the detector act through the decision, which the
loop follows only below about 2.65 MHz.

.. image:: jitter_tt_027C_1v80.png

7.4 Detector layout
-------------------

Receivers A and B, the bang-bang detector, the divider's clock buffer and
the loads that match it on receiver B are drawn as one cell, ``detector``,
by ``layout/detector.tcl`` in Magic. The receivers are mirror images at the
two ends of the cell, with equal wires to the detector's clock and data
inputs. The detector's sampler and its set-reset latch are mirrored about
the tail device. Every figure of the loop, mismatch, search and noise
benches uses the cell's extracted netlist (capacitance only). The cell is
63.18 × 10.34 um (659.0 um²), and its offset is the row ``offset`` of the
table in section 5.

.. image:: detector_layout.png
   :width: 100%
