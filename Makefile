# ------------------------------------------------------------------
# Makefile: netlists, co-simulation library, tests and sign-off
# ------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD     := build

LEAVES    := rx bbpd div4 inmux coarse_line tap_mux code_reg fine_load outbuf rail
NETLISTS  := $(LEAVES:%=$(BUILD)/xschem/%.spice)

DETECTOR  := $(BUILD)/detector/detector.spice
LAYOUT    := $(BUILD)/detector/detector.gds

RTL       := rtl/deskew_ctrl.sv rtl/deskew_ctrl_cosim.sv
COSIM     := $(BUILD)/rtl/deskew_ctrl_cosim.vvp

ROUTED    := $(BUILD)/flow/results/sky130hd/deskew_ctrl/base/6_final.odb
FLOW_CORES ?= 2

CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout rtl flow logic unit smoke model signoff test demo loop-long crossings sweep stepped plots clean

all: netlists layout rtl

# ------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs a HOME/.xschem folder and memory undo to netlist reliably
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# ------------------------------------------------------------------
# Detector cell
# ------------------------------------------------------------------

netlists: $(DETECTOR)

# schematic of the drawn cell: its leaves, then the SPICE level
$(DETECTOR): $(BUILD)/xschem/rx.spice $(BUILD)/xschem/bbpd.spice spice/detector.spice
	@mkdir -p $(@D)
	{ echo "* detector.spice: written by make from rx, bbpd and spice/detector.spice"; cat $^; } > $@

layout: $(LAYOUT)

$(LAYOUT): layout/detector.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(CURDIR)/layout/detector.tcl > magic.log 2>&1 < /dev/null || { tail -20 magic.log; exit 1; }
	@test -s $@

# ------------------------------------------------------------------
# Controller co-simulation image
# ------------------------------------------------------------------

rtl: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s deskew_ctrl_cosim $(RTL)

# ------------------------------------------------------------------
# Routed controller
# ------------------------------------------------------------------

# The flow bench reads its reports and the power bench its netlist.
flow: $(ROUTED)

$(ROUTED): rtl/deskew_ctrl.sv flow/run.tcl flow/config.mk flow/constraint.sdc
	FLOW_CORES=$(FLOW_CORES) tclsh flow/run.tcl

# self-checking controller bench around a behavioural round trip
logic:
	tclsh benches/logic.tcl

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

unit: all
	tclsh tests/all.tcl

# controller against a stand-in loop, from reset and from a preset
smoke: rtl
	ngspice -b tests/cases/ctrl_smoke/ctrl_smoke.sp > $(BUILD)/ctrl_smoke.log 2>&1 || { tail -20 $(BUILD)/ctrl_smoke.log; exit 1; }
	@grep -E '^[a-z_]+ = ' $(BUILD)/ctrl_smoke.log
	ngspice -b tests/cases/ctrl_smoke/ctrl_relock.sp > $(BUILD)/ctrl_relock.log 2>&1 || { tail -20 $(BUILD)/ctrl_relock.log; exit 1; }
	@grep -E '^[a-z_]+ = ' $(BUILD)/ctrl_relock.log

# behavioural loop from reset with the typical-corner parameters in model/
model: rtl
	@mkdir -p $(BUILD)/model
	cd $(BUILD)/model && ngspice -b $(CURDIR)/model/loop_model.cir > loop_model.log 2>&1 || { tail -20 loop_model.log; exit 1; }
	tclsh model/lock_report.tcl $(BUILD)/model/loop_model.txt > $(BUILD)/model/lock_report.txt
	@cat $(BUILD)/model/lock_report.txt
	@grep -q '^locked = 1' $(BUILD)/model/lock_report.txt

signoff: all flow
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: all unit smoke model signoff plots
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# The bench's log is followed while it runs, which takes about half an hour.
DEMO_LOG := $(BUILD)/demo/spec/loop/tt_027C_1v80/command.log
demo: all
	@echo "demo: transistor loop at tt_027C_1v80, about 30 minutes"
	@signoff sim signoff/deskew.toml loop --corner tt_027C_1v80 --out $(BUILD)/demo > $(BUILD)/demo.log 2>&1 & \
	  sim=$$!; tail --pid=$$sim -F $(DEMO_LOG) 2>/dev/null; wait $$sim; status=$$?; \
	  cat $(BUILD)/demo.log; exit $$status

