# ------------------------------------------------------------------
# flow.test: flow report parsing procedures
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
source [file join $tests_dir .. scripts flow_report.tcl]
set bench [file join $tests_dir .. benches flow.tcl]

# The case folder has the layout of a flow run folder.
set cases [file join $tests_dir cases flow]
set scratch [makeDirectory flow_scratch [file join $tests_dir cases]]
set case_files {
    corners.rpt reports/sky130hd/deskew_ctrl/base/6_corners.rpt
    drc.rpt     reports/sky130hd/deskew_ctrl/base/5_route_drc.rpt
    finish.rpt  reports/sky130hd/deskew_ctrl/base/6_finish.rpt
    run.rpt     reports/sky130hd/deskew_ctrl/base/6_run.rpt
    route.log   logs/sky130hd/deskew_ctrl/base/5_2_route.log
}

proc case_path {folder name} {
    return [file join $folder {*}[file split [dict get $::case_files $name]]]
}

proc case_text {name} {
    return [flow_report::file_text [case_path $::cases $name]]
}

# Runs the bench on FOLDER and returns its exit status and output.
# The bench's own CPU time varies from run to run, so its line is checked
# and then taken out of the output.
proc run_bench {folder} {
    set status [catch {exec tclsh $::bench $folder 2>@1} output]
    if {[regsub -line {\n?^cpu_s = [0-9.]+$} $output "" output] != 1} {
        return [list $status "no single cpu_s line in: $output"]
    }
    return [list $status $output]
}

# Copy of the case folder with the file NAME replaced by TEXT, or removed
# when TEXT is the empty list.
proc altered_cases {name args} {
    set folder [file join $::scratch altered]
    file delete -force $folder
    file copy $::cases $folder
    if {[llength $args] == 0} {
        file delete [case_path $folder $name]
    } else {
        set handle [open [case_path $folder $name] w]
        puts -nonewline $handle [lindex $args 0]
        close $handle
    }
    return $folder
}

# Corner report of two corners, in the order given.
proc corner_report {corners slacks} {
    set lines {}
    foreach corner $corners {
        lassign [dict get $slacks $corner] setup hold
        lappend lines "$corner.setup_slack_ns = $setup" "$corner.hold_slack_ns = $hold"
    }
    lappend lines "unconstrained_endpoints = 0"
    return [join $lines \n]\n
}

# Setup is worst at slow and hold at fast, so each figure comes from its
# own corner.
set mixed {slow {-0.2150 0.3100} fast {1.8420 -0.0140}}

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

test flow-1.1 {corner slacks of the case report} -body {
    flow_report::corner_slacks [case_text corners.rpt] {slow fast}
} -result {slow {-6.5214 0.4817} fast {-1.3360 0.0526}}

test flow-1.2 {worst slack of the case report} -body {
    flow_report::worst [flow_report::corner_slacks [case_text corners.rpt] {slow fast}]
} -result {-6.5214 0.0526}

test flow-1.3 {unconstrained endpoints of the case report} -body {
    flow_report::unconstrained_endpoints [case_text corners.rpt]
} -result 0

test flow-1.4 {DRC violations of the last routing pass} -body {
    flow_report::drc_violations [case_text route.log] [case_text drc.rpt]
} -result 2

test flow-1.5 {antenna violations of the last check} -body {
    flow_report::antenna_violations [case_text route.log]
} -result 1

test flow-1.6 {worst setup slack of the final report} -body {
    flow_report::final_setup_slack [case_text finish.rpt]
} -result -6.52

test flow-1.7 {an empty DRC report with a count of 0 is clean} -body {
    flow_report::drc_violations "\[INFO DRT-0199\]   Number of violations = 0.\n" {}
} -result 0

# ------------------------------------------------------------------
# Corner order
# ------------------------------------------------------------------

test flow-2.1 {worst of two corners, slow first} -body {
    set text [corner_report {slow fast} $mixed]
    flow_report::worst [flow_report::corner_slacks $text {slow fast}]
} -result {-0.2150 -0.0140}

test flow-2.2 {worst of two corners, fast first} -body {
    set text [corner_report {fast slow} $mixed]
    flow_report::worst [flow_report::corner_slacks $text {slow fast}]
} -result {-0.2150 -0.0140}

