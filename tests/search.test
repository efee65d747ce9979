# ------------------------------------------------------------------
# search.test: search-mode measurement procedures
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
source [file join $tests_dir .. scripts measure.tcl]
set cases [makeDirectory search [file join $tests_dir cases]]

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

# Reference rises every 5 ns from 1.2 ns.
proc ref_edges {count} {
    set edges {}
    for {set n 0} {$n < $count} {incr n} {
        lappend edges [expr {(1.2 + 5.0 * $n) * 1e-9}]
    }
    return $edges
}

# Bit levels of 12-bit words, one list a bit, MSB first.
proc word_bits {words} {
    set bits {}
    for {set bit 11} {$bit >= 0} {incr bit -1} {
        lappend bits [lmap word $words {expr {($word >> $bit) & 1 ? 1.8 : 0.0}}]
    }
    return $bits
}

# Coarse 26 and 27 in Gray order at fine 0
set words [list [expr {23 << 6}] [expr {22 << 6}]]

# Controller clock rising at 1.6 ns and every 20 ns, and a decision that
# rises at 19.1 ns and falls at 34.2 ns, both with 100 ps edges on a
# 50 ps grid, written as ngspice wrdata does.
proc ramp {time edge} {
    return [expr {max(0.0, min(1.0, ($time - $edge) / 100e-12 + 0.5))}]
}
proc write_capture_table {path} {
    set handle [open $path w]
    puts $handle [format " %-15s %-15s %-15s" time v(clk_ctl_in) v(up_in)]
    for {set n 0} {$n <= 900} {incr n} {
        set time [expr {$n * 50e-12}]
        set phase [expr {fmod($time - 1.6e-9 + 20e-9, 20e-9)}]
        set clock [expr {1.8 * ([ramp $phase 0] - [ramp $phase 10e-9])}]
        set up [expr {1.8 * ([ramp $time 19.1e-9] - [ramp $time 34.2e-9])}]
        puts $handle [format " %.8e  %.8e  %.8e " $time $clock $up]
    }
    close $handle
}
set capture_table [makeFile {} capture.txt $cases]
write_capture_table $capture_table

# ------------------------------------------------------------------
# Logic levels
# ------------------------------------------------------------------

test search-1.1 {logic levels of clean samples} -body {
    measure::logic_levels {1.79 0.02 1.5 0.3} 1.8
} -result {1 0 1 0}

test search-1.2 {the levels follow vdd} -body {
    measure::logic_levels {1.2 0.3} 1.5
} -result {1 0}

test search-1.3 {a sample between the levels fails} -body {
    measure::logic_levels {1.79 1.2} 1.8
} -returnCodes error -result {measure: a sample of 1.200 V lies between the logic levels}

test search-1.4 {a garbled sample fails} -body {
    measure::logic_levels {1.79 nan} 1.8
} -returnCodes error -result {measure: samples holds "nan", which is not a number}

test search-1.5 {no samples fails} -body {
    measure::logic_levels {} 1.8
} -returnCodes error -result {measure: no samples to read logic levels from}

# ------------------------------------------------------------------
# Capture margin
# ------------------------------------------------------------------

test search-2.1 {margin is the nearest change to any capture} -body {
    in_ns [measure::capture_margin [ns {20 40}] [ns {18.5 22 38.8 42.5}] 0 [ns 50]]
} -match approx -result 1.2

test search-2.2 {the worst change before the first capture} -body {
    in_ns [measure::capture_margin [ns {20 40}] [ns {18.9 23 37 43}] 0 [ns 50]]
} -match approx -result 1.1

test search-2.3 {the worst change after the second capture} -body {
    in_ns [measure::capture_margin [ns {20 40}] [ns {17 23 37 40.9}] 0 [ns 50]]
} -match approx -result 0.9

test search-2.4 {the end of the run counts as a change} -body {
    in_ns [measure::capture_margin [ns 20] [ns 17] 0 [ns 21.5]]
} -match approx -result 1.5

test search-2.5 {the start of the run counts as a change} -body {
    in_ns [measure::capture_margin [ns 1] [ns 5] 0 [ns 10]]
} -match approx -result 1.0

test search-2.6 {a change on the capture edge gives no margin} -body {
    measure::capture_margin [ns {20 40}] [ns {15 40}] 0 [ns 50]
} -match approx -result 0

test search-2.7 {no capture fails} -body {
    measure::capture_margin {} [ns 5] 0 [ns 10]
} -returnCodes error -result {measure: no capture edges to take a margin at}

test search-2.8 {a garbled change fails} -body {
    measure::capture_margin [ns 5] {1e-9 x} 0 [ns 10]
} -returnCodes error -result {measure: changes holds "x", which is not a number}

