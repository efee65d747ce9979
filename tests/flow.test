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

set corners {ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95}
set setup_checks {no_input_delay no_output_delay no_clock multiple_clock loops generated_clocks}

# Corner report in the order given, each corner with its setup, hold, UP
# and code-bus slack.
proc corner_report {corners slacks} {
    set lines {}
    foreach corner $corners {
        lassign [dict get $slacks $corner] setup hold up code
        lappend lines "$corner.setup_slack_ns = $setup" "$corner.hold_slack_ns = $hold" \
            "$corner.up_setup_slack_ns = $up" "$corner.code_bus_slack_ns = $code"
    }
    foreach check $::setup_checks {
        lappend lines "check_setup.$check = 0"
    }
    lappend lines "unconstrained_endpoints = 0" "synchroniser_inputs = 1"
    return [join $lines \n]\n
}

# Copy of the case folder with its corner report replaced by TEXT and the
# final report's worst slack set to FINAL.
proc corner_cases {text final} {
    set folder [altered_cases corners.rpt $text]
    set finish [string map [list "max -6.52\n" "max $final\n"] [case_text finish.rpt]]
    set handle [open [case_path $folder finish.rpt] w]
    puts -nonewline $handle $finish
    close $handle
    return $folder
}

proc figures {output pattern} {
    return [regexp -all -inline -line "^(?:$pattern) = \\S+$" $output]
}

# Setup is worst at ss and hot, hold at ff and cold, UP at ss and cold and
# the code bus at ss and hot, so each figure comes from a corner of its own.
set mixed {
    ss_n40C_1v60 {-0.2150 0.3100 0.0620 0.4400}
    ss_100C_1v60 {-0.2410 0.4200 0.1150 0.1670}
    ff_n40C_1v95 {1.8420 -0.0140 0.7460 1.2180}
    ff_100C_1v95 {1.7900 0.0120 0.7290 1.2010}
}

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

test flow-1.1 {corner slacks of the case report} -body {
    flow_report::corner_slacks [case_text corners.rpt] $corners
} -result {ss_n40C_1v60 {-6.5214 0.4817} ss_100C_1v60 {-6.6020 0.5102} ff_n40C_1v95 {-1.3360 0.0526} ff_100C_1v95 {-1.2904 0.0498}}

test flow-1.2 {worst slack of the case report} -body {
    flow_report::worst [flow_report::corner_slacks [case_text corners.rpt] $corners]
} -result {-6.6020 0.0498}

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

test flow-2.1 {worst of four corners, ss first} -body {
    set text [corner_report $corners $mixed]
    flow_report::worst [flow_report::corner_slacks $text $corners]
} -result {-0.2410 -0.0140}

test flow-2.2 {worst of four corners, ff first} -body {
    set text [corner_report [lreverse $corners] $mixed]
    flow_report::worst [flow_report::corner_slacks $text $corners]
} -result {-0.2410 -0.0140}

test flow-2.3 {worst of four corners, the list in the other order} -body {
    set text [corner_report $corners $mixed]
    flow_report::worst [flow_report::corner_slacks $text [lreverse $corners]]
} -result {-0.2410 -0.0140}

test flow-2.4 {bench picks each worst from its own corner, ss first} -body {
    lassign [run_bench [corner_cases [corner_report $corners $mixed] -0.22]] status output
    list $status [figures $output {setup_slack_ns|hold_slack_ns|up_setup_slack_ns|code_bus_slack_ns}]
} -result {0 {{setup_slack_ns = -0.2410} {hold_slack_ns = -0.0140} {up_setup_slack_ns = 0.0620} {code_bus_slack_ns = 0.1670}}}

test flow-2.5 {bench picks each worst from its own corner, ff first} -body {
    lassign [run_bench [corner_cases [corner_report [lreverse $corners] $mixed] -0.22]] status output
    list $status [figures $output {setup_slack_ns|hold_slack_ns|up_setup_slack_ns|code_bus_slack_ns}]
} -result {0 {{setup_slack_ns = -0.2410} {hold_slack_ns = -0.0140} {up_setup_slack_ns = 0.0620} {code_bus_slack_ns = 0.1670}}}

# ------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------

test flow-3.1 {a missing report fails} -body {
    flow_report::file_text [file join $cases missing.rpt]
} -returnCodes error -result "report [file join $cases missing.rpt] is missing"

test flow-3.2 {a corner without its hold slack fails} -body {
    set text [string map {"ff_n40C_1v95.hold_slack_ns = 0.0526\n" ""} [case_text corners.rpt]]
    flow_report::corner_slacks $text $corners
} -returnCodes error -result {ff_n40C_1v95.hold_slack_ns is printed 0 times, once expected}