test flow-2.3 {worst of two corners, the list in the other order} -body {
    set text [corner_report {slow fast} $mixed]
    flow_report::worst [flow_report::corner_slacks $text {fast slow}]
} -result {-0.2150 -0.0140}

# ------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------

test flow-3.1 {a missing report fails} -body {
    flow_report::file_text [file join $cases missing.rpt]
} -returnCodes error -result "report [file join $cases missing.rpt] is missing"

test flow-3.2 {a corner without its hold slack fails} -body {
    set text [string map {"fast.hold_slack_ns = 0.0526\n" ""} [case_text corners.rpt]]
    flow_report::corner_slacks $text {slow fast}
} -returnCodes error -result {fast.hold_slack_ns is printed 0 times, once expected}

test flow-3.3 {a slack that is not a number fails} -body {
    set text [string map {-6.5214 -6.52x4} [case_text corners.rpt]]
    flow_report::corner_slacks $text {slow fast}
} -returnCodes error -result {slow.setup_slack_ns is not a number: -6.52x4}

test flow-3.4 {a NaN slack fails} -body {
    set text [string map {0.4817 NaN} [case_text corners.rpt]]
    flow_report::corner_slacks $text {slow fast}
} -returnCodes error -result {slow.hold_slack_ns is not a number: NaN}

test flow-3.5 {a corner with no timed path fails} -body {
    set text [string map {-1.3360 1000000000000000019884624838656.0000} [case_text corners.rpt]]
    flow_report::corner_slacks $text {slow fast}
} -returnCodes error -result {fast.setup_slack_ns has no timed path: 1000000000000000019884624838656.0000}

test flow-3.6 {a slack printed twice fails} -body {
    set text "[case_text corners.rpt]slow.setup_slack_ns = 1.0\n"
    flow_report::corner_slacks $text {slow fast}
} -returnCodes error -result {slow.setup_slack_ns is printed 2 times, once expected}

test flow-3.7 {a corner that is not listed fails} -body {
    set text "[case_text corners.rpt]typical.setup_slack_ns = 1.0\ntypical.hold_slack_ns = 1.0\n"
    flow_report::corner_slacks $text {slow fast}
} -returnCodes error -result {the corner report has 3 corners, 2 expected}

test flow-3.8 {an empty corner report fails} -body {
    flow_report::corner_slacks {} {slow fast}
} -returnCodes error -result {slow.setup_slack_ns is printed 0 times, once expected}

test flow-3.9 {no corner to take the worst of fails} -body {
    flow_report::worst {}
} -returnCodes error -result {no corner to take the worst of}

test flow-3.10 {a missing unconstrained count fails} -body {
    flow_report::unconstrained_endpoints [string map {unconstrained_endpoints unconstrained} [case_text corners.rpt]]
} -returnCodes error -result {unconstrained_endpoints is printed 0 times, once expected}

test flow-3.11 {a negative unconstrained count fails} -body {
    flow_report::unconstrained_endpoints "unconstrained_endpoints = -1\n"
} -returnCodes error -result {unconstrained_endpoints is not a count: -1}

test flow-3.12 {a routing log without a violation count fails} -body {
    set log [regsub -all -line {^.*DRT-0199.*$} [case_text route.log] {}]
    flow_report::drc_violations $log [case_text drc.rpt]
} -returnCodes error -result {the detailed routing log has no violation count}

