# ------------------------------------------------------------------
# cpu_account.test: CPU account of a CI run
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set script [file join $tests_dir .. scripts cpu_account.tcl]
source $script
set cases [file join $tests_dir cases cpu_account]
set scratch [makeDirectory cpu_account_scratch [file join $tests_dir cases]]

# A copy of the case run with one command log rewritten.
proc edited_run {name log text} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy [file join $::cases run] $folder
    set handle [open [file join $folder {*}[file split $log]] w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

# The words of the first line that starts with the words of prefix.
proc row {lines prefix} {
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match "$prefix*" [join $words]]} { return $words }
    }
    return ""
}

# ------------------------------------------------------------------
# cpu_s lines
# ------------------------------------------------------------------

test cpu-of-1 {the one cpu_s line in seconds} -body {
    cpu_account::cpu_of "skew_ps = 1.0\ncpu_s = 93.5\n" log
} -result 93.5

test cpu-of-2 {a log without cpu_s fails, not zero} -body {
    cpu_account::cpu_of "skew_ps = 1.0\n" log
} -returnCodes error -match glob -result {*prints no cpu_s*}

test cpu-of-3 {cpu_s printed twice fails} -body {
    cpu_account::cpu_of "cpu_s = 1\ncpu_s = 2\n" log
} -returnCodes error -match glob -result {*2 times*}

test cpu-of-4 {a garbled cpu_s fails} -body {
    cpu_account::cpu_of "cpu_s = 12.x\n" log
} -returnCodes error -match glob -result {*not a time*}

test cpu-of-5 {a negative cpu_s fails} -body {
    cpu_account::cpu_of "cpu_s = -3\n" log
} -returnCodes error -match glob -result {*not a time*}

# ------------------------------------------------------------------
# Process status
# ------------------------------------------------------------------

# fields after the name: state, then 12 more, then cutime 1234 and
# cstime 66 in ticks; the name holds a space and a parenthesis
set stat "4242 (bash (ci)) S 1 2 3 4 5 6 7 8 9 10 500 40 1234 66 20 0 1 0"

test children-1 {waited-for children at 100 ticks a second} -body {
    cpu_account::children_cpu $stat 100
} -result 13.0

test children-2 {the process's own time is left out} -body {
    cpu_account::children_cpu [string map {"500 40" "9000 9000"} $stat] 100
} -result 13.0

test children-3 {another tick rate} -body {
    cpu_account::children_cpu $stat 250
} -result 5.2

test children-4 {a cut status line fails} -body {
    cpu_account::children_cpu "4242 (bash) S 1 2 3"
} -returnCodes error -match glob -result {*fields*}

test children-5 {a garbled tick count fails} -body {
    cpu_account::children_cpu [string map {1234 12x4} $stat]
} -returnCodes error -match glob -result {*not a tick count*}

test children-6 {the running shell reads} -body {
    set handle [open /proc/self/stat]
    set text [read $handle]
    close $handle
    expr {[cpu_account::children_cpu $text] >= 0}
} -result 1

# ------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------

test runs-1 {every run of the case folder, spec and fault} -body {
    lsort [cpu_account::bench_runs [file join $cases run]]
} -result [lsort {
    {spec loop ss_125C_1v71 1500.0}
    {spec loop tt_027C_1v80 1200.0}
    {spec mismatch tt_027C_1v80 90.0}
    {spec mismatch tt_027C_1v80 60.0}
    {{fault code_reg_wrong_edge} line_steps tt_027C_1v80 120.0}
}]

test runs-2 {a run that printed no cpu_s fails the account} -body {
    cpu_account::bench_runs [edited_run quiet spec/loop/ss_125C_1v71/command.log "locked = 1\n"]
} -returnCodes error -match glob -result {*loop/ss_125C_1v71/command.log prints no cpu_s}

test runs-3 {a fault run that printed no cpu_s fails too} -body {
    cpu_account::bench_runs [edited_run fault_quiet \
        faults/code_reg_wrong_edge/run/spec/line_steps/tt_027C_1v80/command.log "Error\n"]
} -returnCodes error -match glob -result {*prints no cpu_s}

