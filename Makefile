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

CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout rtl logic unit smoke model signoff test demo loop-long crossings plots clean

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

signoff: all
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: all unit smoke model signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

demo: all
	signoff sim signoff/deskew.toml loop --corner tt_027C_1v80

# the same relock at tt run 80 ns longer, to show that the stop changes
# no figure
loop-long: all
	LOOP_UPDATES_AFTER=18 signoff sim signoff/deskew.toml loop --corner tt_027C_1v80

# each block's shortest bench once at the crossings of the ranges; a
# bench that fails there is kept in the table
CROSSINGS := ss_n40C_1v71,ff_125C_1v71,ss_125C_1v71_rc_low,ff_n40C_1v89_rc_high

crossings: all
	@mkdir -p $(BUILD)/crossings
	-signoff sim benches/crossings/deskew.toml line --corner $(CROSSINGS) \
	  --out $(BUILD)/crossings/deskew > $(BUILD)/crossings/deskew.log 2>&1
	-signoff sim benches/crossings/detector.toml detector --corner $(CROSSINGS) \
	  --out $(BUILD)/crossings/detector > $(BUILD)/crossings/detector.log 2>&1
	tclsh scripts/crossings.tcl $(BUILD)/crossings $(CROSSINGS) > doc/crossings.rst

clean:
	rm -rf $(BUILD)

# datasheet plots from the last sign-off run at the typical corner
plots:
	tclsh scripts/plots.tcl $(BUILD)/signoff/deskew/spec/line/tt_027C_1v80/leg_table.txt \
	  $(BUILD)/signoff/deskew/spec/loop/tt_027C_1v80/loop.txt tt_027C_1v80 doc
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT) doc/detector_layout.png
