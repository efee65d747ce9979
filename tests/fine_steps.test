# ------------------------------------------------------------------
# fine_steps.test: line cut, fitted table and visited fine codes
# ------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches common.tcl]
source [file join $root benches fine_steps.tcl]
source [file join $root benches model_lib.tcl]

# the line and the multiplexer netlists of the build, in one file
set netlist [makeFile "" fine_steps_cells.spice]
set handle [open $netlist w]
foreach cell {coarse_line tap_mux} {
    set path [file join $root build xschem $cell.spice]
    if {![file readable $path]} { error "fine_steps.test: $path is missing; run make netlists" }
    set source [open $path]
    puts $handle [read $source]
    close $source
}
close $handle

# A leg of 1.0 ns at code 0, 130 ps a coarse step and 5 ps a fine step
proc linear_table {{fine_step 0.005}} {
    set coarse {}
    set fine {}
    for {set code 0} {$code < 64} {incr code} {
        lappend coarse [expr {1.0 + 0.13 * $code}]
        lappend fine [expr {$fine_step * $code}]
    }
    return [dict create coarse $coarse fine $fine]
}

proc count {pattern text} {
    return [llength [regexp -all -inline -line $pattern $text]]
}

# ------------------------------------------------------------------
# Line cut
# ------------------------------------------------------------------

test fine_steps-1.1 {the cut holds its stages, the end load and the selected path to y} -body {
    set text [fine_steps::line_cut $netlist 17 22 20]
    list [count {^XM[NP][12]\[} $text] [count {^CW\[} $text] [count {end_load tap22 } $text] \
        [count {^XMPR5 y } $text] [count { in VDD VDD } $text] [regexp {tap(1[0-6]|2[3-9])\M} $text]
} -result {24 6 2 1 1 0}

test fine_steps-1.2 {the first stage takes the line input and the taps lose their brackets} -body {
    set text [fine_steps::line_cut $netlist 17 22 20]
    list [regexp {XMP1\[17\] half\[17\] in } $text] [regexp {tap\[} $text]
} -result {1 0}

test fine_steps-1.3 {the select path differs with the coarse code} -body {
    set at_20 [fine_steps::mux_cut $netlist 20 {17 18 19 20 21 22}]
    set at_21 [fine_steps::mux_cut $netlist 21 {17 18 19 20 21 22}]
    list [expr {$at_20 ne $at_21}] [count {^XMPR5 y } $at_20] [count {^XMPR5 y } $at_21]
} -result {1 1 1}

test fine_steps-1.4 {taps that do not reach the output at the code fail} -body {
    fine_steps::mux_cut $netlist 20 {40 41}
} -returnCodes error -match glob -result {*reaches the multiplexer output*}

test fine_steps-1.5 {stages outside the line fail} -body {
    fine_steps::line_cut $netlist 60 64 62
} -returnCodes error -match glob -result {*do not lie in the line*}

test fine_steps-1.6 {an unknown line in the coarse line fails} -body {
    set garbled [makeFile "" garbled_cells.spice]
    set handle [open $garbled w]
    puts $handle ".subckt coarse_line in tap\[0\] VDD VSS\nR1 in tap\[0\] 1k\n.ends"
    close $handle
    fine_steps::line_cut $garbled 0 0 0
} -returnCodes error -match glob -result {*neither a stage nor its end load*}

test fine_steps-1.7 {a netlist without the line fails} -body {
    set empty [makeFile "* nothing" empty_cells.spice]
    fine_steps::line_cut $empty 0 3 1
} -returnCodes error -match glob -result {*no coarse_line subcircuit*}

# ------------------------------------------------------------------
# Fitted table
# ------------------------------------------------------------------

test fine_steps-2.1 {a run from fine 0 replaces every fine delay} -body {
    set delays {}
    for {set code 0} {$code < 64} {incr code} { lappend delays [expr {1e-9 + $code * 6e-12 + ($code == 5 ? 3e-12 : 0)}] }
    set fines {}
    for {set code 0} {$code < 64} {incr code} { lappend fines $code }
    set table [fine_steps::fitted [linear_table] [dict create fines $fines delays $delays]]
    list [format %.4f [lindex [dict get $table fine] 5]] [format %.4f [lindex [dict get $table fine] 63]] \
        [format %.4f [lindex [dict get $table coarse] 63]]
} -result {0.0330 0.3780 9.1900}

test fine_steps-2.2 {a run from a simulated code is placed on the table there} -body {
    set table [fine_steps::fitted [linear_table] [dict create fines {15 16 17} delays {2e-9 2.007e-9 2.015e-9}]]
    list [format %.4f [lindex [dict get $table fine] 14]] [format %.4f [lindex [dict get $table fine] 15]] \
        [format %.4f [lindex [dict get $table fine] 17]] [format %.4f [lindex [dict get $table fine] 18]]
} -result {0.0700 0.0750 0.0900 0.0900}

test fine_steps-2.3 {a run from a code the table did not simulate fails} -body {
    fine_steps::fitted [linear_table] [dict create fines {16 17} delays {2e-9 2.007e-9}]
} -returnCodes error -match glob -result {*no simulated code*}

# ------------------------------------------------------------------
# Visited fine codes
# ------------------------------------------------------------------

# The linear table's lock code for 5 ns is 30/19 (leg_table-1.3) and its
# coarse step is 26 fine steps.
test fine_steps-3.1 {a low lock fine code reaches up by CARRY from a simulated code} -body {
    set fines [model::visited_fines [linear_table] 4.9975 6]
    list [lindex $fines 0] [lindex $fines end]
} -result {7 51}

# With 2.5 ps fine steps a coarse step is 52 of them, and 5.0125 ns lies
# at 30/45.
test fine_steps-3.2 {a high lock fine code reaches down by CARRY} -body {
    set fines [model::visited_fines [linear_table 0.0025] 5.0125 6]
    list [lindex $fines 0] [lindex $fines end]
} -result {0 51}

test fine_steps-3.3 {a target under the least delay fails} -body {
    model::visited_fines [linear_table] 0.5 6
} -returnCodes error -match glob -result {*below the least delay*}

# ------------------------------------------------------------------
# Model table
# ------------------------------------------------------------------

test fine_steps-4.1 {a code function holds all 64 delays in order} -body {
    set text [model::code_function fine_delay [dict get [linear_table] fine]]
    list [regexp {^\.func fine_delay\(code\) \{pwl\(code,\n\+ 0,0\.00000, 1,0\.00500,} $text] \
        [regexp {63,0\.31500\)\}\n$} $text] [count {^\+ } $text]
} -result {1 1 8}

test fine_steps-4.2 {a code function of fewer delays fails} -body {
    model::code_function fine_delay [lrange [dict get [linear_table] fine] 0 62]
} -returnCodes error -match glob -result {*needs 64 delays*}

cleanupTests
