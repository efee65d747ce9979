# ------------------------------------------------------------------
# power.test: supply current windows and controller activity
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
source [file join $tests_dir .. scripts power_report.tcl]
set cases [file join $tests_dir cases power]
set scratch [makeDirectory power_scratch [file join $tests_dir cases]]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc approx {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {[catch {expr {abs($e - $a) > 1e-9 * max(1.0, abs($e))}} far] || $far} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

proc case_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# The lock case with one line replaced, written to the scratch folder.
proc edited_vcd {name old new} {
    set text [case_text lock_vcd.txt]
    if {[string first $old $text] < 0} {
        error "edited_vcd: \"$old\" is not in the case"
    }
    return [makeFile [string map [list $old $new] $text] $name $::scratch]
}

# Supply current of 1 mA for 5 ns and 3 mA for 15 ns in each 20 ns
# period, with 10 ps edges, on an uneven grid. Each edge takes 10 ps
# from the 3 mA part, so a period's mean is (1 * 5 + 3 * 14.98 + 2 *
# 0.02) / 20 = 2.499 mA.
proc square_current {periods} {
    set times {}
    set values {}
    for {set period 0} {$period < $periods} {incr period} {
        set start [expr {$period * 20e-9}]
        foreach {offset value} {0 1e-3 2.3e-9 1e-3 5e-9 1e-3 5.01e-9 3e-3 11.7e-9 3e-3 19.99e-9 3e-3} {
            lappend times [expr {$start + $offset}]
            lappend values $value
        }
    }
    lappend times [expr {$periods * 20e-9}]
    lappend values 1e-3
    return [list $times $values]
}

set square_mean 2.499e-3

# ------------------------------------------------------------------
# Averages
# ------------------------------------------------------------------

test power-1.1 {average of a ramp on an uneven grid} -body {
    set times {0 1 2.5 3 7 10}
    set values {0 1 2.5 3 7 10}
    list [power_report::average $times $values 0 10] \
         [power_report::average $times $values 2 6] \
         [power_report::average $times $values 2.6 2.9]
} -match approx -result {5 4 2.75}

test power-1.2 {average of the square current over one period} -body {
    lassign [square_current 3] times values
    power_report::average $times $values 20e-9 40e-9
} -match approx -result $square_mean

test power-1.3 {average over the high part only is 3 mA} -body {
    lassign [square_current 3] times values
    power_report::average $times $values 26e-9 39e-9
} -match approx -result 3e-3

test power-1.4 {average fails on a window outside the run} -body {
    lassign [square_current 2] times values
    power_report::average $times $values 20e-9 41e-9
} -returnCodes error -match glob -result {power_report: window 20e-9 to 41e-9 lies outside the run*}

test power-1.5 {average fails on an empty window} -body {
    power_report::average {0 1 2} {0 1 2} 1 1
} -returnCodes error -result {power_report: empty averaging window from 1 to 1}

test power-1.6 {average fails on lists of unequal length} -body {
    power_report::average {0 1 2} {0 1} 0 1
} -returnCodes error -result {power_report: 3 times against 2 values}

test power-1.7 {average fails on time that does not increase} -body {
    power_report::average {0 1 1 2} {0 1 2 3} 0 2
} -returnCodes error -result {power_report: time 1 does not increase from 1}

# ------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------

test power-2.1 {one mean a controller period} -body {
    lassign [square_current 3] times values
    power_report::window_means $times $values {0 20e-9 40e-9 60e-9}
} -match approx -result [list $square_mean $square_mean $square_mean]

test power-2.2 {windows started on the wrong edge differ from whole periods} -body {
    lassign [square_current 3] times values
    power_report::window_means $times $values {5e-9 15e-9 25e-9}
} -match approx -result {2.999e-3 1.999e-3}

test power-2.3 {window means fail on a single boundary} -body {
    power_report::window_means {0 1 2} {0 1 2} {1}
} -returnCodes error -result {power_report: 1 window boundaries, at least 2 are needed}

test power-3.1 {settling from above} -body {
    power_report::settled_count {2.0 1.5 1.2 1.19 1.189} 0.01
} -result 4

test power-3.2 {settling from below} -body {
    power_report::settled_count {0.5 0.8 0.95 0.99 0.995} 0.01
} -result 5

test power-3.3 {a wider tolerance settles one window earlier} -body {
    list [power_report::settled_count {1.0 1.015 1.016} 0.01] \
         [power_report::settled_count {1.0 1.015 1.016} 0.02]
} -result {3 2}

test power-3.4 {settling fails when no two windows agree} -body {
    power_report::settled_count {1.0 1.5 1.2 1.4} 0.01
} -returnCodes error -match glob -result {power_report: no two successive windows of 4 agree within 1.0%*}

test power-3.5 {settling fails on one window} -body {
    power_report::settled_count {1.0} 0.01
} -returnCodes error -match glob -result {power_report: no two successive windows of 1 agree*}

test power-3.6 {settling fails on a tolerance that is no fraction} -body {
    power_report::settled_count {1.0 1.0} 0
} -returnCodes error -result {power_report: settling tolerance must be a positive number, not "0"}

test power-3.7 {pair means of windows} -body {
    power_report::pair_means {1.0 3.0 2.0 2.5}
} -match approx -result {2.0 2.5 2.25}

test power-3.8 {a dither that alternates by 2% settles on pairs only} -body {
    set periods {1.56 1.645 1.685 1.652 1.684}
    list [catch {power_report::settled_count $periods 0.01}] \
         [power_report::settled_count [power_report::pair_means $periods] 0.01]
} -result {1 3}

test power-3.9 {pair means fail on one window} -body {
    power_report::pair_means {1.0}
} -returnCodes error -result {power_report: 1 windows, at least 2 are needed for a pair}

test power-4.1 {farthest code above the reference, in both orders} -body {
    list [power_report::farthest {1735 1739 1737} 1737] [power_report::farthest {1739 1735 1737} 1737]
} -result {2 2}

test power-4.2 {farthest code below the reference, in both orders} -body {
    list [power_report::farthest {1733 1738 1737} 1737] [power_report::farthest {1738 1733 1737} 1737]
} -result {4 4}

test power-4.3 {farthest fails on no codes} -body {
    power_report::farthest {} 1737
} -returnCodes error -result {power_report: no codes to compare with 1737}

# ------------------------------------------------------------------
# Switching activity
# ------------------------------------------------------------------

test power-5.1 {span of the lock case} -body {
    set activity [power_report::vcd_activity [file join $cases lock_vcd.txt] logic_tb.controller]
    list [dict get $activity span] [dict get $activity start] [dict get $activity end]
} -match approx -result {20e-9 1e-9 21e-9}

test power-5.2 {bits of the controller scope, without parameters or integers} -body {
    set activity [power_report::vcd_activity [file join $cases lock_vcd.txt] logic_tb.controller]
    dict keys [dict get $activity bits]
} -result {clk {state[2]} {state[1]} {state[0]} lock {fine[3]} {fine[2]} {fine[1]} {fine[0]}}

test power-5.3 {transitions and high time of each bit} -body {
    set activity [power_report::vcd_activity [file join $cases lock_vcd.txt] logic_tb.controller]
    set result {}
    foreach name {clk state[2] state[0] lock fine[3] fine[0]} {
        lappend result {*}[dict get $activity bits $name]
    }
    set result
} -match approx -result {4 10e-9 0 20e-9 2 10e-9 0.5 13e-9 1 15e-9 0 20e-9}

test power-5.4 {densities a nanosecond and duties} -body {
    power_report::activity_lines [power_report::vcd_activity [file join $cases lock_vcd.txt] logic_tb.controller]
} -result {{clk 0.2 0.5} {state[2] 0 1} {state[1] 0 0} {state[0] 0.1 0.5} {lock 0.025 0.65} {fine[3] 0.05 0.75} {fine[2] 0 0} {fine[1] 0 1} {fine[0] 0 1}}

test power-5.5 {the testbench scope holds its own clock only} -body {
    set activity [power_report::vcd_activity [file join $cases lock_vcd.txt] logic_tb]
    lassign [dict get $activity bits clk] toggles high
    list [dict keys [dict get $activity bits]] [expr {$toggles == 2 && abs($high - 5e-9) < 1e-18}]
} -result {clk 1}

test power-5.6 {a nanosecond timescale scales the span} -body {
    set path [edited_vcd nanosecond.vcd "\t1ps" "\t1 ns"]
    dict get [power_report::vcd_activity $path logic_tb.controller] span
} -match approx -result 20e-6

test power-6.1 {activity fails on a missing file} -body {
    power_report::vcd_activity [file join $cases missing.vcd] logic_tb.controller
} -returnCodes error -match glob -result {power_report: cannot read VCD */missing.vcd}

test power-6.2 {activity fails without a timescale} -body {
    power_report::vcd_activity [edited_vcd notimescale.vcd "\$timescale\n\t1ps\n\$end\n" ""] logic_tb.controller
} -returnCodes error -match glob -result {power_report: VCD */notimescale.vcd has no timescale}

test power-6.3 {activity fails on a garbled vector value} -body {
    power_report::vcd_activity [edited_vcd vector.vcd "b101 #" "b1q1 #"] logic_tb.controller
} -returnCodes error -match glob -result {power_report: VCD */vector.vcd has a garbled vector value b1q1 #}

test power-6.4 {activity fails on a garbled scalar value} -body {
    power_report::vcd_activity [edited_vcd scalar.vcd "1\$\n" "7\$\n"] logic_tb.controller
} -returnCodes error -match glob -result {power_report: VCD */scalar.vcd has a garbled value 7$}

test power-6.5 {activity fails on a dump switched off} -body {
    power_report::vcd_activity [edited_vcd dumpoff.vcd "#16000\n" "#16000\n\$dumpoff\n"] logic_tb.controller
} -returnCodes error -match glob -result {power_report: VCD */dumpoff.vcd switches its dump off*}

test power-6.6 {activity fails on a time stamp that goes back} -body {
    power_report::vcd_activity [edited_vcd backwards.vcd "#21000" "#15000"] logic_tb.controller
} -returnCodes error -match glob -result {power_report: VCD */backwards.vcd has a bad time stamp #15000}

test power-6.7 {activity fails on a scope with no nets} -body {
    power_report::vcd_activity [file join $cases lock_vcd.txt] logic_tb.dut
} -returnCodes error -match glob -result {power_report: VCD */lock_vcd.txt has no net in scope logic_tb.dut}

test power-6.8 {activity fails on a value ahead of the first time stamp} -body {
    power_report::vcd_activity [edited_vcd early.vcd "b100 %\n" "b100 %\n1\"\n"] logic_tb.controller
} -returnCodes error -match glob -result {power_report: VCD */early.vcd gives clk a value before its first time stamp}

test power-6.9 {activity fails on a dump that spans no time} -body {
    set text [case_text lock_vcd.txt]
    set path [makeFile [string range $text 0 [string first "#6000" $text]-1] short.vcd $scratch]
    power_report::vcd_activity $path logic_tb.controller
} -returnCodes error -match glob -result {power_report: VCD */short.vcd spans no time}

# ------------------------------------------------------------------
# Power report
# ------------------------------------------------------------------

test power-7.1 {Total row of the case report} -body {
    power_report::total_power [case_text report.txt]
} -result {9.0155e-04 6.1550e-04 7.8870e-09 1.5171e-03}

test power-7.2 {power report fails without a Total row} -body {
    power_report::total_power [string map {Total Totals} [case_text report.txt]]
} -returnCodes error -result {power_report: the power report has 0 Total rows, 1 expected}

test power-7.3 {power report fails on two Total rows} -body {
    set text [case_text report.txt]
    power_report::total_power $text$text
} -returnCodes error -result {power_report: the power report has 2 Total rows, 1 expected}

test power-7.4 {power report fails on a garbled Total} -body {
    power_report::total_power [string map {1.5171e-03 -nan} [case_text report.txt]]
} -returnCodes error -result {power_report: the Total row holds "-nan", not a number}

test power-7.5 {power report fails on a Total that does not add up} -body {
    power_report::total_power [string map {1.5171e-03 3.0342e-03} [case_text report.txt]]
} -returnCodes error -match glob -result {power_report: the Total row does not add up*}

test power-7.6 {power report fails on a short Total row} -body {
    power_report::total_power [string map {"7.8870e-09 1.5171e-03" "1.5171e-03"} [case_text report.txt]]
} -returnCodes error -match glob -result {power_report: the Total row cannot be read*}

# ------------------------------------------------------------------
# STA log
# ------------------------------------------------------------------

set clean_log "Annotated 48 pin activities.\nactivity_nets = 210\n"
set spef_warning {Warning 1648: 6_final.spef line 2204, instance ANTENNA_1:DIODE not found.}
set vcd_warning {Warning 1451: activity.vcd, scope logic_tb/controller not found.}

test power-8.1 {a clean STA log has no fault} -body {
    power_report::sta_fault $clean_log
} -result {}

test power-8.2 {a SPEF pin that the netlist lacks is a fault} -body {
    power_report::sta_fault "$clean_log$spef_warning\n"
} -result $spef_warning

test power-8.3 {the first fault is taken, in both orders} -body {
    list [power_report::sta_fault "$spef_warning\n$vcd_warning\n"] \
        [power_report::sta_fault "$vcd_warning\n$spef_warning\n"]
} -result [list $spef_warning $vcd_warning]

test power-8.4 {an error is a fault} -body {
    power_report::sta_fault "${clean_log}Error: power_sta.tcl, 4 cannot open '6_final.spef'.\n"
} -result {Error: power_sta.tcl, 4 cannot open '6_final.spef'.}

test power-8.5 {a warning of another kind is no fault} -body {
    power_report::sta_fault "${clean_log}Warning 2: unknown option ignored.\n"
} -result {}

test power-8.6 {an empty STA log fails} -body {
    power_report::sta_fault " \n"
} -returnCodes error -result {power_report: the STA log is empty}

cleanupTests
