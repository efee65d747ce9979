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

# Cycle means over the last three 5 ns cycles of a run ending at 30.2 ns
# of a rail that settles at loaded with a 25 ns time constant and starts
# at start, with a line-fill offset that lifts it by lift.
proc warm_means {loaded start lift} {
    set time 25e-9
    set amplitude [expr {$start - $loaded + $lift}]
    set means {}
    foreach from {15.2e-9 20.2e-9 25.2e-9} {
        lappend means [expr {$loaded + $amplitude * $time / 5e-9 * (exp(-$from / $time) - exp(-($from + 5e-9) / $time))}]
    }
    return $means
}

test leg_table-2.6 {rail time constant of a geometric approach} -body {
    format %.3f [expr {[leg_table::rail_time [warm_means 1.77 1.80 0.0]] * 1e9}]
} -result 25.000

test leg_table-2.7 {a rail that does not settle has no time constant} -body {
    leg_table::rail_time {1.77 1.78 1.80}
} -returnCodes error -match glob -result {*give no rail time constant*}

test leg_table-2.8 {a flat rail has no time constant} -body {
    leg_table::rail_time {1.77 1.77 1.77}
} -returnCodes error -match glob -result {*give no rail time constant*}

test leg_table-2.9 {line-fill offset of a rail charging down, and none without a lift} -body {
    list [format %.5f [leg_table::fill_offset [warm_means 1.77 1.80 0.002] 1.80 30.2e-9]] \
         [format %.5f [leg_table::fill_offset [warm_means 1.77 1.80 0.0] 1.80 30.2e-9]]
} -result {0.00200 0.00000}

test leg_table-2.10 {line-fill offset of a rail charging up has the other sign} -body {
    format %.5f [leg_table::fill_offset [warm_means 1.77 1.74 -0.003] 1.74 30.2e-9]
} -result -0.00300

test leg_table-2.11 {a garbled start fails} -body {
    leg_table::fill_offset [warm_means 1.77 1.80 0.002] nan 30.2e-9
} -returnCodes error -match glob -result {*not a number*}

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
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    "No. of Data Rows : 1"
    "Starting operating point"
    "vdd = 1.800000000e+00"
    "xleg.coarse_q0 = 1.799980000e+00"
    "xleg.xline.half\[3\] = 1.800000000e+00"
    "xleg.tap0 = 1.200000000e-07"
    "vdd#branch = -2.500000000e-09"
    "Note: Simulation executed from .control section"
} \n]

test leg_table-3.1 {the starting solution holds node voltages, not branch currents} -body {
    leg_table::solution $start_log
} -result [list vdd 1.8 xleg.coarse_q0 1.79998 xleg.xline.half\[3\] 1.8 xleg.tap0 1.2e-07]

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
    leg_table::solution "Starting operating point\nNote: Simulation executed from .control section\n"
} -returnCodes error -match glob -result {*empty operating point*}

test leg_table-3.5 {a node printed as no number fails} -body {
    leg_table::solution "Starting operating point\nvdd = 1.8\nxleg.tap0 = nan\n"
} -returnCodes error -match glob -result {*xleg.tap0 as "nan", which is not a number*}

test leg_table-3.6 {a register low in both bits passes with its levels} -setup {
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    set log "Starting operating point\n"
    for {set bit 0} {$bit < 6} {incr bit} {
        append log "xleg.coarse_q$bit = 1.0e-07\nxleg.fine_q$bit = 2.0e-07\n"
    }
    dict get [leg_table::operating_point $log] xleg.fine_q5
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -result 2e-07

test leg_table-3.7 {a register bit missing from the solution fails} -setup {
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    leg_table::operating_point "Starting operating point\nxleg.coarse_q0 = 0.0\n"
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -returnCodes error -match glob -result {*does not hold code 0/0 (xleg.fine_q0)*}

test leg_table-2.12 {the warm run's fill offset is taken at the warm run's end} -body {
    list [format %.5f [leg_table::warm_fill [warm_means 1.77 1.80 0.002] 1.80]] \
         [format %.5f [leg_table::warm_fill [warm_means 1.77 1.74 -0.003] 1.74]]
} -result {0.00200 -0.00300}

test leg_table-3.1 {the word puts the Gray coarse code above the fine code} -body {
    list [leg_table::word 2 5] [leg_table::word 63 0] [leg_table::word 0 63]
} -result {197 2048 63}

# A run table whose register outputs hold their own bit number in volts.
proc register_table {} {
    set data [dict create time {0 1e-9}]
    set bit 11
    foreach name [leg_table::register_vectors] {
        dict set data $name [list $bit $bit]
        incr bit -1
    }
    return $data
}

test leg_table-3.2 {register samples come coarse bit 5 first and fine bit 0 last} -body {
    set samples [leg_table::register_samples [register_table] {0.5e-9 0.9e-9}]
    list [llength $samples] [lindex $samples 0] [lindex $samples 6] [lindex $samples end]
} -result {12 {11.0 11.0} {5.0 5.0} {0.0 0.0}}

test leg_table-3.3 {a register output missing from the run fails} -body {
    set data [register_table]
    dict unset data v(xleg.fine_q3)
    leg_table::register_samples $data {0.5e-9}
} -returnCodes error -match glob -result {*no column "v(xleg.fine_q3)"*}

cleanupTests
