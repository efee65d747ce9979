# ------------------------------------------------------------------
# measure.tcl: loop figures from ngspice waveform tables
# ------------------------------------------------------------------

namespace eval measure {
    # Only plain decimal numbers are accepted, because string is double
    # also takes nan and inf, which ngspice writes when a run has failed.
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

# Reads a file written by wrdata after set wr_singlescale and set
# wr_vecnames, and returns a dict of column name to list of numbers.
proc measure::read_table {path} {
    variable number

    if {![file isfile $path] || ![file readable $path]} {
        error "measure: cannot read table $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # non-blank lines
    set lines {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line ne ""} {
            lappend lines $line_number $line
        }
    }
    if {[llength $lines] == 0} {
        error "measure: table $path is empty"
    }

    # header
    set names [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[regexp $number [lindex $names 0]]} {
        error "measure: table $path has no header line (set wr_vecnames before wrdata)"
    }
    if {[lindex $names 0] ne "time"} {
        error "measure: table $path starts with column \"[lindex $names 0]\", not time"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "measure: table $path repeats a column name: $names"
    }
    set width [llength $names]

    # rows
    set previous {}
    foreach {line_number line} [lrange $lines 2 end] {
        # A line of digits, signs, points, exponents and blanks is a
        # proper Tcl list, so it is split as one for speed.
        set plain [expr {![regexp {[^-+.eE0-9\s]} $line]}]
        set fields [expr {$plain ? $line : [regexp -all -inline {\S+} $line]}]
        if {[llength $fields] != $width} {
            error "measure: table $path line $line_number has [llength $fields] fields, the header has $width"
        }
        set index 0
        foreach field $fields {
            if {!($plain ? [string is double -strict $field] : [regexp $number $field])} {
                error "measure: table $path line $line_number: \"$field\" is not a number"
            }
            lappend column($index) $field
            incr index
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time <= $previous} {
            error "measure: table $path line $line_number: time $time does not increase from $previous"
        }
        set previous $time
    }

    set rows [expr {[llength $lines] / 2 - 1}]
    if {$rows < 2} {
        error "measure: table $path needs at least 2 rows of data, it has $rows"
    }

    set table {}
    set index 0
    foreach name $names {
        dict set table $name $column($index)
        incr index
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column \"$name\" in the table (columns: [dict keys $table])"
    }
    return [dict get $table $name]
}

# ------------------------------------------------------------------
# Edges and skew
# ------------------------------------------------------------------

# A sample at the threshold counts as above it, so a waveform that only
# touches the threshold gives a rise and a fall, never one alone.
proc measure::edges {times values threshold direction} {
    if {$direction ni {rise fall}} {
        error "measure: edge direction must be rise or fall, not \"$direction\""
    }
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values in an edge search"
    }

    set crossings {}
    set time_0 [lindex $times 0]
    set value_0 [lindex $values 0]
    foreach time_1 [lrange $times 1 end] value_1 [lrange $values 1 end] {
        if {$direction eq "rise"
                ? ($value_0 < $threshold && $value_1 >= $threshold)
                : ($value_0 >= $threshold && $value_1 < $threshold)} {
            lappend crossings [expr {$time_0 + ($threshold - $value_0)
                                     * ($time_1 - $time_0) / ($value_1 - $value_0)}]
        }
        set time_0 $time_1
        set value_0 $value_1
    }
    return $crossings
}

# Held code minus the lowest of the last final_count codes of a relock.
# A loop whose codes never left the held code has no error to report.
proc measure::initial_error {held_code codes final_count} {
    if {![string is integer -strict $final_count] || $final_count < 1} {
        error "measure: final code count must be a whole number of at least 1, not \"$final_count\""
    }
    if {[llength $codes] < $final_count} {
        error "measure: [llength $codes] codes after the release, $final_count are needed"
    }
    foreach code [concat $held_code $codes] {
        if {![string is integer -strict $code]} {
            error "measure: code \"$code\" is not a whole number"
        }
    }
    if {[lsearch -exact -not -integer $codes $held_code] < 0} {
        error "measure: the codes never moved from $held_code after the release"
    }
    return [expr {$held_code - [tcl::mathfunc::min {*}[lrange $codes end-[expr {$final_count - 1}] end]]}]
}

# REF rises from from_time on, with a whole window inside to_time, that do
# not have exactly one MID rise within half a period either side. The
# windows tile the time axis, so a MID rise that dithers across the REF
# rise lands in one window only and a healthy lock counts nothing.
proc measure::pulse_misses {ref_edges mid_rises period from_time to_time} {
    if {![string is double -strict $period] || $period <= 0} {
        error "measure: pulse period must be a positive number, not \"$period\""
    }
    set misses 0
    set windows 0
    foreach ref $ref_edges {
        set start [expr {$ref - $period / 2.0}]
        set end [expr {$ref + $period / 2.0}]
        if {$ref < $from_time || $end > $to_time} { continue }
        incr windows
        set count 0
        foreach mid $mid_rises {
            if {$mid >= $start && $mid < $end} { incr count }
        }
        if {$count != 1} { incr misses }
    }
    if {$windows == 0} {
        error "measure: no reference edge between $from_time and $to_time s to count pulses at"
    }
    return $misses
}

