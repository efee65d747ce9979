# ------------------------------------------------------------------
# model.test: block and model measurement procedures
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
source [file join $tests_dir .. benches model_lib.tcl]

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

proc picoseconds {values} {
    lmap value $values {expr {$value * 1e12}}
}

# Decisions of an ideal detector whose transition is at offset (s).
proc sweep {phases offset} {
    lmap phase $phases {expr {$phase < $offset ? 1 : 0}}
}

proc phase_grid {from to step} {
    set phases {}
    for {set value $from} {$value <= $to + 1e-18} {set value [expr {$value + $step}]} {
        lappend phases $value
    }
    return $phases
}

# REF edges at 1 ns and every 5 ns, clk_ctl every fourth edge from edge
# clock_first and the marker every fourth from marker_first.
proc divider_edges {clock_first clock_delay marker_first marker_delay} {
    set refs {}
    for {set k 0} {$k < 16} {incr k} { lappend refs [expr {1e-9 + $k * 5e-9}] }
    set clocks {}
    set markers {}
    for {set k $clock_first} {$k < 16} {incr k 4} { lappend clocks [expr {[lindex $refs $k] + $clock_delay}] }
    for {set k $marker_first} {$k < 16} {incr k 4} { lappend markers [expr {[lindex $refs $k] + $marker_delay}] }
    return [list $refs $clocks $markers]
}

# LOCK waveform on a 10 ns grid, set by the latest rise or fall (s).
proc lock_wave {rises falls} {
    set events {}
    foreach rise $rises { lappend events [list $rise 1] }
    foreach fall $falls { lappend events [list $fall 0] }
    set events [lsort -real -index 0 $events]
    set times {}
    set values {}
    for {set n 0} {$n <= 400} {incr n} {
        set time [expr {$n * 10e-9}]
        set level 0
        foreach event $events {
            if {$time >= [lindex $event 0]} { set level [lindex $event 1] }
        }
        lappend times $time
        lappend values $level
    }
    return [list $times $values]
}

# Leg table with a 135 ps coarse step and a 5 ps fine step.
proc leg_delays {} {
    set coarse {}
    set fine {}
    for {set code 0} {$code < 64} {incr code} {
        lappend coarse [expr {1.27 + 0.135 * $code}]
        lappend fine [expr {0.005 * $code}]
    }
    return [list $coarse $fine]
}

# ------------------------------------------------------------------
# Detector transition
# ------------------------------------------------------------------

test transition-known "a transition at -6.3 ps on a 0.5 ps grid" -body {
    set phases [phase_grid -20e-12 20e-12 0.5e-12]
    set found [model::transition $phases [sweep $phases -6.3e-12]]
    picoseconds [list [dict get $found phase] [dict get $found width]]
} -match approx -result {-6.25 0.5}

test transition-sign "a late transition stays positive" -body {
    set phases [phase_grid -20e-12 20e-12 0.5e-12]
    set found [model::transition $phases [sweep $phases 6.3e-12]]
    picoseconds [dict get $found phase]
} -match approx -result 6.25

test transition-order "phases in any order, as a search visits them" -body {
    set phases {22e-12 -41.9e-12 -9.9e-12 6.2e-12 -1.9e-12 -5.8e-12 -7.8e-12 -6.8e-12 -6.3e-12 -6.05e-12 -6.18e-12}
    set found [model::transition $phases [sweep $phases -6.2e-12]]
    picoseconds [list [dict get $found phase] [dict get $found width]]
} -match approx -result {-6.24 0.12}

test transition-interleaved "interleaved decisions give their overlap as width" -body {
    set phases {-3e-12 -2e-12 -1e-12 0 1e-12 2e-12}
    set found [model::transition $phases {1 1 0 1 0 0}]
    picoseconds [list [dict get $found phase] [dict get $found width]]
} -match approx -result {-0.5 1.0}

test transition-no-crossing "a sweep on one side of the transition fails" -body {
    model::transition {-3e-12 -2e-12 -1e-12} {1 1 1}
} -returnCodes error -match glob -result "*never crossed*"

test transition-garbled "a decision other than 0 or 1 fails" -body {
    model::transition {-1e-12 0 1e-12} {1 2 0}
} -returnCodes error -match glob -result "*neither 0 nor 1*"

test transition-not-number "a phase that is not a number fails" -body {
    model::transition {-1e-12 nan 1e-12} {1 1 0}
} -returnCodes error -match glob -result "*not a number*"

test transition-lengths "phases and decisions of unequal length fail" -body {
    model::transition {-1e-12 0 1e-12} {1 0}
} -returnCodes error -match glob -result "*3 phases against 2 decisions*"

test transition-empty "no phases fail" -body {
    model::transition {} {}
} -returnCodes error -match glob -result "*no phases*"

# ------------------------------------------------------------------
# Detector offset
# ------------------------------------------------------------------

# Phases (ps) and decisions of the detector run at ss_n40C_1v71 on
# commit b617338, whose short steps left a 1.35 ps gap.
set cold_phases    {31.2361 -32.6570 -0.5322 -11.4344 -3.6163 -6.1607 -8.1055 -9.0944 -9.5958 -9.8490 -9.9760 -10.0396 -10.0717 -10.0876}
set cold_decisions {0 1 0 1 0 0 0 0 0 0 0 0 0 0}

