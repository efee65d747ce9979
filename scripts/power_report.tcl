# ------------------------------------------------------------------
# power_report.tcl: supply current windows and controller activity
# ------------------------------------------------------------------

namespace eval power_report {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable units {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1.0}
}

# ------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------

# Trapezoidal mean of a sampled waveform between two times inside it.
proc power_report::average {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "power_report: [llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "power_report: an average needs at least two samples"
    }
    if {!($to > $from)} {
        error "power_report: empty averaging window from $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "power_report: window $from to $to lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set sum 0.0
    set time_0 [lindex $times 0]
    set value_0 [lindex $values 0]
    foreach time_1 [lrange $times 1 end] value_1 [lrange $values 1 end] {
        if {$time_1 <= $time_0} {
            error "power_report: time $time_1 does not increase from $time_0"
        }
        set start [expr {max($time_0, $from)}]
        set end [expr {min($time_1, $to)}]
        if {$end > $start} {
            set slope [expr {double($value_1 - $value_0) / ($time_1 - $time_0)}]
            set middle [expr {$value_0 + $slope * (($start + $end) / 2.0 - $time_0)}]
            set sum [expr {$sum + $middle * ($end - $start)}]
        }
        set time_0 $time_1
        set value_0 $value_1
    }
    return [expr {$sum / ($to - $from)}]
}

# Means over the windows between successive boundaries (controller
# clock edges), one a window.
proc power_report::window_means {times values boundaries} {
    if {[llength $boundaries] < 2} {
        error "power_report: [llength $boundaries] window boundaries, at least 2 are needed"
    }
    set means {}
    foreach from [lrange $boundaries 0 end-1] to [lrange $boundaries 1 end] {
        lappend means [average $times $values $from $to]
    }
    return $means
}

# Means of each two successive windows of equal length, stepped by one
# window, so every mean spans a whole cycle of a two-window pattern.
proc power_report::pair_means {means} {
    if {[llength $means] < 2} {
        error "power_report: [llength $means] windows, at least 2 are needed for a pair"
    }
    set pairs {}
    foreach first [lrange $means 0 end-1] second [lrange $means 1 end] {
        lappend pairs [expr {($first + $second) / 2.0}]
    }
    return $pairs
}

# Number of windows up to the first one whose mean is within tolerance
# (a fraction) of the mean of the window before it, or an error when no
# two successive windows agree.
proc power_report::settled_count {means tolerance} {
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        error "power_report: settling tolerance must be a positive number, not \"$tolerance\""
    }
    for {set index 1} {$index < [llength $means]} {incr index} {
        set previous [lindex $means $index-1]
        set current [lindex $means $index]
        if {$current == 0} {
            error "power_report: window [expr {$index + 1}] has a mean of zero"
        }
        if {abs($current - $previous) <= $tolerance * abs($current)} {
            return [expr {$index + 1}]
        }
    }
    error "power_report: no two successive windows of [llength $means] agree within [expr {$tolerance * 100}]%: $means"
}

# Largest distance of a list of codes from a reference code.
proc power_report::farthest {codes reference} {
    if {[llength $codes] == 0} {
        error "power_report: no codes to compare with $reference"
    }
    set distance 0
    foreach code $codes {
        if {![string is integer -strict $code]} {
            error "power_report: code \"$code\" is not a whole number"
        }
        set distance [expr {max($distance, abs($code - $reference))}]
    }
    return $distance
}

# ------------------------------------------------------------------
# Switching activity
# ------------------------------------------------------------------

# Records a new value of one bit: a change between 0 and 1 is a
# transition, one to or from x or z half of one, as in OpenSTA's reader.
proc power_report::record {activity_var name time value} {
    upvar 1 $activity_var activity
    lassign [dict get $activity $name] state since toggles high
    if {$value eq $state} {
        return
    }
    if {$state eq "1"} {
        set high [expr {$high + $time - $since}]
    }
    if {$state ne ""} {
        set toggles [expr {$toggles + ($state in {0 1} && $value in {0 1} ? 1.0 : 0.5)}]
    }
    dict set activity $name [list $value $time $toggles $high]
}

