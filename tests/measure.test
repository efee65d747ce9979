# ------------------------------------------------------------------
# measure.test: waveform measurement procedures
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
source [file join $tests_dir .. scripts measure.tcl]
set cases [makeDirectory measure [file join $tests_dir cases]]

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

proc skew_values {pairs factor} {
    lmap pair $pairs {expr {[lindex $pair 1] * $factor}}
}

# Trapezoid clock with linear edges: low, rise, high for high_time, fall.
proc clock_value {time delay high_time} {
    set period 5e-9
    set edge   50e-12
    set vdd    1.8
    set phase [expr {$time - $delay - $period * floor(($time - $delay) / $period)}]
    if {$phase < $edge} {
        return [expr {$vdd * $phase / $edge}]
    }
    if {$phase < $edge + $high_time} {
        return $vdd
    }
    if {$phase < 2 * $edge + $high_time} {
        return [expr {$vdd * (1.0 - ($phase - $edge - $high_time) / $edge)}]
    }
    return 0.0
}

# REF and MID at 200 MHz with 50 ps edges on a 10 ps grid, written as
# ngspice wrdata does. MID is 12 ps late and high 30 ps less than REF.
proc write_clocks {path} {
    set handle [open $path w]
    puts $handle [format " %-15s %-15s %-15s" time v(ref) v(mid)]
    for {set n 0} {$n <= 1500} {incr n} {
        set time [expr {$n * 10e-12}]
        puts $handle [format " %.8e  %.8e  %.8e " $time \
            [clock_value $time 0.0 2.45e-9] [clock_value $time 12e-12 2.42e-9]]
    }
    close $handle
}

# Park-Miller sequence of codes from 0 to 63.
proc codes {count} {
    set seed 12345
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set seed [expr {($seed * 16807) % 2147483647}]
        lappend result [expr {$seed % 64}]
    }
    return $result
}

# Decision n is 1 (add delay) when code n-lag is at or below 29.
proc delayed_decisions {codes lag} {
    set result [lrepeat $lag 0]
    foreach code [lrange $codes 0 end-$lag] {
        lappend result [expr {$code <= 29}]
    }
    return $result
}

# One MID edge every 5 ns. The skew is 40 ps before edge step and
# dithers between -3 ps and +3 ps from it on.
proc step_skews {count step} {
    set dither {-3 1 3 -1 0 2 -2}
    set pairs {}
    for {set n 0} {$n < $count} {incr n} {
        if {$n < $step} {
            set skew 40e-12
        } else {
            set skew [expr {[lindex $dither [expr {$n % 7}]] * 1e-12}]
        }
        lappend pairs [list [expr {$n * 5e-9 + $skew}] $skew]
    }
    return $pairs
}

set clocks_path [makeFile {} clocks.txt $cases]
write_clocks $clocks_path

set small_table [makeFile [join {
    " time            v(ref)          ref"
    " 0.00000000e+00  0.00000000e+00  1.80000000e+00"
    " 1.00000000e-11\t9.00000000e-01  9.00000000e-01"
    " 2.00000000e-11  1.80000000e+00  0.00000000e+00 "
} \n] small.txt $cases]

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

test measure-1.1 {read_table column names} -body {
    dict keys [measure::read_table $small_table]
} -result {time v(ref) ref}

test measure-1.2 {read_table column values} -body {
    set table [measure::read_table $small_table]
    concat [measure::column $table time] [measure::column $table v(ref)] [measure::column $table ref]
} -match approx -result {0 1e-11 2e-11 0 0.9 1.8 1.8 0.9 0}

test measure-1.3 {read_table fails on a missing file} -body {
    measure::read_table [file join $cases missing.txt]
} -returnCodes error -result "measure: cannot read table [file join $cases missing.txt]"

test measure-1.4 {read_table fails on an empty file} -setup {
    set path [makeFile {} empty.txt $cases]
    close [open $path w]
} -body {
    measure::read_table $path
} -returnCodes error -result "measure: table [file join $cases empty.txt] is empty"

test measure-1.5 {read_table fails without a header line} -setup {
    set path [makeFile "0 0\n1e-12 1\n" noheader.txt $cases]
} -body {
    measure::read_table $path
} -returnCodes error -match glob -result "measure: table */noheader.txt has no header line*"

