# ------------------------------------------------------------------
# leg_table.test: code table look-ups and rail settling
# ------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches common.tcl]
source [file join $root benches leg_table.tcl]

# A leg of 1.0 ns at code 0, 130 ps a coarse step and 5 ps a fine step
proc linear_table {{fine_step 0.005}} {
    set coarse {}
    for {set code 0} {$code < 64} {incr code} { lappend coarse [expr {1.0 + 0.13 * $code}] }
    set fine {}
    for {set code 0} {$code < 64} {incr code} { lappend fine [expr {$fine_step * $code}] }
    return [dict create coarse $coarse fine $fine]
}

# ------------------------------------------------------------------
# Look-ups
# ------------------------------------------------------------------

test leg_table-1.1 {delay adds the coarse and fine entries} -body {
    format %.4f [leg_table::delay [linear_table] 30 20]
} -result 5.0000

test leg_table-1.2 {delay refuses a code out of range} -body {
    leg_table::delay [linear_table] 64 0
} -returnCodes error -match glob -result {*out of range*}

test leg_table-1.3 {lock code is the lower code of the straddling pair} -body {
    leg_table::lock_code [linear_table] 4.9975
} -result {30 19}

test leg_table-1.4 {lock code moves up with the target, not down} -body {
    list [leg_table::lock_code [linear_table] 5.2] [leg_table::lock_code [linear_table] 4.8]
} -result {{32 8} {29 6}}

test leg_table-1.5 {a target under the least delay fails} -body {
    leg_table::lock_code [linear_table] 0.9
} -returnCodes error -match glob -result {*below the least delay*}

test leg_table-1.6 {a fine range short of the coarse step fails} -body {
    leg_table::lock_code [linear_table 0.001] 5.0
} -returnCodes error -match glob -result {*beyond the fine range*}

# ------------------------------------------------------------------
# Rail settling
# ------------------------------------------------------------------

test leg_table-2.1 {settled level of a geometric approach, from above} -body {
    format %.4f [leg_table::settled_level {1.81 1.79 1.78}]
} -result 1.7700

test leg_table-2.2 {settled level of a geometric approach, from below} -body {
    format %.4f [leg_table::settled_level {1.73 1.75 1.76}]
} -result 1.7700

test leg_table-2.3 {a settled rail keeps its last mean} -body {
    leg_table::settled_level {1.775 1.775 1.775}
} -result 1.775

test leg_table-2.4 {mean of a ramp over part of a run} -body {
    format %.4f [leg_table::average {0 1 2 3} {0 1 2 3} 1 3]
} -result 2.0000

test leg_table-2.5 {mean over a window outside the run fails} -body {
    leg_table::average {0 1 2 3} {0 1 2 3} -1 2
} -returnCodes error -match glob -result {*outside the run*}

test leg_table-1.5 {simulated delay comes from the runs, not the table} -body {
    set table [dict create checks {{0 0 1.27 1.20} {63 63 10.16 10.20}}]
    list [leg_table::simulated $table 0 0] [leg_table::simulated $table 63 63]
} -result {1.27 10.16}

test leg_table-1.6 {a code that was not simulated fails} -body {
    leg_table::simulated [dict create checks {{0 0 1.27 1.20}}] 63 0
} -returnCodes error -match glob -result {*not simulated*}

# ------------------------------------------------------------------
# Starting operating point
# ------------------------------------------------------------------

# The operating point of a starting run as ngspice prints it, with the
# register holding coarse bit 0 high.
set start_log [join {
    "Initial Transient Solution"
    "--------------------------"
    ""
    "Node                                   Voltage"
    "----                                   -------"
    "vdd                                        1.8"
    "xleg.coarse_q0                         1.79998"
    "xleg.tap0                          1.2e-07"
    "vdd#branch                         -2.5e-09"
    ""
    " Reference value :  0.00000e+00"
} \n]

test leg_table-3.1 {the starting solution holds node voltages, not branch currents} -body {
    leg_table::solution $start_log
} -result {vdd 1.8 xleg.coarse_q0 1.79998 xleg.tap0 1.2e-07}

test leg_table-3.2 {the starting run must hold code 0/0 for the table} -setup {
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    leg_table::operating_point $start_log
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -returnCodes error -match glob -result {*does not hold code 0/0 (xleg.coarse_q0)*}

test leg_table-3.3 {a log without an operating point fails} -body {
    leg_table::solution "Transient analysis\n"
} -returnCodes error -match glob -result {*printed no operating point*}

test leg_table-3.4 {an operating point with no node fails} -body {
    leg_table::solution "Initial Transient Solution\n---\n\nNode Voltage\n---- -------\n\n"
} -returnCodes error -match glob -result {*empty operating point*}

cleanupTests
