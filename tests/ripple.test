# ------------------------------------------------------------------
# ripple.test: time-interval error of MID edges
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
source [file join $tests_dir .. benches leg_table.tcl]
source [file join $tests_dir .. scripts jitter.tcl]
set cases [makeDirectory ripple [file join $tests_dir cases]]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

# Lists of numbers equal to within 1e-6 in the units of the test.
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

proc scaled {values factor} {
    lmap value $values {expr {$value * $factor}}
}

# Edges of a clock at period (s) from 10 ns, each moved by its error in
# picoseconds.
proc clock_edges {period errors_ps} {
    set edges {}
    set index 0
    foreach error $errors_ps {
        lappend edges [expr {10e-9 + $index * $period + $error * 1e-12}]
        incr index
    }
    return $edges
}

# Errors in picoseconds of a clock moved by a cosine of amplitude_ps
# with a period of ten edges, centred on the middle edge. It is even
# about that edge, so a line through the edges keeps the clock's period.
proc cosine_errors {count amplitude_ps} {
    set middle [expr {($count - 1) / 2.0}]
    set errors {}
    for {set index 0} {$index < $count} {incr index} {
        lappend errors [expr {$amplitude_ps * cos(2 * acos(-1) * ($index - $middle) / 10.0)}]
    }
    return $errors
}

# MID as ngspice wrdata writes it on a 10 ps grid, with 50 ps linear
# edges that start at the given rise times and a 2.5 ns high time.
proc write_clock {path rises stop} {
    set handle [open $path w]
    puts $handle [format " %-15s %-15s" time v(mid)]
    for {set n 0} {$n * 10e-12 <= $stop} {incr n} {
        set time [expr {$n * 10e-12}]
        set value 0.0
        foreach rise $rises {
            set phase [expr {$time - $rise}]
            if {$phase < 0 || $phase > 2.6e-9} { continue }
            if {$phase < 50e-12} {
                set value [expr {1.8 * $phase / 50e-12}]
            } elseif {$phase < 2.5e-9} {
                set value 1.8
            } else {
                set value [expr {1.8 * (1.0 - ($phase - 2.5e-9) / 50e-12)}]
            }
        }
        puts $handle [format " %.8e  %.8e " $time $value]
    }
    close $handle
}

# Six errors (ps) with no mean and no slope against the edge index,
# whose lowest comes ahead of its highest.
set low_first {1 -4 2 3 -1 -1}

# ------------------------------------------------------------------
# Line through the edges
# ------------------------------------------------------------------

test ripple-1.1 {an ideal clock has its period and no error} -body {
    set fit [jitter::interval_errors [clock_edges 5e-9 {0 0 0 0 0}]]
    concat [expr {[dict get $fit period] * 1e9}] [scaled [dict get $fit errors] 1e12]
} -match approx -result {5 0 0 0 0 0}

test ripple-1.2 {errors with no mean and slope come back in order and sign} -body {
    set fit [jitter::interval_errors [clock_edges 5e-9 $low_first]]
    concat [expr {[dict get $fit period] * 1e9}] [scaled [dict get $fit errors] 1e12]
} -match approx -result [concat 5 $low_first]

test ripple-1.3 {a longer period is taken into the line} -body {
    set fit [jitter::interval_errors [clock_edges 5.002e-9 $low_first]]
    concat [expr {[dict get $fit period] * 1e9}] [scaled [dict get $fit errors] 1e12]
} -match approx -result [concat 5.002 $low_first]

test ripple-1.4 {a middle edge late by d gives errors of -d/3 and 2d/3} -body {
    set fit [jitter::interval_errors [clock_edges 5e-9 {0 9 0}]]
    concat [expr {[dict get $fit period] * 1e9}] [scaled [dict get $fit errors] 1e12]
} -match approx -result {5 -3 6 -3}

test ripple-1.5 {the last edge late by d lengthens the period by d/2} -body {
    set fit [jitter::interval_errors [clock_edges 5e-9 {0 0 6}]]
    concat [expr {[dict get $fit period] * 1e9}] [scaled [dict get $fit errors] 1e12]
} -match approx -result {5.003 1 -2 1}

test ripple-1.6 {two edges are too few} -body {
    jitter::interval_errors {1e-9 6e-9}
} -returnCodes error -result {jitter: 2 clock edges, at least 3 are needed for a time-interval error}

test ripple-1.7 {no edges fail} -body {
    jitter::interval_errors {}
} -returnCodes error -result {jitter: 0 clock edges, at least 3 are needed for a time-interval error}