# Reads a VCD and returns, for every one-bit net and every bit of a
# vector declared directly in scope (instance names joined by dots),
# the transitions and the time spent high over the dump, with the
# dump's span in seconds. The dump runs from its first time stamp to
# its last, so the last stamp must close the window.
proc power_report::vcd_activity {path scope} {
    variable units
    if {![file isfile $path] || ![file readable $path]} {
        error "power_report: cannot read VCD $path"
    }
    set handle [open $path]
    set tokens [regexp -all -inline {\S+} [read $handle]]
    close $handle

    set scale ""
    set stack {}
    set vars {}
    set activity {}
    set first ""
    set time ""
    set count [llength $tokens]
    set index 0

    # header
    while {$index < $count} {
        set token [lindex $tokens $index]
        incr index
        switch -- $token {
            {$timescale} {
                set body {}
                while {$index < $count && [lindex $tokens $index] ne {$end}} {
                    lappend body [lindex $tokens $index]
                    incr index
                }
                incr index
                if {![regexp {^([0-9]+)\s*(fs|ps|ns|us|ms|s)$} [join $body ""] -> factor unit]} {
                    error "power_report: VCD $path has a timescale \"$body\" that cannot be read"
                }
                set scale [expr {$factor * [dict get $units $unit]}]
            }
            {$scope} {
                lappend stack [lindex $tokens $index+1]
                incr index 3
            }
            {$upscope} {
                set stack [lrange $stack 0 end-1]
                incr index
            }
            {$var} {
                set body {}
                while {$index < $count && [lindex $tokens $index] ne {$end}} {
                    lappend body [lindex $tokens $index]
                    incr index
                }
                incr index
                if {[llength $body] < 4} {
                    error "power_report: VCD $path has a short variable line: $body"
                }
                lassign $body type width id name range
                if {[join $stack .] ne $scope || $type ni {wire reg logic}} {
                    continue
                }
                if {[regexp {^(.*)(\[[0-9:]+\])$} $name -> base bits]} {
                    set name $base
                    set range $bits
                }
                set names {}
                if {$width == 1 && $range eq ""} {
                    set names [list $name]
                } elseif {[regexp {^\[(-?[0-9]+):(-?[0-9]+)\]$} $range -> msb lsb]
                          && abs($msb - $lsb) + 1 == $width} {
                    set step [expr {$msb >= $lsb ? -1 : 1}]
                    for {set bit $msb} {1} {incr bit $step} {
                        lappend names "$name\[$bit\]"
                        if {$bit == $lsb} { break }
                    }
                } elseif {$width == 1 && [regexp {^\[(-?[0-9]+)\]$} $range -> bit]} {
                    set names [list "$name\[$bit\]"]
                } else {
                    error "power_report: VCD $path declares $name with width $width and range \"$range\""
                }
                dict lappend vars $id {*}$names
                foreach bit_name $names {
                    if {[dict exists $activity $bit_name]} {
                        error "power_report: VCD $path declares $bit_name twice in $scope"
                    }
                    dict set activity $bit_name [list "" 0 0.0 0.0]
                }
            }
            {$enddefinitions} {
                incr index
                break
            }
        }
    }
    if {$scale eq ""} {
        error "power_report: VCD $path has no timescale"
    }
    if {[dict size $activity] == 0} {
        error "power_report: VCD $path has no net in scope $scope"
    }

    # value changes
    while {$index < $count} {
        set token [lindex $tokens $index]
        incr index
        set head [string index $token 0]
        if {$head eq "#"} {
            set stamp [string range $token 1 end]
            if {![string is wideinteger -strict $stamp] || ($time ne "" && $stamp < $time)} {
                error "power_report: VCD $path has a bad time stamp $token"
            }
            set time $stamp
            if {$first eq ""} { set first $stamp }
            continue
        }
        if {$token eq {$comment}} {
            while {$index < $count && [lindex $tokens $index] ne {$end}} { incr index }
            incr index
            continue
        }
        if {$token in {{$dumpvars} {$dumpall} {$end}}} {
            continue
        }
        if {$token in {{$dumpoff} {$dumpon}}} {
            error "power_report: VCD $path switches its dump off, so its span is not one window"
        }
        if {[string match {[rR]*} $token]} {
            incr index
            continue
        }
        if {[string match {[bB]*} $token]} {
            set value [string tolower [string range $token 1 end]]
            set id [lindex $tokens $index]
            incr index
            if {![regexp {^[01xz]+$} $value] || $id eq ""} {
                error "power_report: VCD $path has a garbled vector value $token $id"
            }
        } else {
            set value [string tolower $head]
            set id [string range $token 1 end]
            if {$value ni {0 1 x z} || $id eq ""} {
                error "power_report: VCD $path has a garbled value $token"
            }
        }
        if {![dict exists $vars $id]} {
            continue
        }
        if {$time eq ""} {
            error "power_report: VCD $path gives [lindex [dict get $vars $id] 0] a value before its first time stamp"
        }
        set names [dict get $vars $id]
        set width [llength $names]
        if {[string length $value] < $width} {
            set fill [expr {[string index $value 0] in {x z} ? [string index $value 0] : 0}]
            set value [string repeat $fill [expr {$width - [string length $value]}]]$value
        } elseif {[string length $value] > $width} {
            error "power_report: VCD $path gives $width-bit [lindex $names 0] the value $value"
        }
        foreach bit_name $names bit [split $value ""] {
            record activity $bit_name $time $bit
        }
    }
    if {$first eq "" || $time <= $first} {
        error "power_report: VCD $path spans no time"
    }

    set span [expr {($time - $first) * $scale}]
    set bits {}
    dict for {name entry} $activity {
        lassign $entry state since toggles high
        if {$state eq ""} {
            error "power_report: VCD $path gives $name no value"
        }
        if {$state eq "1"} {
            set high [expr {$high + $time - $since}]
        }
        dict set bits $name [list $toggles [expr {$high * $scale}]]
    }
    return [dict create span $span start [expr {$first * $scale}] end [expr {$time * $scale}] bits $bits]
}