proc detector_case {phases_ps decisions} {
    dict create phases [lmap phase $phases_ps {expr {$phase * 1e-12}}] decisions $decisions
}

proc offset_and_width {run} {
    set found [model::detector_offset $run]
    format "%.4f %.4f" [dict get $found offset_ps] [dict get $found offset_width_ps]
}

test offset-known "last 1 at -2 ps and first 0 at -1 ps" -body {
    offset_and_width [detector_case {-3 -2 -1 0 1 2} {1 1 0 0 0 0}]
} -match glob -result {-1.5000 1.0000} -output "offset_width_ps = 1.000\n" \
  -errorOutput "*1.00 ps wide*middle is taken*"

test offset-narrow "a 0.25 ps gap gives no note" -body {
    offset_and_width [detector_case {-6.5 -6.25 -6 5} {1 1 0 0}]
} -match glob -result {-6.1250 0.2500} -output "offset_width_ps = 0.250\n" -errorOutput ""

test offset-late "a late transition stays positive" -body {
    offset_and_width [detector_case {6.25 6.5 -20 30} {1 0 1 0}]
} -match glob -result {6.3750 0.2500} -output "offset_width_ps = 0.250\n"

test offset-cold-gap "the 1.35 ps gap of the cold crossing gives its middle" -body {
    offset_and_width [detector_case $cold_phases $cold_decisions]
} -match glob -result {-10.7610 1.3468} -output "offset_width_ps = 1.347\n" \
  -errorOutput "model: the detector transition is 1.35 ps wide, over the 0.5 ps resolution, and its middle is taken\n"

test offset-orders "the same decisions in the reverse order" -body {
    offset_and_width [detector_case [lreverse $cold_phases] [lreverse $cold_decisions]]
} -match glob -result {-10.7610 1.3468} -output "*" -errorOutput "*"

test offset-interleaved-narrow "decisions interleaved over 1 ps" -body {
    offset_and_width [detector_case {-3 -2 -1 0 1 2} {1 1 0 1 0 0}]
} -match glob -result {-0.5000 1.0000} -output "offset_width_ps = 1.000\n" -errorOutput "*"

test offset-interleaved-wide "decisions interleaved over 4 ps fail" -body {
    model::detector_offset [detector_case {-5 -4 -3 -2 -1 0 1 2} {1 1 0 1 0 0 1 0}]
} -returnCodes error -match glob -result "*change over 4.00 ps of phase, more than the 3.0 ps*"

test offset-gap-wide "a search that stops 4 ps short fails" -body {
    model::detector_offset [detector_case {-10 0 -6 -4} {1 0 0 0}]
} -returnCodes error -match glob -result "*change over 4.00 ps*"

test offset-wrong-sense "a detector reading 0 early and 1 late fails" -body {
    model::detector_offset [detector_case {-8 -4 -2 2 4 8} {0 0 0 1 1 1}]
} -returnCodes error -match glob -result "*change over 16.00 ps*"

test offset-bound "a tighter bound stops a 1.35 ps gap" -body {
    model::detector_offset [detector_case $cold_phases $cold_decisions] 1e-12
} -returnCodes error -match glob -result "*change over 1.35 ps of phase, more than the 1.0 ps*"

test offset-garbled "a decision other than 0 or 1 fails" -body {
    model::detector_offset [detector_case {-1 0 1} {1 x 0}]
} -returnCodes error -match glob -result "*neither 0 nor 1*"

test offset-missing "a run without decisions fails" -body {
    model::detector_offset [dict create phases {-1e-12 0 1e-12}]
} -returnCodes error -match glob -result "*decisions*"

# ------------------------------------------------------------------
# Divider timing
# ------------------------------------------------------------------

test divider-known "clk_ctl 321 ps after its edge, marker 449 ps after the next" -body {
    lassign [divider_edges 0 321e-12 1 449e-12] refs clocks markers
    set timing [model::divider_timing $refs $clocks $markers 5e-9]
    list [expr {[dict get $timing clock_delay] * 1e12}] [expr {[dict get $timing marker_delay] * 1e12}] \
        [dict get $timing marker_phase]
} -match approx -result {321 449 1}

test divider-late-marker "a marker launched one edge later reads phase 2" -body {
    lassign [divider_edges 0 321e-12 2 449e-12] refs clocks markers
    dict get [model::divider_timing $refs $clocks $markers 5e-9] marker_phase
} -result 2

test divider-slow-marker "a marker over half a period after its edge fails" -body {
    lassign [divider_edges 0 321e-12 1 2.6e-9] refs clocks markers
    model::divider_timing $refs $clocks $markers 5e-9
} -returnCodes error -match glob -result "*half a period or more*"

test divider-spread "marker delays that differ by over 1 ps fail" -body {
    lassign [divider_edges 0 321e-12 1 449e-12] refs clocks markers
    lset markers 1 [expr {[lindex $markers 1] + 2e-12}]
    model::divider_timing $refs $clocks $markers 5e-9
} -returnCodes error -match glob -result "*marker delays spread*"

