# ------------------------------------------------------------------
# search.tcl: transistor search run across the 2T crossing
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here leg_table.tcl]
source [file join $here lock_codes.tcl]
source [file join $here loop_deck.tcl]
source [file join $here .. scripts measure.tcl]

# ------------------------------------------------------------------
# Scan around the crossing
# ------------------------------------------------------------------

namespace eval search {}

# Highest coarse code at which the marker's round trip, twice the leg's
# fine-0 delay in the code table plus allowance_ns, stays under 2T.
proc search::estimate {table period_ns allowance_ns} {
    if {![string is double -strict $allowance_ns] || $allowance_ns < 0} {
        error "search: the marker allowance must be a number of ns, at least 0, not \"$allowance_ns\""
    }
    return [lindex [leg_table::lock_code $table [expr {$period_ns - $allowance_ns / 2.0}]] 0]
}

proc search::codes {estimate below above} {
    set first [expr {$estimate - $below}]
    set last [expr {$estimate + $above}]
    if {$first < 0 || $last > 63} {
        error "search: the scan from $first to $last around the estimate $estimate leaves the coarse codes"
    }
    set codes {}
    for {set code $first} {$code <= $last} {incr code} { lappend codes $code }
    return $codes
}

# A step between the scan's first two codes or its last two means that
# the estimate missed the crossing by more than the scan allows, so it
# stops the run.
proc search::crossing {codes decisions estimate} {
    if {[catch {measure::search_step $codes $decisions} step]} {
        error "search: no single step in the scan around the estimate $estimate: $step"
    }
    if {[dict get $step last_one] == [lindex $codes 0] || [dict get $step first_zero] == [lindex $codes end]} {
        error "search: the decisions step from 1 to 0 between codes [dict get $step last_one] and [dict get $step first_zero], at the edge of the scan from [lindex $codes 0] to [lindex $codes end], so the estimate $estimate is off"
    }
    return $step
}

# the unit tests take the procedures and run nothing
if {[info exists ::search_procedures_only]} { return }

set cells {detector div4 inmux coarse_line tap_mux code_reg fine_load outbuf rail}

if {![info exists ::env(SIGNOFF_HEADER)]} {
    bench::standalone search $argv $cells
}

# reference as in search.sp
set period_ns      5.0
set first_edge_ns  1.0
set divide         4

set code_delay_ns  1.0
set codes_below    2
set codes_above    2

# A round trip closer to 2T than the specification's detector offset
# limit may read either way, so the codes either side are taken outside
# that band.
set offset_band    18e-12

# The search times each round trip from the REF edge that launches the
# marker, and the marker's path puts the round trip 0.32, 0.37 and
# 0.47 ns over twice the code table's leg delay at ff, tt and ss
# (marker_offset_ns, signoff sim on the working tree of 2026-12-23).
# The last code reading 1 therefore lies under the table's one-period
# code. The estimate allows 0.2 ns, under every offset, so that it is
# that last code or the one above it, the side on which the scan has
# room. An allowance of 0.6 ns, the marker's launch delay, would have
# put the estimate one code under the crossing at ff.
set marker_allowance_ns 0.2

# ------------------------------------------------------------------
# Crossing estimate
# ------------------------------------------------------------------

set corner [bench::env SIGNOFF_CORNER]

set found [lock_codes::find $period_ns]
set table [dict get $found table]
set lock_coarse [lindex [dict get $found code] 0]
set estimate [search::estimate $table $period_ns $marker_allowance_ns]
set codes [search::codes $estimate $codes_below $codes_above]

# ------------------------------------------------------------------
# Codes and timing
# ------------------------------------------------------------------

set cycles [llength $codes]
set vdd [bench::vdd]
set half [expr {$vdd / 2}]
set period [expr {$period_ns * 1e-9}]

# The run ends half a nanosecond after the reference edge that closes
# the last marker window, which also leaves about 4 ns after the last
# capture for the margin.
set stop_ns [expr {$first_edge_ns + ($divide * $cycles + 1) * $period_ns + 0.5}]

proc word_of {coarse} {
    return [expr {[leg_table::gray $coarse] << 6}]
}

