# ------------------------------------------------------------------
# code_steps.test: pulse checks of the code-step runs
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
source [file join $tests_dir .. scripts measure.tcl]
set cases [makeDirectory code_steps [file join $tests_dir cases]]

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

# Leg output rises every 5 ns from 1 ns, 150 ps later each period as
# the walk raises the delay, and high for 2.5 ns. Pulses listed in skip
# are left out.
proc leg_rises {count {skip {}}} {
    set rises {}
    for {set n 0} {$n < $count} {incr n} {
        if {$n ni $skip} { lappend rises [expr {1.0 + 5.15 * $n}] }
    }
    return $rises
}

proc leg_falls {count {skip {}}} {
    lmap rise [leg_rises $count $skip] {expr {$rise + 2.5}}
}

# Steps every 6 ns from 0.5 ns, the launch moving 1 ns a step.
proc leg_steps {count} {
    set steps {}
    for {set k 0} {$k < $count} {incr k} {
        lappend steps [list [expr {(0.5 + 6.0 * $k) * 1e-9}] [expr {($k % 5) * 1e-9}]]
    }
    return $steps
}

# Rises and falls in ns with 50 ps linear edges, written as ngspice
# wrdata does.
proc write_output {path rises falls} {
    set marks {}
    foreach edge $rises { lappend marks [list $edge 0.0 1.8] }
    foreach edge $falls { lappend marks [list $edge 1.8 0.0] }
    set handle [open $path w]
    puts $handle [format " %-15s %-15s" time v(leg_out)]
    puts $handle [format " %.8e  %.8e " 0.0 0.0]
    foreach mark [lsort -real -index 0 $marks] {
        lassign $mark edge before after
        puts $handle [format " %.8e  %.8e " [expr {($edge - 0.025) * 1e-9}] $before]
        puts $handle [format " %.8e  %.8e " [expr {($edge + 0.025) * 1e-9}] $after]
    }
    close $handle
}

# Leg output with pulse 4 missing and a 0.4 ns runt 1 ns after the
# fall of pulse 7, which lies in the step launched at 1 ns.
set runt_rise [expr {[lindex [leg_falls 8] 7] + 1.0}]
set runt_path [makeFile {} runt.txt $cases]
write_output $runt_path \
    [lsort -real [concat [leg_rises 12 4] $runt_rise]] \
    [lsort -real [concat [leg_falls 12 4] [expr {$runt_rise + 0.4}]]]

# ------------------------------------------------------------------
# Missing and extra pulses
# ------------------------------------------------------------------

test code_steps-1.1 {a drifting clean output has no misses} -body {
    measure::step_misses [ns [leg_rises 12]] 5e-9 0
} -result 0

test code_steps-1.2 {a missing pulse counts one} -body {
    measure::step_misses [ns [leg_rises 12 4]] 5e-9 0
} -result 1

test code_steps-1.3 {two missing pulses in one gap count two} -body {
    measure::step_misses [ns [leg_rises 12 {4 5}]] 5e-9 0
} -result 2

test code_steps-1.4 {an extra pulse counts one wherever it falls in the period} -body {
    lmap offset {0.5 2.5 3.7 4.0} {
        measure::step_misses [ns [lsort -real [concat [leg_rises 12] [expr {16.45 + $offset}]]]] 5e-9 0
    }
} -result {1 1 1 1}

test code_steps-1.5 {an extra pulse exactly half a period late counts one} -body {
    measure::step_misses {0 4 8 10 12 16} 4 0
} -result 1

test code_steps-1.6 {rises before the start do not count} -body {
    list [measure::step_misses [ns [leg_rises 12 1]] 5e-9 0] \
         [measure::step_misses [ns [leg_rises 12 1]] 5e-9 7e-9]
} -result {1 0}

test code_steps-1.7 {a garbled rise fails} -body {
    measure::step_misses [list 1e-9 6e-9 x] 5e-9 0
} -returnCodes error -result {measure: rises holds "x", which is not a number}

test code_steps-1.8 {fewer than two rises after the start fail} -body {
    measure::step_misses [ns [leg_rises 3]] 5e-9 12e-9
} -returnCodes error -match glob -result {measure: 0 rises after *}

test code_steps-1.9 {rises out of order fail} -body {
    measure::step_misses [ns {1 11 6}] 5e-9 0
} -returnCodes error -match glob -result {*not in increasing order*}

test code_steps-1.10 {a period that is not positive fails} -body {
    measure::step_misses [ns [leg_rises 4]] 0 0
} -returnCodes error -result {measure: the period must be positive, not 0}

# ------------------------------------------------------------------
# Shortest pulses and their launch
# ------------------------------------------------------------------

test code_steps-2.1 {widths of a clean output} -body {
    set result [measure::step_pulses [ns [leg_rises 12]] [ns [leg_falls 12]] [leg_steps 10]]
    in_ns [list [dict get $result high_min] [dict get $result low_min]]
} -match approx -result {2.5 2.65}

test code_steps-2.2 {a runt gives the shortest high and low time and its launch} -body {
    set data [measure::read_table $runt_path]
    set times [measure::column $data time]
    set out [measure::column $data v(leg_out)]
    set rises [measure::edges $times $out 0.9 rise]
    set falls [measure::edges $times $out 0.9 fall]
    set result [measure::step_pulses $rises $falls [leg_steps 10]]
    concat [in_ns [list [dict get $result high_min] [dict get $result low_min]]] \
           [in_ns [list [dict get $result high_launch] [dict get $result low_launch] [dict get $result worst_launch]]] \
           [measure::step_misses $rises 5e-9 0]
} -match approx -result {0.4 1.0 1 1 1 2}

