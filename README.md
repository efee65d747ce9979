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

The table gives each figure of the specification with the run that made it
and whether it comes from the model, the schematic (kit transistors from the
xschem netlists with junction areas and estimated wire loads) or an
extracted layout. The detector cell (receivers A and B, the bang-bang
detector and their matching loads) is drawn, and every bench that holds it
simulates its extracted netlist. The legs, the divider and the other blocks
are still schematics. Rows not yet met or not yet built are in
`signoff/pending`.

Every figure below comes from one `.ci/run` on a clean clone of commit
c202a0d (`signoff run` of `signoff/deskew.toml` and `signoff/detector.toml`,
2026-12-20). The line bench measures one leg with its real source and load.
The model bench fits the behavioural loop to the leg, detector and divider
simulated at the same corner and runs it from reset. The loop bench runs
the whole loop on transistors with the controller co-simulated, released
from standby four codes above the dither code where it settles, and runs
the model's four-code relock beside it. The mismatch bench runs both legs
and the detector with 30 fixed seeds at tt. The search bench steps the
coarse code across the 2T crossing in search mode on transistors.

| row | limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | bench | source |
|---|---|---|---|---|---|---|
| leg delay, minimum code | at most 4.25 ns | 1.27 ns | 1.74 ns | 0.94 ns | line | schematic |
| leg delay, maximum code | at least 5.75 ns | 10.17 ns | 13.62 ns | 8.01 ns | line | schematic |
| fine range | at least 1.2 coarse steps (own row 2.3) | 2.70 | 2.35 | 2.81 | line | schematic |
| detector offset | within ±18 ps | -5.32 ps | -9.71 ps | -2.54 ps | detector | extracted |
| detector decisions on the wrong side (own row) | none | 0 | 0 | 0 | detector | extracted |
| lock time from reset | at most 3 us | 1.34 us | 1.28 us | 1.56 us | model | model, extracted detector |
| relock across a carry (own row) | at most 40 cycles | 14 | 18 | 18 | model | model, extracted detector |
| lock | reaches and holds lock | locked (1) | locked (1) | locked (1) | loop | schematic, extracted detector |
| initial error of the relock (own row) | exactly 4 codes | 4 | 4 | 4 | loop | schematic, extracted detector |
| midpoint skew, mean at lock | within ±25 ps | -8.7 ps | -12.7 ps | -0.6 ps | loop | schematic, extracted detector |
| relock from a four-step error | at most 40 cycles | 14 | 14 | 14 | loop | schematic, extracted detector |
| dither at the midpoint | at most 30 ps pp | 11.6 ps | 4.7 ps | 13.8 ps | loop | schematic, extracted detector |
| model against transistors on the relock | at most 20% | 0% (14 and 14) | 0% (14 and 14) | 0% (14 and 14) | loop | model and transistors |
| MID rises missing or extra (own row) | none | 0 | 0 | 0 | loop | schematic, extracted detector |
| shortest MID high and low time (own rows) | at least 2 ns | 2.67, 2.31 ns | 2.58, 2.41 ns | 2.43, 2.55 ns | loop | schematic, extracted detector |
| mismatch skew, mean ± 3 sigma of 30 samples | within ±40 ps | -39.3 to 35.8 ps | | | mismatch | schematic legs, extracted detector |
| search decision below and above 2T (own rows) | 1 and 0 | 1, 0 | 1, 0 | 1, 0 | search | schematic, extracted detector |
| search capture margin (own row) | at least 1 ns | 2.40 ns | 2.35 ns | 2.43 ns | search | schematic, extracted detector |
| search register errors and marker misses (own rows) | none | 0, 0 | 0, 0 | 0, 0 | search | schematic, extracted detector |
| controller testbench failures | none | 0 | | | logic | RTL |
| loop bench CPU time | 25 minutes (budget) | 28.4 min | 26.4 min | 31.9 min | loop | |

In the mismatch run, half the legs' difference has a sigma of 12.0 ps
against a budget of 8 ps, and half the detector-and-receiver offset 1.75 ps
against 7 ps, so the legs take nearly all of the row's margin. The drawn
detector passes its own sign-off (`signoff run signoff/detector.toml`: DRC
and LVS clean, 659 um²), and its planted layout fault, an n-tap left off
under the VDD rail, is caught by LVS. The crossings of the ranges
(`make crossings`) are in `doc/crossings.rst`, and every row held there.

The controller's own testbench (`logic`, 18 cases in Icarus around a
behavioural round trip, with the reset test) reports no failure. Its planted
fault, a carry calibration that takes one LSB too many off CARRY, is caught
by that bench.

Supply jitter, power, the controller's flow and random jitter have no bench
yet. The loop bench takes 26 to 32 minutes of CPU a corner, over its
25-minute budget and at ff over the specification's 30 minutes, so the
two-run form that the specification allows is still to be built
(`loop_cpu` in `signoff/pending`). The whole `.ci/run` took 54 minutes.

The loop bench's preset sits four codes above the code where the
transistors settle. That code lies 2 and 3 codes below the model's at tt
and ss and 1 code above it at ff (`loop.preset_correction_codes`). The
model holds no difference between the two legs' loads, which is the likely
cause, not yet shown by a run. In the model's relock across a carry the
path is 5 codes at ss and ff instead of 4, because the calibrated CARRY is
one step off there.

The tuning curve and the relock transient at tt are plotted below. Both
plots are made by `scripts/plots.tcl` (`make plots`, which needs gnuplot)
from the same CI run.

![Leg delay against code at tt](doc/tuning_tt_027C_1v80.png)

![Relock at tt](doc/relock_tt_027C_1v80.png)

## 3. Commands

| command | what it does |
|---|---|
| `make demo` | runs the transistor loop bench at the typical corner and prints its figures |
| `make logic` | runs the controller's self-checking testbench |
| `make model` | runs the behavioural loop from reset with the parameters in `model/loop_corner.inc` |
| `make loop-long` | runs the loop bench at tt 80 ns longer than in CI |
| `make layout` | draws the detector cell in Magic from `layout/detector.tcl` (`build/detector/detector.gds`) |
| `make crossings` | runs the line and detector benches at the crossings of the ranges and writes `doc/crossings.rst` |
| `make test` | builds the netlists and the co-simulation image from source, runs the unit tests, the controller smoke runs and the behavioural loop, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` (this is what CI runs) |

The project needs the `signoff` command of this machine. It judges every
figure against the specification's limits. Only a last line of
`SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

The EDA tools (ngspice 45 with its Icarus bridge, xschem, Icarus Verilog,
Yosys, Magic, Netgen, KLayout with its Python module for the layout plot,
the `signoff` command) and the SKY130 kit under `$PDK_ROOT`
come with the machine. `.ci/run` installs the Debian packages that it uses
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
| `benches/` | line, model, loop, mismatch, search and logic benches, the detector bench, and the configurations of the crossing runs |
| `scripts/` | measurement procedures, the crossing table, the layout and datasheet plots |
| `tests/` | unit tests, the controller smoke decks and the planted faults |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | datasheet, design review table, design failure notes and the crossing table |
