# klasyncline

klasyncline is an active clock-deskew IP for SKY130. It carries a 200 MHz
reference to the clock pin of one hard-IP block, whose own clock tree cannot
change, and holds that pin in phase with the reference. A forward delay leg
drives a 1 mm route out to the block, and a matched return leg brings the
block's clock back to the control block. A bang-bang phase detector compares
the return with the reference, and a SystemVerilog controller sets the same
12-bit code in both legs so that the round trip is exactly two reference
periods (10 ns). Each leg is then one period, so the far end of the forward
route (MID, the block's clock pin) sits in phase with the reference.

## 1. Block diagram

```
REF ──┬─> inmux ─> coarse line ─> tap mux ─> fine load ─> outbuf ─> route 1 mm ─> MID ──┬─> block clock pin (100 fF)
      │   (forward leg on its own filtered rail, at the control block)                  │
      │                                                                                 └─> inmux ─> ... ─> outbuf ─> route 1 mm ─> RET
      │                                           (return leg on its own filtered rail, beside the block)                     │
      └─> rx A ─> detector clock                 100 fF kit capacitor and rx B <───────────────────────────────────────────────┘
          rx A ─> clkbuf ─> TSPC div4 ─> CLK_CTL 50 MHz ─> controller ─> code to both legs, search, strobe
          rx B ─> detector data ─> decision retimed on the falling reference edge ─> latch, held for an update ─> controller
```

Both legs are fed from one star point at the control block through equal
supply straps. The integration must keep that connection: a leg fed from the
block's local supply would turn a supply difference between the two sites
into midpoint skew that the loop cannot see. REF must likewise reach the IP
through an output buffer like the legs' and a 1 mm route, so that its edge
matches RET's (datasheet, section 6): a sharper REF edge moves MID early.

## 2. Results

The table below gives every row of the specification and every own row of
the project with its limit, its figure at each corner and the netlist
behind it. The controller's flow rows are the worst of the kit's four slow
and fast Liberty corners and stand in the tt column. Random jitter is a
stretch row.

Written by `scripts/characteristics.py --markdown` from the sign-off run of commit 14e116c.

| row | limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | netlist | status |
|---|---|---|---|---|---|---|
| lock_typical | at least 1 | 1 |  |  | schematic, extracted detector | met |
| lock_corners | at least 1 | 1 | 1 | 1 | schematic, extracted detector | met |
| midpoint_skew | within ±25 ps | -4.98 | -9.65 | -4.42 | schematic, extracted detector | met |
| relock_cycles | at most 40 reference cycles | 14 | 14 | 14 | schematic, extracted detector | met |
| dither | at most 30 ps | 9.45 | 10.12 | 9.79 | schematic, extracted detector | met |
| model_agreement | at most 20 % | 0 | 0 | 0 | schematic, extracted detector | met |
| power | at most 6 mW | 5.106 |  |  | schematic, extracted detector, routed controller | met |
| mismatch_skew | within ±40 ps | -27.45 to 23.25 |  |  | schematic legs, extracted detector | met |
| lock_time | at most 3 us | 1.542 | 1.502 | 1.902 | model, extracted detector | met |
| leg_delay_min | at most 4.25 ns | 1.313 | 1.759 | 0.9865 | schematic | met |
| leg_delay_max | at least 5.75 ns | 12.99 | 16.98 | 10.33 | schematic | met |
| fine_range | at least 1.2 coarse steps | 2.896 | 2.487 | 3.016 | schematic | met |
| supply_jitter | at most 100 ps | 29.67 | 27.17 | 33.32 | schematic | met |
| logic_bench | at most 0 | 0 |  |  | RTL | met |
| logic_setup_slack | at least 0 ns | 0.1331 |  |  | routed controller | met |
| logic_hold_slack | at least 0 ns | 0.0723 |  |  | routed controller | met |
| logic_violations | at most 0 | 0 |  |  | routed controller | met |
| random_jitter | at most 8 ps | 0.759 | 0.972 | 1.022 | schematic, estimate | met (stretch) |
| code_reg_setup | at most 0.5 ns | -0.089 | -0.101 | -0.078 | schematic | met |
| code_reg_hold | at most 0.5 ns | 0.199 | 0.263 | 0.145 | schematic | met |
| logic_up_setup_slack | at least 0 ns | 0.514 |  |  | routed controller | met |
| logic_code_bus_slack | at least 0 ns | 0.1331 |  |  | routed controller | met |
| fine_range_carry | at least 2.3 coarse steps | 2.896 | 2.487 | 3.016 | schematic | met |
| fine_step_max | at most 1.5 LSB | 1.356 | 1.329 | 1.362 | schematic | met |
| fine_step_min | at least 0.1 ps | 6.803 | 6.774 | 6.239 | schematic | met |
| relock_across_carry | at most 40 reference cycles | 14 | 14 | 14 | model, extracted detector | met |
| relock_initial_error | exactly 4 codes | 4 | 4 | 4 | schematic, extracted detector | met |
| mid_pulse_misses | at most 0 | 0 | 0 | 0 | schematic, extracted detector | met |
| mid_high_min | at least 2 ns | 2.693 | 2.843 | 2.388 | schematic, extracted detector | met |
| mid_low_min | at least 2 ns | 2.278 | 2.128 | 2.589 | schematic, extracted detector | met |
| search_decision_below | at least 1 | 1 | 1 | 1 | schematic, extracted detector | met |
| search_decision_above | exactly 0 | 0 | 0 | 0 | schematic, extracted detector | met |
| search_capture_margin | at least 1 ns | 2.135 | 1.949 | 2.243 | schematic, extracted detector | met |
| search_register_errors | at most 0 | 0 | 0 | 0 | schematic, extracted detector | met |
| search_marker_misses | at most 0 | 0 | 0 | 0 | schematic, extracted detector | met |
| code_step_misses | at most 0 | 0 | 0 | 0 | schematic | met |
| code_step_register_errors | at most 0 | 0 | 0 | 0 | schematic | met |
| code_step_high_min | at least 2 ns | 2.475 | 2.546 | 2.134 | schematic | met |
| code_step_low_min | at least 2 ns | 2.336 | 2.14 | 2.672 | schematic | met |
| carry_step_misses | at most 0 | 0 | 0 | 0 | schematic | met |
| carry_step_register_errors | at most 0 | 0 | 0 | 0 | schematic | met |
| carry_step_high_min | at least 2 ns | 2.333 | 2.546 | 2.024 | schematic | met |
| carry_step_low_min | at least 2 ns | 2.264 | 2.021 | 2.598 | schematic | met |
| offset | within ±18 ps | -5.32 | -9.68 | -2.54 | extracted | met |
| decision_sweep | at most 0 | 0 | 0 | 0 | extracted | met |

The run is the clean-clone `.ci/run` of commit 14e116c on 2026-12-23, on
eight cores, which then wrote the datasheet's table and plots into its own
tree. It ended `SIGNOFF PASS` for both configurations, with 42 of 42 items
of the deskew specification passed, and every planted fault was caught.
The mismatch skew over 30 samples at tt ran from -27.45 to 23.25 ps (mean
± 3 sigma). The 63 fine steps, measured one by one at the line's lock
coarse code in the short stepped run, are at most 1.362 times their mean.
The run took 39.8 minutes and 191.7 minutes of CPU, within the 200 minutes
that a two-core machine allows it. The line bench at every corner, the
line's code steps, the noise, ripple and search benches at ff and the flow
ran over their own budgets, as listed under `bench_cpu` in
`signoff/pending`.

Against the targets of the architecture plan's budgets (section 5), the
midpoint dither of 9.45 to 10.12 ps peak to peak is within its 12 ps and the
midpoint skew of -4.42 to -9.65 ps within its 18 ps at every corner.

The datasheet's characteristics table and plots (`doc/datasheet.rst`,
sections 5 and 7) come from the same run. `make plots` writes them from
the last sign-off run and names its commit, and CI runs it after sign-off,
so a broken generator fails CI.