# Lines of name, transitions a nanosecond and fraction of time high,
# as the power tool's -density and -duty take them.
proc power_report::activity_lines {activity} {
    set span [dict get $activity span]
    set lines {}
    dict for {name entry} [dict get $activity bits] {
        lassign $entry toggles high
        lappend lines [format "%s %.6g %.6g" $name [expr {$toggles / ($span * 1e9)}] [expr {$high / $span}]]
    }
    return $lines
}

# ------------------------------------------------------------------
# Power report
# ------------------------------------------------------------------

# Internal, switching, leakage and total power in W from the Total row
# of OpenSTA's report_power, which must be printed exactly once.
proc power_report::total_power {text} {
    variable number
    set rows [regexp -all -inline -line {^Total\s.*$} $text]
    if {[llength $rows] != 1} {
        error "power_report: the power report has [llength $rows] Total rows, 1 expected"
    }
    set fields [regexp -all -inline {\S+} [lindex $rows 0]]
    if {[llength $fields] != 6} {
        error "power_report: the Total row cannot be read: [lindex $rows 0]"
    }
    set values [lrange $fields 1 4]
    foreach value $values {
        if {![regexp $number $value]} {
            error "power_report: the Total row holds \"$value\", not a number"
        }
    }
    lassign $values internal switching leakage total
    if {abs($internal + $switching + $leakage - $total) > 0.01 * abs($total) + 1e-12} {
        error "power_report: the Total row does not add up: [lindex $rows 0]"
    }
    return $values
}

# First line of an OpenSTA log that makes its power figure unsound, or
# the empty string. Besides errors these are the VCD warnings that leave
# activity unread and every warning of the SPEF reader, which names a pin
# or instance that the netlist does not hold.
proc power_report::sta_fault {text} {
    if {[string trim $text] eq ""} {
        error "power_report: the STA log is empty"
    }
    set patterns {
        {^Error}
        {Warning 145[0-3]}
        {Warning 820}
        {Warning [0-9]+: \S+\.spef line [0-9]+}
    }
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp -- $pattern $line]} {
                return [string trimright $line]
            }
        }
    }
    return ""
}