test divider-wandering "a marker that moves against clk_ctl fails" -body {
    lassign [divider_edges 0 321e-12 1 449e-12] refs clocks markers
    lset markers 1 [expr {[lindex $markers 1] + 5e-9}]
    model::divider_timing $refs $clocks $markers 5e-9
} -returnCodes error -match glob -result "*varying edges*"

test divider-missing "no marker edges fail" -body {
    lassign [divider_edges 0 321e-12 1 449e-12] refs clocks markers
    model::divider_timing $refs $clocks {} 5e-9
} -returnCodes error -match glob -result "*no marker_edges*"

test divider-early "an edge before the first REF edge fails" -body {
    lassign [divider_edges 0 321e-12 1 449e-12] refs clocks markers
    model::divider_timing $refs [linsert $clocks 0 0.5e-9] $markers 5e-9
} -returnCodes error -match glob -result "*no REF edge before it*"

# ------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------

test lock-known "LOCK rising at 1.3 us after a release at 0.3 ns" -body {
    lassign [lock_wave {1.305e-6} {}] times values
    expr {[model::lock_time $times $values 0.3e-9] * 1e6}
} -match approx -result 1.3047

test lock-relock "a LOCK that drops and rises again counts from its last rise" -body {
    lassign [lock_wave {1.005e-6 2.505e-6} {1.805e-6}] times values
    expr {[model::lock_time $times $values 0.3e-9] * 1e6}
} -match approx -result 2.5047

test lock-lost "a LOCK that ends low gives no lock time" -body {
    lassign [lock_wave {1.005e-6} {2.005e-6}] times values
    model::lock_time $times $values 0.3e-9
} -result {}

test lock-early "a LOCK rise before the release fails" -body {
    lassign [lock_wave {0.205e-6} {}] times values
    model::lock_time $times $values 0.3e-6
} -returnCodes error -match glob -result "*before the reset release*"

test lock-garbled "a LOCK value that is not a number fails" -body {
    lassign [lock_wave {1.005e-6} {}] times values
    lset values 10 x
    model::lock_time $times $values 0.3e-9
} -returnCodes error -match glob -result "*not a number*"

test lock-lengths "times and values of unequal length fail" -body {
    lassign [lock_wave {1.005e-6} {}] times values
    model::lock_time [lrange $times 1 end] $values 0.3e-9
} -returnCodes error -match glob -result "*LOCK values*"

# ------------------------------------------------------------------
# Dither pair
# ------------------------------------------------------------------

test dither-plain "a one-step dither inside one coarse code" -body {
    model::dither_pair {{27 12} {27 13} {27 14} {27 13} {27 14} {27 13}} 23 4
} -result {lower {27 13} upper {27 14} span 1}

test dither-carry "a dither across a carry ranks by coarse times CARRY plus fine" -body {
    model::dither_pair {{27 22} {28 0} {27 22} {28 0}} 23 4
} -result {lower {27 22} upper {28 0} span 1}

test dither-carry-reversed "the same dither in the other order" -body {
    model::dither_pair {{28 0} {27 22} {28 0} {27 22}} 23 4
} -result {lower {27 22} upper {28 0} span 1}

test dither-window "only the last updates count" -body {
    dict get [model::dither_pair {{20 0} {27 15} {27 13} {27 14}} 23 3] lower
} -result {27 13}

test dither-short "fewer updates than the window fail" -body {
    model::dither_pair {{27 13} {27 14}} 23 4
} -returnCodes error -match glob -result "*needs 4*"

test dither-range "a code out of range fails" -body {
    model::dither_pair {{27 13} {27 64}} 23 2
} -returnCodes error -match glob -result "*out of range*"

test dither-carry-zero "a CARRY of 0 fails" -body {
    model::dither_pair {{27 13} {27 14}} 0 2
} -returnCodes error -match glob -result "*CARRY must be*"

# ------------------------------------------------------------------
# Relock across a carry
# ------------------------------------------------------------------

test carry-case "lock 1.5 fine steps under coarse 28, preset 28/2" -body {
    lassign [leg_delays] coarse fine
    set case [model::carry_case $coarse $fine 27 5e-9]
    concat [dict get $case offset_ps] [dict get $case preset]
} -match approx -result {85.0 28 2}

test carry-case-top "no coarse code above 63 fails" -body {
    lassign [leg_delays] coarse fine
    model::carry_case $coarse $fine 63 5e-9
} -returnCodes error -match glob -result "*from 0 to 62*"

test carry-case-short "a short table fails" -body {
    lassign [leg_delays] coarse fine
    model::carry_case [lrange $coarse 0 62] $fine 27 5e-9
} -returnCodes error -match glob -result "*64 coarse and 64 fine*"

test carry-case-garbled "a table entry that is not a number fails" -body {
    lassign [leg_delays] coarse fine
    lset fine 10 abc
    model::carry_case $coarse $fine 27 5e-9
} -returnCodes error -match glob -result "*not a number*"

cleanupTests
