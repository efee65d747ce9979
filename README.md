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
and whether it comes from the model, the schematic (transistors from the
xschem netlists with estimated wire loads) or an extracted layout. No block
is drawn yet. Rows not yet met or not yet built are in `signoff/pending`.

The figures below come from one `.ci/run` on a clean clone of commit decf2c7
(`signoff run signoff/deskew.toml`, 2026-12-20), all on the schematic: kit
transistors from the xschem netlists with junction areas and estimated wire
loads. The line bench measures one leg with its real source and load, and
the loop bench runs the whole loop on transistors with the controller
co-simulated, from standby four fine steps off lock.

| row | limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | bench | source |
|---|---|---|---|---|---|---|
| leg delay, minimum code | at most 4.25 ns | 1.27 ns | 1.72 ns | 0.96 ns | line | schematic |
| leg delay, maximum code | at least 5.75 ns | 10.16 ns | 13.56 ns | 8.03 ns | line | schematic |
| fine range | at least 1.2 coarse steps (own row 2.3) | 2.70 | 2.35 | 2.81 | line | schematic |
| lock | reaches and holds lock | locked (1) | locked (1) | locked (1) | loop | schematic |
| midpoint skew, mean at lock | within ±25 ps | -8.2 ps | -8.2 ps | -0.8 ps | loop | schematic |
| relock from a four-step error | at most 40 cycles | 26 | 31 | 13 | loop | schematic |
| dither at the midpoint | at most 30 ps pp | 12.4 ps | 16.0 ps | 13.7 ps | loop | schematic |
| decision latency | one update | 1 | 1 | 1 | loop | schematic |
| loop bench CPU time | 25 minutes (budget) | 36.9 min | 35.1 min | 44.3 min | loop | |

The behavioural loop (`make model`) locks from reset in 1.20 us at tt. Its
leg delays are the architecture's first-cut estimates, not tables fitted to
the line bench, so it does not yet stand for the lock-time row. Supply
jitter, mismatch skew, power, lock time, model agreement, the controller's
bench and flow, and random jitter have no bench yet.

The tuning curve and the relock transient at tt are plotted below. Both
plots are made by `scripts/plots.tcl` (`make plots`) from that run.

![Leg delay against code at tt](doc/tuning_tt_027C_1v80.png)

![Relock at tt](doc/relock_tt_027C_1v80.png)

## 3. Commands

| command | what it does |
|---|---|
| `make demo` | runs the transistor loop bench at the typical corner and prints its figures |
| `make test` | builds the netlists and the co-simulation image from source, runs the unit tests, the controller smoke runs and the behavioural loop, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` (this is what CI runs) |

The project needs the `signoff` command of this machine. It judges every
figure against the specification's limits. Only a last line of
`SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

The EDA tools (ngspice 45 with its Icarus bridge, xschem, Icarus Verilog,
Yosys, Magic, the `signoff` command) and the SKY130 kit under `$PDK_ROOT`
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
loop that dithers over one or two steps.

## 5. Files

| path | contents |
|---|---|
| `xschem/` | leaf schematics (rx, bbpd, div4, inmux, coarse_line, tap_mux, code_reg, fine_load, outbuf, rail) |
| `spice/` | SPICE levels: route, leg and the deskew top |
| `rtl/` | controller and its co-simulation wrapper |
| `model/` | behavioural loop with the co-simulated controller |
| `benches/` | line and loop benches |
| `scripts/` | measurement procedures |
| `tests/` | unit tests and the controller smoke decks |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | datasheet, design review table and design failure notes |