test measure-1.6 {read_table fails on a garbled row} -setup {
    set path [makeFile "time v(mid)\n0 0\n1e-12 0.4x\n2e-12 0.8\n" garbled.txt $cases]
} -body {
    measure::read_table $path
} -returnCodes error -match glob -result {measure: table */garbled.txt line 3: "0.4x" is not a number}

test measure-1.7 {read_table fails on nan from a failed run} -setup {
    set path [makeFile "time v(mid)\n0 0\n1e-12 nan\n" nan.txt $cases]
} -body {
    measure::read_table $path
} -returnCodes error -match glob -result {measure: table */nan.txt line 3: "nan" is not a number}

test measure-1.8 {read_table fails on a short row} -setup {
    set path [makeFile "time v(ref) v(mid)\n0 0 0\n1e-12 0.4\n" short.txt $cases]
} -body {
    measure::read_table $path
} -returnCodes error -match glob -result {measure: table */short.txt line 3 has 2 fields, the header has 3}

test measure-1.9 {read_table fails on fewer than 2 rows} -setup {
    set path [makeFile "time v(ref)\n0 0\n" onerow.txt $cases]
} -body {
    measure::read_table $path
} -returnCodes error -match glob -result {measure: table */onerow.txt needs at least 2 rows of data, it has 1}

test measure-1.10 {read_table fails on time that does not increase} -setup {
    set path [makeFile "time v(ref)\n0 0\n2e-12 1\n2e-12 1.5\n" backwards.txt $cases]
} -body {
    measure::read_table $path
} -returnCodes error -match glob -result {measure: table */backwards.txt line 4: time 2e-12 does not increase from 2e-12}

test measure-1.11 {read_table fails when time is not the first column} -setup {
    set path [makeFile "v(ref) time\n0 0\n1 1e-12\n" notime.txt $cases]
} -body {
    measure::read_table $path
} -returnCodes error -match glob -result {measure: table */notime.txt starts with column "v(ref)", not time}

test measure-1.12 {read_table fails on a repeated column name} -setup {
    set path [makeFile "time mid mid\n0 0 0\n1e-12 1 1\n" repeated.txt $cases]
} -body {
    measure::read_table $path
} -returnCodes error -match glob -result {measure: table */repeated.txt repeats a column name: time mid mid}

test measure-2.1 {column fails on an unknown name} -body {
    measure::column [measure::read_table $small_table] v(mid)
} -returnCodes error -result {measure: no column "v(mid)" in the table (columns: time v(ref) ref)}

# ------------------------------------------------------------------
# Edges and skew
# ------------------------------------------------------------------

set clocks [measure::read_table $clocks_path]
set times  [measure::column $clocks time]
set ref    [measure::column $clocks v(ref)]
set mid    [measure::column $clocks v(mid)]

test measure-3.1 {rising REF edges interpolate between samples} -body {
    scaled [measure::edges $times $ref 0.9 rise] 1e9
} -match approx -result {0.025 5.025 10.025}

test measure-3.2 {falling REF edges} -body {
    scaled [measure::edges $times $ref 0.9 fall] 1e9
} -match approx -result {2.525 7.525 12.525}

test measure-3.3 {rising and falling MID edges} -body {
    scaled [concat [measure::edges $times $mid 0.9 rise] [measure::edges $times $mid 0.9 fall]] 1e9
} -match approx -result {0.037 5.037 10.037 2.507 7.507 12.507}

test measure-3.4 {edges rejects an unknown direction} -body {
    measure::edges $times $ref 0.9 up
} -returnCodes error -result {measure: edge direction must be rise or fall, not "up"}

test measure-3.5 {a sample on the threshold counts as above it} -body {
    list [measure::edges {0 1 2 3} {0 0.9 0.9 0} 0.9 rise] [measure::edges {0 1 2 3} {0 0.9 0.9 0} 0.9 fall]
} -match approx -result {1 2}

test measure-4.1 {midpoint skew on rising edges is +12 ps} -body {
    set pairs [measure::skews [measure::edges $times $ref 0.9 rise] \
                   [measure::edges $times $mid 0.9 rise] 5e-9]
    concat [scaled [lindex $pairs 0 0] 1e9] [skew_values $pairs 1e12]
} -match approx -result {0.037 12 12 12}

test measure-4.2 {falling edges give a different skew} -body {
    skew_values [measure::skews [measure::edges $times $ref 0.9 fall] \
                     [measure::edges $times $mid 0.9 fall] 5e-9] 1e12
} -match approx -result {-18 -18 -18}