test flow-3.13 {a garbled violation count fails} -body {
    set log [string map {"violations = 2." "violations = two."} [case_text route.log]]
    flow_report::drc_violations $log [case_text drc.rpt]
} -returnCodes error -result {the detailed router's violation count is not a number: two}

test flow-3.14 {a DRC report that disagrees with the log fails} -body {
    flow_report::drc_violations [case_text route.log] {}
} -returnCodes error -result {the DRC report lists 0 violations, the log counts 2}

test flow-3.15 {a routing log without an antenna check fails} -body {
    set log [regsub -all -line {^.*ANT-000.*$} [case_text route.log] {}]
    flow_report::antenna_violations $log
} -returnCodes error -result {the detailed routing log has no antenna check}

test flow-3.16 {a final report without its worst slack fails} -body {
    flow_report::final_setup_slack [string map {"worst slack" "slack"} [case_text finish.rpt]]
} -returnCodes error -result {the final report has 0 worst setup slacks, one expected}

test flow-3.17 {a garbled final slack fails} -body {
    flow_report::final_setup_slack [string map {"max -6.52\n" "max INF\n"} [case_text finish.rpt]]
} -returnCodes error -result {the final report's worst setup slack is not a number: INF}

# ------------------------------------------------------------------
# Run time
# ------------------------------------------------------------------

test flow-4.1 {run time of the case report} -body {
    flow_report::run_time [case_text run.rpt]
} -result {2 371.4 512.9}

test flow-4.2 {a run report without its CPU time fails} -body {
    flow_report::run_time [string map {"cpu_s = 512.9\n" ""} [case_text run.rpt]]
} -returnCodes error -result {cpu_s is printed 0 times, once expected}

test flow-4.3 {a run report with no cores fails} -body {
    flow_report::run_time [string map {"cores = 2" "cores = 0"} [case_text run.rpt]]
} -returnCodes error -result {cores is not a count: 0}

test flow-4.4 {a garbled wall time fails} -body {
    flow_report::run_time [string map {371.4 6m11s} [case_text run.rpt]]
} -returnCodes error -result {wall_s is not a number: 6m11s}

# ------------------------------------------------------------------
# Bench on a run folder
# ------------------------------------------------------------------

test flow-5.1 {the bench prints each corner, the worst and the violations} -body {
    run_bench $cases
} -result {0 {setup_slack_slow_ns = -6.5214
hold_slack_slow_ns = 0.4817
setup_slack_fast_ns = -1.3360
hold_slack_fast_ns = 0.0526
drc_violations = 2
antenna_violations = 1
unconstrained_endpoints = 0
setup_slack_ns = -6.5214
hold_slack_ns = 0.0526
violations = 3
flow_cores = 2
flow_wall_s = 371
flow_cpu_s = 513}}

test flow-5.2 {setup worst at fast and hold worst at slow} -body {
    set text [corner_report {fast slow} {slow {0.8120 -0.0310} fast {-0.4400 0.2050}}]
    set folder [altered_cases corners.rpt $text]
    set finish [string map {"max -6.52\n" "max -0.44\n"} [case_text finish.rpt]]
    set handle [open [case_path $folder finish.rpt] w]
    puts -nonewline $handle $finish
    close $handle
    lassign [run_bench $folder] status output
    list $status [regexp -all -inline -line {^(?:setup|hold)_slack_ns = \S+$} $output]
} -result {0 {{setup_slack_ns = -0.4400} {hold_slack_ns = -0.0310}}}

test flow-5.3 {a missing routing log fails the bench} -body {
    run_bench [altered_cases route.log]
} -match glob -result {1 {flow: report */logs/sky130hd/deskew_ctrl/base/5_2_route.log is missing*}}

test flow-5.4 {a missing run report fails the bench} -body {
    run_bench [altered_cases run.rpt]
} -match glob -result {1 {flow: report */reports/sky130hd/deskew_ctrl/base/6_run.rpt is missing*}}

test flow-5.5 {a garbled corner line fails the bench} -body {
    run_bench [altered_cases corners.rpt [string map {0.0526 0.05.26} [case_text corners.rpt]]]
} -match glob -result {1 {flow: fast.hold_slack_ns is not a number: 0.05.26*}}

test flow-5.6 {a corner slack out of step with the final report fails the bench} -body {
    run_bench [altered_cases finish.rpt [string map {"max -6.52\n" "max -3.26\n"} [case_text finish.rpt]]]
} -match glob -result {1 {flow: the corner report's setup slack -6.5214 differs from the final report's -3.26*}}

test flow-5.7 {an empty folder fails the bench} -body {
    set folder [file join $scratch empty]
    file delete -force $folder
    file mkdir $folder
    run_bench $folder
} -match glob -result {1 {flow: report */6_corners.rpt is missing*}}

cleanupTests