`signoff run --release` was last run on commit b617338, where it ended
`SIGNOFF PASS` for both configurations. It was not run on commit 14e116c.
The items of `signoff/pending` are the project's own open items, which are
not sign-off checks.

## 3. Commands

| command | what it does |
|---|---|
| `make demo` | runs the transistor loop bench at the typical corner and prints its figures |
| `make logic` | runs the controller's self-checking testbench |
| `make model` | runs the behavioural loop from reset with the parameters in `model/loop_corner.inc` |
| `make loop-long` | runs the loop bench at tt 100 ns longer than in CI |
| `make layout` | draws the detector cell in Magic from `layout/detector.tcl` (`build/detector/detector.gds`) |
| `make crossings` | runs the line and detector benches at the crossings of the ranges and writes `doc/crossings.rst` |
| `make stepped` | compares the fine steps of the short stepped run with those of the whole leg at the three sign-off corners and writes `doc/short_deck.rst` (about 15 minutes of CPU a corner) |
| `make sweep` | launches one leg's code steps across its register's loading edge at the three sign-off corners and writes `doc/code_sweep.rst` (about 10 minutes of CPU a corner) |
| `make flow` | places and routes the controller with the kit's stock OpenROAD flow (`flow/run.tcl`, `build/flow`) |
| `make plots` | writes the datasheet's characteristics table and plots from the last sign-off run (needs gnuplot) |
| `make test` | builds the netlists, the detector layout, the co-simulation image and the routed controller from source, runs the unit tests, the controller smoke runs and the behavioural loop, then `signoff run` on every configuration in `signoff/` and `make plots`, and prints `signoff/pending` (this is what CI runs) |

