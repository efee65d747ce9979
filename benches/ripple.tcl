# ------------------------------------------------------------------
# ripple.tcl: midpoint jitter of one leg under supply ripple
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here leg_table.tcl]
source [file join $here lock_codes.tcl]
source [file join $here .. scripts jitter.tcl]

set cells {inmux coarse_line tap_mux code_reg fine_load outbuf rail}
if {![info exists ::env(SIGNOFF_HEADER)]} {
    bench::standalone ripple $argv $cells
}

set period           5e-9
set first_edge       $leg_table::ref_delay
set ripple           20e-3
set ripple_frequency 20e6
set settle_time      7.5e-9
set window_time      60e-9
set step_max         25e-12
set period_tolerance 1e-12
set rail_tolerance   2e-3

# A control run with a clean IP supply shows how far the rail still
# drifts over the window.
if {"--ripple-off" in $argv} {
    set ripple 0.0
}

set corner [bench::env SIGNOFF_CORNER]
set found [lock_codes::find [expr {$period * 1e9}]]
lassign [dict get $found code] coarse fine
puts "ripple: lock code $coarse/$fine from the code table of the leg at $corner"

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

set registers {}
foreach side {coarse fine} {
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend registers v(xleg.${side}_q$bit)
    }
}

# The rail capacitors sit between VDDL and the leg's own VSS, which the
# ground strap lifts under load, so both ends are charged for a start
# near the loaded state.
set rail_nodes [concat xleg.vddl [lmap node [leg_table::rail_nodes] {string cat xleg.xrail. $node}] leg_vss]

# One run of the fixture, from the operating point with the rail nodes
# held at start (node to volts) where given.
proc ripple_deck {name ripple phase stop start vectors} {
    global here period first_edge ripple_frequency step_max coarse fine guess

    set text "* one leg at the lock code under supply ripple\n\n"
    append text [bench::includes]
    foreach file {route.spice strap.spice block_pin.spice leg.spice} {
        append text ".include [bench::spice $file]\n"
    }
    append text [format "\n.param period = %.6gn first_edge = %.6gn\n" [expr {$period * 1e9}] [expr {$first_edge * 1e9}]]
    append text [format ".param ripple = %.6g ripple_frequency = %.6g ripple_phase = %.3f\n" $ripple $ripple_frequency $phase]
    foreach bit {11 10 9 8 7 6 5 4 3 2 1 0} value [leg_table::bits $coarse $fine] {
        append text ".param code$bit = $value\n"
    }
    append text ".include [file join $here ripple.cir]\n\n"

    # Without hints for the code lines, routes and MID load as well, the
    # operating point at ff_n40C_1v89 falls back to a pseudo-transient
    # that drops the rail's initial condition.
    append text [leg_table::start_lines [dict merge $guess [leg_table::code_levels $coarse $fine]] $start]
    return [leg_table::transient $name $text $vectors $stop $step_max]
}

# ------------------------------------------------------------------
# Starting state and loaded rail
# ------------------------------------------------------------------

# The code table solved the same starting state, so its operating point
# is the guess here.
set guess [dict get $found table start]

# The rail takes tens of cycles to charge to its loaded level, which
# would read as jitter. A short run on a clean supply gives the cycle
# means that the loaded level, the rail time constant and the line-fill
# offset are taken from. The ripple run starts VDDL that offset below its
# loaded level, so the rail sits at that level once the line has filled.
set warm_stop [expr {$first_edge + $leg_table::warm_cycles * $period}]
set warm [ripple_deck ripple_warm 0 0 $warm_stop {} [lmap node $rail_nodes {string cat v( $node )}]]
set columns {}
foreach node $rail_nodes {
    dict set columns $node [measure::column $warm v($node)]
}
set rail_entry [jitter::loaded_rail [measure::column $warm time] $columns xleg.vddl $warm_stop]
set rail_levels [dict get $rail_entry levels]
puts [format "ripple: loaded rail {%s}, line-fill offset %.2f mV, time constant %.2f ns" \
    [dict map {node volts} $rail_levels {format %.6f $volts}] \
    [expr {[dict get $rail_entry offset] * 1e3}] [expr {[dict get $rail_entry time] * 1e9}]]
set rail_start [dict replace $rail_levels xleg.vddl [expr {[dict get $rail_levels xleg.vddl] - [dict get $rail_entry offset]}]]

# The ripple source starts at a phase of atan(2 pi f tau), with tau the
# rail time constant. The steady ripple of a first-order rail then
# passes through its mean at the start, so the ripple leaves no offset to
# decay through the window.
set rail_time [dict get $rail_entry time]
set ripple_phase [expr {atan(2 * acos(-1) * $ripple_frequency * $rail_time) * 180 / acos(-1)}]