test search-2.9 {a capture outside the run fails} -body {
    measure::capture_margin [ns 12] [ns 5] 0 1e-08
} -returnCodes error -result {measure: capture edge at 1.2e-08 s lies outside the run}

test search-2.10 {a run that ends before it starts fails} -body {
    measure::capture_margin [ns 5] [ns 3] 1e-08 0
} -returnCodes error -result {measure: the run ends at 0 s, not after its start at 1e-08 s}

test search-2.11 {decisions and margin from a waveform table} -body {
    set data [measure::read_table $capture_table]
    set time [measure::column $data time]
    set up [measure::column $data v(up_in)]
    set captures [lrange [measure::edges $time [measure::column $data v(clk_ctl_in)] 0.9 rise] 1 end]
    set changes [lsort -real [concat [measure::edges $time $up 0.9 rise] [measure::edges $time $up 0.9 fall]]]
    list [measure::logic_levels [measure::sample_at $time $up $captures 0] 1.8] \
        [format %.3f [expr {[measure::capture_margin $captures $changes 0 [lindex $time end]] * 1e9}]]
} -result {{1 0} 2.500}

# ------------------------------------------------------------------
# Search step
# ------------------------------------------------------------------

test search-3.1 {the step after three ones} -body {
    measure::search_step {24 25 26 27 28} {1 1 1 0 0}
} -result {last_one 26 first_zero 27}

test search-3.2 {the step between the first two codes} -body {
    measure::search_step {24 25 26} {1 0 0}
} -result {last_one 24 first_zero 25}

test search-3.3 {the step between the last two codes} -body {
    measure::search_step {24 25 26} {1 1 0}
} -result {last_one 25 first_zero 26}

test search-3.4 {all ones is no step} -body {
    measure::search_step {24 25 26} {1 1 1}
} -returnCodes error -result {measure: the decisions show no 1-to-0 step (1 1 1)}

test search-3.5 {all zeros is no step} -body {
    measure::search_step {24 25 26} {0 0 0}
} -returnCodes error -result {measure: the decisions show no 1-to-0 step (0 0 0)}

test search-3.6 {a 0-to-1 step is not monotone} -body {
    measure::search_step {24 25 26} {0 0 1}
} -returnCodes error -result {measure: the decisions are not monotone (0 0 1)}

test search-3.7 {a 1 after the step is not monotone} -body {
    measure::search_step {24 25 26 27} {1 0 1 0}
} -returnCodes error -result {measure: the decisions are not monotone (1 0 1 0)}

test search-3.8 {codes that skip one fail} -body {
    measure::search_step {24 26 27} {1 1 0}
} -returnCodes error -result {measure: code 26 follows 24, not one above it}

test search-3.9 {falling codes fail} -body {
    measure::search_step {27 26 25} {1 1 0}
} -returnCodes error -result {measure: code 26 follows 27, not one above it}

test search-3.10 {a decision other than 0 or 1 fails} -body {
    measure::search_step {24 25 26} {1 2 0}
} -returnCodes error -result {measure: decision "2" is neither 0 nor 1}

test search-3.11 {codes and decisions of unequal length fail} -body {
    measure::search_step {24 25 26} {1 0}
} -returnCodes error -result {measure: 3 codes against 2 decisions}

# ------------------------------------------------------------------
# Round trips and the 2T crossing
# ------------------------------------------------------------------

test search-4.1 {round trips count from the launching reference edge} -body {
    in_ns [measure::round_trips [ref_edges 9] [ns {6.65 26.65}] [ns {16.04 36.33}] [ns 5] [ns 20]]
} -match approx -result {9.84 10.13}

test search-4.2 {a return ahead of its launch is passed over} -body {
    in_ns [measure::round_trips [ref_edges 9] [ns {6.65 26.65}] [ns {3.0 16.04 17.0 36.33}] [ns 5] [ns 20]]
} -match approx -result {9.84 10.13}

test search-4.3 {a marker without a return fails} -body {
    measure::round_trips [ref_edges 9] [ns {6.65 26.65}] [ns 16.04] [ns 5] [ns 20]
} -returnCodes error -result {measure: the marker at 2.665e-08 s does not return within 2e-08 s}

test search-4.4 {a return beyond the span fails} -body {
    measure::round_trips [ref_edges 9] [ns 6.65] [ns 27.0] [ns 5] [ns 20]
} -returnCodes error -result {measure: the marker at 6.65e-09 s does not return within 2e-08 s}