test flow-3.3 {a slack that is not a number fails} -body {
    set text [string map {-6.5214 -6.52x4} [case_text corners.rpt]]
    flow_report::corner_slacks $text $corners
} -returnCodes error -result {ss_n40C_1v60.setup_slack_ns is not a number: -6.52x4}

test flow-3.4 {a NaN slack fails} -body {
    set text [string map {0.4817 NaN} [case_text corners.rpt]]
    flow_report::corner_slacks $text $corners
} -returnCodes error -result {ss_n40C_1v60.hold_slack_ns is not a number: NaN}

test flow-3.5 {a corner with no timed path fails} -body {
    set text [string map {-1.3360 1000000000000000019884624838656.0000} [case_text corners.rpt]]
    flow_report::corner_slacks $text $corners
} -returnCodes error -result {ff_n40C_1v95.setup_slack_ns has no timed path: 1000000000000000019884624838656.0000}

test flow-3.6 {a slack printed twice fails} -body {
    set text "[case_text corners.rpt]ss_n40C_1v60.setup_slack_ns = 1.0\n"
    flow_report::corner_slacks $text $corners
} -returnCodes error -result {ss_n40C_1v60.setup_slack_ns is printed 2 times, once expected}

test flow-3.7 {a corner that is not listed fails} -body {
    set text "[case_text corners.rpt]typical.setup_slack_ns = 1.0\ntypical.hold_slack_ns = 1.0\n"
    flow_report::corner_slacks $text $corners
} -returnCodes error -result {the corner report has 5 corners, 4 expected}

test flow-3.8 {an empty corner report fails} -body {
    flow_report::corner_slacks {} $corners
} -returnCodes error -result {ss_n40C_1v60.setup_slack_ns is printed 0 times, once expected}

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
} -result {0 {setup_slack_ss_n40C_1v60_ns = -6.5214
hold_slack_ss_n40C_1v60_ns = 0.4817
setup_slack_ss_100C_1v60_ns = -6.6020
hold_slack_ss_100C_1v60_ns = 0.5102
setup_slack_ff_n40C_1v95_ns = -1.3360
hold_slack_ff_n40C_1v95_ns = 0.0526
setup_slack_ff_100C_1v95_ns = -1.2904
hold_slack_ff_100C_1v95_ns = 0.0498
drc_violations = 2
antenna_violations = 1
unconstrained_endpoints = 0
setup_warnings = 0
setup_slack_ns = -6.6020
hold_slack_ns = 0.0498
up_setup_slack_ns = 0.0420
code_bus_slack_ns = 0.0930
violations = 3
flow_cores = 2
flow_wall_s = 371
flow_cpu_s = 513}}

test flow-5.2 {setup worst at ff and hold worst at ss} -body {
    set slacks {
        ss_n40C_1v60 {0.8120 -0.0310 0.9000 0.8500}
        ss_100C_1v60 {0.9050 0.0020 0.9100 0.9700}
        ff_n40C_1v95 {-0.4400 0.2050 0.6000 1.1000}
        ff_100C_1v95 {-0.3100 0.1900 0.6200 1.0500}
    }
    lassign [run_bench [corner_cases [corner_report $corners $slacks] -0.44]] status output
    list $status [figures $output {setup_slack_ns|hold_slack_ns}]
} -result {0 {{setup_slack_ns = -0.4400} {hold_slack_ns = -0.0310}}}

test flow-5.3 {a missing routing log fails the bench} -body {
    run_bench [altered_cases route.log]
} -match glob -result {1 {flow: report */logs/sky130hd/deskew_ctrl/base/5_2_route.log is missing*}}

test flow-5.4 {a missing run report fails the bench} -body {
    run_bench [altered_cases run.rpt]
} -match glob -result {1 {flow: report */reports/sky130hd/deskew_ctrl/base/6_run.rpt is missing*}}

test flow-5.5 {a garbled corner line fails the bench} -body {
    run_bench [altered_cases corners.rpt [string map {0.0526 0.05.26} [case_text corners.rpt]]]
} -match glob -result {1 {flow: ff_n40C_1v95.hold_slack_ns is not a number: 0.05.26*}}

test flow-5.6 {a flow corner's slack out of step with the final report fails the bench} -body {
    run_bench [altered_cases finish.rpt [string map {"max -6.52\n" "max -3.26\n"} [case_text finish.rpt]]]
} -match glob -result {1 {flow: the corner report's setup slack -6.5214 differs from the final report's -3.26*}}