test ripple-1.8 {swapped edges fail} -body {
    jitter::interval_errors {1e-9 11e-9 6e-9 16e-9}
} -returnCodes error -result {jitter: the clock edges do not rise (1.1e-08 s then 6e-09 s)}

test ripple-1.9 {a repeated edge fails} -body {
    jitter::interval_errors {1e-9 6e-9 6e-9 11e-9}
} -returnCodes error -result {jitter: the clock edges do not rise (6e-09 s then 6e-09 s)}

test ripple-1.10 {a garbled edge fails} -body {
    jitter::interval_errors {1e-9 nan 11e-9}
} -returnCodes error -result {measure: clock edges holds "nan", which is not a number}

# ------------------------------------------------------------------
# Peak-to-peak
# ------------------------------------------------------------------

test ripple-2.1 {lowest error ahead of the highest} -body {
    set result [jitter::peak_to_peak [clock_edges 5e-9 $low_first]]
    list [expr {[dict get $result period] * 1e9}] [expr {[dict get $result jitter] * 1e12}]
} -match approx -result {5 7}

test ripple-2.2 {highest error ahead of the lowest} -body {
    set result [jitter::peak_to_peak [clock_edges 5e-9 [lreverse $low_first]]]
    list [expr {[dict get $result period] * 1e9}] [expr {[dict get $result jitter] * 1e12}]
} -match approx -result {5 7}

test ripple-2.3 {the same errors with the opposite sign} -body {
    set result [jitter::peak_to_peak [clock_edges 5e-9 [scaled $low_first -1]]]
    expr {[dict get $result jitter] * 1e12}
} -match approx -result 7

test ripple-2.4 {a cosine over four periods and one edge, on a drifting clock} -body {
    set result [jitter::peak_to_peak [clock_edges 5.001e-9 [cosine_errors 41 14]]]
    list [expr {[dict get $result period] * 1e9}] [expr {[dict get $result jitter] * 1e12}]
} -match approx -result {5.001 28}

test ripple-2.5 {a steady drift is no jitter} -body {
    set result [jitter::peak_to_peak [clock_edges 4.999e-9 [lrepeat 41 0]]]
    list [expr {[dict get $result period] * 1e9}] [expr {[dict get $result jitter] * 1e12}]
} -match approx -result {4.999 0}

# ------------------------------------------------------------------
# Window
# ------------------------------------------------------------------

test ripple-3.1 {edges after the window start} -body {
    jitter::window {1 2 3 4 5} 2.5 2
} -result {3 4}

test ripple-3.2 {an edge on the window start is in the window} -body {
    jitter::window {1 2 3 4 5} 3 3
} -result {3 4 5}

test ripple-3.3 {a start ahead of every edge takes the first} -body {
    jitter::window {1 2 3 4 5} 0 2
} -result {1 2}

test ripple-3.4 {too few edges after the start fail} -body {
    jitter::window {1 2 3 4 5} 3.5 3
} -returnCodes error -result {jitter: 2 clock edges after 3.5 s, the window needs 3}

test ripple-3.5 {a count that is no whole number fails} -body {
    jitter::window {1 2 3} 0 2.5
} -returnCodes error -result {jitter: the window needs a whole number of edges of at least 1, not "2.5"}

test ripple-3.6 {edges out of order fail} -body {
    jitter::window {1 3 2 4} 0 2
} -returnCodes error -result {jitter: the clock edges do not rise (3 s then 2 s)}

test ripple-3.7 {a garbled start fails} -body {
    jitter::window {1 2 3} inf 2
} -returnCodes error -result {measure: window start holds "inf", which is not a number}

# ------------------------------------------------------------------
# From a waveform table
# ------------------------------------------------------------------

set table_path [makeFile {} mid.txt $cases]
set rises [clock_edges 5e-9 [cosine_errors 41 14]]
write_clock $table_path $rises 215e-9

test ripple-4.1 {MID rises of a table give the cosine back} -body {
    set data [measure::read_table $table_path]
    set edges [measure::edges [measure::column $data time] [measure::column $data v(mid)] 0.9 rise]
    set result [jitter::peak_to_peak [jitter::window $edges 9e-9 41]]
    list [llength $edges] [expr {[dict get $result period] * 1e9}] [expr {[dict get $result jitter] * 1e12}]
} -match approx -result {41 5 28}

test ripple-4.2 {a table with a failed point fails} -body {
    set handle [open $table_path]
    set lines [split [read $handle] \n]
    close $handle
    lset lines 500 " [lindex [regexp -all -inline {\S+} [lindex $lines 500]] 0]  nan"
    set path [makeFile [join $lines \n] garbled.txt $cases]
    measure::read_table $path
} -returnCodes error -match glob -result {measure: table * line 501: "nan" is not a number}