test measure-4.3 {swapped arguments give the opposite sign} -body {
    skew_values [measure::skews [measure::edges $times $mid 0.9 rise] \
                     [measure::edges $times $ref 0.9 rise] 5e-9] 1e12
} -match approx -result {-12 -12 -12}

test measure-4.4 {skew takes the nearer REF edge on either side} -body {
    skew_values [measure::skews {0 5000e-12 10000e-12} \
                     {4990e-12 5020e-12 2400e-12 2600e-12 7490e-12} 5e-9] 1e12
} -match approx -result {-10 20 2400 -2400 2490}

test measure-4.5 {skew wraps beyond the last REF edge} -body {
    skew_values [measure::skews {0 5000e-12} {-30e-12 9990e-12 12490e-12} 5e-9] 1e12
} -match approx -result {-30 -10 2490}

test measure-4.6 {skew fails without REF edges} -body {
    measure::skews {} {1e-9} 5e-9
} -returnCodes error -result {measure: no reference edges to measure skew against}

# ------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------

test measure-5.1 {mean} -body {
    measure::mean {1 2 6}
} -match approx -result 3

test measure-5.2 {peak-to-peak with the maximum first and last} -body {
    list [measure::peak_to_peak {5 1 3}] [measure::peak_to_peak {1 3 5}] \
        [measure::peak_to_peak {3 -2 7 0}]
} -match approx -result {4 4 9}

test measure-5.3 {mean fails on an empty list} -body {
    measure::mean {} skews
} -returnCodes error -result {measure: no skews to take the mean of}

test measure-5.4 {peak-to-peak fails on an empty list} -body {
    measure::peak_to_peak {}
} -returnCodes error -result {measure: no values to take the peak-to-peak of}

test measure-6.1 {settle index with an outlier above the band} -body {
    set values {5 1.5 0 -1 1 0 -1 1}
    set times  {0 1 2 3 4 5 6 7}
    list [measure::settle_index $times $values 4 0] [measure::settle_index $times $values 4 0.5]
} -result {2 1}

test measure-6.2 {settle index with an outlier below the band} -body {
    set values {-5 -1.5 0 1 -1 0 1 -1}
    set times  {0 1 2 3 4 5 6 7}
    list [measure::settle_index $times $values 4 0] [measure::settle_index $times $values 4 0.5]
} -result {2 1}

test measure-6.3 {settle index fails when the band is longer than the list} -body {
    measure::settle_index {0 1 2} {1 2 3} 4 0
} -returnCodes error -result {measure: settling band needs 4 values, only 3 given}

# ------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------

# Edge 33 near 165 ns is the first in the band and the release is at
# 101 ns, so relock takes ceil(64 ns / 5 ns) = 13 cycles.
test measure-7.1 {relock cycles after a 40 ps step} -body {
    measure::relock_cycles [step_skews 80 33] 101e-9 5e-9 16 0.5e-12
} -result 13

test measure-7.2 {relock counts from the first skew after release} -body {
    measure::relock_cycles [step_skews 80 0] 101e-9 5e-9 16 0.5e-12
} -result 1

test measure-7.3 {a skew at the release instant counts} -body {
    set pairs [step_skews 80 33]
    measure::relock_cycles $pairs [lindex $pairs 33 0] 5e-9 16 0.5e-12
} -result 0

test measure-7.4 {relock fails when the skew never settles} -body {
    set pairs {}
    for {set n 0} {$n < 40} {incr n} {
        lappend pairs [list [expr {$n * 5e-9}] [expr {(40 - $n) * 1e-12}]]
    }
    measure::relock_cycles $pairs 0 5e-9 8 0
} -returnCodes error -result {measure: midpoint skew never settled into the band of its last 8 values}

test measure-7.5 {relock fails without a skew after release} -body {
    measure::relock_cycles [step_skews 20 5] 200e-9 5e-9 8 0
} -returnCodes error -result {measure: no midpoint skew at or after the release at 200e-9 s}

test measure-7.6 {dither counts the skew at the start time} -body {
    set pairs [step_skews 80 33]
    list [expr {[measure::dither_pp $pairs [lindex $pairs 32 0]] * 1e12}] \
        [expr {[measure::dither_pp $pairs [lindex $pairs 33 0]] * 1e12}]
} -match approx -result {43 6}

