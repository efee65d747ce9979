# ------------------------------------------------------------------
# cpu_account.tcl: CPU time of a CI run by bench
# ------------------------------------------------------------------

namespace eval cpu_account {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # CPU budget of one run in minutes (a corner, or a sample)
    variable budgets {
        line          4
        line_steps    3
        line_carries  3
        register      1
        ripple        3
        mismatch      1.5
        search        5
        detector      3
        model         6
        loop          25
        power         10
        noise         4
        logic         1
        flow          6
    }
}

# ------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------

proc cpu_account::file_text {path} {
    if {![file readable $path]} {
        error "cpu_account: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The one `cpu_s = N` line of a log, in seconds.
proc cpu_account::cpu_of {text where} {
    variable number
    set found [regexp -all -inline -line -- {^\s*cpu_s\s*=\s*(\S*)\s*$} $text]
    if {[llength $found] == 0} {
        error "cpu_account: $where prints no cpu_s"
    }
    if {[llength $found] != 2} {
        error "cpu_account: $where prints cpu_s [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![regexp $number $value] || $value < 0} {
        error "cpu_account: $where prints cpu_s = \"$value\", which is not a time"
    }
    return [expr {double($value)}]
}

# User and system time, in seconds, of the children that a process has
# waited for, from the text of /proc/PID/stat.
proc cpu_account::children_cpu {stat {ticks_per_second 100}} {
    set close [string last ")" $stat]
    if {$close < 0} {
        error "cpu_account: a process status line without its command name"
    }
    set fields [regexp -all -inline {\S+} [string range $stat $close+1 end]]
    if {[llength $fields] < 15} {
        error "cpu_account: a process status line with [llength $fields] fields after the name"
    }
    set ticks 0
    foreach index {13 14} {
        set value [lindex $fields $index]
        if {![string is wideinteger -strict $value] || $value < 0} {
            error "cpu_account: child CPU field \"$value\" is not a tick count"
        }
        incr ticks $value
    }
    return [expr {$ticks / double($ticks_per_second)}]
}

# Every bench run under a sign-off output folder, as a list of
# {group bench corner seconds}. The group is `spec`, or `fault NAME`
# for a run inside a planted fault's copy. Each mismatch sample has a
# folder of its own, CORNER_sample_N, and counts as a run of its corner.
proc cpu_account::bench_runs {folder} {
    if {![file isdirectory [file join $folder spec]]} {
        error "cpu_account: $folder has no spec folder"
    }
    set runs {}
    set roots [list spec [file join $folder spec]]
    foreach fault [lsort [glob -nocomplain -type d -directory [file join $folder faults] *]] {
        set spec [file join $fault run spec]
        if {[file isdirectory $spec]} {
            lappend roots "fault [file tail $fault]" $spec
        }
    }
    foreach {group root} $roots {
        foreach log [logs_under $root] {
            set parts [file split [string range $log [string length $root]+1 end]]
            if {[llength $parts] != 3} {
                error "cpu_account: $log lies outside a bench and corner folder"
            }
            lassign $parts bench corner
            regsub {_sample_[0-9]+$} $corner "" corner
            lappend runs [list $group $bench $corner [cpu_of [file_text $log] $log]]
        }
    }
    return $runs
}

proc cpu_account::logs_under {root} {
    set logs {}
    foreach entry [lsort [glob -nocomplain -directory $root *]] {
        if {[file isdirectory $entry]} {
            lappend logs {*}[logs_under $entry]
        } elseif {[file tail $entry] eq "command.log"} {
            lappend logs $entry
        }
    }
    return $logs
}

# ------------------------------------------------------------------
# Account
# ------------------------------------------------------------------

# Lines of the account: each bench and corner with its runs, its CPU
# minutes and its budget a run, each fault's reruns, the flow, what the
# rest of the run took, the total and the wall time.
proc cpu_account::table {runs flow_seconds total_seconds wall_seconds} {
    variable budgets
    set sums [dict create]
    foreach run $runs {
        lassign $run group bench corner seconds
        set key [list $group $bench $corner]
        if {![dict exists $sums $key]} {
            dict set sums $key {0 0.0 0.0}
        }
        lassign [dict get $sums $key] count sum worst
        dict set sums $key [list [incr count] [expr {$sum + $seconds}] [expr {max($worst, $seconds)}]]
    }

    set lines [list [format "%-27s %-11s %-13s %5s %8s %9s %7s" group bench corner runs cpu_min worst_min budget]]
    set benches 0.0
    set keys [lsort -index 1 [lsort -index 2 [dict keys $sums]]]
    set ordered [lsearch -all -inline -index 0 -exact $keys spec]
    lappend ordered {*}[lsort -index 0 [lsearch -all -inline -index 0 -not -exact $keys spec]]
    foreach key $ordered {
        lassign $key group bench corner
        lassign [dict get $sums $key] count sum worst
        set budget [expr {[dict exists $budgets $bench] ? [dict get $budgets $bench] : "-"}]
        set mark ""
        if {$budget ne "-" && $worst / 60.0 > $budget} { set mark "  over" }
        lappend lines [format "%-27s %-11s %-13s %5d %8.1f %9.2f %7s%s" $group $bench $corner $count \
            [expr {$sum / 60.0}] [expr {$worst / 60.0}] $budget $mark]
        set benches [expr {$benches + $sum}]
    }
    set mark [expr {$flow_seconds / 60.0 > [dict get $budgets flow] ? "  over" : ""}]
    lappend lines [format "%-27s %-11s %-13s %5d %8.1f %9.2f %7s%s" flow "" "" 1 [expr {$flow_seconds / 60.0}] \
        [expr {$flow_seconds / 60.0}] [dict get $budgets flow] $mark]

    set rest [expr {$total_seconds - $benches - $flow_seconds}]
    if {$rest < 0} {
        error "cpu_account: the benches and the flow add up to [format %.1f [expr {($benches + $flow_seconds) / 60.0}]] minutes, more than the run's total of [format %.1f [expr {$total_seconds / 60.0}]]"
    }
    lappend lines [format "%-53s %5s %8.1f" "rest (build, tests, sign-off checks)" "" [expr {$rest / 60.0}]]
    lappend lines [format "total_cpu_min = %.1f" [expr {$total_seconds / 60.0}]]
    lappend lines [format "wall_min = %.1f" [expr {$wall_seconds / 60.0}]]
    return $lines
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

# cpu_account.tcl STAT WALL_S FLOW_REPORT FOLDER... : STAT is
# /proc/PID/stat of the CI script's shell, whose waited-for children
# hold every CPU second of the run so far.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh scripts/cpu_account.tcl STAT WALL_S FLOW_REPORT SIGNOFF_FOLDER..."
        exit 2
    }
    lassign $argv stat wall flow_report
    if {[catch {
        if {![regexp $cpu_account::number $wall]} {
            error "cpu_account: wall time \"$wall\" is not a number"
        }
        set total [cpu_account::children_cpu [cpu_account::file_text $stat] \
            [exec getconf CLK_TCK]]
        set flow [cpu_account::cpu_of [cpu_account::file_text $flow_report] $flow_report]
        set runs {}
        foreach folder [lrange $argv 3 end] {
            lappend runs {*}[cpu_account::bench_runs $folder]
        }
        set lines [cpu_account::table $runs $flow $total $wall]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [join $lines \n]
}