test flow-5.7 {an empty folder fails the bench} -body {
    set folder [file join $scratch empty]
    file delete -force $folder
    file mkdir $folder
    run_bench $folder
} -match glob -result {1 {flow: report */6_corners.rpt is missing*}}

test flow-5.8 {the hot corners are not held to the final report} -body {
    set text [string map {"ss_100C_1v60.setup_slack_ns = -6.6020" "ss_100C_1v60.setup_slack_ns = -9.0000"} \
        [case_text corners.rpt]]
    lassign [run_bench [altered_cases corners.rpt $text]] status output
    list $status [figures $output setup_slack_ns]
} -result {0 {{setup_slack_ns = -9.0000}}}

# ------------------------------------------------------------------
# Decision input, code bus and setup checks
# ------------------------------------------------------------------

# This report was written by the flow's corner scripts on a routed
# controller whose SDC had lost the input delay of UP.
set without_up [flow_report::file_text [file join $cases corners_without_up_delay.rpt]]

test flow-6.1 {a report made without the UP input delay fails the bench} -body {
    run_bench [corner_cases $without_up 0.07]
} -match glob -result {1 {flow: ss_n40C_1v60.up_setup_slack_ns has no timed path*}}

test flow-6.2 {a port without an input delay counts as a violation} -body {
    set text [string map {"check_setup.no_input_delay = 0" "check_setup.no_input_delay = 1"} \
        [case_text corners.rpt]]
    lassign [run_bench [altered_cases corners.rpt $text]] status output
    list $status [figures $output {setup_warnings|violations}]
} -result {0 {{setup_warnings = 1} {violations = 4}}}

test flow-6.3 {loops and unclocked pins add up} -body {
    set text [string map {"check_setup.loops = 0" "check_setup.loops = 2" "check_setup.no_clock = 0" "check_setup.no_clock = 5"} \
        [case_text corners.rpt]]
    lassign [run_bench [altered_cases corners.rpt $text]] status output
    list $status [figures $output {setup_warnings|violations}]
} -result {0 {{setup_warnings = 7} {violations = 10}}}

test flow-6.4 {a hot corner with no code-bus path fails the bench} -body {
    set text [string map {"ss_100C_1v60.code_bus_slack_ns = 0.1710" "ss_100C_1v60.code_bus_slack_ns = none"} \
        [case_text corners.rpt]]
    run_bench [altered_cases corners.rpt $text]
} -match glob -result {1 {flow: ss_100C_1v60.code_bus_slack_ns has no timed path*}}

test flow-6.5 {a missing code-bus line fails the bench} -body {
    set text [string map {"ff_100C_1v95.code_bus_slack_ns = 1.2010\n" ""} [case_text corners.rpt]]
    run_bench [altered_cases corners.rpt $text]
} -match glob -result {1 {flow: ff_100C_1v95.code_bus_slack_ns is printed 0 times, once expected*}}

test flow-6.6 {a garbled UP slack fails the bench} -body {
    set text [string map {0.0420 0.04-2} [case_text corners.rpt]]
    run_bench [altered_cases corners.rpt $text]
} -match glob -result {1 {flow: ss_100C_1v60.up_setup_slack_ns is not a number: 0.04-2*}}

test flow-6.7 {a missing setup check fails the bench} -body {
    set text [string map {"check_setup.generated_clocks = 0\n" ""} [case_text corners.rpt]]
    run_bench [altered_cases corners.rpt $text]
} -match glob -result {1 {flow: check_setup.generated_clocks is printed 0 times, once expected*}}

test flow-6.8 {a setup check that is not a count fails the bench} -body {
    set text [string map {"check_setup.multiple_clock = 0" "check_setup.multiple_clock = 1.5"} \
        [case_text corners.rpt]]
    run_bench [altered_cases corners.rpt $text]
} -match glob -result {1 {flow: check_setup.multiple_clock is not a count: 1.5*}}

test flow-6.9 {a report without the UP section fails the bench} -body {
    set text [regsub -all -line {^.*up_setup_slack_ns.*\n} [case_text corners.rpt] {}]
    run_bench [altered_cases corners.rpt $text]
} -match glob -result {1 {flow: ss_n40C_1v60.up_setup_slack_ns is printed 0 times, once expected*}}

test flow-6.10 {a code-bus slack of 1e30 fails the bench} -body {
    set text [string map {"ss_n40C_1v60.code_bus_slack_ns = 0.0930" "ss_n40C_1v60.code_bus_slack_ns = 1e30"} \
        [case_text corners.rpt]]
    run_bench [altered_cases corners.rpt $text]
} -match glob -result {1 {flow: ss_n40C_1v60.code_bus_slack_ns has no timed path: 1e30*}}

cleanupTests