test measure-7.7 {dither fails without a skew after the start time} -body {
    measure::dither_pp [step_skews 20 5] 1e-6
} -returnCodes error -result {measure: no midpoint skew at or after 1e-6 s to take the dither from}

# ------------------------------------------------------------------
# Sampled signals and codes
# ------------------------------------------------------------------

test measure-8.1 {sample at clock edges with an offset} -body {
    list {*}[measure::sample_at {0 1e-9 2e-9 3e-9} {0 1.8 1.8 0} {0.5e-9 2.25e-9} 0.25e-9] \
        {*}[measure::sample_at {0 1e-9 2e-9 3e-9} {0 1.8 1.8 0} {3e-9} 0] \
        {*}[measure::sample_at {0 1e-9 2e-9 3e-9} {0 1.8 1.8 0} {1e-9} -0.75e-9]
} -match approx -result {1.35 0.9 0 0.45}

test measure-8.2 {sample fails outside the waveform} -body {
    measure::sample_at {0 1e-9} {0 1.8} {1e-9} 0.5e-9
} -returnCodes error -result {measure: sample time 1.5e-09 s lies outside the waveform (0 s to 1e-9 s)}

test measure-9.1 {bits to code, MSB first} -body {
    measure::bits_to_code {{1.8 0 1.8 0.1} {0 0 1.8 1.7} {1.8 1.8 0 0}} 0.9
} -result {5 1 6 2}

test measure-9.2 {Gray to binary over the coarse range} -body {
    set wrong {}
    for {set k 0} {$k < 64} {incr k} {
        if {[measure::gray_to_binary [expr {$k ^ ($k >> 1)}]] != $k} {
            lappend wrong $k
        }
    }
    list $wrong [measure::gray_to_binary 32] [measure::gray_to_binary 48]
} -result {{} 63 32}

test measure-10.1 {decision latency of one update} -body {
    set codes [codes 60]
    measure::decision_latency $codes [delayed_decisions $codes 1] 4
} -result 1

test measure-10.2 {decision latency of two updates} -body {
    set codes [codes 60]
    measure::decision_latency $codes [delayed_decisions $codes 2] 4
} -result 2

test measure-10.3 {decision latency fails on one exception away from the threshold} -body {
    set codes [codes 60]
    set decisions [delayed_decisions $codes 1]
    set index 1
    while {[lindex $codes $index-1] >= 10} { incr index }
    lset decisions $index [expr {![lindex $decisions $index]}]
    measure::decision_latency $codes $decisions 4
} -returnCodes error -result {measure: no lag from 0 to 4 explains the decisions by one code threshold}

test measure-10.6 {the code on the threshold may read either way} -body {
    set codes     {16 15 14 13 14 15 14 13 14 15 14 13}
    set decisions {0  0  0  0  1  1  0  0  1  1  0  0}
    measure::decision_latency $codes $decisions 3
} -result 1

test measure-10.4 {decision latency fails on the inverted polarity} -body {
    set codes [codes 60]
    measure::decision_latency $codes [lmap d [delayed_decisions $codes 1] {expr {!$d}}] 4
} -returnCodes error -result {measure: no lag from 0 to 4 explains the decisions by one code threshold}

test measure-10.5 {decision latency needs both decisions} -body {
    measure::decision_latency {1 2 3 4} {1 1 1 1} 2
} -returnCodes error -result {measure: decisions are all 1, so no latency can be found}

# ------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------

# REF rises every 5 ns from 10 ns, MID rises at given offsets from them
proc mid_rises {offsets} {
    set rises {}
    set n 0
    foreach offset $offsets {
        if {$offset ne "-"} { lappend rises [expr {10e-9 + $n * 5e-9 + $offset}] }
        incr n
    }
    return $rises
}
set ref_rises {}
for {set n 0} {$n < 8} {incr n} { lappend ref_rises [expr {10e-9 + $n * 5e-9}] }

test measure-11.1 {a dither across the reference edge counts no miss} -body {
    measure::pulse_misses $ref_rises [mid_rises {-7e-12 8e-12 -7e-12 8e-12 -7e-12 8e-12 -7e-12 8e-12}] 5e-9 0 60e-9
} -result 0

test measure-11.2 {a dropped MID edge is one miss} -body {
    measure::pulse_misses $ref_rises [mid_rises {1e-12 1e-12 1e-12 - 1e-12 1e-12 1e-12 1e-12}] 5e-9 0 60e-9
} -result 1

