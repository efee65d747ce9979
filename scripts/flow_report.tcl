# ------------------------------------------------------------------
# flow_report.tcl: figures from the ORFS reports and logs
# ------------------------------------------------------------------

namespace eval flow_report {}

# Whole text of a report, which must exist (a clean DRC report is empty).
proc flow_report::file_text {path} {
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return $text
}

# The single number printed as `name = number` in text.
proc flow_report::value {text name} {
    set pattern "^[string map {. \\.} $name] = (\\S+)\\s*$"
    set found [regexp -all -inline -line -- $pattern $text]
    if {[llength $found] != 2} {
        error "$name is printed [expr {[llength $found] / 2}] times, once expected"
    }
    set number [lindex $found 1]
    if {![flow_report::finite $number]} {
        error "$name is not a number: $number"
    }
    return $number
}

# A plain decimal number. Tcl's own test also takes Inf and NaN.
proc flow_report::finite {number} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $number]
}

# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------

# Setup and hold slack of each corner in the run's corner report, as a
# dict of corner to {setup hold}.
proc flow_report::corner_slacks {text corners} {
    set result {}
    foreach corner $corners {
        set pair {}
        foreach name {setup_slack_ns hold_slack_ns} {
            set slack [flow_report::value $text $corner.$name]
            # OpenSTA reports a check with no timed path as a slack of 1e30
            if {abs($slack) >= 1e6} {
                error "$corner.$name has no timed path: $slack"
            }
            lappend pair $slack
        }
        dict set result $corner $pair
    }
    # a corner that the list does not know is a report out of step with it
    set printed [llength [regexp -all -inline -line -- {^\S+\.setup_slack_ns = } $text]]
    if {$printed != [llength $corners]} {
        error "the corner report has $printed corners, [llength $corners] expected"
    }
    return $result
}

# Worst setup and hold slack over the corners, as {setup hold}.
proc flow_report::worst {slacks} {
    if {[dict size $slacks] == 0} {
        error "no corner to take the worst of"
    }
    set setups {}
    set holds {}
    dict for {corner pair} $slacks {
        lappend setups [lindex $pair 0]
        lappend holds [lindex $pair 1]
    }
    return [list [tcl::mathfunc::min {*}$setups] [tcl::mathfunc::min {*}$holds]]
}

# The worst setup slack of the flow's own final report, over all corners.
proc flow_report::final_setup_slack {text} {
    set found [regexp -all -inline -line -- {^worst slack max (\S+)\s*$} $text]
    if {[llength $found] != 2} {
        error "the final report has [expr {[llength $found] / 2}] worst setup slacks, one expected"
    }
    set number [lindex $found 1]
    if {![flow_report::finite $number]} {
        error "the final report's worst setup slack is not a number: $number"
    }
    return $number
}

# ------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------

# DRC violations left by the detailed router: the count of its last pass
# in the log, which must agree with the markers in its DRC report.
proc flow_report::drc_violations {log report} {
    set found [regexp -all -inline -line -- {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.?\s*$} $log]
    if {[llength $found] == 0} {
        error "the detailed routing log has no violation count"
    }
    set count [string trimright [lindex $found end] .]
    if {![string is integer -strict $count]} {
        error "the detailed router's violation count is not a number: $count"
    }
    set markers [llength [regexp -all -inline -line -- {^\s*violation type:} $report]]
    if {$markers != $count} {
        error "the DRC report lists $markers violations, the log counts $count"
    }
    return $count
}

# Antenna violations (nets) of the last check_antennas in the log.
proc flow_report::antenna_violations {log} {
    set found [regexp -all -inline -line -- {\[INFO ANT-0002\] Found (\S+) net violations\.?\s*$} $log]
    if {[llength $found] == 0} {
        error "the detailed routing log has no antenna check"
    }
    set count [lindex $found end]
    if {![string is integer -strict $count]} {
        error "the antenna violation count is not a number: $count"
    }
    return $count
}

# Unconstrained endpoints in the run's corner report.
proc flow_report::unconstrained_endpoints {text} {
    set count [flow_report::value $text unconstrained_endpoints]
    if {![string is integer -strict $count] || $count < 0} {
        error "unconstrained_endpoints is not a count: $count"
    }
    return $count
}

# ------------------------------------------------------------------
# Run time
# ------------------------------------------------------------------

# Cores, wall time and CPU time of the flow run, as {cores wall cpu}.
proc flow_report::run_time {text} {
    set cores [flow_report::value $text cores]
    if {![string is integer -strict $cores] || $cores < 1} {
        error "cores is not a count: $cores"
    }
    set result [list $cores]
    foreach name {wall_s cpu_s} {
        set seconds [flow_report::value $text $name]
        if {$seconds <= 0} {
            error "$name is not a positive time: $seconds"
        }
        lappend result $seconds
    }
    return $result
}