test search-4.5 {a marker half a period after its reference edge fails} -body {
    measure::round_trips [ref_edges 9] [ns 8.9] [ns 16.0] [ns 5] [ns 20]
} -returnCodes error -result {measure: the marker at 8.9e-09 s has no reference edge within half a period before it}

test search-4.6 {a marker ahead of every reference edge fails} -body {
    measure::round_trips [ref_edges 9] [ns 1.0] [ns 11.0] [ns 5] [ns 20]
} -returnCodes error -result {measure: the marker at 1e-09 s has no reference edge within half a period before it}

test search-4.7 {a garbled return fails} -body {
    measure::round_trips [ref_edges 9] [ns 6.65] {nan} [ns 5] [ns 20]
} -returnCodes error -result {measure: returns holds "nan", which is not a number}

test search-5.1 {the round trips either side of 2T} -body {
    measure::either_side {9.55 9.84 10.13 10.43} 10 0.018
} -result {1 2}

test search-5.2 {a value inside the band is passed over below the limit} -body {
    measure::either_side {9.70 9.99 10.28} 10 0.018
} -result {0 2}

test search-5.3 {a value inside the band is passed over above the limit} -body {
    measure::either_side {9.72 10.01 10.30} 10 0.018
} -result {0 2}

test search-5.4 {a value on the limit without a band counts as neither side} -body {
    measure::either_side {9.7 10.0 10.3} 10 0
} -result {0 2}

test search-5.5 {values all under the limit fail} -body {
    measure::either_side {9.2 9.5 9.8} 10 0.018
} -returnCodes error -result {measure: the values do not lie more than 0.018 either side of 10}

test search-5.6 {values all over the limit fail} -body {
    measure::either_side {9.99 10.2 10.5} 10 0.018
} -returnCodes error -result {measure: the values do not lie more than 0.018 either side of 10}

test search-5.7 {falling values fail} -body {
    measure::either_side {10.43 10.13 9.84} 10 0.018
} -returnCodes error -result {measure: the values do not rise (10.43 then 10.13)}

test search-5.8 {a garbled value fails} -body {
    measure::either_side {9.8 inf} 10 0.018
} -returnCodes error -result {measure: values holds "inf", which is not a number}

test search-5.9 {a negative band fails} -body {
    measure::either_side {9.8 10.2} 10 -0.018
} -returnCodes error -result {measure: the band must not be negative, not -0.018}

# ------------------------------------------------------------------
# Marker
# ------------------------------------------------------------------

test search-6.1 {one MID rise in each four-cycle window} -body {
    measure::marker_misses [ref_edges 14] [ns {11.5 31.5 51.5}] 1 4
} -result 0

test search-6.2 {a missing MID rise is one miss} -body {
    measure::marker_misses [ref_edges 14] [ns {11.5 51.5}] 1 4
} -result 1

test search-6.3 {two MID rises in one window are one miss} -body {
    measure::marker_misses [ref_edges 14] [ns {11.5 16.5 31.5 51.5}] 1 4
} -result 1

test search-6.4 {MID at the reference rate misses every window} -body {
    set rises {}
    for {set n 0} {$n < 13} {incr n} { lappend rises [expr {(5.5 + 5.0 * $n) * 1e-9}] }
    measure::marker_misses [ref_edges 14] $rises 1 4
} -result 3

test search-6.5 {MID rises ahead of the first launch are left out} -body {
    measure::marker_misses [ref_edges 14] [ns {2.0 4.0 11.5 31.5 51.5}] 1 4
} -result 0

test search-6.6 {no whole window fails} -body {
    measure::marker_misses [ref_edges 14] [ns 61.5] 10 4
} -returnCodes error -result {measure: no whole window of 4 reference cycles from edge 10}

test search-6.7 {a garbled division fails} -body {
    measure::marker_misses [ref_edges 14] [ns 11.5] 1 four
} -returnCodes error -result {measure: the division must be a whole number of at least 1, not "four"}

test search-6.8 {a garbled MID rise fails} -body {
    measure::marker_misses [ref_edges 14] {1.15e-08 -} 1 4
} -returnCodes error -result {measure: MID rises holds "-", which is not a number}

# ------------------------------------------------------------------
# Code registers
# ------------------------------------------------------------------

test search-7.1 {registers that hold the words sent} -body {
    measure::register_errors $words [word_bits $words] 1.8
} -result 0

test search-7.2 {one wrong bit is one error} -body {
    set bits [word_bits $words]
    lset bits 11 1 1.8
    measure::register_errors $words $bits 1.8
} -result 1