test measure-11.3 {an extra MID edge is one miss} -body {
    set rises [lsort -real [concat [mid_rises {1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12}] 21.5e-9]]
    measure::pulse_misses $ref_rises $rises 5e-9 0 60e-9
} -result 1

test measure-11.4 {windows before the start or past the end are left out} -body {
    list [measure::pulse_misses $ref_rises [mid_rises {- - 1e-12 1e-12 1e-12 1e-12 1e-12 -}] 5e-9 19e-9 46e-9] \
         [measure::pulse_misses $ref_rises [mid_rises {- - 1e-12 1e-12 1e-12 1e-12 1e-12 -}] 5e-9 0 60e-9]
} -result {0 3}

test measure-11.5 {no window to count fails} -body {
    measure::pulse_misses $ref_rises {} 5e-9 50e-9 52e-9
} -returnCodes error -match glob -result {*no reference edge*}

test measure-11.6 {a garbled period fails} -body {
    measure::pulse_misses $ref_rises {} x 0 60e-9
} -returnCodes error -match glob -result {*positive number*}

# square wave with a 3 ns high and 2 ns low, then one 1 ns high and 1.5 ns low
proc pulse_wave {} {
    set times {0 1e-9 1.01e-9 4e-9 4.01e-9 6e-9 6.01e-9 9e-9 9.01e-9 10e-9 10.01e-9 11.5e-9 11.51e-9 14e-9}
    set values {0 0 1 1 0 0 1 1 0 0 1 1 0 0}
    return [list $times $values]
}

test measure-12.1 {shortest high and low of the whole pulses} -body {
    lassign [pulse_wave] times values
    lmap width [measure::pulse_widths $times $values 0.5 0] {format %.4g $width}
} -result {1.5e-09 1e-09}

test measure-12.2 {a short high ahead of a long one is still the shortest} -body {
    lassign [pulse_wave] times values
    set high [lindex [measure::pulse_widths $times $values 0.5 0] 0]
    set reversed_times {}
    set reversed_values {}
    foreach time [lreverse $times] value [lreverse $values] {
        lappend reversed_times [expr {14e-9 - $time}]
        lappend reversed_values $value
    }
    list [format %.3g $high] [format %.3g [lindex [measure::pulse_widths $reversed_times $reversed_values 0.5 0] 0]]
} -result {1.5e-09 1.5e-09}

test measure-12.3 {pulses before the start are left out} -body {
    lassign [pulse_wave] times values
    lmap width [measure::pulse_widths $times $values 0.5 5e-9] {format %.4g $width}
} -result {1.5e-09 1e-09}

test measure-12.4 {no whole pulse fails} -body {
    measure::pulse_widths {0 1e-9 2e-9} {0 0 1} 0.5 0
} -returnCodes error -match glob -result {*no whole high and low*}

# ------------------------------------------------------------------
# Initial error of a relock
# ------------------------------------------------------------------

test measure-13.1 {four codes above the lower code of the final dither} -body {
    measure::initial_error 640 {640 639 638 637 636 635 636 637 636 635 636 637 636} 8
} -result 5

test measure-13.2 {the lower code is taken from the end of the run only} -body {
    list [measure::initial_error 640 {630 631 636 637 636 637 636 637 636 637} 8] \
         [measure::initial_error 640 {637 636 637 636 637 636 637 636 631 630} 8]
} -result {4 10}

test measure-13.3 {a loop whose codes never move fails} -body {
    measure::initial_error 640 {640 640 640 640 640 640 640 640 640} 8
} -returnCodes error -match glob -result {*never moved*}

test measure-13.4 {too few codes fail} -body {
    measure::initial_error 640 {639 638} 8
} -returnCodes error -match glob -result {*8 are needed*}

test measure-13.5 {a garbled code fails} -body {
    measure::initial_error 640 {639 638 x 636 635 636 637 636} 8
} -returnCodes error -match glob -result {*not a whole number*}

# ------------------------------------------------------------------
# Paired edge difference and divide ratio
# ------------------------------------------------------------------

test measure-14.1 {a late by 30 ps on the last two edges} -body {
    measure::paired_difference {5.03e-9 10.03e-9 15.031e-9} {5e-9 10e-9 15e-9 15.5e-9} 5e-9 2 2e-12
} -match approx -result 3.05e-11