# Shortest high and shortest low time of the pulses that start and end
# at or after from_time, as {high low}.
proc measure::pulse_widths {times values threshold from_time} {
    set rises [edges $times $values $threshold rise]
    set falls [edges $times $values $threshold fall]
    set marks {}
    foreach edge $rises { if {$edge >= $from_time} { lappend marks [list $edge rise] } }
    foreach edge $falls { if {$edge >= $from_time} { lappend marks [list $edge fall] } }
    set marks [lsort -real -index 0 $marks]
    set high Inf
    set low Inf
    foreach first [lrange $marks 0 end-1] second [lrange $marks 1 end] {
        lassign $first start kind
        set width [expr {[lindex $second 0] - $start}]
        if {$kind eq "rise"} {
            set high [expr {min($high, $width)}]
        } else {
            set low [expr {min($low, $width)}]
        }
    }
    if {$high == Inf || $low == Inf} {
        error "measure: no whole high and low pulse after $from_time s"
    }
    return [list $high $low]
}

# Skew of every MID edge to the nearest REF edge, positive when MID is
# late, as a list of {mid_time skew} pairs.
proc measure::skews {ref_edges mid_edges period} {
    if {![string is double -strict $period] || $period <= 0} {
        error "measure: skew period must be a positive number, not \"$period\""
    }
    if {[llength $ref_edges] == 0} {
        error "measure: no reference edges to measure skew against"
    }
    if {[llength $mid_edges] == 0} {
        error "measure: no midpoint edges to measure skew from"
    }
    set last [expr {[llength $ref_edges] - 1}]
    for {set i 1} {$i <= $last} {incr i} {
        if {[lindex $ref_edges $i] <= [lindex $ref_edges $i-1]} {
            error "measure: reference edges are not in increasing order at edge $i"
        }
    }

    set pairs {}
    foreach mid $mid_edges {
        set before [lsearch -sorted -increasing -real -bisect $ref_edges $mid]
        set offset {}
        foreach candidate [list $before [expr {$before + 1}]] {
            if {$candidate < 0 || $candidate > $last} {
                continue
            }
            set distance [expr {$mid - [lindex $ref_edges $candidate]}]
            if {$offset eq "" || abs($distance) <= abs($offset)} {
                set offset $distance
            }
        }
        set skew [expr {$offset - $period * floor(($offset + $period / 2.0) / $period)}]
        lappend pairs [list $mid $skew]
    }
    return $pairs
}

# Mean time by which each of the last count edges of a follows the
# nearest edge of b, within a quarter period. The differences must agree
# to within spread.
proc measure::paired_difference {a_edges b_edges period count spread} {
    foreach name {a_edges b_edges} {
        foreach edge [set $name] {
            if {![string is double -strict $edge]} {
                error "measure: $name holds \"$edge\", which is not a time"
            }
        }
    }
    if {[llength $a_edges] < $count} {
        error "measure: [llength $a_edges] edges to pair, $count are needed"
    }
    set differences {}
    foreach a [lrange $a_edges end-[expr {$count - 1}] end] {
        set nearest {}
        foreach b $b_edges {
            if {abs($b - $a) < $period / 4 && ($nearest eq "" || abs($b - $a) < abs($nearest - $a))} {
                set nearest $b
            }
        }
        if {$nearest eq ""} {
            error "measure: no edge within a quarter period of the edge at $a s"
        }
        lappend differences [expr {$a - $nearest}]
    }
    if {[peak_to_peak $differences] > $spread} {
        error "measure: the paired differences ([join $differences {, }] s) spread over more than $spread s"
    }
    return [mean $differences]
}

# Decisions on the wrong side of a transition: each phase below it must
# read 1 and each phase above it 0.
proc measure::decision_errors {phases decisions transition} {
    if {[llength $phases] == 0 || [llength $phases] != [llength $decisions]} {
        error "measure: [llength $phases] phases against [llength $decisions] decisions"
    }
    set errors 0
    foreach phase $phases decision $decisions {
        if {![string is double -strict $phase] || $decision ni {0 1}} {
            error "measure: phase \"$phase\" with decision \"$decision\" is not a reading"
        }
        if {$decision != ($phase < $transition)} { incr errors }
    }
    return $errors
}

# Mean spacing of clock edges in reference periods.
proc measure::divide_ratio {clock_edges period} {
    if {[llength $clock_edges] < 2} {
        error "measure: [llength $clock_edges] clock edges, 2 or more are needed for a ratio"
    }
    foreach edge $clock_edges {
        if {![string is double -strict $edge]} {
            error "measure: clock edge \"$edge\" is not a time"
        }
    }
    set span [expr {[lindex $clock_edges end] - [lindex $clock_edges 0]}]
    return [expr {$span / ([llength $clock_edges] - 1) / $period}]
}