test search-7.3 {two wrong bits in one word are one error} -body {
    set bits [word_bits $words]
    lset bits 0 0 1.8
    lset bits 5 0 1.8
    measure::register_errors $words $bits 1.8
} -result 1

test search-7.4 {a bit between the logic levels is an error} -body {
    set bits [word_bits $words]
    lset bits 3 1 0.9
    measure::register_errors $words $bits 1.8
} -result 1

test search-7.5 {bits read LSB first are wrong in both words} -body {
    measure::register_errors $words [lreverse [word_bits $words]] 1.8
} -result 2

test search-7.6 {a missing sample fails} -body {
    set bits [word_bits $words]
    lset bits 2 [lrange [lindex $bits 2] 0 0]
    measure::register_errors $words $bits 1.8
} -returnCodes error -result {measure: 1 samples of a bit against 2 words}

test search-7.7 {a word wider than the register fails} -body {
    measure::register_errors {4096} [word_bits {0}] 1.8
} -returnCodes error -result {measure: word "4096" does not fit in 12 bits}

test search-7.8 {a garbled sample fails} -body {
    set bits [word_bits $words]
    lset bits 4 0 nan
    measure::register_errors $words $bits 1.8
} -returnCodes error -result {measure: bit samples holds "nan", which is not a number}

test search-7.9 {no words fails} -body {
    measure::register_errors {} [word_bits {}] 1.8
} -returnCodes error -result {measure: no words sent to compare}

# ------------------------------------------------------------------
# Scan around the crossing
# ------------------------------------------------------------------

set search_procedures_only 1
source [file join $tests_dir .. benches search.tcl]

# A leg of 1.27 ns at code 0, 135 ps a coarse step and 5 ps a fine step
proc leg_delays {} {
    set coarse {}
    set fine {}
    for {set code 0} {$code < 64} {incr code} {
        lappend coarse [expr {1.27 + 0.135 * $code}]
        lappend fine [expr {0.005 * $code}]
    }
    return [dict create coarse $coarse fine $fine]
}

test search-estimate-1 {the marker's 0.6 ns takes two codes off the one-period code} -body {
    list [search::estimate [leg_delays] 5.0 0.6] [search::estimate [leg_delays] 5.0 0]
} -result {25 27}

test search-estimate-2 {a larger allowance gives a lower code} -body {
    list [search::estimate [leg_delays] 5.0 1.0] [search::estimate [leg_delays] 5.0 0.3]
} -result {23 26}

test search-estimate-3 {an allowance that is not a number fails} -body {
    search::estimate [leg_delays] 5.0 abc
} -returnCodes error -match glob -result {*marker allowance must be a number*}

test search-estimate-4 {a period under the least delay fails} -body {
    search::estimate [leg_delays] 1.4 0.6
} -returnCodes error -match glob -result {*below the least delay*}

test search-codes-1 {two codes below and two above the estimate} -body {
    search::codes 25 2 2
} -result {23 24 25 26 27}

test search-codes-2 {a scan past either end of the coarse codes fails} -body {
    list [catch {search::codes 1 2 2} low] [catch {search::codes 62 2 2} high] $high
} -match glob -result {1 1 *scan from 60 to 64 around the estimate 62 leaves the coarse codes*}

test search-crossing-1 {a step at the estimate or one code under it passes} -body {
    list [dict get [search::crossing {23 24 25 26 27} {1 1 1 0 0} 25] last_one] \
        [dict get [search::crossing {23 24 25 26 27} {1 1 0 0 0} 25] last_one]
} -result {25 24}

test search-crossing-2 {a step between the last two codes fails} -body {
    search::crossing {23 24 25 26 27} {1 1 1 1 0} 25
} -returnCodes error -match glob -result {*between codes 26 and 27, at the edge of the scan from 23 to 27, so the estimate 25 is off*}

test search-crossing-3 {a step between the first two codes fails} -body {
    search::crossing {23 24 25 26 27} {1 0 0 0 0} 25
} -returnCodes error -match glob -result {*between codes 23 and 24, at the edge*}

test search-crossing-4 {a scan that reads 1 throughout fails} -body {
    search::crossing {23 24 25 26 27} {1 1 1 1 1} 25
} -returnCodes error -match glob -result {*no single step in the scan around the estimate 25*}

test search-crossing-5 {decisions that step back to 1 fail} -body {
    search::crossing {23 24 25 26 27} {1 1 0 1 0} 25
} -returnCodes error -match glob -result {*not monotone*}

test search-crossing-6 {a garbled decision fails} -body {
    search::crossing {23 24 25 26 27} {1 1 x 0 0} 25
} -returnCodes error -match glob -result {*neither 0 nor 1*}

cleanupTests