test measure-14.2 {b late gives a negative difference} -body {
    measure::paired_difference {5e-9 10e-9} {5.02e-9 10.02e-9} 5e-9 2 1e-12
} -match approx -result -2e-11

test measure-14.3 {differences that spread too far fail} -body {
    measure::paired_difference {5.01e-9 10.03e-9} {5e-9 10e-9} 5e-9 2 5e-12
} -returnCodes error -match glob -result {*spread over*}

test measure-14.4 {an edge with no partner fails} -body {
    measure::paired_difference {5e-9 10e-9} {5e-9 11.5e-9} 5e-9 2 5e-12
} -returnCodes error -match glob -result {*no edge within*}

test measure-14.5 {too few edges or a garbled time fail} -body {
    list [catch {measure::paired_difference {5e-9} {5e-9} 5e-9 2 5e-12}] \
         [catch {measure::paired_difference {5e-9 x} {5e-9 10e-9} 5e-9 2 5e-12}]
} -result {1 1}

test measure-14.6 {four reference periods between clock edges} -body {
    list [measure::divide_ratio {1e-9 21e-9 41e-9 61e-9} 5e-9] \
         [measure::divide_ratio {1e-9 11e-9 21e-9} 5e-9]
} -match approx -result {4 2}

test measure-14.7 {one clock edge or a garbled one fails} -body {
    list [catch {measure::divide_ratio {1e-9} 5e-9}] [catch {measure::divide_ratio {1e-9 x} 5e-9}]
} -result {1 1}

test measure-14.8 {decisions on the right side of the transition} -body {
    list [measure::decision_errors {-80e-12 -40e-12 40e-12 80e-12} {1 1 0 0} -5e-12] \
         [measure::decision_errors {-80e-12 -40e-12 40e-12 80e-12} {1 0 0 1} -5e-12] \
         [measure::decision_errors {-80e-12 -40e-12 40e-12 80e-12} {0 0 1 1} -5e-12]
} -result {0 2 4}

test measure-14.9 {the transition sets the side} -body {
    list [measure::decision_errors {-30e-12 -20e-12} {1 1} -25e-12] \
         [measure::decision_errors {-30e-12 -20e-12} {1 0} -25e-12]
} -result {1 0}

test measure-14.10 {unequal lists or a garbled decision fail} -body {
    list [catch {measure::decision_errors {-1e-12 1e-12} {1} 0}] \
         [catch {measure::decision_errors {-1e-12 1e-12} {1 x} 0}]
} -result {1 1}

test measure-14.11 {least and largest lag after the last earlier edge} -body {
    lmap lag [concat [measure::lags {1e-9 6e-9 11e-9} {1.4e-9 6.5e-9 11.45e-9} 5e-9] \
                     [measure::lags {1e-9 6e-9 11e-9} {6.5e-9 11.45e-9 1.4e-9} 5e-9]] {expr {$lag * 1e9}}
} -match approx -result {0.4 0.5 0.4 0.5}

test measure-14.12 {a later edge with no earlier edge within a period is left out} -body {
    lmap lag [measure::lags {1e-9 21e-9} {0.5e-9 2e-9 13e-9 21.3e-9} 5e-9] {expr {$lag * 1e9}}
} -match approx -result {0.3 1.0}

test measure-14.13 {no pair, or a garbled edge, fails} -body {
    list [catch {measure::lags {10e-9} {1e-9 2e-9} 5e-9}] \
         [catch {measure::lags {1e-9 x} {2e-9} 5e-9}] \
         [catch {measure::lags {1e-9} {} 5e-9}]
} -result {1 1 1}

# ------------------------------------------------------------------
# Stepped codes
# ------------------------------------------------------------------

test measure-15.1 {each reference edge takes the output edge nearest its expected delay} -body {
    scaled [measure::edge_delays {0 5e-9 10e-9} {4.9e-9 10.2e-9 15.1e-9 19.7e-9} {5e-9 5e-9 5e-9} 1.25e-9] 1e9
} -match approx -result {4.9 5.2 5.1}

test measure-15.2 {a later edge is not taken for an earlier one} -body {
    scaled [measure::edge_delays {0 5e-9} {2.0e-9 7.3e-9} {2e-9 2.3e-9} 0.5e-9] 1e9
} -match approx -result {2.0 2.3}