# Lag of each edge of later after the last edge of earlier before it,
# for the edges of later that have one within a period. Returns the least
# and the largest lag.
proc measure::lags {earlier later period} {
    require_numbers "earlier edges" $earlier
    require_numbers "later edges" $later
    set lags {}
    foreach edge $later {
        set index [lsearch -sorted -increasing -real -bisect $earlier $edge]
        if {$index >= 0 && [lindex $earlier $index] == $edge} { incr index -1 }
        if {$index < 0} { continue }
        set lag [expr {$edge - [lindex $earlier $index]}]
        if {$lag < $period} { lappend lags $lag }
    }
    if {![llength $lags]} {
        error "measure: no later edge follows an earlier one within a period"
    }
    return [list [tcl::mathfunc::min {*}$lags] [tcl::mathfunc::max {*}$lags]]
}

# ------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------

proc measure::mean {values {quantity values}} {
    if {[llength $values] == 0} {
        error "measure: no $quantity to take the mean of"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc measure::peak_to_peak {values {quantity values}} {
    if {[llength $values] == 0} {
        error "measure: no $quantity to take the peak-to-peak of"
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# First index from which every value stays inside the band of the last
# band_count values, widened by tolerance on each side.
proc measure::settle_index {times values band_count tolerance} {
    set count [llength $values]
    if {[llength $times] != $count} {
        error "measure: [llength $times] times against $count values in a settling search"
    }
    if {![string is integer -strict $band_count] || $band_count < 1} {
        error "measure: settling band count must be a positive integer, not \"$band_count\""
    }
    if {$band_count > $count} {
        error "measure: settling band needs $band_count values, only $count given"
    }
    if {![string is double -strict $tolerance] || $tolerance < 0} {
        error "measure: settling tolerance must be a number of at least 0, not \"$tolerance\""
    }

    set band [lrange $values end-[expr {$band_count - 1}] end]
    set low [expr {[tcl::mathfunc::min {*}$band] - $tolerance}]
    set high [expr {[tcl::mathfunc::max {*}$band] + $tolerance}]

    set index $count
    while {$index > 0} {
        set value [lindex $values $index-1]
        if {$value < $low || $value > $high} {
            break
        }
        incr index -1
    }
    return $index
}

# ------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------

# Reference cycles from release until the skew enters and stays in the
# band it dithers in at the end of the run.
proc measure::relock_cycles {skew_pairs release_time period band_count tolerance} {
    if {![string is double -strict $period] || $period <= 0} {
        error "measure: relock period must be a positive number, not \"$period\""
    }
    set times {}
    set skews {}
    foreach pair $skew_pairs {
        lassign $pair time skew
        if {$time >= $release_time} {
            lappend times $time
            lappend skews $skew
        }
    }
    if {[llength $times] == 0} {
        error "measure: no midpoint skew at or after the release at $release_time s"
    }
    if {$band_count > [llength $skews]} {
        error "measure: only [llength $skews] skews after the release, the dither band needs $band_count"
    }

    # A skew series that is still moving gives an index at the start of
    # the band window, so that is taken as no settling at all.
    set index [settle_index $times $skews $band_count $tolerance]
    if {$index >= [llength $skews] - $band_count} {
        error "measure: midpoint skew never settled into the band of its last $band_count values"
    }

    # Subtract a millionth of a cycle before rounding up, so that rounding
    # noise on a whole number of cycles does not add one.
    set cycles [expr {([lindex $times $index] - $release_time) / $period}]
    return [expr {int(ceil($cycles - 1e-6))}]
}

proc measure::dither_pp {skew_pairs from_time} {
    set skews {}
    foreach pair $skew_pairs {
        lassign $pair time skew
        if {$time >= $from_time} {
            lappend skews $skew
        }
    }
    if {[llength $skews] == 0} {
        error "measure: no midpoint skew at or after $from_time s to take the dither from"
    }
    return [peak_to_peak $skews]
}

# ------------------------------------------------------------------
# Sampled signals and codes
# ------------------------------------------------------------------

proc measure::sample_at {times values clock_edges offset} {
    set count [llength $times]
    if {[llength $values] != $count} {
        error "measure: $count times against [llength $values] values in sampling"
    }
    if {$count == 0} {
        error "measure: no waveform to sample"
    }
    set first [lindex $times 0]
    set last [lindex $times end]

    set samples {}
    foreach edge $clock_edges {
        set time [expr {$edge + $offset}]
        if {$time < $first || $time > $last} {
            error "measure: sample time [format %.6g $time] s lies outside the waveform ($first s to $last s)"
        }
        set index [lsearch -sorted -increasing -real -bisect $times $time]
        if {$index >= $count - 1} {
            lappend samples [lindex $values end]
            continue
        }
        set time_0 [lindex $times $index]
        set time_1 [lindex $times $index+1]
        set value_0 [lindex $values $index]
        set value_1 [lindex $values $index+1]
        lappend samples [expr {$value_0 + ($value_1 - $value_0)
                               * ($time - $time_0) / ($time_1 - $time_0)}]
    }
    return $samples
}

# bit_value_lists holds one list of sampled voltages a bit, MSB first.
proc measure::bits_to_code {bit_value_lists threshold} {
    if {[llength $bit_value_lists] == 0} {
        error "measure: no bits to assemble into a code"
    }
    set count [llength [lindex $bit_value_lists 0]]
    foreach bit $bit_value_lists {
        if {[llength $bit] != $count} {
            error "measure: bit sample lists differ in length ($count and [llength $bit])"
        }
    }

    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set code 0
        foreach bit $bit_value_lists {
            set code [expr {($code << 1) | ([lindex $bit $n] > $threshold)}]
        }
        lappend codes $code
    }
    return $codes
}

proc measure::gray_to_binary {gray} {
    if {![string is entier -strict $gray] || $gray < 0} {
        error "measure: Gray code must be a non-negative integer, not \"$gray\""
    }
    set binary $gray
    while {[set gray [expr {$gray >> 1}]] != 0} {
        set binary [expr {$binary ^ $gray}]
    }
    return $binary
}

# Smallest lag k for which decisions[n+k] (1 = add delay) is 1 exactly
# when codes[n] is at or below one threshold.
proc measure::decision_latency {codes decisions max_lag} {
    set count [llength $codes]
    if {[llength $decisions] != $count} {
        error "measure: $count codes against [llength $decisions] decisions"
    }
    if {$count == 0} {
        error "measure: no codes and decisions to find a latency from"
    }
    if {![string is integer -strict $max_lag] || $max_lag < 0} {
        error "measure: maximum lag must be an integer of at least 0, not \"$max_lag\""
    }
    foreach decision $decisions {
        if {$decision ni {0 1}} {
            error "measure: decision \"$decision\" is neither 0 nor 1"
        }
    }
    if {0 ni $decisions || 1 ni $decisions} {
        error "measure: decisions are all [lindex $decisions 0], so no latency can be found"
    }

    for {set lag 0} {$lag <= $max_lag && $lag < $count} {incr lag} {
        set highest_add {}
        set lowest_remove {}
        for {set n 0} {$n + $lag < $count} {incr n} {
            set code [lindex $codes $n]
            if {[lindex $decisions $n+$lag]} {
                if {$highest_add eq "" || $code > $highest_add} {
                    set highest_add $code
                }
            } elseif {$lowest_remove eq "" || $code < $lowest_remove} {
                set lowest_remove $code
            }
        }
        # The code that sits on the threshold may read either way.
        if {$highest_add ne "" && $lowest_remove ne "" && $highest_add <= $lowest_remove} {
            return $lag
        }
    }
    error "measure: no lag from 0 to $max_lag explains the decisions by one code threshold"
}

# ------------------------------------------------------------------
# Search mode
# ------------------------------------------------------------------

proc measure::require_numbers {name values} {
    variable number
    foreach value $values {
        if {![regexp $number $value]} {
            error "measure: $name holds \"$value\", which is not a number"
        }
    }
}

# Logic level of each sample, 1 above three quarters of vdd and 0 below
# a quarter. A sample in between is no decision at all.
proc measure::logic_levels {values vdd} {
    require_numbers samples $values
    require_numbers vdd [list $vdd]
    if {![llength $values]} {
        error "measure: no samples to read logic levels from"
    }
    set levels {}
    foreach value $values {
        if {$value > 0.75 * $vdd} {
            lappend levels 1
        } elseif {$value < 0.25 * $vdd} {
            lappend levels 0
        } else {
            error "measure: a sample of [format %.3f $value] V lies between the logic levels"
        }
    }
    return $levels
}

# Least time between a capture edge and a change of the captured signal.
# The ends of the run count as changes, because nothing is known of the
# signal beyond them.
proc measure::capture_margin {captures changes start end} {
    require_numbers "capture edges" $captures
    require_numbers changes $changes
    require_numbers "run limits" [list $start $end]
    if {![llength $captures]} {
        error "measure: no capture edges to take a margin at"
    }
    if {$end <= $start} {
        error "measure: the run ends at [format %.4g $end] s, not after its start at [format %.4g $start] s"
    }
    set margin Inf
    foreach capture $captures {
        if {$capture < $start || $capture > $end} {
            error "measure: capture edge at [format %.4g $capture] s lies outside the run"
        }
        foreach change [concat $start $changes $end] {
            set margin [expr {min($margin, abs($capture - $change))}]
        }
    }
    return $margin
}

# The 1-to-0 step of decisions read at codes that rise by one a cycle.
# The decisions must read 1 up to the step and 0 after it.
proc measure::search_step {codes decisions} {
    if {[llength $codes] != [llength $decisions]} {
        error "measure: [llength $codes] codes against [llength $decisions] decisions"
    }
    if {[llength $codes] < 2} {
        error "measure: a search step needs at least 2 codes"
    }
    foreach code $codes {
        if {![string is integer -strict $code]} {
            error "measure: code \"$code\" is not a whole number"
        }
    }
    foreach previous [lrange $codes 0 end-1] code [lrange $codes 1 end] {
        if {$code != $previous + 1} {
            error "measure: code $code follows $previous, not one above it"
        }
    }
    foreach decision $decisions {
        if {$decision ni {0 1}} {
            error "measure: decision \"$decision\" is neither 0 nor 1"
        }
    }
    set first_zero [lsearch -exact $decisions 0]
    if {$first_zero < 0 || 1 ni $decisions} {
        error "measure: the decisions show no 1-to-0 step ($decisions)"
    }
    if {1 in [lrange $decisions $first_zero end]} {
        error "measure: the decisions are not monotone ($decisions)"
    }
    return [dict create last_one [lindex $codes $first_zero-1] first_zero [lindex $codes $first_zero]]
}

# Time from the reference edge that launches each marker to the first
# return rise after it. A marker must follow its reference edge within
# half a period, and its return must arrive within span.
proc measure::round_trips {ref_edges launches returns period span} {
    foreach name {ref_edges launches returns} {
        require_numbers [string map {_ " "} $name] [set $name]
    }
    require_numbers "period and span" [list $period $span]
    if {![llength $launches]} {
        error "measure: no marker launches to time"
    }
    set trips {}
    foreach launch $launches {
        set index [lsearch -sorted -increasing -real -bisect $ref_edges $launch]
        if {$index < 0 || $launch - [lindex $ref_edges $index] >= $period / 2.0} {
            error "measure: the marker at [format %.4g $launch] s has no reference edge within half a period before it"
        }
        set ref [lindex $ref_edges $index]
        set trip {}
        foreach edge $returns {
            if {$edge > $launch} {
                if {$edge - $launch <= $span} { set trip [expr {$edge - $ref}] }
                break
            }
        }
        if {$trip eq ""} {
            error "measure: the marker at [format %.4g $launch] s does not return within [format %.4g $span] s"
        }
        lappend trips $trip
    }
    return $trips
}

# Indices of the last value under limit - band and the first over
# limit + band in a rising list. A value inside the band is passed over.
proc measure::either_side {values limit band} {
    require_numbers values $values
    require_numbers "limit and band" [list $limit $band]
    if {$band < 0} {
        error "measure: the band must not be negative, not $band"
    }
    if {[llength $values] < 2} {
        error "measure: at least 2 values are needed either side of a limit"
    }
    foreach previous [lrange $values 0 end-1] value [lrange $values 1 end] {
        if {$value <= $previous} {
            error "measure: the values do not rise ($previous then $value)"
        }
    }
    set below -1
    set above -1
    set index 0
    foreach value $values {
        if {$value < $limit - $band} { set below $index }
        if {$value > $limit + $band && $above < 0} { set above $index }
        incr index
    }
    if {$below < 0 || $above < 0} {
        error "measure: the values do not lie more than $band either side of $limit"
    }
    return [list $below $above]
}

# Windows from every divide-th reference edge, starting at edge first,
# to the next such edge, that do not hold exactly one MID rise.
proc measure::marker_misses {ref_edges mid_rises first divide} {
    require_numbers "reference edges" $ref_edges
    require_numbers "MID rises" $mid_rises
    if {![string is integer -strict $divide] || $divide < 1} {
        error "measure: the division must be a whole number of at least 1, not \"$divide\""
    }
    if {![string is integer -strict $first] || $first < 0} {
        error "measure: the first launch edge must be a whole number of at least 0, not \"$first\""
    }
    set misses 0
    set windows 0
    for {set index $first} {$index + $divide < [llength $ref_edges]} {incr index $divide} {
        set start [lindex $ref_edges $index]
        set end [lindex $ref_edges $index+$divide]
        incr windows
        set count 0
        foreach rise $mid_rises {
            if {$rise >= $start && $rise < $end} { incr count }
        }
        if {$count != 1} { incr misses }
    }
    if {$windows == 0} {
        error "measure: no whole window of $divide reference cycles from edge $first"
    }
    return $misses
}

# Signed time of each moment from the nearest edge, within half a period.
proc measure::edge_offsets {moments edges period} {
    require_numbers moments $moments
    require_numbers edges $edges
    require_numbers period [list $period]
    if {$period <= 0} {
        error "measure: the period must be positive, not $period"
    }
    if {![llength $edges]} {
        error "measure: no edges to measure moments from"
    }
    set offsets {}
    foreach moment $moments {
        set nearest {}
        foreach edge $edges {
            if {$nearest eq "" || abs($moment - $edge) < abs($moment - $nearest)} { set nearest $edge }
        }
        set offset [expr {$moment - $nearest}]
        if {abs($offset) > $period / 2} {
            error "measure: no edge within half a period of [format %.4g $moment] s"
        }
        lappend offsets $offset
    }
    return $offsets
}

# Words held by a register, one for each sample, with -1 for a word with a
# bit between the logic levels. bit_value_lists holds one list a bit, MSB
# first.
proc measure::held_words {bit_value_lists vdd} {
    require_numbers vdd [list $vdd]
    if {![llength $bit_value_lists]} {
        error "measure: no bits to read words from"
    }
    set count [llength [lindex $bit_value_lists 0]]
    foreach bit $bit_value_lists {
        require_numbers "bit samples" $bit
        if {[llength $bit] != $count} {
            error "measure: bit sample lists differ in length ($count and [llength $bit])"
        }
    }
    set words {}
    for {set index 0} {$index < $count} {incr index} {
        set word 0
        foreach bit $bit_value_lists {
            set value [lindex $bit $index]
            if {$value > 0.25 * $vdd && $value < 0.75 * $vdd} {
                set word -1
                break
            }
            set word [expr {($word << 1) | ($value >= 0.75 * $vdd)}]
        }
        lappend words $word
    }
    return $words
}

# Pairs of a time and a value, in rising time order. noun and value name
# them in messages, and label names the numbers.
proc measure::require_timed {pairs noun value label} {
    set previous {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "measure: a $noun must be a time and a $value, not \"$pair\""
        }
        require_numbers $label $pair
        if {$previous ne "" && [lindex $pair 0] <= $previous} {
            error "measure: the ${noun}s are not in time order at [lindex $pair 0] s"
        }
        set previous [lindex $pair 0]
    }
}

# Samples of a register that hold neither the word of the last launch
# before them nor the one before it, as {sample launch} index pairs with
# launch the last launch before the sample. launches holds {time word}
# pairs in time order, the first of them the word held from the start;
# samples holds {time word} pairs.
proc measure::stale_words {launches samples} {
    if {![llength $launches]} {
        error "measure: no launches to compare samples with"
    }
    require_timed $launches launch word launch
    set stale {}
    set index 0
    foreach sample $samples {
        if {[llength $sample] != 2} {
            error "measure: a sample must be a time and a word, not \"$sample\""
        }
        require_numbers "sample" $sample
        lassign $sample time word
        set last 0
        for {set launch 1} {$launch < [llength $launches]} {incr launch} {
            if {[lindex $launches $launch 0] <= $time} { set last $launch }
        }
        set allowed [list [lindex $launches $last 1]]
        if {$last > 0} { lappend allowed [lindex $launches $last-1 1] }
        if {$word ni $allowed} { lappend stale [list $index $last] }
        incr index
    }
    return $stale
}

# Stale samples (the {sample launch} pairs of stale_words) split into
# mixed words that a launch within window of its loading edge may leave
# for one read, and errors. offsets holds each launch's time from its
# loading edge, the word held from the start having none.
proc measure::window_errors {stale offsets window} {
    require_numbers "launch offsets" $offsets
    set mixed 0
    set errors 0
    set earlier {}
    foreach pair $stale {
        lassign $pair sample launch
        if {$launch > 0 && $launch <= [llength $offsets] && abs([lindex $offsets $launch-1]) <= $window
                && $sample - 1 ni $earlier} {
            incr mixed
        } else {
            incr errors
        }
        lappend earlier $sample
    }
    return [dict create mixed $mixed errors $errors]
}

# Outcome of each word launched at a register: taken at the loading edge
# it was launched near, kept out (the old word still held), or mixed.
# firsts holds the words read before the next loading edge and seconds
# those read before the one after, when every word must have been taken.
proc measure::load_outcomes {olds news firsts seconds} {
    set count [llength $news]
    foreach name {olds firsts seconds} {
        if {[llength [set $name]] != $count} {
            error "measure: [llength [set $name]] $name against $count words launched"
        }
    }
    if {!$count} {
        error "measure: no words launched"
    }
    foreach name {olds news firsts seconds} {
        foreach word [set $name] {
            if {![string is integer -strict $word]} {
                error "measure: $name holds \"$word\", which is not a word"
            }
        }
    }
    set outcomes {}
    set lost 0
    foreach old $olds new $news first $firsts second $seconds {
        if {$first == $new} {
            lappend outcomes taken
        } elseif {$first == $old} {
            lappend outcomes kept
        } else {
            lappend outcomes mixed
        }
        if {$second != $new} { incr lost }
    }
    return [dict create outcomes $outcomes lost $lost]
}

# Setup and hold of a register from the outcomes of words launched
# around its loading edges. early and late hold the first and last code
# line crossing of each launch against its loading edge. Setup is the
# shortest lead of a word taken whole with every earlier word taken too,
# and hold the shortest lag of a word kept out with every later word kept
# out too, so both err on the long side by the launch spacing. Where even
# the earliest word was not taken, setup is its lead, and where even the
# latest word changed what the edge took, hold is its lag, both bounds.
proc measure::register_window {outcomes early late} {
    set count [llength $outcomes]
    if {!$count || [llength $early] != $count || [llength $late] != $count} {
        error "measure: [llength $outcomes] outcomes against [llength $early] and [llength $late] crossing times"
    }
    require_numbers "early crossings" $early
    require_numbers "late crossings" $late
    set launches {}
    foreach outcome $outcomes first $early last $late {
        if {$outcome ni {taken kept mixed}} {
            error "measure: outcome \"$outcome\" is none of taken, kept and mixed"
        }
        lappend launches [list $outcome $first $last]
    }

    set ordered [lsort -real -index 2 $launches]
    set setup [expr {-[lindex $ordered 0 2]}]
    foreach launch $ordered {
        if {[lindex $launch 0] ne "taken"} { break }
        set setup [expr {-[lindex $launch 2]}]
    }

    set ordered [lsort -real -decreasing -index 1 $launches]
    set hold [lindex $ordered 0 1]
    foreach launch $ordered {
        if {[lindex $launch 0] ne "kept"} { break }
        set hold [lindex $launch 1]
    }
    return [dict create setup $setup hold $hold]
}

# Words whose sampled bits differ from the word sent or lie between the
# logic levels. bit_value_lists holds one list a bit, MSB first, with one
# sample for each word sent.
proc measure::register_errors {sent bit_value_lists vdd} {
    require_numbers vdd [list $vdd]
    if {![llength $sent]} {
        error "measure: no words sent to compare"
    }
    set width [llength $bit_value_lists]
    foreach word $sent {
        if {![string is integer -strict $word] || $word < 0 || $word >= (1 << $width)} {
            error "measure: word \"$word\" does not fit in $width bits"
        }
    }
    foreach bit $bit_value_lists {
        require_numbers "bit samples" $bit
        if {[llength $bit] != [llength $sent]} {
            error "measure: [llength $bit] samples of a bit against [llength $sent] words"
        }
    }
    set errors 0
    set index 0
    foreach word $sent {
        set position [expr {$width - 1}]
        set wrong 0
        foreach bit $bit_value_lists {
            set value [lindex $bit $index]
            set want [expr {($word >> $position) & 1}]
            if {$want ? $value < 0.75 * $vdd : $value > 0.25 * $vdd} { set wrong 1 }
            incr position -1
        }
        incr errors $wrong
        incr index
    }
    return $errors
}

# ------------------------------------------------------------------
# Code steps
# ------------------------------------------------------------------

# Missing and extra pulses among the rises from from_time on. A rise
# under three quarters of a period after the last counted one is an
# extra pulse and is passed over. A gap of n periods holds n - 1
# missing pulses. Code steps move the edges by far less than a quarter
# period, so a slow drift of the delay counts nothing.
proc measure::step_misses {rises period from_time} {
    require_numbers rises $rises
    require_numbers "period and start" [list $period $from_time]
    if {$period <= 0} {
        error "measure: the period must be positive, not $period"
    }
    set counted {}
    foreach rise $rises {
        if {$rise >= $from_time} { lappend counted $rise }
    }
    if {[llength $counted] < 2} {
        error "measure: [llength $counted] rises after [format %.4g $from_time] s, 2 or more are needed"
    }
    set misses 0
    set last [lindex $counted 0]
    foreach rise [lrange $counted 1 end] {
        if {$rise <= $last} {
            error "measure: the rises are not in increasing order at [format %.4g $rise] s"
        }
        set gap [expr {double($rise - $last) / $period}]
        if {$gap < 0.75} {
            incr misses
            continue
        }
        incr misses [expr {round($gap) - 1}]
        set last $rise
    }
    return $misses
}

# Shortest high and low pulse after the first step, and the launch of
# the step in force when the shortest of them began. steps holds one
# {time launch} pair a step in time order, and each pulse belongs to the
# last step at or before its start. Of equal pulses the first is kept.
proc measure::step_pulses {rises falls steps} {
    require_numbers rises $rises
    require_numbers falls $falls
    if {![llength $steps]} {
        error "measure: no code steps to take pulses after"
    }
    require_timed $steps step launch "step time and launch"
    set from [lindex $steps 0 0]
    set marks {}
    foreach edge $rises { if {$edge >= $from} { lappend marks [list $edge high] } }
    foreach edge $falls { if {$edge >= $from} { lappend marks [list $edge low] } }
    set marks [lsort -real -index 0 $marks]
    set result [dict create high_min Inf high_launch {} low_min Inf low_launch {}]
    foreach first [lrange $marks 0 end-1] second [lrange $marks 1 end] {
        lassign $first start level
        if {[lindex $second 1] eq $level} {
            error "measure: two [expr {$level eq "high" ? "rises" : "falls"}] in a row at [format %.4g $start] s"
        }
        set width [expr {[lindex $second 0] - $start}]
        if {$width < [dict get $result ${level}_min]} {
            set index [lsearch -sorted -increasing -real -bisect -index 0 $steps $start]
            dict set result ${level}_min $width
            dict set result ${level}_launch [lindex $steps $index 1]
        }
    }
    if {[dict get $result high_min] == Inf || [dict get $result low_min] == Inf} {
        error "measure: no whole high and low pulse after the first step at [format %.4g $from] s"
    }
    set worst [expr {[dict get $result low_min] < [dict get $result high_min] ? "low" : "high"}]
    dict set result worst_launch [dict get $result ${worst}_launch]
    return $result
}

# ------------------------------------------------------------------
# Stepped codes
# ------------------------------------------------------------------

# Delay of each reference edge to its output edge: the edge among edges
# nearest to ref + expected, which must lie within window of it and be
# the only one there. refs and expected hold one value an edge, in s.
proc measure::edge_delays {refs edges expected window} {
    require_numbers "reference edges" $refs
    require_numbers "output edges" $edges
    require_numbers "expected delays" $expected
    require_numbers window [list $window]
    if {[llength $refs] != [llength $expected]} {
        error "measure: [llength $refs] reference edges against [llength $expected] expected delays"
    }
    if {![llength $refs]} {
        error "measure: no reference edges to take delays from"
    }
    if {$window <= 0} {
        error "measure: the window must be positive, not $window"
    }
    set delays {}
    foreach ref $refs delay $expected {
        set aim [expr {$ref + $delay}]
        set found {}
        foreach edge $edges {
            if {abs($edge - $aim) <= $window} { lappend found $edge }
        }
        if {[llength $found] != 1} {
            error "measure: [llength $found] output edges within [format %.4g $window] s of [format %.6g $aim] s, one is needed"
        }
        lappend delays [expr {[lindex $found 0] - $ref}]
    }
    return $delays
}

# Steps between the delays of consecutive codes (code 0 first): each
# step, their mean (the whole span over the step count), the largest
# and smallest step and the upper code of each. Of equal steps the
# first is kept.
proc measure::code_steps {delays} {
    require_numbers delays $delays
    if {[llength $delays] < 2} {
        error "measure: [llength $delays] code delays, 2 or more are needed for a step"
    }
    set steps {}
    foreach lower [lrange $delays 0 end-1] upper [lrange $delays 1 end] {
        lappend steps [expr {$upper - $lower}]
    }
    set mean [expr {([lindex $delays end] - [lindex $delays 0]) / double([llength $steps])}]
    if {$mean <= 0} {
        error "measure: the delays fall over the codes, so the steps have no positive mean"
    }
    set result [dict create steps $steps mean $mean max -Inf max_code {} min Inf min_code {}]
    set code 1
    foreach step $steps {
        if {$step > [dict get $result max]} { dict set result max $step; dict set result max_code $code }
        if {$step < [dict get $result min]} { dict set result min $step; dict set result min_code $code }
        incr code
    }
    return $result
}

# Steps of a short stepped run (short, one delay a code) against those
# of a run that took each code for two edges (firsts and seconds, the
# delays at the first and second edge of each code), where a step is
# timed between the last edge of one code and the first of the next, one
# period apart: the largest difference between the two runs' steps, the
# code above it, the largest spread between the two edges of a code, the
# difference in spreads, and the largest step of the run of two edges
# over their mean.
proc measure::step_agreement {short firsts seconds} {
    foreach name {short firsts seconds} {
        require_numbers "[string map {firsts {first edges} seconds {second edges}} $name] delays" [set $name]
    }
    if {[llength $firsts] != [llength $short] || [llength $seconds] != [llength $short]} {
        error "measure: [llength $short] short delays against [llength $firsts] first and [llength $seconds] second edges"
    }
    set short_steps [dict get [code_steps $short] steps]
    set whole_steps {}
    foreach last [lrange $seconds 0 end-1] first [lrange $firsts 1 end] {
        lappend whole_steps [expr {$first - $last}]
    }
    set mean [expr {([lindex $firsts end] - [lindex $firsts 0]) / double([llength $whole_steps])}]
    if {$mean <= 0} {
        error "measure: the delays of the run of two edges fall over the codes"
    }
    set difference 0.0
    set difference_code 0
    set code 1
    foreach a $short_steps b $whole_steps {
        if {abs($a - $b) > $difference} {
            set difference [expr {abs($a - $b)}]
            set difference_code $code
        }
        incr code
    }
    set spread 0.0
    foreach first $firsts second $seconds {
        set spread [expr {max($spread, abs($second - $first))}]
    }
    if {$spread <= 0} {
        error "measure: the two edges of every code agree exactly, so the spread gives no scale"
    }
    return [dict create difference $difference difference_code $difference_code spread $spread \
        ratio [expr {$difference / $spread}] whole_max_lsb [expr {[tcl::mathfunc::max {*}$whole_steps] / $mean}]]
}

# The latest edge before each mark, which must lie within span of it.
proc measure::last_before {edges marks span} {
    require_numbers edges $edges
    require_numbers marks $marks
    require_numbers span [list $span]
    if {![llength $marks]} {
        error "measure: no marks to find edges before"
    }
    set found {}
    foreach mark $marks {
        set latest {}
        foreach edge $edges {
            if {$edge < $mark && ($latest eq "" || $edge > $latest)} { set latest $edge }
        }
        if {$latest eq "" || $mark - $latest > $span} {
            error "measure: no edge within [format %.4g $span] s before [format %.6g $mark] s"
        }
        lappend found $latest
    }
    return $found
}
