# ------------------------------------------------------------------
# crossings.test: result tables of the crossing and sweep runs
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file normalize [file join $tests_dir ..]]
set runs [file join $tests_dir cases crossings runs]
set script [file join $root scripts crossings.tcl]

proc document {args} {
    global root script
    return [exec -ignorestderr tclsh $script {*}$args 2>@1]
}

test crossings-1.1 {a figure lands in its corner's column and a row with no value says so} -body {
    set text [document $runs tt_027C_1v80,ss_125C_1v71 sweep]
    list [regexp {\* - sweep_high_min\n     - 2.4335\n     - no value\n     - ns\n     - missed on the schematic} $text] \
        [regexp {\* - line_sweep.sweep_misses\n     - 0\n     - no value} $text]
} -result {1 1}

test crossings-1.2 {a run that timed out is listed as failed} -body {
    set text [document $runs tt_027C_1v80,ss_125C_1v71 sweep]
    list [regexp {Runs that failed:} $text] [regexp {No run failed} $text] \
        [regexp {deskew, line_sweep at ss_125C_1v71: the command of bench line_sweep had not finished} $text]
} -result {1 0 1}

test crossings-1.3 {an unknown document fails} -body {
    document $runs tt_027C_1v80 nodoc
} -returnCodes error -match glob -result {*document must be one of crossings stepped sweep*}

test crossings-1.4 {a missing run log fails} -body {
    document [file join $runs nothing] tt_027C_1v80 sweep
} -returnCodes error -match glob -result {*is missing; run make sweep*}

test crossings-2.1 {the detector transition's width gets a row of its own} -body {
    set text [document $runs ss_n40C_1v71,ff_125C_1v71]
    list [regexp {\* - offset_width\n     - 1.347\n     - no value\n     - ps\n     - no limit} $text] \
        [regexp {\* - offset\n     - -10.76\n     - no value\n     - ps\n     - met} $text]
} -result {1 1}

test crossings-2.2 {a detector run that stopped on a wide transition is listed as failed} -body {
    set text [document $runs ss_n40C_1v71,ff_125C_1v71]
    regexp {detector, detector at ff_125C_1v71: the command of bench detector exited with 1: "model: the detector decisions change over 4.00 ps} $text
} -result 1

test crossings-2.3 {the sweep document has no width row} -body {
    regexp {offset_width} [document $runs tt_027C_1v80,ss_125C_1v71 sweep]
} -result 0

cleanupTests