# ------------------------------------------------------------------
# Ripple run
# ------------------------------------------------------------------

# The window opens with the MID rise of the second reference edge,
# because the first one still finds code 0/0 in the register.
if {$window_time * $ripple_frequency < 1.0} {
    error "ripple: a window of $window_time s is shorter than one ripple period"
}
set window_edges [expr {int(round($window_time / $period)) + 1}]
set window_start [expr {$first_edge + $settle_time}]

# The last window edge comes within window_edges periods of the window
# start, and ten more steps let it be read.
set stop [expr {$window_start + $window_edges * $period + 10 * $step_max}]
set vectors [concat {v(ref) v(mid) v(ip_supply) v(xleg.vddl)} $registers]
set data [ripple_deck ripple $ripple $ripple_phase $stop $rail_start $vectors]

# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

set times [measure::column $data time]
set half [expr {[bench::vdd] / 2}]

# time step
set longest 0.0
foreach previous [lrange $times 0 end-1] time [lrange $times 1 end] {
    set longest [expr {max($longest, $time - $previous)}]
}
if {$longest > $step_max * 1.001} {
    error "ripple: a time step of [format %.4g $longest] s is longer than $step_max s"
}
if {[lindex $times end] < $stop * 0.999} {
    error "ripple: the run ended at [lindex $times end] s, before $stop s"
}

# rail started at its loaded level
set rail [measure::column $data v(xleg.vddl)]
set rail_error [expr {[lindex $rail 0] - [dict get $rail_start xleg.vddl]}]
if {abs($rail_error) > 1e-3} {
    error "ripple: the rail started [format %.2f [expr {$rail_error * 1e3}]] mV from its initial condition"
}

# ripple on the IP supply
set supply [measure::peak_to_peak [measure::column $data v(ip_supply)] "IP supply samples"]
if {abs($supply - $ripple) > 0.01 * $ripple + 1e-6} {
    error "ripple: the IP supply moves by [format %.3f [expr {$supply * 1e3}]] mV peak to peak, not [expr {$ripple * 1e3}] mV"
}

# one MID rise for every reference edge
set refs [measure::edges $times [measure::column $data v(ref)] $half rise]
set mids [measure::edges $times [measure::column $data v(mid)] $half rise]
set window [jitter::window $mids $window_start $window_edges]
set window_end [expr {[lindex $window end] + $period / 2}]
set misses [measure::pulse_misses $refs $mids $period $window_start $window_end]
if {$misses} {
    error "ripple: $misses reference edges in the window without exactly one MID rise"
}

# lock code held in the register
set moments [concat [lmap edge $window {expr {$edge - 1e-9}}] [lindex $times end]]
foreach node $registers want [leg_table::bits $coarse $fine] {
    set levels [measure::logic_levels [measure::sample_at $times [measure::column $data $node] $moments 0] [bench::vdd]]
    if {$want ni $levels || [llength [lsort -unique $levels]] != 1} {
        error "ripple: the register does not hold code $coarse/$fine ($node)"
    }
}

# rail drift over the window, from whole ripple periods
set span [expr {1.0 / $ripple_frequency}]
set rail_first [leg_table::average $times $rail [lindex $window 0] [expr {[lindex $window 0] + $span}]]
set rail_last [leg_table::average $times $rail [expr {[lindex $window end] - $span}] [lindex $window end]]

# A rail level that the warm run misjudged leaves an offset that decays
# through the window.
set rail_offset [expr {$rail_first - [dict get $rail_levels xleg.vddl]}]
if {abs($rail_offset) > $rail_tolerance} {
    error "ripple: the rail runs [format %.2f [expr {$rail_offset * 1e3}]] mV from the loaded level that the warm run found at $corner, over the first ripple period"
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

set result [jitter::peak_to_peak $window]
set mean_period [dict get $result period]
if {abs($mean_period - $period) > $period_tolerance} {
    error "ripple: the mean MID period is [format %.4f [expr {$mean_period * 1e12}]] ps, not within [expr {$period_tolerance * 1e12}] ps of [expr {$period * 1e12}] ps"
}

bench::figure jitter_pp_ps  [expr {[dict get $result jitter] * 1e12}] %.2f
bench::figure period_ns     [expr {$mean_period * 1e9}]               %.6f
bench::figure rail_drift_mv [expr {($rail_last - $rail_first) * 1e3}]  %.3f
bench::figure cpu_s         [bench::cpu_seconds]                      %.1f