test runs-5 {a log below a corner folder fails} -body {
    set folder [edited_run deep spec/loop/tt_027C_1v80/command.log "cpu_s = 1200.0\n"]
    file mkdir [file join $folder spec loop tt_027C_1v80 extra]
    file rename [file join $folder spec loop tt_027C_1v80 command.log] [file join $folder spec loop tt_027C_1v80 extra command.log]
    cpu_account::bench_runs $folder
} -returnCodes error -match glob -result {*outside a bench and corner folder}

test runs-4 {a folder without a spec folder fails} -body {
    cpu_account::bench_runs [file join $cases run spec]
} -returnCodes error -match glob -result {*has no spec folder}

# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

set runs [cpu_account::bench_runs [file join $cases run]]

test table-1 {minutes, run count and worst run by bench and corner} -body {
    set lines [cpu_account::table $runs 300.0 4000.0 1800.0]
    list [row $lines "spec mismatch"] [row $lines "spec loop tt"] [row $lines "spec loop ss"]
} -result {{spec mismatch tt_027C_1v80 2 2.5 1.50 1.5} {spec loop tt_027C_1v80 1 20.0 20.00 25} {spec loop ss_125C_1v71 1 25.0 25.00 25}}

test table-2 {a run over its budget is marked, whichever sample is the worst} -body {
    set first [cpu_account::table [linsert $runs end {spec mismatch tt_027C_1v80 100.0}] 300.0 4000.0 1800.0]
    set second [cpu_account::table [linsert $runs 0 {spec mismatch tt_027C_1v80 100.0}] 300.0 4000.0 1800.0]
    list [row $first "spec mismatch"] [row $second "spec mismatch"]
} -result {{spec mismatch tt_027C_1v80 3 4.2 1.67 1.5 over} {spec mismatch tt_027C_1v80 3 4.2 1.67 1.5 over}}

test table-3 {fault reruns follow the spec runs} -body {
    set lines [cpu_account::table $runs 300.0 4000.0 1800.0]
    set flat [lmap line $lines {join [regexp -all -inline {\S+} $line]}]
    list [lsearch -glob $flat "spec loop ss*"] [lsearch -glob $flat "fault code_reg_wrong_edge*"]
} -result {1 4}

test table-4 {flow, rest, total and wall time} -body {
    set lines [cpu_account::table $runs 300.0 4000.0 1800.0]
    list [row $lines flow] [row $lines rest] [lindex $lines end-1] [lindex $lines end]
} -result {{flow 1 5.0 5.00 6} {rest (build, tests, sign-off checks) 12.2} {total_cpu_min = 66.7} {wall_min = 30.0}}

test table-5 {a flow over its budget is marked} -body {
    row [cpu_account::table $runs 400.0 4000.0 1800.0] flow
} -result {flow 1 6.7 6.67 6 over}

test table-6 {parts that add up to more than the total fail} -body {
    cpu_account::table $runs 300.0 3000.0 1800.0
} -returnCodes error -match glob -result {*more than the run's total*}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

test command-1 {the whole account from the case folder} -body {
    set output [exec tclsh $script [file join $cases stat] 60 [file join $cases 6_run.rpt] [file join $cases run]]
    list [row [split $output \n] "spec loop tt"] [lindex [split $output \n] end]
} -result {{spec loop tt_027C_1v80 1 20.0 20.00 25} {wall_min = 1.0}}

test command-2 {a missing flow report fails} -body {
    exec tclsh $script [file join $cases stat] 60 [file join $cases missing.rpt] [file join $cases run]
} -returnCodes error -match glob -result {*cannot read*missing.rpt*}

test command-3 {a garbled wall time fails} -body {
    exec tclsh $script [file join $cases stat] 1m [file join $cases 6_run.rpt] [file join $cases run]
} -returnCodes error -match glob -result {*wall time*}

cleanupTests
