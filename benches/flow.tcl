# ------------------------------------------------------------------
# flow.tcl: controller's routed slack and layout violations
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $bench::root scripts flow_report.tcl]

# The flow repairs and reports its two cold corners, and the hot ones are
# timed after routing.
set flow_corners {ss_n40C_1v60 ff_n40C_1v95}
set corners      {ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95}
set setup_checks {no_input_delay no_output_delay no_clock multiple_clock loops generated_clocks}

# The CPU time is printed on every way out, so that CI can account for
# a failed run too.
proc fail {message} {
    puts stderr "flow: $message"
    bench::figure cpu_s [bench::cpu_seconds] %.1f
    exit 1
}

# The routed controller is a build product (make runs flow/run.tcl). The
# bench only reads that run's reports, from the folder given as its one
# argument or else from build/flow.
if {[llength $argv] > 1} {
    fail "usage: tclsh benches/flow.tcl ?FLOW_FOLDER?"
}
set work [file join $bench::root build flow]
if {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
}
set reports [file join $work reports sky130hd deskew_ctrl base]
set logs    [file join $work logs sky130hd deskew_ctrl base]

# Worst setup slack of the paths named by FIGURE over the corners. A corner
# that times no such path prints "none", which fails.
proc port_slack {text figure corners} {
    set values {}
    foreach corner $corners {
        set name $corner.$figure
        set found [regexp -all -inline -line -- "^[string map {. \\.} $name] = none\\s*$" $text]
        if {[llength $found] > 0} {
            error "$name has no timed path"
        }
        set slack [flow_report::value $text $name]
        if {abs($slack) >= 1e6} {
            error "$name has no timed path: $slack"
        }
        lappend values $slack
    }
    return [tcl::mathfunc::min {*}$values]
}

# Warnings of check_setup, each printed as a count.
proc setup_warnings {text checks} {
    set total 0
    foreach check $checks {
        set count [flow_report::value $text check_setup.$check]
        if {![string is integer -strict $count] || $count < 0} {
            error "check_setup.$check is not a count: $count"
        }
        incr total $count
    }
    return $total
}

# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------

if {[catch {
    set corner_report [flow_report::file_text [file join $reports 6_corners.rpt]]
    set slacks [flow_report::corner_slacks $corner_report $corners]
    lassign [flow_report::worst $slacks] setup hold
    set up_slack [port_slack $corner_report up_setup_slack_ns $corners]
    set code_slack [port_slack $corner_report code_bus_slack_ns $corners]
    set unconstrained [flow_report::unconstrained_endpoints $corner_report]
    set warnings [setup_warnings $corner_report $setup_checks]

    set route_log [flow_report::file_text [file join $logs 5_2_route.log]]
    set drc_report [flow_report::file_text [file join $reports 5_route_drc.rpt]]
    set drc [flow_report::drc_violations $route_log $drc_report]
    set antenna [flow_report::antenna_violations $route_log]

    # the flow's corners must agree with its own worst slack, to its two decimals
    set flow_setup [tcl::mathfunc::min {*}[lmap corner $flow_corners {
        lindex [dict get $slacks $corner] 0
    }]]
    set final [flow_report::final_setup_slack \
        [flow_report::file_text [file join $reports 6_finish.rpt]]]
    if {abs($final - $flow_setup) > 0.006} {
        error "the corner report's setup slack $flow_setup differs from the final report's $final"
    }

    lassign [flow_report::run_time [flow_report::file_text [file join $reports 6_run.rpt]]] \
        cores wall cpu
} message]} {
    fail $message
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

dict for {corner pair} $slacks {
    bench::figure setup_slack_${corner}_ns [lindex $pair 0] %.4f
    bench::figure hold_slack_${corner}_ns [lindex $pair 1] %.4f
}
bench::figure drc_violations $drc %d
bench::figure antenna_violations $antenna %d
bench::figure unconstrained_endpoints $unconstrained %d
bench::figure setup_warnings $warnings %d

bench::figure setup_slack_ns $setup %.4f
bench::figure hold_slack_ns $hold %.4f
bench::figure up_setup_slack_ns $up_slack %.4f
bench::figure code_bus_slack_ns $code_slack %.4f
bench::figure violations [expr {$drc + $antenna + $unconstrained + $warnings}] %d

bench::figure flow_cores $cores %d
bench::figure flow_wall_s $wall %.0f
bench::figure flow_cpu_s $cpu %.0f
bench::figure cpu_s [bench::cpu_seconds] %.1f
