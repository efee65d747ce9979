# ------------------------------------------------------------------
# characteristics.test: datasheet table from a sign-off run
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file normalize [file join $tests_dir ..]]
set cases [file join $tests_dir cases characteristics]
set script [file join $root scripts characteristics.py]

# One table cell per list element, in the script's order.
proc table {args} {
    global root script
    set text [exec python3 $script {*}$args]
    set cells {}
    foreach line [split $text \n] {
        if {[regexp {^   [*] - (.*)$} $line -> cell] || [regexp {^     - (.*)$} $line -> cell]} {
            lappend cells [string trim $cell]
        }
    }
    return $cells
}

# ------------------------------------------------------------------
# Rows and corners
# ------------------------------------------------------------------

test characteristics-1.1 {each corner in its column, a miss at one corner marks the row} -body {
    lrange [table $cases/rows.toml $cases/values.csv] 9 17
} -result {delay {leg delay} {at most 4.25 ns} 4 4.5 3 line schematic {not met}}

test characteristics-1.2 {a statistic prints both bounds, inside the limit both ways} -body {
    lrange [table $cases/rows.toml $cases/values.csv] 18 26
} -result {skew {mismatch skew} {within ±40 ps} {-39.5 to 35} {} {} mismatch {schematic legs, extracted detector} met}

test characteristics-1.3 {a row with no figure is not measured} -body {
    lrange [table $cases/rows.toml $cases/values.csv $cases/rows.toml [file join $cases empty.csv]] end-8 end
} -setup {
    set handle [open [file join $cases empty.csv] w]
    puts $handle "row,where,value,unit,netlist"
    close $handle
} -cleanup {
    file delete [file join $cases empty.csv]
} -result {skew {mismatch skew} {within ±40 ps} {} {} {} mismatch {schematic legs, extracted detector} {not measured}}

test characteristics-1.4 {a corner without a figure is named in the status} -body {
    lindex [table $cases/rows.toml $cases/partial.csv] 17
} -result {met, not measured at ff_n40C_1v89}

test characteristics-1.5 {a row from a bench with no netlist entry fails} -body {
    table $cases/unknown.toml $cases/values.csv
} -setup {
    set handle [open [file join $cases unknown.toml] w]
    puts $handle "\[\[spec\]\]\nname = \"delay\"\nfigure = \"nobench.delay_ns\"\nmax = 1\nabout = \"delay\""
    close $handle
} -cleanup {
    file delete [file join $cases unknown.toml]
} -returnCodes error -match glob -result {*unknown bench nobench*}

test characteristics-1.6 {the README table keeps limit, corners, netlist and status} -body {
    set text [exec python3 $script --markdown $cases/rows.toml $cases/values.csv]
    lrange [split $text \n] 2 4
} -result {{| row | limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | netlist | status |} |---|---|---|---|---|---|---| {| delay | at most 4.25 ns | 4 | 4.5 | 3 | schematic | not met |}}

test characteristics-1.7 {the README table fails on a missing run} -body {
    exec python3 $script --markdown $cases/rows.toml $cases/nothing.csv
} -returnCodes error -match glob -result {*nothing.csv is missing*}

# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------

test characteristics-2.1 {a figure that is not a number fails} -body {
    table $cases/rows.toml $cases/garbled.csv
} -returnCodes error -match glob -result {*delay at tt_027C_1v80 is not a number*}

test characteristics-2.2 {a missing run fails} -body {
    table $cases/rows.toml $cases/nothing.csv
} -returnCodes error -match glob -result {*nothing.csv is missing*}

cleanupTests