test ripple-4.3 {a run that stops early has too few edges} -body {
    set path [makeFile {} short.txt $cases]
    write_clock $path $rises 150e-9
    set data [measure::read_table $path]
    set edges [measure::edges [measure::column $data time] [measure::column $data v(mid)] 0.9 rise]
    jitter::window $edges 9e-9 41
} -returnCodes error -result {jitter: 28 clock edges after 9e-09 s, the window needs 41}

# ------------------------------------------------------------------
# Loaded rail
# ------------------------------------------------------------------

# A warm run of six cycles on a 5 ps grid from rest at 1.8 V. After the
# first sample VDDL follows level + (1.8 - level + fill) exp(-t/tau),
# because the line fills with less current, and VSS rises to its own
# level with the same time constant.
proc warm_rail {level fill vss tau} {
    set end [expr {0.2e-9 + 6 * 5e-9}]
    set times {}
    set vddl {}
    set ground {}
    for {set n 0} {$n * 5e-12 <= $end + 1e-15} {incr n} {
        set time [expr {$n * 5e-12}]
        lappend times $time
        set decay [expr {exp(-$time / $tau)}]
        lappend vddl [expr {$n ? $level + (1.8 - $level + $fill) * $decay : 1.8}]
        lappend ground [expr {$vss * (1 - $decay)}]
    }
    return [list $times [dict create xleg.vddl $vddl leg_vss $ground] $end]
}

test ripple-5.1 {levels, line-fill offset and time constant of a first-order rail} -body {
    lassign [warm_rail 1.765 5e-3 4.5e-3 22.86e-9] times columns end
    set entry [jitter::loaded_rail $times $columns xleg.vddl $end]
    list [dict get $entry levels xleg.vddl] [expr {[dict get $entry levels leg_vss] * 1e3}] \
        [expr {[dict get $entry offset] * 1e3}] [expr {[dict get $entry time] * 1e9}]
} -match approx -result {1.765 4.5 5 22.86}

test ripple-5.2 {a rail that fills from above has a negative offset} -body {
    lassign [warm_rail 1.665 -2e-3 6.6e-3 31.04e-9] times columns end
    set entry [jitter::loaded_rail $times $columns xleg.vddl $end]
    list [dict get $entry levels xleg.vddl] [expr {[dict get $entry offset] * 1e3}] [expr {[dict get $entry time] * 1e9}]
} -match approx -result {1.665 -2 31.04}

test ripple-5.3 {a warm run without the supply node fails} -body {
    lassign [warm_rail 1.765 5e-3 4.5e-3 22.86e-9] times columns end
    jitter::loaded_rail $times [dict remove $columns xleg.vddl] xleg.vddl $end
} -returnCodes error -result {jitter: the warm run has no xleg.vddl}

test ripple-5.4 {a node with a value short fails} -body {
    lassign [warm_rail 1.765 5e-3 4.5e-3 22.86e-9] times columns end
    dict set columns leg_vss [lrange [dict get $columns leg_vss] 0 end-1]
    jitter::loaded_rail $times $columns xleg.vddl $end
} -returnCodes error -result {jitter: the warm run has 6040 values of leg_vss against 6041 times}

test ripple-5.5 {a garbled value fails} -body {
    lassign [warm_rail 1.765 5e-3 4.5e-3 22.86e-9] times columns end
    dict set columns xleg.vddl [lreplace [dict get $columns xleg.vddl] 100 100 nan]
    jitter::loaded_rail $times $columns xleg.vddl $end
} -returnCodes error -result {measure: warm run xleg.vddl holds "nan", which is not a number}

test ripple-5.6 {an end beyond the run fails} -body {
    lassign [warm_rail 1.765 5e-3 4.5e-3 22.86e-9] times columns end
    jitter::loaded_rail $times $columns xleg.vddl [expr {$end + 1e-9}]
} -returnCodes error -result {leg_table: average window lies outside the run}

test ripple-5.7 {a settled rail gives no time constant} -body {
    set times {}
    for {set n 0} {$n <= 6040} {incr n} { lappend times [expr {$n * 5e-12}] }
    jitter::loaded_rail $times [dict create xleg.vddl [lrepeat 6041 1.765]] xleg.vddl 30.2e-9
} -returnCodes error -match glob -result {leg_table: cycle means 1.765* 1.765* 1.765* V give no rail time constant}

cleanupTests