test measure-15.3 {no edge, two edges, unequal lists or a garbled time fail} -body {
    list [catch {measure::edge_delays {0 5e-9} {4.9e-9} {5e-9 5e-9} 1.25e-9}] \
         [catch {measure::edge_delays {0} {4.9e-9 5.1e-9} {5e-9} 1.25e-9}] \
         [catch {measure::edge_delays {0 5e-9} {4.9e-9 9.9e-9} {5e-9} 1.25e-9}] \
         [catch {measure::edge_delays {0 x} {4.9e-9 9.9e-9} {5e-9 5e-9} 1.25e-9}] \
         [catch {measure::edge_delays {} {} {} 1.25e-9}]
} -result {1 1 1 1 1}

test measure-15.4 {steps, their mean and the largest and smallest with their codes} -body {
    set result [measure::code_steps {1.0e-9 1.01e-9 1.03e-9 1.036e-9 1.04e-9}]
    concat [scaled [dict get $result steps] 1e12] [expr {[dict get $result mean] * 1e12}] \
        [expr {[dict get $result max] * 1e12}] [dict get $result max_code] \
        [expr {[dict get $result min] * 1e12}] [dict get $result min_code]
} -match approx -result {10 20 6 4 10 20 2 4 4}

test measure-15.5 {the largest and smallest step are found in either order} -body {
    set up [measure::code_steps {0 2e-12 10e-12 11e-12}]
    set down [measure::code_steps {0 1e-12 9e-12 11e-12}]
    list [dict get $up max_code] [dict get $up min_code] [dict get $down max_code] [dict get $down min_code]
} -result {2 3 2 1}

test measure-15.6 {a falling step counts as negative} -body {
    set result [measure::code_steps {0 10e-12 8e-12 20e-12}]
    list [expr {[dict get $result min] * 1e12}] [dict get $result min_code]
} -match approx -result {-2 2}

test measure-15.7 {one delay, a garbled delay or delays that fall overall fail} -body {
    list [catch {measure::code_steps {1e-9}}] [catch {measure::code_steps {1e-9 x}}] \
         [catch {measure::code_steps {2e-9 1e-9}}]
} -result {1 1 1}

test measure-15.8 {the latest edge before each mark} -body {
    scaled [measure::last_before {1e-9 4e-9 6e-9 9e-9} {5e-9 9.5e-9} 2e-9] 1e9
} -match approx -result {4 9}

test measure-15.9 {no edge before a mark, an edge too far back or a garbled edge fails} -body {
    list [catch {measure::last_before {6e-9} {5e-9} 2e-9}] \
         [catch {measure::last_before {1e-9} {5e-9} 2e-9}] \
         [catch {measure::last_before {1e-9 x} {5e-9} 5e-9}]
} -result {1 1 1}

# Whole-run steps from the second edge of a code to the first of the
# next: 9, 10 and 8 ps below, against short steps of 10, 12 and 8 ps.
test measure-15.10 {short steps against the steps between adjacent edges, judged by the edge spread} -body {
    set result [measure::step_agreement {0 10e-12 22e-12 30e-12} {0 10e-12 20e-12 30e-12} {1e-12 10e-12 22e-12 30e-12}]
    list [expr {[dict get $result difference] * 1e12}] [dict get $result difference_code] \
        [expr {[dict get $result spread] * 1e12}] [dict get $result ratio] [dict get $result whole_max_lsb]
} -match approx -result {2 2 2 1 1}

test measure-15.11 {the largest difference and spread are found in either order} -body {
    set early [measure::step_agreement {0 13e-12 20e-12} {0 10e-12 20e-12} {0 10e-12 23e-12}]
    set late [measure::step_agreement {0 10e-12 23e-12} {0 10e-12 20e-12} {3e-12 10e-12 20e-12}]
    list [dict get $early difference_code] [expr {[dict get $early spread] * 1e12}] \
         [dict get $late difference_code] [expr {[dict get $late spread] * 1e12}]
} -match approx -result {1 3 2 3}

test measure-15.12 {unequal lists, a garbled delay or no spread fail} -body {
    list [catch {measure::step_agreement {0 1e-12} {0 1e-12 2e-12} {0 1e-12 2e-12}}] \
         [catch {measure::step_agreement {0 x} {0 1e-12} {0 2e-12}}] \
         [catch {measure::step_agreement {0 1e-12} {0 1e-12} {0 1e-12}}]
} -result {1 1 1}

cleanupTests
