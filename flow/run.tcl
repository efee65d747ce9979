# ------------------------------------------------------------------
# run.tcl: controller from RTL to routed layout in ORFS
# ------------------------------------------------------------------

set root      [file normalize [file join [file dirname [info script]] ..]]
set work      [file join $root build flow]
set config    [file join $root flow config.mk]
set flow_home /opt/orfs/flow
if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
    set flow_home $env(FLOW_HOME)
}
set cores 2
if {[info exists env(FLOW_CORES)] && $env(FLOW_CORES) ne ""} {
    set cores $env(FLOW_CORES)
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![string is integer -strict $cores] || $cores < 1} {
    fail "FLOW_CORES must be a positive whole number, not '$cores'"
}

# Runs one make target of the stock flow with its output in LOG. The tail
# of the log is shown when it fails.
proc flow_make {log args} {
    global flow_home config work cores
    set command [list make -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$cores {*}$args]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        set handle [open $log]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-30 end] \n]
        fail "make [lindex $args end] failed, see $log"
    }
}

proc write_script {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

source [file join $root benches common.tcl]

set wall_start [clock milliseconds]
set cpu_start  [bench::cpu_seconds]

# ------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------

# Yosys's ABC puts its scratch files in TMPDIR. KLayout writes its settings
# under HOME, which therefore points into the run folder.
set env(TMPDIR) /tmp
set env(HOME)   [file join $work home]

file delete -force $work
file mkdir $env(HOME)

# ------------------------------------------------------------------
# Pin access
# ------------------------------------------------------------------

# Global routing finds the pin access points and keeps them in the
# database, so the first detailed routing takes them as they are. The stock
# script routes again after each antenna repair, and those runs find the
# access points afresh because the new diodes have none (the router aborts
# on such a cell). One access point is asked of each pin instead of three,
# which cut pin access from 195 s to 47 s of CPU while the detailed router
# started from 888 violations instead of 825 (flow run 2). Both routing
# steps run on one thread, which costs less CPU time than two on a design
# this small. With one thread and this pin access, detailed routing took
# 219 s of CPU instead of 496 s (flow run 2).
set env(PRE_GLOBAL_ROUTE_TCL) [file join $work global_access.tcl]
write_script $env(PRE_GLOBAL_ROUTE_TCL) {
set_thread_count 1
rename pin_access stock_pin_access
proc pin_access {args} {
    stock_pin_access {*}$args -min_access_points 1
}

# The first global route must end without overflow. The incremental ones
# after each repair may leave a few edges over capacity, which the
# detailed router clears, because the stock script stops at any overflow
# there (GRT-0116 after the setup and hold repair, working tree of
# 2026-12-21).
rename global_route stock_global_route
proc global_route {args} {
    if {[lsearch -exact $args -end_incremental] >= 0} {
        lappend args -allow_congestion
    }
    stock_global_route {*}$args
}
}

set env(PRE_DETAIL_ROUTE_TCL) [file join $work route_access.tcl]
write_script $env(PRE_DETAIL_ROUTE_TCL) {
set_thread_count 1
rename detailed_route stock_detailed_route
proc detailed_route {args} {
    rename detailed_route {}
    rename stock_detailed_route detailed_route
    detailed_route {*}$args -no_pin_access
}
}

# ------------------------------------------------------------------
# Global routing layers
# ------------------------------------------------------------------

# The platform's script takes 20% off every layer's capacity. With that,
# global routing put about half of the wire on met1, between the cells'
# pins and rails, and the detailed router started from about 1,600
# violations. With 80% off met1 it carried about a quarter of the wire
# and the router started from about 800 (working-tree runs, 30% core).
set env(FASTROUTE_TCL) [file join $work fastroute.tcl]
write_script $env(FASTROUTE_TCL) {
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.8
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

# ------------------------------------------------------------------
# Synthesis to routed layout
# ------------------------------------------------------------------

# The flow's make lvs fails as installed, so the detailed router's own DRC
# and check_antennas stand as the layout checks.
flow_make [file join $work flow.log] all

# ------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------

# The flow's final report gives only the worst slack over its two corners.
# This session reloads the final layout with its extracted parasitics and
# writes the slack of each, the setup checks and the unconstrained
# endpoints. OpenSTA then times the two hot corners on the routed netlist
# and the same parasitics, one Liberty at a time.
set results [file join $work results sky130hd deskew_ctrl base]
set corner_report [file join $work reports sky130hd deskew_ctrl base 6_corners.rpt]

set corner_procs [file join $work corner_slack.tcl]
write_script $corner_procs {
# worst setup slack of some paths in one scene, or none when none is timed
proc worst_setup {scene args} {
    set worst {}
    foreach path [find_timing_paths {*}$args -scenes $scene -path_delay max -group_path_count 1] {
        set slack [get_property $path slack]
        if {$worst eq {} || $slack < $worst} { set worst $slack }
    }
    if {$worst eq {}} { return none }
    return [format %.4f $worst]
}

proc write_corner {report corner scene} {
    foreach {name min_max} {setup_slack_ns max hold_slack_ns min} {
        set slack [sta::worst_slack_scene [sta::find_scene $scene] $min_max]
        puts $report [format "%s.%s = %.4f" $corner $name [sta::time_sta_ui $slack]]
    }
    set code_bus [get_ports {coarse_sel[*] fine[*] search}]
    puts $report "$corner.up_setup_slack_ns = [worst_setup $scene -from [get_ports up]]"
    puts $report "$corner.code_bus_slack_ns = [worst_setup $scene -to $code_bus]"
}
}

set corners_script [file join $work corners.tcl]
write_script $corners_script {
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
source $::env(CORNER_PROCS)

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach scene $::env(CORNERS) {
    set liberty $::env([string toupper $scene]_LIB_FILES)
    if {![regexp {sky130_fd_sc_hd__([a-z]+_n?[0-9]+C_[0-9]v[0-9]+)\.lib$} $liberty -> corner]} {
        error "no corner name in the Liberty file $liberty"
    }
    write_corner $report $corner $scene
}

# setup checks
# Each check prints nothing when clean and otherwise a count first.
foreach check {no_input_delay no_output_delay no_clock multiple_clock loops generated_clocks} {
    sta::redirect_string_begin
    check_setup -verbose -$check
    set text [sta::redirect_string_end]
    set count 0
    if {[string trim $text] ne "" && ![regexp {There (?:is|are) ([0-9]+) } $text -> count]} {
        error "check_setup -$check printed no count: $text"
    }
    puts $report "check_setup.$check = $count"
}

# unconstrained endpoints
# The first flop of a synchroniser has no timed path by design. An
# endpoint is left out of the count only when every startpoint behind it
# is one of the asynchronous inputs, which are false paths in the SDC.
set asynchronous_inputs {rst_n standby}
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints
set text [sta::redirect_string_end]
set unconstrained 0
set waived 0
if {[string trim $text] ne ""} {
    if {![regexp {There (?:is|are) ([0-9]+) unconstrained endpoints?} $text -> listed]} {
        error "check_setup printed no count of unconstrained endpoints: $text"
    }
    set names [lrange [split [string trim $text] \n] 1 end]
    if {[llength $names] != $listed} {
        error "check_setup counts $listed unconstrained endpoints and lists [llength $names]"
    }
    foreach name $names {
        set pin [sta::find_pin [string trim $name]]
        if {$pin eq "NULL" || $pin eq ""} {
            error "unconstrained endpoint [string trim $name] not found"
        }
        set starts [lmap start [get_fanin -to $pin -startpoints_only] {get_full_name $start}]
        set others [llength [lmap start $starts {
            if {[lsearch -exact $asynchronous_inputs $start] >= 0} continue
            set start
        }]]
        if {[llength $starts] > 0 && $others == 0} {
            incr waived
        } else {
            incr unconstrained
        }
    }
}
puts $report "unconstrained_endpoints = $unconstrained"
puts $report "synchroniser_inputs = $waived"
close $report

# netlist of the extraction
# The flow's 6_final.v leaves out the antenna diodes with the other
# physical-only cells, yet the SPEF names their pins. This netlist keeps
# the diodes, which have a Liberty model, so that it matches the SPEF.
set removed {}
foreach name [find_physical_only_masters] {
    if {[[[ord::get_db] findMaster $name] getType] ne "CORE_ANTENNACELL"} {
        lappend removed $name
    }
}
write_verilog -remove_cells $removed $::env(RESULTS_DIR)/6_final_extracted.v

# worst paths for the reader
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
}

set env(CORNER_PROCS) $corner_procs
flow_make [file join $work corners.log] run RUN_SCRIPT=$corners_script RUN_LOG_NAME_STEM=6_corners

# hot corners
set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
}
set liberty_dir [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]
set sta [auto_execok sta]
if {$sta eq ""} {
    fail "OpenSTA (sta) is not on the PATH"
}

set hot_script [file join $work hot_corner.tcl]
write_script $hot_script {
read_liberty $::env(CORNER_LIBERTY)
read_verilog $::env(CORNER_RESULTS)/6_final_extracted.v
link_design deskew_ctrl
read_sdc $::env(CORNER_RESULTS)/6_final.sdc
read_spef $::env(CORNER_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
source $::env(CORNER_PROCS)

set report [open $::env(CORNER_REPORT) a]
write_corner $report $::env(CORNER_NAME) [lindex [sta::scenes] 0]
close $report

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
}

set env(CORNER_RESULTS) $results
set env(CORNER_REPORT)  $corner_report
foreach corner {ss_100C_1v60 ff_100C_1v95} {
    set env(CORNER_NAME)     $corner
    set env(CORNER_LIBERTY)  [file join $liberty_dir sky130_fd_sc_hd__$corner.lib]
    set log [file join $work logs sky130hd deskew_ctrl base 6_corner_$corner.log]
    if {[catch {exec {*}$sta -no_splash -exit $hot_script > $log 2>@1} message]} {
        fail "OpenSTA failed at $corner, see $log"
    }
}

# ------------------------------------------------------------------
# Run time
# ------------------------------------------------------------------

set wall [expr {([clock milliseconds] - $wall_start) / 1000.0}]
set cpu  [expr {[bench::cpu_seconds] - $cpu_start}]
set handle [open [file join $work reports sky130hd deskew_ctrl base 6_run.rpt] w]
puts $handle "cores = $cores"
puts $handle [format "wall_s = %.1f" $wall]
puts $handle [format "cpu_s = %.1f" $cpu]
close $handle
puts [format "flow: %.0f s wall, %.0f s CPU on %d cores" $wall $cpu $cores]
