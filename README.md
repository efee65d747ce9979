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
          rx B ─> detector data ─> decision retimed on the falling reference edge ─> controller
```

Both legs are fed from one star point at the control block through equal
supply straps. The integration must keep that connection: a leg fed from the
block's local supply would turn a supply difference between the two sites
into midpoint skew that the loop cannot see.

## 2. Results

Every row of the specification and every own row of the project is given
with its limit and its figure at each corner in the datasheet's
characteristics table (`doc/datasheet.rst`, section 5). `make plots` writes
that table (`doc/characteristics.rst`) from the last sign-off run and names
the commit of the run. It also draws the datasheet's plots: the tuning
curve, the relock transient, the random jitter by source and the detector
layout. CI runs it after sign-off, so a broken generator fails CI.

The table and plots in the datasheet still come from the clean-clone
`.ci/run` of commit 9513d4e, in which the loop runs at ss and ff and 9
mismatch samples were lost to a lack of memory.

The clean-clone `.ci/run` of commit c3c5be8 (2026-12-21, eight cores)
passed every row of the specification and every own row at every corner
(`spec` 36 of 36). Its figures are given below. The noise bench still stops
on its own check at ff, which is listed in `signoff/pending`. The run
failed on its faults check, because the code-register fault's carries run
at ff reached its 30-minute time-out under device bypass in the code-step
deck. That deck runs without bypass since, and the same case then ended in
217 s.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| midpoint skew (ps, transistors, loop) | -7.78 | -11.31 | -0.73 | within ±25 |
| dither (ps pp) | 11.63 | 4.75 | 13.17 | at most 30 |
| relock from a four-step error (cycles, model 14) | 14 | 14 | 15 | at most 40 |
| held-skew drift before the release (ps) | 1.13 | 1.97 | 2.69 | |
| supply jitter (ps pp) | 28.88 | 22.95 | 29.07 | at most 100 |
| leg delay at the minimum and maximum code (ns) | 1.27, 10.17 | 1.74, 13.62 | 0.94, 8.01 | at most 4.25, at least 5.75 |
| fine range (coarse steps) | 2.69 | 2.35 | 2.82 | at least 1.2 (own row 2.3) |
| shortest high and low time over the carries (ns) | 2.43, 2.25 | 2.32, 2.35 | 2.21, 2.48 | at least 2 |

The mismatch skew over the 30 samples at tt is -1.28 ± 3 × 12.53 ps,
from -38.9 to 36.3 ps against ±40. The flow took 564 s of CPU, and the
sign-off benches 209 minutes of CPU in all, so CI is still over the 200
minutes that a two-core machine allows it (`ci_cpu` in `signoff/pending`).

`signoff run --release` ended `SIGNOFF PASS` for `signoff/detector.toml`
on commit 9513d4e. The release run of `signoff/deskew.toml` has not been
made on a later commit.

## 3. Commands

| command | what it does |
|---|---|
| `make demo` | runs the transistor loop bench at the typical corner and prints its figures |
| `make logic` | runs the controller's self-checking testbench |
| `make model` | runs the behavioural loop from reset with the parameters in `model/loop_corner.inc` |
| `make loop-long` | runs the loop bench at tt 100 ns longer than in CI |
| `make layout` | draws the detector cell in Magic from `layout/detector.tcl` (`build/detector/detector.gds`) |
| `make crossings` | runs the line and detector benches at the crossings of the ranges and writes `doc/crossings.rst` |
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
multiplexer, and a fine section of 63 switched unit loads whose range exceeds
one coarse step at every corner. The codes hold exactly in standby and do not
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
| `benches/` | line, ripple, model, loop, mismatch, search, noise, power, flow and logic benches, the detector bench, and the configurations of the crossing runs |
| `scripts/` | measurement procedures, the noise budget, the flow and power report readers, the crossing and characteristics tables, the layout and datasheet plots |
| `tests/` | unit tests, the controller smoke decks and the planted faults |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | datasheet with its characteristics table, design review table, design failure notes and the crossing table |
