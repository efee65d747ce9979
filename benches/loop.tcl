# ------------------------------------------------------------------
# loop.tcl: transistor relock run of the whole loop
# ------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here common.tcl]
source [file join $here leg_table.tcl]
source [file join $here loop_deck.tcl]
source [file join $here model_lib.tcl]
source [file join $here lock_codes.tcl]
source [file join $here .. scripts measure.tcl]

set period_ns     5.0
set release_edge  $model::release_edge
# LOCK rose on update 9 after the release at every corner (CI of
# c3c5be8), so the run stops two updates later. The settled band of the
# last 28 skews then starts about 20 cycles after the release, past the
# relock of 14 to 15 cycles.
set updates_after 11
set band_cycles   28
set tolerance_ps  1.0
set error_codes   4
set final_updates 8

# A longer run of the same relock (make loop-long) checks that stopping
# after updates_after updates changes no figure. Each update is 20 ns.
if {[info exists ::env(LOOP_UPDATES_AFTER)]} {
    set updates_after $::env(LOOP_UPDATES_AFTER)
    if {![string is integer -strict $updates_after] || $updates_after < $final_updates} {
        error "loop: LOOP_UPDATES_AFTER must be a whole number of at least $final_updates"
    }
}

# The preset is moved by the transistors' offset from the model's dither
# pair, so that the initial error is exactly error_codes. The model
# tracks from its first calibration point, so the preset's coarse code
# is the one of that point.

# ------------------------------------------------------------------
# Blocks and model
# ------------------------------------------------------------------

set corner [bench::env SIGNOFF_CORNER]
set correction [lock_codes::loop_offset $corner]

set blocks [model::measure_blocks visited]
set table [dict get $blocks table]

# Codes are counted along the line as coarse * CARRY + fine. A code is
# written at the coarse code given where its fine code reaches.
proc code_of {code} {
    lassign $code coarse fine
    return [expr {$coarse * $::carry + $fine}]
}
proc preset_of {count coarse} {
    set fine [expr {$count - $coarse * $::carry}]
    if {$fine < 0 || $fine > 63} {
        set coarse [expr {$count / $::carry}]
        set fine [expr {$count % $::carry}]
    }
    return [dict create coarse $coarse fine $fine carry $::carry]
}

# The model's dither pair and CARRY after a lock from reset set the held
# code. The model relocks from four codes above its own dither pair and
# the transistors from four above theirs, which lies the correction away,
# so both settling times are of a four-code relock. Both runs are
# released on the same controller edge and stopped after the same
# number of updates.
set first [model::run $blocks [dict create mode reset name model_first]]
if {![dict get $first locked]} { error "loop: the model did not lock from reset" }
set model_low [dict get $first dither lower]
set carry [dict get $first carry]
set model_held [expr {[code_of $model_low] + $error_codes}]
set held_code [expr {$model_held + $correction}]
set preset [preset_of $held_code [lindex $model_low 0]]
set model_relock [model::run $blocks [dict create mode relock name model_relock \
    updates_after $updates_after band_cycles $band_cycles \
    preset [preset_of $model_held [lindex $model_low 0]]]]
if {![dict get $model_relock locked]} { error "loop: the model did not relock from the held code" }

bench::figure offset_ps               [dict get $blocks offset_ps]             %.2f
bench::figure marker_delay_ns         [dict get $blocks marker_delay_ns]       %.4f
bench::figure carry                   $carry                                   %d
bench::figure model_lock_coarse       [lindex $model_low 0]                    %d
bench::figure model_lock_fine         [lindex $model_low 1]                    %d
bench::figure preset_correction_codes $correction                              %d
bench::figure preset_coarse           [dict get $preset coarse]                %d
bench::figure preset_fine             [dict get $preset fine]                  %d
bench::figure model_relock_cycles     [dict get $model_relock relock_cycles]   %d

