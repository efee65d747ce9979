# ------------------------------------------------------------------
# jitter.tcl: time-interval error of a clock's edges
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval jitter {}

proc jitter::require_rising {edges} {
    foreach previous [lrange $edges 0 end-1] edge [lrange $edges 1 end] {
        if {$edge <= $previous} {
            error "jitter: the clock edges do not rise ([format %.6g $previous] s then [format %.6g $edge] s)"
        }
    }
}

# Least-squares line through edge time against edge index. Its slope is
# the mean period, and the residuals are the time-interval errors of the
# edges against a clock at that period. The first edge is taken off
# every time ahead of the fit to keep the sums well conditioned.
proc jitter::interval_errors {edges} {
    measure::require_numbers "clock edges" $edges
    set count [llength $edges]
    if {$count < 3} {
        error "jitter: $count clock edges, at least 3 are needed for a time-interval error"
    }
    require_rising $edges

    set origin [lindex $edges 0]
    set index_mean [expr {($count - 1) / 2.0}]
    set time_mean 0.0
    foreach edge $edges {
        set time_mean [expr {$time_mean + ($edge - $origin)}]
    }
    set time_mean [expr {$time_mean / $count}]
    set products 0.0
    set squares 0.0
    set index 0
    foreach edge $edges {
        set offset [expr {$index - $index_mean}]
        set products [expr {$products + $offset * ($edge - $origin - $time_mean)}]
        set squares [expr {$squares + $offset * $offset}]
        incr index
    }
    set period [expr {$products / $squares}]

    set errors {}
    set index 0
    foreach edge $edges {
        lappend errors [expr {$edge - $origin - $time_mean - $period * ($index - $index_mean)}]
        incr index
    }
    return [dict create period $period errors $errors]
}

# Mean period and peak-to-peak time-interval error of a clock's edges.
proc jitter::peak_to_peak {edges} {
    set fit [interval_errors $edges]
    return [dict create period [dict get $fit period] \
                        jitter [measure::peak_to_peak [dict get $fit errors] "time-interval errors"]]
}

# The count edges at or after from_time, for a window that starts once
# the circuit has settled.
proc jitter::window {edges from_time count} {
    measure::require_numbers "clock edges" $edges
    measure::require_numbers "window start" [list $from_time]
    if {![string is integer -strict $count] || $count < 1} {
        error "jitter: the window needs a whole number of edges of at least 1, not \"$count\""
    }
    require_rising $edges
    set first [lsearch -real -bisect -sorted -increasing $edges $from_time]
    if {$first < 0 || [lindex $edges $first] < $from_time} {
        incr first
    }
    set window [lrange $edges $first [expr {$first + $count - 1}]]
    if {[llength $window] < $count} {
        error "jitter: [llength $window] clock edges after [format %.6g $from_time] s, the window needs $count"
    }
    return $window
}

# ------------------------------------------------------------------
# Loaded rail
# ------------------------------------------------------------------

# Loaded level of every rail node (columns, node to values), the line-fill
# offset of the supply node and the rail time constant, from a warm run
# that starts at rest and ends at end (s). Needs leg_table.tcl, whose
# cycle means and extrapolation the code table's own warm run uses.
proc jitter::loaded_rail {times columns supply end} {
    measure::require_numbers "warm run times" $times
    measure::require_numbers "warm run end" [list $end]
    if {![dict exists $columns $supply]} {
        error "jitter: the warm run has no $supply"
    }
    set levels {}
    dict for {node values} $columns {
        measure::require_numbers "warm run $node" $values
        if {[llength $values] != [llength $times]} {
            error "jitter: the warm run has [llength $values] values of $node against [llength $times] times"
        }
        set means [leg_table::cycle_levels $times $values $end]
        dict set levels $node [leg_table::settled_level $means]
        if {$node eq $supply} {
            set offset [leg_table::fill_offset $means [lindex $values 0] $end]
            set time [leg_table::rail_time $means]
        }
    }
    return [dict create levels $levels offset $offset time $time]
}
