# ------------------------------------------------------------------
# common.tcl: run folder, ngspice runs and CPU time for benches
# ------------------------------------------------------------------

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Sign-off environment

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set; run the bench through signoff (signoff sim signoff/deskew.toml BENCH)"
    }
    return $::env($name)
}

proc bench::includes {} {
    set header [bench::env SIGNOFF_HEADER]
    set netlist [bench::env SIGNOFF_NETLIST]
    foreach path [list $header $netlist] {
        if {![file readable $path]} { error "bench: cannot read $path" }
    }
    return ".include $header\n.include $netlist\n"
}

proc bench::vdd {} {
    set vdd [bench::env SIGNOFF_VDD]
    if {![string is double -strict $vdd]} { error "bench: SIGNOFF_VDD is not a number: $vdd" }
    return $vdd
}

proc bench::spice {name} {
    return [file join $bench::root spice $name]
}

# ngspice run

# Runs one deck in batch mode and returns its log. Any ngspice error, a
# non-zero exit or a missing output file voids the run.
proc bench::ngspice {deck_name deck_text {outputs {}}} {
    set dir [bench::env SIGNOFF_DIR]
    set deck [file join $dir $deck_name.sp]
    set log [file join $dir $deck_name.log]
    set handle [open $deck w]
    puts $handle $deck_text
    close $handle
    set status [catch {exec ngspice -b $deck >& $log} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        error "bench: ngspice failed on $deck_name: $message"
    }
    foreach pattern {{^Error} {^ERROR} {fatal} {simulation interrupted} {Timestep too small} {doAnalyses: } {no such vector}} {
        if {[regexp -line -nocase -- $pattern $text line]} {
            error "bench: ngspice reported a fault in $deck_name: $line"
        }
    }
    foreach path $outputs {
        set path [file join $dir $path]
        if {![file exists $path] || [file size $path] == 0} {
            error "bench: $deck_name wrote no $path"
        }
    }
    return $text
}

# Reads `name = value` lines that a deck printed; every name asked for
# must be there exactly once with a number.
proc bench::values {log names} {
    set result {}
    foreach name $names {
        set found [regexp -all -inline -line -- "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $log]
        if {[llength $found] != 2} {
            error "bench: $name was not printed exactly once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "bench: $name is not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

# CPU time

# User and system time of this process and of every child it has
# waited for (the ngspice runs), in seconds.
proc bench::cpu_seconds {} {
    set handle [open /proc/self/stat]
    set stat [read $handle]
    close $handle
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / 100.0}]
}

proc bench::figure {name value {format %.4g}} {
    puts [format "%s = $format" $name $value]
}