# A new code is driven code_delay_ns after the reference edge that raises
# the controller clock, just after the controller has read the previous
# decision, as the controller writes it. The first code is driven from
# the start.
proc code_sources {codes} {
    global period_ns first_edge_ns divide code_delay_ns
    set text ""
    for {set bit 11} {$bit >= 0} {incr bit -1} {
        set points {}
        set previous {}
        set cycle 0
        foreach code $codes {
            set level [expr {([word_of $code] >> $bit) & 1 ? "{vdd}" : "0"}]
            if {$previous eq ""} {
                lappend points 0 $level
            } elseif {$level ne $previous} {
                set change [expr {$first_edge_ns + $cycle * $divide * $period_ns + $code_delay_ns}]
                lappend points [format %.3fn [expr {$change - 0.05}]] $previous
                lappend points [format %.3fn [expr {$change + 0.05}]] $level
            }
            set previous $level
            incr cycle
        }
        append text [format "Vcode%-3d code%-3d 0  pwl(%s)\n" $bit $bit [join $points]]
    }
    return $text
}

# ------------------------------------------------------------------
# Starting state
# ------------------------------------------------------------------

# Both legs start from the operating point of one leg at code 0/0, with
# the rail unloaded, which the code table found first. The marker loads
# the rail with a quarter of the reference's edges, so the rail settles
# near that point, not at the loaded level of the code table.
set start [dict get $table start]
set initial [concat [loop_deck::divider_phase] \
    [loop_deck::leg_state [dict create start $start rail {start {}}]]]

# ------------------------------------------------------------------
# Search run
# ------------------------------------------------------------------

set dir [bench::env SIGNOFF_DIR]
set text "* ------------------------------------------------------------------\n"
append text "* search_corner.inc: search run at $corner\n"
append text "* ------------------------------------------------------------------\n\n"
append text [bench::includes]
foreach file $loop_deck::top_files {
    append text ".include [bench::spice $file]\n"
}
append text [format "\n.param stop_time = %.3fn\n\n" $stop_ns]
append text "* coarse codes [join $codes {, }] at fine 0, Gray coded\n"
append text [code_sources $codes]
append text "\n"
foreach line $initial {
    append text "$line\n"
}
set handle [open [file join $dir search_corner.inc] w]
puts -nonewline $handle $text
close $handle

set handle [open [file join $here search.sp]]
set deck [read $handle]
close $handle
set previous [pwd]
cd $dir
try {
    bench::ngspice search $deck {search.txt}
} finally {
    cd $previous
}

# ------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------

set data [measure::read_table [file join $dir search.txt]]
set time [measure::column $data time]
foreach {name column} {
    ref_edges     v(ref)
    mid_rises     v(mid)
    ret_rises     v(xdut.ret)
    launches      v(xdut.marker_gated)
    strobes       v(xdut.strobe)
    clock_rises   v(clk_ctl_in)
    pin_rises     v(xctrl_inputs.clk_ctl_far)
} {
    set $name [measure::edges $time [measure::column $data $column] $half rise]
}

# every change of a column, rising or falling, in time order
proc changes {time values threshold} {
    lsort -real [concat [measure::edges $time $values $threshold rise] \
        [measure::edges $time $values $threshold fall]]
}
set up_in [measure::column $data v(up_in)]
set up_changes [changes $time $up_in $half]
set pin_changes [changes $time [measure::column $data v(xctrl_inputs.up_far)] $half]

# Cycle k loads its code on strobe k, launches its marker on the next
# reference edge and is read on the next controller edge.
if {[llength $strobes] < $cycles} {
    error "search: [llength $strobes] strobes in the run, $cycles are needed"
}
set strobes [lrange $strobes 0 $cycles-1]
set captures {}
set cycle_launches {}
foreach strobe $strobes {
    set capture {}
    foreach edge $clock_rises {
        if {$edge > $strobe} { set capture $edge; break }
    }
    if {$capture eq "" || $capture - $strobe < 3 * $period || $capture - $strobe > $divide * $period} {
        error "search: no controller edge three to four periods after the strobe at [format %.4g $strobe] s"
    }
    lappend captures $capture
    set launch {}
    foreach edge $launches {
        if {$edge > $strobe} { set launch $edge; break }
    }
    if {$launch eq "" || $launch - $strobe > $period} {
        error "search: no marker within a period after the strobe at [format %.4g $strobe] s"
    }
    lappend cycle_launches $launch
}

# ------------------------------------------------------------------
# Decisions and the crossing
# ------------------------------------------------------------------

set decisions [measure::logic_levels [measure::sample_at $time $up_in $captures 0] $vdd]
set trips [measure::round_trips $ref_edges $cycle_launches $ret_rises $period [expr {$divide * $period}]]