# rails at their loaded level for the held code
# The line draws less current while it fills after the start, which
# lifts VDDL by a few millivolts that then decay with the rail filter's
# time constant of about 20 ns. VDDL therefore starts below its loaded
# level by the offset that the warm run shows, so that the held skew is
# steady by the release.
set rail_from [dict get $table rail start]
set warm [leg_table::warm [dict get $preset coarse] [dict get $preset fine] \
    [dict get $table start] leg_held $rail_from]
set rail_start [dict get $warm rail_start]
set fill [leg_table::warm_fill [dict get $warm rail_levels xleg.vddl] [dict get $rail_from xleg.vddl]]
dict set rail_start xleg.vddl [expr {[dict get $rail_start xleg.vddl] - $fill}]
dict set table rail start $rail_start
bench::figure rail_fill_mv [expr {$fill * 1e3}] %.2f

# ------------------------------------------------------------------
# Relock run
# ------------------------------------------------------------------

# Controller edges are counted from count_start_ns, after the start-up,
# and the release is registered on edge release_edge (about 42 ns). The
# rails start at the loaded level of the held code but rise by a few
# millivolts in the first nanosecond, and that step decays with the rail
# filter's time constant of about 20 ns. The held skew therefore still
# moves by 2 to 3 ps a cycle at the release (loop.held_drift_ps, signoff
# sim at tt and ss, working tree of 2026-12-21).
set count_start_ns 5.0
set stop_ns [expr {$count_start_ns + ($release_edge + $updates_after + 1) * 4 * $period_ns}]
set vvp [file join $bench::root build rtl deskew_ctrl_cosim.vvp]
if {![file readable $vvp]} { error "loop: $vvp is missing; run make rtl" }

set options [dict create \
    includes       [bench::includes] \
    vvp            $vvp \
    preset         $preset \
    stop_ns        $stop_ns \
    release_edge   $release_edge \
    count_start_ns $count_start_ns \
    initial        [concat [loop_deck::divider_phase] [loop_deck::leg_state $table]] \
    output         [file join [bench::env SIGNOFF_DIR] loop.txt]]
bench::ngspice loop [loop_deck::text $options] {loop.txt}

# ------------------------------------------------------------------
# Edges and codes
# ------------------------------------------------------------------

set data [measure::read_table [file join [bench::env SIGNOFF_DIR] loop.txt]]
set time [measure::column $data time]
set vdd [bench::vdd]
set half [expr {$vdd / 2}]
set period [expr {$period_ns * 1e-9}]

set ref_edges [measure::edges $time [measure::column $data v(ref)] $half rise]
set mid_edges [measure::edges $time [measure::column $data v(mid)] $half rise]
set clk_edges [measure::edges $time [measure::column $data v(clk_ctl)] $half rise]
set skews [measure::skews $ref_edges $mid_edges $period]
set counted {}
foreach edge $clk_edges {
    if {$edge > $count_start_ns * 1e-9} { lappend counted $edge }
}
if {[llength $counted] < $release_edge + $final_updates} {
    error "loop: only [llength $counted] controller edges after the count start"
}
set release_time [lindex $counted [expr {$release_edge - 1}]]
set updates [lrange $counted $release_edge end]

# codes written at each update, and decisions read there
set bits {}
foreach bit {11 10 9 8 7 6 5 4 3 2 1 0} {
    lappend bits [measure::sample_at $time [measure::column $data v(code$bit)] $updates 3e-9]
}
set codes {}
foreach word [measure::bits_to_code $bits $half] {
    set coarse [measure::gray_to_binary [expr {$word >> 6}]]
    lappend codes [expr {$coarse * $carry + ($word & 63)}]
}
set decisions {}
foreach value [measure::sample_at $time [measure::column $data v(up)] $updates -0.3e-9] {
    lappend decisions [expr {$value > $half ? 1 : 0}]
}
set locks {}
foreach value [measure::sample_at $time [measure::column $data v(lock)] $updates 1e-9] {
    lappend locks [expr {$value > $half ? 1 : 0}]
}

