# ------------------------------------------------------------------
# mismatch.test: starting state of the mismatch bench
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set ::mismatch_procedures_only 1
source [file join $root benches mismatch.tcl]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc log_with {rows} {
    set text "Circuit: * both legs\n\nInitial Transient Solution\n--------------------------\n\n"
    append text "Node                                   Voltage\n"
    append text "----                                   -------\n"
    foreach {node volts} $rows {
        append text [format "%-38s %12s\n" $node $volts]
    }
    append text "\n\nNo. of Data Rows : 59\n"
    return $text
}

# ------------------------------------------------------------------
# Initial transient solution
# ------------------------------------------------------------------

test mismatch-1.1 {node voltages are read in order, branch currents left out} -body {
    transient_start [log_with {vdd 1.8 xdetector.xbbpd_master 4.13748e-07 vdd#branch -3.67e-09 ref 0}]
} -result {vdd 1.8 xdetector.xbbpd_master 4.13748e-07 ref 0}

test mismatch-1.2 {the table ends at the first blank line} -body {
    dict keys [transient_start "[log_with {up 1.8 div_clk 7e-09}]\nstray 0.5\n"]
} -result {up div_clk}

test mismatch-1.3 {a log without the solution fails} -body {
    transient_start "Circuit: * both legs\n\nNo. of Data Rows : 59\n"
} -returnCodes error -result {mismatch: the log holds no initial transient solution}

test mismatch-1.4 {a value that is not a number fails} -body {
    transient_start [log_with {vdd 1.8 ref nan}]
} -returnCodes error -result {mismatch: the initial transient solution gives ref as "nan", which is not a number}

test mismatch-1.5 {a garbled row fails} -body {
    transient_start [log_with {vdd 1.8 ref {0 0.5}}]
} -returnCodes error -match glob -result {mismatch: cannot read*}

test mismatch-1.6 {an empty table fails} -body {
    transient_start [log_with {}]
} -returnCodes error -result {mismatch: the initial transient solution is empty}

# ------------------------------------------------------------------
# Hints
# ------------------------------------------------------------------

test mismatch-2.1 {route hints go to the reference and to both legs' routes} -body {
    set text [detector_hints {xref_route.n1 0.25 xdetector.xbbpd_master 1.8 ret 0.9}]
    lsort [regexp -all -inline -line {^.*$} [string trim $text]]
} -result {{.nodeset v(xdetector.xbbpd_master)=1.800000} {.nodeset v(xref_route.n1)=0.250000} {.nodeset v(xroute_fwd.n1)=0.250000} {.nodeset v(xroute_ret.n1)=0.250000}}

test mismatch-2.2 {a solution without the detector fails} -body {
    detector_hints {xref_route.n1 0 ref 0}
} -returnCodes error -result {mismatch: the detector run's operating point has no detector node}

test mismatch-3.1 {the register is hinted at the code, bit 11 first} -body {
    set text [lock_state xfwd [leg_table::bits 27 11] 1.8]
    set found {}
    foreach node {coarse_q5 coarse_q4 coarse_q0 fine_q3 fine_q2 fine_q0 xmux.sel_b\\[4\\] xreg.slave\\[11\\] xreg.slave\\[10\\]} {
        regexp -line "^\\.nodeset v\\(xfwd\\.$node\\)=(\\S+)$" $text -> volts
        lappend found $volts
    }
    set found
} -result {0 1.8 0 1.8 0 1.8 0 1.8 0}

test mismatch-3.2 {closed plates on the high nodes sit a threshold below vdd} -body {
    set text [lock_state xret [leg_table::bits 27 11] 1.8]
    set found {}
    foreach plate {plate_1\\[0\\] plate_1\\[1\\] plate_1\\[2\\] plate_3\\[1\\] plate_3\\[8\\] plate_2\\[1\\]} {
        regexp -line "^\\.nodeset v\\(xret\\.xfine\\.$plate\\)=(\\S+)$" $text -> volts
        lappend found $volts
    }
    set found
} -result {0 1.35 1.35 1.35 0 0}

cleanupTests
