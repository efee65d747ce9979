# ------------------------------------------------------------------
# config.mk: controller in the stock ORFS flow
# ------------------------------------------------------------------

export DESIGN_NAME                        =  deskew_ctrl
export PLATFORM                           =  sky130hd

export VERILOG_FILES                      =  $(DESIGN_DIR)/../rtl/deskew_ctrl.sv
export SDC_FILE                           =  $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND                 =  slang

# Timing corners
# The kit has no Liberty at 1.71 V, so the slow corner takes ss at 1.60 V.
# The flow repairs at both cold corners. At 1.60 V about a third of the
# kit's arcs are slower hot while its clock buffers are faster, so run.tcl
# also times ss_100C_1v60 and ff_100C_1v95 on the routed layout.
PDK_ROOT                                  ?= /opt/pdk
SKY130HD_LIB                              =  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS                            =  slow fast
export SLOW_LIB_FILES                     =  $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES                     =  $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Adders stay as gates. The kit's full adder takes over 1 ns in the slow
# corner's Liberty, and its pin access slows the router.
export ADDER_MAP_FILE                     :=

# Floorplan and placement
# Space beside each cell eases pin access on met1. Without it the detailed
# router started from about 2,500 violations, most of them met1 shorts
# (working-tree run with a 35% core).
export CORE_UTILIZATION                   =  30
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT =  2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT =  1

# The padded cells fill about 57% of the core, so the density is set at
# 0.60 and the placer spreads them over all of it. At 0.70 the detailed
# router needed about 60% more CPU time and hold slack fell to 0.082 ns
# (working-tree flow runs of 2026-12-21).
export PLACE_DENSITY                      =  0.60

# Ports
# Inputs get a buffer each. Outputs get none, because a buffer would cost
# the code bus about 0.3 ns at the slow corner. The SDC's driving cell and
# load stand for the cells outside.
export BUFFER_PORTS_ARGS                  =  -inputs

# Repair
export HOLD_SLACK_MARGIN                  =  0.05