# the same relock at tt run 80 ns longer, to show that the stop changes
# no figure
loop-long: all
	LOOP_UPDATES_AFTER=16 signoff sim signoff/deskew.toml loop --corner tt_027C_1v80

# each block's shortest bench once at the crossings of the ranges; a
# bench that fails there is kept in the table, which is written beside
# the runs first because it names the commit only while no tracked file
# differs from it
CROSSINGS := ss_n40C_1v71,ff_125C_1v71,ss_125C_1v71_rc_low,ff_n40C_1v89_rc_high

crossings: all
	@mkdir -p $(BUILD)/crossings
	-signoff sim benches/crossings/deskew.toml line --corner $(CROSSINGS) \
	  --out $(BUILD)/crossings/deskew > $(BUILD)/crossings/deskew.log 2>&1
	-signoff sim benches/crossings/detector.toml detector --corner $(CROSSINGS) \
	  --out $(BUILD)/crossings/detector > $(BUILD)/crossings/detector.log 2>&1
	tclsh scripts/crossings.tcl $(BUILD)/crossings $(CROSSINGS) > $(BUILD)/crossings/crossings.rst
	mv $(BUILD)/crossings/crossings.rst doc/crossings.rst

# the code steps of one leg launched across its loading edge, at each
# sign-off corner; kept out of CI for its length, 9 to 11 minutes of CPU a
# corner (make sweep on commit b617338)
SWEEP_CORNERS := tt_027C_1v80,ss_125C_1v71,ff_n40C_1v89

sweep: all
	@mkdir -p $(BUILD)/sweep
	-signoff sim benches/sweep/deskew.toml line_sweep --corner $(SWEEP_CORNERS) \
	  --out $(BUILD)/sweep/deskew > $(BUILD)/sweep/deskew.log 2>&1
	tclsh scripts/crossings.tcl $(BUILD)/sweep $(SWEEP_CORNERS) sweep > $(BUILD)/sweep/code_sweep.rst
	mv $(BUILD)/sweep/code_sweep.rst doc/code_sweep.rst

# the short stepped run of the fine code against the whole leg at each
# sign-off corner, recorded once for every change of the leg; about 15
# minutes of CPU a corner
stepped: all
	@mkdir -p $(BUILD)/stepped
	-signoff sim benches/stepped/deskew.toml line_compare --corner $(SWEEP_CORNERS) \
	  --out $(BUILD)/stepped/deskew > $(BUILD)/stepped/deskew.log 2>&1
	tclsh scripts/crossings.tcl $(BUILD)/stepped $(SWEEP_CORNERS) stepped > $(BUILD)/stepped/short_deck.rst
	mv $(BUILD)/stepped/short_deck.rst doc/short_deck.rst

clean:
	rm -rf $(BUILD)

# datasheet plots and characteristics from the last sign-off run
SIGNOFF_RUN := $(BUILD)/signoff/deskew/spec
# The table goes first, because it names the commit only while no
# tracked file differs from it.
plots:
	$(PYTHON_EXE) scripts/characteristics.py signoff/deskew.toml $(SIGNOFF_RUN)/values.csv \
	  signoff/detector.toml $(BUILD)/signoff/detector/spec/values.csv > $(BUILD)/characteristics.rst
	tclsh scripts/plots.tcl $(SIGNOFF_RUN)/line/tt_027C_1v80/leg_table.txt \
	  $(SIGNOFF_RUN)/loop/tt_027C_1v80/loop.txt $(SIGNOFF_RUN)/noise/tt_027C_1v80/noise_table.txt \
	  tt_027C_1v80 doc
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT) doc/detector_layout.png
	mv $(BUILD)/characteristics.rst doc/characteristics.rst
