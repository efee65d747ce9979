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

# Standalone run

# Without the sign-off tool a bench writes its own header and cell
# netlist for the corner given as --corner NAME, in build/BENCH/NAME.
# The passives stay at their nominal corner there, so only a run under
# the sign-off tool gives the corner's figures.
proc bench::standalone {bench arguments cells} {
    set position [lsearch -exact $arguments --corner]
    if {$position < 0 || $position + 1 >= [llength $arguments]} {
        error "$bench: give --corner NAME when running outside the sign-off tool"
    }
    set corner [lindex $arguments $position+1]
    if {![regexp {^(tt|ss|ff)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $corner -> process minus temp volts decimals]} {
        error "$bench: unknown corner $corner"
    }
    scan $temp %d temp
    set temp [expr {$minus eq "n" ? -$temp : $temp}]
    set vdd $volts.$decimals
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set dir [file join $bench::root build $bench $corner]
    file mkdir $dir

    set handle [open [file join $dir header.spice] w]
    puts $handle ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $process"
    puts $handle ".temp $temp"
    puts $handle ".param vdd=$vdd"
    close $handle

    set handle [open [file join $dir cells.spice] w]
    puts $handle ".include $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    foreach cell $cells {
        set path [file join $bench::root build xschem $cell.spice]
        if {$cell eq "detector"} {
            set path [file join $bench::root build detector detector.spice]
        }
        if {![file readable $path]} { error "$bench: $path is missing; run make netlists" }
        set source [open $path]
        puts $handle [read $source]
        close $source
    }
    close $handle

    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa"
    close $handle

    array set ::env [list \
        SPICE_USERINIT_DIR $dir \
        SIGNOFF_HEADER     [file join $dir header.spice] \
        SIGNOFF_NETLIST    [file join $dir cells.spice] \
        SIGNOFF_DIR        $dir \
        SIGNOFF_CORNER     $corner \
        SIGNOFF_VDD        $vdd \
        SIGNOFF_TEMP       $temp]
}

# Controller co-simulation

# The d_cosim model of the controller image, with a relock preset (dict
# of coarse, fine and carry) when one is given. ngspice folds the string
# parameters of a model to lower case, so a path with a capital letter
# would leave the controller dead with only a warning.
proc bench::cosim_model {name vvp preset} {
    if {$vvp ne [string tolower $vvp]} {
        error "bench: the co-simulation image path $vvp has a capital letter, which ngspice folds away"
    }
    set arguments [list "\"$vvp\""]
    if {[dict size $preset]} {
        foreach key {coarse fine carry} {
            lappend arguments "\"+preset_$key=[dict get $preset $key]\""
        }
    }
    return ".model $name d_cosim simulation=\"ivlng\" sim_args=\[[join $arguments { }]\]\n"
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
    puts stderr "[clock format [clock seconds] -format %H:%M:%S] ngspice $deck_name"
    set status [catch {exec ngspice -b $deck >& $log} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        error "bench: ngspice failed on $deck_name: $message"
    }
    # A co-simulation image that cannot be opened only warns, and the run
    # goes on with a dead controller. ngspice folds a model's string
    # parameters to lower case, so its path must have no capital letter.
    foreach pattern {{^Error} {^ERROR} {fatal} {simulation interrupted} {Timestep too small} {doAnalyses: } {no such vector}
                     {Unable to open input file} {mismatched XSPICE/co-simulator}} {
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