# ------------------------------------------------------------------
# Held state and initial error
# ------------------------------------------------------------------

# The codes must move after the release, and the held code must sit
# exactly error_codes above the lower code of the final dither pair.
set initial_error [measure::initial_error $held_code $codes $final_updates]

set held {}
foreach pair $skews {
    if {[lindex $pair 0] < $release_time} { lappend held [lindex $pair 1] }
}
if {[llength $held] < 4} {
    error "loop: only [llength $held] midpoint edges before the release"
}
set settled_skews {}
set settled_from [expr {[lindex $time end] - $band_cycles * $period}]
foreach pair $skews {
    if {[lindex $pair 0] >= $settled_from} { lappend settled_skews [lindex $pair 1] }
}
bench::figure held_skew_ps [expr {[lindex $held end] * 1e12}] %.2f
bench::figure held_drift_ps [expr {([lindex $held end] - [lindex $held end-3]) * 1e12}] %.2f
bench::figure initial_error_codes $initial_error %d
bench::figure initial_error_ps [expr {([lindex $held end] - [measure::mean $settled_skews]) * 1e12}] %.2f
if {$initial_error != $error_codes} {
    error "loop: the initial error is $initial_error codes, not $error_codes (held code $held_code): the transistors settle [expr {$correction + $error_codes - $initial_error}] codes from the model's dither pair, and lock_codes.tcl gives $correction"
}

# ------------------------------------------------------------------
# Lock, relock, skew and dither
# ------------------------------------------------------------------

# LOCK must rise after the release and hold to the end of the run
set first_lock [lsearch -exact $locks 1]
set locked [expr {$first_lock >= 0 && [lsearch -exact [lrange $locks $first_lock end] 0] < 0}]
bench::figure locked $locked %d
if {$first_lock >= 0} {
    bench::figure lock_updates [expr {$first_lock + 1}] %d
}

set relock [measure::relock_cycles $skews $release_time $period $band_cycles [expr {$tolerance_ps * 1e-12}]]
bench::figure relock_cycles $relock %d

set settled_time [expr {$release_time + $relock * $period}]
set lock_time [expr {$first_lock >= 0 ? [lindex $updates $first_lock] : $settled_time}]
set at_lock {}
foreach pair $skews {
    if {[lindex $pair 0] >= $lock_time} { lappend at_lock [lindex $pair 1] }
}
bench::figure skew_ps [expr {[measure::mean $at_lock] * 1e12}] %.2f
bench::figure dither_pp_ps [expr {[measure::dither_pp $skews $settled_time] * 1e12}] %.2f
bench::figure latency_updates [measure::decision_latency $codes $decisions 3] %d

# model against transistors, both counted by measure::relock_cycles
set model_cycles [dict get $model_relock relock_cycles]
bench::figure relock_error_pct [expr {100.0 * abs($model_cycles - $relock) / $relock}] %.1f

# ------------------------------------------------------------------
# Midpoint and return pulses
# ------------------------------------------------------------------

set misses [measure::pulse_misses $ref_edges $mid_edges $period $release_time [lindex $time end]]
lassign [measure::pulse_widths $time [measure::column $data v(mid)] $half $release_time] high low
bench::figure mid_pulse_misses $misses %d
bench::figure mid_high_min_ns [expr {$high * 1e9}] %.3f
bench::figure mid_low_min_ns [expr {$low * 1e9}] %.3f

# return clock at the detector, where a short high time could let the
# loop lock at one period
lassign [measure::pulse_widths $time [measure::column $data v(xdut.ret)] $half $release_time] high low
bench::figure ret_high_min_ns [expr {$high * 1e9}] %.3f
bench::figure ret_low_min_ns [expr {$low * 1e9}] %.3f

bench::figure cpu_s [bench::cpu_seconds] %.1f