# round trip less twice the leg's delay in the code table
set marker_offsets [lmap code $codes trip $trips {
    expr {$trip * 1e9 - 2 * [leg_table::delay $table $code 0]}
}]
puts "code  round trip (ns)  marker offset (ns)  decision"
foreach code $codes trip $trips offset $marker_offsets decision $decisions {
    puts [format "%4d  %15.4f  %18.4f  %8d" $code [expr {$trip * 1e9}] $offset $decision]
}

set step [search::crossing $codes $decisions $estimate]
set margin [measure::capture_margin $captures $up_changes [lindex $time 0] [lindex $time end]]

# every code under the crossing must read 1 and every code over it 0
lassign [measure::either_side $trips [expr {2 * $period}] $offset_band] below above
set decision_below [tcl::mathfunc::min {*}[lrange $decisions 0 $below]]
set decision_above [tcl::mathfunc::max {*}[lrange $decisions $above end]]

# ------------------------------------------------------------------
# Code registers and marker
# ------------------------------------------------------------------

# Both legs' registers are read as the marker is launched and again at
# the controller edge that reads the decision, before the next load. The
# return leg's strobe comes over the route, so its register settles up to
# 1.9 ns after the strobe (ss), only 0.8 ns before the launch.
set sent {}
set moments {}
foreach code $codes launch $cycle_launches capture $captures {
    lappend sent [word_of $code] [word_of $code]
    lappend moments $launch $capture
}
set register_errors 0
foreach leg {xfwd xret} {
    set bits {}
    foreach side {coarse fine} {
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend bits [measure::sample_at $time [measure::column $data v(xdut.$leg.${side}_q$bit)] $moments 0]
        }
    }
    incr register_errors [measure::register_errors $sent $bits $vdd]
}

set first_launch [lsearch -sorted -increasing -real -bisect $ref_edges [lindex $cycle_launches 0]]
set marker_misses [measure::marker_misses $ref_edges $mid_rises $first_launch $divide]

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

bench::figure lock_coarse          $lock_coarse                             %d
bench::figure estimate_code        $estimate                                %d
bench::figure crossing_code        [dict get $step last_one]                %d
bench::figure decision_below       $decision_below                          %d
bench::figure decision_above       $decision_above                          %d
bench::figure round_trip_below_ns  [expr {[lindex $trips $below] * 1e9}]    %.4f
bench::figure round_trip_above_ns  [expr {[lindex $trips $above] * 1e9}]    %.4f
bench::figure marker_offset_ns     [measure::mean $marker_offsets]          %.4f
bench::figure capture_margin_ns    [expr {$margin * 1e9}]                   %.3f
bench::figure register_errors      $register_errors                         %d
bench::figure marker_misses        $marker_misses                           %d

# offsets behind the controller's code-bus constraint: CLK_CTL at the
# controller pin after REF, and the strobe after CLK_CTL at the pin
lassign [measure::lags $ref_edges $pin_rises $period] pin_min pin_max
lassign [measure::lags $pin_rises $strobes $period] strobe_min strobe_max
bench::figure clk_pin_lag_min_ns   [expr {$pin_min * 1e9}]                  %.3f
bench::figure clk_pin_lag_max_ns   [expr {$pin_max * 1e9}]                  %.3f
bench::figure strobe_lag_min_ns    [expr {$strobe_min * 1e9}]               %.3f
bench::figure strobe_lag_max_ns    [expr {$strobe_max * 1e9}]               %.3f

# Decision window at the controller pin: the last change of UP before
# each CLK_CTL rise, and the first change after one. The first rise is
# left out, with every change before it, because the decision latch
# starts from its initial condition.
set update [expr {$divide * $period}]
set first_rise [lindex $pin_rises 0]
set window_rises [lrange $pin_rises 1 end]
set window_changes [lmap change $pin_changes {
    if {$change <= $first_rise} continue
    set change
}]
lassign [measure::lags $window_changes $window_rises $update] lead_min lead_max
lassign [measure::lags $pin_rises $window_changes $update] still_min still_max
bench::figure up_lead_min_ns       [expr {$lead_min * 1e9}]                 %.3f
bench::figure up_lead_max_ns       [expr {$lead_max * 1e9}]                 %.3f
bench::figure up_still_min_ns      [expr {$still_min * 1e9}]                %.3f
bench::figure cpu_s                [bench::cpu_seconds]                     %.1f