`.ci/run` runs `make test` and then prints its CPU account
(`scripts/cpu_account.tcl`): the CPU minutes of every bench at every
corner, of each planted fault's reruns and of the flow, each against its
budget, and the total CPU and wall time of the whole run. A bench run that
printed no `cpu_s` fails the account. CI must fit a two-core machine in
120 minutes, so the whole run is budgeted at 200 minutes of CPU.

The project needs the `signoff` command of this machine. It judges every
figure against the specification's limits. Only a last line of
`SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

The EDA tools (ngspice 45 with its Icarus bridge, xschem, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic,
Netgen, KLayout with its Python module for the layout plot, the `signoff`
command) and the SKY130 kit under `$PDK_ROOT` come with the machine. `.ci/run` installs the Debian packages that it uses
and checks for the rest.

## 4. Changes from the analog scheme

The original deskew scheme used analog delay elements. Here each leg is a
digitally coded line: 64 inverter-pair stages chosen by a 64-way tap
multiplexer, and a fine section of 60 switched unit loads and two smaller
loads for the two lowest bits, whose range exceeds two coarse steps at every
corner. The codes hold exactly in standby and do not
droop with leakage, they can be read and written through registers, and the
behavioural model can use code tables measured on the transistors. The price
is a quantised phase (one fine step is a few picoseconds) and a bang-bang
loop that dithers over one to three steps.

## 5. Files

| path | contents |
|---|---|
| `xschem/` | leaf schematics (rx, bbpd, div4, inmux, coarse_line, tap_mux, code_reg, fine_load, outbuf, rail) |
| `spice/` | SPICE levels and estimated wires: route and controller stub, supply strap, block pin, controller input cells, detector, leg and the deskew top |
| `layout/` | Magic script of the detector cell |
| `rtl/` | controller and its co-simulation wrapper |
| `model/` | behavioural loop with the co-simulated controller |
| `flow/` | the controller's flow script, its ORFS configuration and its constraints |
| `benches/` | line, short stepped, code-step, register, ripple, model, loop, mismatch, search, noise, power, flow and logic benches, the detector bench, and the configurations of the crossing, sweep and stepped runs |
| `scripts/` | measurement procedures, the noise budget, the flow and power report readers, the crossing and characteristics tables, the layout and datasheet plots |
| `tests/` | unit tests, the controller smoke decks and the planted faults |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | datasheet with its characteristics table, design review table, design failure notes, and the crossing, sweep and short stepped run tables |
