# ------------------------------------------------------------------
# register.test: outcomes and window of the register bench
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
source [file join $tests_dir .. scripts measure.tcl]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc approx {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {[catch {expr {abs($e - $a) > 1e-6}} far] || $far} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

proc ns {values} {
    lmap value $values {expr {$value * 1e-9}}
}

proc in_ns {values} {
    lmap value $values {expr {$value * 1e9}}
}

# ------------------------------------------------------------------
# Register window
# ------------------------------------------------------------------

test register-1.1 {outcomes of words taken, kept out and mixed, with a word lost} -body {
    measure::load_outcomes {5 10 5 10} {10 5 10 5} {10 10 7 5} {10 5 10 10}
} -result {outcomes {taken kept mixed taken} lost 1}

test register-1.2 {outcomes need one read for each word} -body {
    measure::load_outcomes {5 10} {10 5} {10} {10 5}
} -returnCodes error -result {measure: 1 firsts against 2 words launched}

test register-1.3 {a garbled read fails} -body {
    measure::load_outcomes {5} {10} {x} {10}
} -returnCodes error -result {measure: firsts holds "x", which is not a word}

# Launches every 0.1 ns with the register deciding near +0.15 ns; the late
# crossing lies 0.02 ns after the early one.
proc window_case {outcomes} {
    set early {}
    set late {}
    foreach offset {-0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4} {
        lappend early [expr {$offset * 1e-9}]
        lappend late [expr {($offset + 0.02) * 1e-9}]
    }
    set window [measure::register_window $outcomes $early $late]
    in_ns [list [dict get $window setup] [dict get $window hold]]
}

test register-1.4 {setup and hold from the last taken and the first kept word} -body {
    window_case {taken taken taken taken taken mixed kept kept}
} -match approx -result {-0.12 0.3}

test register-1.5 {the result does not depend on the order of the launches} -body {
    set window [measure::register_window {kept mixed taken taken} \
        [ns {0.3 0.2 0.1 0}] [ns {0.32 0.22 0.12 0.02}]]
    in_ns [list [dict get $window setup] [dict get $window hold]]
} -match approx -result {-0.12 0.3}

test register-1.6 {a register that takes every word gives the latest lag as its hold} -body {
    window_case {taken taken taken taken taken taken taken taken}
} -match approx -result {-0.42 0.4}

test register-1.7 {a register that keeps every word out gives the earliest lead as its setup} -body {
    window_case {kept kept kept kept kept kept kept kept}
} -match approx -result {0.28 -0.3}

test register-1.8 {an unknown outcome fails} -body {
    measure::register_window {taken late} [ns {0 0.1}] [ns {0 0.1}]
} -returnCodes error -result {measure: outcome "late" is none of taken, kept and mixed}

cleanupTests