test code_steps-2.3 {the narrower of two runts sets the launch, in both orders} -body {
    set rises [ns [lsort -real [concat [leg_rises 12] 9.0 30.0]]]
    set first [ns [lsort -real [concat [leg_falls 12] 9.3 30.6]]]
    set second [ns [lsort -real [concat [leg_falls 12] 9.6 30.3]]]
    lmap falls [list $first $second] {
        set result [measure::step_pulses $rises $falls [leg_steps 10]]
        format "%.1f %.0f" [expr {[dict get $result high_min] * 1e9}] [expr {[dict get $result high_launch] * 1e9}]
    }
} -result {{0.3 1} {0.3 4}}

test code_steps-2.4 {the worst launch follows the shorter of high and low, in both orders} -body {
    set high_short [measure::step_pulses [ns {1 7 11 16}] [ns {3.5 8.5 13.5 18.5}] [leg_steps 3]]
    set low_short [measure::step_pulses [ns {1 5 11 16}] [ns {3.5 7.5 13.5 18.5}] [leg_steps 3]]
    in_ns [list [dict get $high_short worst_launch] [dict get $low_short worst_launch]]
} -match approx -result {1 0}

test code_steps-2.5 {pulses before the first step do not count} -body {
    set result [measure::step_pulses [ns {1 6 11 16}] [ns {1.5 8.5 13.5 18.5}] [list [list 5e-9 0]]]
    in_ns [dict get $result high_min]
} -match approx -result 2.5

test code_steps-2.6 {two rises in a row fail} -body {
    measure::step_pulses [ns {1 2 6}] [ns {3.5 8.5}] [leg_steps 2]
} -returnCodes error -match glob -result {measure: two rises in a row at *}

test code_steps-2.7 {a step without its launch fails} -body {
    measure::step_pulses [ns [leg_rises 4]] [ns [leg_falls 4]] [list 0.5e-9]
} -returnCodes error -result {measure: a step must be a time and a launch, not "0.5e-9"}

test code_steps-2.8 {steps out of order fail} -body {
    measure::step_pulses [ns [leg_rises 4]] [ns [leg_falls 4]] [list {6e-9 0} {1e-9 1e-9}]
} -returnCodes error -match glob -result {*not in time order*}

test code_steps-2.9 {an output without a whole pulse after the first step fails} -body {
    measure::step_pulses [ns {1}] [ns {3.5}] [leg_steps 1]
} -returnCodes error -match glob -result {measure: no whole high and low pulse after *}

test code_steps-2.10 {a garbled fall fails} -body {
    measure::step_pulses [ns [leg_rises 4]] [list 3.5e-9 nan] [leg_steps 2]
} -returnCodes error -result {measure: falls holds "nan", which is not a number}

# ------------------------------------------------------------------
# Launch sweep
# ------------------------------------------------------------------

test code_steps-3.1 {offsets from the nearest edge keep their sign} -body {
    in_ns [measure::edge_offsets [ns {4.7 5.2 9.6 15.3}] [ns {0 5 10 15}] 5e-9]
} -match approx -result {-0.3 0.2 -0.4 0.3}

test code_steps-3.2 {a moment over half a period from every edge fails} -body {
    measure::edge_offsets [ns {12}] [ns {0 5}] 5e-9
} -returnCodes error -match glob -result {measure: no edge within half a period of *}

test code_steps-3.3 {offsets need edges} -body {
    measure::edge_offsets [ns {1}] {} 5e-9
} -returnCodes error -result {measure: no edges to measure moments from}

test code_steps-3.4 {held words read MSB first, and a middle level gives -1} -body {
    measure::held_words {{1.8 0 1.8} {0 0 0.9} {1.8 1.8 0}} 1.8
} -result {5 1 -1}

test code_steps-3.5 {held words fail on a garbled sample} -body {
    measure::held_words {{1.8 x}} 1.8
} -returnCodes error -result {measure: bit samples holds "x", which is not a number}

test code_steps-3.6 {the last or the previous launch word is held} -body {
    set launches [list {0 7} [list 10e-9 8] [list 16e-9 7]]
    measure::stale_words $launches [list {5e-9 7} {12e-9 7} {14e-9 8} {17e-9 8} {21e-9 7}]
} -result {}

test code_steps-3.7 {a mixed word and a word two launches old are stale, with their last launches} -body {
    set launches [list {0 7} [list 10e-9 8] [list 16e-9 9]]
    measure::stale_words $launches [list {3e-9 7} {12e-9 6} {17e-9 7} {18e-9 -1}]
} -result {{1 1} {2 2} {3 2}}

test code_steps-3.8 {launches out of order fail} -body {
    measure::stale_words [list {0 7} {10e-9 8} {5e-9 9}] {}
} -returnCodes error -match glob -result {*not in time order*}

test code_steps-3.9 {no launches fail} -body {
    measure::stale_words {} [list {1e-9 7}]
} -returnCodes error -result {measure: no launches to compare samples with}

test code_steps-3.10 {stale words after launches inside the window are mixed once each, and a second read in a row is an error} -body {
    measure::window_errors {{3 2} {4 2} {7 3}} [ns {0.8 0.2 -0.3}] 0.5e-9
} -result {mixed 2 errors 1}

test code_steps-3.11 {a stale word after a launch outside the window or the start is an error} -body {
    measure::window_errors {{2 1} {5 0}} [ns {0.8 0.2}] 0.5e-9
} -result {mixed 0 errors 2}

test code_steps-3.12 {window errors fail on a garbled offset} -body {
    measure::window_errors {{2 1}} {x} 0.5e-9
} -returnCodes error -result {measure: launch offsets holds "x", which is not a number}

cleanupTests
